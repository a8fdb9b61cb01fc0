package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] benches lib measure.tcl]

set period 312.5e-12

# Edges of n cycles at 3.2 GHz. The slave rises 1 ps late and falls 2 ps early
# against a quarter period, and the strobe is high for 153 ps of every cycle.
proc edges {n {rise_error 1e-12} {fall_error -2e-12} {high 153e-12}} {
    global period
    set result [dict create]
    for {set k 0} {$k < $n} {incr k} {
        set t [expr {$k * $period}]
        dict lappend result branch_rise $t
        dict lappend result branch_fall [expr {$t + $period / 2}]
        dict lappend result slave_rise [expr {$t + $period / 4 + $rise_error}]
        dict lappend result slave_fall [expr {$t + 3 * $period / 4 + $fall_error}]
        dict lappend result strobe_rise [expr {$t + 110e-12}]
        dict lappend result strobe_fall [expr {$t + 110e-12 + $high}]
    }
    return $result
}

proc cycles {edges {from 0} {to 1}} {
    set rises [dict get $edges branch_rise]
    measure::strobe_cycles $rises [dict remove $edges branch_rise] $from $to
}

# the clock of measure.test: 20 ps linear edges, half duty
proc clock_wave {period delay stop} {
    set time {}
    set values {}
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + 1e-12}]} {
        set phase [expr {fmod($t - $delay + 10 * $period, $period)}]
        if {$phase < 20e-12} {
            set v [expr {0.7 * $phase / 20e-12}]
        } elseif {$phase < $period / 2} {
            set v 0.7
        } elseif {$phase < $period / 2 + 20e-12} {
            set v [expr {0.7 * (1 - ($phase - $period / 2) / 20e-12)}]
        } else {
            set v 0.0
        }
        lappend time $t
        lappend values $v
    }
    return [list $time $values]
}

test cycles-count "ten branch edges in the window give nine whole cycles" -body {
    llength [cycles [edges 10]]
} -result 9

test cycles-window "cycles that start before from or end after to are left out" -body {
    set rows [cycles [edges 10] [expr {2 * $period}] [expr {7.5 * $period}]]
    list [llength $rows] [format %.1f [expr {[dict get [lindex $rows 0] start] / $period}]]
} -result {5 2.0}

test errors-known "the slave 1 ps late on the rising edge and 2 ps early on the falling edge" -body {
    lassign [measure::quarter_errors [cycles [edges 10]] $period 0 1] rise fall count
    format "%+.3f %+.3f %d" [expr {$rise * 1e12}] [expr {$fall * 1e12}] $count
} -result {+1.000 -2.000 9}

test errors-mean "the falling error is the mean over the cycles, not one cycle" -body {
    set edges [edges 5]
    dict set edges slave_fall [lreplace [dict get $edges slave_fall] 1 1 [expr {[lindex [dict get $edges slave_fall] 1] + 4e-12}]]
    lassign [measure::quarter_errors [cycles $edges] $period 0 1] rise fall
    format "%+.3f" [expr {$fall * 1e12}]
} -result {-1.000}

test errors-window "only cycles that start in the window count" -body {
    set early [edges 4 3e-12 3e-12]
    set late [edges 4 1e-12 -2e-12]
    set edges [dict create]
    dict for {name list} $early {
        set shifted {}
        foreach t [dict get $late $name] {
            lappend shifted [expr {$t + 4 * $period}]
        }
        dict set edges $name [concat $list $shifted]
    }
    lassign [measure::quarter_errors [cycles $edges] $period [expr {4 * $period}] 1] rise fall count
    format "%+.3f %+.3f %d" [expr {$rise * 1e12}] [expr {$fall * 1e12}] $count
} -result {+1.000 -2.000 3}

test errors-waveform "a clock delayed by a quarter period less 0.5 ps, both edges from crossings" -body {
    lassign [clock_wave $period 0 [expr {8 * $period}]] time branch
    lassign [clock_wave $period [expr {$period / 4 - 0.5e-12}] [expr {8 * $period}]] time slave
    set edges [dict create]
    foreach name {slave strobe} {
        dict set edges ${name}_rise [measure::crossings $time $slave 0.35 rise]
        dict set edges ${name}_fall [measure::crossings $time $slave 0.35 fall]
    }
    dict set edges branch_fall [measure::crossings $time $branch 0.35 fall]
    set rows [measure::strobe_cycles [measure::crossings $time $branch 0.35 rise] $edges 0 1]
    lassign [measure::quarter_errors $rows $period 0 1] rise fall
    set duty [measure::worst_duty [measure::duty_cycles $rows 0 1]]
    format "%+.2f %+.2f %.2f" [expr {$rise * 1e12}] [expr {$fall * 1e12}] [expr {$duty * 100}]
} -result {-0.50 -0.50 50.00}

test errors-branch-fall "the falling edge is timed from the branch's own falling edge, not half a period after its rise" -body {
    set edges [edges 5]
    foreach name {branch_fall slave_fall} {
        dict set edges $name [lmap t [dict get $edges $name] {expr {$t - 3e-12}}]
    }
    lassign [measure::quarter_errors [cycles $edges] $period 0 1] rise fall
    format "%+.3f %+.3f" [expr {$rise * 1e12}] [expr {$fall * 1e12}]
} -result {+1.000 -2.000}

test errors-inverted "a slave falling before the branch falls fails" -body {
    set edges [edges 5 1e-12 -200e-12]
    measure::quarter_errors [cycles $edges] $period 0 1
} -returnCodes error -match glob -result "*slave fell before the branch*"

test errors-empty "a window without a cycle fails" -body {
    measure::quarter_errors [cycles [edges 5]] $period 1e-9 2e-9
} -returnCodes error -match glob -result "*no cycle starts*"

test duty-known "153 ps high in 312.5 ps is 48.96 %" -body {
    set duties [measure::duty_cycles [cycles [edges 6]] 0 1]
    list [llength $duties] [format %.2f [expr {[measure::worst_duty $duties] * 100}]]
} -result {4 48.96}

test duty-period "the period is the strobe's own, from one rising edge to the next" -body {
    set edges [edges 3]
    dict set edges strobe_rise [lreplace [dict get $edges strobe_rise] 1 1 [expr {[lindex [dict get $edges strobe_rise] 1] + 12.5e-12}]]
    dict set edges strobe_fall [lreplace [dict get $edges strobe_fall] 1 1 [expr {[lindex [dict get $edges strobe_fall] 1] + 12.5e-12}]]
    format %.2f [expr {[lindex [measure::duty_cycles [cycles $edges] 0 1] 0] * 100}]
} -result 47.08

test duty-worst-high-first "a wide pulse before a narrow one, the worst is the wide one" -body {
    measure::worst_duty {0.505 0.516 0.49}
} -result 0.516

test duty-worst-high-last "the same pulses the other way round" -body {
    measure::worst_duty {0.49 0.516 0.505}
} -result 0.516

test duty-worst-low-first "a narrow pulse before a wide one, the worst is the narrow one" -body {
    measure::worst_duty {0.484 0.51 0.5}
} -result 0.484

test duty-worst-low-last "the same pulses the other way round" -body {
    measure::worst_duty {0.5 0.51 0.484}
} -result 0.484

test duty-worst-cycle "one narrow strobe pulse among wide ones is the worst, first or last" -body {
    set result {}
    foreach cycle {0 3} {
        set edges [edges 6 1e-12 -2e-12 158e-12]
        dict set edges strobe_fall [lreplace [dict get $edges strobe_fall] $cycle $cycle [expr {[lindex [dict get $edges strobe_fall] $cycle] - 7e-12}]]
        lappend result [format %.2f [expr {[measure::worst_duty [measure::duty_cycles [cycles $edges] 0 1]] * 100}]]
    }
    set result
} -result {48.32 48.32}

test duty-inverted "a strobe that falls before it rises fails" -body {
    set edges [edges 4]
    dict set edges strobe_fall [lmap t [dict get $edges strobe_fall] {expr {$t - 200e-12}}]
    measure::duty_cycles [cycles $edges] 0 1
} -returnCodes error -match glob -result "*strobe fell before it rose*"

test duty-one-cycle "a single cycle has no strobe period and fails" -body {
    measure::duty_cycles [cycles [edges 2]] 0 1
} -returnCodes error -match glob -result "*no two successive cycles*"

test duty-garbled "a duty cycle that is no number fails" -body {
    measure::worst_duty {0.5 x}
} -returnCodes error -match glob -result "*no number*"

test duty-nan "a duty cycle that is not a number fails" -body {
    measure::worst_duty {0.5 nan}
} -returnCodes error -match glob -result "*no number*"

test duty-none "no duty cycle fails" -body {
    measure::worst_duty {}
} -returnCodes error -match glob -result "*no duty cycle*"

test cycles-lost-fall "a lost falling strobe edge fails and names the cycle" -body {
    set edges [edges 6]
    dict set edges strobe_fall [lreplace [dict get $edges strobe_fall] 3 3]
    cycles $edges
} -returnCodes error -result {measure: strobe_fall has 0 edges in the cycle from 0.938 to 1.250 ns, not one}

test cycles-extra-pulse "a runt pulse in the low phase fails" -body {
    set edges [edges 6]
    dict set edges strobe_rise [lsort -real [concat [dict get $edges strobe_rise] 0.3e-9]]
    dict set edges strobe_fall [lsort -real [concat [dict get $edges strobe_fall] 0.305e-9]]
    cycles $edges
} -returnCodes error -match glob -result "*strobe_rise has 2 edges in the cycle from 0.000*"

test cycles-stopped-slave "a slave that stops falling fails" -body {
    set edges [edges 6]
    dict set edges slave_fall [lrange [dict get $edges slave_fall] 0 2]
    cycles $edges
} -returnCodes error -match glob -result "*slave_fall has 0 edges*"

test cycles-garbled "branch edges out of order fail" -body {
    measure::strobe_cycles {0 3e-10 2e-10} {strobe_rise {1e-10}} 0 1
} -returnCodes error -match glob -result "*increasing numbers*"

test cycles-empty "no whole cycle in the window fails" -body {
    cycles [edges 6] 0 [expr {0.5 * $period}]
} -returnCodes error -match glob -result "*no whole branch cycle*"

test lock-code-known "the code whose line error averages nearest zero, not the longer one" -body {
    measure::lock_code {{202 0.4e-12} {202 0.8e-12} {201 0.3e-12} {201 -0.4e-12} {201.02 -0.1e-12} {202 1.1e-12}}
} -result 201

test lock-code-sign "a code late by 0.3 ps is nearer than one early by 0.5 ps" -body {
    measure::lock_code {{200 -0.5e-12} {201 0.3e-12}}
} -result 201

test lock-code-order "the same samples in the other order give the same code" -body {
    list [measure::lock_code {{200 -0.3e-12} {201 0.5e-12}}] [measure::lock_code {{201 0.5e-12} {200 -0.3e-12}}]
} -result {200 200}

test lock-code-tie "on a tie the lower code is taken" -body {
    list [measure::lock_code {{201 0.2e-12} {200 -0.2e-12}}] [measure::lock_code {{200 -0.2e-12} {201 0.2e-12}}]
} -result {200 200}

test lock-code-empty "a held window without samples fails" -body {
    measure::lock_code {}
} -returnCodes error -match glob -result "*no sample*"

test lock-code-garbled "a sample that is no number fails" -body {
    measure::lock_code {{201 0.1e-12} {202 x}}
} -returnCodes error -match glob -result "*no number*"

test dither-known "the cycles at a dither code after from, up to the first that leaves it" -body {
    measure::dither_window {{1e-9 204} {2e-9 202.6} {3e-9 202} {4e-9 201} {5e-9 200} {6e-9 201}} 201 202 1.5e-9
} -result {3e-9 4e-9}

test dither-at-once "a run that starts at a dither code starts its window at from" -body {
    measure::dither_window {{1e-9 201} {2e-9 201} {3e-9 201.9}} 201 202 1.5e-9
} -result {2e-9 3e-9}

test dither-never "a code that never comes within the dither fails" -body {
    measure::dither_window {{1e-9 204} {2e-9 203} {3e-9 199}} 201 202 0
} -returnCodes error -match glob -result "*never came within 201 to 202*"

test dither-garbled "a cycle that is no number fails" -body {
    measure::dither_window {{1e-9 x}} 201 202 0
} -returnCodes error -match glob -result "*no number*"

cleanupTests
