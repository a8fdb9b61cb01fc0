Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases through it by hand and reported eleven faults, each with a failing case. The first transistor loop was then reviewed from its netlists, logic, benches and CI runs, the revised plan was reviewed once more, and the control logic was taken once through the OpenROAD flow. The plan was fixed for every finding and no requirement was eased, the rebuilt segment, input buffer and control were reviewed once more, and so was the calibrated loop. The tables keep the result. A test or run marked *not yet built* belongs to a part of the design that comes later, and its row in signoff/pending says so.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - A noiseless transient gives the same sample at each code, so the loop moves up, holds, moves down and never has four windows without a move. ``locked`` never rises, and a 4 ps period step of 4 to 6 codes trips a four-move ``lock_lost``.
     - Blocks every lock row and the model's agreement.
     - ``locked`` rises when the moves of the last four windows sum to zero. ``lock_lost`` rises after sixteen moves one way without a reversal, or at a range limit. Relock is timed to ``locked`` with the model's noise off.
     - Bench ``loop`` at tt (transistors, noiseless), row ``lock_typical``: the code dithers between two neighbours and ``locked`` rises and holds. Logic cases ``preset`` (``tests/logic``) and every lock case of the logic bench (``benches/logic``) with a noiseless plant, which must show ``locked`` held. The model times relock to ``locked`` with its noise off (``relock_step_ns``).
   * - R2
     - With two rising-edge synchroniser flops, a decision reads the sample taken under the previous code. The ramp overshoots by one coarse code, the search ends at x = 0 and ``cal_fail`` rises.
     - Blocks lock at every corner.
     - The second synchroniser flop takes the falling edge of ``ck_div``, so a decision every 8 input cycles reads a sample of the current code. XSPICE bridge delays are a few ps.
     - The stale-sample check in every logic case (``preset_clean`` and the others), also with a 1.06 ns settling (``preset_slow``); the logic bench's plant, which makes a decision taken under a code still settling unknown, so a stale read fails the case; the conformance cases (``conformance_closed``, ``conformance_random`` in ``tests/logic`` and ``conformance`` in the logic bench), in which the RTL and its Python mirror take the same decisions edge for edge; bench ``loop``.
   * - R3
     - A step cell of two inverters is near 8 ps at tt, not 3.75 ps. The unit/step rule fails, and a first search trial at x = 64 moves the line past 1.5 T at ss_hot, so the strobe locks at T/2.
     - Blocks lock at every corner and the static error.
     - The delay plan was rebuilt around an 8.5 ps step, a unit of at most 12 ps and S of about five units. The search covers only the first 64 fine steps below the ramp's bracket.
     - Bench ``line`` at every corner (unit, step and fine, schematic); logic bench cases ``x1_zero`` and ``lock_ss_hot_*``; bench ``model`` (lock at nine rates from 1.6 to 3.2 GHz at every corner).
   * - R4
     - Tmin of 46 to 57 ps at tt and 64 to 79 ps at ss_hot puts the 3.2 GHz lock point within one unit of Tmin, so calibration has no coarse code below it.
     - Blocks ``segment_min_delay`` and lock at 3.2 GHz at ss_hot.
     - Tmin at most 61 ps at ss_hot, with slvt devices on the minimum path and mux fan-outs buffered off it. Calibration uses the coarse code below the edge only.
     - Row ``segment_min_delay`` and own row ``segment_headroom`` in bench ``line`` at every corner. The minimum path lost two inverting stages with the tapped coarse chain (R30).
   * - R5
     - Search truncation alone makes a calibrated coarse carry 0 to 2 fine steps, and a step one fine step off sixteen loads gives 2.45 fine steps or a fold.
     - Blocks ``calibrated_monotonic`` and ``calibrated_max_step``.
     - A seventeenth, half-size fine load gives codes of half a fine step, so U is resolved to half a fine step and each carry is centred near one fine step.
     - Rows ``calibrated_monotonic`` and ``calibrated_max_step`` in bench ``line``, with every coarse and step carry and their neighbours measured for the U that calibration finds at every coarse pair.
   * - R6
     - Slave selects that change while an edge is inside the slave add a 42 ps pulse to the strobe or cut a notch, and unlatched fine loads split a step carry.
     - Corrupts the strobe in service.
     - Coarse cells in the order 8, 4, 2, 1, and every slave code bit passes a latch open from two units after the slave output rises until the slave input falls.
     - Bench ``glitch`` at every corner (schematic): coarse, step and fine carries at 3.2 GHz and the 7 to 8 carry at 1.6 GHz, each way, with the strobe's pulses counted and every edge held between the old and the new code's delay, in own row ``strobe_integrity``. The latch window is timed by the first master segment, since timing it by the slave's own output deadlocked at power-up, and the code latch drives the select lines itself (doc/design_notes.rst, Slave path and Code latch on the select lines). The row is not met: the first falling edge through a newly selected coarse input comes 0.5 to 1.1 ps late (signoff/pending).
   * - R7
     - A rate change during standby lets the re-search find the 2T crossing and report lock at T/2.
     - A wrong lock is reported as locked.
     - A ``reacquire`` bit makes the next standby exit run full acquisition, and the mode table requires it with every rate change.
     - Logic cases ``rate_change`` and ``rate_change_reacquire`` (``tests/logic``) and ``rate_change_plain`` and ``rate_change_reacquire`` in the logic bench: without ``reacquire`` the re-search locks at two periods, as found, and with it the loop locks at one period.
   * - R8
     - At 1.6 GHz and ff_cold the ramp reaches only Tmin + 15 units, so it has no end or wraps to C = 0.
     - Blocks lock from reset at ff_cold.
     - With no transition by C = 15 the search runs at C = 15 over all of S and calibrates at C = 14. Tmin + 15 units of at least 157 ps at ff_cold is a design target.
     - Logic cases ``acq_fallback`` and ``acq_c15`` (``tests/logic``) and ``ramp_top`` in the logic bench; bench ``model`` at 1.6 GHz and ff_cold; bench ``line`` prints ``ramp_top_ps`` (Tmin + 15 units) at every corner.
   * - R9
     - Standby during the search leaves U at its reset value, so every coarse carry has a gap or fold of up to 7 fine steps while ``cal_fail`` stays low.
     - Degrades dither and static error next to a carry.
     - A ``calibrated`` bit; a standby exit without it runs full acquisition.
     - Logic cases ``standby_search`` and ``standby_calibration`` (``tests/logic`` and the logic bench), and ``standby_refinement`` in the logic bench: each exit runs full acquisition, or after refinement a re-search and a fresh refinement.
   * - R10
     - The closed transistor loop and the line and mismatch benches exceed the 30-minute bench limit, and CI takes 35 to 50 minutes.
     - Time-outs fail rows; CI misses its aim.
     - A CPU budget for every bench, ``minutes = 45`` on ``loop`` and ``mismatch``, and a loop that starts at the 316.5 ps lock code with the period at 312.5 ps.
     - The loop's CPU time at each corner and CI's wall time, recorded in the README. The loop stops one window after ``locked`` rises (R21) and prints its CPU per simulated nanosecond.
   * - R11
     - With nfin 2 the slave against the mean of four masters reaches 6.0 ps at 3 sigma at the top code.
     - Blocks ``slave_mismatch``.
     - nfin of at least 4 on every delay-path device.
     - Built into every delay-path cell. Bench ``mismatch``, the segment bench at every corner (8 seeds, 40 draws of one segment, four settings with the top code), gives 4.439, 5.719 and 3.344 ps at tt, ss_hot and ff_cold, each at the top code's falling edge (schematic, clean-clone CI run of 445980f); 40 seeds at ss_hot give 6.896 ps (``make mismatch-seeds`` at 5b22ea6) (signoff/pending, ``mismatch_seeds``). The analog top over 24 seeds gave 4.342 ps at tt before (clean-clone CI runs of 36e9bc1 and a62b737).

A minor point was also raised: the static-error terms of the plan summed to 2.75 ps, not 2.5 ps, and the budget was corrected.

Review of the first transistor loop
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R12
     - The input stage, step entry and output driver favoured the rising edge, so a falling edge was 13 to 26 ps slower through a segment and the line's low pulse shrank by four times that. The NMOS-switched fine loads add several times more delay to a rising fine node than to a falling one, so at tap 0 with fifteen loads a segment's falling edge was 34 ps late. In the tt loop the code reached that step carry at 42 ns and the line stopped.
     - Blocks every lock row and the static error.
     - Rising and falling edges within 4 ps per segment at every corner and code. The step entry's pull-up is now stronger than its pull-down on the loaded fine node, and the input stage, muxes, units, steps and output driver were balanced stage by stage.
     - Own row ``segment_edge_skew`` in bench ``line`` (rising against falling at code 0 and the top code, every corner); bench ``loop``, which fails when a cycle has no line edge and prints the narrowest low pulse of the line.
   * - R13
     - Capacitor loads follow cfac and step cells do not, so sixteen loads missed a step by −0.8, +2.4 and −3.6 fine steps at the three corners.
     - Blocks ``calibrated_monotonic`` and ``calibrated_max_step``.
     - Unit and fine loads become device gates, with sixteen loads within ±0.5 fine step of a step at every corner and crossing.
     - Bench ``line``: ``sixteen_loads_lsb`` and the calibrated rows at every corner. The passives crossings were run by hand on the table deck (doc/design_notes.rst).
   * - R14
     - At ss_hot the line at C = 1, x = 0 lies 2.8 ps below the 3.2 GHz period, so a detector offset within budget leaves no coarse code below the edge and calibration fails.
     - Blocks calibration at ss_hot.
     - 78.1 ps − Tmin − unit ≥ 4 ps per segment at every corner.
     - Own row ``segment_headroom`` in bench ``line``; logic bench cases ``c1_one`` (``cal_fail`` without wrapping) and ``ss_hot_offset`` (+6 ps on the line at ss_hot, which must calibrate); bench ``model`` with the detector offset at both ends of its budget.
   * - R15
     - One-sample search decisions read the specified supply ripple, so U can be four fine steps off.
     - Breaks the calibrated curve in service.
     - U is refined after lock by decisions averaged over whole ripple periods, with the slave code held.
     - Own row ``cal_ripple_error`` in bench ``model``; logic case ``refine`` (``tests/logic``, ±6.6 ps of line ripple) and the refinement checks of every calibrated lock in the logic bench, which also check that the slave code does not move while ``slave_hold`` is high.
   * - R16
     - Each coarse mux inverts, so the coarse cells carry different edges and one U cannot fit every coarse carry.
     - Blocks ``calibrated_max_step``.
     - Every coarse cell carries the same edge, and each mux's inputs are matched. Built as one tapped chain of fifteen like units behind two levels of 4:1 selects (R30).
     - Bench ``line``: U from the controller's own search (the Python mirror, tied to the RTL by the conformance cases) at every coarse pair that calibration can use, worst curve reported, and ``mux_offset_lsb``.
   * - R17
     - The standby re-search spans ±16 codes of L, which is ±8 fine steps, so the specified drift lands on its edge and falls back to full acquisition.
     - Blocks ``relock_after_standby``.
     - Re-search over ±16 fine steps (±32 codes of L) in five decisions.
     - Logic cases ``drift_up``, ``drift_down`` and ``drift_outside`` (``tests/logic``) and ``standby_drift_up``, ``standby_drift_down`` and ``standby_drift_outside`` in the logic bench; row ``relock_after_standby`` in bench ``model``.
   * - R18
     - The shared clock net inside the input buffer carries about 4 fF, so segment 1, the slave and the detector's data input are slower than the stages they are matched to.
     - Blocks ``static_error``.
     - The input buffer ends in three like branch drivers for master, slave and detector data.
     - Bench ``loop`` static error at every corner, taken from ``ck_slave``; ``benches/inbuf.sp`` (branch edges within 0.003 ps rising at every corner); ``benches/detector.sp`` driven as in the top (offset +0.53, +0.88 and +0.72 ps at tt, ss_hot and ff_cold).
   * - R19
     - The code reaches the slave latch with no timing against its window, so a coarse carry caught half-changed is held for a whole cycle.
     - Corrupts the strobe in service.
     - The latch opens in tracking only in an input cycle that the divider marks as code-stable, and the code's arrival is constrained in the flow.
     - Bench ``glitch``: the code's arrival swept across the whole ``ck_div`` cycle with the bits spread over 40 ps, c3 first. Arrivals from 30 ps to about 1 ns after the ``ck_div`` edge leave the strobe clean at tt and ss_hot (450 ps at ff_cold, limited by the late first edge of R6); an arrival that straddles the window's close latches a half-changed code and is counted apart. The divider's mark (``stable``) opens the window only in the last input cycle of each ``ck_div`` cycle (``benches/divider.sp``: 2.93 input cycles after the ``ck_div`` edge, one cycle wide). Bench ``flow``: the SDC (flow/ks_ctrl.sdc) requires the code bits, ``latch_open`` and ``slave_hold`` at the ports within two input cycles (625 ps at 3.2 GHz) of the ``ck_div`` edge, and the routed logic meets it with the setup slack of ``logic_setup_slow`` (32.8 ps, ``signoff sim`` of a59f076).
   * - R20
     - A master coarse carry with an edge in flight may put a runt on the first tap, which times the slave latch's window.
     - May corrupt the strobe.
     - The window opens only in the input cycle that the divider marks, after the code has arrived, so a runt on the first tap outside that cycle cannot open it.
     - Bench ``glitch``, case of master carries with an edge in flight in the first master segment: four events at every corner, no runt on ``tap1`` and no window outside the marked cycle. In the top the master's complement inverters drive four segments, against one in the bench, so the bench's master edges are faster than in the top.
   * - R21
     - The transistor loop costs about 32 CPU seconds a simulated nanosecond, and a fixed 46 ns run ended before ``locked`` rose.
     - Blocks ``lock_typical``.
     - Tracking starts at once from the preset, and the run stops one window after ``locked`` rises, or at ``lock_lost``.
     - Bench ``loop``, which prints its CPU per simulated nanosecond; the figures per corner are in the README.
   * - R27
     - The loop bench paired each input edge with the nearest line edge and averaged per window, so a line that had stopped still gave a phase error.
     - A stopped line reads as lock.
     - Every input cycle must hold one line edge and one slave edge, or the bench fails and names the cycle and the last edge.
     - Tests ``one-edge-*`` in ``tests/bench/measure.test``, with a line that stops mid-run and one with an extra pulse; the same check in the settling and reference runs of the two-run form.

A second reading of the plan raised six cases. The slave latch shut out at a rate change (case 1) is handled by ``latch_open``, which the logic holds high through acquisition, so the latch is transparent whatever its window; bench ``glitch`` runs a change from 1.89 to 3.2 GHz with the latches' power-up state drawn from fixed seeds, and the slave follows the code in the next input cycle with no bad strobe edge at every corner. A valid edge at x1 = 0 (case 3) does not set ``cal_fail`` in the logic as built, which fails only at the upper limit of the search or at C1 below 2, and logic case ``acq_x1_zero`` (edge between x = 0 and x = 1 at C1 − 1) calibrates with x1 = 0 and locks. Cases 2, 4, 5 and 6 hold and are R19, R14, R15 and R16.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R22
     - With separate drivers into segment 1, the detector and the slave, the slave's driver adds straight to the strobe's delay, about 11 ps at ss_hot.
     - Breaks ``static_error``.
     - The three drivers are like branch outputs of the input buffer, and the static error is measured from the slave branch.
     - Bench ``loop`` static error at every corner, from the slave branch.
   * - R23
     - At a delay sensitivity of −2 times the relative supply change, with the slave branch driver in the path, supply jitter comes to 8.3 ps against 8.
     - May break ``supply_jitter`` at ss_hot.
     - The path's sensitivity is measured, and the supply-sensitive path is shortened if needed, never the slave's supply filtered alone.
     - Bench ``supply`` at every corner (input buffer, branches, slave path and strobe tree on one supply with 20 mV peak to peak at 100 MHz, schematic): 3.504, 4.229 and 2.411 ps peak to peak at tt, ss_hot and ff_cold over one ripple period in the clean-clone CI run of a62b737, with a path sensitivity of −0.167, −0.200 and −0.113 ps a mV, about 0.90, 0.94 and 0.67 times the relative supply change, so no path was shortened. The model's noise runs measure the segment's supply sensitivity too (``benches/lib/noise.tcl``).
   * - R24
     - With 1.5 ps of headroom a segment, the specified ripple makes C = 1 read late in a quarter to a half of ripple phases at ss_hot, and at 1.6 GHz ff_cold it exceeds the eight-step drift of the re-search.
     - Breaks calibration at ss_hot and relock under ripple.
     - Headroom of 4 ps a segment, the model runs lock and relock with the ripple, and decisions that need it average over a ripple period.
     - Own rows ``segment_headroom`` (bench ``line``) and ``cal_ripple_error`` (bench ``model``); the model's ``lock_cycles_ripple`` and ``relock_cycles_ripple``, reported.
   * - R25
     - Refinement after lock sees only the carries near the lock point, so a mux offset m makes the carries u + m, u − m and u − 2m unseen.
     - Breaks ``calibrated_max_step`` where m exceeds a third of a fine step.
     - Coarse weights binary by construction with matched mux inputs, and the line bench reports m.
     - Bench ``line`` prints ``mux_offset_ps`` and ``mux_offset_lsb``; the coarse chain is one tapped line of like units (R30).
   * - R26
     - 55 ns of loop plus the tables comes to 31 minutes at tt, and ff_cold needs more codes for the same 4 ps.
     - Over the 30-minute form of the loop.
     - Stop one window after ``locked`` rises, measure CPU per simulated nanosecond at every corner, and use the specification's two-run form at a corner that still cannot fit.
     - Bench ``loop`` stops on ``held`` and prints ``loop_cpu_s_per_ns``. A corner other than tt whose full loop, by the model's lock time from the preset plus the start and one window, would run past 50 ns takes the two-run form: a settling run with the line and divider behavioural and the input buffer and detector on transistors, then ten ``ck_div`` cycles on transistors alone from the lock code, with the controller booted into tracking before the first edge so that its first decision falls in the fourth cycle, at the default charge tolerance and a maximum step of 1 ps at ff_cold, which must show one line and slave edge per input cycle, one ``ck_div`` edge per four input edges and a first move against the sign of the line's error.

Review of the rebuilt segment, input buffer and control
-------------------------------------------------------

The segment was rebuilt around a tapped coarse chain, the input buffer gained its branch drivers and the control logic was completed. The change was reviewed by a reviewer with no part in it, given only the requirements, the earlier plan and a description of the change with its measured figures. Six faults were shown by arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R30
     - The plan's four inverting 2:1 muxes could not give every coarse cell the same edge, and Tmin and one unit left −4.5 ps of headroom at ss_hot. The coarse level was rebuilt as one chain of fifteen like units, tapped after C units and selected by two levels of inverting 4:1 selects driven straight from the code bits, which also takes two inverting stages off the minimum path. The review then found that step 1, fed by the select's slower edge, is 0.2 to 0.46 ps longer than steps 2 to 7, and that calibration reads that difference into U whenever its search window crosses the second step carry. At tt and 3.2 GHz the 2 to 3 carry folds by 0.31 ps.
     - Blocks ``calibrated_monotonic``.
     - Step 1 matched to the other steps, and the fine loads sized in the operating condition (a segment in a chain with a 156 ps low pulse before each edge), where they came out weaker than after a long idle.
     - Rows ``calibrated_monotonic`` and ``calibrated_max_step`` in bench ``line``, with every step carry and its neighbours measured.
   * - R31
     - Refinement takes its two edges at C − 1 and C − 2 when x is below 16, which at ss_hot and 3.2 GHz, locked at C = 1, asks for C = −1. In four bits that wraps to 15, about four periods of line.
     - Breaks ``cal_ripple_error`` at ss_hot, where the static error is also tightest.
     - At C = 1 the pair is (1, 0) whatever x. Only at C = 0 is no pair left, and there refinement ends with ``refine_fail`` and keeps U. The lower pair is now taken only where x is below 4, since its span crosses two step carries for most x (bench ``model`` at ff_cold, doc/design_notes.rst).
     - Own row ``cal_ripple_error`` of bench ``model`` at ss_hot, where the lock code lies at C = 1 with x below 16. The RTL and its mirror take the same rule, which the conformance cases tie together.
   * - R32
     - Refinement lasts 11,779 ``ck_div`` cycles (14.7 µs at 3.2 GHz) with tracking suspended. A period step between its two searches puts δT/(4h) into U, 1.8 fine steps for 4 ps at tt.
     - Degrades the calibrated curve after a drift during refinement.
     - Standby during refinement puts the master back on the lock code, releases the slave and refines again after the next lock. A drift during refinement is not handled yet.
     - Logic bench case ``standby_refinement``. The drift case stays open (signoff/pending, ``refine_drift``).
   * - R33
     - A coarse change of 7 to 8 changes all four bits. Any skew between c3 and c2 selects a tap of 13 to 15 for a moment, and where that tap is still low the slave output falls and rises again, adding a strobe pulse (tt near 1.77 GHz, ff_cold near 2.29 GHz). In the master the chain holds an edge at 3.2 GHz, so a coarse move can add or cut an edge on ``ck_line``.
     - Corrupts the strobe in service, and one detector sample a coarse move.
     - The slave takes all four coarse bits at once from its latches, inside the window, while the slave is quiet. A Gray-coded coarse field or a break-before-make select stay candidates for the master, whose bits come straight from the logic.
     - Bench ``glitch``: the 7 to 8 carry at 1.6 GHz, both ways, with the coarse bits arriving c3 first over 40 ps; the latch passes all four bits at once inside the window, while the slave is quiet. The carry up is clean at every corner; the carry down leaves the late first edge of R6. The rates at which the tap still low was worst (tt near 1.77 GHz, ff_cold near 2.29 GHz) are not run.
   * - R34
     - With 270 transistors a segment the closed loop grows to about 1,850 transistors, about 44 CPU seconds a simulated nanosecond at tt, and 50 ns of loop comes to about 37 minutes.
     - Over the 30 minutes a corner of the full loop.
     - CPU per simulated nanosecond is measured at every corner, and a corner whose preset lies far from lock takes the two-run form.
     - Bench ``loop``. The CPU figures per corner are in the README, and the overrun stays in signoff/pending (``loop_cpu``).
   * - R35
     - ``ck_slave`` is an output of ``ks_branch``, not of ``ks_inbuf``, so the static error seems to leave out two stages.
     - The reference point of ``static_error``.
     - None needed. The input buffer is ``ks_inbuf`` followed by ``ks_branch``, whose three like outputs are the input buffer's outputs, and the slave's output is the reference point.
     - Bench ``loop`` measures from ``xtop.ck_slave``.

Review of the calibrated loop
-----------------------------

The design as landed after the logic, the model and the corners was read from its netlists, logic, benches and committed tables, and the transistor loop's run folders were read as waveforms. The controller's Python mirror was run on the committed tables, and the RTL in Icarus against a plant of the measured segment figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R36
     - The analog top and the slave had no port for ``latch_open`` and ``slave_hold``, so the slave followed the master through refinement: at ss_hot and 3.2 GHz the strobe sat 19.2 ps late for 841 ``ck_div`` cycles with ``locked`` high. The logic bench's plant held the slave by itself.
     - Corrupts the strobe after every acquisition.
     - ``latch_open`` and ``slave_hold`` are ports of ``ks_slave`` and ``ks_top``. The window cell ``ks_latchen`` is held open by ``latch_open``, shut by ``slave_hold``, and otherwise opens only in the cycle that the divider marks. The co-simulation wrapper drives both from ``ks_ctrl`` on a second output port, and ``latch_open`` now falls one ``ck_div`` edge before the first tracking move.
     - Bench ``glitch`` at every corner (schematic): ``slave_hold`` high while the master's code moves by 8 and 16 codes, with the strobe within 0.5 ps; ``latch_open`` high, with the slave following a code change in the next input cycle. The logic bench's plant takes the slave code only through the two ports, and its self-tests show that a plant cut off from ``slave_hold``, or a window in the wrong cycle, fails. The wrapper's boot test checks both levels.
   * - R37
     - ``reacquire`` stayed set until another MODE write, so every later standby exit ran full acquisition, 212 to 308 cycles after an eight-step drift against 160; a MODE write also restarted the loop at once, so the bit could be used up at the old rate.
     - Breaks ``relock_after_standby`` in service, and a harmonic lock.
     - ``reacquire`` arms the next restart and is cleared by it; a write without the preset bit restarts nothing (doc/control.rst, Modes).
     - Logic bench cases ``rate_change_reacquire_before`` (tt table, bit written while locked) and ``rate_change_reacquire`` (ss_hot table, written in standby): full acquisition at the new rate at one period (226 and 218 cycles), then a second exit with an eight-step drift relocks by the re-search in 114 cycles. The Python mirror follows and the conformance cases tie it to the RTL.
   * - R38
     - The segment table was measured at the 156 ps low pulse of 3.2 GHz alone, although a fine load's weight grows with the low pulse, and every rate used it.
     - The calibrated rows and the model at low rates rested on an unmeasured table.
     - Bench ``line`` measures the table, the carries and every linearity figure at the 156.25 and the 312.5 ps pulse in one transient, each pulse after a high time as long as itself, and its rows take the worse; bench ``model`` takes the table of the nearer pulse for each rate (312.5 ps below 2.4 GHz).
     - Bench ``line`` and bench ``model`` at every corner. At 312.5 ps sixteen loads exceed a step by 0.9 to 1.9 fine steps, and the folds of the calibrated curve grow, so ``fine_load_tracking``, the calibrated rows and, at tt, ``cal_ripple_error`` stand in signoff/pending; the work on linear carries takes them.
   * - R39
     - The controller's U spreads over 43 to 47 codes with the period, from six causes of about a code each, and the measured carries are 0.3 to 0.6 ps longer than the table's sum of parts.
     - Blocks ``calibrated_monotonic`` and ``calibrated_max_step``.
     - Finer levels held to an allocation, a radix per coarse carry, and the measured-against-table difference explained first.
     - Not yet built. Bench ``line`` found that a segment driven by one with 12 to 16 loads on is 0.38 to 0.47 ps slower than one driven at code 0 (tt, 156 ps), a candidate cause of the difference.
   * - R40
     - At C = 15 the code crosses six step carries that no radix corrects, and at ff_cold sixteen loads exceed a step.
     - A fold at ff_cold.
     - Sixteen loads never exceed a step, or the logic skips the folding code.
     - Not yet built.
   * - R41
     - The clean-clone ``.ci/run`` took 255 CPU-minutes and 65 minutes on 8 cores, 2,554 s of it in ff_cold's reference run at a charge tolerance of 1e-16 C.
     - No landing on a 2-core machine.
     - The collapses that needed the finer tolerance were cured at their cause (bare load stages of the benches; the sampler's clock edge at ff_cold by a 1 ps step), the reference run boots into tracking and lasts ten ``ck_div`` cycles, the full loop boots into tracking as well, bench ``loop`` measures only the table rows it reads, bench ``supply`` runs one ripple period with its quiet floor in ``make supply-floor``, bench ``mismatch`` runs two seeds at once, and the transient decks use KLU. The table and carry decks end in the next segment's input stage instead of a held segment, the settling run takes the loop's step of the corner, and the flow pads its placement and holds back M2 and M3 tracks. A maximum step of 2 ps on the loop, a lighter seed netlist for bench ``mismatch`` and five kicks a node in the noise estimate were tried and not taken (doc/design_notes.rst).
     - The CPU of ``.ci/run`` and of every bench at each corner, in the README, from the clean-clone CI run of 445980f: 40 min 29 s and 232.5 CPU-minutes on eight cores, with bench ``mismatch`` as the segment bench at every corner (1,282 s over three corners against 2,624 s at tt alone before) and every fault in place. The wall time is met and the CPU stays over its 200 CPU-minutes, most of it in benches ``line`` (4,568 s) and ``loop`` (3,846 s) (signoff/pending, ``ci_cpu``; doc/design_notes.rst, CPU time of the whole CI).
   * - R42
     - One radix for all fifteen carries holds only with coarse carries matched to ±0.1 fine steps and loads to ±1%.
     - Blocks the calibrated rows.
     - A radix per coarse carry, learnt by refinement, and the finer levels held to an allocation.
     - Not yet built.
   * - R43
     - A radix read one code off moves every carry by half a fine step; ``cal_ripple_error`` allowed two codes.
     - Breaks the calibrated curve under ripple.
     - ``cal_ripple_error`` holds the radix to one code.
     - Not yet built; the row keeps its limit of one fine step for now.
   * - R44
     - Below x = 4 refinement learns the lower carry while the loop dithers across the upper one, so a bench judging one edge position can pass a curve the hardware does not make.
     - The bench can pass a curve the hardware does not produce.
     - Each learnt radix is written under the carry it measured; bench ``line`` judges every carry at every lock position.
     - Not yet built.
   * - R45
     - A drift in tracking that reaches an unlearnt carry keeps the first U there, and folds.
     - A fold in service after a drift.
     - A valid bit per carry; refinement runs, with the slave held, when tracking first crosses an unlearnt carry.
     - Not yet built.
   * - R46
     - The loop at tt and 2.46 GHz locked with a static error of +0.8 to +1.1 ps against −1.378 ps at 3.2 GHz: the slave differs from the master's mean segment by an amount that moves with the code.
     - Static error across the rate range.
     - The offset comes from the drive of the coarse and step select nets, which a select stack disturbs through its gates as an edge passes (doc/design_notes.rst, Slave against the master across codes). The slave's code latch now drives its select lines through nfin-12 lvt stages off a lightly loaded storage node.
     - Bench ``mismatch``, nominal run at code 0, the 3.2 and 2.46 GHz lock codes and the top code: the slave less the mean master segment went from −0.05 to +1.41 ps to −0.41 to +0.51 ps (tt, schematic, clean-clone CI run of 36e9bc1). The master's code nets are still driven by the bench's sources and shared inverters, and the loop at a second rate was not run again.

Review of the slave path, flow and integration set
--------------------------------------------------

The design after the calibrated loop's repairs was read again from its netlists, SDC, benches and run folders, with short decks of the master at ss_hot and the controller's mirror on the committed tables. Findings R54 to R58 come from a second reading of the plan's repairs to these; they stand in the next table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R47
     - Every local net carries 0.15 fF except the gate nodes of the sixteen fine loads and the half load, the slave's 58 latched code lines, the master's complement code lines and ``ck_buf``, so the loads do not follow ``cfac`` while the steps do.
     - Every linearity figure and the slave's code timing are taken without the specified wire.
     - A wire capacitor scaled by ``cfac`` and ``wire`` on every net that is not a port or a rail, 1 fF on ``ck_buf``; tables measured again.
     - Not yet built: the netlist test that lists any internal net without a wire capacitor comes with the finer levels. The master's complement code lines are gone with the code drivers (R56).
   * - R48
     - A timing edge is the fine node's falling edge, and an ON load's gate node charges toward vdd less a threshold while the fine node is high, so sixteen loads against a step grow from the 156.25 ps pulse to the 312.5 ps one, and at 312.5 ps the step carries fold whatever radix a coarse carry takes.
     - Blocks the calibrated rows at 1.6 GHz.
     - Finer levels with a surplus over a step, each step carry learnt in logic at the operating rate.
     - Not yet built: bench ``line``'s surplus row at both pulses comes with the finer levels. ``fine_load_tracking`` and the calibrated rows stand in signoff/pending with the figures of both pulses.
   * - R49
     - The SDC let the code ports settle 625 ps after ``ck_div``, the slave latch's budget, while the sample that a decision reads leaves ``ck_master`` about 557 ps after the ``ck_div`` edge at ss_hot and segment 1 needs its code 150 to 200 ps before. The transistor loop drove the code 12 ps after ``ck_div``.
     - Breaks lock and calibration at ss_hot for a logic that meets its constraints.
     - The code ports' deadline is the sampled edge less the master's measured lead less the code driver's delay: 557.09 − 250.0 = 307.09 ps after ``ck_div``, written in flow/ks_ctrl.sdc with its derivation beside it. Bench ``loop`` drives the code at that deadline.
     - ``make code-window`` (whole analog top on transistors at ss_hot and 3.2 GHz, coarse and step carries both ways, leads by bisection to 5 ps) sets the lead; bench ``flow`` meets its rows with the new output delay (setup slack 23.3 ps at the slow corner on ``coarse[3]``, ``signoff sim`` of 94da049); bench ``loop`` at every corner drives the code 307.09 ps after ``ck_div`` through the code drivers and fails when a code change lies more than 5 ps from it (README, Closed loop). Arrivals between about 237 and 307 ps leave the sampled edge up to 0.52 ps off the new code (signoff/pending, ``code_window_band``).
   * - R50
     - One segment's delay deviations at ss_hot are 1.45 to 1.51 times those at tt under the same seeds, so the row, locked at tt alone, came to about 6.3 ps at ss_hot.
     - ``slave_mismatch`` missed at ss_hot.
     - The lock holds ``slave_mismatch`` at every corner, and bench ``mismatch`` is the specification's segment bench, affordable at all three.
     - Bench ``mismatch`` at every corner: 4.439, 5.719 and 3.344 ps at tt, ss_hot and ff_cold (schematic, clean-clone CI run of 445980f). ``make mismatch-seeds`` runs 40 seeds at ss_hot: 6.896 ps at the top code's rising edge (5b22ea6), a miss recorded in doc/mismatch_seeds.csv and signoff/pending (``mismatch_seeds``).
   * - R51
     - The strobe clocks data on both edges, but the static error was taken on rising edges alone, and ``segment_edge_skew`` at code 0 and the top code only.
     - A falling strobe edge off centre by more than the rising one.
     - Own rows ``static_error_fall`` (±4 ps) and ``strobe_duty_cycle`` (48 to 52 %, worst cycle at the strobe pin) in bench ``loop``; the edge skew judged at every code of the calibrated curves at both pulses.
     - Bench ``loop`` at every corner (README, Closed loop), with tests of the measurement procedures in tests/bench/loop.test. Bench ``line`` at every corner: over every code the skew is 3.675, 5.378 and 2.298 ps at tt, ss_hot and ff_cold (schematic, ``signoff sim``), so ``segment_edge_skew`` misses at ss_hot and stands in signoff/pending.
   * - R52
     - Fault ``fine_load_old_sizing`` is caught by a table comparison; no model row moves past its limit.
     - One of the four faults tests less than asked.
     - A circuit slip whose table, through the model at one corner, fails a model row with its own limit, in a short check.
     - Not yet built; it comes with the rest of the specification.
   * - R53
     - At ff_cold the reference run started two codes above lock, so about +0.49 ps of its static error was the start offset, and its agreement compared the model with a settling run on the model's own table.
     - ff_cold's static error and agreement meant less than the rows say.
     - The reference run starts at the settling run's lock code, and both static errors are taken over the lock code's dither window; the README says what the ff_cold agreement compares.
     - Bench ``loop`` at ff_cold (README, Closed loop), with tests of the dither window in tests/bench/loop.test.

Review of the plan's repairs
----------------------------

The plan's repairs for R47 to R53 were read once more against the measured figures before they were built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R54
     - A fine load that passes the full swing loses the pulse memory but tracks the steps worse over corners; no load tried held sixteen loads to a step within 0.25 fine steps over corners and pulses.
     - Blocks the calibrated rows at step carries.
     - Every carry is learnt where it is used, step carries too; sixteen loads and the half load exceed a step by 1 to 4 fine steps at every corner and pulse, and the logic skips the surplus codes.
     - Not yet built: bench ``line``'s surplus row and every step carry judged with the radix learnt there come with the finer levels.
   * - R55
     - R47's 0.15 fF on a fine load's gate node weighs about two thirds of a fine step, so the half load cannot reach 0.475 to 0.525 of a load.
     - The half-load allocation cannot be met.
     - The half load's allocation becomes 0.35 to 0.65 of a load; one load's wire weight is measured at every corner before sizing.
     - Not yet built: bench ``line``'s half-load row comes with the finer levels. One load's wire weight is measured at every corner and both pulses (``make fine-wire`` at 5b22ea6, schematic): 0.07 to 0.14 of a fine step on the rising edge that the tables use and 0.21 to 0.44 on the falling edge, and with all seventeen gate nodes wired and the loads as drawn the surplus of sixteen loads and the half load over a step is +3.24 to +5.85 fine steps, over 4 at ss_hot, and the edge skew at C 0 grows by 0.7 to 3.3 ps (doc/design_notes.rst, Wire weight of the fine loads).
   * - R56
     - The code ports were flops straight to pins, loaded in the SDC with 4 fF, while ``c0`` drove sixteen ``ks_cmux`` selects in the master, about 35 fF, which adds about 110 ps at the slow corner.
     - Breaks lock and calibration at ss_hot; the port load in the SDC is false.
     - The master takes every code bit through a driver of its own at its entry that makes both polarities (``ks_codedrv_c0`` to ``ks_codedrv_c3``, ``ks_codedrv_step``, ``ks_codedrv_fine``, each sized for its bit's gates), and the SDC loads each code port with that driver's input and the slave latch's, 2.07 fF on ``c0``. The deadline of 307.09 ps lies below 360 ps, so a register of the master's code from ``ck_buf`` was worked out on the measured edges and not built: clocked by the first ``ck_buf`` edge after ``ck_div`` it moves the code inside the band of R49, and by a later one it misses the sampled edge (doc/design_notes.rst, Master code registered from ck_buf).
     - ``make code-window``, bench ``flow`` and bench ``loop`` at every corner, as for R49.
   * - R57
     - At ss_hot and the top code both edges came to about 6.3 ps, and a signed mean plus 3 sigma under-reported the falling edge.
     - ``slave_mismatch`` at ss_hot.
     - The figure is the absolute mean plus 3 sigma of each edge and setting; a resize is one step, sized against ``segment_headroom`` and Tmin + 15 units at ff_cold together.
     - Bench ``mismatch`` at every corner. The 8 seeds of CI meet 6 ps at every corner; over 40 seeds ss_hot misses. An nfin-6 first stage of units and steps was estimated (sigma × 0.83 and 0.78, 6.018 ps with its larger nominal offset, the edge balance 8 ps out at ss_hot) and not built (doc/design_notes.rst, Slave mismatch at ss_hot).
   * - R58
     - A segment bench at 24 seeds would cost about 2,000 s a corner, and identical segments driven alike no longer show R46's systematic offset.
     - CI over its budget; R46 without a test.
     - One segment's sigma pooled from all five segments of every seed (8 seeds, 40 draws), the slave less the mean of four at the root of 1.25 times it; a nominal run of the real slave path at the four settings for the mean.
     - Bench ``mismatch`` at every corner, its CPU in the README; tests of the pooled sigma and the figure in tests/bench.

Logic through the flow
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R28
     - The preset's one-cycle restoring division and the segment-code decode give a 2.51 ns setup path against the 1.25 ns ``ck_div`` cycle.
     - Blocks ``logic_setup_slow``.
     - Every next-state path fits one ``ck_div`` cycle at the slow corner with the 5% derate, with multi-step arithmetic run over several cycles.
     - A synthesis of the logic with yosys while it was written (3,518 generic cells, longest path 31 gates, no multiply or divide). Bench ``flow``, at a ``ck_div`` period of 1,150 ps with the 5% derate (``signoff sim`` of a59f076): setup slack 32.8 and 254.1 ps, hold slack 56.2 and 25.1 ps at the slow and fast corners, no routing violation, 4,309 cells.
   * - R29
     - The flow's default switching activity gives 2.9 mW of logic power although the controller is idle between windows.
     - The logic-power report.
     - Logic power is taken with the activity of the logic bench, and idle logic is clock-gated or held.
     - Registers are enabled only in the step that uses them (216 of 225 flops have enables). Report row ``logic_power`` of bench ``flow``: 1.363 mW at the typical corner and 800 MHz (``signoff sim`` of a59f076), with an activity of 0.1 on every input and 0.5 on ``pd_late``. The logic bench's activity is not used yet (signoff/pending, ``logic_power_activity``).
