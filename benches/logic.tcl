#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set here [file join $root benches logic]
cd $root

set selftest [expr {$argv eq "--selftest"}]
if {!$selftest && [llength $argv] > 0} {
    puts stderr "usage: tclsh benches/logic.tcl ?--selftest?"
    exit 1
}

if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} elseif {[info exists env(KS_LOGIC_WORK)]} {
    set work $env(KS_LOGIC_WORK)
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
# is committed. The plant takes the table of the 156.25 ps low pulse (3.2 GHz).
proc table_source {table} {
    global root
    set measured [file join $root model tables ${table}_156.csv]
    if {[file exists $measured]} {
        return $measured
    }
    return [file join $root tests cases logic_table_$table.csv]
}

proc write_memory {source memory} {
    global root
    file delete $memory
    set status [catch {exec env PYTHONPATH=[file join $root model] \
        python3 -m ks_model mem --table $source --out $memory 2>@1} output]
    if {$status || ![file exists $memory]} {
        return -code error "cannot write the plant memory from $source: $output"
    }
}

set tables {}
foreach case $cases {
    set table [lindex $case 1]
    if {$table in $tables} {
        continue
    }
    lappend tables $table
    set source [table_source $table]
    if {[catch {write_memory $source [file join $work $table.mem]} message]} {
        fail_run $message
    }
    puts "logic: table $table from [string map [list $root/ {}] $source]"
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

# The self-test feeds the comparison a changed trace on purpose, so its verdicts
# are shown there as what the test saw rather than as results.
proc say {line} {
    global selftest
    if {$selftest} {
        puts "  seen: $line"
    } else {
        puts $line
    }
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
        say "FAIL $name model: the model's Controller does not run: [lindex $lines end]"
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
            say "FAIL $name model: cannot read the trace line '$line'"
            incr failures
            return
        }
        set locked [string map {True 1 False 0 true 1 false 0} [lindex $fields 5]]
        lappend model_trace [list {*}[lrange $fields 1 3] $locked]
    }
    if {[llength $rtl_trace] == 0 || [llength $rtl_trace] != [llength $model_trace]} {
        say "FAIL $name model: [llength $rtl_trace] edges from the RTL, [llength $model_trace] from the model"
        incr failures
        return
    }
    for {set i 0} {$i < [llength $rtl_trace]} {incr i} {
        if {[lindex $rtl_trace $i] ne [lindex $model_trace $i]} {
            say "FAIL $name model: edge $i differs, C x U locked [lindex $rtl_trace $i] in the RTL and [lindex $model_trace $i] in the model"
            incr failures
            return
        }
    }
    say "PASS $name model: the RTL and the model agree on C, x, U and locked at all [llength $rtl_trace] edges"
}

# The bench must catch a plant it knows to be wrong, and give the hand-worked answer
# of the tt table at 3.2 GHz: C1 = 3, then x1 = 23 at C = 2 (5.95 ps of loads and half
# load against 6.17 ps) and x2 = 64 at C = 1 (16.54 ps against 16.73 ps), so U = 41.
# At a period of 549 ps the lock code sits three codes above the 7 to 8 carry, whose
# step on the tt table is 25 codes against 47 for the 6 to 7 carry that refinement
# measures there.
if {$selftest} {
    set passed 0
    set missed 0
    proc expect {what ok} {
        global passed missed
        if {$ok} {
            puts "PASS selftest $what"
            incr passed
        } else {
            puts "FAIL selftest $what"
            incr missed
        }
    }
    # The known answers below belong to the hand-typed tt table, whatever the
    # measured tables say.
    if {[catch {write_memory [file join $root tests cases logic_table_tt.csv] [file join $work known_tt.mem]} message]} {
        fail_run $message
    }
    proc run_case {name arguments} {
        global bench work
        catch {exec vvp -n $bench +name=$name +mem=[file join $work known_tt.mem] {*}$arguments 2>@1} output
        return $output
    }

    set output [run_case known {+case=lock +period=312.5 +must_calibrate}]
    expect "known answer on the tt table" [expr {[regexp {ramp stopped at C1=3, plant 3} $output]
        && [regexp {U=41, plant x1=23 x2=64 U=41} $output]
        && [regexp {edges at C=2 and 1, plant x1=23 x2=64 U=41, U 41 to 41} $output]
        && ![regexp -line {^FAIL } $output] && [regexp -line {^done known: } $output]}]

    set output [run_case refined {+case=lock +period=549 +must_calibrate}]
    expect "refinement replaces the one-shot U near the lock code" [expr {
        [regexp {U=25, refined x1=28 x2=75 U=47} $output]
        && [regexp {edges at C=7 and 6, plant x1=28 x2=75 U=47, U 25 to 47} $output]
        && [regexp -line {^done refined: .* 0 failed} $output]}]

    set output [run_case transparent {+case=lock +period=312.5 +transparent_slave}]
    expect "a slave latch that does not hold fails the refinement" \
        [regexp -line {^FAIL transparent refinement: .* slave moved} $output]

    set output [run_case unheld {+case=lock +period=312.5 +hold_unconnected}]
    expect "a slave latch cut off from slave_hold fails the refinement and the strobe" [expr {
        [regexp -line {^FAIL unheld refinement: .* slave moved} $output]
        && [regexp -line {^FAIL unheld strobe: [1-9]\d* locked or held cycles} $output]}]

    set output [run_case open_with_code {+case=lock +period=312.5 +open_with_code}]
    expect "a latch_open that falls with the code fails the latch check" \
        [regexp -line {^FAIL open_with_code latch: .* [1-9]\d* latch closes within} $output]

    set output [run_case early_window {+case=lock +period=312.5 +window_cycle=2}]
    expect "a window in the input cycle in which the code arrives fails the latch check" \
        [regexp -line {^FAIL early_window latch: .* [1-9]\d* code changes inside a tracking window} $output]

    set output [run_case bound {+case=lock +period=312.5 +refine_limit=5000}]
    expect "a refinement longer than its bound fails" [expr {
        [regexp -line {^FAIL bound refinement: .* fell 5000 cycles later} $output]
        && [regexp -line {^done bound: } $output]}]

    set output [run_case inverted {+case=lock +period=312.5 +inverted_detector}]
    expect "an inverted detector fails the lock case" [regexp -line {^FAIL inverted } $output]

    set output [run_case slow {+case=lock +period=312.5 +code_delay=700}]
    expect "a code that settles in 1.5 ns fails the lock case" \
        [regexp -line {^FAIL slow (lock|clean|acquisition_c1)} $output]

    set output [run_case double {+case=lock +period=625 +must_calibrate}]
    expect "the 1.6 GHz edge is not the 3.2 GHz one" [expr {![regexp {plant x1=23 x2=64 U=41} $output]
        && [regexp -line {^done double: .* 0 failed} $output]}]

    set output [run_case missing [list +case=replay +samples=[file join $work missing.txt]]]
    expect "a missing sample file fails" [regexp -line {^FAIL missing samples} $output]

    set output [run_case garbled [list +case=replay +samples=[file join $root tests cases logic_table_tt.csv]]]
    expect "a garbled sample file fails" [regexp -line {^FAIL garbled samples} $output]

    set samples [file join $root tests cases logic_samples_conformance.txt]
    set output [run_case agree [list +case=replay +samples=$samples]]
    conformance agree $samples $output
    set agreed $failures
    regsub -line {^trace 100 (\d+) (\d+)} $output {trace 100 \1 999} output
    conformance differ $samples $output
    expect "the model comparison finds one changed edge" [expr {$agreed == 0 && $failures == 1}]

    set garbled [file join $root tests cases logic_table_garbled.csv]
    expect "a table with a missing row is refused" \
        [catch {write_memory $garbled [file join $work garbled.mem]}]

    set output [run_case unknown {+case=no_such_case}]
    expect "an unknown scenario fails" [regexp -line {^FAIL unknown scenario} $output]

    set output [run_case timing {+case=rate_change +new_period=312.5 +reacquire=later}]
    expect "an unknown time for the reacquire write fails" [regexp -line {^FAIL timing scenario} $output]

    puts "logic selftest: $passed passed, $missed failed"
    exit [expr {$missed > 0}]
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
    catch {exec vvp -n $bench +name=$name +case=$scenario \
        +mem=[file join $work $table.mem] {*}$options 2>@1} output
    set log [open [file join $work $name.log] w]
    puts $log $output
    close $log
    if {[tally $name $output "^done $name: "] && $scenario eq "replay"} {
        conformance $name $samples $output
    }
}

# reset test, unchanged from the unit tests
foreach seed {1 2} {
    catch {exec vvp -n $reset_bench +seed=$seed 2>@1} output
    set output [regsub -all -line {^(PASS|FAIL) } $output "\\1 reset_seed$seed "]
    tally reset_seed$seed $output {^cases: }
}

puts "logic: [llength $cases] cases and 2 reset runs in [expr {([clock milliseconds] - $wall_start) / 1000.0}] s of wall time"
if {$ran == 0} {
    fail_run "no case ran"
}
puts "checks = $checks"
puts "cases = $ran"
puts "failures = $failures"
