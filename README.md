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

The loop starts from a preset that the model's step run picks for a line 4 ps longer than the 312.5 ps period, tracks at once, and stops one window after `locked` rises. It fails if any input cycle lacks its line edge or its slave edge. At a corner other than tt whose full loop would run past 50 ns by the model, it takes the specification's two-run form: a settling run with the line and divider behavioural (Icarus, from the corner's table, fitted at the corner) and the input buffer, branches and detector on transistors, then a reference run on transistors alone from the lock code, which must show one line and one slave edge per input cycle, one `ck_div` edge per four input edges and a first move against the sign of the line's error.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Form of the run | full loop, transistors | full loop, transistors | two-run form | |
| Preset, line by the table | L 135, U 46, 316.38 ps | L 60, U 45, 316.21 ps | L 202, U 42, 316.70 ps | |
| `locked` held | 1: rose at 45.34 ns, held to the stop at 51.59 ns | 1: rose at 44.11 ns, held to 50.37 ns | 1: the settling run locked at 53.14 ns and held; the reference run from L 198 (line +1.446 ps) moved down first, with one `ck_div` edge per four input edges | 1 |
| Lock time from the first `ck_div` edge, and by the model | 45.01 ns; 43.75 ns | 43.76 ns; 37.50 ns | 52.82 ns in the settling run; 56.25 ns | |
| Relock agreement with the model | 2.8 % | 14.3 % | 6.5 % (settling run) | 20 % |
| Static error, slave branch to slave output less a quarter period | −1.378 ps | −1.662 ps | +0.870 ps (reference run) | ±4 ps |
| Analog power at 3.2 GHz | 1.248 mW | 1.110 mW | 1.566 mW (reference run) | 2 mW (tt) |
| Input cycles checked, narrowest low pulse of the line | 159, 148.21 ps | 155, 149.22 ps | 55 in the reference run | one line and one slave edge a cycle |

The tt and ss_hot figures come from transistors (every analog block, the logic in Icarus through `d_cosim`). At ff_cold the lock time and the agreement come from the settling run (behavioural line and divider), and `locked`, the static error and the power from the reference run on transistors.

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

### Slave path under supply ripple (bench `supply`, schematic)

The input buffer, the branches with their loads, the master's first segment (which times the latch window), the slave path and the 40 fF strobe tree, all on one supply carrying 20 mV peak to peak of 100 MHz, at 3.2 GHz with the slave code held at the corner's lock code from the 156.25 ps table in model/tables. The strobe's delay from the ideal source is taken for every cycle over two ripple periods; a cycle without exactly one strobe edge fails the bench. A quiet run gives the floor. Figures from the clean-clone CI run of b942d82, on the tables of that revision; `signoff sim` gave the same. The bench has not been run on the present tables, whose 3.2 GHz lock codes are L 132 (U 46), L 57 (U 45) and L 197 (U 42).

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Strobe jitter, peak to peak | 3.745 ps | 4.165 ps | 2.328 ps | 8 ps |
| Mean delay, ck_in to strobe | 127.60 ps | 146.50 ps | 118.43 ps | |
| Sensitivity of the path; of the slave segment and the output buffer | −0.187; −0.127 and −0.050 ps a mV | −0.208; −0.108 and −0.087 ps a mV | −0.114; −0.087 and −0.023 ps a mV | |
| Quiet run, peak to peak | 0.000 ps | 0.002 ps | 0.007 ps | |

### Logic

`ks_ctrl` (rtl/, doc/control.rst with the register table) calibrates from reset, refines U after lock, tracks, and re-searches after standby. The logic bench (`benches/logic.tcl`, a `signoff` command bench) closes its loops around plant tables written by the model from the measured tables: 28 cases, 268 checks, 0 failures (`signoff sim ... logic`), with a reset test that fails on any unknown output and a conformance case in which the RTL and the model take the same decisions. `make test` runs the measurement tests, the model's unit tests, the logic bench's self-test, the Icarus cases and the d_cosim smoke deck: 282 passed, 0 failed in the CI run of b942d82.

## CPU time

One ngspice thread a run. The figures of `line` and `model` are from `signoff sim` of this revision, one bench and corner at a time beside other simulations on the machine, with the tables at both pulses. The others are from the clean-clone run of `.ci/run` of revision b942d82, with every bench of every corner running at once on the machine's eight cores and one more simulation at a low priority beside them. Those in brackets are from the clean-clone run of 69ce9a6, which had no `supply` bench, and for `supply` from `signoff sim` at a low priority beside that run.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| `line` | 1,572 s: tables 443 s, 148 codes of carries in 1,127 s | 1,935 s: tables 600 s, 178 codes in 1,333 s | 2,456 s: tables 811 s, 148 codes in 1,643 s |
| `model` | 996 s: tables 487 s, model 35 s | 845 s: tables 450 s | 1,356 s: tables 619 s |
| `loop` | 1,949 s (2,384 s): tables 279 s, 51.6 ns of full loop in 1,669 s, 32.4 s a simulated ns | 1,750 s (2,166 s): tables 258 s, 50.4 ns of full loop in 1,491 s, 29.6 s a simulated ns | 3,069 s (3,321 s): tables 382 s, settling runs 245 s, reference run 2,425 s to its first move at the charge tolerance of 1e-16 C |
| `supply` | 576 s (636 s) | 548 s (555 s) | 857 s (890 s), with retries at the finer charge tolerance |

The table run takes 41 slots of about 1 ns each (the two low pulses, their high times and the wait for the quietest code change), 42 ns of transient on about 880 devices, 11 to 19 s a simulated ns. The carries take about 1 ns a slot of four codes on a chain of six segments, 28 to 30 s a simulated ns at tt and ss_hot and 45 at ff_cold. With one pulse the same benches took 616 s (tt) and 1,431 s (ff_cold) in `signoff sim`, the ff_cold table and carries first collapsing at the default charge tolerance and running again at 1e-16 C. Neither bench fits the plan's 10 and 8 minutes: the carries alone cost 7.6 to 11 s a code, and the noise and sensitivity runs of bench `model` 360 to 700 s. CPU figures of the same run vary by up to a third with the other simulations on the machine: the same ff_cold tables took 591 to 811 s in three runs.

The plan gives the loop 30 minutes a corner. tt and ss_hot fit it only just, and ff_cold, even in the two-run form, takes 51 to 55 minutes. The whole `.ci/run` took 64 minutes 27 seconds for b942d82 and 72 minutes 37 seconds for 69ce9a6, against the 30 that CI aims at (signoff/pending, `loop_cpu`).

## Open items

signoff/pending lists every row that is not met yet, with its best figure, and every part of the specification that is not built yet; CI prints it before the sign-off. In short: the calibrated curve folds by up to 1.50 ps and has steps of up to 2.6 fine steps at its coarse carries, because the controller's U spreads over four to seven codes with the period (three designs tried, doc/design_notes.rst); at the 312.5 ps low pulse sixteen loads are 0.90 to 1.95 fine steps over a step, and the refined U under ripple at 1.6 GHz and tt lies 1.5 fine steps from its quiet value; benches `line` and `model` take 26 to 41 and 14 to 23 minutes of CPU a corner against the 10 and 8 of the plan; the supply bench takes 9 to 15 minutes of CPU a corner against the 3 of the plan; the mismatch and glitch benches, the logic's OpenROAD flow, the faults, the wire-load report, the crossings and the integration set are not built yet.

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
