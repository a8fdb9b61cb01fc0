kiel-strobe delay segment between input-stage buffers
* tt corner; ss_hot takes 7nm_SS.pm, vdd=0.665, cfac=rfac=1.2 and .temp 125,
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

vdd vdd 0 {vdd}
vss vss 0 0

* clock and driver chain, 1.4 ns period so that the slowest code at ss_hot settles
vclk clk 0 pulse(0 {vdd} 200p 25p 25p 675p 1400p)
rclk clk ck 50
xb1 ck b1 vdd vss ks_instage
Cb1 b1 vss {1f*cfac*wire}
xb2 b1 in vdd vss ks_instage
Cin in vss {1f*cfac*wire}

* segment under test
xdut in out c0 c1 c2 c3 c0b c1b c2b c3b
+ s0 s1 s2 s3 s4 s5 s6 s7 s0b s1b s2b s3b s4b s5b s6b s7b
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss h hb
+ vdd vss ks_segment
Cout out vss {1f*cfac*wire}

* next segment input: input stage, first unit, tap-0 load and first select
xl1 out l1 vdd vss ks_instage
Cl1 l1 vss {0.15f*cfac*wire}
xl2 l1 l2 vdd vss ks_unit
Cl2 l2 vss {0.15f*cfac*wire}
xl3 l1 l3 vdd vss ks_tapload
Cl3 l3 vss {0.15f*cfac*wire}
xl4 l1 l2 l2 l2 vss vdd vss vdd l4 vdd vss ks_cmux
Cl4 l4 vss {0.15f*cfac*wire}

* codes: tmin, C 1 to 15, taps 1 to 7, one load, sixteen loads, the half load,
* the top code and tmin again, one code a cycle after a warm-up cycle
* Each code is set 550 ps after a rising edge, when that edge has left the segment and the
* fine node is low, so no load shares charge with a high node. The falling edge of a cycle
* therefore runs with the code of the next cycle.
vc0 c0 0 pwl(0 0 2150p 0 2160p {vdd} 3550p {vdd} 3560p 0 4950p 0 4960p {vdd} 6350p {vdd} 6360p 0 7750p 0 7760p {vdd} 9150p {vdd} 9160p 0 10550p 0 10560p {vdd} 11950p {vdd} 11960p 0 13350p 0 13360p {vdd} 14750p {vdd} 14760p 0 16150p 0 16160p {vdd} 17550p {vdd} 17560p 0 18950p 0 18960p {vdd} 20350p {vdd} 20360p 0 21750p 0 21760p {vdd} 23150p {vdd} 23160p 0 37150p 0 37160p {vdd} 38550p {vdd} 38560p 0)
vc0b c0b 0 pwl(0 {vdd} 2150p {vdd} 2160p 0 3550p 0 3560p {vdd} 4950p {vdd} 4960p 0 6350p 0 6360p {vdd} 7750p {vdd} 7760p 0 9150p 0 9160p {vdd} 10550p {vdd} 10560p 0 11950p 0 11960p {vdd} 13350p {vdd} 13360p 0 14750p 0 14760p {vdd} 16150p {vdd} 16160p 0 17550p 0 17560p {vdd} 18950p {vdd} 18960p 0 20350p 0 20360p {vdd} 21750p {vdd} 21760p 0 23150p 0 23160p {vdd} 37150p {vdd} 37160p 0 38550p 0 38560p {vdd})
vc1 c1 0 pwl(0 0 3550p 0 3560p {vdd} 6350p {vdd} 6360p 0 9150p 0 9160p {vdd} 11950p {vdd} 11960p 0 14750p 0 14760p {vdd} 17550p {vdd} 17560p 0 20350p 0 20360p {vdd} 23150p {vdd} 23160p 0 37150p 0 37160p {vdd} 38550p {vdd} 38560p 0)
vc1b c1b 0 pwl(0 {vdd} 3550p {vdd} 3560p 0 6350p 0 6360p {vdd} 9150p {vdd} 9160p 0 11950p 0 11960p {vdd} 14750p {vdd} 14760p 0 17550p 0 17560p {vdd} 20350p {vdd} 20360p 0 23150p 0 23160p {vdd} 37150p {vdd} 37160p 0 38550p 0 38560p {vdd})
vc2 c2 0 pwl(0 0 6350p 0 6360p {vdd} 11950p {vdd} 11960p 0 17550p 0 17560p {vdd} 23150p {vdd} 23160p 0 37150p 0 37160p {vdd} 38550p {vdd} 38560p 0)
vc2b c2b 0 pwl(0 {vdd} 6350p {vdd} 6360p 0 11950p 0 11960p {vdd} 17550p {vdd} 17560p 0 23150p 0 23160p {vdd} 37150p {vdd} 37160p 0 38550p 0 38560p {vdd})
vc3 c3 0 pwl(0 0 11950p 0 11960p {vdd} 23150p {vdd} 23160p 0 37150p 0 37160p {vdd} 38550p {vdd} 38560p 0)
vc3b c3b 0 pwl(0 {vdd} 11950p {vdd} 11960p 0 23150p 0 23160p {vdd} 37150p {vdd} 37160p 0 38550p 0 38560p {vdd})
vs0 s0 0 pwl(0 {vdd} 23150p {vdd} 23160p 0 32950p 0 32960p {vdd} 37150p {vdd} 37160p 0 38550p 0 38560p {vdd})
vs0b s0b 0 pwl(0 0 23150p 0 23160p {vdd} 32950p {vdd} 32960p 0 37150p 0 37160p {vdd} 38550p {vdd} 38560p 0)
vs1 s1 0 pwl(0 0 23150p 0 23160p {vdd} 24550p {vdd} 24560p 0)
vs1b s1b 0 pwl(0 {vdd} 23150p {vdd} 23160p 0 24550p 0 24560p {vdd})
vs2 s2 0 pwl(0 0 24550p 0 24560p {vdd} 25950p {vdd} 25960p 0)
vs2b s2b 0 pwl(0 {vdd} 24550p {vdd} 24560p 0 25950p 0 25960p {vdd})
vs3 s3 0 pwl(0 0 25950p 0 25960p {vdd} 27350p {vdd} 27360p 0)
vs3b s3b 0 pwl(0 {vdd} 25950p {vdd} 25960p 0 27350p 0 27360p {vdd})
vs4 s4 0 pwl(0 0 27350p 0 27360p {vdd} 28750p {vdd} 28760p 0)
vs4b s4b 0 pwl(0 {vdd} 27350p {vdd} 27360p 0 28750p 0 28760p {vdd})
vs5 s5 0 pwl(0 0 28750p 0 28760p {vdd} 30150p {vdd} 30160p 0)
vs5b s5b 0 pwl(0 {vdd} 28750p {vdd} 28760p 0 30150p 0 30160p {vdd})
vs6 s6 0 pwl(0 0 30150p 0 30160p {vdd} 31550p {vdd} 31560p 0)
vs6b s6b 0 pwl(0 {vdd} 30150p {vdd} 30160p 0 31550p 0 31560p {vdd})
vs7 s7 0 pwl(0 0 31550p 0 31560p {vdd} 32950p {vdd} 32960p 0 37150p 0 37160p {vdd} 38550p {vdd} 38560p 0)
vs7b s7b 0 pwl(0 {vdd} 31550p {vdd} 31560p 0 32950p 0 32960p {vdd} 37150p {vdd} 37160p 0 38550p 0 38560p {vdd})
vf0 f0 0 pwl(0 0 32950p 0 32960p {vdd} 35750p {vdd} 35760p 0 37150p 0 37160p {vdd} 38550p {vdd} 38560p 0)
vf1 f1 0 pwl(0 0 34350p 0 34360p {vdd} 35750p {vdd} 35760p 0 37150p 0 37160p {vdd} 38550p {vdd} 38560p 0)
vf2 f2 0 pwl(0 0 34350p 0 34360p {vdd} 35750p {vdd} 35760p 0 37150p 0 37160p {vdd} 38550p {vdd} 38560p 0)
vf3 f3 0 pwl(0 0 34350p 0 34360p {vdd} 35750p {vdd} 35760p 0 37150p 0 37160p {vdd} 38550p {vdd} 38560p 0)
vf4 f4 0 pwl(0 0 34350p 0 34360p {vdd} 35750p {vdd} 35760p 0 37150p 0 37160p {vdd} 38550p {vdd} 38560p 0)
vf5 f5 0 pwl(0 0 34350p 0 34360p {vdd} 35750p {vdd} 35760p 0 37150p 0 37160p {vdd} 38550p {vdd} 38560p 0)
vf6 f6 0 pwl(0 0 34350p 0 34360p {vdd} 35750p {vdd} 35760p 0 37150p 0 37160p {vdd} 38550p {vdd} 38560p 0)
vf7 f7 0 pwl(0 0 34350p 0 34360p {vdd} 35750p {vdd} 35760p 0 37150p 0 37160p {vdd} 38550p {vdd} 38560p 0)
vf8 f8 0 pwl(0 0 34350p 0 34360p {vdd} 35750p {vdd} 35760p 0 37150p 0 37160p {vdd} 38550p {vdd} 38560p 0)
vf9 f9 0 pwl(0 0 34350p 0 34360p {vdd} 35750p {vdd} 35760p 0 37150p 0 37160p {vdd} 38550p {vdd} 38560p 0)
vf10 f10 0 pwl(0 0 34350p 0 34360p {vdd} 35750p {vdd} 35760p 0 37150p 0 37160p {vdd} 38550p {vdd} 38560p 0)
vf11 f11 0 pwl(0 0 34350p 0 34360p {vdd} 35750p {vdd} 35760p 0 37150p 0 37160p {vdd} 38550p {vdd} 38560p 0)
vf12 f12 0 pwl(0 0 34350p 0 34360p {vdd} 35750p {vdd} 35760p 0 37150p 0 37160p {vdd} 38550p {vdd} 38560p 0)
vf13 f13 0 pwl(0 0 34350p 0 34360p {vdd} 35750p {vdd} 35760p 0 37150p 0 37160p {vdd} 38550p {vdd} 38560p 0)
vf14 f14 0 pwl(0 0 34350p 0 34360p {vdd} 35750p {vdd} 35760p 0 37150p 0 37160p {vdd} 38550p {vdd} 38560p 0)
vf15 f15 0 pwl(0 0 34350p 0 34360p {vdd} 35750p {vdd} 35760p 0 37150p 0 37160p {vdd} 38550p {vdd} 38560p 0)
vh h 0 pwl(0 0 35750p 0 35760p {vdd} 38550p {vdd} 38560p 0)
vhb hb 0 pwl(0 {vdd} 35750p {vdd} 35760p 0 38550p 0 38560p {vdd})

* uic: the stack nodes of idle tri-state inverters and selects are held only by leakage,
* so the operating point fails at ff_cold; the run starts from zero and the first cycle is a warm-up
.control
set num_threads=1
option method=trap
tran 1p 40940p 0 1p uic

* rising delays per code, falling delays at tmin and the top code
let mid = mean(v(vdd))/2
meas tran r_c0 trig v(in) val=$&mid td=1500p rise=1 targ v(out) val=$&mid td=1500p rise=1
meas tran r_c1 trig v(in) val=$&mid td=2900p rise=1 targ v(out) val=$&mid td=2900p rise=1
meas tran r_c2 trig v(in) val=$&mid td=4300p rise=1 targ v(out) val=$&mid td=4300p rise=1
meas tran r_c3 trig v(in) val=$&mid td=5700p rise=1 targ v(out) val=$&mid td=5700p rise=1
meas tran r_c4 trig v(in) val=$&mid td=7100p rise=1 targ v(out) val=$&mid td=7100p rise=1
meas tran r_c5 trig v(in) val=$&mid td=8500p rise=1 targ v(out) val=$&mid td=8500p rise=1
meas tran r_c6 trig v(in) val=$&mid td=9900p rise=1 targ v(out) val=$&mid td=9900p rise=1
meas tran r_c7 trig v(in) val=$&mid td=11300p rise=1 targ v(out) val=$&mid td=11300p rise=1
meas tran r_c8 trig v(in) val=$&mid td=12700p rise=1 targ v(out) val=$&mid td=12700p rise=1
meas tran r_c9 trig v(in) val=$&mid td=14100p rise=1 targ v(out) val=$&mid td=14100p rise=1
meas tran r_c10 trig v(in) val=$&mid td=15500p rise=1 targ v(out) val=$&mid td=15500p rise=1
meas tran r_c11 trig v(in) val=$&mid td=16900p rise=1 targ v(out) val=$&mid td=16900p rise=1
meas tran r_c12 trig v(in) val=$&mid td=18300p rise=1 targ v(out) val=$&mid td=18300p rise=1
meas tran r_c13 trig v(in) val=$&mid td=19700p rise=1 targ v(out) val=$&mid td=19700p rise=1
meas tran r_c14 trig v(in) val=$&mid td=21100p rise=1 targ v(out) val=$&mid td=21100p rise=1
meas tran r_c15 trig v(in) val=$&mid td=22500p rise=1 targ v(out) val=$&mid td=22500p rise=1
meas tran r_s1 trig v(in) val=$&mid td=23900p rise=1 targ v(out) val=$&mid td=23900p rise=1
meas tran r_s2 trig v(in) val=$&mid td=25300p rise=1 targ v(out) val=$&mid td=25300p rise=1
meas tran r_s3 trig v(in) val=$&mid td=26700p rise=1 targ v(out) val=$&mid td=26700p rise=1
meas tran r_s4 trig v(in) val=$&mid td=28100p rise=1 targ v(out) val=$&mid td=28100p rise=1
meas tran r_s5 trig v(in) val=$&mid td=29500p rise=1 targ v(out) val=$&mid td=29500p rise=1
meas tran r_s6 trig v(in) val=$&mid td=30900p rise=1 targ v(out) val=$&mid td=30900p rise=1
meas tran r_s7 trig v(in) val=$&mid td=32300p rise=1 targ v(out) val=$&mid td=32300p rise=1
meas tran r_f1 trig v(in) val=$&mid td=33700p rise=1 targ v(out) val=$&mid td=33700p rise=1
meas tran r_f16 trig v(in) val=$&mid td=35100p rise=1 targ v(out) val=$&mid td=35100p rise=1
meas tran r_h trig v(in) val=$&mid td=36500p rise=1 targ v(out) val=$&mid td=36500p rise=1
meas tran r_top trig v(in) val=$&mid td=37900p rise=1 targ v(out) val=$&mid td=37900p rise=1
meas tran r_zero trig v(in) val=$&mid td=39300p rise=1 targ v(out) val=$&mid td=39300p rise=1
meas tran f_top trig v(in) val=$&mid td=37200p fall=1 targ v(out) val=$&mid td=37200p fall=1
meas tran f_zero trig v(in) val=$&mid td=38600p fall=1 targ v(out) val=$&mid td=38600p fall=1

let tmin = r_c0*1e12
let tmin_fall = f_zero*1e12
let tmin_again = r_zero*1e12
let unit = (r_c15-r_c0)*1e12/15
let carry_1 = (r_c1-r_c0)*1e12
let carry_2 = (r_c2-r_c1)*1e12
let carry_3 = (r_c3-r_c2)*1e12
let carry_4 = (r_c4-r_c3)*1e12
let carry_5 = (r_c5-r_c4)*1e12
let carry_6 = (r_c6-r_c5)*1e12
let carry_7 = (r_c7-r_c6)*1e12
let carry_8 = (r_c8-r_c7)*1e12
let carry_9 = (r_c9-r_c8)*1e12
let carry_10 = (r_c10-r_c9)*1e12
let carry_11 = (r_c11-r_c10)*1e12
let carry_12 = (r_c12-r_c11)*1e12
let carry_13 = (r_c13-r_c12)*1e12
let carry_14 = (r_c14-r_c13)*1e12
let carry_15 = (r_c15-r_c14)*1e12
let unit_in_1 = (r_c1-r_c0)*1e12
let unit_in_2 = (r_c2-r_c0)*1e12/2
let unit_in_4 = (r_c4-r_c0)*1e12/4
let unit_in_8 = (r_c8-r_c0)*1e12/8
let mux_offset = (carry_1-carry_4)/2
let step = (r_s7-r_c0)*1e12/7
let step_1 = (r_s1-r_c0)*1e12
let step_2 = (r_s2-r_s1)*1e12
let step_3 = (r_s3-r_s2)*1e12
let step_4 = (r_s4-r_s3)*1e12
let step_5 = (r_s5-r_s4)*1e12
let step_6 = (r_s6-r_s5)*1e12
let step_7 = (r_s7-r_s6)*1e12
let fine_step = step/16
let fine = (r_f1-r_c0)*1e12
let fine16 = (r_f16-r_c0)*1e12
let half = (r_h-r_c0)*1e12
let half_ratio = 16*half/fine16
let fine16_err = 16*(fine16-step)/step
let fine16_err_first = 16*(fine16-step_1)/step
let mux_offset_fine = mux_offset/fine_step
let tmin_15u = r_c15*1e12
let tmax = r_top*1e12
let tmax_fall = f_top*1e12
let skew_zero = tmin_fall-tmin
let skew_top = tmax_fall-tmax
let headroom = 78.1-tmin-unit
let u_codes = 32*unit/step
echo "tmin = $&tmin"
echo "tmin_fall = $&tmin_fall"
echo "tmin_again = $&tmin_again"
echo "unit = $&unit"
echo "carry_1 = $&carry_1"
echo "carry_2 = $&carry_2"
echo "carry_3 = $&carry_3"
echo "carry_4 = $&carry_4"
echo "carry_5 = $&carry_5"
echo "carry_6 = $&carry_6"
echo "carry_7 = $&carry_7"
echo "carry_8 = $&carry_8"
echo "carry_9 = $&carry_9"
echo "carry_10 = $&carry_10"
echo "carry_11 = $&carry_11"
echo "carry_12 = $&carry_12"
echo "carry_13 = $&carry_13"
echo "carry_14 = $&carry_14"
echo "carry_15 = $&carry_15"
echo "unit_in_1 = $&unit_in_1"
echo "unit_in_2 = $&unit_in_2"
echo "unit_in_4 = $&unit_in_4"
echo "unit_in_8 = $&unit_in_8"
echo "mux_offset = $&mux_offset"
echo "mux_offset_fine = $&mux_offset_fine"
echo "step = $&step"
echo "step_1 = $&step_1"
echo "step_2 = $&step_2"
echo "step_3 = $&step_3"
echo "step_4 = $&step_4"
echo "step_5 = $&step_5"
echo "step_6 = $&step_6"
echo "step_7 = $&step_7"
echo "fine_step = $&fine_step"
echo "fine = $&fine"
echo "fine16 = $&fine16"
echo "half = $&half"
echo "half_ratio = $&half_ratio"
echo "fine16_err = $&fine16_err"
echo "fine16_err_first = $&fine16_err_first"
echo "tmin_15u = $&tmin_15u"
echo "tmax = $&tmax"
echo "tmax_fall = $&tmax_fall"
echo "skew_zero = $&skew_zero"
echo "skew_top = $&skew_top"
echo "headroom = $&headroom"
echo "u_codes = $&u_codes"
.endc
.end
