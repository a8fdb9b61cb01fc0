.subckt ks_detector data ck_line pd_late vdd vss

* branch wires into the detector
C1 data vss {1f*cfac*wire}
C2 ck_line vss {1f*cfac*wire}

* input stages, one per side, so both edges see the same delay
Xdata data inp vdd vss ks_instage
Xclock ck_line clk vdd vss ks_instage
C3 inp vss {0.15f*cfac*wire}
C4 clk vss {0.15f*cfac*wire}

* mid-supply reference
* the decoupling is split between the rails so ref follows vdd/2 at every frequency
R1 vdd ref {40k*rfac}
R2 ref vss {40k*rfac}
C5 ref vdd {50f*cfac}
C6 ref vss {50f*cfac}

* sample on the rising edge of clk, hold through precharge, retime on the falling edge
Xsampler inp ref clk outp outn vdd vss ks_sa
C7 outp vss {0.15f*cfac*wire}
C8 outn vss {0.15f*cfac*wire}
Xhold outn outp late early vdd vss ks_srlatch
* local wire on the latch outputs
C9 late vss {0.15f*cfac*wire}
C10 early vss {0.15f*cfac*wire}
Xretime late clk pd_late vdd vss ks_retime
.ends
