code latch window and hold at 3.2 GHz

.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../build/netlist/ks_instage.spice
.include ../build/netlist/ks_inbuf.spice
.include ../build/netlist/ks_outbuf.spice
.include ../build/netlist/ks_latchen.spice
.include ../build/netlist/ks_codelatch.spice

.param vdd=0.7 wire=1 cfac=1 rfac=1
.temp 25
.param per=312.5p edge=25p td_rise=10n td_fall=20n cs=0.3f

* slave stand-in: an input stage and sixteen rvt inverters, loaded by cs so that it takes a quarter period
.subckt slave_standin a y vdd vss
Xin a s0 vdd vss ks_instage
N1p s1 s0 vdd vdd pmos_rvt l=20n nfin=4
N1n s1 s0 vss vss nmos_rvt l=20n nfin=4
C1 s1 vss {cs*cfac*wire}
N2p s2 s1 vdd vdd pmos_rvt l=20n nfin=4
N2n s2 s1 vss vss nmos_rvt l=20n nfin=4
C2 s2 vss {cs*cfac*wire}
N3p s3 s2 vdd vdd pmos_rvt l=20n nfin=4
N3n s3 s2 vss vss nmos_rvt l=20n nfin=4
C3 s3 vss {cs*cfac*wire}
N4p s4 s3 vdd vdd pmos_rvt l=20n nfin=4
N4n s4 s3 vss vss nmos_rvt l=20n nfin=4
C4 s4 vss {cs*cfac*wire}
N5p s5 s4 vdd vdd pmos_rvt l=20n nfin=4
N5n s5 s4 vss vss nmos_rvt l=20n nfin=4
C5 s5 vss {cs*cfac*wire}
N6p s6 s5 vdd vdd pmos_rvt l=20n nfin=4
N6n s6 s5 vss vss nmos_rvt l=20n nfin=4
C6 s6 vss {cs*cfac*wire}
N7p s7 s6 vdd vdd pmos_rvt l=20n nfin=4
N7n s7 s6 vss vss nmos_rvt l=20n nfin=4
C7 s7 vss {cs*cfac*wire}
N8p s8 s7 vdd vdd pmos_rvt l=20n nfin=4
N8n s8 s7 vss vss nmos_rvt l=20n nfin=4
C8 s8 vss {cs*cfac*wire}
N9p s9 s8 vdd vdd pmos_rvt l=20n nfin=4
N9n s9 s8 vss vss nmos_rvt l=20n nfin=4
C9 s9 vss {cs*cfac*wire}
N10p s10 s9 vdd vdd pmos_rvt l=20n nfin=4
N10n s10 s9 vss vss nmos_rvt l=20n nfin=4
C10 s10 vss {cs*cfac*wire}
N11p s11 s10 vdd vdd pmos_rvt l=20n nfin=4
N11n s11 s10 vss vss nmos_rvt l=20n nfin=4
C11 s11 vss {cs*cfac*wire}
N12p s12 s11 vdd vdd pmos_rvt l=20n nfin=4
N12n s12 s11 vss vss nmos_rvt l=20n nfin=4
C12 s12 vss {cs*cfac*wire}
N13p s13 s12 vdd vdd pmos_rvt l=20n nfin=4
N13n s13 s12 vss vss nmos_rvt l=20n nfin=4
C13 s13 vss {cs*cfac*wire}
N14p s14 s13 vdd vdd pmos_rvt l=20n nfin=4
N14n s14 s13 vss vss nmos_rvt l=20n nfin=4
C14 s14 vss {cs*cfac*wire}
N15p s15 s14 vdd vdd pmos_rvt l=20n nfin=4
N15n s15 s14 vss vss nmos_rvt l=20n nfin=4
C15 s15 vss {cs*cfac*wire}
N16p y s15 vdd vdd pmos_rvt l=20n nfin=4
N16n y s15 vss vss nmos_rvt l=20n nfin=4
.ends

* segment input standing in for a code latch output load, about 0.5 fF
.subckt seg_load a vdd vss
N1p y a vdd vdd pmos_rvt l=20n nfin=4
N1n y a vss vss nmos_rvt l=20n nfin=4
C1 a vss {0.15f*cfac*wire}
.ends

Vdd vdd 0 {vdd}
Vss vss 0 0

* forwarded clock, input buffer and the shared clock net
Vin src 0 pulse(0 {vdd} 100p {edge} {edge} {per/2-edge} {per})
Rin src ck_in 50
Xbuf ck_in in vdd vss ks_inbuf
Cw1 in 0 {1f*cfac*wire}
Xl1 in l1 vdd vss ks_instage
Cw2 in 0 {1f*cfac*wire}
Xl2 in l2 vdd vss ks_instage
Cw3 in 0 {1f*cfac*wire}
Xl3 in l3 vdd vss ks_instage
Cw4 in 0 {1f*cfac*wire}

* slave and strobe buffer
Xslave in out vdd vss slave_standin
Xout out strobe vdd vss ks_outbuf
Cstrobe strobe 0 {40f*cfac*wire}

* latch enable and the code latches, one watched and 28 as load
* every cycle marked stable, never held or forced open
Xen in out vdd 0 0 en enb vdd vss ks_latchen
Vd dsrc 0 pwl(0 0 {td_rise} 0 {td_rise+edge} {vdd} {td_fall} {vdd} {td_fall+edge} 0)
Rd dsrc d 50
Xbit d en enb q qb vdd vss ks_codelatch
Xq q vdd vss seg_load
Xqb qb vdd vss seg_load
Xb1 vss en enb q1 qb1 vdd vss ks_codelatch
Xb2 vss en enb q2 qb2 vdd vss ks_codelatch
Xb3 vss en enb q3 qb3 vdd vss ks_codelatch
Xb4 vss en enb q4 qb4 vdd vss ks_codelatch
Xb5 vss en enb q5 qb5 vdd vss ks_codelatch
Xb6 vss en enb q6 qb6 vdd vss ks_codelatch
Xb7 vss en enb q7 qb7 vdd vss ks_codelatch
Xb8 vss en enb q8 qb8 vdd vss ks_codelatch
Xb9 vss en enb q9 qb9 vdd vss ks_codelatch
Xb10 vss en enb q10 qb10 vdd vss ks_codelatch
Xb11 vss en enb q11 qb11 vdd vss ks_codelatch
Xb12 vss en enb q12 qb12 vdd vss ks_codelatch
Xb13 vss en enb q13 qb13 vdd vss ks_codelatch
Xb14 vss en enb q14 qb14 vdd vss ks_codelatch
Xb15 vss en enb q15 qb15 vdd vss ks_codelatch
Xb16 vss en enb q16 qb16 vdd vss ks_codelatch
Xb17 vss en enb q17 qb17 vdd vss ks_codelatch
Xb18 vss en enb q18 qb18 vdd vss ks_codelatch
Xb19 vss en enb q19 qb19 vdd vss ks_codelatch
Xb20 vss en enb q20 qb20 vdd vss ks_codelatch
Xb21 vss en enb q21 qb21 vdd vss ks_codelatch
Xb22 vss en enb q22 qb22 vdd vss ks_codelatch
Xb23 vss en enb q23 qb23 vdd vss ks_codelatch
Xb24 vss en enb q24 qb24 vdd vss ks_codelatch
Xb25 vss en enb q25 qb25 vdd vss ks_codelatch
Xb26 vss en enb q26 qb26 vdd vss ks_codelatch
Xb27 vss en enb q27 qb27 vdd vss ks_codelatch
Xb28 vss en enb q28 qb28 vdd vss ks_codelatch

* 10 Gohm from every node to ground: at ff_cold the held latches leave nodes whose off devices
* conduct less than 1e-11 S, and ngspice then finds no operating point
.option method=trap rshunt=1e10
.control
set num_threads=1

* stand-in load for a quarter period, by a secant between two short runs
alterparam cs = 0.1f
reset
tran 0.5p 1.1n 0 1p
let vhalf = v(vdd)[0]/2
meas tran tin when v(in)=vhalf rise=2
meas tran tout when v(out)=vhalf rise=1 from=$&tin
let delay = tout - tin
set delay = "$&delay"
alterparam cs = 0.5f
reset
tran 0.5p 1.1n 0 1p
let vhalf = v(vdd)[0]/2
meas tran tin when v(in)=vhalf rise=2
meas tran tout when v(out)=vhalf rise=1 from=$&tin
let cs = 0.1f + (78.125p - $delay)*0.4f/(tout - tin - $delay)
if cs lt 0
  let cs = 0
end
set cs = "$&cs"
alterparam cs = $cs
reset

* first run with d held low: slave delay and the enable window of the third cycle
tran 0.5p 2.2n 0 1p
let vhalf = v(vdd)[0]/2
meas tran tin when v(in)=vhalf rise=3
meas tran tout when v(out)=vhalf rise=1 from=$&tin
meas tran topen when v(en)=vhalf rise=1 from=$&tout
meas tran tenb when v(enb)=vhalf fall=1 from=$&tout
meas tran tinf when v(in)=vhalf fall=1 from=$&tin
meas tran tclose when v(en)=vhalf fall=1 from=$&topen
let slave = (tout - tin)*1e12
let open = (topen - tout)*1e12
let close = (tclose - tinf)*1e12
let window = (tclose - topen)*1e12
let skew = (tenb - topen)*1e12
echo "slave_delay_ps = $&slave"
echo "en_open_after_out_ps = $&open"
echo "en_close_after_in_ps = $&close"
echo "window_ps = $&window"
echo "enb_minus_en_ps = $&skew"

* second run: d rises 30 ps after the third window closes and falls in the middle of the sixth
let rise_at = tclose + 30p
let fall_at = (topen + tclose)/2 + 3*312.5p - 12.5p
let before4 = topen + 312.5p - 10p
let close6 = tclose + 3*312.5p
set rise_at = "$&rise_at"
set fall_at = "$&fall_at"
set before4 = "$&before4"
set close6 = "$&close6"
alterparam cs = $cs
alterparam td_rise = $rise_at
alterparam td_fall = $fall_at
reset
tran 0.5p 2.2n 0 1p
let vhalf = v(vdd)[0]/2
meas tran q_before find v(q) at=$before4
meas tran q_after find v(q) when v(en)=vhalf fall=1 from=$before4
meas tran tdf when v(d)=vhalf fall=1
meas tran tqf when v(q)=vhalf fall=1 from=$&tdf
meas tran q_end find v(q) at=2.15n
meas tran qb_end find v(qb) at=2.15n
let held = q_before lt vhalf
let loaded = q_after gt vhalf
let followed = (q_end lt vhalf) and (qb_end gt vhalf)
let d_to_q = (tqf - tdf)*1e12
let slack = ($close6 - tqf)*1e12
echo "hold_outside_window = $&held"
echo "load_in_window = $&loaded"
echo "follow_in_window = $&followed"
echo "d_to_q_ps = $&d_to_q"
echo "close_slack_ps = $&slack"
.endc
.end
