kiel-strobe ks_ctrl d_cosim smoke test

* The wrapper loads a preset of L = 200 with U = 45 (its compile-time defaults)
* and tracks. pd_late is held high to 150 ns and low after it, so L must fall
* by one code per window of four ck_div cycles (5 ns at 800 MHz) and then rise.
* lock_lost follows the sixteenth move in one direction. latch_open must be high
* from reset through the preset load and low once tracking runs (about 12 ns),
* and slave_hold low throughout, as the wrapper runs no refinement.

.param vdd=0.7 uval=45
.param wire=1 cfac=1 rfac=1
.option method=trap noinit

* stimulus through 50 ohm with 25 ps edges
vck ck_src 0 pulse(0 {vdd} 0.625n 25p 25p 0.6n 1.25n)
rck ck_src ck 50
cck ck 0 {1f*cfac*wire}
vlate late_src 0 pwl(0 {vdd} 150n {vdd} 150.025n 0)
rlate late_src late 50
clate late 0 {1f*cfac*wire}

abridge [ck late] [dck dlate] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p

actl [dck dlate]
+ [dc3 dc2 dc1 dc0 ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0
+  df15 df14 df13 df12 df11 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0
+  dh dlock dlost dheld dopen dhold] null ctl
.model ctl d_cosim simulation="ivlng" sim_args=["./ks_loop.vvp"] delay=5p

adac [dc3 dc2 dc1 dc0 ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0
+     df15 df14 df13 df12 df11 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0
+     dh dlock dlost dheld dopen dhold]
+    [c3 c2 c1 c0 s7 s6 s5 s4 s3 s2 s1 s0
+     f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+     h lock lost held latch_open slave_hold] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=5p t_fall=5p

* linear code read back from the code nets, L = C*U + 32*s + 2*f + h
bl lcode 0 v = ((v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3))*uval
+ + 32*(v(s1) + 2*v(s2) + 3*v(s3) + 4*v(s4) + 5*v(s5) + 6*v(s6) + 7*v(s7))
+ + 2*(v(f0) + v(f1) + v(f2) + v(f3) + v(f4) + v(f5) + v(f6) + v(f7)
+ + v(f8) + v(f9) + v(f10) + v(f11) + v(f12) + v(f13) + v(f14) + v(f15))
+ + v(h))/{vdd}
bsel sel_count 0 v = (v(s0) + v(s1) + v(s2) + v(s3) + v(s4) + v(s5) + v(s6) + v(s7))/{vdd}
blost lost_level 0 v = v(lost)/{vdd}

.control
set num_threads=1
tran 1p 250n 0 1p

* d_cosim starts every output at 0, so step_sel[0] is 1 one cosim delay later
meas tran sel_start find v(sel_count) at=50p

* latch controls; the values set first fail the check if a measurement fails
let open_boot = -1
let open_track = 1
let hold_max = 1
meas tran open_boot find v(latch_open) at=5n
meas tran open_track max v(latch_open) from=20n to=250n
meas tran hold_max max v(slave_hold) from=0 to=250n
echo "latch_open $&open_boot V at 5 ns, at most $&open_track V from 20 ns; slave_hold at most $&hold_max V"

* sample on falling ck_div edges, away from the code changes on rising edges
let k = 0
let down = 0
let up = 0
let other = 0
let prev = -1
while k < 46
  let tt = 25n + 5n*k
  meas tran lnow find v(lcode) at=$&tt
  meas tran lost_now find v(lost_level) at=$&tt
  meas tran sel_now find v(sel_count) at=$&tt
  let lval = floor(lnow + 0.5)
  echo "t = $&tt s: L = $&lval lock_lost = $&lost_now step_sel ones = $&sel_now"
  if prev >= 0
    if lval = prev - 1
      let down = down + 1
    else
      if lval = prev + 1
        let up = up + 1
      else
        let other = other + 1
      end
    end
  end
  let prev = lval
  let k = k + 1
end
echo "smoke: $&down windows down, $&up windows up, $&other other steps"
if down = 25 & up = 20 & other = 0 & open_boot > 0.6 & open_track < 0.1 & hold_max < 0.1
  echo "smoke: PASS"
else
  echo "smoke: FAIL"
end
.endc

.end
