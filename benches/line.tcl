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

# parts table
set table [table::measure table $vdd $max_step latency]
set table_path [file join $dir table_$corner.csv]
table::write $table_path $table $corner
puts [format "line: table written to %s, %.0f s of CPU" $table_path [expr {[spice::cpu_seconds] - $cpu_start}]]
puts [format "line: source to segment input %.2f to %.2f ps" [expr {[lindex $latency 0] * 1e12}] [expr {[lindex $latency 1] * 1e12}]]
if {$part eq "table"} {
    puts [format "cpu_s = %.0f" [expr {[spice::cpu_seconds] - $cpu_start}]]
    exit 0
}

# Codes of the calibrated curve: every carry for each U that calibration finds,
# measured until no code is missing. A measured carry can move U, which adds codes.
set measured_path [file join $dir measured_$corner.csv]
table::append_measured $measured_path {} {}
set lead [expr {[lindex $latency 0] - 5e-12}]
set spread [expr {[lindex $latency 1] - [lindex $latency 0] + 10e-12}]
# four segments a transient, each driven and loaded by like segments, as in the master line
set chain 4
for {set round 1} {1} {incr round} {
    set codes [table::plan_codes [exec {*}$python plan --table $table_path --measured $measured_path 2>@1]]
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
    table::append_measured $measured_path $codes [table::codes $name $table $raws $chain $lead $spread $vdd $max_step]
    puts [format "line: %s measured %d codes, %.0f s of CPU so far" $name [llength $codes] [expr {[spice::cpu_seconds] - $cpu_start}]]
}

# figures
set status [catch {exec {*}$python figures --table $table_path --measured $measured_path \
                        --curves [file join $dir curves_$corner.csv] 2>@1} output]
puts $output
if {$status} {
    error "line: the curve analysis failed"
}
puts [format "cpu_s = %.0f" [expr {[spice::cpu_seconds] - $cpu_start}]]
