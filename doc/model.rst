Phase-domain model
==================

The model in ``model/ks_model`` runs the control logic cycle by cycle against a plant made of one corner's segment table. It gives lock and relock times over the rate range, the bang-bang dither, the random-jitter estimate and the loop's response to a step of the input period. The controller is ``ks_model.control``, the cycle-exact mirror of ``rtl/ks_ctrl.sv``, and the plant reads the tables that the table measurement writes at the same corner. NumPy and SciPy are its only dependencies.

Plant
-----

A segment's delay at a raw code (C, k, f, h) comes from the table by the additive model

   t_seg(C, k, f, h) = coarse[C] + (step[k] − coarse[0]) + (fine[f] − coarse[0]) + h · (half − coarse[0])

where the linear code L = C·U + x maps to k = x div 32, f = (x mod 32) div 2 and h = x mod 2, and x = 256 is k = 7, f = 16. The master line that input edge n launches is

   t_line(n) = 4 · (t_seg + Δ_drift + Δ_ripple(t_n)) + e_pd + σ_d · z_n

with z_n a seeded standard normal draw. The detector reads late when the line's edge falls in the high half of the input clock, that is when t_line mod T < T/2. A line longer than one period therefore reads late, and so does a line shorter than half a period, which is the case that the ramp's half-period skip exists for. The slave is one t_seg at the slave's code, which follows the master except while ``slave_hold`` is set.

Loop timing
-----------

The logic runs on ``ck_div``, one edge every four input cycles. A code set at a ``ck_div`` edge reaches the line within that input cycle, and the retimed decision that the next edge takes is that of the launch two input cycles after the change. The controller's synchroniser passes the bit on at the edge after, as in the RTL. In standby the detector is stopped and its retimed bit holds.

Rows and runs
-------------

Each figure is printed as ``name = value`` by ``python3 -m ks_model run``. A case that does not lock, locks where the noiseless line is more than T/4 from one period, or drops ``locked`` (or raises ``lock_lost``) within the 16 windows after lock counts as 8000 cycles, so it fails any limit, and the run prints what happened.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
   * - ``lock_cycles``
     - Input cycles from the release of ``rst_n`` to the ``ck_div`` edge at which ``locked`` rises. Worst over nine rates from 1.6 to 3.2 GHz, a detector offset of −6 and +6 ps on the line, releases one to four input cycles before the first ``ck_div`` edge and four noise seeds.
   * - ``relock_cycles``
     - Lock from reset, 16 held windows, the end of any refinement, 16 ``ck_div`` cycles of standby, then a drift of eight fine steps in every segment, each way. Input cycles from the first edge without standby to ``locked``. Worst over the same rates, offsets and seeds.
   * - ``dither_pp_ps``
     - Peak-to-peak slave delay over 256 windows in lock at 3.2 GHz, with cell noise, after refinement. Worst over offsets 0 and ±6 ps and four seeds. It is the code's movement and excludes the per-edge jitter.
   * - ``rj_ps``
     - Random-jitter estimate at 3.2 GHz, rms, 10 kHz to 1.6 GHz: the root sum of squares of the slave path's per-node jitter from the noise estimate and of the rms code wander of the dither run (``rj_wander_ps``). Per block: ``rj_inbuf_ps``, ``rj_segment_ps``, ``rj_outbuf_ps``.
   * - ``relock_step_ns``
     - Tracking from the preset code whose line lies nearest 316.5 ps, with U = round(unit / half a fine step) from the table, at T = 312.5 ps and with noise off. Time from the first ``ck_div`` edge to the edge at which ``locked`` rises. This is the model's side of the agreement row.
   * - ``cal_ripple_error_lsb``
     - |U after refinement with ripple − U after refinement without| in fine steps. Worst over the nine rates and eight ripple phases, noise off.
   * - ``lock_cycles_ripple``, ``relock_cycles_ripple``
     - As ``lock_cycles`` and ``relock_cycles`` with the supply ripple at eight phases and one seed, and a release four cycles before the first edge. ``lock_ripple_failures`` and ``relock_ripple_failures`` count the cases that failed.
   * - ``cal_fail_cases``
     - Lock cases of ``lock_cycles`` that ended calibration with ``cal_fail``. A relock after standby from such a lock runs full acquisition.
   * - ``model_failures``
     - Quiet-supply cases counted as 8000 cycles.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - Segment table
     - every code part, rising edges
     - table measurement at the corner (schematic)
   * - Detector offset e_pd
     - −6 and +6 ps on the line
     - the plan's detector budget
   * - Decision noise σ_d
     - sqrt(4 σ_segment² + 2 σ_inbuf²)
     - noise estimate at the corner
   * - Supply ripple
     - 20 mV peak to peak, 100 MHz, sine
     - the specification's supply-jitter row
   * - Supply sensitivity d t_seg / d vdd
     - per code, linear in the segment's delay between the codes run
     - supply run at the corner (schematic)
   * - Drift in standby
     - eight fine steps a segment, fine step = (fine[16] − fine[0]) / 16
     - the specification's relock row

Noise estimate
--------------

ngspice devices are silent in transient and it has no periodic noise analysis, so random jitter is an estimate from simulated sensitivities and device noise. ``benches/lib/noise.tcl`` builds the slave path (input buffer, one segment at the code given, the output buffer into 40 fF) twice in one deck, and kicks every node that the rising edge passes in one copy. Each kick is a 1 ps triangle of 40 aC at one of seven offsets around the node's transition (−3 to +3 times its 20 to 80% time, taken from a probe run of five cycles), one kick a cycle. The shift of the strobe edge against the other copy gives the impulse sensitivity Γ(τ) of that node. Both copies share every time point, so the integration error of a cycle whose steps a kick has moved cancels, and the copies agree within 0.01 fs without a kick. A kick with no time point at its peak, a lost edge or a node whose sensitivity has not fallen below 35% of its peak at both ends of the offsets fails the run.

The noise current of a node is that of the devices driving it, each biased at V_GS = V_DS = vdd/2 as in mid-transition. A ``.noise`` run of one fin of each device flavour gives the drain-current spectrum, which is fitted as a + b/f. Devices behind a conducting series switch (mux select, tri-state enable) are counted in place of the switch. With S_w the white level of the node's current in A²/Hz and P_f its flicker power from 10 kHz to 1.6 GHz,

   σ_thermal² = (S_w / 2) · ∫ Γ² dτ,    σ_flicker = |∫ Γ dτ| · sqrt(P_f)

Thermal noise is independent from edge to edge, so all of it falls between 10 kHz and the Nyquist rate of the 3.2 GHz edges. Flicker is slow against an edge and moves it as a steady current would. The per-node figures are written to a CSV with columns ``block,node,thermal_ps,flicker_ps``.

Supply sensitivity
------------------

``noise::sensitivity`` runs one segment, with its input buffer and an input-stage load, three times in one deck on supplies of vdd − 10 mV, vdd and vdd + 10 mV, at C = 0, 4, 8 and 12 with the step tap at 0. The slope (t_high − t_low) / 20 mV is written per code with the three delays (columns ``coarse,step,loads,half,low_ps,nominal_ps,high_ps,supply_step_mv``). A delay that does not fall as the supply rises fails the reader.

Commands
--------

The package installs from ``model/`` (``pip install ./model``) with the console command ``ks-model``, or runs in place with ``PYTHONPATH=model python3 -m ks_model``.

.. list-table::
   :header-rows: 1

   * - Command
     - Result
   * - ``ks-model run --table T.csv --noise N.csv --sensitivity S.csv``
     - every row above, with the CPU time (``model_cpu_s``); ``--quick`` runs one seed and one release phase
   * - ``ks-model --table T.csv --noise N.csv --rate 2.4e9``
     - ``lock_cycles``, ``lock_ns``, ``dither_pp_ps`` and ``rj_ps`` at one rate; without ``--noise`` the loop runs without noise and no jitter is given
   * - ``ks-model step --table T.csv [--trace F.csv]``
     - ``relock_step_ns`` alone, with the code against time
   * - ``ks-model mem --table T.csv --out P.mem``
     - the logic bench's plant memory: 4352 lines of 20-bit hex, one segment's delay in fs at ((C·8 + k)·17 + f)·2 + h
   * - ``ks-model synth --tmin 49 --unit 12 --step 8.5 --fine 0.5 --out T.csv``
     - a table from parameters in ps, with ``--half``, ``--cell-errors`` (four values for the 1, 2, 4 and 8 unit cells), ``--coarse-errors`` (sixteen, one a code), ``--step-errors`` (seven) and ``--mem``

The segment table reader fails on a missing part or index, a duplicate, an index outside its part, a value that does not parse or is not positive, and a missing header.

Tests
-----

``python3 -m unittest discover model/tests`` runs the model's tests: the plant against hand-worked lines (a factor of 2 or a swapped detector sense fails), the loop's sample timing, the reader's failures, the plant memory read back, the worst-of in both orders, the noise sums, Γ integrals, the white and flicker fit and the drivers of a node on known answers, and every figure printed once. They drive a small stand-in controller (``model/tests/standin.py``), so they do not depend on the controller mirror. The hand-typed tables ``tests/cases/segment_{tt,ss_hot,ff_cold}.csv`` are built from the figures of the README's typical-segment section and are test inputs, not measurements.

Runs
----

The noise and supply runs below were made by hand through ``benches/lib/noise.tcl`` with each corner's model file, supply, temperature and cfac, on the schematic cells of this revision, one ngspice thread and a maximum step of 1.5 ps (1 ps after a collapsed step). They are not yet called by a command bench. The code of each noise run was picked from the hand-typed table as the one nearest a segment of 78.1 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code (C, k, f, h)
     - Input buffer, rms
     - Segment, rms
     - Output buffer, rms
     - Slave path, rms
     - CPU
   * - tt
     - 2, 0, 14, 0
     - 0.040 ps
     - 0.142 ps
     - 0.056 ps
     - 0.157 ps
     - 299 s
   * - ss_hot
     - 0, 1, 3, 0
     - 0.063 ps
     - 0.198 ps
     - 0.092 ps
     - 0.227 ps
     - 250 s
   * - ff_cold
     - 4, 0, 13, 0
     - 0.025 ps
     - 0.102 ps
     - 0.037 ps
     - 0.112 ps
     - 367 s

Flicker is below 0.005 ps at every node. The supply run gave −37, −132, −235 and −330 fs a mV for segments of 50, 96, 137 and 183 ps at tt, and took 32 to 60 s of CPU a corner.

The model was run on the hand-typed tables with each corner's noise and supply files and the controller mirror of the same revision as the RTL (schematic noise, hand-typed tables, model loop).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``lock_cycles``
     - 300
     - 260
     - 340
   * - ``relock_cycles``
     - 324
     - 236
     - 148
   * - ``dither_pp_ps``
     - 0.52
     - 0.89
     - 1.55
   * - ``rj_ps`` (estimate)
     - 0.24
     - 0.35
     - 0.78
   * - ``relock_step_ns``
     - 48.75
     - 31.25
     - 51.25
   * - ``cal_ripple_error_lsb``
     - 0.5
     - 3.5
     - 3.5
   * - ``lock_cycles_ripple``
     - 524
     - 388
     - 564
   * - ``relock_cycles_ripple``
     - 500
     - 292
     - 8000 (two cases lose lock after relock at 1.6 GHz)
   * - ``cal_fail_cases``
     - 0
     - 48 (3.0 and 3.2 GHz)
     - 0
   * - CPU
     - 53 s
     - 43 s
     - 51 s

The hand-typed tables keep the faults of the segment they were typed from. At tt the 8-unit cell is 10.9 ps a unit against 12.1 ps for the 1-unit cell, so the 7→8 carry is 6.8 ps. A loop locked just above it refines U on the 6→7 carry (U 47 against 25), and after standby the re-search across the 7→8 carry ends at a limit and full acquisition runs (324 cycles at 1.8 GHz). At ss_hot Tmin and one unit exceed 78.1 ps, so calibration fails at 3.0 and 3.2 GHz and relock there runs full acquisition. At ff_cold sixteen loads are 1.4 ps short of a step, so the dither spans a step carry and the ripple moves a refined edge across that gap by eight codes.
