#!/usr/bin/env tclsh
# one segment on the schematic: the parts table, then the calibrated curve with its carries measured

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib code.tcl]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib table.tcl]

set part [expr {[llength $argv] > 0 ? [lindex $argv 0] : "all"}]
if {[llength $argv] > 1 || $part ni {all table}} {
    error "line: the argument must be all or table, not $argv"
}
foreach name {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        error "line: \$$name is not set"
    }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set corner $env(SIGNOFF_CORNER)
set max_step 1.5e-12
cd $dir
set cpu_start [spice::cpu_seconds]
set python [list env PYTHONPATH=[file join $root model][expr {[info exists env(PYTHONPATH)] ? ":$env(PYTHONPATH)" : ""}] \
                python3 -m ks_model.line]

# the curve needs the controller model, so a missing one fails the bench before any run
if {$part eq "all"} {
    exec {*}$python check 2>@1
}

# parts tables at both pulses, from one transient
set tables [table::measure_pulses table $vdd $max_step $table::pulses latency]
set tags {}
foreach width $table::pulses table $tables {
    set tag [expr {int($width * 1e12)}]
    lappend tags $tag
    set table_path($tag) [file join $dir table_${corner}_$tag.csv]
    table::write $table_path($tag) $table $corner $width
    set measured_path($tag) [file join $dir measured_${corner}_$tag.csv]
}
puts [format "line: tables at %s ps written, %.0f s of CPU" [join $tags " and "] [expr {[spice::cpu_seconds] - $cpu_start}]]
puts "line: [table::describe_run table]"
puts [format "line: source to segment input %.2f to %.2f ps" [expr {[lindex $latency 0] * 1e12}] [expr {[lindex $latency 1] * 1e12}]]
if {$part eq "table"} {
    puts [format "cpu_s = %.0f" [expr {[spice::cpu_seconds] - $cpu_start}]]
    exit 0
}

# Bench model takes the tables that make tables committed from this table run, the
# same deck, instead of measuring them again, so at the committed wire load this run
# holds them to its own: a change to a cell that moves a row fails here until make
# tables is run again. The tolerance leaves room for the last digits of another host.
set committed_tolerance 0.1e-12
if {[spice::wire] == 1} {
    foreach tag $tags {
        set committed [file join $root model tables ${corner}_$tag.csv]
        lassign [table::difference [table::read $committed] [table::read $table_path($tag)]] difference where
        puts [format "line: model/tables/%s_%s.csv differs from this run by %.3f ps at most (%s)" $corner $tag \
                  [expr {$difference * 1e12}] $where]
        if {$difference > $committed_tolerance} {
            error [format "line: model/tables/%s_%s.csv is %.3f ps off this run at %s, over %.2f ps; run make tables" \
                       $corner $tag [expr {$difference * 1e12}] $where [expr {$committed_tolerance * 1e12}]]
        }
    }
} else {
    puts "line: wire [spice::wire], so the committed tables are not compared"
}

# Codes of the calibrated curves: every carry for each U that calibration finds,
# at either pulse, measured at both until neither curve misses a code. A measured
# carry can move U, which adds codes.
foreach tag $tags {
    table::append_measured $measured_path($tag) {} {}
}
set lead [expr {[lindex $latency 0] - 5e-12}]
set spread [expr {[lindex $latency 1] - [lindex $latency 0] + 10e-12}]
# four segments a transient, each driven and loaded by like segments, as in the master line
set chain 4
set carry_tolerance [table::carry_tolerance $corner]
for {set round 1} {1} {incr round} {
    set codes {}
    foreach tag $tags {
        puts "line: $tag ps pulse:"
        foreach pair [table::plan_codes [exec {*}$python plan --table $table_path($tag) --measured $measured_path($tag) 2>@1]] {
            if {$pair ni $codes} {
                lappend codes $pair
            }
        }
    }
    if {[llength $codes] == 0} {
        break
    }
    if {$round > 4} {
        error "line: codes still unmeasured after four rounds: [lrange $codes 0 7]"
    }

    set raws {}
    foreach pair $codes {
        lappend raws [table::raw_of {*}$pair]
    }
    set name carries_$round
    # timed by the table of the longer pulse, whose delays are the longer
    set delays [table::codes $name [lindex $tables 0] $raws $chain $lead $spread $vdd $max_step $table::pulses $carry_tolerance]
    foreach tag $tags index [lsearch -all $tags *] {
        set pulse_delays {}
        foreach pairs $delays {
            lappend pulse_delays [lindex $pairs $index]
        }
        table::append_measured $measured_path($tag) $codes $pulse_delays
    }
    puts [format "line: %s measured %d codes, %.0f s of CPU so far" $name [llength $codes] [expr {[spice::cpu_seconds] - $cpu_start}]]
    puts "line: [table::describe_run $name]"
}

# figures at each pulse, then the worse of the two
set arguments {}
foreach tag $tags {
    set path [file join $dir figures_${corner}_$tag.txt]
    set status [catch {exec {*}$python figures --table $table_path($tag) --measured $measured_path($tag) \
                            --curves [file join $dir curves_${corner}_$tag.csv] 2>@1} output]
    set handle [open $path w]
    puts $handle $output
    close $handle
    if {$status} {
        puts $output
        error "line: the curve analysis at the $tag ps pulse failed"
    }
    foreach row [split $output \n] {
        if {[string match "line: *" $row]} {
            puts "line: $tag ps pulse: [string range $row 6 end]"
        }
    }
    lappend arguments --figures $tag=$path
}
set status [catch {exec {*}$python worse {*}$arguments 2>@1} output]
puts $output
if {$status} {
    error "line: the figures of the two pulses could not be put together"
}
puts [format "cpu_s = %.0f" [expr {[spice::cpu_seconds] - $cpu_start}]]
