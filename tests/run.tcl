#!/usr/bin/env tclsh
# every test of the project: the benches' measurements in Tcl, then the logic in Icarus

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set scratch [file join $root build tests]
file delete -force $scratch
file mkdir $scratch

set passed 0
set failed 0
set misses {}

# tcltest files
foreach path [lsort [glob [file join tests bench *.test]]] {
    set status [catch {exec tclsh $path -tmpdir $scratch 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "tests: [file tail $path] printed no totals"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
    if {$skip > 0} {
        puts "tests: [file tail $path] skipped $skip"
        incr failed $skip
    }
}

# logic benches in Icarus
set env(KS_LOGIC_WORK) [file join $scratch logic]
set status [catch {exec bash [file join tests logic run.sh] 2>@1} output]
puts $output
if {[regexp {(?n)^logic: (\d+) passed, (\d+) failed} $output -> pass fail]} {
    incr passed $pass
    incr failed $fail
} else {
    puts "tests: the logic runner printed no totals"
    incr failed
}
if {$status && $failed == 0} {
    puts "tests: the logic runner exited with an error"
    incr failed
}

# the model in Python
set status [catch {exec sh -c {cd model && python3 -m unittest discover -s tests} 2>@1} output]
puts $output
if {[regexp {(?n)^Ran (\d+) tests?} $output -> ran] && [regexp {(?n)^(OK|FAILED)(.*)$} $output -> verdict detail]} {
    set fail 0
    foreach kind {failures errors} {
        if {[regexp "$kind=(\\d+)" $detail -> count]} {
            incr fail $count
        }
    }
    if {[regexp {skipped=(\d+)} $detail -> count]} {
        puts "tests: the model's tests skipped $count"
        incr fail $count
    }
    incr passed [expr {$ran - $fail}]
    incr failed $fail
    if {$status && $fail == 0} {
        puts "tests: the model's tests exited with an error"
        incr failed
    }
} else {
    puts "tests: the model's tests printed no totals"
    incr failed
}

# the logic bench's own measurements
set status [catch {exec tclsh [file join benches logic.tcl] --selftest 2>@1} output]
puts $output
if {[regexp {(?n)^logic selftest: (\d+) passed, (\d+) failed} $output -> pass fail]} {
    incr passed $pass
    incr failed $fail
    if {$status && $fail == 0} {
        puts "tests: the logic self-test exited with an error"
        incr failed
    }
} else {
    puts "tests: the logic self-test printed no totals"
    incr failed
}

# the controller in ngspice through d_cosim
set smoke [file join $scratch cosim]
file mkdir $smoke
set handle [open [file join $smoke .spiceinit] w]
puts $handle "set num_threads=1"
close $handle
if {[catch {
    exec iverilog -g2012 -s ks_loop_cosim -o [file join $smoke ks_loop.vvp] \
        [file join benches ks_loop_cosim.sv] {*}[glob [file join rtl *.sv]] 2>@1
    set output [exec sh -c "cd $smoke && ngspice -b [file join $root benches cosim_smoke.sp]" 2>@1]
} message]} {
    set output $message
}
# d_cosim only warns when the vector and the wrapper's ports differ in length
if {[regexp {(?n)^smoke: PASS$} $output] && ![regexp {mismatched XSPICE/co-simulator} $output]} {
    puts "PASS cosim_smoke"
    incr passed
} else {
    puts [join [lrange [split $output \n] end-5 end] \n]
    puts "FAIL cosim_smoke"
    incr failed
}

puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
