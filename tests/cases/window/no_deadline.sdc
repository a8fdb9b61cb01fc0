current_design ks_ctrl
set ck_div_period 1150
create_clock -name ck_div -period $ck_div_period [get_ports ck_div]
set_output_delay -clock ck_div -max 525 [get_ports {coarse[*]}]
