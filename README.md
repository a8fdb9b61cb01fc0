# kiel-strobe

kiel-strobe is a quarter-cycle strobe DLL for the PHY of a wide stacked-memory interface, on the ASAP7 predictive FinFET kit at 0.7 V. It takes the controller's forwarded clock at 1.6 to 3.2 GHz and returns a copy delayed by a quarter period (156 to 78 ps) into a 40 fF strobe tree, to centre the strobe in the data eye. A master line of four identical segments is locked to one period by a bang-bang loop, and a fifth segment, the slave, takes the master's code. Each segment is a binary delay chain of three levels: a coarse chain of fifteen like units tapped after C units through two levels of 4:1 selects, seven steps entered through tri-state inverters, and sixteen NMOS-switched gate loads plus a half-size one. The logic calibrates the coarse/step carry (U, half fine steps in one unit) from reset and refines it after lock, so the code L = C·U + x that the loop moves is linear.

```
 ck_in ─50Ω─[ks_inbuf]─ck_buf─┬─[ks_branch]─ck_master─► [segment 1]─► [segment 2]─► [segment 3]─► [segment 4]─┐ ck_line
                              │            ─ck_data───► data ┌────────────────────────┐  clock ◄─────────────────┘
                              │                              │ ks_sa, ks_srlatch,     │
                              │                              │ ks_retime (falling)    │──► pd_late
                              │                              └────────────────────────┘
                              │            ─ck_slave──► [ks_latchen + 29 × ks_codelatch] ─► [slave segment] ─► [ks_outbuf] ─► strobe (40 fF)
                              │                                  ▲ code
                              └─► [ks_tspc ÷2 ─ ks_tspc ÷2] ── ck_div ──► [ks_ctrl, SystemVerilog] ── coarse, step, fine, half
```

## Results

Every figure names the run that made it and says whether it comes from transistors (the closed loop, the whole analog top in bench `loop`), the schematic (one block simulated alone, with estimated wire loads) or the model (the phase-domain model in model/, on tables measured by the same run). The figures of benches `loop` and `supply` are those of the clean-clone runs of `.ci/run` of revisions 69ce9a6 (the fine load) and b942d82 (with bench `supply`), which gave the same figures for every bench they share; `signoff sim` of each bench and corner gave the same figures too. Those of benches `model` and `line` are from `signoff sim` of this revision, which measures the segment at two low pulses. The committed tables in model/tables are those of `make tables` at this revision, the same byte for byte as the tables of those `line` runs. The open items are listed in signoff/pending, which CI prints.

![Lock transient at tt](doc/img/lock_transient_tt.png)
![Lock transient at ss_hot](doc/img/lock_transient_ss_hot.png)
![Lock transient at ff_cold](doc/img/lock_transient_ff_cold.png)

The lock transients above are those of the loops below, from the bench's run folders of that CI run: code L and line less period for every input cycle, shaded while `locked` is high, drawn by `doc/plots/lock_transient.py` from the bench's `cycles.csv` (`make plots`). tt and ss_hot are on transistors; ff_cold is the settling run of the two-run form, with the line and divider behavioural. The tuning curves below are the segment tables of the 156.25 ps low pulse at the three corners (schematic, bench `line` with `line_part=table`, committed with those of the 312.5 ps pulse in model/tables by `make tables`), raw and with the U that the table's own search gives, drawn by `doc/plots/tuning_curves.py`.

![Segment tuning curves](doc/img/tuning_curves.png)

### Closed loop (bench `loop`)

The loop starts from a preset that the model's step run picks for a line 4 ps longer than the 312.5 ps period, tracks at once, and stops one window after `locked` rises. It fails if any input cycle lacks its line edge or its slave edge. The bench measures the segment table only up to coarse row 5, with steps 0 and 1, which holds the 3.2 GHz lock code and the rows of U at every corner. At a corner other than tt whose full loop would run past 50 ns by the model, it takes the specification's two-run form: a settling run with the line and divider behavioural (Icarus, from the corner's table, fitted at the corner) and the input buffer, branches and detector on transistors, then ten reference cycles of `ck_div` on transistors alone from the lock code. The controller of the reference run is booted into tracking before the first `ck_div` edge, so its first decision falls in the fourth cycle, and the run must show one line and one slave edge per input cycle, one `ck_div` edge per four input edges and a first move against the sign of the line's error. The transistor runs take a maximum step of 1.5 ps, and 1 ps at ff_cold, where a step of 1.5 ps collapses at the sampler's clock edge (doc/design_notes.rst).

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Form of the run | full loop, transistors | full loop, transistors | two-run form | |
| Preset, line by the table | L 135, U 46, 316.38 ps | L 60, U 45, 316.22 ps | L 204, U 43, 316.11 ps | |
| `locked` held | 1: rose at 45.35 ns, held to the stop at 51.60 ns | 1: rose at 44.12 ns, held to 50.37 ns | 1: the settling run locked at 48.14 ns and held; the reference run from L 201 (line +1.217 ps) moved down at 4.08 ns and again at 9.08 ns, with eleven `ck_div` edges for 41 input edges | 1 |
| Lock time from the first `ck_div` edge, and by the model | 45.01 ns; 43.75 ns | 43.76 ns; 37.50 ns | 47.82 ns in the settling run; 46.25 ns | |
| Relock agreement with the model | 2.8 % | 14.3 % | 3.3 % (settling run) | 20 % |
| Static error, slave branch to slave output less a quarter period | −1.443 ps | +32.045 ps (missed) | +0.592 ps (reference run) | ±4 ps |
| Analog power at 3.2 GHz | 1.215 mW | 1.081 mW | 1.525 mW (reference run) | 2 mW (tt) |
| Input cycles checked, narrowest low pulse of the line | 159, 148.23 ps | 155, 149.36 ps | 36 in the reference run | one line and one slave edge a cycle |

The tt and ss_hot figures come from transistors (every analog block, the logic in Icarus through `d_cosim`). At ff_cold the lock time and the agreement come from the settling run (behavioural line and divider), and `locked`, the static error and the power from the reference run on transistors. At ss_hot the slave segment runs about 32 ps long at the lock code, two coarse units there, and still follows every fine move of L. It did so in the same bench at revision 474c54d, which opened the slave latch window only in the cycle that the divider marks, and the supply bench shows the same slave path 35 ps slower than before at ss_hot. The row `static_error` fails at ss_hot until that is mended.

### Model (bench `model`)

The phase-domain model (model/, doc/model.rst) runs on the segment tables, device noise and supply sensitivity that the same bench measures at the corner (schematic). The tables are those of the 156.25 and 312.5 ps low pulses, and a rate below 2.4 GHz takes the 312.5 ps table. Random jitter is an estimate from simulated sensitivities and device noise, as ngspice's devices are silent in transient. The figures below are from `signoff sim` of this revision.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Lock from reset, worst over 1.6 to 3.2 GHz, start phases and a detector offset of ±6 ps on the line | 292 cycles (1.6 GHz, −6 ps) | 268 cycles (1.8 GHz, −6 ps) | 340 cycles (1.6 GHz, −6 ps) | 384 (stretch 256) |
| Relock after standby with eight fine steps of drift | 148 cycles | 148 cycles | 148 cycles | 160 |
| Dither on the strobe, peak to peak | 0.821 ps | 1.137 ps | 0.474 ps | 2 ps (stretch) |
| Random jitter, 10 kHz to 1.6 GHz, an estimate | 0.240 ps | 0.328 ps | 0.191 ps | 1 ps rms |
| U after refinement under 20 mV of 100 MHz ripple, against its quiet value | 1.5 fine steps (open) | 0.5 fine steps | 0.5 fine steps | 1 fine step |
| Lock and relock under that ripple (reported) | 468 and 340 cycles | 452 and 276 cycles | 508 and 324 cycles | |
| Relock after a 4 ps period step at 3.2 GHz, noise off | 43.75 ns | 37.50 ns | 51.25 ns | |

At tt the ripple row is set at 1.6 GHz, where the 312.5 ps table gives U 47 under ripple against 44 quiet. On the 156.25 ps table alone the same run gives 0.5.

![Strobe phase noise by source at tt, an estimate](doc/img/phase_noise_tt.png)

The phase noise above is the model's estimate at tt from simulated sensitivities and device noise, by block and by thermal and flicker noise, drawn by `doc/plots/phase_noise.py` from the run folder of bench `model` (doc/model.rst, Noise estimate). The loop's code wander (0.155 ps of the 0.226 ps) has no spectrum in the model and is not drawn.

### Segment (bench `line`, schematic)

One segment driven and loaded by like segments at code 0 gives the parts table, and the carries run on a chain of four, each output with the latch window's dummy gate as in the master. Every slot of a run carries a 312.5 ps low pulse after at least 312.5 ps of high time and then a 156.25 ps low pulse after 156.25 ps of high time, so each pulse sees the half periods of its own rate (1.6 and 3.2 GHz). The bench writes a table at each pulse, measures the carries of both curves in the same runs, and prints each pulse's figures (names ending in `_156` and `_312`) and, under the row names, the worse of the two. The headroom belongs to the 3.2 GHz lock point and takes the 156.25 ps table alone. The calibrated curve uses the U that the controller's own search (the model's mirror of the RTL, tied to it by the conformance cases) finds at every coarse pair that calibration can use, with every carry and its neighbours measured. Runs use a charge tolerance of 1e-16 C. The figures below are from `signoff sim` of this revision, as 156.25 ps / 312.5 ps, the row's figure in bold.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Tmin | 42.58 / **42.76** ps | 56.83 / **57.07** ps | 33.75 / **33.85** ps | ≤ 70 ps |
| Tmax | **299.29** / 300.36 ps | **404.69** / 406.31 ps | **231.47** / 232.19 ps | ≥ 172 ps |
| Calibrated curve, smallest step | −0.430 / **−0.718** ps | −0.530 / **−1.502** ps | −0.336 / **−0.833** ps | ≥ 0 (open) |
| Calibrated curve, largest step | 2.289 / **2.537** fine steps | 2.159 / **2.601** fine steps | 2.282 / **2.343** fine steps | ≤ 2 (open) |
| U found by the search, over every coarse pair | 43 to 47 / 42 to 47 | 44 to 48 / 43 to 49 | 41 to 45 / 40 to 46 | |
| Rising less falling edge, code 0 and top code | **1.450** / 1.198 ps | **3.679** / 2.307 ps | **0.811** / 0.429 ps | ≤ 4 ps |
| 78.1 ps less Tmin and one unit (156.25 ps table) | **23.12** ps | **4.39** ps | **34.88** ps | ≥ 4 ps |
| Unit, step | 12.40, 8.84 ps | 16.88, 11.80 ps | 9.47, 6.93 ps | |
| Fine step | 0.538 / 0.584 ps | 0.745 / 0.827 ps | 0.446 / 0.475 ps | |
| Sixteen loads less a step | −0.42 / **+0.90** fine steps | +0.17 / **+1.95** fine steps | +0.48 / **+1.54** fine steps | −0.25 to 0 |
| Mux offset m | **−0.106** / −0.103 fine steps | **−0.156** / −0.122 fine steps | **−0.090** / −0.088 fine steps | within a third |
| Tmin + 15 units | 228.55 / 228.81 ps | 310.07 / 310.35 ps | 175.75 / 175.92 ps | ≥ 157 ps at ff_cold |

The longer pulse leaves the fine loads charged further, so sixteen loads exceed a step by 0.9 to 1.9 fine steps at 1.6 GHz, and the calibrated curve folds by up to 1.5 ps at ss_hot there. A falling edge that follows 156.25 ps of high time is up to 2.4 ps faster at the high coarse codes (tt) than one after a long idle, which is what the earlier table measured, so the edge skew at the top code now comes out smaller. The units and steps of the two tables agree within 0.01 ps.

The table run and a carry run of the ff_cold column collapsed at the default charge tolerance in that CI run and were retried at 1e-16 C. Every run of the bench now goes through at the default tolerance (doc/design_notes.rst), and at ff_cold the bench then gives (`signoff sim`, 643 s of CPU): Tmin 33.92 ps, Tmax 232.17 ps, smallest calibrated step −0.347 ps, largest 2.195 fine steps, U from 41 to 45, edges within 1.181 ps, headroom 34.70 ps, unit, step and fine step 9.48, 6.97 and 0.445 ps, sixteen loads +0.33 fine steps over a step, mux offset −0.074 fine steps and Tmin + 15 units 176.16 ps.

### Slave path under supply ripple (bench `supply`, schematic)

The input buffer, the branches with their loads, the master's first segment (which times the latch window), the slave path and the 40 fF strobe tree, all on one supply carrying 20 mV peak to peak of 100 MHz, at 3.2 GHz with the slave code held at the corner's lock code from the 156.25 ps table in model/tables. The strobe's delay from the ideal source is taken for every cycle over two ripple periods; a cycle without exactly one strobe edge fails the bench. A quiet run gives the floor. Figures from the clean-clone CI run of b942d82, on the tables of that revision; `signoff sim` gave the same. The bench has not been run on the present tables, whose 3.2 GHz lock codes are L 132 (U 46), L 57 (U 45) and L 197 (U 42).

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Strobe jitter, peak to peak | 3.913 ps | 5.834 ps | 2.457 ps | 8 ps |
| Mean delay, ck_in to strobe | 128.16 ps | 181.15 ps | 119.07 ps | |
| Sensitivity of the path; of the slave segment and the output buffer | −0.187; −0.127 and −0.050 ps a mV | −0.280; −0.175 and −0.089 ps a mV | −0.114; −0.085 and −0.025 ps a mV | |
| Quiet floor, peak to peak (doc/supply_floor.csv) | 0.207 ps | 0.328 ps | 0.179 ps | |

At ss_hot the slave path is 35 ps slower than in the CI run of b942d82 (146.50 ps), the same slave segment that misses `static_error` in bench `loop`. The quiet floor was below 0.01 ps in that CI run, and the bench over two ripple periods at revision 474c54d gave the same 0.207, 0.328 and 0.179 ps as the recorded floor.

### Slave against master (bench `mismatch`, schematic)

The analog top at tt with the slave latch held open: the slave segment, from `ck_slave` to its output, against a quarter of the master line, from `ck_master` to `ck_line`, at four settings in one transient a run. Each setting sends one low pulse of 156.25 ps once the code has settled with the line high, and a setting without exactly one falling and one rising edge at each node fails the bench. Every device's threshold is drawn with `delvtrand` at 20 mV over the root of its nfin, for each of 24 fixed seeds listed in the bench; the nominal run has no mismatch. Figures from `signoff sim` of revision 4fb7763, not yet from a CI run. Offsets are slave less mean master segment.

| Setting | Nominal offset, rise / fall | Mean over seeds, rise / fall | 3 sigma, rise / fall |
|---|---|---|---|
| Code 0 | +0.650 / +0.227 ps | +0.729 / +0.209 ps | 0.863 / 1.177 ps |
| 3.2 GHz lock code (C 2 tap 1, 3 loads, half) | +0.298 / +0.465 ps | +0.330 / +0.365 ps | 1.833 / 2.101 ps |
| 2.46 GHz lock code (C 4 tap 1, 1 load) | +0.695 / +0.430 ps | +0.657 / +0.344 ps | 1.877 / 2.157 ps |
| Top code (C 15 tap 7, 16 loads, half) | +0.172 / +0.892 ps | +0.432 / +0.726 ps | 4.223 / 3.045 ps |

`slave_3sigma_ps` is 4.223 ps (top code, rising edge) against 6 ps. Before the slave's coarse and step latches drove the segment through inverter pairs, the nominal offsets were +0.303 / +0.736, −0.047 / +1.365, +0.741 / +0.932 and +0.577 / +1.409 ps (doc/design_notes.rst, Slave path).

### Logic

`ks_ctrl` (rtl/, doc/control.rst with the register table) calibrates from reset, refines U after lock, tracks, and re-searches after standby. The logic bench (`benches/logic.tcl`, a `signoff` command bench) closes its loops around plant tables written by the model from the measured tables: 28 cases, 268 checks, 0 failures (`signoff sim ... logic`), with a reset test that fails on any unknown output and a conformance case in which the RTL and the model take the same decisions. `make test` runs the measurement tests, the model's unit tests, the logic bench's self-test, the Icarus cases and the d_cosim smoke deck: 282 passed, 0 failed in the CI run of b942d82.

## CPU time

One ngspice thread a run. The figures are `signoff sim signoff/kiel_strobe.toml BENCH --corner CORNER` of one bench and corner, with at most two benches of this project at once and other simulations beside them on the machine's eight cores. That load moved the CPU time of one run by up to 30 %: the 36,362 time points of the tt loop took 1,617 s in the first run and 2,089 s in the second, with the same deck. Each cell gives the revision before the cut (474c54d) and after it.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| `loop` | 1,853 → 2,217 s: table 235 → 128 s, 51.6 ns of full loop 1,617 → 2,089 s | 1,696 → 1,607 s: table 239 → 126 s, 50.4 ns of full loop 1,457 → 1,480 s | 3,106 → 931 s: table 339 → 138 s, settling runs 246 → 219 s, reference run 2,500 → 556 s |
| `supply` | 671 → 153 s | 847 → 151 s | 929 → 179 s |
| `model` | 952 → 674 s: the table, which this cut leaves alone, 311 → 232 s with the load; the kick run 399 → 339 s at the same load | 716 → 639 s | 1,121 → 769 s |
| `line` | not run again | not run again | 1,563 s in the CI run of b942d82 → 643 s |
| `mismatch` | 2,527 s by `signoff sim` alone: the nominal run 97 s, 24 seeds 2,429 s | | |

The table of bench `loop` holds 26 of the 42 rows (8,325 time points at tt against 15,098). The reference run at ff_cold covers 13.0 ns at a maximum step of 1 ps, where it ran to its first move at 19 ns with the charge tolerance of 1e-16 C before. The supply bench makes one run of 12.3 ns in place of two of 22.6 ns, and the model's kick run spreads its kicks over three copies of the path beside the reference copy, which moved the random-jitter estimate by one in its last digit at tt (0.226 to 0.225 ps) and left it at ss_hot. No run of these benches needs the retry at the finer tolerance any more, and none took it; the retry stays in the bench library as the safety net.

The plan gives `loop` 22 minutes a corner, `supply` 5 and `model` 8. `supply` and the ff_cold loop fit. The full loops at tt and ss_hot still take 25 to 35 minutes, nearly all of it in about 50 ns of closed loop at 30 to 40 CPU seconds a simulated nanosecond, and a maximum step of 2 ps, tried at tt, moved the line by 1 ps and the lock by a window (doc/design_notes.rst), so the loop keeps 1.5 ps. `model` takes 11 to 13 minutes, two thirds of it in the table and the kick run (signoff/pending, `loop_cpu` and `model_cpu`).

## Open items

signoff/pending lists every row that is not met yet, with its best figure, and every part of the specification that is not built yet; CI prints it before the sign-off. In short: the calibrated curve folds by up to 0.39 ps and has steps of up to 3.1 fine steps at its coarse carries, because the controller's U spreads over four to six codes with the period (three designs tried, doc/design_notes.rst); sixteen loads are 0.51 fine steps over a step at ff_cold in the CI run (0.33 at the default charge tolerance); the static error misses its limit at ss_hot; the loops at tt and ss_hot and bench `model` take longer than the plan gives them; the mismatch and glitch benches, the logic's OpenROAD flow, the faults, the wire-load report, the crossings and the integration set are not built yet.

## Tools

The project needs these tools on the PATH: `signoff`, the sign-off command of this workplace (`signoff help`); ngspice 45 with XSPICE `d_cosim` and Icarus Verilog 13 (`ivlng`); xschem 3.4; Tcl 8.6 with tcltest; Python 3 with NumPy and SciPy for the model; and the ASAP7 kit under `$PDK_ROOT/asap7`. `signoff run signoff/kiel_strobe.toml` is the project's sign-off, and its last line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. The plots are drawn with matplotlib (`pip install matplotlib`).

## Commands

Build everything (xschem netlists and the RTL) and run the closed loop on transistors at the typical corner:

    make loop

Run the tests (the test command of CI):

    make test

`make signoff` runs the whole sign-off at every corner, as CI does (`.ci/run`). `make tables` rewrites model/tables (CORNER_156.csv and CORNER_312.csv, one a low pulse) from bench `line` at every corner, and `make plots` redraws the plots from the last loop runs and the tables. One bench at one corner: `signoff sim signoff/kiel_strobe.toml BENCH --corner CORNER`; the model alone: `cd model && python3 -m ks_model --help`.

## Layout

| Folder | Contents |
|---|---|
| analog/cells | xschem leaf cells, one block a file |
| analog/spice | hand-written SPICE above them: segment, master line, slave path, detector, divider, analog top |
| analog/symbols | device and capacitor symbols for the ASAP7 devices |
| rtl | `ks_ctrl`, the control logic |
| model | the phase-domain model (`ks_model`), its unit tests, and the measured segment tables |
| benches | ngspice decks, the Tcl command benches `line`, `model`/`loop` and `logic`, their measurement procedures in benches/lib, the d_cosim wrappers |
| flow | `netlist.tcl`, which netlists every leaf cell with xschem |
| signoff | the configuration, the locked limits and the pending list |
| doc | design review, design notes, control and model descriptions, plots and their generators |
| tests | tcltest cases of the measurements, Icarus logic cases, test inputs in tests/cases |
