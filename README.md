# kiel-strobe

kiel-strobe is a quarter-cycle strobe DLL for the PHY of a wide stacked-memory interface, on the ASAP7 predictive FinFET kit at 0.7 V. It takes the controller's forwarded clock at 1.6 to 3.2 GHz and returns a copy delayed by a quarter period (156 to 78 ps) into a 40 fF strobe tree, to centre the strobe in the data eye. A master line of four identical segments is locked to one period by a bang-bang loop, and a fifth segment, the slave, takes the master's code. Each segment is a binary delay chain of three levels (coarse cells of 1, 2, 4 and 8 units, seven steps entered through tri-state inverters, and sixteen NMOS-switched capacitor loads plus a half-size one), whose coarse/step carry is calibrated in logic so that the code the loop moves is linear.

```
 ck_in ─50Ω─[ks_inbuf]─ck_buf─┬─► [segment 1]─► [segment 2]─► [segment 3]─► [segment 4]─┐ ck_line
                              │                                                         │
                              ├──────────────► data ┌────────────────────────┐  clock ◄──┘
                              │                     │ ks_sa, ks_srlatch,     │
                              │                     │ ks_retime (falling)    │──► pd_late
                              │                     └────────────────────────┘
                              ├─► [ks_tspc ÷2 ─ ks_tspc ÷2] ── ck_div ──► [ks_ctrl, SystemVerilog]
                              │                                            │ coarse, step_sel,
                              │                                            │ fine_th, half
                              │                                            ▼
                              └─────────► [ks_latchen + 29 × ks_codelatch] ─► [slave segment] ─► [ks_outbuf] ─► strobe (40 fF)
```

## Results

Every figure names the run that made it and says whether it comes from transistors (the closed loop, the whole analog top in bench `loop`), the schematic (one block simulated alone) or a behavioural stand-in. The closed loop on transistors locks and holds at tt and at ss_hot after a 4 ps step of the period at 3.2 GHz. The bench stops one window after `locked` rises, and it fails if any input cycle lacks its line edge or slave edge. The open items are listed in signoff/pending, which CI prints.

![Lock transient at tt](doc/img/lock_transient_tt.png)

The lock transient above is that of the tt run in the first row (transistors, code L and line less period for every input cycle, shaded while `locked` is high). It is drawn by `doc/plots/lock_transient.py` from the bench's `cycles.csv` (`make plots`).

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| Closed loop at tt, locked and held | 1: from the preset L = 113 (line 4.6 ps long) the code fell one step a window to L = 108, dithered between 108 and 109, and `locked` rose at 45.98 ns and held to the stop at 52.23 ns | 1 | `loop` by `signoff sim` at tt, and the same figures in the clean-clone run of `.ci/run` | transistors |
| Static error at tt, slave output less a quarter period | +1.56 ps | ±4 ps | same run, held window | transistors |
| Analog power at tt, 3.2 GHz | 1.28 mW | 2 mW | same run, held window | transistors |
| Narrowest low pulse of the line at tt | 151.4 ps of 156.25 ps | one line edge and one slave edge in every input cycle | same run, 161 cycles checked | transistors |
| Closed loop at ss_hot, locked and held | 1: preset L = 29 at C = 0 (line 2.7 ps long), `locked` rose at 26.32 ns | 1 | `loop` by `signoff sim` at ss_hot, and the same figures in the clean-clone run of `.ci/run` | transistors |
| Static error at ss_hot | +4.91 ps, outside the limit | ±4 ps | same run | transistors |
| Closed loop at ff_cold | 0: the time step collapsed at 11.85 ns with a maximum step of 1.5 ps, and the run again at 1 ps stopped at its 40 ns limit with the line 1.0 ps long, before lock | 1 | `loop` in the clean-clone run of `.ci/run` | transistors |
| Segment Tmin, unit, step at tt | 49.8, 11.51, 8.64 ps; U 44 | Tmin ≤ 70 ps | `loop` table runs, tt | schematic |
| Segment Tmin, unit, step at ss_hot | 65.8, 16.98, 11.29 ps; U 38 | Tmin ≤ 70 ps | `loop` table runs, ss_hot | schematic |
| Segment Tmin, unit, step at ff_cold | 39.7, 7.94, 6.96 ps; U 46 | Tmin ≤ 70 ps | `loop` table runs, ff_cold | schematic |
| Segment, falling less rising edge | within 3.7 ps at code 0, C = 5 tap 3 with eight loads, and the top code, every corner | 4 ps | `benches/segment_edges.sp` by hand | schematic |
| Detector offset | +0.02 ps (tt), +0.25 ps (ss_hot), +0.33 ps (ff_cold), no hysteresis | | `benches/detector.sp` by hand, both inputs through like buffers | schematic |
| Divider | 800 MHz at 3.2 GHz and 400 MHz at 1.6 GHz, duty 50.2 to 51.1%, every corner | | `benches/divider.sp` by hand | schematic |
| Logic, behavioural plant: lock from the 316.7 ps preset at T = 312.5 ps | locked after 35 `ck_div` cycles, held 16 windows | | `tests/logic`, case `preset` | behavioural |
| Loop with a behavioural line and transistor buffer, detector and divider | locked at 101.7 ns and held | | step 2 of the loop, doc/design_notes.rst | behavioural line |
| Tests | 87 passed, 0 failed (measurements, 38 logic cases, d_cosim smoke deck) | | `make test` | Tcl, Icarus, ngspice |

## Tools

The project needs these tools on the PATH: `signoff`, the sign-off command of this workplace (`signoff help`); ngspice 45 with XSPICE `d_cosim` and Icarus Verilog 13 (`ivlng`); xschem 3.4; Tcl 8.6 with tcltest; and the ASAP7 kit under `$PDK_ROOT/asap7`. `signoff run signoff/kiel_strobe.toml` is the project's sign-off, and its last line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. The lock-transient plot is drawn with Python and matplotlib (`pip install matplotlib`).

## Commands

Build everything (xschem netlists and the RTL) and run the closed loop on transistors at the typical corner:

    make loop

Run the tests (measurement procedures, logic benches in Icarus and the d_cosim smoke deck):

    make test

`make signoff` runs the whole sign-off at every corner, as CI does (`.ci/run`). `make plots` redraws the lock transient from the last `make loop`.

## Typical segment

One segment was measured at tt, 0.70 V, 25 °C by `benches/segment.sp` (schematic, one segment between input stages, 1 fF wires, rising edges at half supply), with its edges balanced and local wire on every inner net. These figures replace the starting values of the delay plan.

| Figure, per segment | tt |
|---|---|
| Tmin (all codes 0), rising edges | 49.3 ps |
| Tmin, falling edges | 47.0 ps |
| Unit (c0), and per unit in the 2, 4 and 8 unit cells | 12.10 ps; 11.33, 11.42, 10.90 ps |
| Step (s1 less s0), and mean of the seven steps | 8.49 ps; 8.11 ps |
| Fine step (the first load) | 0.503 ps |
| Sixteen loads | 8.31 ps (−0.33 fine steps against s1, +0.41 against the mean step) |
| Half load | 0.242 ps |
| Tmin + 15 units | 216.9 ps |
| Tmax (all codes at the top), rising and falling | 281.9 ps, 284.6 ps |
| U, half fine steps in one unit | 46 |

The same bench, run by hand at ss_hot and ff_cold with the corner's model, supply, temperature and cfac, gave a Tmin of 65.1 and 39.3 ps, a unit of 17.53 and 8.60 ps, a step of 11.16 and 6.75 ps and a Tmax of 409.1 and 202.7 ps. Sixteen loads came to 14.17 and 5.37 ps, 4.3 fine steps over a step at ss_hot and 3.3 under at ff_cold, against ±0.5 in the plan. At ss_hot Tmin and one unit leave no coarse code below the 3.2 GHz lock point, and at ff_cold Tmin + 15 units is 152.5 ps against the 157 ps that the ramp needs at 1.6 GHz. Those corners are not worked yet (signoff/pending). A segment has 177 transistors, and the analog top about 1,330.

## CPU time

The loop bench runs its table runs and then the closed loop, one ngspice thread each, with a maximum step of 1.5 ps. The closed loop stops one window after `locked` rises, so its length follows the lock. The CPU times below are those printed by the bench (`table_cpu_s`, `loop_cpu_s`) in a clean-clone run of `.ci/run` on this 8-core machine, with the three corners running at once. The same tt run by `signoff sim`, with less else running, took 63 s and 1,484 s (25.8 minutes).

| Corner | Tables | Loop | Simulated | Total |
|---|---|---|---|---|
| tt | 82 s | 1,604 s, 30.7 s a simulated ns | 52.2 ns, stopped one window after lock | 1,687 s (28.1 min) |
| ss_hot | 84 s | 987 s, 30.3 s a simulated ns | 32.6 ns, stopped one window after lock | 1,072 s (17.9 min) |
| ff_cold | 73 s | 2,176 s: the first attempt collapsed at 11.85 ns at 1.5 ps, and the run again at 1 ps stopped at its 40 ns limit | 40 ns without lock | 2,249 s (37.5 min) |

The tt corner misses the 25 minutes a corner that the loop was given, and ff_cold misses the plan's 30 (signoff/pending, `loop_cpu`). CI runs the three corners in parallel, so its wall time is that of the slowest corner plus about two minutes of build and tests: 37 minutes 51 seconds for the clean-clone run above. A second clean-clone run, of the revision that adds only the CPU figure of the attempt that ran through, took 35 minutes 4 seconds, with 1,522 s at tt, 967 s at ss_hot and 2,081 s at ff_cold, and the same lock figures.

## Layout

| Folder | Contents |
|---|---|
| analog/cells | xschem leaf cells, one block a file |
| analog/spice | hand-written SPICE above them: segment, master line, slave path, detector, divider, analog top |
| analog/symbols | device and capacitor symbols for the ASAP7 devices |
| rtl | `ks_ctrl`, the control logic |
| benches | ngspice decks, the Tcl command bench `loop` and its measurement procedures, the d_cosim wrapper |
| flow | `netlist.tcl`, which netlists every leaf cell with xschem |
| signoff | the configuration, the locked limits and the pending list |
| doc | design review, design notes, plots and their generators |
| tests | tcltest cases of the measurements, Icarus logic benches |
