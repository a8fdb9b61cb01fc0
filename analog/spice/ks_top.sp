.subckt ks_top ck_in strobe ck_div pd_late latch_open slave_hold c0 c1 c2 c3 s0 s1 s2 s3 s4 s5 s6 s7 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 h vdd vss

* input buffer, logic clock and the three branches
* the detector carries its own wire on the data branch
xinbuf ck_in ck_buf vdd vss ks_inbuf
xdivider ck_buf ck_div stable vdd vss ks_divider
cstable stable vss {1f*cfac*wire}
xbranch ck_buf ck_master ck_slave ck_data vdd vss ks_branch
cbranch_master ck_master vss {1f*cfac*wire}
cbranch_slave ck_slave vss {1f*cfac*wire}

* The slave input also drives the slave's latch window. The master and data
* branches each carry a window of their own as a dummy, its other inputs held
* low, so the three loads match.
xdummy_master ck_master vss vss vss vss dummy_master_en dummy_master_enb vdd vss ks_latchen
xdummy_data ck_data vss vss vss vss dummy_data_en dummy_data_enb vdd vss ks_latchen

* master line, one period
xmaster ck_master ck_line tap1 c0 c1 c2 c3 s0 s1 s2 s3 s4 s5 s6 s7 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 h vdd vss ks_master

* bang-bang detector, samples the clock with the line
xdetector ck_data ck_line pd_late vdd vss ks_detector

* slave path, a quarter period
xslave ck_slave slave_out strobe tap1 stable latch_open slave_hold c0 c1 c2 c3 s0 s1 s2 s3 s4 s5 s6 s7 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 h vdd vss ks_slave
.ends ks_top
