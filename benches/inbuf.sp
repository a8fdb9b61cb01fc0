input buffer branches into master, slave and detector at 3.2 GHz

.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../build/netlist/ks_inbuf.spice
.include ../build/netlist/ks_branch.spice
.include ../build/netlist/ks_instage.spice
.include ../build/netlist/ks_inv.spice
.include ../build/netlist/ks_unit.spice
.include ../build/netlist/ks_tapload.spice
.include ../build/netlist/ks_cselect.spice
.include ../build/netlist/ks_cmux.spice
.include ../build/netlist/ks_step.spice
.include ../build/netlist/ks_firststep.spice
.include ../build/netlist/ks_tinv.spice
.include ../build/netlist/ks_fine.spice
.include ../build/netlist/ks_sa.spice
.include ../build/netlist/ks_srlatch.spice
.include ../build/netlist/ks_retime.spice
.include ../build/netlist/ks_tspc.spice
.include ../build/netlist/ks_nor2.spice
.include ../build/netlist/ks_codelatch.spice
.include ../build/netlist/ks_latchen.spice
.include ../build/netlist/ks_outbuf.spice
.include ../build/netlist/ks_codedrv_c0.spice
.include ../build/netlist/ks_codedrv_c1.spice
.include ../build/netlist/ks_codedrv_c2.spice
.include ../build/netlist/ks_codedrv_c3.spice
.include ../build/netlist/ks_codedrv_step.spice
.include ../build/netlist/ks_codedrv_fine.spice
.include ../analog/spice/ks_segment.sp
.include ../analog/spice/ks_master.sp
.include ../analog/spice/ks_slave.sp
.include ../analog/spice/ks_detector.sp
.include ../analog/spice/ks_divider.sp
.include ../analog/spice/ks_top.sp

.param vdd=0.7 wire=1 cfac=1 rfac=1
.temp 25
.param per=312.5p edge=25p t0=250p
.option rshunt=1e10

* held latches leave no operating point, so the supply ramps from zero
Vdd vdd 0 pwl(0 0 100p {vdd})
Vin src 0 pulse(0 {vdd} {t0} {edge} {edge} {per/2-edge} {per})
Rin src ck_in 50

* the whole top at a fixed code, C = 2 with step 0 and no loads
* latch held open, as in reset
Xtop ck_in strobe ck_div pd_late vdd 0 0 vdd 0 0 vdd 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 ks_top
Cdiv ck_div 0 {2f*cfac*wire}
Cpd pd_late 0 {2f*cfac*wire}

.option method=trap
.tran 0.5p 2.6n 0 1.5p uic
.control
set num_threads=1
run
let vhalf = v(vdd)[length(v(vdd)) - 1]/2

* fifth and sixth input cycles, after the supply ramp and the first pass of the line
foreach pass 5 6
  meas tran r_in when v(ck_in)=vhalf rise=$pass from=200p
  meas tran f_in when v(ck_in)=vhalf fall=$pass from=200p
  meas tran r_master when v(xtop.ck_master)=vhalf rise=$pass from=200p
  meas tran f_master when v(xtop.ck_master)=vhalf fall=$pass from=200p
  meas tran r_slave when v(xtop.ck_slave)=vhalf rise=$pass from=200p
  meas tran f_slave when v(xtop.ck_slave)=vhalf fall=$pass from=200p
  meas tran r_data when v(xtop.ck_data)=vhalf rise=$pass from=200p
  meas tran f_data when v(xtop.ck_data)=vhalf fall=$pass from=200p
  let rise = vector(3)
  let fall = vector(3)
  let rise[0] = (r_master - r_in)*1e12
  let rise[1] = (r_slave - r_in)*1e12
  let rise[2] = (r_data - r_in)*1e12
  let fall[0] = (f_master - f_in)*1e12
  let fall[1] = (f_slave - f_in)*1e12
  let fall[2] = (f_data - f_in)*1e12
  let x = rise[0]
  echo "delay_rise_master_ps_$pass = $&x"
  let x = rise[1]
  echo "delay_rise_slave_ps_$pass = $&x"
  let x = rise[2]
  echo "delay_rise_data_ps_$pass = $&x"
  let x = fall[0]
  echo "delay_fall_master_ps_$pass = $&x"
  let x = fall[1]
  echo "delay_fall_slave_ps_$pass = $&x"
  let x = fall[2]
  echo "delay_fall_data_ps_$pass = $&x"
  let rise_spread = maximum(rise) - minimum(rise)
  let fall_spread = maximum(fall) - minimum(fall)
  echo "branch_spread_rise_ps_$pass = $&rise_spread"
  echo "branch_spread_fall_ps_$pass = $&fall_spread"

  * segment 1 and the slave from their branch edges, the line from the master's
  meas tran r_tap when v(xtop.tap1)=vhalf rise=1 from=$&r_master
  meas tran r_out when v(xtop.slave_out)=vhalf rise=1 from=$&r_slave
  let segment_first = (r_tap - r_master)*1e12
  let segment_slave = (r_out - r_slave)*1e12
  * three segments after the launch lies past the line edge of the cycle before
  let line_from = r_tap + 2*(r_tap - r_master)
  meas tran r_line when v(xtop.ck_line)=vhalf rise=1 from=$&line_from
  let line = (r_line - r_master)*1e12
  let slave_against_mean = segment_slave - line/4
  echo "segment_first_ps_$pass = $&segment_first"
  echo "segment_slave_ps_$pass = $&segment_slave"
  echo "line_ps_$pass = $&line"
  echo "slave_against_mean_segment_ps_$pass = $&slave_against_mean"
end
.endc
.end
