#!/usr/bin/env tclsh
# closed loop on transistors: the line's table at this corner, then the loop from a preset code

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib code.tcl]
source [file join $root benches lib spice.tcl]

set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set corner $env(SIGNOFF_CORNER)
cd $dir

# run plan
set period 312.5e-12
set preset_line 316.5e-12
set table_period 1000e-12
# The loop stops one window after locked rises (held) or at lock_lost, and at
# loop_stop at the latest. A loop that has to be run again at 1 ps stops at
# loop_retry_stop, so the bench ends inside its 45 minutes.
set loop_stop 60e-9
set loop_retry_stop 40e-9
set max_step 1.5e-12

# The operating point of idle tri-states and held latches rests on leakage alone and
# often fails, so every run starts from zero with the supply ramped, then the clock.
set clock_start 250e-12

set cpu_start [spice::cpu_seconds]

# table: one segment driven and loaded by segments, one code a cycle
proc table_run {name codes} {
    global table_period vdd max_step clock_start
    set cycles [expr {[llength $codes] + 1}]
    set stop [expr {($cycles - 0.4) * $table_period}]
    set deck [spice::preamble "segment table"]
    lappend deck [spice::include analog/spice/ks_segment.sp]
    lappend deck [spice::supply]
    lappend deck "vck src 0 pulse(0 {vdd} [expr {$clock_start + 100e-12}] 25p 25p [expr {$table_period / 2 - 25e-12}] $table_period)"
    lappend deck "rsrc src ck_in 50"
    lappend deck "xinbuf ck_in ck_buf vdd 0 ks_inbuf"
    lappend deck "xbranch ck_buf ck_master ck_slave ck_data vdd 0 ks_branch"
    lappend deck "cmaster ck_master 0 {1f*cfac*wire}"
    lappend deck "cslave ck_slave 0 {1f*cfac*wire}"
    lappend deck "cdata ck_data 0 {1f*cfac*wire}"
    set ports [spice::segment_ports ""]
    lappend deck "xdrive ck_master seg_in $ports vdd 0 ks_segment"
    lappend deck "cin seg_in 0 {1f*cfac*wire}"
    lappend deck "xseg seg_in seg_out $ports vdd 0 ks_segment"
    lappend deck "cout seg_out 0 {1f*cfac*wire}"
    lappend deck "xload seg_out load_out vdd 0 ks_instage"
    # The load stage drives the next segment's first unit and mux, as n0 does inside a
    # segment. Left bare, its output ran away under trap at ff_cold and stopped the run.
    lappend deck "cload load_out 0 {0.15f*cfac*wire}"
    lappend deck "xload_unit load_out load_unit vdd 0 ks_unit"
    lappend deck "xload_mux load_out load_unit c3 c3b load_mux vdd 0 ks_cmux"
    lappend deck "cload_mux load_mux 0 {0.15f*cfac*wire}"
    lappend deck {*}[spice::code_sources [linsert $codes 0 [lindex $codes 0]] $table_period [expr {$clock_start + 900e-12}] $vdd]
    lappend deck ".tran 1p [expr {$stop + $clock_start}] 0 $max_step uic"
    lappend deck ".control" "option method=trap" "run" "wrdata $name.wave v(seg_in) v(seg_out)" ".endc" ".end"
    spice::run $name $deck
    set wave [measure::read_wrdata $name.wave {seg_in seg_out}]
    set time [dict get $wave time]
    set level [expr {$vdd / 2}]
    # edges of the supply ramp are not the clock's
    set starts {}
    foreach edge [measure::crossings $time [dict get $wave seg_in] $level rise] {
        if {$edge > $clock_start} {
            lappend starts $edge
        }
    }
    set pairs [measure::delays $starts [measure::crossings $time [dict get $wave seg_out] $level rise]]
    if {[llength $pairs] != $cycles} {
        error "loop: the table run $name gave [llength $pairs] edges, not $cycles"
    }
    set result {}
    foreach pair [lrange $pairs 1 end] {
        lappend result [lindex $pair 1]
    }
    return $result
}

# first pass: raw codes for Tmin, the unit, the step and the fine load
set raw_codes {}
foreach raw {{0 0 0 0} {4 0 0 0} {0 1 0 0} {0 0 16 0}} {
    lappend raw_codes [code::raw {*}$raw]
}
set delays [table_run table_raw $raw_codes]
lassign $delays tmin c4 step1 fine16
set unit [expr {($c4 - $tmin) / 4.0}]
set step [expr {$step1 - $tmin}]
set fine [expr {($fine16 - $tmin) / 16.0}]
set radix [expr {int(round($unit / ($fine / 2)))}]
puts [format "table: Tmin %.2f ps, unit %.2f ps, step %.2f ps, fine %.3f ps, sixteen loads %.2f ps, U %d" \
          [expr {$tmin * 1e12}] [expr {$unit * 1e12}] [expr {$step * 1e12}] [expr {$fine * 1e12}] \
          [expr {($fine16 - $tmin) * 1e12}] $radix]

# second pass: codes around the preset, the nearest to a line of 316.5 ps
# A carry inside the span may fold the raw table, so the code is picked, not fitted.
set target [expr {$preset_line / 4}]
set guess [expr {max(int(round(($target - $tmin) / ($fine / 2))), 6)}]
set near {}
foreach offset {-4 -3 -2 -1 0 1 2 3 4} {
    lappend near [expr {$guess + $offset}]
}
set near_codes {}
foreach linear $near {
    lappend near_codes [code::bits {*}[code::split $linear $radix]]
}
set near_delays [table_run table_near $near_codes]
set preset [lindex $near 0]
set preset_delay [lindex $near_delays 0]
foreach linear $near delay $near_delays {
    if {abs($delay - $target) < abs($preset_delay - $target)} {
        set preset $linear
        set preset_delay $delay
    }
}
if {$preset == [lindex $near 0] || $preset == [lindex $near end]} {
    puts "loop: the code nearest to [format %.2f [expr {$target * 1e12}]] ps lies at the edge of the span searched"
}
puts [format "table: preset L %d (C %s), segment %.2f ps, target %.2f ps" $preset [code::split $preset $radix] \
          [expr {$preset_delay * 1e12}] [expr {$target * 1e12}]]
set table_cpu [expr {[spice::cpu_seconds] - $cpu_start}]

# logic: the controller boots into tracking from the preset
set preset_bits [code::bits {*}[code::split $preset $radix]]
set packed [code::packed $preset_bits]
exec iverilog -g2012 -s ks_loop_cosim -o ks_loop.vvp \
    -DKS_PRESET_L=$preset -DKS_PRESET_U=$radix -DKS_PRESET_CODE=29'h[format %X $packed] \
    [file join $root benches ks_loop_cosim.sv] {*}[glob [file join $root rtl *.sv]] 2>@1

# closed loop: every analog block on transistors, the logic in Icarus
set names [code::names]
# the logic's output vector, most significant bit first
set logic_order [concat [lreverse [lrange $names 0 3]] [lreverse [lrange $names 4 11]] [lreverse [lrange $names 12 27]] h]
set digital {}
foreach name $logic_order {
    lappend digital d_$name
}
set deck [spice::preamble "closed loop"]
foreach block {ks_segment ks_master ks_slave ks_detector ks_divider ks_top} {
    lappend deck [spice::include analog/spice/$block.sp]
}
lappend deck [spice::supply]
lappend deck "vck src 0 pulse(0 {vdd} $clock_start 25p 25p [expr {$period / 2 - 25e-12}] $period)"
lappend deck "rsrc src ck_in 50"
lappend deck "xtop ck_in strobe ck_div pd_late [join $names] vdd 0 ks_top"
lappend deck "* logic input pins"
lappend deck "cdiv ck_div 0 {2f*cfac*wire}"
lappend deck "cpd pd_late 0 {2f*cfac*wire}"
lappend deck "abridge \[ck_div pd_late\] \[d_ck_div d_pd_late\] to_logic"
lappend deck ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p"
lappend deck "actl \[d_ck_div d_pd_late\] \[[join $digital] d_locked d_lost d_held\] null ctl"
lappend deck ".model ctl d_cosim simulation=\"ivlng\" sim_args=\[\"./ks_loop.vvp\"\] delay=5p"
lappend deck "adac \[[join $digital] d_locked d_lost d_held\] \[[join $logic_order] locked lost held\] to_analog"
lappend deck ".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=5p t_fall=5p"
lappend deck "* monitor of L on the code nets, outside the IP"
set terms {}
for {set i 0} {$i < 4} {incr i} {
    lappend terms "[expr {(1 << $i) * $radix}]*v(c$i)"
}
for {set k 1} {$k < 8} {incr k} {
    lappend terms "[expr {32 * $k}]*v(s$k)"
}
for {set i 0} {$i < 16} {incr i} {
    lappend terms "2*v(f$i)"
}
lappend terms "v(h)"
lappend deck "bcode lcode 0 v=([join $terms +])/{vdd}"
lappend deck ".tran 1p $loop_stop 0 $max_step uic"
lappend deck ".control" "option method=trap" \
    "stop when v(held) > [expr {$vdd / 2}]" "stop when v(lost) > [expr {$vdd / 2}]" "run" \
    "wrdata loop.wave v(xtop.ck_slave) v(xtop.ck_line) v(xtop.slave_out) v(locked) v(lost) v(held) v(lcode) i(vsup)" ".endc" ".end"
set loop_start [spice::cpu_seconds]
set last_cpu [spice::run loop $deck $loop_retry_stop]
set loop_cpu [expr {[spice::cpu_seconds] - $loop_start}]
puts [format "table_cpu_s = %.0f" $table_cpu]
puts [format "loop_cpu_s = %.0f" $loop_cpu]

# figures
set wave [measure::read_wrdata loop.wave {ck_slave ck_line slave_out locked lost held lcode supply}]
set time [dict get $wave time]
set level [expr {$vdd / 2}]
set input_edges [measure::crossings $time [dict get $wave ck_slave] $level rise]
set line_edges [measure::crossings $time [dict get $wave ck_line] $level rise]
set slave_edges [measure::crossings $time [dict get $wave slave_out] $level rise]
set locked_since [measure::held_high_since $time [dict get $wave locked] $level]
set end [lindex $time end]
set window [expr {16 * $period}]
set held [expr {[lindex [dict get $wave held] end] > $level}]
puts [format "loop: the run ended at %.3f ns%s" [expr {$end * 1e9}] \
          [expr {$held ? ", one window after locked rose" : ([lindex [dict get $wave lost] end] > $level ? ", stopped by lock_lost" : "")}]]
# of the attempt that ran through, so a collapsed first attempt does not count
puts [format "loop_cpu_s_per_ns = %.1f" [expr {$last_cpu / ($end * 1e9)}]]

# A stopped line or a lost pulse fails the bench before any figure is taken.
# Line and slave edges are counted between points half a period after the input's
# rising edges, away from the lock point.
set settled [expr {$clock_start + 4 * $period}]
set cycles [measure::one_edge_per_cycle ck_line $input_edges $line_edges [expr {$period / 2}] $settled $end]
measure::one_edge_per_cycle slave_out $input_edges $slave_edges [expr {$period / 2}] $settled $end
set line_low [measure::min_low_pulse [measure::crossings $time [dict get $wave ck_line] $level fall] \
                  $line_edges $settled $end]
puts [format "loop: %d input cycles each with one line edge and one slave edge" $cycles]
puts [format "line_low_pulse_min_ps = %.2f" [expr {$line_low * 1e12}]]

# per window: code, line less period, lock
set line_pairs [measure::nearest_delays $input_edges $line_edges $period]
set handle [open windows.csv w]
puts $handle "time_ns,code,phase_error_ps,locked"
for {set from 0.0} {$from + $window <= $end} {set from [expr {$from + $window}]} {
    set to [expr {$from + $window}]
    if {[catch {measure::mean_delay $line_pairs $from $to} line_delay]} {
        continue
    }
    set code_now [measure::average $time [dict get $wave lcode] [expr {$to - 0.2 * $window}] $to]
    set locked_now [expr {[measure::average $time [dict get $wave locked] [expr {$to - 0.2 * $window}] $to] > $level}]
    puts $handle [format "%.3f,%.2f,%.3f,%d" [expr {$to * 1e9}] $code_now [expr {($line_delay - $period) * 1e12}] $locked_now]
}
close $handle

# per input cycle, for the lock-transient plot
set handle [open cycles.csv w]
puts $handle "time_ns,code,phase_error_ps,locked"
foreach pair $line_pairs {
    lassign $pair start delay
    set at [expr {$start + $delay}]
    if {$start < $settled} {
        continue
    }
    puts $handle [format "%.4f,%.2f,%.3f,%d" [expr {$at * 1e9}] [measure::value_at $time [dict get $wave lcode] $at] \
                      [expr {($delay - $period) * 1e12}] [expr {[measure::value_at $time [dict get $wave locked] $at] > $level}]]
}
close $handle
set handle [open corner.txt w]
puts $handle $corner
close $handle

# static error and power are figures of the held window, so a run without lock prints neither
if {!$held} {
    set locked_since -1
}
puts "locked = [expr {$locked_since >= 0}]"
if {$locked_since < 0} {
    puts "loop: locked did not rise and stay up, so no window was held and static_error_ps and analog_power_mw are not printed"
} else {
    puts [format "loop: locked from %.2f ns to the end at %.2f ns" [expr {$locked_since * 1e9}] [expr {$end * 1e9}]]
    puts [format "lock_time_ns = %.2f" [expr {$locked_since * 1e9}]]
    set slave_pairs [measure::delays $input_edges $slave_edges]
    set static_error [expr {[measure::mean_delay $slave_pairs $locked_since $end] - $period / 4}]
    set power [expr {-$vdd * [measure::average $time [dict get $wave supply] $locked_since $end]}]
    puts [format "static_error_ps = %.3f" [expr {$static_error * 1e12}]]
    puts [format "analog_power_mw = %.4f" [expr {$power * 1e3}]]
}
set cpu [expr {[spice::cpu_seconds] - $cpu_start}]

puts [format "preset_code = %d" $preset]
puts [format "radix = %d" $radix]
puts [format "cpu_s = %.0f" $cpu]
