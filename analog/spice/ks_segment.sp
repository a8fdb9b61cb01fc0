.subckt ks_segment in out c0 c1 c2 c3 c0b c1b c2b c3b
+ s0 s1 s2 s3 s4 s5 s6 s7 s0b s1b s2b s3b s4b s5b s6b s7b
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f0b f1b f2b f3b f4b f5b f6b f7b f8b f9b f10b f11b f12b f13b f14b f15b
+ h hb vdd vss

* input stage, tap 0
xin in u0 vdd vss ks_instage
Cu0 u0 vss {0.15f*cfac*wire}
* tap-0 load, so that unit 1 sees the edge that every other unit sees
xtap u0 d0 vdd vss ks_tapload
Cd0 d0 vss {0.15f*cfac*wire}

* coarse chain, tap C after C units
xu1 u0 u1 vdd vss ks_unit
Cu1 u1 vss {0.15f*cfac*wire}
xu2 u1 u2 vdd vss ks_unit
Cu2 u2 vss {0.15f*cfac*wire}
xu3 u2 u3 vdd vss ks_unit
Cu3 u3 vss {0.15f*cfac*wire}
xu4 u3 u4 vdd vss ks_unit
Cu4 u4 vss {0.15f*cfac*wire}
xu5 u4 u5 vdd vss ks_unit
Cu5 u5 vss {0.15f*cfac*wire}
xu6 u5 u6 vdd vss ks_unit
Cu6 u6 vss {0.15f*cfac*wire}
xu7 u6 u7 vdd vss ks_unit
Cu7 u7 vss {0.15f*cfac*wire}
xu8 u7 u8 vdd vss ks_unit
Cu8 u8 vss {0.15f*cfac*wire}
xu9 u8 u9 vdd vss ks_unit
Cu9 u9 vss {0.15f*cfac*wire}
xu10 u9 u10 vdd vss ks_unit
Cu10 u10 vss {0.15f*cfac*wire}
xu11 u10 u11 vdd vss ks_unit
Cu11 u11 vss {0.15f*cfac*wire}
xu12 u11 u12 vdd vss ks_unit
Cu12 u12 vss {0.15f*cfac*wire}
xu13 u12 u13 vdd vss ks_unit
Cu13 u13 vss {0.15f*cfac*wire}
xu14 u13 u14 vdd vss ks_unit
Cu14 u14 vss {0.15f*cfac*wire}
xu15 u14 u15 vdd vss ks_unit
Cu15 u15 vss {0.15f*cfac*wire}
* dummy input after the last unit
xu16 u15 d16 vdd vss ks_unit
Cd16 d16 vss {0.15f*cfac*wire}

* coarse select, c1 c0 within a group of four taps, then c3 c2 across the groups
xg0 u0 u1 u2 u3 c0 c0b c1 c1b g0 vdd vss ks_cmux
Cg0 g0 vss {0.15f*cfac*wire}
xg1 u4 u5 u6 u7 c0 c0b c1 c1b g1 vdd vss ks_cmux
Cg1 g1 vss {0.15f*cfac*wire}
xg2 u8 u9 u10 u11 c0 c0b c1 c1b g2 vdd vss ks_cmux
Cg2 g2 vss {0.15f*cfac*wire}
xg3 u12 u13 u14 u15 c0 c0b c1 c1b g3 vdd vss ks_cmux
Cg3 g3 vss {0.15f*cfac*wire}
xsel g0 g1 g2 g3 c2 c2b c3 c3b t0 vdd vss ks_cselect
Ct0 t0 vss {0.15f*cfac*wire}

* step chain, tap 0 is the coarse output
* the first step cell is faster on its pull-down, because the select output reaches it with a slower edge than a step cell gives
xs1 t0 t1 vdd vss ks_firststep
Ct1 t1 vss {0.15f*cfac*wire}
xs2 t1 t2 vdd vss ks_step
Ct2 t2 vss {0.15f*cfac*wire}
xs3 t2 t3 vdd vss ks_step
Ct3 t3 vss {0.15f*cfac*wire}
xs4 t3 t4 vdd vss ks_step
Ct4 t4 vss {0.15f*cfac*wire}
xs5 t4 t5 vdd vss ks_step
Ct5 t5 vss {0.15f*cfac*wire}
xs6 t5 t6 vdd vss ks_step
Ct6 t6 vss {0.15f*cfac*wire}
xs7 t6 t7 vdd vss ks_step
Ct7 t7 vss {0.15f*cfac*wire}
* dummy step input on the last tap
xs8 t7 sd vdd vss ks_step
Csd sd vss {0.15f*cfac*wire}

* tap select
xt0 t0 s0 s0b fn vdd vss ks_tinv
xt1 t1 s1 s1b fn vdd vss ks_tinv
xt2 t2 s2 s2b fn vdd vss ks_tinv
xt3 t3 s3 s3b fn vdd vss ks_tinv
xt4 t4 s4 s4b fn vdd vss ks_tinv
xt5 t5 s5 s5b fn vdd vss ks_tinv
xt6 t6 s6 s6b fn vdd vss ks_tinv
xt7 t7 s7 s7b fn vdd vss ks_tinv
Cfn fn vss {0.15f*cfac*wire}

* fine loads
xf fn f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 h
+ f0b f1b f2b f3b f4b f5b f6b f7b f8b f9b f10b f11b f12b f13b f14b f15b hb vdd vss ks_fine

* output driver, p12/n9 for equal edges into the next input stage
Nop out fn vdd vdd pmos_slvt l=20n nfin=12
Non out fn vss vss nmos_slvt l=20n nfin=9
.ends ks_segment
