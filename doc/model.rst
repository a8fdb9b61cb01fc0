Phase-domain model
==================

The model in ``model/ks_model`` runs the control logic cycle by cycle against a plant made of one corner's segment tables. It gives lock and relock times over the rate range, the bang-bang dither, the random-jitter estimate and the loop's response to a step of the input period. The controller is ``ks_model.control``, the cycle-exact mirror of ``rtl/ks_ctrl.sv``, and the plant reads the tables that the table measurement writes at the same corner. NumPy and SciPy are its only dependencies.

Plant
-----

A segment's delay at a raw code (C, k, f, h) comes from the table by the additive model

   t_seg(C, k, f, h) = coarse[C] + (step[k] − coarse[0]) + (fine[f] − coarse[0]) + h · (half − coarse[0])

where the linear code L = C·U + x maps to k = x div 32, f = (x mod 32) div 2 and h = x mod 2, and x = 256 is k = 7, f = 16. A fine load charges its gate only while the fine node is high, so its weight depends on the low pulse, and each corner has a table at the 156.25 ps low pulse of 3.2 GHz and one at the 312.5 ps of 1.6 GHz. A rate below 2.4 GHz takes the 312.5 ps table and a rate from 2.4 GHz up the 156.25 ps one (``SLOW_TABLE_BELOW_HZ`` in ``ks_model.run``). The master line that input edge n launches is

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
     - The size of U after refinement with ripple less U after refinement without, in fine steps. Worst over the nine rates and eight ripple phases, noise off.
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
   * - Segment tables
     - every code part, rising edges, at the 156.25 and 312.5 ps low pulses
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

ngspice devices are silent in transient and it has no periodic noise analysis, so random jitter is an estimate from simulated sensitivities and device noise. ``benches/lib/noise.tcl`` builds the slave path (input buffer, one segment at the code given, the output buffer into 40 fF) four times in one deck, and kicks every node that the rising edge passes in three of the copies in turn. Each kick is a 1 ps triangle of 40 aC at one of seven offsets around the node's transition (−3 to +3 times its 20 to 80% time, taken from the fifth cycle of a probe run), one kick a cycle in each kicked copy. The shift of the strobe edge against the fourth copy gives the impulse sensitivity Γ(τ) of that node. The kick run's first two input cycles are its quiet cycles, which compare copies that see the same whether the path has settled or not, and its kicks start at the third. The plan fails unless every node crosses half supply in the probe's third and fourth cycles within 1 fs of its crossing in the fifth. All copies share every time point, so the integration error of a cycle whose steps a kick has moved cancels, and the copies agree within 0.01 fs without a kick. A kick with no time point at its peak, a lost edge or a node whose sensitivity has not fallen below 35% of its peak at both ends of the offsets fails the run.

The noise current of a node is that of the devices driving it, each biased at V_GS = V_DS = vdd/2 as in mid-transition. A ``.noise`` run of one fin of each device flavour gives the drain-current spectrum, which is fitted as a + b/f. Devices behind a conducting series switch (mux select, tri-state enable) are counted in place of the switch. With S_w the white level of the node's current in A²/Hz and P_f its flicker power from 10 kHz to 1.6 GHz::

   σ_thermal² = (S_w / 2) · ∫ Γ² dτ,    σ_flicker = |∫ Γ dτ| · sqrt(P_f)

Thermal noise is independent from edge to edge, so all of it falls between 10 kHz and the Nyquist rate of the 3.2 GHz edges. Flicker is slow against an edge and moves it as a steady current would. The per-node figures are written to a CSV with columns ``block,node,thermal_ps,flicker_ps``.

The same estimate gives the strobe's single-sideband phase noise by source. A block's thermal jitter σ is spread evenly over the band, L(f) = (2π f0)² σ² / (2 (f2 − f1)), and its flicker jitter falls as 1/f, L(f) = (2π f0)² σ² / (2 f ln(f2 / f1)), with f0 = 3.2 GHz, f1 = 10 kHz and f2 = 1.6 GHz. Each curve integrates back to its jitter over the band (``noise.ssb_phase_noise``, ``noise.integrated_jitter_ps``). ``doc/plots/phase_noise.py`` draws it from the run folder of bench ``model`` (``noise.csv`` and the bench's log, ``make plots``).

.. figure:: img/phase_noise_tt.png

   Strobe phase noise by source at 3.2 GHz and tt, an estimate by the model from simulated sensitivities and device noise (schematic), from ``signoff sim signoff/kiel_strobe.toml model --corner tt``, whose figures equal those of the clean-clone CI run of b942d82. The thermal noise of the three blocks gives a floor of −144.7 dBc/Hz, most of it from the slave segment (−145.7 dBc/Hz alone), and flicker rises above that floor only below about 130 kHz. The slave path's device noise integrates to 0.164 ps rms from 10 kHz to 1.6 GHz. ``rj_ps`` (0.226 ps) also holds the loop's code wander of 0.155 ps, whose spectrum the model does not give, so it is not drawn.

Supply sensitivity
------------------

``noise::sensitivity`` runs one segment, with its input buffer and an input-stage load, three times in one deck on supplies of vdd − 10 mV, vdd and vdd + 10 mV, at C = 0, 4, 8 and 12 with the step tap at 0. The slope (t_high − t_low) / 20 mV is written per code with the three delays (columns ``coarse,step,loads,half,low_ps,nominal_ps,high_ps,supply_step_mv``). A delay that does not fall as the supply rises fails the reader.

Commands
--------

The package installs from the repository with ``python3 -m pip install ./model`` and gives the console command ``ks-model``. It can also run in place with ``PYTHONPATH=model python3 -m ks_model``. The committed tables of model/tables ship with the package as ``ks_model/segment_tables``, so ``--corner`` needs no path once installed, and in place it reads model/tables.

pip builds the package with setuptools 61 or later and ``wheel``. With build isolation, its default, pip fetches both from the package index. Without network access they must already be installed, and ``python3 -m pip install --no-deps --no-build-isolation ./model`` then installs beside the NumPy and SciPy present. The Python with NumPy and SciPy on this machine (3.11, setuptools 65.5) has no ``wheel``, so the offline install was made by building the wheel with a Python that has both (``pip wheel --no-deps --no-build-isolation -w DIR ./model``) and installing that wheel with ``--no-deps --no-index``, into a scratch venv and into a ``--target`` folder.

.. list-table::
   :header-rows: 1

   * - Command
     - Result
   * - ``ks-model run --table T156.csv --slow-table T312.csv --noise N.csv --sensitivity S.csv``
     - every row above, with the CPU time (``model_cpu_s``); ``--quick`` runs one seed and one release phase; without ``--slow-table`` the one table serves every rate
   * - ``ks-model rate --corner tt --rate 2.4e9``
     - ``lock_cycles``, ``lock_ns``, ``relock_cycles``, ``relock_ns`` and ``dither_pp_ps`` at one rate, worst over the offsets and release phases of ``lock_cycles``, from the corner's installed tables (``--tables DIR`` for another folder, or ``--table`` and ``--slow-table`` as for ``run``); ``ks-model --corner tt --rate 2.4e9`` is the same
   * - ``ks-model rate ... --noise N.csv``
     - the same with the cell noise on, and ``rj_ps``; without ``--noise`` the loop runs with the noise off and the command prints that ``rj_ps`` is not computed, because the noise file is written by bench ``model`` at run time and none is committed
   * - ``ks-model startup [--corner C ...] [--tables DIR] [--rates R1,R2]``
     - lock from reset and relock at every rate and corner with the noise off, one line each, failing where a case does not lock; ``make startup`` writes the start-up document from the same sweep
   * - ``ks-model step --table T156.csv [--trace F.csv]``
     - ``relock_step_ns`` alone, with the code against time, at 3.2 GHz
   * - ``ks-model mem --table T.csv --out P.mem``
     - the logic bench's plant memory: 4352 lines of 20-bit hex, one segment's delay in fs at ((C·8 + k)·17 + f)·2 + h
   * - ``ks-model synth --tmin 49 --unit 12 --step 8.5 --fine 0.5 --out T.csv``
     - a table from parameters in ps, with ``--half``, ``--cell-errors`` (four values for the 1, 2, 4 and 8 unit cells), ``--coarse-errors`` (sixteen, one a code), ``--step-errors`` (seven) and ``--mem``

Every command exits 1 with a message on a missing or garbled table, ``--corner`` also on a table of another corner, and ``rate`` and ``startup`` where a case fails to lock. The segment table reader fails on a missing part or index, a duplicate, an index outside its part, a value that does not parse or is not positive, and a missing header.

Tests
-----

``python3 -m unittest discover model/tests`` runs the model's tests: the plant against hand-worked lines (a factor of 2 or a swapped detector sense fails), the loop's sample timing, the reader's failures, the plant memory read back, the worst-of in both orders, each rate's table on both sides of 2.4 GHz, the worse of the line bench's two pulses in both orders, the noise sums, Γ integrals, the white and flicker fit, the drivers of a node and the phase noise that integrates back to its jitter on known answers, and every figure printed once. They drive a small stand-in controller (``model/tests/standin.py``), so they do not depend on the controller mirror. The tests of ``rate`` and ``startup`` run the controller mirror, as the commands do, on the hand-typed tt table, whose lock counts follow from the ramp, the searches and the windows by hand (236 cycles at 3.2 GHz, 292 at 1.6 GHz, 132 for relock), and fail on a missing, garbled or wrong-corner table. The hand-typed tables ``tests/cases/segment_{tt,ss_hot,ff_cold}.csv`` were typed from the figures of an earlier segment, measured by hand with ``benches/segment.sp``, and are test inputs, not measurements of this revision.

Runs
----

Bench ``model`` in the clean-clone CI run of revision 445980f (one ngspice thread, a maximum step of 1.5 ps) took the committed tables of both pulses from model/tables, measured the device noise, the node sensitivities and the supply sensitivity at each corner on the schematic cells of that revision, and ran the model on them with the controller mirror of the same revision as the RTL. The noise run takes the preset code of the model's step run, a segment near 79 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Input buffer, segment, output buffer, slave path (rms, estimate)
     - 0.049, 0.146, 0.055, 0.164 ps
     - 0.080, 0.218, 0.092, 0.250 ps
     - 0.033, 0.100, 0.035, 0.111 ps
   * - Supply sensitivity, segments at codes 0, 4, 8 and 12 units
     - −35.0, −132.3, −233.1, −334.4 fs a mV (42.3 to 191.3 ps)
     - −44.2, −192.0, −341.0, −492.8 fs a mV (56.3 to 259.0 ps)
     - −21.5, −82.7, −143.5, −206.1 fs a mV (33.6 to 147.5 ps)
   * - ``lock_cycles``
     - 292 (1.6 GHz, offset −6 ps)
     - 268 (1.8 GHz, offset −6 ps)
     - 340 (1.6 GHz, offset −6 ps)
   * - ``relock_cycles``
     - 148
     - 148
     - 148
   * - ``dither_pp_ps``
     - 0.767
     - 1.136
     - 0.449
   * - ``rj_ps`` (estimate)
     - 0.230
     - 0.328
     - 0.188
   * - ``relock_step_ns``
     - 43.75
     - 37.50
     - 56.25
   * - ``cal_ripple_error_lsb``
     - 1.5
     - 0.5
     - 0.5
   * - ``lock_cycles_ripple``
     - 468
     - 452
     - 556
   * - ``relock_cycles_ripple``
     - 340
     - 276
     - 324
   * - ``cal_fail_cases``, ``model_failures``
     - 0, 0
     - 0, 0
     - 0, 0
   * - CPU of the bench, of the model alone
     - 443 s, 17.7 s
     - 360 s, 18.4 s
     - 527 s, 17.7 s

A run of the bench at ff_cold under an earlier refinement rule gave 2.0 fine steps for ``cal_ripple_error_lsb``; that rule took the refinement's lower pair (C − 1 and C − 2) wherever x was below 16. At ff_cold sixteen loads were then 1.19 fine steps longer than a step, so every step carry inside the span from x1 to x2 adds about 2.3 codes to U. The ripple moved the lock code at 2.2 and 2.4 GHz from x = 16 to 13 to 15, the lower pair then spanned about x = 58 to 104, with two carries, instead of x = 16 to 58 with one, and U read 45 or 46 against 42 quiet and a carry of 42.1 to 42.7 codes in the table. At 3.0 GHz the lower pair's second edge fell at the fold at x = 96, where the quiet search stopped at 93 and the rippled one at 96. With the lower pair limited to x below 4, the model alone on the same tables and sensitivities gave 0.5 at all three corners and left every other figure of that run unchanged. In the run above tt gives 1.5, over the row's limit. It is set at 1.6 GHz on the 312.5 ps table, where the ripple moves the lock code from x 6 to x 0 of C 9, so refinement takes the lower pair (C 8 and C 7) and reads U 47 against 44 for the upper pair without ripple: it measures another carry, not a corrupted one. A lock code with x from 64 − U to 31 still puts two carries in the span, quiet or not. At ff_cold that is the case at 2.0 and 3.2 GHz, where both refinements give 45 or 46, and the row cannot show it because its reference is the quiet refinement.
