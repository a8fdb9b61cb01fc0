package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach library {measure code spice table} {
    source [file join $root benches lib $library.tcl]
}

test plan-codes "codes come back in order, the analysis's own lines are passed on" -body {
    table::plan_codes "line: U from calibration 46 47, carries measured for 47 46\ncode 0 45\ncode 14 46\ncode 15 256\n"
} -output "line: U from calibration 46 47, carries measured for 47 46\n" -result {{0 45} {14 46} {15 256}}

test plan-empty "a plan with nothing left to measure gives no code" -body {
    table::plan_codes "line: U from calibration 46, carries measured for 46\n"
} -output "line: U from calibration 46, carries measured for 46\n" -result {}

test plan-garbled "a line that is neither a code nor the analysis's own fails" -body {
    table::plan_codes "code 3 12\nTraceback (most recent call last):\n"
} -returnCodes error -result {table: the plan printed a line that is no code: Traceback (most recent call last):}

test plan-outside "a code outside the line fails" -body {
    table::plan_codes "code 16 0\n"
} -returnCodes error -result {table: C 16 x 0 lies outside 0..15, 0..256}

test measured-file "the measured file starts with its header and holds ps, rising before falling" -setup {
    set path [file join [temporaryDirectory] measured_test.csv]
} -body {
    table::append_measured $path {} {}
    table::append_measured $path {{3 45} {4 0}} {{96.1234e-12 97.5e-12} {97.25e-12 95.0e-12}}
    table::append_measured $path {{15 256}} {{282.2e-12 286.3e-12}}
    set handle [open $path]
    set text [read $handle]
    close $handle
    set text
} -cleanup {
    file delete $path
} -result "coarse,x,rise_ps,fall_ps\n3,45,96.123,97.500\n4,0,97.250,95.000\n15,256,282.200,286.300\n"

test measured-lengths "codes and delays of unequal length fail" -body {
    table::append_measured [file join [temporaryDirectory] measured_bad.csv] {{3 45} {4 0}} {{96e-12 97e-12}}
} -returnCodes error -result {table: 2 codes but 1 delays}

test bench-argument "the bench takes all, table or nothing, and fails on anything else" -body {
    catch {exec tclsh [file join $root benches line.tcl] tables 2>@1} message
    lindex [split $message \n] 0
} -result {line: the argument must be all or table, not tables}

test bench-environment "the bench fails outside a signoff run" -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set status [catch {exec tclsh [file join $root benches line.tcl] 2>@1} message]
    array set env $saved
    list $status [lindex [split $message \n] 0]
} -result {1 {line: $SIGNOFF_DIR is not set}}

cleanupTests
