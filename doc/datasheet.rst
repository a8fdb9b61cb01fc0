kiel-strobe datasheet
=====================

kiel-strobe is a quarter-cycle strobe DLL for the PHY of a wide stacked-memory interface, on the ASAP7 predictive FinFET kit at 0.7 V. It takes the controller's forwarded clock at 1.6 to 3.2 GHz and returns a copy into a 40 fF strobe tree, delayed by a quarter period (156 to 78 ps) plus the insertion delay of its input buffer, output buffer and tree, to centre the strobe in the data eye. A master line of four identical segments is locked to one period by a bang-bang loop, and a fifth segment, the slave, takes the master's code. Each segment is a binary delay chain of three levels (a tapped coarse chain of fifteen units, seven steps and sixteen fine loads with a half-size one), and the logic calibrates the coarse/step carry so that the code the loop moves is linear.

The design is pre-layout. Leaf cells are xschem schematics with SPICE above them, simulated with estimated wire loads, and the kit on this machine carries no analog layout. The control logic is SystemVerilog.

Block diagram
-------------

::

 ck_in ─50Ω─[ks_inbuf]─ck_buf─┬─[ks_branch]─ck_master─► [segment 1]─► [segment 2]─► [segment 3]─► [segment 4]─┐ ck_line
                              │            ─ck_data───► data ┌────────────────────────┐  clock ◄─────────────────┘
                              │                              │ ks_sa, ks_srlatch,     │
                              │                              │ ks_retime (falling)    │──► pd_late
                              │                              └────────────────────────┘
                              │            ─ck_slave──► [ks_latchen + 29 × ks_codelatch] ─► [slave segment] ─► [ks_outbuf] ─► strobe (40 fF)
                              │                                  ▲ code, latch_open, slave_hold
                              └─► [ks_tspc ÷2 ─ ks_tspc ÷2] ── ck_div ──► [ks_ctrl, SystemVerilog] ── coarse, step, fine, half ─► [29 × ks_codedrv] ─► segments 1 to 4
                                                                             ▲ rst_n, standby, register port
                                                                             ▼ locked, cal_fail, lock_lost

The input buffer is ``ks_inbuf`` with the three like branch drivers of ``ks_branch``, drawn above as two boxes: ``ck_buf`` is the net between them, which also clocks the divider, and the branch outputs ``ck_master``, ``ck_data`` and ``ck_slave`` are the input buffer's outputs to segment 1, the detector's data input and the slave. The analog top ``ks_top`` (analog/spice) holds every block but the logic, and ``ks_ctrl`` (rtl/) is the logic. No top cell holds both in this revision, and the closed-loop bench joins them through ``d_cosim``.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 24 10 10 12 44

   * - Pin
     - Direction
     - Width
     - Block
     - Function
   * - ``ck_in``
     - in
     - 1
     - ``ks_top``
     - forwarded clock, 1.6 to 3.2 GHz
   * - ``strobe``
     - out
     - 1
     - ``ks_top``
     - ``ck_in`` delayed by a quarter period plus the insertion delay of the input buffer with its slave branch, the output buffer and the strobe tree, which the static errors exclude. At 3.2 GHz the rising edge's mean delay from the ideal source that drives ``ck_in`` through 50 Ω is 129.44, 148.31 and 118.30 ps at tt, ss_hot and ff_cold, the quarter period of 78.13 ps included (bench ``supply`` of the clean-clone CI run of 445980f, schematic, with the slave at the 3.2 GHz lock code of the corner's table and 20 mV of 100 MHz ripple on the supply)
   * - ``ck_div``
     - out
     - 1
     - ``ks_top``
     - ``ck_in`` divided by four, 400 to 800 MHz, the clock of ``ks_ctrl`` and of the register port
   * - ``rst_n``
     - in
     - 1
     - ``ks_ctrl``
     - reset, asserted asynchronously, released through two flops
   * - ``standby``
     - in
     - 1
     - ``ks_ctrl``
     - freezes the code and keeps L and U, through two flops
   * - ``reg_addr``, ``reg_wdata``, ``reg_we``
     - in
     - 4, 16, 1
     - ``ks_ctrl``
     - register port, written on the rising edge of ``ck_div``
   * - ``reg_rdata``
     - out
     - 16
     - ``ks_ctrl``
     - register read-back, combinational from ``reg_addr``
   * - ``locked``, ``cal_fail``, ``lock_lost``
     - out
     - 1 each
     - ``ks_ctrl``
     - status, each from a flop
   * - ``vdd``, ``vss``
     - supply
     -
     - ``ks_top``
     - 0.665 to 0.735 V

.. list-table:: Connections between ``ks_ctrl`` and ``ks_top``
   :header-rows: 1
   :widths: 30 24 10 36

   * - ``ks_ctrl`` port
     - ``ks_top`` pins
     - Width
     - Function
   * - ``coarse``
     - ``c3`` to ``c0``
     - 4
     - coarse code C, binary
   * - ``step_sel``
     - ``s7`` to ``s0``
     - 8
     - step tap, one-hot
   * - ``fine_th``
     - ``f15`` to ``f0``
     - 16
     - fine loads, thermometer
   * - ``half``
     - ``h``
     - 1
     - half-size load
   * - ``latch_open``, ``slave_hold``
     - the same names
     - 1 each
     - slave code latch transparent, or held shut during refinement
   * - ``pd_late``
     - ``pd_late``
     - 1
     - retimed detector bit into the logic, 1 when the line is longer than one period
   * - ``ck_div``
     - ``ck_div``
     - 1
     - logic clock from the divider

``ks_top`` has no standby input in this revision. The master line, the slave, the detector and the divider run as long as ``ck_in`` runs, and ``standby`` freezes the logic alone.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply ``vdd``
     - 0.665 V
     - 0.70 V
     - 0.735 V
   * - Temperature
     - −40 °C
     - 25 °C
     - 125 °C
   * - Input clock ``ck_in``
     - 1.6 GHz (625 ps)
     -
     - 3.2 GHz (312.5 ps)
   * - Logic clock ``ck_div``
     - 400 MHz
     -
     - 800 MHz
   * - Input source
     - 50 Ω with 25 ps edges, as driven in every bench
     -
     -
   * - Strobe load
     -
     - 40 fF strobe tree
     -
   * - Supply ripple of the jitter row
     -
     - 20 mV peak to peak at 100 MHz
     -

Resistors and capacitors are ideal and spread by ±20% over the corners. Local nets carry 0.15 fF, and nets between segments and into the detector 1 fF. Mismatch is a threshold offset of 20 mV σ for one fin, scaled by one over the root of the fin count. The corners are these.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - ``vdd``
     - Temperature
     - R and C
   * - tt
     - tt
     - 0.70 V
     - 25 °C
     - nominal
   * - ss_hot
     - ss
     - 0.665 V
     - 125 °C
     - +20%
   * - ff_cold
     - ff
     - 0.735 V
     - −40 °C
     - −20%

Registers
---------

The register port runs on ``ck_div`` and accepts writes from the third rising edge after ``rst_n`` rises. Unmapped addresses read 0. The reset values of MODE[0], PRESET_L and PRESET_U are parameters of ``ks_ctrl``, with the defaults below.

.. list-table::
   :header-rows: 1
   :widths: 10 14 8 14 54

   * - Address
     - Name
     - Access
     - Reset
     - Bits
   * - 0x0
     - MODE
     - rw
     - 0x0000
     - [0] track from preset, [1] reacquire, which the next restart clears
   * - 0x1
     - PRESET_L
     - rw
     - 0x0000
     - [11:0] preset L
   * - 0x2
     - PRESET_U
     - rw
     - 0x0030
     - [6:0] preset U, where a written 0 is taken as 48
   * - 0x4
     - COARSE
     - ro
     - 0x0000
     - [3:0] C
   * - 0x5
     - X
     - ro
     - 0x0000
     - [8:0] x, in half fine steps
   * - 0x6
     - U
     - ro
     - 0x0030
     - [6:0] U, half fine steps in one coarse unit
   * - 0x7
     - STATUS
     - ro
     - 0x0880
     - bits below
   * - 0x8
     - C1
     - ro
     - 0x0000
     - [4:0] first coarse code past the edge, 16 when the ramp found none
   * - 0x9
     - X1
     - ro
     - 0x0000
     - [7:0] first edge of the last calibration or refinement
   * - 0xA
     - X2
     - ro
     - 0x0000
     - [7:0] second edge of the last calibration or refinement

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
     - U refined since the last calibration
   * - [10]
     - the last refinement kept U
   * - [11]
     - ``latch_open``

L is C·U + x from COARSE, X and U. The modes, what each shows in STATUS and the writes that a PHY makes for each are in Modes, and the sequence from power-up with its time-outs in Start-up.

Results
-------

Every figure below is that of the clean-clone CI run of revision 445980f (``.ci/run`` with an empty HOME, ending SIGNOFF OPEN with every failed row on the pending list), as the README gives it; doc/datasheet_rows.py wrote both tables from that run's folders. The committed tables in model/tables, which benches ``model``, ``loop``, ``supply`` and ``glitch`` take, were written at 7909204, and bench ``line`` of the same run found them 0.000 ps from its own table run at every corner and pulse. Each row says whether it comes from the model (the phase-domain model on segment tables measured on the schematic), the schematic (a block simulated alone with estimated wire loads) or transistors (the closed loop, every analog block on transistors with the logic in Icarus and the code driven at the SDC's deadline through the master's code drivers). At ff_cold the closed loop takes the specification's two-run form: the lock time and agreement come from the settling run, with the line and divider behavioural, and ``locked``, the static errors, the duty cycle and the power from ten reference cycles on transistors, started at the settling run's lock code. The margin is the distance to the nearer limit, negative where the row is missed. A stretch row gates nothing. ``static_error`` and ``static_error_fall`` both run from the slave branch's output ``ck_slave``, the input buffer's output to the slave, to the slave segment's output, so the slave branch driver's delay is insertion delay and not static error, as are the output buffer's and the strobe tree's.

.. include:: datasheet_rows.rst

At ff_cold the transistor loop drew 1.523 mW at 3.2 GHz in its reference run, at the settling run's lock code, and 1.084 mW at ss_hot, against 1.213 mW at tt, which is the corner of the power row. With every wire load doubled the loops still lock at every corner, and the rows that then fail are listed in Wire-load margins.

Plots
-----

.. figure:: img/lock_transient_tt.png

   Lock transient at tt on transistors: code L and line less period for every input cycle, shaded while ``locked`` is high.

.. figure:: img/lock_transient_ss_hot.png

   Lock transient at ss_hot on transistors.

.. figure:: img/lock_transient_ff_cold.png

   Lock transient at ff_cold, the settling run of the two-run form with the line and divider behavioural.

.. figure:: img/tuning_curves.png

   Segment tuning curves of the committed 156.25 ps tables at the three corners (schematic), raw and with the U that the table's own search gives.

.. figure:: img/phase_noise_tt.png

   Strobe phase noise by source at 3.2 GHz and tt, an estimate by the model from simulated sensitivities and device noise.

The lock transients and the phase noise were drawn from the run folders of the clean-clone CI run of 445980f by the scripts that ``make plots`` runs, and the tuning curves from the committed tables.

Not yet met
-----------

These items stand on the pending list of the sign-off. Each has its best figure so far.

.. list-table::
   :header-rows: 1
   :widths: 22 46 32

   * - Item
     - What is missing
     - Best figure
   * - ``calibrated_monotonic``
     - The calibrated curve folds at coarse carries, most at the 312.5 ps pulse, where sixteen fine loads exceed a step. The radix per carry and the finer levels with a surplus over a step are not built yet.
     - −0.421, −1.502 and −0.847 ps at tt, ss_hot and ff_cold, each at the 312.5 ps pulse. A carry centred at one fine step gave −0.063 to −0.162 ps but larger steps, so it was not taken.
   * - ``calibrated_max_step``
     - The calibrated curve has steps above two fine steps at coarse carries, for the same cause.
     - 2.640 fine steps at tt and 2.296 at ff_cold (156.25 ps pulse), 2.601 at ss_hot (312.5 ps pulse).
   * - ``segment_edge_skew``
     - With fifteen loads and the half load switched in, the falling edge through a segment is the slower by more than 4 ps at ss_hot.
     - 5.378 ps at ss_hot (C 15 x 63, 156.25 ps pulse), 3.675 ps at tt, 2.298 ps at ff_cold.
   * - ``cal_ripple_error``
     - At tt and 1.6 GHz the ripple moves the lock code across a carry, so refinement measures the next carry, whose radix differs by three codes.
     - 1.5 fine steps at tt, 0.5 at ss_hot and ff_cold.
   * - ``strobe_integrity``
     - The first falling edge through a coarse mux input newly selected by a carry comes 0.5 to 1.1 ps late, from charge held on the mux's stack nodes. No strobe pulse is lost or added.
     - 1 bad edge at each corner.
   * - ``lock_from_reset_fast`` (stretch)
     - Lock from reset exceeds the stretch target of 256 cycles.
     - 268 cycles at ss_hot, 340 at ff_cold.
   * - Slave mismatch over 40 seeds
     - The 8 seeds of CI meet 6 ps at every corner, but 40 seeds at ss_hot (``make mismatch-seeds``) do not.
     - 6.896 ps at the top code's rising edge at ss_hot over 40 seeds (``make mismatch-seeds`` at 5b22ea6); 5.719 ps over the 8 seeds of CI.
   * - Code window of the master
     - Code arrivals between about 237 and 307 ps after ``ck_div`` leave the sampled line edge up to 0.52 ps off the new code's delay, against 0.1 ps, and the flow's slow-corner arrivals lie in that band.
     - 0.52 ps at ss_hot (``make code-window``).
   * - Fine loads against a step
     - Sixteen loads should lie within −0.25 to 0 fine steps of a step. Six sizings were tried; the plan now asks for a surplus of 1 to 4 fine steps instead.
     - −0.41, +0.17 and +0.44 fine steps at the 156.25 ps pulse, and up to +1.95 at 312.5 ps.
   * - Refinement during drift
     - A period step during refinement (about 14.7 µs at 3.2 GHz) puts δT/(4h) into U.
     - 1.8 fine steps for a 4 ps step at tt.
   * - Refinement across two carries
     - For a lock code with x from 64 − U to 31 the upper pair spans two step carries, so U reads high.
     - U 45 or 46 against about 42.6 codes at ff_cold, 2.0 and 3.2 GHz (model).
   * - Wire loads doubled
     - At ss_hot the headroom, the edge skew and the slave latch window fail with every wire load doubled (doc/wire_margins.rst, made at a62b737).
     - Headroom −5.69 ps, edge skew 6.63 ps, 29 bad strobe edges at ss_hot.
   * - Layout fault
     - No layout is drawn on this kit, so the layout fault has nothing to act on. The other three faults are caught.
     -
   * - Detector retiming edge
     - A retiming flop clocked on the wrong edge is caught by no check, since a sign check at a fixed offset does not see the half cycle of latency.
     -
   * - Standby gating
     - The analog top has no standby input, so standby freezes the codes while the lines and the detector keep running.
     -
   * - Logic flow
     - The router counts no violation, but OpenROAD's ``check_drc`` lists 50 on the same routed design. Logic power takes a fixed input activity, not the logic bench's.
     - 50 ``check_drc`` violations; 1.396 mW.
   * - Corner crossings
     - When slow and cold the segment's edge skew at the top code exceeds 4 ps. The input buffer's rising branch spread exceeds 0.2 ps at three cases, and two hand decks stop (doc/crossings.rst).
     - 5.40 ps slow and cold; 0.224 to 0.237 ps.
   * - CPU time
     - The whole CI and benches ``line``, ``loop``, ``model``, ``mismatch`` and ``glitch`` take more CPU than the plan gives them.
     - The CI run of 445980f took 232.5 CPU-minutes and 40 min 29 s on eight cores, against 200 and 45; bench ``line`` took 4,568 s and bench ``loop`` 3,846 s over their corners.
