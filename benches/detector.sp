detector decision against line delay at 3.2 GHz

.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../build/netlist/ks_instage.spice
.include ../build/netlist/ks_inbuf.spice
.include ../build/netlist/ks_branch.spice
.include ../build/netlist/ks_inv.spice
.include ../build/netlist/ks_unit.spice
.include ../build/netlist/ks_cmux.spice
.include ../build/netlist/ks_tapload.spice
.include ../build/netlist/ks_latchen.spice
.include ../build/netlist/ks_sa.spice
.include ../build/netlist/ks_srlatch.spice
.include ../build/netlist/ks_retime.spice
.include ../analog/spice/ks_detector.sp

.param vdd=0.7 wire=1 cfac=1 rfac=1
.temp 25
.param per=312.5p edge=25p t0=100p d=0 lper={per}

* the latch-window dummies rest on leakage alone and leave no operating point without it
.option rshunt=1e10

Vdd vdd 0 {vdd}
Vss vss 0 0
Vsel sel 0 0
Vselb selb 0 {vdd}

* input clock, and a copy delayed by one period plus d standing in for the master line
Vin src_in 0 pulse(0 {vdd} {t0} {edge} {edge} {per/2-edge} {per})
Rin src_in ck_in 50
Vline src_line 0 pulse(0 {vdd} {t0+per+d} {edge} {edge} {lper/2-edge} {lper})
Rline src_line line_in 50

* Both sides leave a branch driver with the loads of the top. The data branch
* carries a latch-window dummy as in the top, and the line carries the dummy
* gate of the master's last segment.
Xbuf_in ck_in buf_in vdd 0 ks_inbuf
Xbranch_in buf_in master_in slave_in data vdd 0 ks_branch
Xbuf_line line_in buf_line vdd 0 ks_inbuf
Xbranch_line buf_line master_line slave_line ck_line vdd 0 ks_branch
Xwindow_data data 0 0 0 0 window_data_en window_data_enb vdd 0 ks_latchen
Xdummy_line ck_line dummy_line vdd 0 ks_inv
Cdummy_line dummy_line 0 {0.15f*cfac*wire}

* the other two branches of each side, each into a segment's input stage with
* its tap load, the first unit and the first select behind it, at code 0
Cw1 master_in 0 {1f*cfac*wire}
Xs1 master_in s1 vdd 0 ks_instage
Cw2 slave_in 0 {1f*cfac*wire}
Xs2 slave_in s2 vdd 0 ks_instage
Cw3 master_line 0 {1f*cfac*wire}
Xs3 master_line s3 vdd 0 ks_instage
Cw4 slave_line 0 {1f*cfac*wire}
Xs4 slave_line s4 vdd 0 ks_instage
Xwindow1 master_in 0 0 0 0 window1_en window1_enb vdd 0 ks_latchen
Xwindow2 slave_in 0 0 0 0 window2_en window2_enb vdd 0 ks_latchen
Xwindow3 master_line 0 0 0 0 window3_en window3_enb vdd 0 ks_latchen
Xwindow4 slave_line 0 0 0 0 window4_en window4_enb vdd 0 ks_latchen
Cs1 s1 0 {0.15f*cfac*wire}
Xu1 s1 u1 vdd 0 ks_unit
Xt1 s1 t1 vdd 0 ks_tapload
Ct1 t1 0 {0.15f*cfac*wire}
Xm1 s1 u1 0 0 sel selb sel selb m1 vdd 0 ks_cmux
Cm1 m1 0 {0.15f*cfac*wire}
Cs2 s2 0 {0.15f*cfac*wire}
Xu2 s2 u2 vdd 0 ks_unit
Xt2 s2 t2 vdd 0 ks_tapload
Ct2 t2 0 {0.15f*cfac*wire}
Xm2 s2 u2 0 0 sel selb sel selb m2 vdd 0 ks_cmux
Cm2 m2 0 {0.15f*cfac*wire}
Cs3 s3 0 {0.15f*cfac*wire}
Xu3 s3 u3 vdd 0 ks_unit
Xt3 s3 t3 vdd 0 ks_tapload
Ct3 t3 0 {0.15f*cfac*wire}
Xm3 s3 u3 0 0 sel selb sel selb m3 vdd 0 ks_cmux
Cm3 m3 0 {0.15f*cfac*wire}
Cs4 s4 0 {0.15f*cfac*wire}
Xu4 s4 u4 vdd 0 ks_unit
Xt4 s4 t4 vdd 0 ks_tapload
Ct4 t4 0 {0.15f*cfac*wire}
Xm4 s4 u4 0 0 sel selb sel selb m4 vdd 0 ks_cmux
Cm4 m4 0 {0.15f*cfac*wire}

Xdet data ck_line pd_late vdd vss ks_detector
Cpd pd_late 0 {3f*cfac*wire}

.option method=trap
.control
set num_threads=1
* counters live in shell variables, since every tran opens a new plot
set failed = 0
set tstop = 2.85n
set tsweep = 16.975n

* decision at a few fixed offsets of the line from one period
* t_resolve runs from the sampler clock edge to half a supply of split between the sampler outputs
set tags = ( m20 m5 m2 p2 p5 p20 )
set vals = ( -20p -5p -2p 2p 5p 20p )
let i = 1
while i <= 6
  set tag = $tags[$&i]
  alterparam d = $vals[$&i]
  reset
  set before = "$curplot"
  tran 0.5p $tstop 0 1p
  strcmp same $curplot $before
  if $same = 0
    let count = $failed + 1
    set failed = "$&count"
  end
  let vhalf = v(vdd)[0]/2
  let pd = v(pd_late)[length(v(pd_late)) - 1] gt vhalf
  let gap = abs(v(xdet.outp) - v(xdet.outn))
  meas tran tck when v(xdet.clk)=vhalf rise=7
  meas tran tdec when gap=vhalf rise=1 from=$&tck
  let tres = (tdec - tck)*1e12
  echo "pd_late_$tag = $&pd"
  echo "t_resolve_$tag = $&tres"
  let i = i + 1
end

* decision threshold by bisection between -20 ps and +20 ps
* the bounds live in shell variables because every tran opens a new plot
set lo = -20e-12
set hi = 20e-12
repeat 10
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alterparam d = $mid
  reset
  set before = "$curplot"
  tran 0.5p $tstop 0 1p
  strcmp same $curplot $before
  if $same = 0
    let count = $failed + 1
    set failed = "$&count"
  end
  let pd = v(pd_late)[length(v(pd_late)) - 1] gt v(vdd)[0]/2
  if pd
    set hi = "$mid"
  else
    set lo = "$mid"
  end
end
let offset = ($lo + $hi)/2*1e12
echo "offset_ps = $&offset"

* resolving time at the last bisection bounds, within 0.04 ps of the threshold
set tags = ( below above )
set vals = ( $lo $hi )
let i = 1
while i <= 2
  set tag = $tags[$&i]
  alterparam d = $vals[$&i]
  reset
  set before = "$curplot"
  tran 0.5p $tstop 0 1p
  strcmp same $curplot $before
  if $same = 0
    let count = $failed + 1
    set failed = "$&count"
  end
  let vhalf = v(vdd)[0]/2
  let gap = abs(v(xdet.outp) - v(xdet.outn))
  meas tran tck when v(xdet.clk)=vhalf rise=7
  meas tran tdec when gap=vhalf rise=1 from=$&tck
  let tres = (tdec - tck)*1e12
  echo "t_resolve_near_$tag = $&tres"
  let i = i + 1
end

* slow phase ramps of 0.1 ps a cycle, up from -2.5 ps and down from +2.5 ps
* the threshold is taken half a step before the first changed decision of each ramp
alterparam d = -2.5p
alterparam lper = 312.6p
reset
set before = "$curplot"
tran 0.5p $tsweep 0 1p
strcmp same $curplot $before
if $same = 0
  let count = $failed + 1
  set failed = "$&count"
end
meas tran tup when v(xdet.late)=v(vdd)[0]/2 rise=1
let up = -2.5 + (floor((tup - 100p - 312.5p + 2.5p)/312.6p) - 0.5)*0.1
set up = "$&up"
let pd = v(pd_late)[length(v(pd_late)) - 1] gt v(vdd)[0]/2
set pd_up = "$&pd"
alterparam d = 2.5p
alterparam lper = 312.4p
reset
set before = "$curplot"
tran 0.5p $tsweep 0 1p
strcmp same $curplot $before
if $same = 0
  let count = $failed + 1
  set failed = "$&count"
end
meas tran tdn when v(xdet.late)=v(vdd)[0]/2 fall=1
let dn = 2.5 - (floor((tdn - 100p - 312.5p - 2.5p)/312.4p) - 0.5)*0.1
let hyst = $up - dn
let pd = v(pd_late)[length(v(pd_late)) - 1] gt v(vdd)[0]/2
echo "flip_rising_ps = $up"
echo "flip_falling_ps = $&dn"
echo "hysteresis_ps = $&hyst"
echo "pd_late_after_rising_ramp = $pd_up"
echo "pd_late_after_falling_ramp = $&pd"

* data edge through the clock edge in steps of 0.1 ps, at the loop's maximum step
* (1.5 ps, and 1 ps at ff_cold, where 1.5 ps collapses at the sampling instant)
set sweep_step = 1.5p
* A collapsed time step ends a run early, so every run must reach its stop time.
set collapsed = 0
set runs = 0
set k = 0
while $k <= 40
  let shift = ($k - 20)*0.1e-12
  set shift = "$&shift"
  alterparam d = $shift
  alterparam lper = 312.5p
  reset
  set before = "$curplot"
  tran 0.5p $tstop 0 $sweep_step
  strcmp same $curplot $before
  if $same = 0
    let count = $collapsed + 1
    set collapsed = "$&count"
    echo "sweep: the run at d = $shift made no plot"
  else
    let stopped = time[length(time) - 1]
    if stopped lt 2.849e-9
      let count = $collapsed + 1
      set collapsed = "$&count"
      echo "sweep: the run at d = $shift stopped at $&stopped"
    end
  end
  let count = $runs + 1
  set runs = "$&count"
  let count = $k + 1
  set k = "$&count"
end
echo "sweep_runs = $runs"
echo "sweep_collapsed = $collapsed"
echo "failed_runs = $failed"
.endc
.end
