#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set here [file join $root benches logic]
cd $root

if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [exec mktemp -d /tmp/ks_logic_bench.XXXXXX]
}
file mkdir $work
puts "logic: work folder $work"

proc fail_run {message} {
    puts stderr "logic: $message"
    exit 1
}

# case list

set cases {}
set handle [open [file join $here cases.txt]]
foreach line [split [read $handle] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    if {[llength $line] < 3} {
        fail_run "cannot read the case line '$line'"
    }
    lappend cases $line
}
close $handle
if {[llength $cases] == 0} {
    fail_run "the case list is empty"
}

# plant memories

# A corner's table measured by the table runs replaces the hand-typed one once it
# is committed, and the model's writer replaces the bench's own once it exists.
proc table_source {table} {
    global root
    set measured [file join $root model tables $table.csv]
    if {[file exists $measured]} {
        return $measured
    }
    return [file join $root tests cases logic_table_$table.csv]
}

set model_writer [file exists [file join $root model ks_model tables.py]]
set tables {}
foreach case $cases {
    set table [lindex $case 1]
    if {$table in $tables} {
        continue
    }
    lappend tables $table
    set source [table_source $table]
    set memory [file join $work $table.mem]
    if {$model_writer} {
        set status [catch {exec env PYTHONPATH=[file join $root model] \
            python3 -m ks_model mem --table $source --out $memory 2>@1} output]
        set writer "ks_model mem"
    } else {
        set status [catch {exec python3 [file join $here mem.py] $source $memory 2>@1} output]
        set writer "benches/logic/mem.py"
    }
    if {$status || ![file exists $memory]} {
        fail_run "cannot write the plant memory of $table from $source: $output"
    }
    puts "logic: table $table from [string map [list $root/ {}] $source] by $writer"
}

# builds

set bench [file join $work logic.vvp]
set reset_bench [file join $work reset.vvp]
set rtl [glob [file join $root rtl *.sv]]
if {[catch {exec iverilog -g2012 -o $bench -s tb_ks_logic {*}$rtl \
        [file join $here ks_plant.sv] [file join $here tb_ks_logic.sv] 2>@1} output]} {
    fail_run "the bench does not build: $output"
}
if {[catch {exec iverilog -g2012 -o $reset_bench -s tb_ks_reset {*}$rtl \
        [file join $root tests logic tb_ks_reset.sv] 2>@1} output]} {
    fail_run "the reset test does not build: $output"
}

set ran 0
set failures 0
set checks 0

# Counts the PASS and FAIL lines of one run. A run without its closing line
# crashed or hung, and counts as one more failure.
proc tally {name output closing} {
    global ran failures checks
    set passed [regexp -all -line {^PASS } $output]
    set failed [regexp -all -line {^FAIL } $output]
    foreach line [split $output \n] {
        if {[regexp {^(PASS|FAIL) } $line]} {
            puts $line
        }
    }
    incr checks [expr {$passed + $failed}]
    incr failures $failed
    if {![regexp -line $closing $output]} {
        puts "FAIL $name: the run did not finish"
        incr failures
        return 0
    }
    incr ran
    return 1
}

# model's decisions on the same samples, compared edge by edge
proc conformance {name samples output} {
    global root failures checks
    incr checks
    set rtl_trace {}
    foreach line [split $output \n] {
        if {[regexp {^trace (\d+) (\d+) (\d+) (-?\d+) (\d+)$} $line -> edge c x u locked]} {
            lappend rtl_trace [list $c $x $u $locked]
        }
    }
    if {[catch {exec env PYTHONPATH=[file join $root model] \
            python3 -m ks_model.control --trace $samples 2>@1} model_output]} {
        set lines [lsearch -all -inline -not -regexp [split $model_output \n] {^\s*$|child process exited}]
        puts "FAIL $name model: the model's Controller does not run: [lindex $lines end]"
        incr failures
        return
    }
    set model_trace {}
    foreach line [split $model_output \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 6 || ![string is integer -strict [lindex $fields 1]]} {
            puts "FAIL $name model: cannot read the trace line '$line'"
            incr failures
            return
        }
        set locked [string map {True 1 False 0 true 1 false 0} [lindex $fields 5]]
        lappend model_trace [list {*}[lrange $fields 1 3] $locked]
    }
    if {[llength $rtl_trace] == 0 || [llength $rtl_trace] != [llength $model_trace]} {
        puts "FAIL $name model: [llength $rtl_trace] edges from the RTL, [llength $model_trace] from the model"
        incr failures
        return
    }
    for {set i 0} {$i < [llength $rtl_trace]} {incr i} {
        if {[lindex $rtl_trace $i] ne [lindex $model_trace $i]} {
            puts "FAIL $name model: edge $i differs, C x U locked [lindex $rtl_trace $i] in the RTL and [lindex $model_trace $i] in the model"
            incr failures
            return
        }
    }
    puts "PASS $name model: the RTL and the model agree on C, x, U and locked at all [llength $rtl_trace] edges"
}

# cases

set wall_start [clock milliseconds]
foreach case $cases {
    set name [lindex $case 0]
    set table [lindex $case 1]
    set scenario [lindex $case 2]
    set options {}
    set samples ""
    foreach option [lrange $case 3 end] {
        if {[regexp {^\+samples=(.*)$} $option -> file]} {
            set samples [file join $root tests cases $file]
            set option +samples=$samples
        }
        lappend options $option
    }
    set status [catch {exec vvp -n $bench +name=$name +case=$scenario \
        +mem=[file join $work $table.mem] {*}$options 2>@1} output]
    set log [open [file join $work $name.log] w]
    puts $log $output
    close $log
    if {[tally $name $output "^done $name: "] && $scenario eq "replay"} {
        conformance $name $samples $output
    }
}

# reset test, unchanged from the unit tests
foreach seed {1 2} {
    set status [catch {exec vvp -n $reset_bench +seed=$seed 2>@1} output]
    set output [regsub -all -line {^(PASS|FAIL) } $output "\\1 reset_seed$seed "]
    tally reset_seed$seed $output {^cases: }
}

puts "logic: [llength $cases] cases and 2 reset runs in [expr {([clock milliseconds] - $wall_start) / 1000.0}] s of wall time"
puts "checks = $checks"
puts "cases = $ran"
puts "failures = $failures"
