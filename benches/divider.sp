divider output frequency at 3.2 GHz and 1.6 GHz

.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../build/netlist/ks_instage.spice
.include ../build/netlist/ks_inbuf.spice
.include ../build/netlist/ks_tspc.spice
.include ../build/netlist/ks_nor2.spice
.include ../analog/spice/ks_divider.sp

.param vdd=0.7 wire=1 cfac=1 rfac=1
.temp 25
.param per=312.5p edge=25p start=0

Vdd vdd 0 {vdd}
Vss vss 0 0

* forwarded clock into the input buffer and the shared clock net
Vin src 0 pulse({start*vdd} {(1-start)*vdd} 100p {edge} {edge} {per/2-edge} {per})
Rin src ck_in 50
Xbuf ck_in ck vdd vss ks_inbuf
Cw1 ck 0 {1f*cfac*wire}
Xl1 ck l1 vdd vss ks_instage
Cw2 ck 0 {1f*cfac*wire}
Xl2 ck l2 vdd vss ks_instage
Cw3 ck 0 {1f*cfac*wire}
Xl3 ck l3 vdd vss ks_instage
Cw4 ck 0 {1f*cfac*wire}
Xl4 ck l4 vdd vss ks_instage

* divider into the logic input
Xdiv ck ck_div stable vdd vss ks_divider
Cstable stable 0 {1f*cfac*wire}
Cdiv ck_div 0 {3f*cfac*wire}

.option method=trap
.control
set num_threads=1

* the divider starts from the operating point, so the first output edges are skipped
* the last case parks the input clock high for the operating point
set tags = ( at3200 at1600 at3200_start_high )
set pers = ( 312.5p 625p 312.5p )
set starts = ( 0 0 1 )
set stops = ( 8.5n 17n 8.5n )
let i = 1
while i <= 3
  set tag = $tags[$&i]
  alterparam per = $pers[$&i]
  alterparam start = $starts[$&i]
  reset
  tran 0.5p $stops[$&i] 0 1p
  let vhalf = v(vdd)[0]/2
  meas tran tdiv trig v(ck_div) val=vhalf rise=2 targ v(ck_div) val=vhalf rise=5
  meas tran tin trig v(ck) val=vhalf rise=10 targ v(ck) val=vhalf rise=22
  meas tran trise when v(ck_div)=vhalf rise=3
  meas tran tfall when v(ck_div)=vhalf fall=1 from=$&trise
  let thigh = tfall - trise
  let fdiv = 3/tdiv/1e6
  let ratio = (tdiv/3)/(tin/12)
  let duty = 100*thigh/(tdiv/3)
  echo "f_div_mhz_$tag = $&fdiv"
  echo "ratio_$tag = $&ratio"
  echo "duty_pct_$tag = $&duty"
  meas tran tmark when v(stable)=vhalf rise=1 from=$&trise
  meas tran tmark_end when v(stable)=vhalf fall=1 from=$&tmark
  let mark_cycles = (tmark - trise)/(tin/12)
  let mark_width = (tmark_end - tmark)/(tin/12)
  echo "mark_after_div_cycles_$tag = $&mark_cycles"
  echo "mark_width_cycles_$tag = $&mark_width"
  let i = i + 1
end
.endc
.end
