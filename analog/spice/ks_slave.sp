.subckt ks_slave in out strobe window stable latch_open slave_hold c0 c1 c2 c3 s0 s1 s2 s3 s4 s5 s6 s7 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 h vdd vss

* Latch window. In tracking it opens only in the input cycle that the divider marks
* as stable, from two units after the master's first segment rises until the slave
* input falls. Timing it from the slave's own output deadlocked at power-up, where
* a latched code with no step selected keeps that output low. latch_open holds it
* open (reset, acquisition, standby) and slave_hold shut (refinement).
xwindow in window stable latch_open slave_hold en enb vdd vss ks_latchen

* code latch
xlatch_c0 c0 en enb lc0 lc0b vdd vss ks_codelatch
xlatch_c1 c1 en enb lc1 lc1b vdd vss ks_codelatch
xlatch_c2 c2 en enb lc2 lc2b vdd vss ks_codelatch
xlatch_c3 c3 en enb lc3 lc3b vdd vss ks_codelatch
xlatch_s0 s0 en enb ls0 ls0b vdd vss ks_codelatch
xlatch_s1 s1 en enb ls1 ls1b vdd vss ks_codelatch
xlatch_s2 s2 en enb ls2 ls2b vdd vss ks_codelatch
xlatch_s3 s3 en enb ls3 ls3b vdd vss ks_codelatch
xlatch_s4 s4 en enb ls4 ls4b vdd vss ks_codelatch
xlatch_s5 s5 en enb ls5 ls5b vdd vss ks_codelatch
xlatch_s6 s6 en enb ls6 ls6b vdd vss ks_codelatch
xlatch_s7 s7 en enb ls7 ls7b vdd vss ks_codelatch
xlatch_f0 f0 en enb lf0 lf0b vdd vss ks_codelatch
xlatch_f1 f1 en enb lf1 lf1b vdd vss ks_codelatch
xlatch_f2 f2 en enb lf2 lf2b vdd vss ks_codelatch
xlatch_f3 f3 en enb lf3 lf3b vdd vss ks_codelatch
xlatch_f4 f4 en enb lf4 lf4b vdd vss ks_codelatch
xlatch_f5 f5 en enb lf5 lf5b vdd vss ks_codelatch
xlatch_f6 f6 en enb lf6 lf6b vdd vss ks_codelatch
xlatch_f7 f7 en enb lf7 lf7b vdd vss ks_codelatch
xlatch_f8 f8 en enb lf8 lf8b vdd vss ks_codelatch
xlatch_f9 f9 en enb lf9 lf9b vdd vss ks_codelatch
xlatch_f10 f10 en enb lf10 lf10b vdd vss ks_codelatch
xlatch_f11 f11 en enb lf11 lf11b vdd vss ks_codelatch
xlatch_f12 f12 en enb lf12 lf12b vdd vss ks_codelatch
xlatch_f13 f13 en enb lf13 lf13b vdd vss ks_codelatch
xlatch_f14 f14 en enb lf14 lf14b vdd vss ks_codelatch
xlatch_f15 f15 en enb lf15 lf15b vdd vss ks_codelatch
xlatch_h h en enb lh lhb vdd vss ks_codelatch

* segment
xseg in out lc0 lc1 lc2 lc3 lc0b lc1b lc2b lc3b ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls0b ls1b ls2b ls3b ls4b ls5b ls6b ls7b lf0 lf1 lf2 lf3 lf4 lf5 lf6 lf7 lf8 lf9 lf10 lf11 lf12 lf13 lf14 lf15 lf0b lf1b lf2b lf3b lf4b lf5b lf6b lf7b lf8b lf9b lf10b lf11b lf12b lf13b lf14b lf15b lh lhb vdd vss ks_segment
cwire out vss {1f*cfac*wire}
xdummy out dummy vdd vss ks_inv
* local wire on the dummy output
cdummy dummy vss {0.15f*cfac*wire}

* strobe buffer and tree
xout out strobe vdd vss ks_outbuf
ctree strobe vss {40f*cfac*wire}
.ends ks_slave
