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

Every figure names the run that made it and says whether it comes from transistors (the closed loop, the whole analog top in bench `loop`), the schematic (one block simulated alone, with estimated wire loads) or the model (the phase-domain model in model/, on tables measured by the same run). The figures below are those of the clean-clone runs of `.ci/run` of revisions 69ce9a6 (the fine load) and b942d82 (with bench `supply`), which gave the same figures for every bench they share; `signoff sim` of each bench and corner gave the same figures too. The committed tables in model/tables are the same as those of that CI run, byte for byte. The open items are listed in signoff/pending, which CI prints.

![Lock transient at tt](doc/img/lock_transient_tt.png)
![Lock transient at ss_hot](doc/img/lock_transient_ss_hot.png)
![Lock transient at ff_cold](doc/img/lock_transient_ff_cold.png)

The lock transients above are those of the loops below, from the bench's run folders of that CI run: code L and line less period for every input cycle, shaded while `locked` is high, drawn by `doc/plots/lock_transient.py` from the bench's `cycles.csv` (`make plots`). tt and ss_hot are on transistors; ff_cold is the settling run of the two-run form, with the line and divider behavioural. The tuning curves below are the segment tables of the three corners (schematic, bench `line` with `line_part=table`, committed in model/tables by `make tables`), raw and with the U that the table's own search gives, drawn by `doc/plots/tuning_curves.py`.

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

The phase-domain model (model/, doc/model.rst) runs on the segment table, device noise and supply sensitivity that the same bench measures at the corner (schematic). Random jitter is an estimate from simulated sensitivities and device noise, as ngspice's devices are silent in transient.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Lock from reset, worst over 1.6 to 3.2 GHz, start phases and a detector offset of ±6 ps on the line | 308 cycles (1.6 GHz, +6 ps) | 272 cycles (1.8 GHz, −6 ps) | 324 cycles (1.6 GHz, −6 ps) | 384 (stretch 256) |
| Relock after standby with eight fine steps of drift | 148 cycles | 148 cycles | 148 cycles | 160 |
| Dither on the strobe, peak to peak | 0.723 ps | 1.193 ps | 0.480 ps | 2 ps (stretch) |
| Random jitter, 10 kHz to 1.6 GHz, an estimate | 0.226 ps | 0.314 ps | 0.189 ps | 1 ps rms |
| U after refinement under 20 mV of 100 MHz ripple, against its quiet value | 1.0 fine steps | 0.5 fine steps | 0.5 fine steps | 1 fine step |
| Lock and relock under that ripple (reported) | 500 and 340 cycles | 404 and 292 cycles | 476 and 356 cycles | |
| Relock after a 4 ps period step at 3.2 GHz, noise off | 43.75 ns | 37.50 ns | 56.25 ns | |

![Strobe phase noise by source at tt, an estimate](doc/img/phase_noise_tt.png)

The phase noise above is the model's estimate at tt from simulated sensitivities and device noise, by block and by thermal and flicker noise, drawn by `doc/plots/phase_noise.py` from the run folder of bench `model` (doc/model.rst, Noise estimate). The loop's code wander (0.155 ps of the 0.226 ps) has no spectrum in the model and is not drawn.

### Segment (bench `line`, schematic)

One segment driven and loaded by like segments in a chain of four, each output with the latch window's dummy gate as in the master. The calibrated curve uses the U that the controller's own search (the model's mirror of the RTL, tied to it by the conformance cases) finds at every coarse pair that calibration can use, with every carry and its neighbours measured.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Tmin | 42.61 ps | 56.83 ps | 33.75 ps | ≤ 70 ps |
| Tmax | 299.29 ps | 404.70 ps | 231.52 ps | ≥ 172 ps |
| Calibrated curve, smallest step | −0.391 ps | −0.135 ps | −0.392 ps | ≥ 0 (open) |
| Calibrated curve, largest step | 2.315 fine steps | 2.542 fine steps | 3.083 fine steps | ≤ 2 (open) |
| U found by the search, over every coarse pair | 43 to 47 | 44 to 47 | 39 to 44 | |
| Rising less falling edge, code 0 and top code | 2.224 ps | 3.954 ps | 1.228 ps | ≤ 4 ps |
| 78.1 ps less Tmin and one unit | 23.10 ps | 4.39 ps | 34.88 ps | ≥ 4 ps |
| Unit, step, fine step | 12.40, 8.84, 0.538 ps | 16.88, 11.80, 0.745 ps | 9.47, 6.93, 0.447 ps | |
| Sixteen loads less a step | −0.42 fine steps | +0.17 fine steps | +0.51 fine steps (open) | ±0.5 |
| Mux offset m | −0.103 fine steps | −0.156 fine steps | −0.066 fine steps | within a third |
| Tmin + 15 units | 228.58 ps | 310.06 ps | 175.80 ps | ≥ 157 ps at ff_cold |

### Slave path under supply ripple (bench `supply`, schematic)

The input buffer, the branches with their loads, the master's first segment (which times the latch window), the slave path and the 40 fF strobe tree, all on one supply carrying 20 mV peak to peak of 100 MHz, at 3.2 GHz with the slave code held at the corner's lock code from model/tables. The strobe's delay from the ideal source is taken for every cycle over two ripple periods; a cycle without exactly one strobe edge fails the bench. A quiet run gives the floor. Figures from the clean-clone CI run of b942d82; `signoff sim` gave the same.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Strobe jitter, peak to peak | 3.745 ps | 4.165 ps | 2.328 ps | 8 ps |
| Mean delay, ck_in to strobe | 127.60 ps | 146.50 ps | 118.43 ps | |
| Sensitivity of the path; of the slave segment and the output buffer | −0.187; −0.127 and −0.050 ps a mV | −0.208; −0.108 and −0.087 ps a mV | −0.114; −0.087 and −0.023 ps a mV | |
| Quiet run, peak to peak | 0.000 ps | 0.002 ps | 0.007 ps | |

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

One ngspice thread a run. The first figures are from the clean-clone run of `.ci/run` of revision b942d82, with every bench of every corner running at once on the machine's eight cores and one more simulation at a low priority beside them. Those in brackets are from the clean-clone run of 69ce9a6, which had no `supply` bench, and for `supply` from `signoff sim` at a low priority beside that run. The figures of every row above are the same in both runs.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| `line` | 672 s (929 s) | 857 s (1,164 s) | 1,563 s (2,000 s) |
| `model` | 766 s (1,086 s) | 682 s (890 s) | 1,165 s (1,519 s) |
| `loop` | 1,949 s (2,384 s): tables 279 s, 51.6 ns of full loop in 1,669 s, 32.4 s a simulated ns | 1,750 s (2,166 s): tables 258 s, 50.4 ns of full loop in 1,491 s, 29.6 s a simulated ns | 3,069 s (3,321 s): tables 382 s, settling runs 245 s, reference run 2,425 s to its first move at the charge tolerance of 1e-16 C |
| `supply` | 576 s (636 s) | 548 s (555 s) | 857 s (890 s), with retries at the finer charge tolerance |
| `mismatch` | 2,527 s by `signoff sim` alone: the nominal run 97 s, 24 seeds 2,429 s | | |

The plan gives the loop 30 minutes a corner. tt and ss_hot fit it only just, and ff_cold, even in the two-run form, takes 51 to 55 minutes. The whole `.ci/run` took 64 minutes 27 seconds for b942d82 and 72 minutes 37 seconds for 69ce9a6, against the 30 that CI aims at (signoff/pending, `loop_cpu`).

## Open items

signoff/pending lists every row that is not met yet, with its best figure, and every part of the specification that is not built yet; CI prints it before the sign-off. In short: the calibrated curve folds by up to 0.39 ps and has steps of up to 3.1 fine steps at its coarse carries, because the controller's U spreads over four to six codes with the period (three designs tried, doc/design_notes.rst); sixteen loads are 0.51 fine steps over a step at ff_cold; the supply bench takes 9 to 15 minutes of CPU a corner against the 3 of the plan; bench mismatch takes 42 minutes of CPU against the 20 of the plan; the glitch bench, the logic's OpenROAD flow, the faults, the wire-load report, the crossings and the integration set are not built yet.

## Tools

The project needs these tools on the PATH: `signoff`, the sign-off command of this workplace (`signoff help`); ngspice 45 with XSPICE `d_cosim` and Icarus Verilog 13 (`ivlng`); xschem 3.4; Tcl 8.6 with tcltest; Python 3 with NumPy and SciPy for the model; and the ASAP7 kit under `$PDK_ROOT/asap7`. `signoff run signoff/kiel_strobe.toml` is the project's sign-off, and its last line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. The plots are drawn with matplotlib (`pip install matplotlib`).

## Commands

Build everything (xschem netlists and the RTL) and run the closed loop on transistors at the typical corner:

    make loop

Run the tests (the test command of CI):

    make test

`make signoff` runs the whole sign-off at every corner, as CI does (`.ci/run`). `make wire-margins` runs it again with every wire load doubled (`-D wire=2`, into build/signoff/wire2) and writes doc/wire_margins.rst, the margin of every row at each corner at both wire loads, against the report of the last `make signoff` (`WIRE1_REPORT` points at another report, and `WIRE1_REVISION` names its revision, by default the working tree's). `make tables` rewrites model/tables from bench `line` at every corner, and `make plots` redraws the plots from the last loop runs, the tables and the last model run at tt. One bench at one corner: `signoff sim signoff/kiel_strobe.toml BENCH --corner CORNER`; the model alone: `cd model && python3 -m ks_model --help`.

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
