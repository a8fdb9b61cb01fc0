.subckt ks_divider clk ck_div stable vdd vss

* two toggle stages, clk/2 then clk/4
Xhalf clk ck2 ck2b vdd vss ks_tspc
C1 ck2 vss {0.15f*cfac*wire}
Xquarter ck2 ck4 ck4b vdd vss ks_tspc
C2 ck4 vss {0.15f*cfac*wire}

* local wire on the unused complements
C3 ck2b vss {0.15f*cfac*wire}
C4 ck4b vss {0.15f*cfac*wire}

* The code leaves the logic's flops just after ck_div rises. Both stages are low
* only in the last input cycle before the next rise, so that cycle is the one in
* which the slave latch may take the code.
Xmark ck2 ck4 stable vdd vss ks_nor2

* output buffer to the logic
Xbuf ck4 ck_div vdd vss ks_inbuf
.ends
