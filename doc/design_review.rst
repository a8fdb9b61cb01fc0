Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases through it by hand and reported eleven faults, each with a failing case. The first transistor loop was then reviewed from its netlists, logic, benches and CI runs, the revised plan was reviewed once more, and the control logic was taken once through the OpenROAD flow. The plan was fixed for every finding and no requirement was eased. The tables keep the result. A test or run marked *not yet built* belongs to a part of the design that comes later, and its row in signoff/pending says so.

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
     - Bench ``loop`` at tt (transistors, noiseless), row ``lock_typical``: the code dithers between two neighbours and ``locked`` rises and holds. Logic case ``preset`` (``tests/logic``) with a noiseless plant, which must show ``locked`` held for sixteen windows. The ``loop`` rows at ss_hot and ff_cold run but are not yet met.
   * - R2
     - With two rising-edge synchroniser flops, a decision reads the sample taken under the previous code. The ramp overshoots by one coarse code, the search ends at x = 0 and ``cal_fail`` rises.
     - Blocks lock at every corner.
     - The second synchroniser flop takes the falling edge of ``ck_div``, so a decision every 8 input cycles reads a sample of the current code. XSPICE bridge delays are a few ps.
     - The stale-sample check in every logic case (``preset_clean`` and the others), which fails when a decision reads a sample taken before its code settled, also with a 1.06 ns settling (``preset_slow``); the d_cosim smoke deck; bench ``loop`` at tt, where each move follows the sample of the code before it. A valid edge at x1 = 0 is logic case ``acq_x1_zero``. The conformance case against the model is not yet built.
   * - R3
     - A step cell of two inverters is near 8 ps at tt, not 3.75 ps. The unit/step rule fails, and a first search trial at x = 64 moves the line past 1.5 T at ss_hot, so the strobe locks at T/2.
     - Blocks lock at every corner and the static error.
     - The delay plan was rebuilt around an 8.5 ps step, a unit of at most 12 ps and S of about five units. The search covers only the first 64 fine steps below the ramp's bracket.
     - The segment measured at tt (schematic, ``benches/segment.sp``) in the README. The ``line`` bench at every corner and the logic case on the ss_hot table are not yet built.
   * - R4
     - Tmin of 46 to 57 ps at tt and 64 to 79 ps at ss_hot puts the 3.2 GHz lock point within one unit of Tmin, so calibration has no coarse code below it.
     - Blocks ``segment_min_delay`` and lock at 3.2 GHz at ss_hot.
     - Tmin at most 61 ps at ss_hot, with slvt devices on the minimum path and mux fan-outs buffered off it. Calibration uses the coarse code below the edge only.
     - The segment measured at tt and ss_hot (schematic, ``benches/segment.sp``). The ``line`` rows at every corner are not yet built.
   * - R5
     - Search truncation alone makes a calibrated coarse carry 0 to 2 fine steps, and a step one fine step off sixteen loads gives 2.45 fine steps or a fold.
     - Blocks ``calibrated_monotonic`` and ``calibrated_max_step``.
     - A seventeenth, half-size fine load gives codes of half a fine step, so U is resolved to half a fine step and each carry is centred near one fine step.
     - The half load is built and measured in ``benches/segment.sp``. The ``line`` rows with every carry are not yet built.
   * - R6
     - Slave selects that change while an edge is inside the slave add a 42 ps pulse to the strobe or cut a notch, and unlatched fine loads split a step carry.
     - Corrupts the strobe in service.
     - Coarse cells in the order 8, 4, 2, 1, and every slave code bit passes a latch open from two units after the slave output rises until the slave input falls.
     - The latch is built and runs in bench ``loop``. Its window is timed by the first master segment, since timing it by the slave's own output deadlocked at power-up (doc/design_notes.rst). The ``glitch`` bench and its row are not yet built.
   * - R7
     - A rate change during standby lets the re-search find the 2T crossing and report lock at T/2.
     - A wrong lock is reported as locked.
     - A ``reacquire`` bit makes the next standby exit run full acquisition, and the mode table requires it with every rate change.
     - Not yet built: logic case for a rate change in standby with and without ``reacquire``.
   * - R8
     - At 1.6 GHz and ff_cold the ramp reaches only Tmin + 15 units, so it has no end or wraps to C = 0.
     - Blocks lock from reset at ff_cold.
     - With no transition by C = 15 the search runs at C = 15 over all of S and calibrates at C = 14. Tmin + 15 units of at least 157 ps at ff_cold is a design target.
     - The segment measured at ff_cold (schematic). Not yet built: logic case with a table whose ramp ends before the edge, and the model at 1.6 GHz ff_cold.
   * - R9
     - Standby during the search leaves U at its reset value, so every coarse carry has a gap or fold of up to 7 fine steps while ``cal_fail`` stays low.
     - Degrades dither and static error next to a carry.
     - A ``calibrated`` bit; a standby exit without it runs full acquisition.
     - Not yet built: logic case with standby during search and during calibration.
   * - R10
     - The closed transistor loop and the line and mismatch benches exceed the 30-minute bench limit, and CI takes 35 to 50 minutes.
     - Time-outs fail rows; CI misses its aim.
     - A CPU budget for every bench, ``minutes = 45`` on ``loop`` and ``mismatch``, and a loop that starts at the 316.5 ps lock code with the period at 312.5 ps.
     - The loop's CPU time at each corner and CI's wall time, recorded in the README. The loop stops one window after ``locked`` rises (R21) and prints its CPU per simulated nanosecond.
   * - R11
     - With nfin 2 the slave against the mean of four masters reaches 6.0 ps at 3 sigma at the top code.
     - Blocks ``slave_mismatch``.
     - nfin of at least 4 on every delay-path device.
     - Built into every delay-path cell. The ``mismatch`` bench and its row are not yet built.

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
     - ``benches/segment_edges.sp`` at three corners and three codes (schematic, run by hand, figures in doc/design_notes.rst); bench ``loop``, which fails when a cycle has no line edge and prints the narrowest low pulse of the line (151.4 ps at tt). The own row ``segment_edge_skew`` in bench ``line`` is not yet built.
   * - R13
     - Capacitor loads follow cfac and step cells do not, so sixteen loads missed a step by −0.8, +2.4 and −3.6 fine steps at the three corners.
     - Blocks ``calibrated_monotonic`` and ``calibrated_max_step``.
     - Unit and fine loads become device gates, with sixteen loads within ±0.5 fine step of a step at every corner and crossing.
     - Not yet built: the ``line`` calibrated rows at every corner and the passives crossing.
   * - R14
     - At ss_hot the line at C = 1, x = 0 lies 2.8 ps below the 3.2 GHz period, so a detector offset within budget leaves no coarse code below the edge and calibration fails.
     - Blocks calibration at ss_hot.
     - 78.1 ps − Tmin − unit ≥ 4 ps per segment at every corner.
     - Not yet built: own row ``segment_headroom``, a logic case with C1 = 1 and +6 ps offset, the model with the offset at both ends.
   * - R15
     - One-sample search decisions read the specified supply ripple, so U can be four fine steps off.
     - Breaks the calibrated curve in service.
     - U is refined after lock by decisions averaged over whole ripple periods, with the slave code held.
     - Not yet built: the model's own row ``cal_ripple_error``.
   * - R16
     - Each coarse mux inverts, so the coarse cells carry different edges and one U cannot fit every coarse carry.
     - Blocks ``calibrated_max_step``.
     - Every coarse cell carries the same edge, and each mux's inputs are matched.
     - Not yet built: bench ``line`` with U from the controller's own search at every coarse pair.
   * - R17
     - The standby re-search spans ±16 codes of L, which is ±8 fine steps, so the specified drift lands on its edge and falls back to full acquisition.
     - Blocks ``relock_after_standby``.
     - Re-search over ±16 fine steps (±32 codes of L) in five decisions.
     - Not yet built: logic cases with a drift of eight fine steps each way, the model's relock row.
   * - R18
     - The shared clock net inside the input buffer carries about 4 fF, so segment 1, the slave and the detector's data input are slower than the stages they are matched to.
     - Blocks ``static_error``.
     - The input buffer ends in three like branch drivers for master, slave and detector data.
     - Not yet built: ``loop`` static error at every corner from the slave branch, and the detector bench driven as in the loop.
   * - R19
     - The code reaches the slave latch with no timing against its window, so a coarse carry caught half-changed is held for a whole cycle.
     - Corrupts the strobe in service.
     - The latch opens in tracking only in an input cycle that the divider marks as code-stable, and the code's arrival is constrained in the flow.
     - Not yet built: bench ``glitch`` with code changes across the whole ``ck_div`` cycle, and the flow's SDC.
   * - R20
     - A master coarse carry with an edge in flight may put a runt on the first tap, which times the slave latch's window.
     - May corrupt the strobe.
     - None yet.
     - Not yet built: bench ``glitch`` with master carries.
   * - R21
     - The transistor loop costs about 32 CPU seconds a simulated nanosecond, and a fixed 46 ns run ended before ``locked`` rose.
     - Blocks ``lock_typical``.
     - Tracking starts at once from the preset, and the run stops one window after ``locked`` rises, or at ``lock_lost``.
     - Bench ``loop``, which prints its CPU per simulated nanosecond; the figures per corner are in the README.
   * - R27
     - The loop bench paired each input edge with the nearest line edge and averaged per window, so a line that had stopped still gave a phase error.
     - A stopped line reads as lock.
     - Every input cycle must hold one line edge and one slave edge, or the bench fails and names the cycle and the last edge.
     - Tests ``one-edge-*`` in ``tests/bench/measure.test``, with a line that stops mid-run and one with an extra pulse.

A second reading of the plan raised six cases. The slave latch shut out at a rate change (case 1) is handled in the built latch, whose window is timed by the master's first segment, and leaves one bad strobe edge while ``locked`` is low, so it stays a ``glitch`` case. A valid edge at x1 = 0 (case 3) does not set ``cal_fail`` in the logic as built, which fails only at the upper limit of the search or at C1 below 2, and logic case ``acq_x1_zero`` (edge between x = 0 and x = 1 at C1 − 1) calibrates with x1 = 0 and locks. Cases 2, 4, 5 and 6 hold and are R19, R14, R15 and R16.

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
     - Not yet built: ``loop`` static error at every corner.
   * - R23
     - At a delay sensitivity of −2 times the relative supply change, with the slave branch driver in the path, supply jitter comes to 8.3 ps against 8.
     - May break ``supply_jitter`` at ss_hot.
     - The path's sensitivity is measured, and the supply-sensitive path is shortened if needed, never the slave's supply filtered alone.
     - Not yet built: bench ``supply`` at every corner.
   * - R24
     - With 1.5 ps of headroom a segment, the specified ripple makes C = 1 read late in a quarter to a half of ripple phases at ss_hot, and at 1.6 GHz ff_cold it exceeds the eight-step drift of the re-search.
     - Breaks calibration at ss_hot and relock under ripple.
     - Headroom of 4 ps a segment, the model runs lock and relock with the ripple, and decisions that need it average over a ripple period.
     - Not yet built: own rows ``segment_headroom`` and ``cal_ripple_error``, the model's ripple cases.
   * - R25
     - Refinement after lock sees only the carries near the lock point, so a mux offset m makes the carries u + m, u − m and u − 2m unseen.
     - Breaks ``calibrated_max_step`` where m exceeds a third of a fine step.
     - Coarse weights binary by construction with matched mux inputs, and the line bench reports m.
     - Not yet built: bench ``line`` with m printed.
   * - R26
     - 55 ns of loop plus the tables comes to 31 minutes at tt, and ff_cold needs more codes for the same 4 ps.
     - Over the 30-minute form of the loop.
     - Stop one window after ``locked`` rises, measure CPU per simulated nanosecond at every corner, and use the specification's two-run form at a corner that still cannot fit.
     - Bench ``loop`` stops on ``held`` and prints ``loop_cpu_s_per_ns``. The two-run form is not yet built.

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
     - Not yet built: bench ``flow`` at the slow and fast corners.
   * - R29
     - The flow's default switching activity gives 2.9 mW of logic power although the controller is idle between windows.
     - The logic-power report.
     - Logic power is taken with the activity of the logic bench, and idle logic is clock-gated or held.
     - Not yet built: report row ``logic_power`` of bench ``flow``, naming its activity source.
