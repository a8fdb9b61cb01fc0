.subckt ks_master in out tap1 c0 c1 c2 c3 s0 s1 s2 s3 s4 s5 s6 s7 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 h vdd vss

* code drivers
* Every bit enters through a driver sized for its own load, so the code ports carry
* one small gate each. The fine bits need no complement and their complement ports stay low.
xdrive_c0 c0 master_c0 master_c0b vdd vss ks_codedrv_c0
xdrive_c1 c1 master_c1 master_c1b vdd vss ks_codedrv_c1
xdrive_c2 c2 master_c2 master_c2b vdd vss ks_codedrv_c2
xdrive_c3 c3 master_c3 master_c3b vdd vss ks_codedrv_c3
xdrive_s0 s0 master_s0 master_s0b vdd vss ks_codedrv_step
xdrive_s1 s1 master_s1 master_s1b vdd vss ks_codedrv_step
xdrive_s2 s2 master_s2 master_s2b vdd vss ks_codedrv_step
xdrive_s3 s3 master_s3 master_s3b vdd vss ks_codedrv_step
xdrive_s4 s4 master_s4 master_s4b vdd vss ks_codedrv_step
xdrive_s5 s5 master_s5 master_s5b vdd vss ks_codedrv_step
xdrive_s6 s6 master_s6 master_s6b vdd vss ks_codedrv_step
xdrive_s7 s7 master_s7 master_s7b vdd vss ks_codedrv_step
xdrive_f0 f0 master_f0 vdd vss ks_codedrv_fine
xdrive_f1 f1 master_f1 vdd vss ks_codedrv_fine
xdrive_f2 f2 master_f2 vdd vss ks_codedrv_fine
xdrive_f3 f3 master_f3 vdd vss ks_codedrv_fine
xdrive_f4 f4 master_f4 vdd vss ks_codedrv_fine
xdrive_f5 f5 master_f5 vdd vss ks_codedrv_fine
xdrive_f6 f6 master_f6 vdd vss ks_codedrv_fine
xdrive_f7 f7 master_f7 vdd vss ks_codedrv_fine
xdrive_f8 f8 master_f8 vdd vss ks_codedrv_fine
xdrive_f9 f9 master_f9 vdd vss ks_codedrv_fine
xdrive_f10 f10 master_f10 vdd vss ks_codedrv_fine
xdrive_f11 f11 master_f11 vdd vss ks_codedrv_fine
xdrive_f12 f12 master_f12 vdd vss ks_codedrv_fine
xdrive_f13 f13 master_f13 vdd vss ks_codedrv_fine
xdrive_f14 f14 master_f14 vdd vss ks_codedrv_fine
xdrive_f15 f15 master_f15 vdd vss ks_codedrv_fine
xdrive_h h master_h vdd vss ks_codedrv_fine

* local wire on the driven code lines
cmaster_c0 master_c0 vss {0.15f*cfac*wire}
cmaster_c0b master_c0b vss {0.15f*cfac*wire}
cmaster_c1 master_c1 vss {0.15f*cfac*wire}
cmaster_c1b master_c1b vss {0.15f*cfac*wire}
cmaster_c2 master_c2 vss {0.15f*cfac*wire}
cmaster_c2b master_c2b vss {0.15f*cfac*wire}
cmaster_c3 master_c3 vss {0.15f*cfac*wire}
cmaster_c3b master_c3b vss {0.15f*cfac*wire}
cmaster_s0 master_s0 vss {0.15f*cfac*wire}
cmaster_s0b master_s0b vss {0.15f*cfac*wire}
cmaster_s1 master_s1 vss {0.15f*cfac*wire}
cmaster_s1b master_s1b vss {0.15f*cfac*wire}
cmaster_s2 master_s2 vss {0.15f*cfac*wire}
cmaster_s2b master_s2b vss {0.15f*cfac*wire}
cmaster_s3 master_s3 vss {0.15f*cfac*wire}
cmaster_s3b master_s3b vss {0.15f*cfac*wire}
cmaster_s4 master_s4 vss {0.15f*cfac*wire}
cmaster_s4b master_s4b vss {0.15f*cfac*wire}
cmaster_s5 master_s5 vss {0.15f*cfac*wire}
cmaster_s5b master_s5b vss {0.15f*cfac*wire}
cmaster_s6 master_s6 vss {0.15f*cfac*wire}
cmaster_s6b master_s6b vss {0.15f*cfac*wire}
cmaster_s7 master_s7 vss {0.15f*cfac*wire}
cmaster_s7b master_s7b vss {0.15f*cfac*wire}
cmaster_f0 master_f0 vss {0.15f*cfac*wire}
cmaster_f1 master_f1 vss {0.15f*cfac*wire}
cmaster_f2 master_f2 vss {0.15f*cfac*wire}
cmaster_f3 master_f3 vss {0.15f*cfac*wire}
cmaster_f4 master_f4 vss {0.15f*cfac*wire}
cmaster_f5 master_f5 vss {0.15f*cfac*wire}
cmaster_f6 master_f6 vss {0.15f*cfac*wire}
cmaster_f7 master_f7 vss {0.15f*cfac*wire}
cmaster_f8 master_f8 vss {0.15f*cfac*wire}
cmaster_f9 master_f9 vss {0.15f*cfac*wire}
cmaster_f10 master_f10 vss {0.15f*cfac*wire}
cmaster_f11 master_f11 vss {0.15f*cfac*wire}
cmaster_f12 master_f12 vss {0.15f*cfac*wire}
cmaster_f13 master_f13 vss {0.15f*cfac*wire}
cmaster_f14 master_f14 vss {0.15f*cfac*wire}
cmaster_f15 master_f15 vss {0.15f*cfac*wire}
cmaster_h master_h vss {0.15f*cfac*wire}

* segments
xseg1 in tap1 master_c0 master_c1 master_c2 master_c3 master_c0b master_c1b master_c2b master_c3b master_s0 master_s1 master_s2 master_s3 master_s4 master_s5 master_s6 master_s7 master_s0b master_s1b master_s2b master_s3b master_s4b master_s5b master_s6b master_s7b master_f0 master_f1 master_f2 master_f3 master_f4 master_f5 master_f6 master_f7 master_f8 master_f9 master_f10 master_f11 master_f12 master_f13 master_f14 master_f15 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss master_h vss vdd vss ks_segment
xseg2 tap1 tap2 master_c0 master_c1 master_c2 master_c3 master_c0b master_c1b master_c2b master_c3b master_s0 master_s1 master_s2 master_s3 master_s4 master_s5 master_s6 master_s7 master_s0b master_s1b master_s2b master_s3b master_s4b master_s5b master_s6b master_s7b master_f0 master_f1 master_f2 master_f3 master_f4 master_f5 master_f6 master_f7 master_f8 master_f9 master_f10 master_f11 master_f12 master_f13 master_f14 master_f15 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss master_h vss vdd vss ks_segment
xseg3 tap2 tap3 master_c0 master_c1 master_c2 master_c3 master_c0b master_c1b master_c2b master_c3b master_s0 master_s1 master_s2 master_s3 master_s4 master_s5 master_s6 master_s7 master_s0b master_s1b master_s2b master_s3b master_s4b master_s5b master_s6b master_s7b master_f0 master_f1 master_f2 master_f3 master_f4 master_f5 master_f6 master_f7 master_f8 master_f9 master_f10 master_f11 master_f12 master_f13 master_f14 master_f15 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss master_h vss vdd vss ks_segment
xseg4 tap3 out master_c0 master_c1 master_c2 master_c3 master_c0b master_c1b master_c2b master_c3b master_s0 master_s1 master_s2 master_s3 master_s4 master_s5 master_s6 master_s7 master_s0b master_s1b master_s2b master_s3b master_s4b master_s5b master_s6b master_s7b master_f0 master_f1 master_f2 master_f3 master_f4 master_f5 master_f6 master_f7 master_f8 master_f9 master_f10 master_f11 master_f12 master_f13 master_f14 master_f15 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss master_h vss vdd vss ks_segment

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
