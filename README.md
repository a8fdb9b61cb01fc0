# kiel-strobe

kiel-strobe is a quarter-cycle strobe DLL for the PHY of a wide stacked-memory interface, on the ASAP7 predictive FinFET kit at 0.7 V. It takes the controller's forwarded clock at 1.6 to 3.2 GHz and returns a copy into a 40 fF strobe tree, delayed by a quarter period (156 to 78 ps) plus the insertion delay of its input buffer, output buffer and tree, to centre the strobe in the data eye. A master line of four identical segments is locked to one period by a bang-bang loop, and a fifth segment, the slave, takes the master's code. Each segment is a binary delay chain of three levels: a coarse chain of fifteen like units tapped after C units through two levels of 4:1 selects, seven steps entered through tri-state inverters, and sixteen NMOS-switched gate loads plus a half-size one. The logic calibrates the coarse/step carry (U, half fine steps in one unit) from reset and refines it after lock, so the code L = C·U + x that the loop moves is linear.

```
 ck_in ─50Ω─[ks_inbuf]─ck_buf─┬─[ks_branch]─ck_master─► [segment 1]─► [segment 2]─► [segment 3]─► [segment 4]─┐ ck_line
                              │            ─ck_data───► data ┌────────────────────────┐  clock ◄─────────────────┘
                              │                              │ ks_sa, ks_srlatch,     │
                              │                              │ ks_retime (falling)    │──► pd_late
                              │                              └────────────────────────┘
                              │            ─ck_slave──► [ks_latchen + 29 × ks_codelatch] ─► [slave segment] ─► [ks_outbuf] ─► strobe (40 fF)
                              │                                  ▲ code
                              └─► [ks_tspc ÷2 ─ ks_tspc ÷2] ── ck_div ──► [ks_ctrl, SystemVerilog] ── coarse, step, fine, half ─► [29 × ks_codedrv] ─► segments 1 to 4
```

The input buffer is `ks_inbuf` with the three like branch drivers of `ks_branch`, drawn above as two boxes: `ck_buf` is the net between them, which also clocks the divider, and the branch outputs `ck_master`, `ck_data` and `ck_slave` are the input buffer's outputs to segment 1, the detector's data input and the slave. Bench `supply` gives the strobe's whole delay from `ck_in` at 3.2 GHz, insertion delay included (Slave path under supply ripple, below).

## Results

Every figure names the run that made it and says whether it comes from transistors (the closed loop, the whole analog top in bench `loop`), the schematic (one block simulated alone, with estimated wire loads) or the model (the phase-domain model in model/, on tables measured on the schematic). Unless a line says otherwise, the figures are those of CI run G, the clean-clone `.ci/run` of revision 445980f with an empty HOME, cloned beside the shared lock so that `signoff` compared it, which ended SIGNOFF OPEN with every failed item on the pending list, the lock compared and the three faults caught. The committed tables in model/tables were written by bench `line` under `signoff sim` at 7909204, and bench `line` of run G found them 0.000 ps from its own table run at every corner and pulse. doc/datasheet.rst gives every row with its margin, written from run G's folders by doc/datasheet_rows.py. The open items are listed in signoff/pending, which CI prints.

![Lock transient at tt](doc/img/lock_transient_tt.png)
![Lock transient at ss_hot](doc/img/lock_transient_ss_hot.png)
![Lock transient at ff_cold](doc/img/lock_transient_ff_cold.png)

The lock transients above are those of the loops below, drawn by `doc/plots/lock_transient.py` from the `cycles.csv` of bench `loop` in run G's folders: code L and line less period for every input cycle, shaded while `locked` is high. tt and ss_hot are on transistors; ff_cold is the settling run of the two-run form, with the line and divider behavioural. The tuning curves below are the committed segment tables of the 156.25 ps low pulse at the three corners (schematic), raw and with the U that the table's own search gives, drawn by `doc/plots/tuning_curves.py`.

![Segment tuning curves](doc/img/tuning_curves.png)

### Closed loop (bench `loop`)

The loop starts from a preset that the model's step run picks for a line 4 ps longer than the 312.5 ps period. The controller is booted into tracking before the first `ck_div` edge, so the run starts where a relock after a 4 ps period step enters tracking, and it stops one window after `locked` rises. The logic's code reaches the analog top's ports at the deadline of flow/ks_ctrl.sdc, 307.09 ps after the `ck_div` edge, and enters the master through its code drivers. The cosim wrapper delays it by that deadline less the bridges' 9.5 ps, and the bench fails if a code change on its monitor lies more than 5 ps from the deadline. The reference run of the two-run form is held to the same deadline. It fails if any input cycle lacks its line edge or its slave edge, and if any cycle of the slave branch, from one rising edge to the next, lacks exactly one rising and one falling edge at the slave output or at the strobe. At wire 1 it takes the committed segment table of the 156.25 ps pulse, as bench `model` does, which bench `line` holds to its own run; at another wire load it measures coarse rows 0 to 5 with steps 0 and 1, which hold the 3.2 GHz lock code and the rows of U at every corner. At a corner other than tt whose full loop would run past 50 ns by the model, it takes the specification's two-run form: a settling run with the line and divider behavioural (Icarus, from the corner's table, fitted at the corner) and the input buffer, branches and detector on transistors, then ten reference cycles of `ck_div` on transistors alone from the settling run's lock code. The transistor runs take a maximum step of 1.5 ps, and 1 ps at ff_cold, where a step of 1.5 ps collapses at the sampler's clock edge (doc/design_notes.rst).

Both static errors are the delay from an edge of the slave branch's output `ck_slave`, the input buffer's output to the slave, to the same edge of the slave segment's output less a quarter period, untrimmed, averaged over the whole branch cycles between the rise of `locked` and the stop. The slave branch driver's delay is therefore insertion delay and not static error, as are the output buffer's and the strobe tree's. The duty cycle is taken at the strobe pin, behind the output buffer and the 40 fF tree, as the high time over the time to the next rising edge, over the same cycles. The row takes the worst cycle, the one farthest from 50 %, and the bench prints the range and the mean beside it.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Form of the run | full loop, transistors | full loop, transistors | two-run form | |
| Preset, line by the table | L 135, U 46, 316.46 ps | L 60, U 45, 316.46 ps | L 206, U 43, 316.66 ps | |
| Code at the ports after the `ck_div` edge | 308.3 ps, 9 changes | 308.7 ps, 8 changes | 307.7 to 308.7 ps, 2 changes in the reference run | within 5 ps of 307.09 ps |
| `locked` held | 1: from 39.10 ns to the stop at 45.35 ns | 1: from 34.12 ns to the stop at 40.37 ns | 1: the settling run locked at 53.14 ns and held L 201 and 202; the reference run from L 201 moved to L 200 and back, with eleven `ck_div` edges for 41 input edges | 1 |
| Lock time from the start of tracking; by the model | 38.76 ns; 33.75 ns | 33.76 ns; 28.75 ns | 52.82 ns in the settling run; 56.25 ns | |
| Relock agreement with the model | 12.9 % | 14.8 % | 6.5 % (settling run) | 20 % |
| Static error of the rising edge | −0.336 ps | −0.260 ps | +0.045 ps (reference run) | ±4 ps |
| Static error of the falling edge | +1.393 ps | +1.038 ps | +1.883 ps (reference run) | ±4 ps |
| Strobe duty cycle, worst cycle (range, mean) | 50.76 % (50.61 to 50.76 %, 50.69 %) | 50.54 % (50.41 to 50.54 %, 50.49 %) | 50.73 % (50.66 to 50.73 %, 50.71 %, reference run) | 48 to 52 % |
| Narrowest strobe high and low pulse over the run, read from the waves | 157.91, 153.60 ps | 157.16, 154.34 ps | 158.09, 153.88 ps (reference run) | |
| Analog power at 3.2 GHz | 1.213 mW | 1.084 mW | 1.523 mW (reference run) | 2 mW (tt) |
| Input cycles checked, narrowest low pulse of the line | 139, 148.94 ps | 123, 149.34 ps | 36 in the reference run | one line and one slave edge a cycle |
| Cycles of the static figures | 19 | 19 | 9 (reference run, L 201) | |
| CPU | 1,625 s | 1,401 s | 820 s: settling runs 136 s, reference run 674 s | |

At ff_cold the lock time and the agreement come from the settling run, and `locked`, the static errors, the duty cycle and the power from the reference run. The settling run is not booted, so its time is compared with the model's time from the first `ck_div` edge. Its line is the behavioural plant that the model writes from the corner's table, so the agreement compares the model with a loop whose line is the model's own table and whose input buffer, branches and detector are on transistors. It tests the loop's decisions and the timing of the detector and the bridges, not the transistor line.

The reference run starts at the settling run's lock code, which is the code of the held window whose mean line error lies nearest zero (L 201, beside L 202). Its static figures and power are taken over the cycles whose code lies within the codes that the settling run held, from the fourth input cycle after the first `ck_div` edge until the code leaves them. On transistors the line at L 201 is 0.97 ps longer than the period, so the loop moved down to L 200 at 4.38 ns and back to L 201 later, and only the nine cycles at L 201 before the move count (doc/design_notes.rst, Reference run from the settling run's lock code).

At tt the transistor line at the preset is 4.95 ps longer than the period, against 3.96 ps by the table, so the loop steps five codes down to its dither between L 130 and 131 where the model steps four, and `locked` rises one dither period later than the model's relock (doc/design_notes.rst, Code deadline of the master).

### Model (bench `model`)

The phase-domain model (model/, doc/model.rst) runs on the committed segment tables of the 156.25 and 312.5 ps low pulses and on the device noise and supply sensitivity that the same bench measures at the corner (schematic). A rate below 2.4 GHz takes the 312.5 ps table. Random jitter is an estimate from simulated sensitivities and device noise, as ngspice's devices are silent in transient.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Lock from reset, worst over 1.6 to 3.2 GHz, start phases and a detector offset of ±6 ps on the line | 292 cycles (1.6 GHz) | 268 cycles (1.8 GHz) | 340 cycles (1.6 GHz) | 384 (stretch 256) |
| Relock after standby with eight fine steps of drift | 148 cycles | 148 cycles | 148 cycles | 160 |
| Dither on the strobe, peak to peak | 0.767 ps | 1.136 ps | 0.449 ps | 2 ps (stretch) |
| Random jitter, 10 kHz to 1.6 GHz, an estimate | 0.230 ps | 0.328 ps | 0.188 ps | 1 ps rms |
| U after refinement under 20 mV of 100 MHz ripple, against its quiet value | 1.5 fine steps (open) | 0.5 fine steps | 0.5 fine steps | 1 fine step |
| Lock under that ripple, worst (reported) | 468 cycles | 452 cycles | 556 cycles | |
| Relock under that ripple, worst (reported) | 340 cycles | 276 cycles | 324 cycles | |
| Relock after a 4 ps period step at 3.2 GHz, noise off, from the first `ck_div` edge and from the start of tracking | 43.75 and 33.75 ns | 37.50 and 28.75 ns | 56.25 and 43.75 ns | |
| CPU | 443 s | 360 s | 527 s | |

At tt the ripple row is set at 1.6 GHz, where the ripple moves the lock code from x 6 to x 0 of C 9: refinement then takes the lower pair of carries and reads U 47 against 44 quiet, a different carry rather than a corrupted reading (signoff/pending, `cal_ripple_error`). At ff_cold, 1.6 GHz, a detector offset of +6 ps and the ripple at 90°, every case relocks, the worst in 324 cycles, but on tables up to 0.18 ps away `lock_lost` rose after refinement moved U, so that margin rests on hundredths of a picosecond in the table (doc/design_notes.rst, Refinement pair across two step carries).

![Strobe phase noise by source at tt, an estimate](doc/img/phase_noise_tt.png)

The phase noise above is the model's estimate at tt from simulated sensitivities and device noise, by block and by thermal and flicker noise, drawn by `doc/plots/phase_noise.py` from the folder of bench `model` at tt in run G (doc/model.rst, Noise estimate). The loop's code wander has no spectrum in the model and is not drawn.

### Segment (bench `line`, schematic)

One segment, driven by a like segment at code 0 and loaded by the next segment's input stage with what that stage carries inside a segment, gives the parts table, and the carries run on a chain of four, each output with the latch window's dummy gate as in the master. Every slot of a run carries a 312.5 ps low pulse after at least 312.5 ps of high time and then a 156.25 ps low pulse after 156.25 ps of high time, so each pulse sees the half periods of its own rate (1.6 and 3.2 GHz). The bench writes a table at each pulse, compares it with the committed one, measures the carries of both curves in the same runs, and prints each pulse's figures (names ending in `_156` and `_312`) and, under the row names, the worse of the two. The headroom belongs to the 3.2 GHz lock point and takes the 156.25 ps table alone. The calibrated curve uses the U that the controller's own search (the model's mirror of the RTL, tied to it by the conformance cases) finds at every coarse pair that calibration can use, with every carry and its neighbours measured. Table runs use a charge tolerance of 1e-16 C, and so do the carry runs except at tt, where they take the default (doc/design_notes.rst, Run time of bench line). Figures as 156.25 ps / 312.5 ps, the row's figure in bold.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Tmin | 42.57 / **42.76** ps | 56.83 / **57.07** ps | 33.76 / **33.85** ps | ≤ 70 ps |
| Tmax | **299.39** / 300.43 ps | **404.69** / 406.31 ps | **231.44** / 232.17 ps | ≥ 172 ps |
| Calibrated curve, smallest step | −0.210 / **−0.421** ps | −0.530 / **−1.502** ps | −0.290 / **−0.847** ps | ≥ 0 (open) |
| Calibrated curve, largest step | **2.640** / 2.255 fine steps | 2.158 / **2.601** fine steps | **2.296** / 2.265 fine steps | ≤ 2 (open) |
| U found by the search, over every coarse pair | 42 to 46 / 42 to 46 | 44 to 48 / 43 to 49 | 41 to 45 / 40 to 46 | |
| Rising less falling edge, largest over every code of the curves | 2.846 / **3.675** ps (C 15 x 159) | **5.378** / 5.043 ps (C 15 x 63) | 2.042 / **2.298** ps (C 6 x 31) | ≤ 4 ps (open) |
| 78.1 ps less Tmin and one unit (156.25 ps table) | **23.13** ps | **4.39** ps | **34.86** ps | ≥ 4 ps |
| Unit, step | 12.40, 8.84 ps | 16.88, 11.80 ps | 9.47, 6.94 ps | |
| Fine step | 0.539 / 0.584 ps | 0.745 / 0.827 ps | 0.446 / 0.475 ps | |
| Sixteen loads less a step | −0.41 / **+0.90** fine steps | +0.17 / **+1.95** fine steps | +0.44 / **+1.54** fine steps | −0.25 to 0 (open) |
| Measured carry less the table's sum of parts | 0.510 / 0.584 ps | 0.685 / 0.771 ps | 0.336 / 0.353 ps | |
| Mux offset m | −0.099 / **−0.100** fine steps | **−0.156** / −0.122 fine steps | −0.064 / **−0.088** fine steps | within a third |
| Tmin + 15 units | 228.54 / 228.82 ps | 310.07 / 310.35 ps | 175.87 / 175.93 ps | ≥ 157 ps at ff_cold |
| CPU: bench; table run, carry run | 1,262 s; 374 s, 886 s | 1,429 s | 1,877 s | |

The longer pulse leaves the fine loads charged further, so sixteen loads exceed a step by 0.9 to 1.9 fine steps at 1.6 GHz, and the calibrated curve folds by up to 1.5 ps at ss_hot there. The units and steps of the two tables agree within 0.01 ps.

The edge skew is taken at every code that the calibrated curve of any U found by the search passes, at both pulses. A measured code gives its own rising and falling delays, and any other code the table's sum of parts for each edge, moved by the measured codes at the same coarse code as the curve is. The bench prints the worst code with its pulse and source. At every corner the worst code has fifteen loads and the half load switched in, with the falling edge the slower, and at ss_hot it misses the row by 1.4 ps (signoff/pending, `segment_edge_skew`).

### Slave path under supply ripple (bench `supply`, schematic)

The input buffer, the branches with their loads, the master's first segment (which times the latch window), the slave path and the 40 fF strobe tree, all on one supply carrying 20 mV peak to peak of 100 MHz, at 3.2 GHz with the slave code held at the corner's lock code from the 156.25 ps table in model/tables. The strobe's delay from the ideal source is taken for every cycle over one ripple period (31 cycles); a cycle without exactly one strobe edge fails the bench. The quiet floor is recorded by `make supply-floor` in doc/supply_floor.csv.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Strobe jitter, peak to peak | 3.504 ps | **4.229** ps | 2.411 ps | 8 ps |
| Mean delay, ck_in to strobe | 129.44 ps | 148.31 ps | 118.30 ps | |
| Narrowest strobe high and low | 157.91, 153.70 ps | 157.27, 154.30 ps | 157.87, 153.49 ps | |
| Lock code | L 131 | L 57 | L 201 | |
| CPU | 203 s | 179 s | 208 s | |
| Quiet floor, peak to peak (`make supply-floor` at 3d58416, doc/supply_floor.csv) | 0.194 ps | 0.268 ps | 0.145 ps | |

The path's sensitivity at ss_hot is about 0.94 times the relative supply change (0.200 ps a mV on 148.3 ps at 0.7 V), within the plan's estimate of 5.5 to 8.3 ps there (R23), so no path was shortened.

### Slave against master (bench `mismatch`, schematic)

The bench has two parts at every corner. Its random part is a segment bench, in which the four master segments and the slave segment run side by side, each driven by a branch driver of the input buffer through 1 fF and loaded as in the analog top. A master segment's output carries 1 fF, the next segment's input stage with its loads and the latch window's gate or its dummy, and the slave's output carries the output buffer into the 40 fF strobe tree. The code comes from ideal sources. For each of 8 fixed seeds (101 to 108) every device's threshold is drawn with `delvtrand` at 20 mV over the root of its nfin, so the five segments of a seed are five independent draws. The sigma of one segment is pooled over the 40 draws, each position about its own mean, and the slave less the mean of four master segments has the root of 1.25 times that sigma.

Its mean part is a nominal run without mismatch of the real slave path (code latches held open, window cell, segment and output buffer) against the master line with its code drivers, with the input buffer, divider and branches of the analog top and the detector's wires and input stages. It compares the slave segment, from `ck_slave` to its output, with a quarter of the line, from `ck_master` to `ck_line`. Both parts run code 0, the 3.2 and 2.46 GHz lock codes of the corner's table and the top code, and each setting sends one low pulse of 156.25 ps once the code has settled with the line high. A setting without exactly one falling and one rising edge at every node that it measures fails the bench. The figure of an edge and setting is the size of its nominal offset plus 3 sigma, and `slave_3sigma_ps` is the worst of them.

Offsets are slave less mean master segment, in ps.

| Setting, edge | tt: offset, 3 sigma, figure | ss_hot: offset, 3 sigma, figure | ff_cold: offset, 3 sigma, figure |
|---|---|---|---|
| Code 0, rising | −0.150, 1.175, 1.324 | −0.127, 1.752, 1.880 | +0.102, 0.887, 0.989 |
| Code 0, falling | −0.180, 1.205, 1.385 | −0.113, 1.772, 1.885 | −0.190, 0.862, 1.052 |
| 3.2 GHz lock code, rising | −0.581, 2.109, 2.690 | −0.512, 2.695, 3.207 | −0.385, 2.154, 2.539 |
| 3.2 GHz lock code, falling | −0.131, 2.032, 2.163 | −0.058, 2.500, 2.558 | −0.231, 1.601, 1.832 |
| 2.46 GHz lock code, rising | −0.147, 2.457, 2.605 | −0.623, 3.824, 4.447 | −0.061, 1.972, 2.033 |
| 2.46 GHz lock code, falling | −0.336, 1.962, 2.299 | −0.697, 3.108, 3.804 | −0.271, 1.708, 1.979 |
| Top code (C 15 tap 7, 16 loads, half), rising | −0.409, 2.974, 3.384 | −0.626, 4.272, 4.898 | −0.330, 2.106, 2.435 |
| Top code, falling | −0.697, 3.742, **4.439** | −0.507, 5.212, **5.719** | −0.681, 2.663, **3.344** |
| CPU | 408 s | 452 s | 422 s |

The lock codes are C 2 tap 1 with three loads and the half load and C 4 tap 1 with one load at tt, C 1 tap 0 with six loads and C 2 tap 0 with fifteen at ss_hot, and C 4 tap 0 with fourteen loads and the half load and C 7 tap 0 with three loads and the half load at ff_cold. `slave_3sigma_ps` is 4.439 ps at tt, 5.719 ps at ss_hot and 3.344 ps at ff_cold, each at the top code's falling edge, against 6 ps. Forty draws leave a standard error of about 11 % on sigma. `make mismatch-seeds` runs the bench at ss_hot over 40 seeds (200 draws, seeds 101 to 140) outside CI and records its figures in doc/mismatch_seeds.csv. Its run at 5b22ea6, whose slave path and master are those of run G, gave one segment's sigma of 1.869 ps at the top code's rising edge and 1.756 ps at its falling edge, and `slave_3sigma_ps` of 6.896 ps (top code, rising, with a nominal offset of −0.626 ps), over the 6 ps of the specification (signoff/pending, `mismatch_seeds`). The five blocks of eight seeds in that run gave 1.274 to 2.566 ps for the rising edge, and seeds 101 to 108 of CI gave the lowest. First stages of nfin 6 in units and steps, estimated on the same 40 seeds and not taken, give 6.018 ps and an edge skew of 8 ps at ss_hot (doc/design_notes.rst, Slave mismatch at ss_hot).

### Strobe integrity (bench `glitch`, schematic)

The slave path with its code latch, the window cell, the divider and the master's first segment (which times the window), at 3.2 GHz (41 input cycles) and 1.6 GHz (8 cycles) at every corner. The code nets change as the logic drives them: fine, step and coarse carries up and down, the coarse carry from 7 to 8 and back at 1.6 GHz, a 1.89 to 3.2 GHz change with `latch_open` high and the latches' power-up state drawn from fixed seeds, code arrivals across the whole `ck_div` cycle, `slave_hold` high while the master's code moves by 8 and 16 codes (refinement), and master carries with edges in flight. Every strobe pulse is counted, and each strobe edge must lie between the steady delays of the old and new code, within 0.5 ps. A code that arrives later in the cycle than the logic allows is counted apart.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Bad strobe edges, lost or extra pulses | 1 (open) | 1 (open) | 1 (open) | 0 |
| Stray or missing latch windows | 0 | 0 | 0 | |
| Code arrivals after the `ck_div` edge that stay clean | 30.0 to 1002.6 ps | 30.0 to 994.9 ps | 30.0 to 986.5 ps | |
| Bad edges from arrivals later than the logic allows (counted apart) | 1 | 1 | 1 | |
| CPU: bench; fast run, slow run | 309 s; 222 s, 82 s | 304 s; 213 s, 84 s | 334 s; 235 s, 94 s | |

Each bad edge is the first falling edge through a coarse mux input newly selected by a carry, 0.5 to 1.1 ps past the new code's steady delay (doc/design_notes.rst, First edge through a newly selected coarse input; signoff/pending, `strobe_integrity`). With `slave_hold` high the strobe stayed within 0.5 ps through both of refinement's excursions, and with `latch_open` high the slave took the new rate's code in the next input cycle, at every corner.

### Wire loads doubled

The ASAP7 kit here carries no analog layout, so doc/wire_margins.rst stands in for it: every bench at every corner run again with every wire load doubled (`make wire-margins`, `wire=2`), each row's figure and margin at wire 1 and 2 side by side, with the causes of the rows that fail at wire 2. The report was made at a62b737, before the code drivers, the segment bench of bench `mismatch` and the falling-edge rows, and has not been run again since.

It compares the clean-clone run of a62b737 with the sign-off of f6b0214 at `wire=2`, where benches `supply`, `glitch` and `mismatch` measure their own table. The transistor loops lock at every corner with the static error within −1.40 to −0.08 ps, analog power rises to 1.40 mW at tt, supply jitter stays within 6.01 ps and the slave's mismatch within 4.77 ps at 3 sigma. At ss_hot the segment's headroom falls to −5.69 ps and its edge skew rises to 6.63 ps, the slave latch window at 3.2 GHz shrinks from 50 to about 10 ps so that the slave misses carries (29 bad strobe edges), and the model bench's noise estimate stops; the loop takes two windows more than the model at tt and ss_hot (agreement 22.9 and 29.6 %). None of these is mended yet (signoff/pending, `wire2_margins`).

### Logic

`ks_ctrl` (rtl/, doc/control.rst with the register table) calibrates from reset, refines U after lock with the slave held, tracks, and re-searches after standby; `reacquire` arms the next standby exit for full acquisition and is cleared there. The logic bench (`benches/logic.tcl`, a `signoff` command bench) closes its loops around plant tables written by the model from the committed tables, with the slave code taken only through `latch_open` and `slave_hold`: 29 cases, 291 checks, 0 failures in run G, with a reset test that fails on any unknown output and a conformance case in which the RTL and the model take the same decisions. `make test` runs the measurement tests, the model's unit tests, the logic bench's self-test, the Icarus cases and the d_cosim smoke deck: 624 passed, 0 failed in run G.

### Logic flow (bench `flow`)

`flow/logic.tcl` runs `ks_ctrl` through the kit's stock OpenROAD flow (asap7 platform, one thread) with flow/config.mk and the SDC flow/ks_ctrl.sdc, then times the routed design in OpenSTA with one corner's Liberty loaded at a time. `ck_div` is constrained at 1,150 ps, 100 ps under its 1,250 ps at 3.2 GHz for the divider's duty-cycle error and jitter, with a 5% derate early and late. The code bits must be at the ports 307.09 ps after the `ck_div` edge, because a decision reads the sample of the input edge that leaves `ck_master` 557.09 ps after that edge at ss_hot and 3.2 GHz, and a coarse carry must reach the master's code drivers 250 ps before it (doc/design_notes.rst, Code deadline of the master). Each code port is loaded with the 2.07 fF of its code driver and slave latch. `latch_open` and `slave_hold` must be at the ports within two input cycles (625 ps), so they are settled before the slave latch opens in the fourth, marked input cycle. `pd_late`, `standby` and `rst_n` enter synchronisers and are bounded to one period with no hold check. Placement pads every cell by one site on each side, and global routing leaves half the tracks of M2 and M3 free (doc/design_notes.rst, Run time of bench flow). The flow's own `make lvs` fails as installed and is not used.

| Figure | Slow corner | Fast corner | Limit |
|---|---|---|---|
| Setup slack | 23.3 ps | 161.8 ps | ≥ 0 |
| Hold slack | 62.7 ps | 28.6 ps | ≥ 0 |
| Detailed-route violations | 0 | | 0 |
| Logic power at 800 MHz, typical corner (reported) | 1.396 mW | | |
| Cells | 4,362 | | |

The worst setup path at the slow corner is a code port (`coarse[3]`). The latest code arrival at the slow corner, 283.8 ps after `ck_div` against the 307.09 ps allowed, and 145.2 ps at the fast corner, come from `signoff sim` of bench `flow` at 94da049, whose flow and SDC are those of run G and which gave run G's slacks. The power takes an activity of 0.1 on every input and 0.5 on `pd_late`, not yet the logic bench's (signoff/pending, `logic_power_activity`). OpenROAD's `check_drc`, run apart on the same routed design, lists 50 violations that the router does not count (signoff/pending, `flow_check_drc`).

### Crossings

`make crossings` runs the hand deck of every block (benches/*.sp) once, outside CI, at the three sign-off corners and at the crossings that the specification's ranges allow: slow and cold, fast and hot at low supply, and slow devices with light passives and fast devices with heavy ones. `flow/crossings.tcl` writes doc/crossings.rst with each block's figures and the condition it is held to. The run at 7e5a941 found the segment's edge skew at the top code 5.4 ps when slow and cold against 4 ps, the input buffer's rising branch spread 0.22 to 0.24 ps against 0.2 ps at three cases, and two decks that stop: the segment's at ss_hot and the detector's falling ramp when slow and cold. They are listed in signoff/pending (`corner_sweeps`) and none is mended yet.

### Faults

Each fault is a patch in tests/faults that `signoff` applies to a copy of the project, with the build it names; its first lines say that it is a deliberate test bug. A slip in a circuit is caught by `make cell-checks`, two short decks at tt outside the benches (benches/checks), because a fault aimed at a row reruns that row's bench at every corner. The `fine_step` check runs one segment with the table deck of bench `line` at four codes and holds the spans of sixteen loads, the half load and seven steps to model/tables/tt_156.csv within 0.1 ps; it then runs the model on the committed table and on one whose fine rows follow the measured step, and prints both. The `detector_sign` check runs the detector's front end with the line 3 ps late and 3 ps early and reads `pd_late`. In run G the three faults took 73 s together.

| Fault | Slip | Caught by | Figure under the fault (runs on copies at tt, run G) |
|---|---|---|---|
| `logic_sync_edge` | second `pd_late` synchroniser flop on the rising edge of `ck_div` | row `logic_bench` | 144 failed checks |
| `fine_load_old_sizing` | the sixteen fine loads keep an earlier gate sizing (rvt nfin 7, lvt nfin 1 against nfin 5 and 2) | `make cell-check-fine-step` | sixteen loads 9.510 ps against 8.619 ps; in the model, dither at 2.8 GHz 0.322 against 0.286 ps and the 4 ps step relock 38.75 against 43.75 ns |
| `detector_inputs_swapped` | the sampler's input pair swapped in `ks_sa` | `make cell-check-detector-sign` | `pd_late` 0 with the line 3 ps late |
| layout | no layout is drawn on this kit | | pending (`fault_layout`) |

The retiming flop clocked on the wrong edge is not caught by either check, since a sign check at a fixed offset does not see the half cycle of latency (signoff/pending, `retime_edge_fault`).

### Integration set

doc/datasheet.rst gathers the pins, registers, operating conditions and every row's figure and margin. doc/modes.rst gives each mode with its entry and exit conditions, status and register writes. doc/startup.rst (`make startup`, from the model on the committed tables) gives lock from reset and relock at every rate and corner and the sequence that a PHY follows from power-up. The model installs from model/ with the committed tables as package data (`pip install ./model`), and `ks-model rate --corner tt --rate 2.4e9` prints lock, relock and dither for a rate; random jitter needs the noise files that bench `model` writes, and the command says so rather than print it.

## CPU time

One ngspice thread a run, with `signoff run` running up to eight benches and corners at once on this machine's eight cores. CI run G, the clean-clone `.ci/run` of 445980f with an empty HOME under `/usr/bin/time`, took **40 min 29 s** of wall time and **13,950 s of CPU (232.5 CPU-minutes**: 13,846 s user, 104 s system). The budget is 200 CPU-minutes and 45 minutes on eight cores: run G meets the wall time and misses the CPU by 32.5 minutes (signoff/pending, `ci_cpu`). At that CPU a 2-core machine needs at least 116 minutes, with the flow's 18 single-threaded minutes and the build to fit beside the benches, against the 120 that CI may take. CI run F, of 053268e with the same benches and figures, took 42 min 4 s and 244.3 CPU-minutes.

| Bench | tt | ss_hot | ff_cold | All corners | Plan a corner |
|---|---|---|---|---|---|
| `line` | 1,262 s | 1,429 s | 1,877 s | 4,568 s | 600 s |
| `loop` | 1,625 s | 1,401 s | 820 s | 3,846 s | 1,320 s |
| `mismatch` | 408 s | 452 s | 422 s | 1,282 s | 480 s |
| `model` | 443 s | 360 s | 527 s | 1,330 s | 480 s |
| `glitch` | 309 s | 304 s | 334 s | 947 s | 240 s |
| `supply` | 203 s | 179 s | 208 s | 590 s | 300 s |
| `flow`, `logic`, faults, `make all` and `make test` | | | | 1,387 s | flow 1,080 s, logic 120 s and faults 300 s, once |

Each bench's figure is the CPU of its ngspice and model children, as it prints it (`cpu_s`); the last row is the rest of the run's CPU. The plan's budgets (the architecture's Budgets section) add up to about 195 CPU-minutes with the build and tests. `line` (2,768 s over its budget), `glitch` (227 s), `loop` at tt and ss_hot (305 and 81 s) and `model` at ff_cold (47 s) are over it, so `line` alone holds more than the whole excess of 1,950 s over 200 CPU-minutes. The CPU of one deck moves by a tenth or more with the machine's load: the glitch bench took 947 s in run G and 1,222 s in run G, with the same decks and figures. What takes the time in each bench, and every change tried to cut it, is in doc/design_notes.rst (Run time of bench line, model, glitch, mismatch and flow; CPU time of the whole CI).

## Open items

signoff/pending lists every row that is not met yet, with its best figure, and every part of the specification that is not built yet; CI prints it before the sign-off. In short: the calibrated curve folds by up to 1.5 ps and has steps of up to 2.6 fine steps at its coarse carries, sixteen loads exceed a step at the 312.5 ps pulse, and the ripple row misses at tt, all of which wait for the radix per carry and the finer levels with a surplus over a step; the edge skew through a segment is 5.4 ps at ss_hot against 4 ps; bench `glitch` finds one late first edge through a newly selected coarse input at each corner; code arrivals between about 237 and 307 ps after `ck_div` leave the master's sampled edge up to 0.52 ps off its new code; bench `mismatch` over 40 seeds puts the slave's mismatch at 6.90 ps at ss_hot, over 6 ps, where the 8 seeds of CI give 5.72 ps; the whole CI and benches `line`, `loop`, `model` and `glitch` take more CPU than the plan gives them; the crossings find an edge skew over 4 ps when slow and cold and two hand decks that stop; the analog top has no standby input; and no layout is drawn on this kit, so the layout fault has nothing to act on.

## Tools

The project needs these tools on the PATH: `signoff`, the sign-off command of this workplace (`signoff help`); ngspice 45 with XSPICE `d_cosim` and Icarus Verilog 13 (`ivlng`); xschem 3.4; Tcl 8.6 with tcltest; Python 3 with NumPy and SciPy for the model; the ASAP7 kit under `$PDK_ROOT/asap7`; and OpenROAD-flow-scripts under `$FLOW_HOME` with `yosys` (read_slang built in) and `openroad` on the PATH, for bench `flow`. `signoff run signoff/kiel_strobe.toml` is the project's sign-off, and its last line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. The plots are drawn with matplotlib (`pip install matplotlib`).

## Commands

Build everything (xschem netlists and the RTL) and run the closed loop on transistors at the typical corner:

    make loop

Run the tests (the test command of CI):

    make test

`make signoff` runs the whole sign-off at every corner, as CI does (`.ci/run`). `make tables` rewrites model/tables (CORNER_156.csv and CORNER_312.csv, one a low pulse) from bench `line` at every corner, or with `TABLES_FROM=build/signoff/kiel_strobe TABLES_REVISION=REV` from the line folders of a whole sign-off run; bench `line` fails when its own tables differ from the committed ones by more than 0.1 ps. `make wire-margins WIRE1_REPORT=... WIRE1_REVISION=...` runs the whole sign-off again with every wire load doubled and writes doc/wire_margins.rst against the report of a normal run; `make supply-floor` records the supply bench's quiet floor in doc/supply_floor.csv, and `make mismatch-seeds` bench `mismatch` at ss_hot over 40 seeds in doc/mismatch_seeds.csv, about 30 CPU-minutes. `make flow` runs the logic's OpenROAD flow into build/flow, `make cell-checks` runs the short cell decks that catch the circuit faults (`make cell-check-fine-step` and `make cell-check-detector-sign` one each, as the faults run them), `make fine-wire` measures the weight of 0.15 fF of wire on one and on every fine load's gate node, with the surplus of the fine level over a step, at every corner and both pulses (doc/design_notes.rst, Wire weight of the fine loads), `make code-window` measures the master's code window at ss_hot that sets the code ports' deadline in flow/ks_ctrl.sdc (about 100 minutes of CPU for all four carries, two runs at once), `make crossings` writes doc/crossings.rst and `make startup` doc/startup.rst. `make plots` redraws the plots from the last `signoff sim` runs of `loop` and `model` and the tables. `python3 doc/datasheet_rows.py build/signoff/kiel_strobe REVISION doc/datasheet_rows.rst` writes the datasheet's two rows tables from the folders of a whole sign-off run. One bench at one corner: `signoff sim signoff/kiel_strobe.toml BENCH --corner CORNER`; the model alone: `cd model && python3 -m ks_model --help`.

## Layout

| Folder | Contents |
|---|---|
| analog/cells | xschem leaf cells, one block a file |
| analog/spice | hand-written SPICE above them: segment, master line, slave path, detector, divider, analog top |
| analog/symbols | device and capacitor symbols for the ASAP7 devices |
| rtl | `ks_ctrl`, the control logic |
| model | the phase-domain model (`ks_model`), its unit tests, and the measured segment tables |
| benches | ngspice decks, the Tcl command benches `line`, `model`/`loop`, `logic`, `supply`, `mismatch` and `glitch`, their measurement procedures in benches/lib, the cell checks in benches/checks, the d_cosim wrappers |
| flow | `netlist.tcl`, which netlists every leaf cell with xschem; the logic's OpenROAD flow (`logic.tcl`, config.mk, the SDC); the crossings sweep; the wire-load report's generator |
| signoff | the configuration, the locked limits and the pending list |
| doc | design review, design notes, control and model descriptions, plots and their generators |
| tests | tcltest cases of the measurements, Icarus logic cases, the fault patches in tests/faults, test inputs in tests/cases |
