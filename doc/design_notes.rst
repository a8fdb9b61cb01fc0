Design notes
============

Each entry records a design failure met while building kiel-strobe, with its cause and the fix. Figures name the run that made them.

Closing the loop
----------------

The loop was closed in three steps, each on more transistors than the last.

1. Logic with a behavioural plant in Icarus (``tests/logic``, case ``preset``). The line was a linear table of 40 ps Tmin, 12 ps unit, 8.5 ps step and 0.53 ps fine step, with pd_late valid 1 ns after a code change. From L = 147 (316.7 ps) with T = 312.5 ps, ``locked`` rose after 35 ``ck_div`` cycles and held for 16 windows, dithering between L = 143 and 144 (312.48 and 313.54 ps).
2. Transistor input buffer, detector and divider in ngspice, with the master line as a transport delay in Verilog inside the same Icarus run. That wrapper was later removed, as the settling run of bench ``loop`` took its place. From the same preset the line fell by one code (1.06 ps) every window and ``locked`` rose at 101.7 ns and held. The detector's path through the bridges added about 10 ps to the line, so the crossing came later than in step 1. The run of 110 ns took 3 minutes of CPU.
3. Every analog block on transistors (bench ``loop``). The first runs went through but did not lock: a 46 ns run ended first, and a 70 ns run at tt lost its line at a step carry (Rising and falling edges, below), then walked past the crossing on the sampler's offset (Sampler offset after the edge balance). With both mended, the run at tt (``signoff sim``) locked at 45.98 ns from the preset L = 113, held to its stop one window later, and gave a static error of +1.56 ps and 1.28 mW. ss_hot locked at 26.32 ns. See the README for the figures.

Failures
--------

Segment
~~~~~~~

Sixteen loads against one step at ss_hot and ff_cold
   The first fine loads were NMOS gates on the fine node with source and drain on the inverted code bit. They switch channel charge, which scales with gate capacitance as the driver current does, so sixteen loads stayed near 7.8 to 8.1 ps at every corner while a step moved from 6.2 to 11.0 ps. ``benches/segment.sp`` (schematic) gave a carry error of −0.26 fine steps at tt, −4.0 at ss_hot and +4.9 at ff_cold against a limit of ±0.5. In a reduced deck, loads with a PMOS channel tracked the step within 5%, but needed about four times the fins and cost about 6 ps of Tmin.

Fine loads with source and drain on a driven net
   In the closed loop those loads also stopped ngspice with a time step of 1e-24 s and no node named, within the first nanosecond at tt and at ff_cold. With the loads replaced by ideal capacitors of the same value the same deck ran through, and with the detector's gate loads replaced instead it still failed. Each load is now an NMOS switch (nfin 4) from the fine node to a 0.2 fF capacitor, with the half load at nfin 2 and 0.1 fF. ``benches/segment.sp`` at tt gave sixteen loads of 7.94 ps against a step of 8.05 ps (−0.23 fine steps), a half load of 0.47 of a load and Tmin 45.5 ps, since the switches add less capacitance than the gates did when off. The master no longer makes complements of the fine bits. At ss_hot and ff_cold the same bench, run by hand, gave sixteen loads 3.3 fine steps over a step and 2.7 under, since the capacitors follow cfac while the steps follow the devices. That is better than before but still outside ±0.5, and stays open.

Latch window deadlock at power-up
   The slave's code latch opened two units after the slave's own output rose. At ss_hot the loop locked at 31.6 ns but the slave output never rose above 0.24 V, because the latches had powered up with no step selected, the output stayed low, and the window that would load a legal code never opened. The window is now timed by the first master segment's output, which takes the code directly and has the same delay as the slave, and the slave's output carries a dummy gate in place of the window's input.

Tmin over the plan
   Four stacked tri-state muxes (6 to 8 ps each), a tap node with eight tri-state drains (about 8 ps) and the off capacitance of the fine loads (4 to 5 ps) give a Tmin of 48.9 ps at tt and 63.7 ps at ss_hot (``benches/segment.sp``), against 44 and 61 ps in the plan. slvt and larger mux devices took part of it. The rest needs fewer stacked stages or a fine load with a lower ratio of off to on capacitance. The binding limit of 70 ps holds at every corner, but 78.1 ps less Tmin less a unit is about −1 ps at ss_hot.

Coarse cells longer than 2^N units
   A mux output edge is slower than a unit's, so the first unit of each chain ran about 2 ps slow. Each unit now has a strong input inverter (p8/n10), a weak output inverter (4/4) and an 11-fin gate load on its output, which slows its edge to match a mux output. Units in the 1- and 4-unit cells carry falling edges and those in the 2- and 8-unit cells rising ones, and at ss_hot and ff_cold these differ by 6% and 4%, so code 15 is 9 ps (ss_hot) and −4.7 ps (ff_cold) off 15 units. At tt the cells are binary within 0.35 ps.

Rising and falling edges
   The input stage, tap tri-state and output driver were skewed for the rising edge, so a falling edge was 13 to 26 ps slower through a segment at code 0, and the high pulse at the line's output widened by four times that. At ss_hot in the first CI run of bench ``loop`` the line's low pulse was swallowed after 11.5 ns, ``ck_line`` stopped, the detector held its last decision and the code ran up to the end of the run.

   The tri-state inverter that enters the step chain did most of it. Its pull-up was two p4 devices in series against n6 and n7, so the fine node rose 8 ps slower than it fell at code 0. The fine loads made it worse, because their capacitors charge only to vdd less a threshold while the node is high, so a rising fine node moves much more of their charge than a falling one. At 3.2 GHz and tt (schematic, one segment between input stages) the falling edge was 14 ps late at code 0 and 34 ps late at C = 2, tap 0 with fifteen loads and the half load. A 70 ns run of the transistor loop at tt (``signoff sim``, before the fix) walked down one code a window from the preset L = 136 to L = 130, 0.08 ps from the crossing, while the line's narrowest low pulse grew from 79 to 96 ps. The next code, L = 129, is that tap-0 carry neighbour: the low pulse fell to 64 ps, then vanished at 43 ns. The line stopped for 14 ns and then ran with low pulses of 4 to 12 ps, while the code ran down to the end of the run.

   Every stage of the segment is now balanced on its own load: the input stage (p8/n7, p14/n12), the muxes (p11 and p12 in series against n9 and n10), the step cells (p5/n4, p9/n7), the units (p8/n8, p10/n9 with 2.2 fF) and the output driver (p12/n9). The step entry's pull-up is p13 and p8 in series, stronger than its pull-down, which splits the fine loads' share between code 0 and the top code. ``benches/segment_edges.sp`` (schematic, by hand) gives a falling edge less rising edge of −2.15, −1.91 and +3.60 ps at tt for code 0, C = 5 tap 3 with eight loads and the top code, −2.00, +1.17 and +1.92 ps at ss_hot and −2.31, −2.86 and +3.08 ps at ff_cold. At the step carry where the line stopped, the segment now passes a 155.4 ps low pulse at 3.2 GHz as 153.2 ps. The balance costs 1.4 ps of Tmin at tt (46.9 ps), the 2-, 4- and 8-unit cells now come to 11.31, 11.41 and 10.90 ps a unit against 12.05 ps for the 1-unit cell, and sixteen loads moved further from a step at ss_hot and ff_cold (+4.4 and −3.2 fine steps). Those belong to the fine-load and coarse-weight repairs that follow.

Headroom at ss_hot
   The binary coarse level put four stacked 2:1 selects on the minimum path, and ``benches/segment.sp`` gave Tmin 65.1 ps and a unit of 17.5 ps at ss_hot, 4.5 ps short of zero headroom against the 4 ps required. The coarse level is now a tapped chain of fifteen equal units behind the input stage. Tap C is chosen by two levels of inverting 4:1 selects (``ks_cmux`` with c1 and c0 inside each group of four taps, ``ks_cselect`` with c3 and c2 across the groups). Each branch is a three-high stack driven straight from the code bits and their complements, so no decoder is needed. The minimum path is now the input stage, two selects, the step entry and the output driver. Code C passes exactly C like units, and every unit carries the same edge, so the coarse weights are binary by construction. The segment grew from 177 to 270 transistors.

First unit short
   The input stage drives tap 0 with a sharper edge than a unit drives the other taps, and unit 1 ran fast on it. With rvt units the carry from code 0 to 1 was 12.00 ps against 12.9 to 13.2 ps for the others at tt. An rvt p20/n20 inverter on tap 0 (``ks_tapload``) slows that edge, and the carry now lies within 0.2 ps of the mean unit at every corner.

Unit rise and fall across corners
   A unit made of an rvt p5/n4 inverter into a slvt p20/n16 output had most of its delay in the first stage. The kit's p/n drive ratio moves from 0.83 at ss_hot to 0.95 at ff_cold for rvt (0.84 to 0.98 for slvt, saturation current at the operating point), so the falling edge through fifteen such units ran 4.7 ps late at ss_hot and 6.2 ps early at ff_cold at the top code. The unit is now two rvt inverters at equal fanout and equal p/n ratio (p4/n4 into p9/n9, which drives a tap of about 2.5 times its gate). A rising and a falling edge then each pass one pull-up and one pull-down of the same weight, and the ratio cancels. The balance is narrow, because a single fin (p10/n9 in place of p10/n10) moved the top-code skew to +11 ps at tt in a prototype run.

Sixteen loads against a step
   Each fine load is an lvt NMOS switch of nfin 4 onto the gate of an nfin 4 NMOS whose source and drain are tied to vss, and the half load is the same pair at nfin 2. The loads no longer follow cfac, but the step cells carry wire on their inner nets and the loads do not, so the ratio still moves by 0.35 to 0.55 fine steps over the ±20 % spread of cfac. With ss devices and cfac 0.8 sixteen loads are 0.72 fine steps over the mean step, against ±0.5. That crossing stays open.

First step long
   The first step cell takes its input from ``ks_cselect``, whose three-high stack gives a slower edge than a step cell, so step 1 is 0.4 ps longer than the other six at tt and ff_cold. Sixteen loads fall 1.06 fine steps short of it at tt, 0.58 at ff_cold and 1.00 with ff devices and cfac 1.2. A first step cell with a p5/n5 input inverter made step 1 0.38 ps short instead (prototype runs at tt and ff_cold), so it was not taken, and the carry stays open.

Segment figures
   ``benches/segment.sp`` and ``benches/segment_edges.sp`` (schematic, one segment between input stages with 1 fF wires, run by hand) give the following. A fine step is a sixteenth of the mean step, and m is half the carry from code 0 to 1 less the carry from 3 to 4.

   ========================== ======= ======== ======== ============ ============
   Figure                     tt      ss_hot   ff_cold  ss, cfac 0.8 ff, cfac 1.2
   ========================== ======= ======== ======== ============ ============
   Tmin (ps)                  42.28   56.22    33.51    53.32        34.90
   Unit (ps)                  12.39   16.87    9.46     16.24        9.76
   78.1 ps less Tmin and unit 23.43   5.01     35.12    8.54         33.44
   Tmin and 15 units (ps)     228.2   309.3    175.5    297.0        181.3
   Tmax (ps)                  298.8   403.8    231.2    387.3        239.1
   Mean step (ps)             8.84    11.82    6.94     11.24        7.22
   m (fine steps)             −0.12   −0.16    +0.02    −0.13        −0.01
   Sixteen loads, mean step   −0.42   +0.18    +0.20    +0.72        −0.14
   Sixteen loads, step 1      −1.06   −0.08    −0.58    +0.52        −1.00
   Half load (of a load)      0.47    0.48     0.46     0.47         0.47
   Skew at code 0 (ps)        −0.77   −0.57    −0.82    −0.55        −0.78
   Skew at the top code (ps)  +1.21   +1.47    +0.63    +0.44        +0.82
   ========================== ======= ======== ======== ============ ============

Fine loads and the first step at 3.2 GHz
   The segment table measures every code with a 156.25 ps low pulse ahead of the rising edge, as at 3.2 GHz. A fine load's switch charges its gate node only towards vdd less a threshold, and within one low pulse it gets less far than after a long idle, so the loads were weaker there than in ``benches/segment.sp``. At tt sixteen loads came to 7.47 ps against a mean step of 8.87 ps, 3.0 fine steps short, and the half load was 0.43 of a load. The shortfall also moved by 1.3 fine steps over the corners and crossings, with tt lowest. In reduced table runs an NMOS gate alone left ff_cold 7 % stronger than tt against the step, and a PMOS gate to vdd alone left ss_hot 8 % stronger, so each load now carries both.

   Each load is an lvt NMOS switch of nfin 3 beside an rvt one of nfin 1, onto the gates of an lvt NMOS of nfin 5 tied to vss and an lvt PMOS of nfin 1 tied to vdd. The rvt switch sets a strength between two lvt widths, because one lvt fin moves sixteen loads by about 1.7 fine steps. The half load is an nfin 2 switch onto n4 and p1 gates. ``ks_fine`` grew from 34 to 67 transistors.

   The first step cell took its input from the select's slower edge and ran 0.41 ps long at tt, but only 0.18 ps long with ss devices and cfac 0.8. ``ks_firststep`` is ``ks_step`` with an sram NMOS of nfin 1 beside the input pull-down. An rvt n1 in place of the sram one, an lvt p3 input pull-up and an slvt fin in the input pull-down each moved step 1 by more at ss_hot than at tt, where the error is largest. The sram device halves the error at tt and ff and leaves step 1 about 0.1 ps short with ss devices.

   The segment table (``signoff sim``, bench ``line`` with ``line_part=table``, schematic, rising rows) gives the following. The crossings were run by hand with the same bench and a header of ss devices at 0.665 V and 125 C with cfac and rfac 0.8, or ff devices at 0.735 V and −40 C with 1.2. A fine step is a sixteenth of fine 16 less fine 0, and the mean step is a seventh of step 7 less step 0.

   ============================== ======= ======== ======== ============ ============
   Figure                         tt      ss_hot   ff_cold  ss, cfac 0.8 ff, cfac 1.2
   ============================== ======= ======== ======== ============ ============
   Fine step (ps)                 0.542   0.741    0.454    0.725        0.463
   Sixteen loads, mean step (fs)  −0.32   +0.08    +0.73    +0.51        +0.42
   Step 1, steps 2 to 7 (ps)      +0.21   −0.06    +0.21    −0.11        +0.27
   Half load (of a load)          0.49    0.50     0.52     0.47         0.57
   Tmin (ps)                      42.49   56.69    33.63    53.85        35.02
   Unit (ps)                      12.40   16.88    9.47     16.25        9.77
   78.1 ps less Tmin and unit     23.21   4.53     35.00    8.00         33.31
   ============================== ======= ======== ======== ============ ============

   Sixteen loads stay 0.73 fine steps over the mean step at ff_cold and 0.51 with ss devices and cfac 0.8, outside ±0.5, and step 1 stays 0.2 to 0.27 ps long at tt and with ff devices against 0.05 ps. The half load is 0.57 of a load with ff devices and cfac 1.2, over 0.55. These remain open. Before the change the same table gave 4.68 ps for 78.1 ps less Tmin and unit at ss_hot. ``benches/segment.sp`` at ss_hot (run by hand) gives Tmin 56.32 ps, 4.91 ps for 78.1 ps less Tmin and unit (5.01 before) and a top-code skew of +2.57 ps (+1.47 before). After its long idle, sixteen loads there are 3.5 fine steps over the mean step, so that bench no longer stands for the operating condition.

   The falling rows weigh the loads more, because the PMOS gate is fully inverted while the fine node rises from ground. Sixteen loads there are 3.8 fine steps over the step at tt against 0.8 before, which adds about 1 ps to the falling edge at the top code.

Window-load dummy in the table chain
   The master's segments each drive a ``ks_inv`` as the dummy of the slave's latch window, and the table chain of bench ``line`` now carries it too, after a tt loop from a table without it ran 60 ns without lock: the table put the line 2 ps short, so the preset started the loop farther from lock than the model planned. With the dummy, Tmin at ss_hot rose from 56.69 to 57.38 ps, 78.1 ps less Tmin and unit fell from 4.53 to 3.84 ps, and the edge skew there rose to 4.06 ps, both just outside their rows (bench ``line`` at ss_hot, ``signoff sim``, schematic). They stay open.

Fine-load sizings tried for edge balance
   Sixteen loads add 8.85 ps to a rising and 11.77 ps to a falling segment edge at tt (12.05 and 15.26 ps at ss_hot), which makes most of the 4.06 ps top-code skew at ss_hot. Five sizings of ``ks_fine`` were run through the table part of bench ``line`` (schematic, ``signoff sim``, tt, ss_hot and ff_cold), none of them through the loop. Sixteen loads against the mean step are given in fine steps, and the top-code skew at ss_hot is an estimate: the measured 4.06 ps moved by the change in the falling less rising delay of sixteen loads.

   ======================================================== ================= ========== =================== ==============
   Load (switch; gates; half load)                          16 loads tt/ss/ff Headroom   Skew at ss_hot      Fine rise/fall
                                                                              ss_hot     (estimate)          at ss_hot
   ======================================================== ================= ========== =================== ==============
   lvt n2 and p2 transmission gate; n2, p2                  +3.8/+1.8/+6.5    3.85 ps    0.7 ps              13.14/12.99 ps
   n1 and p1 transmission gate; n2, p3                      +0.7/−0.5/not run 4.95 ps    1.3 ps              11.45/11.94 ps
   lvt n3; rvt n7, lvt p1; half n2 onto n3, p1              +1.2/+1.7/+2.5    4.39 ps    2.8 ps              13.01/14.91 ps
   lvt n3; rvt n5, lvt p2; half n2 onto n3, p1              −0.4/+0.2/+0.5    4.39 ps    3.9 ps              11.92/14.98 ps
   as the last with slvt switches                           +4.4/+4.4/+5.8    4.40 ps    1.5 ps              15.08/15.70 ps
   ======================================================== ================= ========== =================== ==============

   Dropping the rvt n1 switch of every load takes 16 switch fins off the fine node, and Tmin at ss_hot falls by 0.55 ps, which alone clears the headroom row. A transmission gate balances the edges but a load of device gates alone then tracks the steps poorly: sixteen loads were about 10 % weak at ss_hot and 14 % strong at ff_cold against tt, where the NMOS switch's threshold drop had corrected part of that. The fourth sizing came nearest, with ff_cold 0.01 fine steps outside ±0.5, tt with 0.08 to spare and the skew estimate 0.1 ps inside its row, and its half load is 0.63 to 0.74 of a load on falling edges. The fourth sizing is now the segment's ``ks_fine``. Bench ``line`` on it (schematic, ``signoff sim`` at each corner) measured a skew of 2.224, 3.954 and 1.228 ps and a headroom of 23.10, 4.39 and 34.88 ps at tt, ss_hot and ff_cold, so both rows are met, with 0.05 ps of skew to spare at ss_hot. Sixteen loads are −0.42, +0.17 and +0.51 fine steps against a step, and ff_cold stays open under ``fine_load_tracking``. The calibrated curve moved the other way: its largest step is 2.32, 2.54 and 3.08 fine steps against 2.03, 2.27 and 2.71 before, and its smallest −0.391, −0.135 and −0.392 ps against −0.381, −0.293 and −0.440 ps. The search now finds U from 43 to 47 at tt, 44 to 47 at ss_hot and 39 to 44 at ff_cold, one code wider at tt, where the first loads are lighter than the later ones by about a tenth of a load. Bench ``loop`` on it locked at all three corners (tt 45.01 ns, static error −1.378 ps, 1.248 mW; ss_hot 43.76 ns, −1.662 ps; ff_cold's settling run at 53.14 ns).

Calibrated carry centred at one fine step
   The plan centres each calibrated coarse carry at one fine step, with 0 to 2 fine steps allowed. With U = x2 − x1 the carry from (C, U − 1) to (C + 1, 0) is one code plus the unit less U, which centres it at half a fine step, and a U one code high already makes it negative. Taking U = x2 − x1 − 1 in the controller model (a copy, on the segment above) gave, in bench ``line`` (schematic, ``signoff sim``), a smallest step of −0.063, −0.098 and −0.162 ps at tt, ss_hot and ff_cold and a largest of 2.66, 3.10 and 2.58 fine steps, so it was not taken. The cause is the spread of U: each search resolves x to one code, so x2 − x1 moves by one code with where the edge falls, and the codes in one unit move by about two more with where x1 sits on the fine curve and which coarse pair is used. U then spans four to five codes for one segment (39 to 44 at ff_cold, where the carries measure about 43.5 codes), while a carry stays within 0 to 2 fine steps only for U from the carry's codes less three to the carry's codes plus one. This is the third design tried for the calibrated curve, after capacitor loads and the tapped chain with gate loads. Meeting both rows needs U to better than a code, which a search over half fine steps cannot give, or a fine curve whose codes in a unit do not depend on x1.

Edge skew inside the calibrated curve
   Row ``segment_edge_skew`` was first judged at code 0 and the top code. Bench ``line`` now takes every code that the calibrated curve of any U found by the search passes, at both pulses. A measured code gives its own rising and falling delays. Any other code takes the table's sum of parts for each edge, moved by the measured codes at the same coarse code, as the curve does. The worst code lies inside the curve at every corner, with fifteen loads and the half load switched in and the falling edge the slower (``signoff sim`` of bench ``line``, schematic, the runs of Run time of bench line):

   =======  ====================  ====================  ===============================================
   Corner   Code 0 and top code   Every code            Worst code
   =======  ====================  ====================  ===============================================
   tt       1.431 ps              3.675 ps              C 15 x 159 (tap 4), 312.5 ps pulse, measured
   ss_hot   3.679 ps              5.378 ps              C 15 x 63 (tap 1), 156.25 ps pulse, measured
   ff_cold  0.832 ps              2.298 ps              C 6 x 31 (tap 0), 312.5 ps pulse, sum of parts
   =======  ====================  ====================  ===============================================

   At ss_hot the row misses by 1.4 ps and stays open. The table's falling rows weigh the loads more than its rising rows (Fine-load sizings tried for edge balance), and a load that balances the edges tracked the steps worse, so the remedy waits for the finer levels.


Wire weight of the fine loads
   The plan puts 0.15 fF of wire on each fine load's gate node (``c0`` to ``c15`` and ``ch`` in ``ks_fine``) and estimated it at about two thirds of a fine step. ``make fine-wire`` (benches/checks/fine_wire.tcl, cells of 5b22ea6, schematic) runs the table deck of bench ``line`` on one segment at every corner and both pulses, with the cells as they are, with 0.15 fF scaled by ``cfac`` on ``c0`` alone, and with it on all seventeen gate nodes, each in a copy of the netlist. The rising edge is the one that the tables and the fine step use; the falling edge is the slower one of ``segment_edge_skew``.

   One load, load 0 switched in (delay added by the load, and by its wire, in ps; in brackets the wire over the mean fine step of the same edge):

   =======  ==========  ======================  ======================
   Corner   Pulse       Rising: load, wire      Falling: load, wire
   =======  ==========  ======================  ======================
   tt       312.5 ps    0.506, 0.053 (0.09)     0.707, 0.231 (0.32)
   tt       156.25 ps   0.481, 0.053 (0.10)     0.705, 0.221 (0.31)
   ss_hot   312.5 ps    0.741, 0.104 (0.13)     0.944, 0.404 (0.43)
   ss_hot   156.25 ps   0.686, 0.102 (0.14)     0.933, 0.412 (0.44)
   ff_cold  312.5 ps    0.407, 0.031 (0.07)     0.596, 0.124 (0.21)
   ff_cold  156.25 ps   0.380, 0.040 (0.09)     0.586, 0.125 (0.21)
   =======  ==========  ======================  ======================

   On the rising edge one load's wire weighs 0.07 to 0.14 of a fine step, well under the estimate, and on the falling edge 0.21 to 0.44. Why the falling edge takes three to four times more was not traced; the NMOS switch passes a low level fully and a high level only to vdd less a threshold, which is a candidate.

   The fine level with the loads as drawn, bare and with all seventeen gate nodes wired (rising edge; surplus is sixteen loads and the half load less a mean step, in the fine steps of the same run; skew is the falling less the rising delay at C 0 with sixteen loads and the half load):

   =======  ==========  ==================================  ==================================
   Corner   Pulse       Bare: fine step, surplus, half,     Wired: fine step, surplus, half,
                        skew                                skew
   =======  ==========  ==================================  ==================================
   tt       312.5 ps    0.584 ps, +1.37, 0.51, +1.694 ps    0.736 ps, +4.46, 0.48, +3.101 ps
   tt       156.25 ps   0.539 ps, +0.11, 0.53, +2.593 ps    0.671 ps, +3.33, 0.51, +4.409 ps
   ss_hot   312.5 ps    0.827 ps, +2.24, 0.50, +1.322 ps    1.112 ps, +5.85, 0.45, +3.767 ps
   ss_hot   156.25 ps   0.745 ps, +0.70, 0.53, +2.738 ps    0.978 ps, +4.42, 0.49, +6.006 ps
   ff_cold  312.5 ps    0.475 ps, +1.93, 0.52, +1.408 ps    0.560 ps, +4.12, 0.51, +2.130 ps
   ff_cold  156.25 ps   0.446 ps, +0.98, 0.54, +2.037 ps    0.522 ps, +3.24, 0.53, +2.962 ps
   =======  ==========  ==================================  ==================================

   With its wire every load weighs 17 to 34 % more on the rising edge, more than one load's wire alone, so the surplus over a step rises from +0.11 to +2.24 fine steps to +3.24 to +5.85: inside the plan's 1 to 4 at tt and ff_cold's 156.25 ps pulse, and over it at ss_hot at both pulses (+5.85 and +4.42), at tt's 312.5 ps pulse (+4.46) and at ff_cold's (+4.12). The half load stays within 0.45 to 0.53 of a load. The falling less rising delay at C 0 grows by 0.7 to 3.3 ps, to 6.0 ps at ss_hot and 156.25 ps, where bench ``line`` finds its worst code at C 15 with the same loads (5.38 ps today), so ``segment_edge_skew`` would move further out. The loads' sizing for the surplus therefore has to take less load per gate node and the falling edge's share of the wire together; nothing is resized yet, and the passive crossings were not run with the wire.

Surplus window against the step's spread
   A surplus of 1 to 4 fine steps of sixteen loads and the half load (h, about 0.5 of a load) over a step S asks for S/f between 12.5 and 15.5 at every corner and pulse, where f is the fine step: a window whose ends stand in a ratio of 1.24. With every gate node wired and the loads as drawn (previous entry) S/f is 12.02 and 13.18 at tt (312.5 and 156.25 ps pulse), 10.60 and 12.07 at ss_hot and 12.39 and 13.29 at ff_cold, so its largest and smallest stand in a ratio of 1.25. Scaling every load by one factor moves all six alike and cannot bring them inside a window that is narrower than their own spread, before the passive crossings widen it further. At one pulse the ratio is smaller, 12.07 to 13.29 at 156.25 ps (1.10) and 10.60 to 12.39 at 312.5 ps (1.17); the difference between the pulses is the load's memory of the pulse. A load that loses that memory while keeping its tracking over corners is therefore what the surplus needs, as the architecture's Linearity section allows; a resize of the present NMOS-switched load alone is not enough. This is worked out from the figures of ``make fine-wire`` at 5b22ea6 and no sizing has been run on it.

Detector, divider and latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Sampler offset
   The first rvt StrongARM flipped at −20 ps, because a full-swing input arriving late still overpowers the mid-supply reference. It now has lvt devices, a tail of nfin 20, an input pair of nfin 16 and a 16-fin gate load on ``inp`` alone that delays it by the aperture. ``benches/detector.sp`` (schematic, with a stand-in input stage) gave an offset of −0.53 ps at tt, −0.21 ps at ss_hot and −0.29 ps at ff_cold.

Sampler offset after the edge balance
   The sampler's trim, a gate load on ``inp`` alone, was sized against the first input stage. The balanced input stage drives ``inp`` harder, so the same 16-fin trim delayed it less and the decision flipped at a line 3.5 ps short of the period (``benches/detector.sp`` at tt, bisection). In the transistor loop at tt (``signoff sim``, 60 ns) the code walked down from L = 124 to L = 116, where the line measured 3.4 ps short, before its first reversal at 52 ns, so ``locked`` could not rise within the run. The trim is now p64/n64, and the same bench gives an offset of +0.02 ps at tt, +0.25 ps at ss_hot and +0.33 ps at ff_cold, with no hysteresis on slow ramps either way.

Sampler without wire on its inner nets
   The sampler's inner nets (``xn``, ``xp``, ``tail``) had no local wire load, against the 0.15 fF that every local net carries. Near lock the line's edge meets the clock's at the sampler every cycle, and the regeneration on those bare nets collapsed ngspice's time step: the loop at tt stopped at 0.61, 0.92, 1.23 and 2.48 ns, always at the sampling instant, whether the logic ran in d_cosim or the code came from fixed sources, and not at all with the detector taken out. With 0.15 fF on each inner net the same deck ran past 3 ns. Rvt sampler devices, or larger loads on its nodes, also ran through.

Latch hysteresis
   Set and reset drove the upper NMOS of the NAND latch, so the sampler outputs saw a gate capacitance that depended on the previous decision, a hysteresis of 0.7 ps. They now drive the NMOS next to ground, whose channel is on in either state, and the hysteresis is below the 0.1 ps step of the bench.

Floating nodes at ff_cold
   The sampler's internal nodes, the TSPC stages' dynamic nodes and the stack nodes of idle tri-states and held latches are held only by leakage, and ngspice found no operating point at ff_cold. The sampler's internal nodes are now precharged (nfin 1), the TSPC stages have nfin-1 keepers, and every bench starts from zero with the supply ramped (``uic``) and 1e10 ohm from every node to ground (``rshunt``).

Latch window
   With the latch window taken from the strobe, the window was 24 ps at tt and never opened at ss_hot. It is now taken from the slave segment's output, as planned. Its delay input loads the slave's output, so every master segment output carries the same gate as a dummy (``ks_inv``).

Slow code latch
   With nfin 2 devices the latch took 30 ps from d to q and settled after the window closed at tt. It now has an nfin-4 input path and output inverter, nfin-1 keepers and enable drivers of nfin 24.

Code latch on the select lines
   The latch drove the slave's select lines from its storage node and one nfin-4 inverter, while ``c0`` and its complement each carry the select gates of four coarse muxes (176 fins). In bench ``glitch`` at 1.6 GHz ``lc0`` took about 100 ps to fall once the window opened. At 3.2 GHz and tt the carry from C 3 to C 4 latched C 7, because ``c0`` and ``c1`` had not crossed mid supply when the window shut and the keepers restored them for a whole ``ck_div`` period. The muxes' coupling also moved the storage node through its nfin-1 keeper, so one code's falling delay differed by 2.4 ps between an open and a shut latch. The storage node now drives only a feedback inverter (nfin 4) and two output inverters of nfin 12, and the input path is lvt nfin 6. At the codes of the 3.2 GHz carries the slave's delay moved by about +1.1 ps on rising edges and −3 ps on falling edges at tt, so the figures of benches ``loop``, ``supply`` and ``mismatch`` were taken with the earlier latch.

Latch window at 3.2 GHz
   The window opened 48 ps after ``tap1`` rose at tt and 69 ps at ss_hot (the window alone with its 29 latches), about four units where two were planned. At ss_hot and 3.2 GHz a code 12 ps above the lock code left it open for 15 ps, and the slave kept its power-up code through the whole run. The delay chain now has two inverters, the devices from the stack to the enables are lvt, the stack's ``o2`` and ``track`` devices have nfin 10 and the ``enb`` pre-driver nfin 12. The window alone opens 34.5, 46.9 and 26.4 ps after its timing input at tt, ss_hot and ff_cold and shuts 20.1, 28.3 and 14.9 ps after the slave input falls. The ``in`` devices keep rvt nfin 6, so the three branches still carry like loads.

First edge through a newly selected coarse input
   At 1.6 GHz the carry from C 8 to C 7 leaves the falling strobe edge of its take cycle 1.1 ps longer than the steady delay of C 7 at tt (170.97 against 169.83 ps), and 1.1 and 0.9 ps longer at ss_hot and ff_cold, against a tolerance of 0.5 ps. The chain node ``u7`` falls 0.9 ps later in that cycle than in the next one at the same code, before any select gate acts, which points to the newly selected input of ``ks_cmux``, whose stack nodes still hold the charge of the time it was unselected. At 3.2 GHz and ff_cold the carry from C 4 to C 3 leaves the same edge 0.51 ps longer than the steady delay of C 3. These are the bad edges that bench ``glitch`` counts (one at tt and ss_hot, two at ff_cold), and the second also ends ff_cold's clean arrivals at 450 ps after the ``ck_div`` edge, though the later arrivals are clean up to the window. The mux belongs to the segment and is unchanged, so this stays open.

Latch window with doubled wire
   In the sign-off of f6b0214 with every wire load doubled, bench ``glitch`` at ss_hot and 3.2 GHz, at the wire-2 lock code C 0 x 32, found the slave latch window about 10 ps wide (50 ps at wire 1): it opened 55.8 ps after ``tap1`` rose against 46.9 ps, because the enable drivers carry the 29 latches and their wire. The latches missed carries and 29 strobe edges lay outside the old and new delays. The window lies between the end of the slave's rising edge and the start of its falling edge at a quarter period, less the cell's opening delay, so the fix is a faster opening path in ``ks_latchen``; it is not made yet (doc/wire_margins.rst, signoff/pending ``wire2_margins``).

Code path
~~~~~~~~~

Code deadline of the master
   The SDC let the code ports settle two input cycles (625 ps) after the ``ck_div`` edge, the slave latch's budget, and loaded each port with 4 fF. A decision reads the sample of the input edge that leaves ``ck_master`` two input cycles after the one that clocks ``ck_div``. In the master, ``c0`` carried the select gates of sixteen ``ks_cmux`` cells (704 fins) straight from the port, and its complement came from one ``ks_inv`` of nfin 4. The master now takes every code bit through a driver of its own at its entry (``ks_codedrv_c0`` to ``ks_codedrv_c3``, ``ks_codedrv_step``, ``ks_codedrv_fine``), each sized for the gates its bit drives, and the ``ks_inv`` complements are gone.

   ``make code-window`` (benches/checks/code_window.tcl, the whole analog top on transistors at ss_hot and 3.2 GHz, slave latch transparent) moves the code at the driver inputs with a 20 ps ramp at a set lead before the sampled edge. The sampled edge's delay at segment 1's output and at the line's output must come within 0.1 ps of the new code's delay held throughout. The carries on either side of the lock code (preset L 60, U 45) were run both ways, each lead found by bisection to 5 ps, with the cells of 63aa7c1. The sampled edge left ``ck_master`` 557.09 ps after the ``ck_div`` edge (divider 79.76 ps, branch 11.85 ps).

   ====================== ============ ======================= ========= ==================
   Carry                  Codes        Lead at driver inputs   Fails at  Driver delay
   ====================== ============ ======================= ========= ==================
   coarse, up             L 44 to 45   250.0 ps                247.5 ps  31.95 ps (``c0``)
   coarse, down           L 45 to 44   250.0 ps                245.0 ps  31.03 ps (``c0``)
   step, up               L 76 to 77   100.0 ps                95.0 ps   25.25 ps (``s0``)
   step, down             L 77 to 76   150.0 ps                145.0 ps  24.04 ps (``s1``)
   ====================== ============ ======================= ========= ==================

   The coarse carries set the deadline at 557.09 − 250.0 = 307.09 ps after ``ck_div``, which flow/ks_ctrl.sdc writes as a lead of 218.05 ps at the master's code lines and ``c0``'s driver delay of 31.95 ps. The charge that the ``c0`` port takes on its edge (driver input and slave latch) is 2.07 fF, which replaces the 4 fF. The error does not fall steadily with the lead. A coarse carry up settled slowly, the line 1.4 ps long at a lead of 140 ps and 0.10 ps short at 247.5 ps. A coarse carry down turns six fine loads on, and a load switched on takes the fine node's level at that moment, so the line was 0.11 ps short at 180 ps, 0.29 and 0.35 ps long at 220 and 240 ps, and within 0.05 ps at 250 ps. With the cells unchanged, the check was then run again with these leads given, at the later leads that the deadline allows. It was stopped before its step carry down, and the remaining runs of the coarse and step carries down were made by hand from the same decks.

   ====================== ========== ========== ========== ========== ========== ========== ==========
   Lead at driver inputs  250 ps     270 ps     285 ps     300 ps     320 ps     345 ps     400 ps
   ====================== ========== ========== ========== ========== ========== ========== ==========
   coarse, up (line)      −0.089     −0.082                −0.124                           −0.029
   coarse, down (line)    +0.044     +0.013     +0.149     +0.517     +0.090     +0.003     +0.002
   step, up (line)        −0.082     −0.036                +0.020
   step, down (line)      −0.007     −0.128     −0.113     −0.087                           −0.014
   ====================== ========== ========== ========== ========== ========== ========== ==========

   The figures are the sampled edge's line delay less the new code's, in ps. A lead of 370 ps gave −0.006 ps on the coarse carry down, and one of 507 ps (the code 50 ps after ``ck_div``) −0.020 and −0.001 ps on the two coarse carries. At leads of 270 to 300 ps the code reaches the master's lines while the previous input edge, which left ``ck_master`` 244.60 ps after ``ck_div``, crosses the later part of segment 1. The coarse carry down then came out up to 0.52 ps long (segment 1 alone +0.24 ps), about a third of a code on the line, and the step carry down 0.13 ps short. Arrivals of 257, 272 and 287 ps after ``ck_div`` each missed the 0.1 ps in at least one case, between arrivals of 237 ps (run on the coarse carry down alone) and 307 ps that met it, and the logic's own slow-corner arrivals (229.0 to 283.8 ps, bench ``flow`` below) lie in that band. A deadline cannot exclude a band below it, so the SDC keeps 307.09 ps, which the bisection found, and the band stays open (signoff/pending, ``code_window_band``). The carry up, which switches its loads off, missed by less (0.12 ps), so the loads switched on are the likelier cause, with the stack charge of a newly selected mux input (First edge through a newly selected coarse input) a possible second. Either way it belongs to the segment. The runs measure the sampled edge alone. Tracking takes the majority of four samples, but the searches of calibration and re-search take one.

   Bench ``flow`` with this SDC (``signoff sim`` at 94da049) met every row: setup slack 23.3 ps at the slow corner, now on the code port ``coarse[3]``, and 161.8 ps at the fast corner. Bench ``loop`` at tt (``signoff sim`` at b5bde11, transistors) drove the code 308.3 ps after every ``ck_div`` edge (9 changes) and locked at 39.10 ns from the preset L 135, holding to its stop at 45.35 ns, with one line edge and one slave edge in each of 139 input cycles. Its code fell by one a window to a dither between L 130 and 131. The static error was −0.336 ps, the power 1.213 mW and the lock time 38.76 ns against the model's 33.75 ns (12.9%), in 1,665 s of CPU, against −0.126 ps, 1.215 mW and 33.76 ns in CI run E with the code 12 ps after ``ck_div``. The window more that it took to lock is one code step more: on transistors the line at the preset L 135 was 4.95 ps longer than the period against 3.96 ps by the table, so the loop stepped five codes down to its dither between L 130 and 131, where run E, with the code 12 ps after ``ck_div`` and without the code drivers, stepped four to a dither between L 131 and 132. CI run F (053268e) gave the same lock time, static error and agreement at tt. Which of the two changes lengthened the line by about 1 ps at tt was not run apart. At ss_hot (``signoff sim`` at 185a515, transistors) the code came 308.7 ps after every ``ck_div`` edge (8 changes), 248.4 ps before the sampled edge, and the loop locked at 34.12 ns from the preset L 60 and held to 40.37 ns, with 123 input cycles each with one line and one slave edge, a static error of −0.273 ps, 1.084 mW and a lock time of 33.76 ns against the model's 28.75 ns (14.8%), in 1,549 s of CPU. The lock time, static error and agreement are those of CI run E, and the power lies within 0.001 mW of it. Neither loop crossed a carry, so neither tests the band.

Master code registered from ck_buf
   The plan registers the master's code in the analog top from ``ck_buf`` when the deadline falls below about 360 ps, as the slave's code is latched, and keeps two input cycles at the ports. This was worked out on the figures above and not built. After the ``ck_div`` edge the next input edges reach ``ck_buf`` 232.74, 545.24 and 857.74 ps later. A register clocked by the first of them needs the ports about 230 ps after ``ck_div``, earlier than the 307.09 ps without it, and for any delay of its own under 54 ps it moves the code at the drivers inside the band of arrivals above (237 to 287 ps). A register clocked by the second changes the code after the sampled edge has left ``ck_master`` at 557.09 ps, and the one after that leaves ``ck_master`` at 869.59 ps, reaches the line's end a period later (1,182 ps) and is retimed half an input cycle after that, past the next ``ck_div`` edge at 1,250 ps. The first synchroniser flop then holds the old code's sample, and a decision every two ``ck_div`` cycles reads it. Ports held to 625 ps leave only the third edge or later. The register would keep the decision on the current code only with a decision every three ``ck_div`` cycles, which the design review found to take 432 input cycles to lock against the 384 allowed. The ports therefore take the code at 307.09 ps directly.

Simulation
~~~~~~~~~~

CPU time of the transistor loop
   The first closed loop had 1,514 transistors and took about 58 ms a time point (1.5 ps steps, one thread), against the 24 us a transistor that the tool notes give for a plain inverter chain. A run of 64 ns with its table runs went past the 45-minute limit of the bench. The unit's load of two 11-fin gates became a capacitor of the same delay, which removed 150 transistors, and the table runs use a 1 ns period. A fixed run length did not serve: 46 ns ended before lock at ss_hot, and a length that lets every corner lock costs the fast ones for nothing. The bench now stops ngspice one window after ``locked`` rises (a ``stop when`` on a flag from the co-simulation wrapper) or at ``lock_lost``, with 60 ns as the limit. The run at tt took 28.4 CPU seconds a simulated nanosecond and 25.8 minutes in all by ``signoff sim``, and 28.1 minutes in a clean-clone run of ``.ci/run`` with the three corners at once, over the 25 that the loop was given. At ff_cold a collapsed first attempt is followed by a run at 1 ps, which is cut at 40 ns so the bench ends inside its 45 minutes.

Collapsed time steps
   Several loop and table runs stopped with a time step of 1e-24 s, most with no node named. The first transistor loop stopped at 0.6 ns, where the line's first edge met the clock's second edge at the detector. Damping trap with ``xmu`` 0.4 or 0.2 moved the failures elsewhere: a table run at ff_cold stopped at a mux output, and the loop at tt stopped at 16.85 ns, at a code move, with gear and with ``xmu`` 0.2 alike. Part of them went away when the fine loads lost their source and drain on a driven net (above), and the rest at tt came from the sampler's bare inner nets (below the detector heading). With those loads, the tt deck ran past 16.85 ns with plain trap and with gear, and failed there with ``xmu`` 0.2, with slower bridge edges and with shorter bridge delays. Every deck now uses plain trap. A run that stops on a collapsed time step is run once more with a maximum step of 1 ps, and the bench says so in its log; a run that collapses at 1 ps too fails the bench. The loop at ff_cold stopped at about 0.6 ns at 1.5 ps and at 1 ps, and ran through with 0.5 ps at three times the CPU time (next entry).

Collapsed time steps at ff_cold
   The table run at ff_cold stopped at 0.956 ns and named ``xdrive.xm0.na``, a mux stack node that sat at 0.1 mV throughout. The run had gone wrong one step earlier in the bench's load stage. As ``seg_out`` fell, the load stage's output, which carried nothing but its own drains, went from 0.46 V to 8.6 V in one accepted 1.5 ps step (``xload.m`` to 3.7 V), and Newton failed from there. ngspice names the first node in its list that fails the convergence test, which need not be the node that ran away. The charges on these nets are far below ``chgtol`` (1e-14 C), so the truncation error never shortens the step and trap always runs at the maximum step. On a net whose only capacitance is the devices' own, trap then rings from point to point (13 mV alternating on that output after one edge) and can run away. That happens at ff_cold first, where the devices are fastest and cfac is 0.8.

   The load stage now drives the next segment's first unit and mux and 0.15 fF of wire, as ``n0`` does inside a segment. Every inner net that lacked its 0.15 fF of local wire now carries it: the stack nodes of the mux, the tri-state inverter and the code latch, the SR latch, the retime flop, the TSPC stages and the latch window, the dummy outputs of master and slave, the divider's complements and the detector's latch outputs. The table runs through at 1.5 ps at ff_cold, tt and ss_hot. The wire on the mux and tri-state stacks is on the minimum path and costs Tmin: at tt 49.3 ps against 46.9 ps in ``benches/segment.sp`` (unit 12.10, step 8.49, sixteen loads 8.31 ps), and in the table runs 47.4 to 49.8 ps at tt, 61.8 to 65.8 ps at ss_hot and 38.2 to 39.7 ps at ff_cold. ``benches/segment_edges.sp`` stays within 3.7 ps at every corner.

   The loop at ff_cold still stops at the sampling instant, as the tt loop did before the sampler had its wire: at 1.23 ns instead of 0.60 ns, and at 0.92 ns with the code from fixed sources, where ngspice names ``ck_in`` for the reason above. At each stop ``clk`` is rising at the sampler with ``inp`` already high, and ``xn`` has been pushed 0.14 V above the supply by the ``inp`` edge. At 1 ps the loop runs past 3 ns. With three times the wire on ``xn`` and ``xp`` (0.45 fF before cfac) it runs past 6 ns at 1.5 ps, and with twice the wire it stops at 1.86 ns. More wire on ``tail``, on ``outp`` and ``outn``, precharge devices of nfin 2, rvt sampler devices and removing the ``inp`` trim did not help. More than the specified wire on ``xn`` and ``xp`` is a change to the sampler: three times the wire moves the offset at tt from −3.50 to −5.14 ps (``benches/detector.sp``, which gives −3.50 ps with and without the wire added here). It stays open.

Power-up of the glitch bench
   Bench ``glitch`` sets the divider's phase and the code latches' power-up states by initial conditions, which a supply ramped over 100 ps would not keep. A supply step from zero, and the logic's sources standing at full level while the supply was still low, collapsed the time step at ff_cold at 57, 97 and 120 ps, with the stack nodes of idle tri-states and muxes pushed to 0.84 V, above the supply. The supply and every source of the logic now rise together in 20 ps, and the states hold through it.

Bare load stage in the glitch bench
   Bench ``glitch`` at ff_cold collapsed at 10.26 ns on every attempt, and at 9.64 ns with ``chgtol`` at 1e-15 C. The net that ran away was the output of the next segment's input stage, the bench's load on ``tap1``, which drove 0.15 fF alone and rang to 13.5 V, as the load stage of the table run once did. With ``chgtol`` at 1e-16 C the run went through at half as much CPU again. That stage now carries the tap-0 load, unit 1 and the first coarse mux, as inside a segment, and the detector's input stage carries its sampler. Bench ``supply`` still has the bare stage.

Edges of the supply ramp
   Since every run starts from zero, a node can cross half supply while the supply ramps. The table run at ff_cold counted one edge too many. Edges before the clock starts are no longer counted.

Folded table around a carry
   The preset was first found by a straight line through three codes eight apart. At ss_hot the span crossed a carry, where the raw table folds because sixteen loads fall short of a step, and the fit gave a wrong code. The bench now measures nine neighbouring codes and takes the nearest.

Two Icarus co-simulations in one ngspice run
   A second ``d_cosim`` instance with ``simulation="ivlng"`` reported "mismatched XSPICE/co-simulator input counts: 30/0" and ngspice crashed, because the shim loads one libvvp per process. The behavioural line and the controller were put into one Verilog top (``ks_loop_behav``) with one input and one output vector.

Wire loads counted twice
   The detector carries its own 1 fF branch wires on ``data`` and ``ck_line``. The first analog top also put 1 fF on the detector branch and on the master's output, which would have loaded the master's last segment with 2 fF against 1 fF on the others, a systematic error of the line. The top and the master no longer add them.

Start-up of the transistor loop
   The first co-simulation wrapper reset the controller for four ``ck_div`` cycles and wrote the preset over the register port, so tracking began 25 ns into the run, a third of the loop's CPU budget. ``ks_ctrl`` now takes the reset values of MODE, PRESET_L and PRESET_U as parameters and splits a preset into (C, x) in one cycle by restoring division. The wrapper drives the preset code onto the line from time 0, and tracking starts about 5 ns into the run.

Icarus and the logic benches
   A ``case`` on a string plusarg crashed vvp (operand width mismatch), so the bench uses an if/else chain. ``$isunknown`` on a wide concatenation inside an edge-triggered block reported unknowns that a printed value did not show, so the outputs are copied to a variable first. Icarus prints a "sorry" for every constant select inside ``always_comb``, so the next-state block is ``always @*``. A bottom-limit case first ran at T = 100 ps, where ``ck_div`` is faster than the 1 ns analog settling, and read stale samples; it now uses a slow plant at 312.5 ps.

Collapsed time step at the sampler
   A CI run of bench ``loop`` at ff_cold stopped at 11.85 ns with a maximum step of 1.5 ps, at a sampling instant, with ``xn`` and ``xp`` above the supply. The earlier ``benches/detector.sp`` at ff_cold, with the line swept from −3 to +3 ps of one period in steps of 0.1 ps at 1.5 ps, stopped in 29 of 61 runs. There the net that ran away was the bare output of one of the bench's own load stages on ``ck_line`` (4.9 V, 12 V and then −32 V in three accepted steps), as in the table run above. The bench now drives both sides as in the top (next entry), with no bare net, and still stopped in 7 of 41 runs from −2 to +2 ps. A short deck of the whole top before the branch drivers, at a fixed code (L = 230, U = 46, a line of 318.0 ps), with the input period swept from 315 to 321 ps, stopped at 2.81 ns.

   In both decks the stop falls on the rising edge of ``clk`` at the sampler, also while ``inp`` is still low and at a line 20 ps long, far from the crossing, and gear stopped too (3 of 10 offsets). The data edge does lift ``xn`` 0.12 to 0.18 V above the supply through the overlap of the 16-fin input device, but it does so in every run that goes through. The cause is the step control. ngspice's default charge tolerance (``chgtol``, 1e-14 C) is about fifty times the charge on a sampler node (near 2e-16 C), so the truncation error never shortens the step, and trap crosses the clock's kick and the regeneration in 1.5 ps steps. With ``chgtol`` at 1e-16 C every run went through: 11 of the stopping offsets of the earlier bench, the 10 chosen offsets and the whole sweep of the new one, and the top deck to 3.3 ns. The whole top with the branch drivers, at the same code and sweep, stopped at 0.61 ns without it and ran through 10.3 ns with it, both at 1.5 ps. Each of its 32 input cycles had one line edge, ``xn`` peaked 0.18 V above the supply, and ``pd_late`` turned from late to early where the line crossed the period.

   Changes to the sampler only moved the stops. Of 10 offsets at ff_cold, 7 stopped with the sampler as it is, 4 with 0.2 fF more on ``xn`` and ``xp`` (what the kit's extracted cells put on a diffusion node shared by about 20 fins), 3 with the same also on ``outp`` and ``outn``, 6 without the precharge of ``xn`` and ``xp``, 2, 0 and 2 with a gate load of 24, 32 and 64 fins on ``clk``, and 7 with ``itl4`` at 60. ``chgtol`` at 1e-15 C left 6. The sampler is unchanged.

   The tolerance costs time points where edges meet: 7 to 11% more in the detector bench and 60% more in the top deck at ff_cold (1,138 against 710 a nanosecond), about what the retry at 1 ps costs. The top with the branch drivers took 55 CPU seconds a simulated nanosecond with it. ``benches/detector.sp`` sets it and keeps the sweep at 1.5 ps as its last part. The bench library's retry after a collapsed step now sets it, in place of the earlier maximum step of 1 ps, and the reference run of the two-run form sets it from the start (The loop at ff_cold, below).

Noise of the first step's sram device
   Bench ``model`` at tt stopped in the noise estimate with "no noise spectrum of nmos_sram": the path at the tt preset passes the first step cell, whose sram NMOS had no device noise run. The device noise runs now cover the sram flavours as well, and the bench at tt ran through.

Refinement pair across two step carries
   Bench ``model`` at ff_cold gave 2.0 fine steps for ``cal_ripple_error``. Refinement took its edges at C − 1 and C − 2 wherever the lock code's x was below 16, and that span crosses two step carries for most x, against the one that the span from 0 to U crosses. At ff_cold sixteen loads are 1.19 fine steps longer than a step, so each carry in the span adds about 2.3 codes. The ripple moved the lock code at 2.2 and 2.4 GHz from x = 16 to 13 to 15, which switched the pair and gave U 45 or 46 against 42 quiet and a carry of 42.1 to 42.7 codes in the table. The lower pair is now taken only where x is below 4 (RTL and model alike), and the model alone on the same tables and sensitivities gives 0.5 fine steps at every corner. A lock code with x from 64 − U to 31 still puts two carries in the upper pair's span, quiet or not, so at ff_cold U reads 45 or 46 at 2.0 and 3.2 GHz. That stays open with the calibrated rows, since the remedy is steps that match the loads.

The loop at ff_cold
   The full loop at ff_cold collapsed at 0.61 ns at 1.5 ps, and its retry with ``chgtol`` at 1e-16 C was cut at 50 ns, while the model put lock 56.25 ns after the first ``ck_div`` edge: the run could not lock inside the bench's time. A corner other than tt now takes the two-run form when the model's lock time, the start and one window come to more than 50 ns (62.8 ns at ff_cold, 44.0 ns at ss_hot). The reference run on transistors takes the finer tolerance from the start; at 1.5 ps it ran at about 85 CPU seconds a simulated nanosecond, so it now ends one ``ck_div`` cycle after the first move of L (a flag of the co-simulation wrapper, compiled in for that run only) instead of after ten windows. The first search for that move read the code monitor's start from 0 as a move down; it now counts a move only after the monitor has stood at the start code.

Run time of bench mismatch
   Each run of bench ``mismatch`` is one transient of the analog top (2,007 transistors) over 3.78 ns, at about 27 CPU seconds a simulated nanosecond, 93 to 116 s a run. The nominal run and 24 seeds took 2,527 s (``signoff sim`` at tt), against the 20 minutes of the plan. A setting lasts its low pulse (156 ps), the code's settling (160 ps) and the rising edge's passage through the line, and at the top code that passage alone is 1.2 ns, so the four settings take 3.46 ns after the 0.32 ns in which the line settles at code 0. ngspice took a time point every 1.45 ps on average, nearly always the 1.5 ps limit, with 4.1 Newton iterations a point while edges ran against 2.4 in a quiet circuit, and nine tenths of the time went into device evaluation. The master line with its branch and loads, about 1,300 transistors, would by the same rate a transistor take about 65 s a seed over that schedule, 26 minutes for 24 seeds, so 20 minutes cannot be met while the line is simulated as it sits in the top.

   The run starts with the input high, so the line settles without an edge of its own (0.13 ns less than a warm-up edge), and uses KLU (6 % less). An operating point at code 0 took 1,646 iterations of gmin stepping, about 23 s against about 9 s for the settling it would replace, and reltol, abstol and vntol at 3e-3, 1e-9 and 1e-4 cut the iterations by 7 % only, so neither was taken. A settling time of 15 ps after each code change made the run 0.44 ns shorter, but the falling edge then crossed half-switched selects and the offsets moved by up to 0.45 ps.

   A maximum step of 3 ps, tried on the nominal run and seeds 101 and 102 (``signoff sim``, tt), collapsed the time step in the nominal run and in seed 101, whose retries at 1e-16 C took 182 s for the nominal run against 160 s at 1.5 ps on the same machine, and the nominal offsets moved by up to 0.17 ps (top code, rising) while the top code's segments came out 1.1 ps longer. It was not taken.

   A lighter netlist for the seed runs was tried and not taken. The 29 code latches hold a static code with the latch open, so a seed netlist kept only each latch's output stages and drove their inputs from an ideal inverter through 2 kOhm, and the detector lost its SR latch and retiming flop, 1,803 transistors against 2,063 in ngspice's expanded netlist. A purely ideal latch, E sources on both outputs, lowered every falling offset by 0.29 to 0.38 ps, and output stages driven ideally moved the top code's falling offset by +0.25 ps, because the fine node's edge kicks the selected step select by 26 mV and the offset follows how its driver recovers. Each removed device had to keep its ``agauss`` draw in a resistor from ground to ground, since ngspice takes every draw from one stream in line order. Run without mismatch, the lighter netlist gave offsets within 0.008 ps of the top, and the 24 seeds gave ``slave_3sigma_ps`` of 4.342 ps as before. A seed took 121 s against 136 s beside each other, but the bench must also run the lighter netlist once against the top to show it neutral, and the whole bench took 2,668 s (``signoff sim`` at tt) against 2,567 s in CI run B. The saving is lost in that run and in the spread of the machine's load.

Segment bench of bench mismatch
   Bench ``mismatch`` runs at every corner, and its 24 runs of the analog top took 2,855 s at tt alone, so it now has two parts. A nominal run of the slave path against the master, without mismatch, gives the mean offset of each edge and setting. Eight seeds of a segment bench give sigma. There the four master segments and the slave segment run side by side, each from a branch driver of the input buffer and with the loads that the analog top puts on its input and output, and the five segments of a seed are five independent draws. A chain of the five, each segment with its own code as the table deck times its chains, would end only once the top code's rising edge had passed all five segments, about 1.6 ns more at ss_hot than side by side. Every run sends its longest setting first, so it ends on a short one. A seed run lasts 1.57 ns at ss_hot on about 1,660 transistors, against 4.49 ns on about 1,950 for the nominal run.

   Starting both decks from their operating point was tried (``signoff sim`` at ss_hot and ff_cold, 7a1e02b). Plain Newton found none. Gmin stepping took 4.3 s a seed and 7.4 s for the nominal run at ss_hot, source stepping failed on the nominal run and on seed 107 there, and at ff_cold every method failed on seeds 104, 105 and 108, with the settled levels given as initial values too. A start from zero with the supply ramp lasts as long as the top code's chain takes to settle. The segment runs therefore start from the settled level of every chain node (``.ic`` with ``uic``). Their first falling edge at the top code then comes 4.3 ps later than from the operating point at ss_hot, because the select stacks' inner nodes start at zero. On the same draws the top code's sigma moved from 1.273 to 1.274 ps rising and from 1.544 to 1.554 ps falling (a9675eb against 7a1e02b), and every other setting gave the same sigma to the last digit. The nominal run keeps its supply ramp at code 0.

   At ff_cold the nominal run collapsed its time step at 0.60 ns, where the detector's sampler regenerates on the line's first rising edge, and the retry at 1e-16 C runs the whole deck again. The nominal run now holds the analog top's blocks with the detector's wires and input stages but without its sampler. At tt its offsets came out within 0.001 ps of the earlier bench's analog top with the sampler. At ss_hot they moved by up to 0.32 ps against the start from the operating point of 7a1e02b (top code, falling, from −0.666 to −0.342 ps), where the pulses also came in another order.

   ngspice takes every ``agauss`` draw from one stream in line order, so any change of the deck ahead of the segments gives every segment new draws. When the spare branch output's load became an input stage and a unit instead of a whole segment input, the worst figure at ss_hot went from 6.242 ps (top code, rising) to 5.846 ps (top code, falling), and the top code's rising sigma from 1.717 to 1.273 ps (ec3146f against 7a1e02b). That is within the spread of an estimate from 40 draws, whose standard error is about 11 % of sigma, and it is why ``make mismatch-seeds`` runs 40 seeds at ss_hot.

Run time of bench flow
   The flow first took 1,131 s of CPU on one thread (``flow/logic.tcl`` at 67e35e2 as ``make flow`` runs it, under ``/usr/bin/time``), 800 s of it in detailed routing. The router's pin access took 65 s, global routing's own 69 s, and the router then needed four passes of 80 to 251 s for 4,505 nets. Its first pass left 1,116 violations, most of them end-of-line keep-out on M2 (414) at the cell pins. A later pass reroutes the regions that hold violations, and with violations all over the core the second and third passes cost nearly as much as the first. Nothing outside the two routing steps took more than 28 s, and a step with nothing to do, such as macro placement here, still takes about 8 s to load the design and both corners' Liberty.

   Four settings were run, one after the other, each as a whole flow on one thread. A lower placement density spread the cells over the whole core, where at 0.6 they had kept off its left and bottom strips and stood at a density of about 0.55 elsewhere. A site of padding on each side of every cell, with the density taken 5 % above the padded cells' uniform spread (``PLACE_DENSITY_LB_ADDON``), left the router's passes as they were but cut both pin-access runs to about 25 s. Holding back half the tracks of M2 and M3 in global routing, against a quarter in the platform's own file, moved wire to M4 and M5 (13.8 and 8.3 % of their tracks against 6.8 and 3.1 %) and left 961 violations after the first pass, and the passes took 603 s against 709 s. The metrics and IR-drop reports, which no figure reads, were left out from the second trial on.

   =========================================  ============  ==============  ================  =======  ==========  ======  =======  =======
   Setting                                    Synthesis to  Global routing  Detailed routing  Whole    Violations  Passes  Setup,   Hold,
                                              CTS           (pin access)    (pin access)      bench    after the           slow     fast
                                                                                                       first pass
   =========================================  ============  ==============  ================  =======  ==========  ======  =======  =======
   as before (density 0.6)                    158 s         100 s (69 s)    800 s (65 s)      1,131 s  1,116       4       32.8 ps  25.1 ps
   density 0.45, no metrics                   146 s         94 s (57 s)     848 s (57 s)      1,164 s  1,135       6       34.0 ps  28.5 ps
   padding of one site, density 5 % above it  141 s         50 s (23 s)     754 s (27 s)      1,009 s  1,157       4       22.9 ps  28.5 ps
   the same, M2 and M3 held back by half      135 s         49 s (23 s)     651 s (26 s)      915 s    961         4       31.7 ps  28.6 ps
   M2 and M3 held back by half, no padding    141 s         118 s (91 s)    770 s (67 s)      1,102 s  973         4       37.7 ps  24.8 ps
   =========================================  ============  ==============  ================  =======  ==========  ======  =======  =======

   Every run ended with no route violation and every slack met at both corners. The lower density was not taken: its first pass took 233 s against 203 s, and one violation left after the fourth pass cost a fifth pass of 116 s. The last setting is the flow's now, and bench ``flow`` of ``signoff sim`` at ea5aedf gave its rows again (Control logic, Logic flow) and the same violations after each pass. Its steps took 989 s against 872 s in the trial, and its first pass 250 s against 191 s, so the CPU of one run moves by about a tenth from run to run on this machine, and the gain of the settings is about 10 to 20 %. The two routing steps still take about three quarters of the bench, most of it in the router's first two passes (191 and 232 s). OpenROAD's ``check_drc`` on the routed design lists violations that the router's last check does not: 30 with the settings before, 68 with the padding alone, 50 with both (the same 50 before the fill cells are placed) and 28 with the held-back tracks alone, which ran last and saved only 29 s against the settings before. The padding therefore costs about 20 of these violations. Their cause is not known, and that item stays open. The earlier trials of routing up to M5 only (999 s in detailed routing) and of 30 and 50 % core utilisation (about a tenth either way) kept the placement density at 0.6, so the cells stood as close together as before.

Collapsed time steps without the finer tolerance
   At ff_cold the table run stopped at 2.34 ns and named ``window_load1``. The net that ran away was ``next_load``, the output of the bench's own load stage behind the next segment: an slvt stage whose only load was 0.12 fF of wire, which went from 0.78 to 0.46 V in one accepted step, after which Newton failed at every smaller step. With the gate of a unit on that net the whole table run at ff_cold went through at the default charge tolerance (232 s, against 339 s for the collapse and the retry at 1e-16 C). The same gate now sits on the other load stages that stopped a run at ff_cold: the supply bench's two, behind the master segment and on the detector's data input (its ripple run stopped at 0.52 ns), and those of the noise estimate's probe and kick runs (0.45 ns) and of its supply-sensitivity run (0.92 ns) in bench ``model``. Each of those runs went through at the default tolerance with it.

   The loop's reference run at ff_cold stopped at 0.61 ns, at the first sampling instant, with nothing bare near it. ``benches/detector.sp`` at ff_cold, taken to its first sampling instant at 21 line offsets from −2 to +2 ps, stopped in 8 of 21 at 1.5 ps. At the stop the sampler's ``clk`` rises by 0.3 V in one step while ``tail`` falls by 0.3 V and ``xn`` stands 0.1 V above the supply. Newton fails across that step, and from then on it failed at every smaller step down to 2e-24 s, with backward Euler and with gear as well, so the run cannot recover. Changes to the sampler and its loads only moved the stops: 0.3 fF more on ``xn`` and ``xp`` left 4 of 21, on ``tail`` 3, on ``outp`` and ``outn`` 6, on ``clk`` 5, the sampler without its trim 11 and without its precharge 6. ``itl4`` at 100, ``gmin``, ``reltol`` at 3e-4 and KLU left 7 or 8, and a truncation-error watch on the voltages of the sampler's nodes alone (a copy of each node into 100 fF) 2 to 3. A maximum step of 1.25 ps or 1 ps left none, and at 1 ps the detector bench's whole sweep (41 runs of 2.85 ns, eight sampling instants each) ran through. At tt and ss_hot all 21 ran through at 1.5 ps and at 2 ps. The sampler carries the specified wire on every net, and its fast regeneration is what its offset and resolving time need, so the design is not the cause. The transistor runs of bench ``loop`` therefore take a maximum step of 1 ps at ff_cold, where the global tolerance of 1e-16 C had tightened the step at every node of the circuit. The reference run at ff_cold then ran through at 43 CPU seconds a simulated nanosecond, against 112 at 1e-16 C. ``benches/detector.sp`` no longer sets the tolerance, and its last sweep takes the loop's step of the corner. At ff_cold it gives an offset of +0.37 ps and a resolving time of 13.8 and 18.8 ps within 0.04 ps of the threshold, and its sweep at 1 ps went through in 41 of 41 runs. At tt the offset is +0.14 ps, the resolving time 22.6 and 18.2 ps, and the sweep at 1.5 ps went through in 41 of 41.

   The tolerance also moves the figures at ff_cold. The loop's partial table there, run again at the same maximum step of 1.5 ps with 1e-16 C and at 0.5 ps with the default tolerance, gives rising delays 0.166 ps and 0.290 ps shorter a segment on average, and the difference from the 0.5 ps run ranges from 0.24 to 0.49 ps over the rows. So bench ``line`` at ff_cold and the default tolerance gives Tmin 0.17 ps longer than the CI run at 1e-16 C, U 41 to 45 instead of 39 to 44, and a largest calibrated step of 2.195 instead of 3.083 fine steps (README). The calibrated rows at ff_cold rest on differences of about half a fine step that the step size alone moves.

Ten reference cycles
   The reference run of the two-run form ran until one ``ck_div`` cycle after the first move of L, about 19 ns at ff_cold, because the controller first spends eleven ``ck_div`` cycles in the reset synchroniser and in loading the preset (C = 4). The co-simulation wrapper of the reference run now boots the controller on a clock of its own at time 0, through the same reset and load, and hands it ``ck_div`` once it tracks. Its first window therefore takes the samples of the run's first three ``ck_div`` edges, and the first decision falls in the fourth cycle. The controller itself is unchanged. The run ends after ten ``ck_div`` cycles from the first edge. At ff_cold (``signoff sim``) it started from L 201 with the line 1.217 ps long, moved down at 4.08 ns and again at 9.08 ns, counted eleven ``ck_div`` edges for 41 input edges, and took 556 s of CPU against 2,500 s before.

Reference run from the settling run's lock code
   The reference run first started from the longer code of the settling run's held window, L 202 at ff_cold, where the transistor line was 1.954 ps longer than the period, and its static error took every cycle from the fourth onwards as the loop moved down. It now starts from the held code whose mean line error lies nearest zero (L 201 beside L 202), and its static figures take only the cycles whose code lies within the codes that the settling run held. Bench ``loop`` at ff_cold (``signoff sim`` at 980dfbc) then gave a line 1.32 to 1.35 ps long at L 201, +0.21 to +0.25 ps at L 200 and −0.43 to −0.48 ps at L 199 on transistors (read from the waves), and the loop moved down at 4.08 and 9.08 ns, so eight cycles count. The transistor loop locks one to two codes below the settling run, whose line is the table's with the bridges' latency fitted at the preset. The table deck takes a charge tolerance of 1e-16 C and the transistor run the default one, and at ff_cold the finer tolerance gave rising delays 0.17 ps a segment shorter at the same step (Collapsed time steps without the finer tolerance), which over the master's four segments is of the size found here. That cause has not been run apart, and the settling run is unchanged.

Committed tables behind the table deck
   The tables in model/tables were written by ``make tables`` before the table deck kept the whole drive and next segment, and the clean-clone CI run of 36e9bc1 measured tables that differed from them by up to 0.031 ps at tt, 0.004 ps at ss_hot and 0.083 ps at ff_cold (falling step 7 at the 156.25 ps pulse). The logic, supply, glitch and mismatch benches had taken their lock codes from the stale files. When bench ``model`` began to take the committed tables instead of measuring its own (570 to 700 s of CPU a corner), they were written again from that run's line folders (``make tables TABLES_FROM=...``), and bench ``line`` now compares its own table run with them at wire 1 and fails above 0.1 ps. The loop's partial table is a shorter deck and differs from the full one by up to 0.65 ps on the falling coarse rows, so the loop at first kept measuring its own (next entry). KLU in the table deck, tried at tt (``signoff sim``, table part, both beside each other), took 465 s against 479 s and moved rows by up to 0.067 ps, so it was not taken; the run without it gave the committed tt tables to the last digit.

Next segment of the table deck
   The table and carry runs loaded the last segment of their chain with a whole segment held at code 0, about a third of the table deck's transistors and a sixth of the carry deck's. Only its input stage loads that output, so the deck now ends in the input stage with what it drives inside a segment (the tap-0 load, unit 1 and the first coarse mux), the load that bench ``glitch`` already used. Bench ``line`` at tt (``signoff sim``) took 1,168 s of CPU against 1,671 s, its table run 291 s against 470 s. The rows moved by up to 0.051 ps at tt and 0.008 ps at ss_hot, but at ff_cold and the 156.25 ps pulse the long coarse rows moved by up to 0.184 ps (C 11 to 14), over the 0.1 ps that bench ``line`` allows against the committed tables. Code 0 and C 11 to 14 at ff_cold, run with both decks at a maximum step of 0.5 ps, agree within 0.001 ps, while the 1.5 ps step alone puts those rows 0.13 to 0.57 ps longer. The difference is therefore the time grid's and not the load's, and the committed tables were written again from the new deck (``signoff sim`` at 7909204, table part at ss_hot and ff_cold and the whole bench at tt). doc/startup.rst followed, where two of the model's ff_cold relock cases fell from 132 to 116 cycles.

Partial segment table for the loop
   The loop reads the segment table only around the 3.2 GHz lock code, which lies at C = 4 or below at every corner, and at rows 0 and 4 of the coarse part and the first and last fine rows for U. Bench ``loop`` measures coarse rows 0 to 5 and steps 0 and 1 with every load and the half load, 26 rows of 42, and the model accepts such a table where it is told (``--partial``). Its step run refuses a code outside the table and a preset in the top coarse row, and the behavioural line of the settling run stops on such a code. At ff_cold the table took 138 s of CPU against 339 s before.

   At wire 1 the loop now takes the committed table of the 156.25 ps pulse, as bench ``model`` does, and measures the partial table only at another wire load. The three corners were run once each way (``signoff sim``, the CI run of a62b737 against the change). The presets (L 135, 60 and 202), the lock times, the static errors and the powers came out the same. At ff_cold the model's relock after the step fell from 56.25 to 51.25 ns, the figure that bench ``model`` gives on the same table, and the agreement with the settling run (52.82 ns, unchanged) went from 6.5 to 3.0 %. The bench took 1,118, 1,052 and 761 s of CPU against 1,315, 1,214 and 981 s.

Five kicks a node in the noise estimate
   The noise estimate's kick run was cut to five kicks a node, at −2.5 to +2 transitions from each node's crossing, starting at input cycle 2, with the coarse units below the tap sharing unit 1's measured sensitivity. At tt it gave a random jitter of 0.211 ps against 0.220 ps and took the bench from 451 to 380 s of CPU (``signoff sim``). In the clean-clone CI run of 3116102 the estimate at ss_hot failed, because a node's sensitivity was still 38 % of its peak at the grid's end, where the estimate needs the kicks to span the transition. The seven kicks a node came back.

Run time of bench model
   Bench ``model`` took 470, 405 and 554 s of CPU at tt, ss_hot and ff_cold in CI run E, against the plan's 8 minutes a corner. At ff_cold, by ``signoff sim`` of 692b2c9 (579 s, with the machine at a load of about 9 on its 8 cores), the kick run of the noise estimate took about 445 s, the supply run 74 s, the probe run 20 s and the model itself 39 s, the ngspice runs shared out by their time points and transistors. Each ngspice run keeps the time step at its 1.5 ps maximum for most of its points, and each kick's breakpoints add about a dozen time points to every copy of the path. Four changes were taken, and none of them moved a figure of the model.

   * The model's relock cases run lock, 16 held windows and refinement before standby, about 12,000 ``ck_div`` edges, and none of it depends on the sign of the drift that follows. Both signs now start from copies of one such run. The supply slope is interpolated in plain Python with the sum that ``np.interp`` makes, and the plant looks each code's delay up once a case. Before the lookup was added, the model took 20.3 s against 40.6 s on the ff_cold tables and printed the same figures.
   * The supply, probe and kick runs end once the last edge that they measure has passed, the supply run 0.7 of a period after its last code's rising edge instead of 1.6 and the probe and kick runs at the end of their last cycle instead of 0.9 of a cycle after it. Their waveforms are the same up to the new end.
   * The kick run's two quiet cycles are its first two input cycles, where both copies see the same whether the path has settled or not, and the kicks start at the third instead of the ninth. The probe shows every node crossing half supply in the second input cycle within 0.0005, 0.0077 and 0.0003 fs of its crossing in the fifth at tt, ss_hot and ff_cold (input cycle 0 is 101 to 715 fs off), and the plan now fails if a kicked cycle is more than 1 fs off. At ff_cold every kick's shift stayed within 0.001 fs except those on ``xinbuf.m``, whose kicks fall on the clock's ramp and moved by up to 6.8 fs, and ``noise_inbuf_ps`` went from 0.0329 to 0.0330 ps. A first form of the change, with the quiet cycles in the third and fourth input cycles, moved the same kicks by up to 13 fs and those on ``xout.m2`` by up to 4 fs.
   * The probe run simulates one copy of the path instead of two. The second copy is the same circuit, and at ff_cold the kick plan came out the same to the last digit.

   ===========================  =======================  ==========================
   At ff_cold                   692b2c9                  800f21c
   ===========================  =======================  ==========================
   Supply run, time points      4,015                    3,408
   Probe run, time points       1,481 (two copies)       1,281 (one copy)
   Kick run, time points        16,620                   15,102
   Model, CPU                   39 s                     18.2 s
   Bench, CPU                   579 s                    485 s
   ===========================  =======================  ==========================

   Both runs shared the machine with other runs at a load of 7 to 9 on its 8 cores, where the CPU of one run moves by about a tenth. Run beside each other later, 692b2c9 and 800f21c took 626 and 538 s at ff_cold, 14 % less against 16 % in the table, so CI run E's 554 s would come to about 465 to 475 s. The same bench at 1f22d61 took 554 s in a later run on a less loaded machine, so only runs made beside each other compare. At tt and ss_hot the bench took 415 and 366 s at 689263b, whose bench is that of 800f21c, against 470 and 405 s in CI run E, and gave run E's figures.

   Four more were tried or checked and not taken. Six kicked copies in place of three, run once at ff_cold by hand with the plan's levels taken at 0.7 V, so that only its time points count, cut the kick run to 9,368 time points, but over seven copies instead of four, which is 65,600 copy time points against 66,500, because every kick's breakpoints cost points in every copy. The supply run on the two outer supplies alone, with the delay at vdd taken as their mean, moved their delays by up to 0.038 ps as the deck changed, and the slope at C 12 went from −206.1 to −207.6 fs a mV. Two relock cases under ripple at ff_cold then failed (``relock_cycles_ripple`` 8000 against 324), so the relock margin under ripple at ff_cold rests on well under a per cent of that slope as well as on the table. A supply period of 800 ps instead of 1 ns moved the delays by 0.03 to 0.05 ps and the slope to −209.9 fs a mV. The inner coarse units cannot take each other's sensitivity either, as at ff_cold unit 2's inner node gives 0.0224 ps of thermal jitter and unit 3's 0.0181 ps.

Run time of bench glitch
   Bench ``glitch`` took 326, 319 and 323 s of CPU at tt, ss_hot and ff_cold in CI run E, against the plan's 4 minutes a corner. It runs three transients, and each keeps the time step at its 1.5 ps maximum for most of its points, so its CPU follows the simulated time, the transistors and the Newton iterations of each point. The figures below are those of ``signoff sim`` at tt of 692b2c9, taken while the machine carried a load of about 9 on its 8 cores.

   ======================================  =========  ===========  ===========  ======
   Transient                               Simulated  Transistors  Time points  CPU
   ======================================  =========  ===========  ===========  ======
   Front end and latch window              1.14 ns    549          811          8 s
   1.89 to 3.2 GHz, 42 input cycles        13.95 ns   1,189        10,801       259 s
   1.6 GHz, 9 input cycles                 5.86 ns    1,189        4,208        94 s
   ======================================  =========  ===========  ===========  ======

   Of the 1,189 transistors, 728 are the slave path (406 of them in its 29 code latches) and 318 the master's first segment with the next segment's input stage, which times the latch window. The rest are the input buffer, the branches, the divider, the dummy windows, the master's complement inverters and the detector's data input. ngspice took 8,495 Newton iterations for the 2,157 time points of the fast run's first 3 ns, about 3.9 a point, and spent 92 % of its time evaluating the BSIM-CMG devices. With the clock held the same deck took 2.2 iterations a point, so a cycle in which edges run costs nearly twice a quiet one. 8,728 of the fast run's 10,801 points lie at the maximum step, and the others follow the breakpoints of the clock and the code sources. The time that no check reads (the 200 ps before the clock, input cycle 0 and the 350 ps after the last edge) is 1.08 ns of the fast run and 1.18 ns of the slow one, most of it quiet. Every other cycle is the take of an event or a steady sample that the bands of its codes need, and each event adds a whole ``ck_div`` period.

   Three changes were run on the fast run's first 3 ns (tt, the deck run by hand) and none was taken. The code, ``latch_open``, ``slave_hold`` and clock sources written as B sources on ``pwl(time)``, which set no breakpoints, cut the time points from 2,157 to 2,012 but took 8,625 iterations and rejected 24 points. ``.option bypass=1`` left the 8,495 iterations as they were, since the OSDI devices are not bypassed. Without the detector's sampler and reference the deck took 8,507, so no part of the front end holds the Newton loop back. ``signoff sim`` at ss_hot (8964660) and ff_cold (800f21c), whose glitch bench is that of 692b2c9, took 350 and 376 s and gave the figures of run E, so the bench stays at 320 to 380 s a corner. Four minutes would need about a quarter of its simulated time taken out, for instance the 1.6 GHz run or three of the fast run's ten ``ck_div`` periods, and each of these drops a case, so neither is done.

   The Newton tolerances were tried on the same 3 ns of the fast run (tt, dd10675's deck run by hand, one at a time with four runs at once), against 8,495 iterations and 52.6 s with the defaults. ``vntol`` 1e-5 V with ``abstol`` 1e-10 A took 8,396 iterations and 51.0 s, ``vntol`` 1e-5 V alone 8,457 and 51.3 s, ``abstol`` 1e-10 A alone 8,455 and 51.3 s, ``reltol`` 2e-3 8,339 and 55.6 s and ``reltol`` 5e-3 8,101 and 56.4 s, every run with the same 2,157 time points and no point rejected. The strobe, ``tap1`` and ``ck_slave`` edges moved by at most 0.002 ps with the looser ``vntol`` and ``abstol`` and by up to 0.013 ps with the looser ``reltol``. About four iterations a point are what the devices' own switching takes, so the tolerances are left at ngspice's defaults.

CPU time of the whole CI
   The budget is 200 CPU-minutes and 45 minutes on eight cores for the clean-clone ``.ci/run``, measured with ``/usr/bin/time``. Every run below had an empty HOME.

   ========  ===========  ===========  ======================================================================================================================
   Revision  Wall time    CPU-minutes  What changed before it
   ========  ===========  ===========  ======================================================================================================================
   36e9bc1   49 min 37 s  314.5        benches ``model`` and ``loop`` measured their own tables
   a62b737   37 min 23 s  235.2        committed tables in ``model`` and ``loop``, ten reference cycles, collapses cured at their cause
   6c2c998   54 min 27 s  336.9        bench ``flow`` and the faults added; up to nine processes at once
   13c1fb9   38 min 31 s  246.3        the table deck's last load, the settling run's step, the flow's placement and routing settings
   9e408b4   39 min 42 s  255.0        no bench changed; the flow's routing script sources the platform's own
   053268e   42 min 4 s   244.3        bench ``mismatch`` as the segment bench at every corner, the code drivers, the code at the deadline, both strobe edges
   445980f   40 min 29 s  232.5        no deck changed; the figures of every bench came out the same to the last digit
   ========  ===========  ===========  ======================================================================================================================

   In the run of 053268e (run F) the benches took, over their three corners, ``line`` 4,749 s, ``loop`` 4,019 s, ``mismatch`` 1,316 s, ``model`` 1,272 s, ``glitch`` 1,222 s and ``supply`` 604 s, and the flow, the logic bench, the faults, ``make all`` and ``make test`` 1,474 s together. Bench ``mismatch`` at every corner took half the CPU of its 24 runs of the analog top at tt alone (2,624 s in the run of 9e408b4). The loop at tt took 1,742 s against 1,347 s in run E: its run is 5 ns longer (above, Code deadline of the master) and its analog top carries the code drivers. The glitch bench took 394 to 415 s a corner against 319 to 326 s in run E with the same decks, so the machine's load moves a deck's CPU by a fifth or more. What is left over 200 CPU-minutes lies in benches ``line`` and ``loop``, whose simulated time the calibrated curves at both pulses and the full loops at tt and ss_hot set (Run time of bench line, Maximum step of 2 ps), and in bench ``glitch``, whose every cycle serves a case (Run time of bench glitch). The Newton tolerances, tried on the glitch bench, saved nothing (Run time of bench glitch).

Maximum step of the settling run
   The settling run of the two-run form took a maximum step of 0.5 ps, set when the whole loop at ff_cold ran only at that step. Its sampler is the loop's, which at ff_cold runs through at 1 ps, so the settling run now takes the loop's step of the corner. Bench ``loop`` at ff_cold, run both ways beside each other (``signoff sim``, the committed tables of 7909204), fitted the bridges at 10.07 against 9.87 ps and the divider at 36.24 against 36.27 ps, locked at 52.82 ns in both, and gave the same reference run (L 202, static error 0.032 ps, 1.5248 mW). The settling runs took 129 s of CPU against 238 s, the bench 762 s against 879 s.

Maximum step of 2 ps
   The full loop at tt was run once at a maximum step of 2 ps and compared with the same bench at 1.5 ps (``signoff sim``, the same table and preset L 135 with U 46). At 2 ps every code gave a line 1.03 ps longer (4.900 against 3.872 ps over the period at L 135), so the loop settled one code lower, dithering between L 130 and 131 instead of 131 and 132, and ``locked`` rose one window later.

   ========================================  =========  =========
   Figure                                    1.5 ps     2 ps
   ========================================  =========  =========
   Lock time from the first ``ck_div`` edge  45.01 ns   50.01 ns
   Relock agreement with the model           2.8 %      12.5 %
   Static error                              −1.443 ps  −1.350 ps
   Narrowest low pulse of the line           148.23 ps  147.95 ps
   Analog power                              1.2152 mW  1.2143 mW
   Time points                               36,362     30,469
   Simulated length                          51.6 ns    56.6 ns
   ========================================  =========  =========

   The line moved by 1 ps, the low pulse by 0.28 ps and the lock time by a whole window, so the loop keeps 1.5 ps. The larger step saved a quarter of the time points a nanosecond, and the later lock took most of that back.

Run time of bench line
   Bench ``line`` runs two transients at each corner. The table run is one segment behind a drive segment held at code 0, with a slot for each of the 40 row codes and a warm-up slot, timed by bounds. The carry run is a chain of four segments behind the same drive, one code a segment and slot, timed by the table. Every slot carries a 312.5 ps low pulse after at least 312.5 ps of high time and then a 156.25 ps low pulse after 156.25 ps of high time, so a slot lasts at least 937.5 ps. ngspice takes a time point about every 1.4 ps, nearly always at the 1.5 ps limit, with about four Newton iterations a point, and nine tenths of the time goes into device evaluation. The CPU therefore follows the simulated time and the number of segments in the deck.

   The bench at 692b2c9 was run at each corner (``signoff sim``, two corners at once, at a load average of 8 to 10 on the eight cores, so every CPU figure here runs high against a quiet machine). Each corner needed one round of carries, because the codes of the two worst U at each pulse span every x from the lowest U less 2 to the highest U less 1, and the carries of every U that the measured codes gave were therefore measured already.

   =======  ===================================  =======================================================  =======
   Corner   Table run                            Carry run                                                Bench
   =======  ===================================  =======================================================  =======
   tt       41.73 ns, 2.79 ns idle,              133 codes in 35 slots, 34.66 ns, 0.96 ns idle,           1,279 s
            29,571 points, 338 s                 25,580 points, 940 s
   ss_hot   41.73 ns, 2.79 ns idle,              178 codes in 46 slots, 47.36 ns, 3.15 ns idle,           1,447 s
            29,104 points, 311 s                 33,921 points, 1,134 s
   ff_cold  41.73 ns, 2.79 ns idle,              148 codes in 38 slots, 36.65 ns, 0.26 ns idle,           1,925 s
            33,651 points, 446 s                 33,863 points, 1,477 s
   =======  ===================================  =======================================================  =======

   The idle time is the high time before a slot's first pulse beyond its 312.5 ps, spent waiting for the codes to change. It is 1 to 7 % of a run. Shortening it would change the high time before each 312.5 ps pulse, on which the falling delays depend: the chain's falling delays at C 12 to 15 and the 312.5 ps pulse differ from the table's coarse rows by up to 1.17 ps at tt. No code is measured twice across rounds. A code that one pulse needs alone (15 at tt, 60 at ss_hot and 30 at ff_cold) is measured at both in the same slot. A slot with the 312.5 ps pulse alone would save 312.5 ps, but the next slot's 312.5 ps pulse would then follow a 312.5 ps low pulse instead of a 156.25 ps one, so it was not tried. The table rows cannot move into the chain either, since the chain's codes at x = 0 differ from the table's coarse rows by up to 0.28 ps on rising edges at tt, over the 0.1 ps to which the committed tables are held.

   The charge tolerance was tried on the first 8 ns of each carry deck above, run alone in ngspice one after the other, at the bench's step of 1.5 ps with 1e-16 C and with the default 1e-14 C, and at 0.5 ps with 1e-16 C as the reference for the time grid. Every delay of the four segments was compared with the reference run.

   =======  =====================  =================  ==========  ======  ==================================
   Corner   Step, tolerance        Points (rejected)  Iterations  CPU     Delays against the 0.5 ps run
   =======  =====================  =================  ==========  ======  ==================================
   tt       0.5 ps, 1e-16 C        16,356 (1)         57,110      555 s
   tt       1.5 ps, 1e-16 C        6,200 (335)        25,487      243 s   +0.134 to +0.445 ps, mean +0.276
   tt       1.5 ps, default        5,709 (0)          23,850      196 s   +0.147 to +0.468 ps, mean +0.297
   ff_cold  0.5 ps, 1e-16 C        16,354 (1)         60,781      571 s
   ff_cold  1.5 ps, 1e-16 C        8,945 (1,699)      36,370      309 s   +0.005 to +0.448 ps, mean +0.198
   ff_cold  1.5 ps, default        5,695 (0)          25,332      247 s   +0.170 to +0.670 ps, mean +0.390
   =======  =====================  =================  ==========  ======  ==================================

   Every run went through without a collapsed step. At tt the default tolerance moved the delays by 0.02 ps on average, a tenth of the 1.5 ps step's own error. At ff_cold it doubled the step's mean error and moved the delays past the range that the step alone gives.

   The whole bench was then run with the default tolerance in the carry runs and 1e-16 C kept in the table runs, at 38dc944 in the same way. The table run is the same deck in both, so its CPU shows the change in the machine's load between the two. Each cell gives the run at 692b2c9 first, and the figures are the worse of the two pulses.

   ================================  ==================  ==================  ==================
   Figure                            tt                  ss_hot              ff_cold
   ================================  ==================  ==================  ==================
   Tmax                              299.299, 299.385    404.694, 404.696    231.442, 232.247
   Calibrated curve, smallest step   −0.492, −0.421 ps   −1.502, −1.502 ps   −0.847, −0.785 ps
   Same at the 156.25 ps pulse       −0.169, −0.210 ps   −0.530, −0.535 ps   −0.290, −0.623 ps
   Calibrated curve, largest step    2.614, 2.640        2.601, 2.602        2.296, 2.235
   Edge skew over every code         3.666, 3.675 ps     5.378, 5.375 ps     2.298, 2.215 ps
   Measured carry less sum of parts  0.525, 0.584 ps     0.771, 0.771 ps     0.353, 0.933 ps
   Table run                         338, 351 s          311, 305 s          446, 426 s
   Carry run                         940, 858 s          1,134, 1,167 s      1,477, 1,138 s
   Bench                             1,279, 1,211 s      1,447, 1,474 s      1,925, 1,567 s
   ================================  ==================  ==================  ==================

   Tmin, the headroom, the units, steps and fine steps, the mux offset and sixteen loads against a step came out the same, and the committed tables still agreed to 0.000 ps. The first runs' edge skew is the analysis of Edge skew inside the calibrated curve on their own measured codes. At tt the carry run took 9 % less CPU, 12 % against the table run's load, and every figure moved by 0.09 ps at most, well inside the time grid's error there. At ss_hot the time step already stood at its limit, and neither the points nor the CPU fell. At ff_cold the carry run took 23 % less, but Tmax moved by 0.8 ps and the smallest step at the 156.25 ps pulse by 0.33 ps, more than the 1.5 ps step's own error on the table's longest rows (0.13 to 0.57 ps, Next segment of the table deck). The default tolerance is therefore taken in the carry runs at tt alone, and ss_hot and ff_cold keep the decks of 692b2c9.

   The plan's 10 minutes a corner is still out of reach. The pulses take 91 to 97 % of both transients' simulated time (41 table slots and 35 to 46 carry slots of at least 937.5 ps each), and the time step stands at its limit almost throughout, so the CPU is set by the codes measured and the segments that measure them. The carries of the two worst U at each pulse are what the calibrated curves need, and the table run holds the committed tables. A chain of eight segments would share the drive segment over twice the codes, but the schedule's error margins grow along the chain. Scheduled for the same first-round codes, it came to 185, 255 and 190 segment-nanoseconds at tt, ss_hot and ff_cold against 173, 237 and 183 for the chain of four, so it was not run.

Input buffer
~~~~~~~~~~~~

Shared clock net
   Master, slave, detector and divider took their clock from one net, ``ck_buf``, with about 4 fF and 66 gate fins on it, so segment 1 and the slave saw a slower edge than a segment driven by a segment, and the detector's data stage a slower edge than its clock stage. The input buffer now ends in ``ks_branch``, in which an inverter (slvt p10/n8) drives a shared net into three copies of the segment's output driver (p12/n9). Their outputs ``ck_master``, ``ck_slave`` and ``ck_data`` carry 1 fF each and feed segment 1, the slave and the detector. The divider stays on ``ck_buf``, ahead of the split, so it loads the three branches alike. The slave input also drives the slave's latch window, so the master and data branches each carry a ``ks_latchen`` as a dummy, with its timing input held low as the real one is at every rising edge. The branch cell and the two dummies add 52 transistors to the loop. The loop bench takes its input edges, and so the static error, from ``xtop.ck_slave``.

   ``benches/inbuf.sp`` runs the whole top at C = 2, step 0, with no loads, at 3.2 GHz (schematic). Delays from ``ck_in`` in the sixth input cycle:

   ========  ==============  ==============  ==============  ============  ============
   Corner    master rise     slave rise      data rise       rise spread   fall spread
   ========  ==============  ==============  ==============  ============  ============
   tt        24.907 ps       24.910 ps       24.907 ps       0.003 ps      0.218 ps
   ss_hot    30.723 ps       30.725 ps       30.722 ps       0.003 ps      0.025 ps
   ff_cold   20.812 ps       20.813 ps       20.812 ps       0.001 ps      0.228 ps
   ========  ==============  ==============  ==============  ============  ============

   The late edge is the falling edge of ``ck_slave``. The real window's NAND switches on that edge, while the dummies', whose timing input is held low, never does. Falling edges time nothing in the loop, since the line, the detector and the static error all use rising edges, but the spread is over the 0.2 ps of the budget at tt and ff_cold. A latch window with its own input, off the slave branch, would remove both the dummies and this spread. The table above is of the branch as first built; with the cells of 7e5a941 the same deck gives a rising spread of 0.19 ps at tt and 0.22 to 0.24 ps at ss_hot and two crossings (doc/crossings.rst).

   With the branches matched, the slave segment is still slower than segment 1 at the same code: 73.48 against 72.03 ps at tt, 102.63 against 101.78 ps at ss_hot and 55.76 against 55.42 ps at ff_cold. Against the mean master segment the slave is 1.00, 1.54 and 0.46 ps long. The difference lies inside the slave path and stays open.

Node of the static errors in the datasheet
   The datasheet drew ``ks_inbuf`` and ``ks_branch`` as two boxes with ``ck_buf`` between them, gave ``static_error`` and ``static_error_fall`` without the node they start from, and gave the strobe pin as ``ck_in`` delayed by a quarter period. Read so, ``ck_buf`` looks like the input buffer's output, and a PHY that matched its data receivers to it would place the strobe later than the rows promise by the slave branch driver's delay. The input buffer ends in the branch drivers (architecture, Blocks), and bench ``loop`` measures both errors from ``ck_slave``, the input buffer's output that the slave sees, so no figure changes. The datasheet and the README now say that the input buffer is ``ks_inbuf`` with ``ks_branch``, that both static errors start at ``ck_slave``, and that the strobe lags ``ck_in`` by a quarter period plus the insertion delay of the input buffer with its slave branch, the output buffer and the strobe tree, with the mean delay from the source that bench ``supply`` measures.

Detector bench driven as in the loop
   ``benches/detector.sp`` drove both inputs from ``ks_inbuf`` with bare load stages. Each side now leaves its own ``ks_branch``, whose other two outputs go into input stages with a unit and a mux behind them. The data branch carries the latch-window dummy, as in the top, and the line carries the dummy gate of the master's last segment. The sampler is unchanged, and the earlier bench with the new charge tolerance still gives +0.02 ps at tt. The offset moved by about +0.5 ps at every corner, because the data branch carries the window dummy and the line does not. With a window dummy on the line as well the bench gives +0.06 ps at tt. The offsets by bisection (schematic) are:

   ========  ===================  ===================
   Corner    earlier bench        bench as the loop
   ========  ===================  ===================
   tt        +0.02 ps             +0.53 ps
   ss_hot    +0.25 ps             +0.88 ps
   ff_cold   +0.33 ps             +0.72 ps
   ========  ===================  ===================

   These offsets are of the detector as first driven like the loop. With the cells of 7e5a941 the same deck gives +0.14 ps at tt (doc/crossings.rst), the figure of the entry on collapsed time steps at ff_cold.

   All three lie within ±1 ps, ss_hot with the least margin. The slow ramps flip at +0.55, +0.95 and +0.75 ps with no hysteresis, and the sweep at 1.5 ps ran through in 41 of 41 runs at every corner. A latch window with its own input would also remove this part of the offset.

Slave path
~~~~~~~~~~

Coarse latch slower than its window
   The slave's code latches drove the segment's select nets themselves. A coarse bit's two nets carry about 176 gate fins of the four ``ks_cmux`` cells, and the complement is driven through the latch's clocked inverter, two nfin-4 devices in series. After a change at its input the complement crossed half supply 40 to 60 ps later and settled after 80 to 120 ps. A short deck of the slave path alone (tt, schematic, by hand) had a 3.2 GHz input, a window input 78 ps behind it as ``tap1`` is at the lock code, ``stable`` high and ``latch_open`` low, so the window was open for 51 ps a marked cycle (``en`` from 439.1 to 490.3 ps). A change from C = 1 to C = 2 then left the slave at 79.5 ps, the delay of C = 3, in every later cycle, because ``c0`` never fell inside a window. A change from 2 to 1 gave 45.5 ps in the first cycle and took a second window, and 7 to 8 held the slave at 157.5 ps against 143.6 ps. An inverter pair between each coarse and step latch and the segment's nets took every one of these changes in the first window (56.3, 68.5, 143.7 and 131.5 ps) for 48 more transistors. The pairs were later removed, since the latch itself now drives its select lines through nfin-12 lvt stages off a lightly loaded storage node (Code latch on the select lines), which is stronger than a pair of ``ks_inv`` and costs no transistors in the path.

Slave against the master across codes
   Bench ``mismatch`` (``signoff sim``, tt, schematic, no mismatch) compares the slave segment, from ``ck_slave`` to its output, with a quarter of the master line, from ``ck_master`` to ``ck_line``, at code 0, the 3.2 and 2.46 GHz lock codes (C 2 tap 1 with three loads and the half load, C 4 tap 1 with one load) and the top code. Each setting sends one low pulse of 156.25 ps after the code has settled with the line high. With the latches straight on the segment the slave was 0.30, −0.05, 0.74 and 0.58 ps longer than the master's mean segment on rising edges and 0.74, 1.37, 0.93 and 1.41 ps on falling ones. The master's own segments differed by up to 1.4 ps at code 0 (41.24, 41.78, 42.16 and 42.67 ps rising), growing along the line.

   The cause was found with the same deck run by hand, each time with one change to the analog top (tt, schematic, the same schedule). Offsets are slave less mean master segment in ps, rising/falling.

   ============================================================== ============= ============= ============= =============
   Change                                                         Code 0        Lock 3.2 GHz  Lock 2.46 GHz Top code
   ============================================================== ============= ============= ============= =============
   none                                                           +0.30/+0.74   −0.05/+1.37   +0.74/+0.93   +0.58/+1.41
   slave output buffer replaced by an input stage                 +0.28/+0.72   −0.08/+1.35   +0.71/+0.92   +0.53/+1.38
   window gate on ``tap1`` replaced by a dummy ``ks_inv``         +0.29/+0.73   −0.05/+1.35   +0.74/+0.92   +0.56/+1.40
   slave fine and half bits from the code sources                 +0.31/+0.74   +0.02/+1.36   +0.77/+0.93   +0.67/+1.40
   slave coarse bits from the sources, complements by ``ks_inv``  +0.10/+0.12   −0.19/+0.86   +0.53/+0.11   −0.02/+0.31
   slave step bits from the sources, complements by ``ks_inv``    +0.23/+0.52   −0.29/+0.97   +0.53/+0.58   +0.30/+0.94
   master complements from ideal sources                          −0.26/+1.23   −0.25/+1.85   +0.84/+1.39   +0.86/+1.76
   every coarse and step net of master and slave ideal            −0.10/−0.16   −0.19/−0.24   −0.12/−0.23   −0.38/−0.37
   slave coarse latches through an inverter pair                  +0.60/+0.46   +0.26/+0.85   +0.64/+0.79   +0.17/+1.36
   slave coarse and step latches through an inverter pair (taken) +0.65/+0.23   +0.30/+0.47   +0.70/+0.43   +0.17/+0.89
   as taken, master complements by four ``ks_inv`` in parallel    +0.30/+0.59   +0.11/+0.79   +0.64/+0.80   +0.34/+1.13
   as the last, master true bits buffered by four ``ks_inv`` too  +0.22/+0.44   −0.15/+0.79   +0.53/+0.69   +0.23/+0.56
   ============================================================== ============= ============= ============= =============

   The output loads and the window gate move the offset by 0.05 ps at most, and the fine bits not at all. The coarse and step nets carry it. As an edge passes a select stack or a tri-state entry, the stack's inner nodes pull on the select gates through their gate capacitance, and a net that an nfin-4 inverter drives through 30 to 180 fins holds that disturbance for tens of picoseconds. Which nets an edge disturbs, and which way, depends on the code, so the offset moves with it. In the master the true bits come from the bench's ideal sources and each complement from one ``ks_inv`` shared by the four segments, whose net carries the disturbances of all four, so the segments grow longer along the line. With every coarse and step net ideal the offset is −0.10 to −0.38 ps at every setting, the part due to segment 1's sharper input edge.

   The inverter pairs of the previous entry, which were then needed for the window, also took the largest offset from 1.41 to 0.89 ps and the mean falling offset from 1.11 to 0.50 ps. The rising offsets span 0.17 to 0.70 ps against −0.05 to 0.74 ps before, and at the 3.2 GHz lock code the slave is 0.35 ps longer than before, which moves the loop's static error by about as much. Stronger complement drivers in the master removed up to another 0.3 ps at some settings and added as much at others, for 72 and 168 more transistors in every bench, and were not taken. What remains comes from the master's code nets, whose true bits the logic will drive in silicon through drivers that are not chosen yet, so it is not a fixed property of the analog top. The loop at a second rate, which runs the window as in tracking, was not run. The table above was made with the first code latch and the pairs; the offsets with the latch that drives its select lines itself are those of bench ``mismatch`` in the README.

Slave mismatch at ss_hot
   Over 40 seeds (``make mismatch-seeds`` at 7037079, 200 draws, schematic) one segment's sigma at ss_hot and the top code is 1.869 ps rising and 1.756 ps falling, so the slave less the mean master segment reaches 6.743 ps with its nominal offset (rising edge), against 6 ps. The eight seeds of CI (101 to 108) give 1.274 and 1.554 ps and a figure of 5.554 ps, the lowest of the five blocks of eight seeds in that run (1.274 to 2.566 ps rising). With the master's code drivers the nominal offsets changed and the sigma did not: ``make mismatch-seeds`` at 5b22ea6 gives the same sigma at every setting, a nominal offset of −0.626 ps at the top code's rising edge and a figure of 6.896 ps there, and the eight seeds of CI give 5.719 ps (top code, falling; clean-clone CI run of 053268e).

   A wider first stage in the unit and in both step cells (nfin 6 in place of 4 on both devices) was estimated and not taken. The cells were changed in a copy of the cell netlist under build/, and a copy of bench ``mismatch`` (5a4cc54) ran with the settings code 0, C 1, C 15 and the top code, with the corner headers of ss_hot and ff_cold and outside ``signoff sim``. ngspice draws the same normal numbers for the same seed and instance order and scales each by its device's sigma, so the 40 seeds compare pair by pair with the run above. At ss_hot and the top code sigma fell to 1.546 ps rising (0.827 of before) and 1.361 ps falling (0.775), while the nominal offset went from −0.473 to −0.832 ps, so the figure becomes 6.018 ps rising and 5.063 ps falling, still over 6 ps on the rising edge.

   In the nominal runs (master segment, rising edge) Tmin rose from 55.96 to 57.00 ps at ss_hot and the mean unit (C 15 less code 0, over 15) fell from 16.96 to 15.37 ps, which leaves the headroom about 0.5 ps larger. At ff_cold Tmin + 15 units fell from 176.2 to 162.9 ps (161.2 ps falling), against 157 ps. The step breaks the edge balance at ss_hot, because the first stage no longer matches the unit's equal fanout. C 15 gives 287.5 ps rising against 279.5 ps falling and the top code 377.8 against 369.8 ps, where the cells as drawn give −1.4 and −4.4 ps. A resize for mismatch therefore needs the unit's second stage or its p/n ratio set again as well, and the line bench's edge skew was not run with it.
