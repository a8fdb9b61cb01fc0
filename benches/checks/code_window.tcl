#!/usr/bin/env tclsh
# how late a coarse and a step carry at the 3.2 GHz lock code may reach the master's code drivers, at ss_hot

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach library {measure code spice cells window} {
    source [file join $root benches lib $library.tcl]
}

if {[llength $argv] < 1} {
    puts stderr "usage: tclsh benches/checks/code_window.tcl RUN_FOLDER ?CASE[=LEAD_PS] ...?"
    exit 1
}
set dir [file normalize [lindex $argv 0]]
fconfigure stdout -buffering line
set corner ss_hot
set vdd 0.665
set period 312.5e-12
set clock_start 250e-12
set max_step 1e-12
set tolerance 0.1e-12
set resolution 5e-12
# linear code edge at the driver inputs, about what a BUFx2 gives into the port at the slow corner
set ramp 20e-12
# leads searched, in s before the sampled edge
set bracket {20e-12 340e-12}
# the decision edge: the first ck_div rise after the supply and the divider have settled
set settle 1.0e-9
# ngspice runs at once, two unless KS_SPICE_WORKERS sets fewer
set workers [expr {[info exists env(KS_SPICE_WORKERS)] ? $env(KS_SPICE_WORKERS) : 2}]
if {$workers ni {1 2}} {
    puts stderr "code_window: KS_SPICE_WORKERS must be 1 or 2, not $workers"
    exit 1
}

proc fail {message} {
    puts "FAIL code_window: $message"
    exit 1
}

set names [code::names]
set probes {ck_div ck_buf ck_master tap1 ck_line}
set probe_vectors {v(ck_div) v(xtop.ck_buf) v(xtop.ck_master) v(xtop.tap1) v(xtop.ck_line)}

# the driven lines of one bit inside the master
proc driven {name} {
    if {[regexp {^[cs]\d$} $name]} {
        return [list xtop.xmaster.master_$name xtop.xmaster.master_${name}b]
    }
    return [list xtop.xmaster.master_$name]
}

# one run of the analog top at ss_hot; the code moves from old to new with its
# midpoint at arrival, or never when arrival is empty
proc deck {title old new arrival stop} {
    global root names period clock_start max_step ramp vdd probe_vectors
    set lines [spice::preamble $title]
    lappend lines ".option klu"
    foreach block {ks_segment ks_master ks_slave ks_detector ks_divider ks_top} {
        lappend lines [spice::include analog/spice/$block.sp]
    }
    lappend lines [spice::supply]
    lappend lines "vck src 0 pulse(0 {vdd} $clock_start 25p 25p [expr {$period / 2 - 25e-12}] $period)"
    lappend lines "rsrc src ck_in 50"
    lappend lines "xtop ck_in strobe ck_div pd_late latch_open 0 [join $names] vdd 0 ks_top"
    lappend lines "cdiv ck_div 0 {2f*cfac*wire}" "cpd pd_late 0 {2f*cfac*wire}"

    # slave latch transparent, so every port carries the latch input it has in tracking
    lappend lines "vopen latch_open 0 {vdd}"

    # code sources
    set watched {}
    foreach name $names before $old after $new {
        set from [expr {$before ? $vdd : 0}]
        set to [expr {$after ? $vdd : 0}]
        if {$arrival eq "" || $before == $after} {
            lappend lines "vcode_$name $name 0 $from"
            continue
        }
        set start [expr {$arrival - $ramp / 2}]
        lappend lines "vcode_$name $name 0 pwl(0 $from $start $from [expr {$start + $ramp}] $to)"
        lappend watched "v($name)" "i(vcode_$name)"
        foreach line [driven $name] {
            lappend watched "v($line)"
        }
    }
    lappend lines ".tran 1p $stop 0 $max_step uic"
    lappend lines ".control" "option method=trap" "run" "wrdata edges.$title.wave [join $probe_vectors]"
    if {[llength $watched] > 0} {
        lappend lines "wrdata code.$title.wave [join $watched]"
    }
    lappend lines ".endc" ".end"
    return $lines
}

# sampled edge and the delays of segment 1 and of the line for it
proc edges {title {div_at ""}} {
    global probes vdd period settle
    set wave [measure::read_wrdata edges.$title.wave $probes]
    set time [dict get $wave time]
    set level [expr {$vdd / 2}]
    foreach probe $probes {
        set rises($probe) [measure::crossings $time [dict get $wave $probe] $level rise]
    }
    set div_rise ""
    foreach rise $rises(ck_div) {
        if {$rise > $settle} {
            set div_rise $rise
            break
        }
    }
    if {$div_rise eq ""} {
        error "ck_div did not rise after [expr {$settle * 1e9}] ns in $title"
    }
    if {$div_at ne "" && abs($div_rise - $div_at) > 0.5e-12} {
        error [format "ck_div rose at %.3f ns in %s, not at %.3f ns as without a code change" \
                   [expr {$div_rise * 1e9}] $title [expr {$div_at * 1e9}]]
    }
    set sampled [window::sampled_edge $div_rise $rises(ck_master)]
    set buffer_edge ""
    foreach rise $rises(ck_buf) {
        if {$rise < $div_rise} {
            set buffer_edge $rise
        }
    }
    set branch_edge [window::first_after [expr {$sampled - $period / 2}] $rises(ck_buf) $period]
    set segment [expr {[window::first_after $sampled $rises(tap1) 150e-12] - $sampled}]
    set line [expr {[window::first_after [expr {$sampled + $period / 2}] $rises(ck_line) $period] - $sampled}]
    return [dict create div $div_rise sampled $sampled divider [expr {$div_rise - $buffer_edge}] \
                branch [expr {$sampled - $branch_edge}] segment $segment line $line]
}

# worst driver delay of the switched bits, input midpoint to the later of its lines
# midpoints, and the charge that the c0 port takes on its edge
proc drivers {title old new} {
    global names vdd
    set switched {}
    set columns {}
    foreach name $names before $old after $new {
        if {$before != $after} {
            lappend switched $name [expr {$after ? "rise" : "fall"}]
            lappend columns $name current_$name
            foreach line [driven $name] {
                lappend columns $line
            }
        }
    }
    set wave [measure::read_wrdata code.$title.wave $columns]
    set time [dict get $wave time]
    set level [expr {$vdd / 2}]
    set worst 0
    set worst_bit ""
    set charges {}
    foreach {name edge} $switched {
        set in [lindex [measure::crossings $time [dict get $wave $name] $level $edge] 0]
        if {$in eq ""} {
            error "$name did not switch in $title"
        }
        set lines [driven $name]
        for {set i 0} {$i < [llength $lines]} {incr i} {
            set line [lindex $lines $i]
            set line_edge [expr {$i == 0 ? $edge : ($edge eq "rise" ? "fall" : "rise")}]
            set out [lindex [measure::crossings $time [dict get $wave $line] $level $line_edge] 0]
            if {$out eq "" || $out < $in} {
                error "the driven line $line did not follow $name in $title"
            }
            if {$out - $in > $worst} {
                set worst [expr {$out - $in}]
                set worst_bit $name
            }
        }
        set charge 0.0
        set current [dict get $wave current_$name]
        for {set i 1} {$i < [llength $time]} {incr i} {
            set t0 [lindex $time [expr {$i - 1}]]
            set t1 [lindex $time $i]
            if {$t1 < $in - 30e-12 || $t0 > $in + 150e-12} {
                continue
            }
            set charge [expr {$charge + 0.5 * ([lindex $current [expr {$i - 1}]] + [lindex $current $i]) * ($t1 - $t0)}]
        }
        dict set charges $name [expr {abs($charge) / $vdd}]
    }
    return [dict create delay $worst bit $worst_bit capacitance $charges]
}

# the carries on either side of the lock code, from the model's preset at this corner
if {[catch {
    set step [exec env PYTHONPATH=[file join $root model] python3 -m ks_model step \
                  --table [file join $root model tables ${corner}_156.csv] 2>@1]
} message]} {
    fail "the model did not run: $message"
}
if {![regexp {from preset L (\d+) with U (\d+)} $step -> preset radix]} {
    fail "the model's step run printed no preset"
}
lassign [code::split $preset $radix] preset_coarse preset_x
set coarse_carry [expr {$preset_coarse * $radix}]
set step_carry [expr {$coarse_carry + 32 * ($preset_x / 32 + 1)}]
set all_cases [dict create \
    coarse_up [list [expr {$coarse_carry - 1}] $coarse_carry] \
    coarse_down [list $coarse_carry [expr {$coarse_carry - 1}]] \
    step_up [list [expr {$step_carry - 1}] $step_carry] \
    step_down [list $step_carry [expr {$step_carry - 1}]]]
# CASE=LEAD takes a lead in ps that an earlier run found and checks only the later arrivals
set chosen {}
foreach argument [lrange $argv 1 end] {
    lassign [split $argument =] case given
    if {![dict exists $all_cases $case]} {
        fail "no case $case; the cases are [dict keys $all_cases]"
    }
    if {$given ne ""} {
        if {![string is double -strict $given]} {
            fail "the lead of $case is no number: $given"
        }
        set known($case) [expr {$given * 1e-12}]
    }
    lappend chosen $case
}
if {[llength $chosen] == 0} {
    set chosen [dict keys $all_cases]
}
puts [format "code_window: %s, 3.2 GHz, lock near L %d with U %d, coarse carry at L %d, step carry at L %d" \
          $corner $preset $radix $coarse_carry $step_carry]

# runs of the code change at each {case lead}, two at a time; returns {case lead passed} for each
proc trials {batch} {
    global all_cases radix sampled stop div_at held tolerance drive workers
    set runs {}
    set titles {}
    foreach {case lead} $batch {
        lassign [dict get $all_cases $case] old new
        set title ${case}_[expr {round($lead * 1e13)}]
        lappend titles $title
        lappend runs $title [deck $title [code::bits {*}[code::split $old $radix]] \
                                 [code::bits {*}[code::split $new $radix]] [expr {$sampled - $lead}] $stop]
    }
    spice::run_all $runs $workers
    set results {}
    foreach {case lead} $batch title $titles {
        lassign [dict get $all_cases $case] old new
        if {[catch {edges $title $div_at} figures]} {
            puts [format "code_window: %s, lead %.1f ps: %s, taken as not settled" $case [expr {$lead * 1e12}] $figures]
            set passed 0
        } else {
            set passed [window::settled [list [dict get $figures segment] [dict get $figures line]] \
                            [list [dict get $held($new) segment] [dict get $held($new) line]] $tolerance]
            puts [format "code_window: %s, lead %.1f ps: segment 1 %.3f ps, line %.3f ps, %s" $case [expr {$lead * 1e12}] \
                      [expr {[dict get $figures segment] * 1e12}] [expr {[dict get $figures line] * 1e12}] \
                      [expr {$passed ? "new code" : "not settled"}]]
        }
        if {$passed && ![info exists drive($case)]} {
            set drive($case) [drivers $title [code::bits {*}[code::split $old $radix]] [code::bits {*}[code::split $new $radix]]]
        }
        lappend results $case $lead $passed
    }
    return $results
}

if {[catch {
    cells::folder $root $dir $corner
    cd $dir
    set start [spice::cpu_seconds]

    # every code held, for the reference delays and the sampled edge
    set codes {}
    foreach case $chosen {
        foreach linear [dict get $all_cases $case] {
            if {$linear ni $codes} {
                lappend codes $linear
            }
        }
    }
    set runs {}
    set stop [expr {$settle + 7 * $period}]
    foreach linear $codes {
        lappend runs held_$linear [deck held_$linear [code::bits {*}[code::split $linear $radix]] \
                                       [code::bits {*}[code::split $linear $radix]] "" $stop]
    }
    spice::run_all $runs $workers
    foreach linear $codes {
        set held($linear) [edges held_$linear]
    }
    set reference $held([lindex $codes 0])
    foreach linear $codes {
        if {abs([dict get $held($linear) div] - [dict get $reference div]) > 0.5e-12} {
            error "ck_div moves with the held code"
        }
        puts [format "code_window: L %d held: segment 1 %.3f ps, line %.3f ps" \
                  $linear [expr {[dict get $held($linear) segment] * 1e12}] [expr {[dict get $held($linear) line] * 1e12}]]
    }
    set div_at [dict get $reference div]
    set sampled [dict get $reference sampled]
    set after_div [expr {$sampled - $div_at}]
    set stop [expr {$sampled + $period + 200e-12}]
    puts [format "code_window: ck_div at %.3f ns, divider %.2f ps, branch %.2f ps, sampled edge %.2f ps after ck_div" \
              [expr {$div_at * 1e9}] [expr {[dict get $reference divider] * 1e12}] \
              [expr {[dict get $reference branch] * 1e12}] [expr {$after_div * 1e12}]]

    # bisection of the lead, two runs at a time
    foreach case $chosen {
        set range($case) [expr {[info exists known($case)] ? [list [expr {$known($case) - $resolution}] $known($case)] : $bracket}]
    }
    set open {}
    foreach case $chosen {
        if {![info exists known($case)]} {
            lappend open $case
        }
    }
    while {[llength $open] > 0} {
        set batch {}
        foreach case [lrange $open 0 1] {
            lassign $range($case) short long
            lappend batch $case [expr {($short + $long) / 2}]
        }
        foreach {case lead passed} [trials $batch] {
            set range($case) [window::narrow $range($case) $lead $passed]
            lassign $range($case) short long
            if {$long - $short <= 1.001 * $resolution} {
                set open [lsearch -all -inline -not -exact $open $case]
            }
        }
    }

    # The error is not monotonic in the lead, since a load switched on takes the
    # fine node's level at that moment. Every case is therefore run again at the
    # latest arrival that the worst lead allows and at earlier ones, down to one
    # just after the ck_div edge.
    set worst 0
    foreach case $chosen {
        set worst [expr {max($worst, [lindex $range($case) 1])}]
    }
    set batch {}
    foreach case $chosen {
        if {[lindex $range($case) 1] < $worst} {
            lappend batch $case $worst
        }
        foreach lead [list [expr {$worst + 20e-12}] [expr {$worst + 50e-12}] 400e-12 [expr {$after_div - 50e-12}]] {
            lappend batch $case $lead
        }
    }
    foreach {case lead passed} [trials $batch] {
        if {!$passed} {
            lappend later($case) $lead
        }
    }
    set cpu [expr {[spice::cpu_seconds] - $start}]
} message]} {
    fail $message
}

# results
set failed {}
set worst_lead 0
set worst_driver 0
set port_load 0
foreach case $chosen {
    lassign $range($case) short long
    lassign $bracket lowest highest
    if {$long >= $highest - 1e-15 || $short <= $lowest + 1e-15} {
        lappend failed [format "%s: the lead lies at the end of the bracket searched (%.0f to %.0f ps)" \
                            $case [expr {$lowest * 1e12}] [expr {$highest * 1e12}]]
        continue
    }
    if {[info exists later($case)]} {
        lappend failed [format "%s: arrivals at leads of %s ps did not give the new code's delay" \
                            $case [join [lmap lead $later($case) {format %.1f [expr {$lead * 1e12}]}] ", "]]
        continue
    }
    if {![info exists drive($case)]} {
        lappend failed "$case: no run gave the new code's delay"
        continue
    }
    set delay [dict get $drive($case) delay]
    set origin [expr {[info exists known($case)] ? "found in an earlier run" : [format "fails at %.1f ps" [expr {$short * 1e12}]]}]
    puts [format "code_window: %-11s lead %.1f ps at the driver inputs (%s), driver %.2f ps (%s)" \
              $case [expr {$long * 1e12}] $origin [expr {$delay * 1e12}] [dict get $drive($case) bit]]
    dict for {bit capacitance} [dict get $drive($case) capacitance] {
        if {[string match c* $bit] && $capacitance > $port_load} {
            set port_load $capacitance
        }
    }
    set worst_lead [expr {max($worst_lead, $long)}]
    set worst_driver [expr {max($worst_driver, $delay)}]
}
if {[llength $failed] > 0} {
    foreach line $failed {
        puts "FAIL code_window: $line"
    }
    exit 1
}
set entry [expr {$worst_lead - $worst_driver}]
puts [format "code_window: %.1f s of CPU in ngspice" $cpu]
puts [format "sampled_edge_ps = %.2f" [expr {$after_div * 1e12}]]
puts [format "lead_at_drivers_ps = %.1f" [expr {$worst_lead * 1e12}]]
puts [format "driver_delay_ps = %.2f" [expr {$worst_driver * 1e12}]]
puts [format "lead_at_master_ps = %.1f" [expr {$entry * 1e12}]]
puts [format "coarse_port_load_ff = %.2f" [expr {$port_load * 1e15}]]
puts [format "deadline_ps = %.1f" [expr {[window::deadline $after_div $entry $worst_driver] * 1e12}]]
puts "PASS code_window"
