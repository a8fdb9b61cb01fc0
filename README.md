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

Every figure names the run that made it and says whether it comes from transistors (the closed loop, the whole analog top in bench `loop`), the schematic (one block simulated alone, with estimated wire loads) or the model (the phase-domain model in model/, on tables measured by the same run). The figures below are those of the clean-clone run of `.ci/run` of the revision that this README comes with; `signoff sim` of each bench and corner gave the same figures, except that the ff_cold loop was run by `signoff sim` only with a reference run one `ck_div` cycle longer (+0.811 ps, 1.565 mW). The committed tables in model/tables are the same as those of that CI run, byte for byte. The open items are listed in signoff/pending, which CI prints.

![Lock transient at tt](doc/img/lock_transient_tt.png)

The lock transient above is that of the tt loop below, from its `signoff sim` run (transistors: code L and line less period for every input cycle, shaded while `locked` is high), drawn by `doc/plots/lock_transient.py` from the bench's `cycles.csv` (`make plots`). The tuning curves below are the segment tables of the three corners (schematic, bench `line` with `line_part=table`, committed in model/tables by `make tables`), raw and with the U that the table's own search gives, drawn by `doc/plots/tuning_curves.py`.

![Segment tuning curves](doc/img/tuning_curves.png)

### Closed loop (bench `loop`)

The loop starts from a preset that the model's step run picks for a line 4 ps longer than the 312.5 ps period, tracks at once, and stops one window after `locked` rises. It fails if any input cycle lacks its line edge or its slave edge. At a corner other than tt whose full loop would run past 50 ns by the model, it takes the specification's two-run form: a settling run with the line and divider behavioural (Icarus, from the corner's table, fitted at the corner) and the input buffer, branches and detector on transistors, then a reference run on transistors alone from the lock code, which must show one line and one slave edge per input cycle, one `ck_div` edge per four input edges and a first move against the sign of the line's error.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Form of the run | full loop, transistors | full loop, transistors | two-run form | |
| Preset, line by the table | L 131, U 45, 316.45 ps | L 58, U 45, 316.04 ps | L 196, U 41, 316.43 ps | |
| `locked` held | 1: rose at 45.34 ns, held to the stop at 51.59 ns | 1: rose at 39.11 ns, held to 45.37 ns | 1: the settling run locked at 58.14 ns and held; the reference run from L 191 (line +1.44 ps) moved down first, with one `ck_div` edge per four input edges | 1 |
| Lock time from the first `ck_div` edge, and by the model | 45.01 ns; 43.75 ns | 38.76 ns; 37.50 ns | 57.82 ns in the settling run; 56.25 ns | |
| Relock agreement with the model | 2.8 % | 3.3 % | 2.7 % (settling run) | 20 % |
| Static error, slave branch to slave output less a quarter period | −1.408 ps | −1.311 ps | +0.833 ps (reference run) | ±4 ps |
| Analog power at 3.2 GHz | 1.247 mW | 1.110 mW | 1.565 mW (reference run) | 2 mW (tt) |
| Input cycles checked, narrowest low pulse of the line | 159, 149.12 ps | 139, 149.71 ps | 55 in the reference run | one line and one slave edge a cycle |

The tt and ss_hot figures come from transistors (every analog block, the logic in Icarus through `d_cosim`). At ff_cold the lock time and the agreement come from the settling run (behavioural line and divider), and `locked`, the static error and the power from the reference run on transistors.

### Model (bench `model`)

The phase-domain model (model/, doc/model.rst) runs on the segment table, device noise and supply sensitivity that the same bench measures at the corner (schematic). Random jitter is an estimate from simulated sensitivities and device noise, as ngspice's devices are silent in transient.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Lock from reset, worst over 1.6 to 3.2 GHz, start phases and a detector offset of ±6 ps on the line | 292 cycles (1.6 GHz) | 268 cycles (2.0 GHz) | 340 cycles (1.6 GHz) | 384 (stretch 256) |
| Relock after standby with eight fine steps of drift | 148 cycles | 148 cycles | 148 cycles | 160 |
| Dither on the strobe, peak to peak | 0.841 ps | 0.774 ps | 0.475 ps | 2 ps (stretch) |
| Random jitter, 10 kHz to 1.6 GHz, an estimate | 0.288 ps | 0.354 ps | 0.189 ps | 1 ps rms |
| U after refinement under 20 mV of 100 MHz ripple, against its quiet value | 0.5 fine steps | 0.5 fine steps | 0.5 fine steps | 1 fine step |
| Lock and relock under that ripple (reported) | 484 and 356 cycles | 436 and 308 cycles | 540 and 324 cycles | |
| Relock after a 4 ps period step at 3.2 GHz, noise off | 43.75 ns | 37.50 ns | 56.25 ns | |

### Segment (bench `line`, schematic)

One segment driven and loaded by like segments in a chain of four, each output with the latch window's dummy gate as in the master. The calibrated curve uses the U that the controller's own search (the model's mirror of the RTL, tied to it by the conformance cases) finds at every coarse pair that calibration can use, with every carry and its neighbours measured.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Tmin | 43.00 ps | 57.38 ps | 34.08 ps | ≤ 70 ps |
| Tmax | 300.01 ps | 405.43 ps | 232.13 ps | ≥ 172 ps |
| Calibrated curve, smallest step | −0.381 ps | −0.293 ps | −0.440 ps | ≥ 0 (open) |
| Calibrated curve, largest step | 2.027 fine steps | 2.271 fine steps | 2.706 fine steps | ≤ 2 (open) |
| U found by the search, over the periods of the range | 43 to 46 | 44 to 47 | 39 to 44 | |
| Rising less falling edge, code 0 and top code | 2.190 ps | 4.064 ps (open) | 1.279 ps | ≤ 4 ps |
| 78.1 ps less Tmin and one unit | 22.71 ps | 3.84 ps (open) | 34.55 ps | ≥ 4 ps |
| Unit, step, fine step | 12.40, 8.85, 0.553 ps | 16.88, 11.80, 0.753 ps | 9.47, 6.93, 0.465 ps | |
| Sixteen loads less a step | +0.01 fine steps | +0.34 fine steps | +1.19 fine steps (open) | ±0.5 |
| Mux offset m | −0.094 fine steps | −0.158 fine steps | −0.061 fine steps | within a third |
| Tmin + 15 units | 228.96 ps | 310.60 ps | 176.14 ps | ≥ 157 ps at ff_cold |

### Logic

`ks_ctrl` (rtl/, doc/control.rst with the register table) calibrates from reset, refines U after lock, tracks, and re-searches after standby. The logic bench (`benches/logic.tcl`, a `signoff` command bench) closes its loops around plant tables written by the model from the measured tables: 28 cases, 268 checks, 0 failures (`signoff sim ... logic`), with a reset test that fails on any unknown output and a conformance case in which the RTL and the model take the same decisions. `make test` runs the measurement tests, the model's unit tests, the logic bench's self-test, the Icarus cases and the d_cosim smoke deck: 260 passed, 0 failed in that CI run.

## CPU time

One ngspice thread a run. The first figures are from the clean-clone run of `.ci/run` of this revision, with every bench of every corner running at once on the machine's eight cores and, for about 25 minutes of it, three more table runs beside them; those in brackets are `signoff sim` of the same bench and corner, with a few other runs beside it.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| `line` | 685 s (603 s) | 875 s (758 s) | 1,755 s (1,470 s) |
| `model` | 795 s (673 s) | 671 s (597 s) | 1,246 s (1,072 s) |
| `loop` | 2,112 s (1,755 s): tables 246 s, 51.6 ns of full loop in 1,865 s, 36.2 s a simulated ns | 1,766 s (1,454 s): tables 234 s, 45.4 ns of full loop in 1,531 s, 33.8 s a simulated ns | 3,319 s: tables 372 s, settling runs 257 s, reference run 2,673 s for about 19 ns at the charge tolerance of 1e-16 C |

The plan gives the loop 30 minutes a corner. tt fits it only when the machine is not loaded, and ff_cold, even in the two-run form, takes 47 to 55 minutes. The whole `.ci/run` took 71 minutes 52 seconds, and 59 minutes 52 seconds for the revision before without the extra runs, against the 30 that CI aims at (signoff/pending, `loop_cpu`).

## Open items

signoff/pending lists every row that is not met yet, with its best figure, and every part of the specification that is not built yet; CI prints it before the sign-off. In short: the calibrated curve folds by up to 0.44 ps at the step carries, because the steps are not alike to a quarter fine step and sixteen loads are 1.19 fine steps over a step at ff_cold; at ss_hot the edge skew and the headroom miss their rows by 0.06 and 0.16 ps; the mismatch, supply and glitch benches, the logic's OpenROAD flow, the faults, the wire-load report, the crossings and the integration set are not built yet.

## Tools

The project needs these tools on the PATH: `signoff`, the sign-off command of this workplace (`signoff help`); ngspice 45 with XSPICE `d_cosim` and Icarus Verilog 13 (`ivlng`); xschem 3.4; Tcl 8.6 with tcltest; Python 3 with NumPy and SciPy for the model; and the ASAP7 kit under `$PDK_ROOT/asap7`. `signoff run signoff/kiel_strobe.toml` is the project's sign-off, and its last line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. The plots are drawn with matplotlib (`pip install matplotlib`).

## Commands

Build everything (xschem netlists and the RTL) and run the closed loop on transistors at the typical corner:

    make loop

Run the tests (the test command of CI):

    make test

`make signoff` runs the whole sign-off at every corner, as CI does (`.ci/run`). `make tables` rewrites model/tables from bench `line` at every corner, and `make plots` redraws the plots from the last loop runs and the tables. One bench at one corner: `signoff sim signoff/kiel_strobe.toml BENCH --corner CORNER`; the model alone: `cd model && python3 -m ks_model --help`.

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
