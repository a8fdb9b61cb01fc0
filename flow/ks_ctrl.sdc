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
set code_ports [get_ports {coarse[*] step_sel[*] fine_th[*] half}]
set latch_ports [get_ports {latch_open slave_hold}]
set status_ports [get_ports {reg_rdata[*] locked cal_fail lock_lost}]
# Each code port drives a code driver of the master and a slave code latch. The load
# is the charge that coarse[0], the largest, takes on its edge at ss_hot.
set_load 2.07 $code_ports
set_load 4 $latch_ports
set_load 2 $status_ports

# register port, driven and read in the ck_div domain
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock ck_div -max [expr {0.3 * $ck_div_period}] $register_inputs
set_input_delay -clock ck_div -min 0 $register_inputs
set_output_delay -clock ck_div -max [expr {0.3 * $ck_div_period}] $status_ports
set_output_delay -clock ck_div -min 0 $status_ports

# master code
# A decision reads the sample of the input edge that leaves ck_master two input
# cycles after the one that clocks ck_div: 557.09 ps after the ck_div edge at ss_hot
# and 3.2 GHz (625 ps less the divider's 79.76 ps plus the branch's 11.85 ps). A coarse
# carry at the lock code gives the new code's delay within 0.1 ps at segment 1 and at
# the line only if the master's code lines hold it 218.05 ps before that edge, and c0's
# driver takes 31.95 ps from the port. Figures from make code-window (transistors).
# Arrivals from about 250 to 290 ps still leave that edge up to 0.52 ps off, which no
# output delay can exclude (signoff/pending, code_window_band).
set input_cycle 312.5
set sampled_edge 557.09
set master_lead 218.05
set driver_delay 31.95
set code_deadline [expr {$sampled_edge - $master_lead - $driver_delay}]
set_output_delay -clock ck_div -max [expr {$ck_div_period - $code_deadline}] $code_ports

# The slave code latch opens in the last of the four input cycles of a ck_div cycle
# (the one the divider marks), so its controls must be complete two input cycles
# after the ck_div edge, which leaves the third for the routes and the latch's setup.
set latch_window [expr {2 * $input_cycle}]
set_output_delay -clock ck_div -max [expr {$ck_div_period - $latch_window}] $latch_ports

# The latch shuts within the marked cycle, before the next ck_div edge, and the edge
# that a decision reads leaves ck_master long after it, so a code that changes right
# after the edge reaches neither.
set_output_delay -clock ck_div -min 0 $code_ports
set_output_delay -clock ck_div -min 0 $latch_ports

# asynchronous inputs
# pd_late leaves a retiming flop on the falling edge of ck_line, whose phase to
# ck_div moves with the code and the rate, so no input delay describes it. It enters
# a two-flop synchroniser, as do standby and the release of rst_n. Each is bounded to
# one ck_div period up to its first flop and has no hold check.
set async_inputs [get_ports {pd_late standby rst_n}]
set_input_delay -clock ck_div 0 $async_inputs
set_max_delay -ignore_clock_latency $ck_div_period -from $async_inputs
set_false_path -hold -from $async_inputs
