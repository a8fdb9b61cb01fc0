Control logic
=============

``ks_ctrl`` (rtl/ks_ctrl.sv) runs every decision on ``ck_div``, the input clock divided by four. The detector bit ``pd_late`` passes a synchroniser whose first flop takes the rising edge and whose second takes the falling edge of ``ck_div``. A sample taken at one rising edge is therefore used at the next one, and a decision two cycles after a code change reads a sample taken one full cycle after it. ``rst_n`` is asserted asynchronously and released through two flops, and ``standby`` passes two flops of its own.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Meaning
   * - ``ck_div``
     - in
     - 1
     - logic clock, 400 to 800 MHz
   * - ``rst_n``
     - in
     - 1
     - asynchronous reset, active low
   * - ``standby``
     - in
     - 1
     - freezes the loop and keeps L and U
   * - ``reg_addr``, ``reg_wdata``, ``reg_we``
     - in
     - 4, 16, 1
     - register port, written on the rising edge
   * - ``reg_rdata``
     - out
     - 16
     - register read-back, combinational from ``reg_addr``
   * - ``locked``, ``cal_fail``, ``lock_lost``
     - out
     - 1 each
     - status
   * - ``slave_hold``
     - out
     - 1
     - closes the slave code latch while refinement moves the master
   * - ``latch_open``
     - out
     - 1
     - makes the slave code latch transparent in reset, acquisition, re-search and standby
   * - ``coarse``, ``step_sel``, ``fine_th``, ``half``
     - out
     - 4, 8, 16, 1
     - segment code of the master segments and the slave
   * - ``pd_late``
     - in
     - 1
     - retimed detector bit, 1 when the line is longer than one period

Every output comes from a flop. The segment code and the two latch controls are registered from the next state, so they change on the same edge as the state. The one exception is the fall of ``latch_open``, which comes one edge after tracking starts (Slave latch, below).

Segment code
------------

The linear code is L = C·U + x, where x counts half fine steps (32 a step) and U is the calibrated radix. x stays below U except at C = 15, where it runs to 256 (seven steps and all sixteen loads).

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - Meaning
   * - ``coarse``
     - 4
     - C, binary; bit i puts the cell of 2^i units in
   * - ``step_sel``
     - 8
     - one-hot, x div 32 steps
   * - ``fine_th``
     - 16
     - thermometer, (x mod 32) div 2 loads
   * - ``half``
     - 1
     - x mod 2, the half-size load

Acquisition
-----------

Reset holds C = 0 and x = 0 with U = 48. The coarse code then ramps by one per decision, one decision every two cycles, until ``pd_late`` reads high after at least one low sample. A start in the high region must first pass a low sample, so the half-period crossing is skipped. The first coarse code past the edge is C1.

At C1 − 1 a successive approximation over x in [0, 128) finds x1, the last early code, in seven decisions. x1 = 0 is a valid result. Calibration repeats the search at C1 − 2 and gives x2, and U = x2 − x1 to half a fine step. With no transition by C = 15, C1 reads 16, the first search covers all of x at C = 15 in eight decisions and calibration runs at C = 14.

``cal_fail`` is set and U stays at 48 when C1 is below 2, when either search ends at its upper limit (127, or 255 after the fallback), or when x2 is not above x1. Tracking then starts from (C1 − 1, x1), where the first search ended, with the uncorrected U. No code arithmetic wraps, so C1 = 1 never leads to a search at C = 15. ``calibrated`` is set when a calibration succeeds and is cleared whenever full acquisition starts.

After a successful calibration, and for a preset, the load state splits the starting point into (C, x) by one subtraction of U a cycle, up to fifteen cycles.

Tracking
--------

A window is four ``ck_div`` cycles and the code moves on the edge that closes it. The sample read on the next edge was taken under the old code and is dropped, so the three samples taken under the window's own code decide by majority and a tie cannot occur. Each window moves L by one code, down when late. The two possible moves are worked out on the first edge of the window. ``locked`` rises when the moves of the last four windows sum to zero and falls only on ``lock_lost``, standby or a restart. ``lock_lost`` is set after sixteen moves in one direction without a reversal, or when a move would pass L = 0 or the top of the line, and stays set until reset, a standby exit or a preset write.

Refinement
----------

The one-shot searches take one sample a decision, so supply ripple at 100 MHz can leave U several codes off, and a ramp decision that the ripple misreads can put C1 one code too high. On the first window after ``locked`` rises, and only when ``calibrated`` is set and U has not been refined since, the loop refines U next to the lock code (C, x). ``slave_hold`` rises on that edge, one cycle before the master code first moves, so the slave keeps the lock code throughout.

Two searches like those of acquisition find the edge at coarse code C and at C − 1, or at C − 1 and C − 2 where x is below 4 (two fine steps), so that the first edge does not fall below the searched range. The lower pair is kept to those few codes because the span from its x1 to x2 crosses two step carries for most x, while the span from 0 to U that a carry uses crosses one. Where sixteen loads are longer than a step, as at ff_cold, every extra carry in the span adds about two codes to U. The searches cover x in [0, 128), or [0, 256) at C = 15. Every decision takes the majority of 840 samples, read on consecutive cycles after the one sample that follows each code change is dropped, and a tie reads early. The new edges are written to X1 and X2, and U becomes x2 − x1 when neither search ends at its upper limit and x2 is above x1. Otherwise, or where the lock code leaves no coarse code below for the second edge, U is kept and refine_fail is set in STATUS. The master then returns to the lock code, carried into the next coarse code where x is no longer below the new U, and ``slave_hold`` falls one cycle after the code is back. ``locked`` stays high throughout, because the slave holds the locked code, and tracking resumes with its history.

At 1.6, 2.0, 2.4, 2.8 and 3.2 GHz the ``ck_div`` edges fall on only four to eight phases of a 100 MHz ripple, and a range of codes then reads late in exactly half of the samples. A count that is not a whole number of ripple periods lets the leftover samples decide that range differently at the two edges. 840, the least common multiple of 4 to 8, covers whole periods at all five rates, so both edges see the same phases and the same bias, which cancels in x2 − x1. At other rates the phases are many and the whole periods outweigh the leftover samples. Refinement takes 11,779 ``ck_div`` cycles (13,461 at C = 15), 14.7 µs at 3.2 GHz and 29.4 µs at 1.6 GHz.

Standby
-------

In standby the code is frozen and ``locked`` clears. A refinement cut short restores the lock code and runs again after the next lock. On exit a five-decision search over L − 32 to L + 30 in steps of two codes (±16 fine steps) restores lock, and tracking resolves the last step. Its first trial is L itself, and the two possible next trials are worked out on the cycle between decisions. Full acquisition runs instead where ``calibrated`` is clear, ``reacquire`` is set, the loop was not tracking when standby came, U is 16 or less, or the re-search ends at either limit. A standby during the searches or calibration therefore leaves ``calibrated`` clear and the exit runs full acquisition. With MODE[0] set, every exit loads the preset instead.

The re-search assumes the period of the last lock. Every change of rate must set ``reacquire``, because a re-search after a change from 1.6 to 3.2 GHz finds the crossing at two periods and locks the strobe at half a period. The bit may be written before standby or during it (Modes, below).

Modes
-----

The release of reset, a standby exit and a preset write each end in a restart, which the hold state decides on its first edge without standby. MODE selects what that restart does.

.. list-table::
   :header-rows: 1

   * - MODE[1:0]
     - Restart
   * - 00
     - re-search around L, or full acquisition under the conditions of Standby, above
   * - 10
     - full acquisition, after which MODE[1] reads 0 and the following exits behave as 00
   * - 01, 11
     - preset load from PRESET_L and PRESET_U, then tracking

``reacquire`` (MODE[1]) only arms the next restart. Writing it moves nothing, so the loop keeps tracking at the old rate, and the bit waits for the exit at the new rate. The restart that reads it clears it, so an exit after the next standby re-searches again. A write made on the very edge of the restart decision is kept for the following restart. The bit cannot be used up at the old rate because a MODE write without MODE[0] never restarts the loop.

A write with MODE[0] set restarts the loop at once with a preset load, or at the exit where standby is in effect. The preset bit stays set and every later restart loads the preset again, so a restart at once uses nothing up. Such a restart also clears MODE[1], as the preset load takes its place. A preset load clears ``calibrated``, so the first exit after MODE[0] is cleared runs full acquisition. A write that clears MODE[0] leaves the loop tracking where it is.

Slave latch
-----------

``latch_open`` is high in reset and in every state but tracking and refinement, so the slave code latch is transparent through acquisition, re-search and standby. In tracking the latch takes the code once per ``ck_div`` cycle, in the last input cycle of the four, which the divider marks as code-stable. ``slave_hold`` is high exactly while refinement runs and keeps that window shut. It rises one cycle before the master code first moves and falls one cycle after the code is back on the lock code.

The code moves on the edge that starts tracking (the last re-search trial, the end of the preset split or a failed calibration), so ``latch_open`` falls one edge later. A latch closing on that edge would hold a mix of the old and new code bits until the next window. The first tracking move comes three edges after the fall.

The logic bench closes the slave through these two ports alone. Its plant latch is transparent while ``latch_open`` is high and otherwise takes the code in the marked input cycle unless ``slave_hold`` is high. The bench fails a case where ``latch_open`` is low in reset, acquisition, re-search or standby, where ``slave_hold`` differs from refinement, where the latch closes within 50 ps of a code change, or where the code changes inside a tracking window. In the bench's self-test a plant cut off from ``slave_hold`` fails the refinement and strobe checks, so the strobe check rests on the ports and not on the plant.

Registers
---------

The register port is in the ``ck_div`` domain and accepts writes from the third rising edge after ``rst_n`` rises. Unmapped addresses read 0. The reset values of MODE[0], PRESET_L and PRESET_U are parameters of ``ks_ctrl`` (0, 0 and 48 by default), so a PHY can boot into a stored code.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Bits
   * - 0x0
     - MODE
     - rw
     - [0] track from preset, [1] reacquire (Modes). A write with [0] set restarts the loop with a preset load, in standby at the exit. [1] is cleared by the next restart.
   * - 0x1
     - PRESET_L
     - rw
     - [11:0]
   * - 0x2
     - PRESET_U
     - rw
     - [6:0]; a written 0 is taken as 48
   * - 0x4
     - COARSE
     - ro
     - [3:0] C
   * - 0x5
     - X
     - ro
     - [8:0] x
   * - 0x6
     - U
     - ro
     - [6:0]
   * - 0x7
     - STATUS
     - ro
     - see below
   * - 0x8
     - C1
     - ro
     - [4:0], 16 after the fallback at C = 15
   * - 0x9
     - X1
     - ro
     - [7:0], from the last calibration or refinement
   * - 0xA
     - X2
     - ro
     - [7:0], from the last calibration or refinement

L is not read back. It is C·U + x from COARSE, X and U.

.. list-table::
   :header-rows: 1

   * - STATUS bits
     - Meaning
   * - [0]
     - ``locked``
   * - [1]
     - ``cal_fail``
   * - [2]
     - ``lock_lost``
   * - [3]
     - ``calibrated``
   * - [6:4]
     - state: 0 hold, 1 ramp, 2 search, 3 calibration search, 4 load, 5 track, 6 re-search, 7 refinement
   * - [7]
     - ``standby`` as synchronised
   * - [8]
     - ``slave_hold``
   * - [9]
     - refined, U refined since the last calibration
   * - [10]
     - refine_fail, the last refinement kept U
   * - [11]
     - ``latch_open``

Timing
------

The second synchroniser flop leaves ``pd_late`` half a cycle before the next rising edge. The next state is therefore computed for both values of the bit, and the bit only selects between the two results in ``ks_ctrl_pick``. That module carries ``keep_hierarchy`` so that synthesis cannot fold the selection back into the logic, and synthesis must read the RTL with ``read_slang --keep-hierarchy`` for the attribute to reach it. Every other path starts at a rising-edge flop and has the full cycle. No path divides or multiplies: the split of L into (C, x) runs over several cycles, the tracking moves and re-search trials are prepared a cycle ahead, and the code flops see only the segment decode and the selection.

Each register group loads only when its step can change it (decision edges for the code and search registers, the first edge of a window for the prepared moves, the refinement for its counters), so idle registers are held and suit clock gating.

Results
-------

The figures below come from the Icarus cases in tests/logic and the same cases on the Python mirror (behavioural line of 40 ps Tmin, 12 ps unit, 8.5 ps step and 0.53 ps fine step, noiseless unless stated). They count ``ck_div`` cycles from the release of ``rst_n`` or ``standby`` to the edge on which ``locked`` rises. One ``ck_div`` cycle is four input cycles, and the specification allows 384 input cycles for lock from reset and 160 for relock.

.. list-table::
   :header-rows: 1

   * - Case
     - Figure
     - ``ck_div`` cycles
     - Input cycles
   * - ``acq_3g2``, 3.2 GHz, C1 = 4
     - lock from reset
     - 61
     - 244
   * - ``acq_1g6``, 1.6 GHz, C1 = 10
     - lock from reset
     - 73
     - 292
   * - ``acq_c15``, edge at C1 = 15
     - lock from reset
     - 83
     - 332
   * - ``acq_fallback``, no edge by C = 15
     - lock from reset
     - 87
     - 348
   * - ``drift_up``, ``drift_down``, eight fine steps
     - relock after standby
     - 29 to 33
     - 116 to 132
   * - ``refine``, ±6.6 ps ripple on the line, 3.2 and 2.4 GHz, four phases each
     - refinement, U within 2 codes (one fine step) of its quiet value, one-shot U off by up to 9
     - 11,779
     - 47,116

Lock from reset is made of the reset and standby synchronisers (4 cycles), the ramp (2 a coarse code, C1 + 1 codes), two searches of 14 cycles each (16 after the fallback), the load (2) and at least four tracking windows (16). Relock is made of the standby synchroniser and exit (3), the re-search (10) and at least four tracking windows. Noise and ripple add tracking windows, which the phase-domain model counts.

The logic bench (benches/logic.tcl) runs the same logic against the committed segment tables of each corner. In its rate-change cases the loop locks and refines at 1.6 GHz, the rate changes to 3.2 GHz in standby, and the loop leaves standby twice, the second time after a drift of eight fine steps. The counts below are input cycles from the release of ``standby`` to ``locked``.

.. list-table::
   :header-rows: 1

   * - Case
     - Exit
     - Restart
     - Input cycles
   * - ``rate_change_reacquire_before``, tt, ``reacquire`` written before standby while locked
     - first, at the new rate
     - full acquisition, lock at 0.999 periods
     - 226
   * -
     - second, drift of +8 fine steps
     - re-search
     - 114
   * - ``rate_change_reacquire``, ss_hot, ``reacquire`` written in standby
     - first, at the new rate
     - full acquisition, lock at 0.998 periods
     - 218
   * -
     - second, drift of −8 fine steps
     - re-search
     - 114

Logic flow
----------

``flow/logic.tcl`` takes ``ks_ctrl`` through the asap7 platform of the stock OpenROAD-flow-scripts installed at ``$FLOW_HOME`` (``make finish``), then times the routed design in OpenSTA and prints its figures. It runs as bench ``flow`` of the sign-off configuration and as ``make flow``, which works in build/flow. The flow's work, results, logs and reports stay in the run folder.

The flow's configuration is flow/config.mk. Yosys reads the SystemVerilog through its slang front end, which the flow calls with ``--keep-hierarchy``, so ``ks_ctrl_pick`` stays a module of its own (Timing, above). Synthesis maps to the slow Liberty. Placement, clock-tree synthesis and global routing repair timing at the slow and fast corners together, the platform's WC and BC NLDM libraries, with a setup margin of 10 ps and a hold margin of 20 ps. The cells are RVT and LVT, so that repair can swap the threshold of a cell on a critical path. With RVT alone the re-search's next-trial arithmetic (``sar_result`` through ``code_offset`` into ``next_late``, 26 cells deep) missed setup at the slow corner by 44 ps. The core is square at 40% utilisation, and every step runs on one thread. Placement pads every cell by one site on each side, and global routing leaves half the tracks of M2 and M3 free, against a quarter in the platform's own settings, to shorten pin access and detailed routing (Design notes, Run time of bench flow). The flow's own metrics and IR-drop reports are not made, since no figure is read from them.

Each timing figure comes from one OpenSTA session with the Liberty of its corner alone, the routed design, the parasitics that the flow extracts from it and the constraints of flow/ks_ctrl.sdc, with propagated clocks. ``check_setup`` must report nothing, so every path is constrained. Power is taken in a third session from the typical Liberty (TT, 0.7 V) with ``ck_div`` at 800 MHz. Each input toggles in a tenth of the cycles and ``pd_late`` in half of them, as it does while the loop dithers about lock, and OpenSTA carries these activities through the logic. Route violations are the detailed router's count after its last iteration, which must match the entries of its DRC report. The installed flow's ``make lvs`` fails, so it is not run and no figure rests on it. OpenROAD's ``check_drc``, run apart on the routed design of the run below, lists 50 violations (33 end-of-line keep-out, 10 metal spacing, 4 corner spacing and 3 end-of-line spacing) that the router's own last check does not, and the same 50 before the fill cells are placed. The settings before the padding gave 30. Their cause is not known yet, and no KLayout DRC of the layout was run.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
     - Reason
   * - ``ck_div`` period
     - 1150 ps
     - 800 MHz (1250 ps) less 100 ps for the divider's duty-cycle error, which falls on the half-cycle paths of the ``pd_late`` synchroniser, and for jitter
   * - Derate
     - 0.95 early, 1.05 late, cells and nets
     - the specification's 5%
   * - ``reg_addr``, ``reg_wdata``, ``reg_we`` in, ``reg_rdata`` and status out
     - 345 ps (30% of the period) outside the block, 0 ps for hold
     - the register port is driven and read in the ``ck_div`` domain
   * - ``coarse``, ``step_sel``, ``fine_th``, ``half``
     - complete 307.09 ps after the ``ck_div`` edge, 0 ps for hold
     - a decision reads the sample of the input edge that leaves ``ck_master`` 557.09 ps after the edge at ss_hot and 3.2 GHz, and a coarse carry must reach the master's code drivers 250 ps before it (Design notes, Code deadline of the master)
   * - ``latch_open``, ``slave_hold``
     - complete 625 ps after the ``ck_div`` edge, 0 ps for hold
     - the slave code latch opens in the last of the four input cycles, the one the divider marks, so its controls must be complete two input cycles (at 3.2 GHz) after the edge and the third is kept for the routes and the latch's setup
   * - ``pd_late``, ``standby``, ``rst_n``
     - 1150 ps to the first flop, no hold check
     - asynchronous, each into a two-flop synchroniser. ``pd_late`` leaves a flop on the falling edge of ``ck_line``, whose phase to ``ck_div`` moves with the code and the rate
   * - Port drive and load
     - ``BUFx2`` on every input, 2.07 fF on the code bits, 4 fF on the latch controls, 2 fF on the others
     - each code bit drives one code driver of the master and one slave code latch, and 2.07 fF is the charge that ``coarse[0]``, the largest, takes on its edge at ss_hot

The figures below come from ``signoff sim signoff/kiel_strobe.toml flow`` at revision 94da049, from the routed and extracted design.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Worst path
   * - ``setup_slack_slow_ps``
     - 23.3 ps
     - flop to the code port ``coarse[3]``
   * - ``hold_slack_slow_ps``
     - 62.7 ps
     - ``standby`` synchroniser, first flop to second
   * - ``setup_slack_fast_ps``
     - 161.8 ps
     - flop to the code port ``fine_th[14]``
   * - ``hold_slack_fast_ps``
     - 28.6 ps
     - ``standby`` synchroniser, first flop to second
   * - ``route_violations``
     - 0
     -
   * - ``logic_power_mw``
     - 1.396 mW
     - typical Liberty, 800 MHz, activities as above
   * - ``cell_count``
     - 4,362
     - logic cells without fill and tap cells, 1,029 of them LVT, with 232 flip-flops

With the code due 307.09 ps after the ``ck_div`` edge, the code ports hold the worst setup path at both corners. They arrive 229.0 to 283.8 ps after the edge at the slow corner (early and late arrivals, derate included, from OpenSTA on the same routed design) and by 145.2 ps at the fast corner. With the SDC before, ``signoff sim`` of ea5aedf gave 31.7 and 253.6 ps of setup slack, on register-port paths, and 4,338 cells, 955 of them LVT.

In the run of a59f076, before the padding, the clock tree had a latency of 136 to 165 ps at the slow corner and 70 to 87 ps at the fast corner. The code and latch controls arrived 268 to 361 ps after the ``ck_div`` edge at the slow corner and 135 to 175 ps at the fast corner (early and late arrivals, derate included). At 3.2 GHz and the slow corner the code is therefore complete in the second input cycle, not the first, and still an input cycle and a half before the window opens. These arrivals lie inside the range that bench ``glitch`` finds clean at ss_hot and ff_cold.

The bench took 915 s of CPU on one thread in the last trial (the settings of ea5aedf), against 1,131 s with the settings before. Detailed routing took 651 s, 603 s of it in four passes and 26 s in pin access, and global routing 49 s. In the run above the flow's steps took 989 s, 748 s of them in detailed routing, with the same violations after each pass (Design notes, Run time of bench flow).

Python mirror
-------------

``ks_model.control.Controller`` (model/) repeats the registers and next-state logic edge by edge, for the phase-domain model and for conformance. ``python3 -m ks_model.control --trace SAMPLES`` reads one ``pd_late`` bit a line, each optionally followed by a ``standby`` bit, and prints ``edge c x u state locked`` after every edge, starting at the first edge after reset release. The Icarus bench tests/logic/tb_ks_trace.sv prints the same lines, and the logic tests compare the two on a closed-loop sequence with ripple and three standby spells and on a random sequence.
