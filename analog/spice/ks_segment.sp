.subckt ks_segment in out c0 c1 c2 c3 c0b c1b c2b c3b
+ s0 s1 s2 s3 s4 s5 s6 s7 s0b s1b s2b s3b s4b s5b s6b s7b
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f0b f1b f2b f3b f4b f5b f6b f7b f8b f9b f10b f11b f12b f13b f14b f15b
+ h hb vdd vss

* input stage
xin in n0 vdd vss ks_instage
Cn0 n0 vss {0.15f*cfac*wire}

* coarse cell of 8 units
xu3_0 n0 u3_0 vdd vss ks_unit
Cu3_0 u3_0 vss {0.15f*cfac*wire}
xu3_1 u3_0 u3_1 vdd vss ks_unit
Cu3_1 u3_1 vss {0.15f*cfac*wire}
xu3_2 u3_1 u3_2 vdd vss ks_unit
Cu3_2 u3_2 vss {0.15f*cfac*wire}
xu3_3 u3_2 u3_3 vdd vss ks_unit
Cu3_3 u3_3 vss {0.15f*cfac*wire}
xu3_4 u3_3 u3_4 vdd vss ks_unit
Cu3_4 u3_4 vss {0.15f*cfac*wire}
xu3_5 u3_4 u3_5 vdd vss ks_unit
Cu3_5 u3_5 vss {0.15f*cfac*wire}
xu3_6 u3_5 u3_6 vdd vss ks_unit
Cu3_6 u3_6 vss {0.15f*cfac*wire}
xu3_7 u3_6 u3_7 vdd vss ks_unit
Cu3_7 u3_7 vss {0.15f*cfac*wire}
xm3 n0 u3_7 c3 c3b m3 vdd vss ks_cmux
Cm3 m3 vss {0.15f*cfac*wire}

* coarse cell of 4 units
xu2_0 m3 u2_0 vdd vss ks_unit
Cu2_0 u2_0 vss {0.15f*cfac*wire}
xu2_1 u2_0 u2_1 vdd vss ks_unit
Cu2_1 u2_1 vss {0.15f*cfac*wire}
xu2_2 u2_1 u2_2 vdd vss ks_unit
Cu2_2 u2_2 vss {0.15f*cfac*wire}
xu2_3 u2_2 u2_3 vdd vss ks_unit
Cu2_3 u2_3 vss {0.15f*cfac*wire}
xm2 m3 u2_3 c2 c2b m2 vdd vss ks_cmux
Cm2 m2 vss {0.15f*cfac*wire}

* coarse cell of 2 units
xu1_0 m2 u1_0 vdd vss ks_unit
Cu1_0 u1_0 vss {0.15f*cfac*wire}
xu1_1 u1_0 u1_1 vdd vss ks_unit
Cu1_1 u1_1 vss {0.15f*cfac*wire}
xm1 m2 u1_1 c1 c1b m1 vdd vss ks_cmux
Cm1 m1 vss {0.15f*cfac*wire}

* coarse cell of 1 unit
xu0_0 m1 u0_0 vdd vss ks_unit
Cu0_0 u0_0 vss {0.15f*cfac*wire}
xm0 m1 u0_0 c0 c0b m0 vdd vss ks_cmux
Cm0 m0 vss {0.15f*cfac*wire}

* step chain, tap 0 is the coarse output
xs1 m0 t1 vdd vss ks_step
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
xsd t7 sd vdd vss ks_inv
Csd sd vss {0.15f*cfac*wire}

* tap select
xt0 m0 s0 s0b fn vdd vss ks_tinv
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

* output driver, inverting: the muxes and the tap select make five inversions
* n9 against p12: equal rise and fall into the next input stage at code 0
Nop out fn vdd vdd pmos_slvt l=20n nfin=12
Non out fn vss vss nmos_slvt l=20n nfin=9
.ends ks_segment
