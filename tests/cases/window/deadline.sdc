current_design ks_ctrl
set ck_div_period 1150
create_clock -name ck_div -period $ck_div_period [get_ports ck_div]
set sampled_edge 557.1
set master_lead 120.0
set driver_delay 42.5
set code_deadline [expr {$sampled_edge - $master_lead - $driver_delay}]
set_output_delay -clock ck_div -max [expr {$ck_div_period - $code_deadline}] [get_ports {coarse[*]}]
