#!/usr/bin/env tclsh
# bench model: the segment tables at this corner, then the phase-domain model
# bench loop: the segment table, the model's step run, then the closed loop on transistors

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib code.tcl]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib table.tcl]
source [file join $root benches lib noise.tcl]
source [file join $root benches lib window.tcl]

set mode [lindex $argv 0]
if {[llength $argv] != 1 || $mode ni {model loop}} {
    error "loop: the argument must be model or loop, not $argv"
}
foreach name {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        error "loop: \$$name is not set"
    }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set corner $env(SIGNOFF_CORNER)
set env(PYTHONPATH) [file join $root model][expr {[info exists env(PYTHONPATH)] ? ":$env(PYTHONPATH)" : ""}]
cd $dir

# run plan
set period 312.5e-12
set max_step 1.5e-12
# The full loop stops one window after locked rises (held) or at lock_lost, and at
# loop_stop at the latest. A loop that has to be run again with the finer charge
# tolerance stops at loop_retry_stop, so the bench ends inside its time-out.
set loop_stop 80e-9
set loop_retry_stop 50e-9
# A full loop longer than full_stop (the model's lock time from the preset, plus the
# start and one window) would run past 30 minutes of CPU at about 34 CPU seconds a
# simulated nanosecond, so a corner other than tt takes the specification's two-run
# form there. tt, the row at the typical corner alone, always runs the full loop.
set full_stop 50e-9
set settle_stop 200e-9
set reference_cycles 10

# The loop needs the table only around the 3.2 GHz lock code, which lies at C 4 or
# below at every corner, and row 4 for U.
set loop_coarse_top 5

# Maximum step of the transistor runs. At ff_cold the sampler's clock rises by
# 0.3 V in one step of 1.5 ps; Newton fails across that step and ngspice does not
# recover at any smaller one. At 1 ps the detector bench's sweep ran through at
# every offset, with the default charge tolerance.
set loop_max_step [dict get {tt 1.5e-12 ss_hot 1.5e-12 ff_cold 1e-12} $corner]
# the settling run has the same sampler on transistors
set settle_max_step $loop_max_step

# The operating point of idle tri-states and held latches rests on leakage alone and
# often fails, so every run starts from zero with the supply ramped, then the clock.
set clock_start 250e-12

set cpu_start [spice::cpu_seconds]

proc model {args} {
    set output [exec python3 -m ks_model {*}$args 2>@1]
    puts $output
    return $output
}

proc figure {output name} {
    if {![regexp "(?n)^$name = (\\S+)$" $output -> value] || ![string is double -strict $value]} {
        error "loop: the model printed no $name"
    }
    return $value
}

# Bench model: the tables at both pulses, for each rate the nearer, then the same
# step run, noise and supply sensitivity as before, and the model.
if {$mode eq "model"} {
    # At the committed wire load the model takes the tables of make tables, which
    # bench line measures again with the same deck and holds to its own run; at any
    # other load it measures its own.
    if {[spice::wire] == 1} {
        foreach width $table::pulses {
            set tag [expr {int($width * 1e12)}]
            set committed [file join $root model tables ${corner}_$tag.csv]
            table::read $committed
            file copy -force $committed table_$tag.csv
            puts "loop: table at the $tag ps pulse from model/tables/${corner}_$tag.csv (make tables; bench line compares it with its own run)"
        }
    } else {
        foreach width $table::pulses table [table::measure_pulses table $vdd $max_step $table::pulses] {
            table::write table_[expr {int($width * 1e12)}].csv $table $corner $width
        }
    }
    puts [format "table_cpu_s = %.0f" [expr {[spice::cpu_seconds] - $cpu_start}]]
    set step [model step --table table_156.csv --trace model_step.csv]
    if {![regexp {from preset L (\d+) with U (\d+)} $step -> preset radix]} {
        error "loop: the model's step run printed no preset"
    }
    set supply_cpu [noise::sensitivity $corner $vdd sensitivity.csv]
    set noise_cpu [noise::estimate $corner $vdd [noise::raw_code $preset $radix] noise.csv]
    model run --table table_156.csv --slow-table table_312.csv --noise noise.csv --sensitivity sensitivity.csv
    puts [format "cpu_s = %.0f" [expr {[spice::cpu_seconds] - $cpu_start}]]
    exit 0
}

# the committed table at the 3.2 GHz pulse, or at another wire load the rows the loop reads
set table [table::corner_table $root $corner $vdd $max_step $loop_coarse_top table.csv]
set partial [expr {[spice::wire] == 1 ? "" : "--partial"}]
set table_cpu [expr {[spice::cpu_seconds] - $cpu_start}]
puts [format "table_cpu_s = %.0f" $table_cpu]

# the model's step run picks the preset and U that the transistor loop starts from
set step [model step --table table.csv --trace model_step.csv {*}$partial]
if {![regexp {from preset L (\d+) with U (\d+), line ([0-9.]+) ps} $step -> preset radix preset_line]} {
    error "loop: the model's step run printed no preset"
}
set model_relock [figure $step relock_step_ns]
set model_tracking [figure $step relock_step_tracking_ns]

set preset_bits [code::bits {*}[code::split $preset $radix]]
set packed [code::packed $preset_bits]
set fine_step [expr {([dict get $table rise fine 16] - [dict get $table rise fine 0]) / 16.0}]
set windows [expr {int(ceil(abs($preset_line * 1e-12 - $period) / (2 * $fine_step))) + 5}]
set full_length [expr {$model_relock * 1e-9 + $clock_start + 4 * $period + 16 * $period}]
set two_run [expr {$corner ne "tt" && $full_length > $full_stop}]
puts [format "loop: preset L %d with U %d, line %.2f ps by the table, about %d windows to hold lock, %.1f ns of full loop by the model, %s" \
          $preset $radix $preset_line $windows [expr {$full_length * 1e9}] [expr {$two_run ? "two-run form" : "full loop"}]]

# The code reaches the ports at the latest arrival that the logic's SDC allows after
# the ck_div edge. The bridges into and out of the logic take about 9.5 ps of that
# (2 ps, 5 ps and half the 5 ps ramp), and the cosim wrapper delays the code by the rest.
set code_deadline [expr {[window::sdc_deadline [file join $root flow ks_ctrl.sdc]] * 1e-12}]
set bridge_latency 9.5e-12
set code_delay [expr {$code_deadline - $bridge_latency}]
puts [format "loop: code at the ports %.1f ps after the ck_div edge, the SDC's deadline" [expr {$code_deadline * 1e12}]]

# the code nets as the logic drives them, most significant bit first
set names [code::names]
set logic_order [concat [lreverse [lrange $names 0 3]] [lreverse [lrange $names 4 11]] [lreverse [lrange $names 12 27]] h]
set digital {}
foreach name $logic_order {
    lappend digital d_$name
}

# monitor of L on the code nets, outside the IP
proc code_monitor {radix} {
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
    return "bcode lcode 0 v=([join $terms +])/{vdd}"
}

# closed loop: every analog block on transistors, the logic in Icarus
# Every code change on the monitor at the ports must lie within 5 ps of the SDC's
# deadline after its ck_div edge; a run whose code never moved fails.
proc check_arrivals {time lcode div_edges deadline {run ""}} {
    set arrivals [window::arrivals $time $lcode $div_edges]
    if {[llength $arrivals] == 0} {
        error "loop: the code never moved$run"
    }
    set earliest [tcl::mathfunc::min {*}$arrivals]
    set latest [tcl::mathfunc::max {*}$arrivals]
    puts [format "loop:%s %d code changes, %.1f to %.1f ps after the ck_div edge" $run [llength $arrivals] [expr {$earliest * 1e12}] [expr {$latest * 1e12}]]
    if {abs($latest - $deadline) > 5e-12 || abs($earliest - $deadline) > 5e-12} {
        error [format "loop:%s the code arrived %.1f to %.1f ps after ck_div, not at the SDC's %.1f ps" \
                   $run [expr {$earliest * 1e12}] [expr {$latest * 1e12}] [expr {$deadline * 1e12}]]
    }
}

proc transistor_deck {preset radix packed stop {boot 0}} {
    global root period clock_start loop_max_step names logic_order digital vdd code_delay
    set defines [expr {$boot ? "-DKS_BOOT_TRACK" : ""}]
    lappend defines -DKS_CODE_DELAY_PS=[expr {round($code_delay * 1e12)}]
    exec iverilog -g2012 -s ks_loop_cosim -o ks_loop.vvp {*}$defines \
        -DKS_PRESET_L=$preset -DKS_PRESET_U=$radix -DKS_PRESET_CODE=29'h[format %X $packed] \
        [file join $root benches ks_loop_cosim.sv] {*}[glob [file join $root rtl *.sv]] 2>@1
    set deck [spice::preamble "closed loop"]
    foreach block {ks_segment ks_master ks_slave ks_detector ks_divider ks_top} {
        lappend deck [spice::include analog/spice/$block.sp]
    }
    lappend deck [spice::supply]
    lappend deck "vck src 0 pulse(0 {vdd} $clock_start 25p 25p [expr {$period / 2 - 25e-12}] $period)"
    lappend deck "rsrc src ck_in 50"
    lappend deck "xtop ck_in strobe ck_div pd_late latch_open slave_hold [join $names] vdd 0 ks_top"
    lappend deck "* logic input pins"
    lappend deck "cdiv ck_div 0 {2f*cfac*wire}"
    lappend deck "cpd pd_late 0 {2f*cfac*wire}"
    lappend deck "abridge \[ck_div pd_late\] \[d_ck_div d_pd_late\] to_logic"
    lappend deck ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p"
    lappend deck "actl \[d_ck_div d_pd_late\] \[[join $digital] d_locked d_lost d_held d_latch_open d_slave_hold\] null ctl"
    lappend deck ".model ctl d_cosim simulation=\"ivlng\" sim_args=\[\"./ks_loop.vvp\"\] delay=5p"
    lappend deck "adac \[[join $digital] d_locked d_lost d_held d_latch_open d_slave_hold\] \[[join $logic_order] locked lost held latch_open slave_hold\] to_analog"
    lappend deck ".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=5p t_fall=5p"
    lappend deck [code_monitor $radix]
    # KLU takes 6 to 10% off a transient; .noise, which it breaks, runs in a deck of its own
    lappend deck ".option klu"
    lappend deck ".tran 1p $stop 0 $loop_max_step uic"
    lappend deck ".control" "option method=trap" \
        "stop when v(held) > [expr {$vdd / 2}]" "stop when v(lost) > [expr {$vdd / 2}]" "run" \
        "wrdata loop.wave v(xtop.ck_slave) v(xtop.ck_line) v(xtop.slave_out) v(ck_div) v(locked) v(lost) v(held) v(lcode) i(vsup) v(strobe)" \
        ".endc" ".end"
    return $deck
}

# settling run of the two-run form: input buffer, branches and detector on
# transistors, the line and the divider behavioural in Icarus
proc settle_deck {name preset radix offset divider_delay stop} {
    global root period clock_start settle_max_step vdd table_index
    exec iverilog -g2012 -s ks_settle_cosim -o $name.vvp \
        -DKS_PRESET_L=$preset -DKS_PRESET_U=$radix -DKS_PRESET_INDEX=$table_index \
        -DKS_PLANT_MEM=\"plant.mem\" -DKS_LINE_OFFSET_FS=[expr {round($offset * 1e15)}] \
        -DKS_DIVIDER_DELAY_FS=[expr {round($divider_delay * 1e15)}] \
        [file join $root benches ks_settle_cosim.sv] {*}[glob [file join $root rtl *.sv]] 2>@1
    set deck [spice::preamble "settling run, behavioural line and divider"]
    foreach block {ks_detector ks_divider} {
        lappend deck [spice::include analog/spice/$block.sp]
    }
    lappend deck [spice::supply]
    lappend deck "vck src 0 pulse(0 {vdd} $clock_start 25p 25p [expr {$period / 2 - 25e-12}] $period)"
    lappend deck "rsrc src ck_in 50"
    lappend deck "xinbuf ck_in ck_buf vdd 0 ks_inbuf"
    lappend deck "xdivider ck_buf ck_div stable vdd 0 ks_divider"
    lappend deck "cstable stable 0 {1f*cfac*wire}"
    lappend deck "xbranch ck_buf ck_master ck_slave ck_data vdd 0 ks_branch"
    lappend deck "cmaster ck_master 0 {1f*cfac*wire}"
    lappend deck "cslave ck_slave 0 {1f*cfac*wire}"
    lappend deck "xmaster_load ck_master master_load vdd 0 ks_instage"
    lappend deck "xslave_load ck_slave slave_load vdd 0 ks_instage"
    lappend deck "cmaster_load master_load 0 {0.15f*cfac*wire}"
    lappend deck "cslave_load slave_load 0 {0.15f*cfac*wire}"
    foreach branch {ck_master ck_slave ck_data} {
        lappend deck "xwindow_$branch $branch 0 0 0 0 window_${branch}_en window_${branch}_enb vdd 0 ks_latchen"
    }
    lappend deck "xdetector ck_data ck_line pd_late vdd 0 ks_detector"
    lappend deck "cpd pd_late 0 {2f*cfac*wire}"
    lappend deck "abridge \[ck_master pd_late\] \[d_ck d_pd_late\] to_logic"
    lappend deck ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p"
    set outputs {d_line d_locked d_lost d_held}
    set nets {ck_line locked lost held}
    for {set i 11} {$i >= 0} {incr i -1} {
        lappend outputs d_l$i
        lappend nets l$i
    }
    lappend deck "actl \[d_ck d_pd_late\] \[[join $outputs]\] null ctl"
    lappend deck ".model ctl d_cosim simulation=\"ivlng\" sim_args=\[\"./$name.vvp\"\] delay=5p"
    lappend deck "adac \[[join $outputs]\] \[[join $nets]\] to_analog"
    lappend deck ".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=5p t_fall=5p"
    set terms {}
    for {set i 0} {$i < 12} {incr i} {
        lappend terms "[expr {1 << $i}]*v(l$i)"
    }
    lappend deck "bcode lcode 0 v=([join $terms +])/{vdd}"
    # KLU takes 6 to 10% off a transient; .noise, which it breaks, runs in a deck of its own
    lappend deck ".option klu"
    lappend deck ".tran 1p $stop 0 $settle_max_step uic"
    lappend deck ".control" "option method=trap" \
        "stop when v(held) > [expr {$vdd / 2}]" "stop when v(lost) > [expr {$vdd / 2}]" "run" \
        "wrdata $name.wave v(ck_master) v(ck_line) v(ck_div) v(locked) v(lost) v(held) v(lcode)" ".endc" ".end"
    return $deck
}

# Both strobe edges in every input cycle from settled to the end of the run. A
# cycle runs from one rising edge of the slave branch to the next, which keeps the
# strobe's edges near a quarter and three quarters of it.
proc strobe_edges {wave settled} {
    global vdd
    set time [dict get $wave time]
    set level [expr {$vdd / 2}]
    set edges [dict create]
    foreach {name net} {branch ck_slave slave slave_out strobe strobe} {
        foreach direction {rise fall} {
            dict set edges ${name}_$direction [measure::crossings $time [dict get $wave $net] $level $direction]
        }
    }
    set branch_rises [dict get $edges branch_rise]
    set cycles [measure::strobe_cycles $branch_rises [dict remove $edges branch_rise] $settled [lindex $time end]]
    puts [format "loop: %d slave branch cycles each with one rising and one falling edge of the slave output and of the strobe" [llength $cycles]]
    return $cycles
}

# static errors of both slave edges and the strobe's duty cycle over the held cycles
proc strobe_figures {cycles from to} {
    global period
    lassign [measure::quarter_errors $cycles $period $from $to] rise fall count
    set duties [measure::duty_cycles $cycles $from $to]
    set worst [measure::worst_duty $duties]
    set mean [expr {[tcl::mathop::+ {*}$duties] / [llength $duties]}]
    puts [format "loop: static error over %d cycles from %.2f ns, duty cycle over %d, from %.2f to %.2f %% with a mean of %.2f %%" \
              $count [expr {$from * 1e9}] [llength $duties] [expr {[tcl::mathfunc::min {*}$duties] * 100}] \
              [expr {[tcl::mathfunc::max {*}$duties] * 100}] [expr {$mean * 100}]]
    puts [format "static_error_ps = %.3f" [expr {$rise * 1e12}]]
    puts [format "static_error_fall_ps = %.3f" [expr {$fall * 1e12}]]
    puts [format "duty_cycle_pct = %.2f" [expr {$worst * 100}]]
}

# lock time from the first rising edge of ck_div, as the model counts it
proc lock_figures {wave} {
    global vdd
    set time [dict get $wave time]
    set level [expr {$vdd / 2}]
    set first_div [lindex [measure::crossings $time [dict get $wave ck_div] $level rise] 0]
    if {$first_div eq ""} {
        error "loop: ck_div never rose"
    }
    set held [expr {[lindex [dict get $wave held] end] > $level}]
    set since [measure::held_high_since $time [dict get $wave locked] $level]
    return [list $first_div $held $since]
}

if {!$two_run} {
    set loop_start [spice::cpu_seconds]
    # The controller boots into tracking before the first ck_div edge, as in the
    # reference run, so the run leaves out the reset synchroniser and the preset's
    # load, in which the line only holds the preset. The model's figure to compare
    # is its time from the edge on which it enters tracking.
    set last_cpu [spice::run loop [transistor_deck $preset $radix $packed $loop_stop 1] $loop_retry_stop]
    set loop_cpu [expr {[spice::cpu_seconds] - $loop_start}]
    puts [format "loop_cpu_s = %.0f" $loop_cpu]

    # figures
    set wave [measure::read_wrdata loop.wave {ck_slave ck_line slave_out ck_div locked lost held lcode supply strobe}]
    set time [dict get $wave time]
    set level [expr {$vdd / 2}]
    set input_edges [measure::crossings $time [dict get $wave ck_slave] $level rise]
    set line_edges [measure::crossings $time [dict get $wave ck_line] $level rise]
    set slave_edges [measure::crossings $time [dict get $wave slave_out] $level rise]
    lassign [lock_figures $wave] first_div held locked_since
    set end [lindex $time end]
    set window [expr {16 * $period}]

    check_arrivals $time [dict get $wave lcode] [measure::crossings $time [dict get $wave ck_div] $level rise] $code_deadline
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
    set strobe_cycles [strobe_edges $wave $settled]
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

    # static error and power are figures of the held window, so a run without lock prints neither
    if {!$held} {
        set locked_since -1
    }
    puts "locked = [expr {$locked_since >= 0}]"
    if {$locked_since < 0} {
        puts "loop: locked did not rise and stay up, so no window was held and the static errors, the duty cycle, analog_power_mw and relock_agreement_pct are not printed"
    } else {
        set tran_relock [expr {($locked_since - $first_div) * 1e9}]
        puts [format "loop: locked from %.2f ns to the end at %.2f ns" [expr {$locked_since * 1e9}] [expr {$end * 1e9}]]
        puts [format "lock_time_ns = %.2f" $tran_relock]
        set power [expr {-$vdd * [measure::average $time [dict get $wave supply] $locked_since $end]}]
        strobe_figures $strobe_cycles $locked_since $end
        puts [format "analog_power_mw = %.4f" [expr {$power * 1e3}]]
        puts [format "loop: relock after the 4 ps step from the start of tracking, %.2f ns on transistors and %.2f ns by the model" $tran_relock $model_tracking]
        puts [format "relock_agreement_pct = %.1f" [expr {abs($model_tracking - $tran_relock) / $tran_relock * 100}]]
    }
} else {
    # plant memory of the behavioural line, from this corner's table
    model mem --table table.csv --out plant.mem {*}$partial
    lassign [code::split $preset $radix] coarse x
    lassign [table::raw_of $coarse $x] raw_coarse raw_step raw_loads raw_half
    set table_index [expr {(($raw_coarse * 8 + $raw_step) * 17 + $raw_loads) * 2 + $raw_half}]
    set table_line [expr {4 * [table::estimate $table [list $raw_coarse $raw_step $raw_loads $raw_half]]}]

    # fit: the bridges' latency and the divider's delay, at the preset before tracking starts
    set fit_stop [expr {$clock_start + 12 * $period}]
    spice::run settle_fit [settle_deck settle_fit $preset $radix 0 30e-12 $fit_stop]
    set wave [measure::read_wrdata settle_fit.wave {ck_master ck_line ck_div locked lost held lcode}]
    set time [dict get $wave time]
    set level [expr {$vdd / 2}]
    set starts [measure::crossings $time [dict get $wave ck_master] $level rise]
    set ends [measure::crossings $time [dict get $wave ck_line] $level rise]
    set fitted {}
    foreach pair [measure::nearest_delays $starts $ends $table_line] {
        lappend fitted [lindex $pair 1]
    }
    if {[llength $fitted] < 6} {
        error "loop: the fit run gave [llength $fitted] line edges"
    }
    set latency [expr {[tcl::mathop::+ {*}[lrange $fitted 2 end]] / ([llength $fitted] - 2) - $table_line}]
    # ck_div rises after an input edge; its delay is that edge to ck_div
    set div_edge [lindex [measure::crossings $time [dict get $wave ck_div] $level rise] 0]
    set divider_delay {}
    foreach start $starts {
        if {$start < $div_edge} {
            set divider_delay [expr {$div_edge - $start}]
        }
    }
    puts [format "loop: settling run fitted, bridges %.2f ps, divider %.2f ps" [expr {$latency * 1e12}] [expr {$divider_delay * 1e12}]]

    # run A: settling
    set settle_start [spice::cpu_seconds]
    spice::run settle [settle_deck settle $preset $radix [expr {-$latency}] $divider_delay $settle_stop]
    set settle_cpu [expr {[spice::cpu_seconds] - $settle_start}]
    set wave [measure::read_wrdata settle.wave {ck_master ck_line ck_div locked lost held lcode}]
    set time [dict get $wave time]
    lassign [lock_figures $wave] first_div held locked_since
    set end [lindex $time end]
    set input_edges [measure::crossings $time [dict get $wave ck_master] $level rise]
    set line_edges [measure::crossings $time [dict get $wave ck_line] $level rise]
    set settled [expr {$clock_start + 4 * $period}]
    measure::one_edge_per_cycle ck_line $input_edges $line_edges [expr {$period / 2}] $settled $end
    set line_pairs [measure::nearest_delays $input_edges $line_edges $period]
    set handle [open cycles.csv w]
    puts $handle "time_ns,code,phase_error_ps,locked"
    foreach pair $line_pairs {
        lassign $pair start delay
        set at [expr {$start + $delay}]
        if {$start >= $settled} {
            puts $handle [format "%.4f,%.2f,%.3f,%d" [expr {$at * 1e9}] [measure::value_at $time [dict get $wave lcode] $at] \
                              [expr {($delay - $period) * 1e12}] [expr {[measure::value_at $time [dict get $wave locked] $at] > $level}]]
        }
    }
    close $handle
    puts [format "settle_cpu_s = %.0f" $settle_cpu]
    if {!$held} {
        puts "locked = 0"
        puts [format "loop: the settling run (behavioural line and divider) ended at %.2f ns without a held lock, so the reference run is not made" [expr {$end * 1e9}]]
        puts [format "cpu_s = %.0f" [expr {[spice::cpu_seconds] - $cpu_start}]]
        exit 0
    }
    set settle_relock [expr {($locked_since - $first_div) * 1e9}]
    puts [format "loop: settling run (behavioural line and divider, transistor buffer and detector) locked at %.2f ns and held" [expr {$locked_since * 1e9}]]
    puts [format "lock_time_ns = %.2f" $settle_relock]
    puts [format "loop: relock after the 4 ps step, %.2f ns in the settling run and %.2f ns by the model" $settle_relock $model_relock]
    puts [format "relock_agreement_pct = %.1f" [expr {abs($model_relock - $settle_relock) / $settle_relock * 100}]]

    # run B: ten reference cycles on transistors, from the settling run's lock code
    set lock_samples {}
    foreach pair $line_pairs {
        lassign $pair start delay
        if {$start >= $locked_since} {
            lappend lock_samples [list [measure::value_at $time [dict get $wave lcode] $start] [expr {$delay - $period}]]
        }
    }
    set start_code [measure::lock_code $lock_samples]
    set dither_codes [lsort -integer -unique [lmap sample $lock_samples {expr {round([lindex $sample 0])}}]]
    set dither_low [lindex $dither_codes 0]
    set dither_high [lindex $dither_codes end]
    puts [format "loop: the settling run held L %s, and L %d has the line error nearest zero" [join $dither_codes ", "] $start_code]
    set start_bits [code::bits {*}[code::split $start_code $radix]]
    # The controller boots on a clock of its own before the run's first ck_div edge,
    # so its first window takes the samples of the first three ck_div edges and its
    # first decision falls in the fourth cycle. The run ends after ten ck_div cycles,
    # from the settling run's first ck_div edge.
    set reference_stop [expr {$first_div + $reference_cycles * 4 * $period + $period / 2}]
    set reference_start [spice::cpu_seconds]
    spice::run loop [transistor_deck $start_code $radix [code::packed $start_bits] $reference_stop 1]
    set reference_cpu [expr {[spice::cpu_seconds] - $reference_start}]
    set wave [measure::read_wrdata loop.wave {ck_slave ck_line slave_out ck_div locked lost held lcode supply strobe}]
    set time [dict get $wave time]
    set end [lindex $time end]
    if {$end < $reference_stop - $period} {
        error [format "loop: the reference run ended at %.2f ns, before its ten ck_div cycles" [expr {$end * 1e9}]]
    }
    set input_edges [measure::crossings $time [dict get $wave ck_slave] $level rise]
    set line_edges [measure::crossings $time [dict get $wave ck_line] $level rise]
    set slave_edges [measure::crossings $time [dict get $wave slave_out] $level rise]
    set div_edges [measure::crossings $time [dict get $wave ck_div] $level rise]
    check_arrivals $time [dict get $wave lcode] $div_edges $code_deadline " reference run,"
    set cycles [measure::one_edge_per_cycle ck_line $input_edges $line_edges [expr {$period / 2}] $settled $end]
    measure::one_edge_per_cycle slave_out $input_edges $slave_edges [expr {$period / 2}] $settled $end
    # the count: one ck_div edge every four input edges
    set counted [llength $div_edges]
    set expected [expr {[llength $input_edges] / 4}]
    puts [format "loop: reference run, %d input cycles each with one line and one slave edge, %d ck_div edges for %d input edges" \
              $cycles $counted [llength $input_edges]]
    # the correction: the first move of L against the sign of the line's error before it
    lassign [measure::first_move $time [dict get $wave lcode] $start_code] move moved_at
    if {$move == 0} {
        error "loop: the reference run made no move before it ended at [format %.2f [expr {$end * 1e9}]] ns"
    }
    set line_pairs [measure::nearest_delays $input_edges $line_edges $period]
    set error_before [expr {[measure::mean_delay $line_pairs [expr {max($settled, $moved_at - 16 * $period)}] $moved_at] - $period}]
    set right [expr {($error_before > 0 && $move < 0) || ($error_before < 0 && $move > 0)}]
    puts [format "loop: reference run from L %d, line %+.3f ps before the first move at %.2f ns, which went %s" \
              $start_code [expr {$error_before * 1e12}] [expr {$moved_at * 1e9}] [expr {$move < 0 ? "down" : "up"}]]
    set count_right [expr {abs($counted - $expected) <= 1 && $counted >= $reference_cycles}]
    puts "reference_correction_right = $right"
    puts "reference_count_right = $count_right"
    set strobe_cycles [strobe_edges $wave $settled]

    # Static figures are taken while the code stays within the settling run's
    # dither, so cycles on the way to it or past it do not count.
    set cycle_codes {}
    foreach cycle $strobe_cycles {
        set start [dict get $cycle start]
        lappend cycle_codes [list $start [measure::value_at $time [dict get $wave lcode] $start]]
    }
    set first_window [expr {$first_div + 4 * $period}]
    set codes {}
    foreach pair $cycle_codes {
        if {[lindex $pair 0] >= $first_window} {
            lappend codes [expr {round([lindex $pair 1])}]
        }
    }
    puts [format "loop: reference run, L of every cycle from %.2f ns: %s" [expr {$first_window * 1e9}] [join $codes {, }]]
    set dither [measure::dither_window $cycle_codes $dither_low $dither_high $first_window]
    set from [lindex $dither 0]
    set to [lindex $dither end]
    foreach cycle $strobe_cycles {
        if {[dict get $cycle start] == $to} {
            set stop [dict get $cycle stop]
        }
    }
    puts [format "loop: reference run within L %d to %d for %d cycles, from %.2f to %.2f ns" \
              $dither_low $dither_high [llength $dither] [expr {$from * 1e9}] [expr {$stop * 1e9}]]
    set power [expr {-$vdd * [measure::average $time [dict get $wave supply] $from $stop]}]
    puts [format "reference_cpu_s = %.0f" $reference_cpu]
    puts "locked = [expr {$held && $right && $count_right}]"
    strobe_figures $strobe_cycles $from $to
    puts [format "analog_power_mw = %.4f" [expr {$power * 1e3}]]
}

set handle [open corner.txt w]
puts $handle $corner
close $handle
puts [format "preset_code = %d" $preset]
puts [format "radix = %d" $radix]
puts [format "cpu_s = %.0f" [expr {[spice::cpu_seconds] - $cpu_start}]]
