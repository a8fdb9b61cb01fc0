test deck of one inverter at tt

.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../build/netlist/ks_inv.spice
.param vdd=0.7 wire=1 cfac=1 rfac=1
.temp 25
.param per=312.5p

Vdd vdd 0 {vdd}
Xinv a y vdd 0 ks_inv
Cy y 0 {1f*cfac*wire}
.control
set sweep_step = 1.5p
tran 0.5p 1n 0 $sweep_step
.endc
.end
