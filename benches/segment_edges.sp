kiel-strobe segment rising and falling edges at three codes
* corner lines below are tt; ss_hot takes 7nm_SS.pm, vdd=0.665, cfac=rfac=1.2 and .temp 125,
* ff_cold takes 7nm_FF.pm, vdd=0.735, cfac=rfac=0.8 and .temp -40
* run from a folder whose .spiceinit sets one thread and loads the bsimcmg osdi model
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 wire=1 cfac=1 rfac=1
.temp 25
.include ../build/netlist/ks_instage.spice
.include ../build/netlist/ks_unit.spice
.include ../build/netlist/ks_tapload.spice
.include ../build/netlist/ks_cmux.spice
.include ../build/netlist/ks_cselect.spice
.include ../build/netlist/ks_step.spice
.include ../build/netlist/ks_firststep.spice
.include ../build/netlist/ks_tinv.spice
.include ../build/netlist/ks_fine.spice
.include ../analog/spice/ks_segment.sp

* supply ramp
vdd vdd 0 pwl(0 0 100p {vdd})
vss vss 0 0

* driver, 1.4 ns period so that the top code settles at ss_hot
vclk clk 0 pulse(0 {vdd} 300p 25p 25p 675p 1400p)
rclk clk ck 50
xb1 ck b1 vdd vss ks_instage
Cb1 b1 vss {1f*cfac*wire}
xb2 b1 in vdd vss ks_instage
Cin in vss {1f*cfac*wire}

* segment and the next segment input
xdut in out c0 c1 c2 c3 c0b c1b c2b c3b
+ s0 vss vss s3 vss vss vss s7 s0b vdd vdd s3b vdd vdd vdd s7b
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f0b f1b f2b f3b f4b f5b f6b f7b f8b f9b f10b f11b f12b f13b f14b f15b h hb
+ vdd vss ks_segment
Cout out vss {1f*cfac*wire}
xl1 out l1 vdd vss ks_instage
Cl1 l1 vss {0.15f*cfac*wire}
xl2 l1 l2 vdd vss ks_unit
Cl2 l2 vss {0.15f*cfac*wire}
xl3 l1 l3 vdd vss ks_tapload
Cl3 l3 vss {0.15f*cfac*wire}
xl4 l1 l2 l2 l2 vss vdd vss vdd l4 vdd vss ks_cmux
Cl4 l4 vss {0.15f*cfac*wire}

* codes: zero, then top (C 15, tap 7, all loads), then middle (C 5, tap 3, eight loads)
* a code changes 600 ps after a rising edge, while the fine node is low, so that no load
* shares charge with it; each code then carries one falling and one rising edge
.param ttop=3700p tmid=5100p
vc0 c0 0 pwl(0 0 100p 0 {ttop} 0 {ttop+10e-12} {vdd} {tmid} {vdd} {tmid+10e-12} {vdd})
vc0b c0b 0 pwl(0 0 100p {vdd} {ttop} {vdd} {ttop+10e-12} 0 {tmid} 0 {tmid+10e-12} 0)
vc1 c1 0 pwl(0 0 100p 0 {ttop} 0 {ttop+10e-12} {vdd} {tmid} {vdd} {tmid+10e-12} 0)
vc1b c1b 0 pwl(0 0 100p {vdd} {ttop} {vdd} {ttop+10e-12} 0 {tmid} 0 {tmid+10e-12} {vdd})
vc2 c2 0 pwl(0 0 100p 0 {ttop} 0 {ttop+10e-12} {vdd} {tmid} {vdd} {tmid+10e-12} {vdd})
vc2b c2b 0 pwl(0 0 100p {vdd} {ttop} {vdd} {ttop+10e-12} 0 {tmid} 0 {tmid+10e-12} 0)
vc3 c3 0 pwl(0 0 100p 0 {ttop} 0 {ttop+10e-12} {vdd} {tmid} {vdd} {tmid+10e-12} 0)
vc3b c3b 0 pwl(0 0 100p {vdd} {ttop} {vdd} {ttop+10e-12} 0 {tmid} 0 {tmid+10e-12} {vdd})
vs0 s0 0 pwl(0 0 100p {vdd} {ttop} {vdd} {ttop+10e-12} 0 {tmid} 0 {tmid+10e-12} 0)
vs0b s0b 0 pwl(0 0 100p 0 {ttop} 0 {ttop+10e-12} {vdd} {tmid} {vdd} {tmid+10e-12} {vdd})
vs3 s3 0 pwl(0 0 100p 0 {ttop} 0 {ttop+10e-12} 0 {tmid} 0 {tmid+10e-12} {vdd})
vs3b s3b 0 pwl(0 0 100p {vdd} {ttop} {vdd} {ttop+10e-12} {vdd} {tmid} {vdd} {tmid+10e-12} 0)
vs7 s7 0 pwl(0 0 100p 0 {ttop} 0 {ttop+10e-12} {vdd} {tmid} {vdd} {tmid+10e-12} 0)
vs7b s7b 0 pwl(0 0 100p {vdd} {ttop} {vdd} {ttop+10e-12} 0 {tmid} 0 {tmid+10e-12} {vdd})
vf0 f0 0 pwl(0 0 100p 0 {ttop} 0 {ttop+10e-12} {vdd} {tmid} {vdd} {tmid+10e-12} {vdd})
vf0b f0b 0 pwl(0 0 100p {vdd} {ttop} {vdd} {ttop+10e-12} 0 {tmid} 0 {tmid+10e-12} 0)
vf1 f1 0 pwl(0 0 100p 0 {ttop} 0 {ttop+10e-12} {vdd} {tmid} {vdd} {tmid+10e-12} {vdd})
vf1b f1b 0 pwl(0 0 100p {vdd} {ttop} {vdd} {ttop+10e-12} 0 {tmid} 0 {tmid+10e-12} 0)
vf2 f2 0 pwl(0 0 100p 0 {ttop} 0 {ttop+10e-12} {vdd} {tmid} {vdd} {tmid+10e-12} {vdd})
vf2b f2b 0 pwl(0 0 100p {vdd} {ttop} {vdd} {ttop+10e-12} 0 {tmid} 0 {tmid+10e-12} 0)
vf3 f3 0 pwl(0 0 100p 0 {ttop} 0 {ttop+10e-12} {vdd} {tmid} {vdd} {tmid+10e-12} {vdd})
vf3b f3b 0 pwl(0 0 100p {vdd} {ttop} {vdd} {ttop+10e-12} 0 {tmid} 0 {tmid+10e-12} 0)
vf4 f4 0 pwl(0 0 100p 0 {ttop} 0 {ttop+10e-12} {vdd} {tmid} {vdd} {tmid+10e-12} {vdd})
vf4b f4b 0 pwl(0 0 100p {vdd} {ttop} {vdd} {ttop+10e-12} 0 {tmid} 0 {tmid+10e-12} 0)
vf5 f5 0 pwl(0 0 100p 0 {ttop} 0 {ttop+10e-12} {vdd} {tmid} {vdd} {tmid+10e-12} {vdd})
vf5b f5b 0 pwl(0 0 100p {vdd} {ttop} {vdd} {ttop+10e-12} 0 {tmid} 0 {tmid+10e-12} 0)
vf6 f6 0 pwl(0 0 100p 0 {ttop} 0 {ttop+10e-12} {vdd} {tmid} {vdd} {tmid+10e-12} {vdd})
vf6b f6b 0 pwl(0 0 100p {vdd} {ttop} {vdd} {ttop+10e-12} 0 {tmid} 0 {tmid+10e-12} 0)
vf7 f7 0 pwl(0 0 100p 0 {ttop} 0 {ttop+10e-12} {vdd} {tmid} {vdd} {tmid+10e-12} {vdd})
vf7b f7b 0 pwl(0 0 100p {vdd} {ttop} {vdd} {ttop+10e-12} 0 {tmid} 0 {tmid+10e-12} 0)
vf8 f8 0 pwl(0 0 100p 0 {ttop} 0 {ttop+10e-12} {vdd} {tmid} {vdd} {tmid+10e-12} 0)
vf8b f8b 0 pwl(0 0 100p {vdd} {ttop} {vdd} {ttop+10e-12} 0 {tmid} 0 {tmid+10e-12} {vdd})
vf9 f9 0 pwl(0 0 100p 0 {ttop} 0 {ttop+10e-12} {vdd} {tmid} {vdd} {tmid+10e-12} 0)
vf9b f9b 0 pwl(0 0 100p {vdd} {ttop} {vdd} {ttop+10e-12} 0 {tmid} 0 {tmid+10e-12} {vdd})
vf10 f10 0 pwl(0 0 100p 0 {ttop} 0 {ttop+10e-12} {vdd} {tmid} {vdd} {tmid+10e-12} 0)
vf10b f10b 0 pwl(0 0 100p {vdd} {ttop} {vdd} {ttop+10e-12} 0 {tmid} 0 {tmid+10e-12} {vdd})
vf11 f11 0 pwl(0 0 100p 0 {ttop} 0 {ttop+10e-12} {vdd} {tmid} {vdd} {tmid+10e-12} 0)
vf11b f11b 0 pwl(0 0 100p {vdd} {ttop} {vdd} {ttop+10e-12} 0 {tmid} 0 {tmid+10e-12} {vdd})
vf12 f12 0 pwl(0 0 100p 0 {ttop} 0 {ttop+10e-12} {vdd} {tmid} {vdd} {tmid+10e-12} 0)
vf12b f12b 0 pwl(0 0 100p {vdd} {ttop} {vdd} {ttop+10e-12} 0 {tmid} 0 {tmid+10e-12} {vdd})
vf13 f13 0 pwl(0 0 100p 0 {ttop} 0 {ttop+10e-12} {vdd} {tmid} {vdd} {tmid+10e-12} 0)
vf13b f13b 0 pwl(0 0 100p {vdd} {ttop} {vdd} {ttop+10e-12} 0 {tmid} 0 {tmid+10e-12} {vdd})
vf14 f14 0 pwl(0 0 100p 0 {ttop} 0 {ttop+10e-12} {vdd} {tmid} {vdd} {tmid+10e-12} 0)
vf14b f14b 0 pwl(0 0 100p {vdd} {ttop} {vdd} {ttop+10e-12} 0 {tmid} 0 {tmid+10e-12} {vdd})
vf15 f15 0 pwl(0 0 100p 0 {ttop} 0 {ttop+10e-12} {vdd} {tmid} {vdd} {tmid+10e-12} 0)
vf15b f15b 0 pwl(0 0 100p {vdd} {ttop} {vdd} {ttop+10e-12} 0 {tmid} 0 {tmid+10e-12} {vdd})
vh h 0 pwl(0 0 100p 0 {ttop} 0 {ttop+10e-12} {vdd} {tmid} {vdd} {tmid+10e-12} 0)
vhb hb 0 pwl(0 0 100p {vdd} {ttop} {vdd} {ttop+10e-12} 0 {tmid} 0 {tmid+10e-12} {vdd})

* uic: idle tri-state stack nodes have no operating point at ff_cold
.control
set num_threads=1
option method=trap
tran 1p 6500p 0 1p uic

let mid = v(vdd)[length(time)-1]/2
meas tran t_fall_zero trig v(in) val=$&mid td=2350p fall=1 targ v(out) val=$&mid td=2350p fall=1
meas tran t_rise_zero trig v(in) val=$&mid td=3050p rise=1 targ v(out) val=$&mid td=3050p rise=1
meas tran t_fall_top trig v(in) val=$&mid td=3750p fall=1 targ v(out) val=$&mid td=3750p fall=1
meas tran t_rise_top trig v(in) val=$&mid td=4450p rise=1 targ v(out) val=$&mid td=4450p rise=1
meas tran t_fall_mid trig v(in) val=$&mid td=5150p fall=1 targ v(out) val=$&mid td=5150p fall=1
meas tran t_rise_mid trig v(in) val=$&mid td=5850p rise=1 targ v(out) val=$&mid td=5850p rise=1

let rise_zero = t_rise_zero*1e12
let fall_zero = t_fall_zero*1e12
let skew_zero = fall_zero-rise_zero
let rise_mid = t_rise_mid*1e12
let fall_mid = t_fall_mid*1e12
let skew_mid = fall_mid-rise_mid
let rise_top = t_rise_top*1e12
let fall_top = t_fall_top*1e12
let skew_top = fall_top-rise_top
echo "rise_zero = $&rise_zero"
echo "fall_zero = $&fall_zero"
echo "skew_zero = $&skew_zero"
echo "rise_mid = $&rise_mid"
echo "fall_mid = $&fall_mid"
echo "skew_mid = $&skew_mid"
echo "rise_top = $&rise_top"
echo "fall_top = $&fall_top"
echo "skew_top = $&skew_top"
.endc
.end
