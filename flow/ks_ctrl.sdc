current_design ks_ctrl

# clock
# ck_div runs at up to 800 MHz (1250 ps). The 100 ps taken off leave room for the
# divider's duty-cycle error, which falls on the half-cycle paths of the pd_late
# synchroniser, and for jitter on ck_div.
set ck_div_period 1150
create_clock -name ck_div -period $ck_div_period [get_ports ck_div]

# derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# port loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set code_ports [get_ports {coarse[*] step_sel[*] fine_th[*] half latch_open slave_hold}]
set status_ports [get_ports {reg_rdata[*] locked cal_fail lock_lost}]
set_load 4 $code_ports
set_load 2 $status_ports

# register port, driven and read in the ck_div domain
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock ck_div -max [expr {0.3 * $ck_div_period}] $register_inputs
set_input_delay -clock ck_div -min 0 $register_inputs
set_output_delay -clock ck_div -max [expr {0.3 * $ck_div_period}] $status_ports
set_output_delay -clock ck_div -min 0 $status_ports

# The slave code latch opens in the last of the four input cycles of a ck_div cycle
# (the one the divider marks), so the code and the latch controls must be complete
# two input cycles after the ck_div edge, which leaves the third for the routes to
# the segments and the latch's setup. One input cycle is 312.5 ps at 3.2 GHz.
set input_cycle 312.5
set code_window [expr {2 * $input_cycle}]
set_output_delay -clock ck_div -max [expr {$ck_div_period - $code_window}] $code_ports

# The latch shuts within the marked cycle, before the next ck_div edge, so a code
# that changes right after that edge cannot reach it.
set_output_delay -clock ck_div -min 0 $code_ports

# asynchronous inputs
# pd_late leaves a retiming flop on the falling edge of ck_line, whose phase to
# ck_div moves with the code and the rate, so no input delay describes it. It enters
# a two-flop synchroniser, as do standby and the release of rst_n. Each is bounded to
# one ck_div period up to its first flop and has no hold check.
set async_inputs [get_ports {pd_late standby rst_n}]
set_input_delay -clock ck_div 0 $async_inputs
set_max_delay -ignore_clock_latency $ck_div_period -from $async_inputs
set_false_path -hold -from $async_inputs
