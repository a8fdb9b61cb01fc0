.subckt ks_master in out tap1 c0 c1 c2 c3 s0 s1 s2 s3 s4 s5 s6 s7 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 h vdd vss

* coarse and step complements, shared by the four segments; the fine loads take
* their bits in true form alone, so their complement ports are tied low
xinv_c0 c0 c0b vdd vss ks_inv
xinv_c1 c1 c1b vdd vss ks_inv
xinv_c2 c2 c2b vdd vss ks_inv
xinv_c3 c3 c3b vdd vss ks_inv
xinv_s0 s0 s0b vdd vss ks_inv
xinv_s1 s1 s1b vdd vss ks_inv
xinv_s2 s2 s2b vdd vss ks_inv
xinv_s3 s3 s3b vdd vss ks_inv
xinv_s4 s4 s4b vdd vss ks_inv
xinv_s5 s5 s5b vdd vss ks_inv
xinv_s6 s6 s6b vdd vss ks_inv
xinv_s7 s7 s7b vdd vss ks_inv

* segments
xseg1 in tap1 c0 c1 c2 c3 c0b c1b c2b c3b s0 s1 s2 s3 s4 s5 s6 s7 s0b s1b s2b s3b s4b s5b s6b s7b f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss h vss vdd vss ks_segment
xseg2 tap1 tap2 c0 c1 c2 c3 c0b c1b c2b c3b s0 s1 s2 s3 s4 s5 s6 s7 s0b s1b s2b s3b s4b s5b s6b s7b f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss h vss vdd vss ks_segment
xseg3 tap2 tap3 c0 c1 c2 c3 c0b c1b c2b c3b s0 s1 s2 s3 s4 s5 s6 s7 s0b s1b s2b s3b s4b s5b s6b s7b f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss h vss vdd vss ks_segment
xseg4 tap3 out c0 c1 c2 c3 c0b c1b c2b c3b s0 s1 s2 s3 s4 s5 s6 s7 s0b s1b s2b s3b s4b s5b s6b s7b f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss h vss vdd vss ks_segment

* tap1 also times the slave's latch window; the other segment outputs carry the
* same gate as a dummy, and so does the slave's output
xdummy2 tap2 dummy2 vdd vss ks_inv
xdummy3 tap3 dummy3 vdd vss ks_inv
xdummy4 out dummy4 vdd vss ks_inv
* local wire on the dummy outputs
cdummy2 dummy2 vss {0.15f*cfac*wire}
cdummy3 dummy3 vss {0.15f*cfac*wire}
cdummy4 dummy4 vss {0.15f*cfac*wire}

* wire between segments; the detector carries its own branch
cwire1 tap1 vss {1f*cfac*wire}
cwire2 tap2 vss {1f*cfac*wire}
cwire3 tap3 vss {1f*cfac*wire}
.ends ks_master
