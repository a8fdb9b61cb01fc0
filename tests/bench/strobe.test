package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach library {measure strobe} {
    source [file join $root benches lib $library.tcl]
}

# A 0.7 V wave sampled every picosecond from a list of {time level} targets, each
# reached by a 10 ps linear ramp centred on its time.
proc wave {steps stop} {
    set time {}
    set values {}
    for {set step 0} {$step * 1e-12 <= $stop} {incr step} {
        set t [expr {$step * 1e-12}]
        set v 0.0
        set previous 0.0
        foreach item $steps {
            lassign $item at level
            set fraction [expr {min(max(($t - $at) / 10e-12 + 0.5, 0.0), 1.0)}]
            set v [expr {$v + ($level - $previous) * $fraction}]
            set previous $level
        }
        lappend time $t
        lappend values $v
    }
    return [list $time $values]
}

# Cycles of 312.5 ps whose reference edges start at 100 ps, and a strobe whose
# rise comes 78 ps and whose fall 90 ps after them; extra holds more steps.
proc strobe_case {count {extra {}}} {
    set cycles {}
    set steps {}
    for {set i 0} {$i < $count} {incr i} {
        set rise [expr {100e-12 + $i * 312.5e-12}]
        set fall [expr {$rise + 156.25e-12}]
        lappend cycles [list $rise $fall 78e-12 90e-12]
        lappend steps [list [expr {$rise + 78e-12}] 0.7] [list [expr {$fall + 90e-12}] 0.0]
    }
    set steps [lsort -real -index 0 [concat $steps $extra]]
    lassign [wave $steps [expr {($count + 1) * 312.5e-12}]] time values
    return [list $cycles [strobe::edges $time $values 0.7]]
}

proc delays_ps {results} {
    set out {}
    foreach result $results {
        lassign $result pulses rise fall
        lappend out [expr {$pulses ? "p$pulses" : [format "%.1f/%.1f" [expr {$rise * 1e12}] [expr {$fall * 1e12}]]}]
    }
    return $out
}

test edges-levels "a rising ramp crosses 20, 50 and 80 % in that order, 3 ps apart" -body {
    lassign [wave {{100e-12 0.7}} 200e-12] time values
    set edges [strobe::edges $time $values 0.7]
    lmap level {low mid high} {format %.1f [expr {[lindex [dict get $edges $level rise] 0] * 1e12}]}
} -result {97.0 100.0 103.0}

test edges-bad-supply "a supply that is no positive number fails" -body {
    strobe::edges {0 1e-12} {0 0.7} -0.7
} -returnCodes error -match glob -result "*positive number*"

test edges-length "time and values of unequal length fail" -body {
    strobe::edges {0 1e-12 2e-12} {0 0.7} 0.7
} -returnCodes error -match glob -result "*differ in length*"

test slots-known "edges fall into the slot that holds them; the last slot is as long as the one before" -body {
    strobe::slots {0 10 20} {-1 1 9 12 25 31}
} -result {{1 9} 12 25}

test slots-decreasing "starts that do not increase fail" -body {
    strobe::slots {0 10 5} {1}
} -returnCodes error -match glob -result "*increasing*"

test slots-one "a single start fails" -body {
    strobe::slots {0} {1}
} -returnCodes error -match glob -result "*at least two*"

test pulses-known "a clean strobe gives its rise and fall delays, which differ, in every cycle" -body {
    lassign [strobe_case 4] cycles edges
    delays_ps [strobe::pulses $cycles $edges]
} -result {78.0/90.0 78.0/90.0 78.0/90.0 78.0/90.0}

test pulses-late-edge "an edge 40 ps late still counts in its own cycle, with its delay" -body {
    lassign [strobe_case 3] cycles edges
    lset cycles 1 2 38e-12
    delays_ps [strobe::pulses $cycles $edges]
} -result {78.0/90.0 78.0/90.0 78.0/90.0}

test pulses-runt "a dip to 0.4 V in the high phase, which never crosses mid supply, counts as a runt" -body {
    set dip [list [list 560e-12 0.4] [list 580e-12 0.7]]
    lassign [strobe_case 3 $dip] cycles edges
    delays_ps [strobe::pulses $cycles $edges]
} -result {78.0/90.0 p1 78.0/90.0}

test pulses-notch "a full notch in the high phase counts once, in its own cycle" -body {
    set notch [list [list 560e-12 0.0] [list 580e-12 0.7]]
    lassign [strobe_case 3 $notch] cycles edges
    delays_ps [strobe::pulses $cycles $edges]
} -result {78.0/90.0 p1 78.0/90.0}

test pulses-extra "an extra pulse in the low phase counts in the cycle of its fall and that of its rise" -body {
    set extra [list [list 700e-12 0.7] [list 720e-12 0.0]]
    lassign [strobe_case 3 $extra] cycles edges
    delays_ps [strobe::pulses $cycles $edges]
} -result {78.0/90.0 p1 p1}

test pulses-lost "a cycle without its pulse counts once" -body {
    lassign [strobe_case 3] cycles edges
    set cycles [linsert $cycles 3 [list 1037.5e-12 1193.75e-12 78e-12 90e-12]]
    delays_ps [strobe::pulses $cycles $edges]
} -result {78.0/90.0 78.0/90.0 78.0/90.0 p1}

test pulses-garbled-cycle "a cycle with three fields fails" -body {
    lassign [strobe_case 2] cycles edges
    lset cycles 0 {1e-10 2e-10 78e-12}
    strobe::pulses $cycles $edges
} -returnCodes error -match glob -result "*not {*"

test pulses-missing-level "edges without the high level fail" -body {
    lassign [strobe_case 2] cycles edges
    strobe::pulses $cycles [dict remove $edges high]
} -returnCodes error -match glob -result "*high level*"

test pulses-no-number "a cycle that holds a word fails" -body {
    lassign [strobe_case 2] cycles edges
    lset cycles 1 3 late
    strobe::pulses $cycles $edges
} -returnCodes error -match glob -result "*no number*"

test steady-known "mean, spread and count of each code" -body {
    set result [strobe::steady {{a 1.0} {b 5.0} {a 3.0} {a 2.0}}]
    list [dict get $result a] [dict get $result b]
} -result {{2.0 2.0 3} {5.0 0.0 1}}

test steady-order "the spread is the same whatever the order of the samples" -body {
    list [lindex [dict get [strobe::steady {{a 3.0} {a 1.0} {a 2.0}}] a] 1] \
        [lindex [dict get [strobe::steady {{a 1.0} {a 2.0} {a 3.0}}] a] 1]
} -result {2.0 2.0}

test steady-garbled "a sample without a delay fails" -body {
    strobe::steady {{a 1.0} {b}}
} -returnCodes error -match glob -result "*{code delay}*"

test band-order "a band spans the codes' delays in either order, widened by the tolerance" -body {
    set steady [dict create a {1.0 0 3} b {4.0 0 3}]
    list [strobe::band {a b} $steady 0.5] [strobe::band {b a} $steady 0.5]
} -result {{0.5 4.5} {0.5 4.5}}

test band-missing "a code without a steady delay fails" -body {
    strobe::band {a c} [dict create a {1.0 0 3}] 0.5
} -returnCodes error -match glob -result "*code c has no steady delay*"

test band-tolerance "a negative tolerance fails" -body {
    strobe::band {a} [dict create a {1.0 0 3}] -0.1
} -returnCodes error -match glob -result "*at least zero*"

test bits-known "levels below 30 % read 0, above 70 % 1, between x" -body {
    strobe::bits {0.0 0.2 0.3 0.5 0.7} 0.7
} -result {0 0 x 1 1}

test bits-garbled "a sample that is no number fails" -body {
    strobe::bits {0.0 high} 0.7
} -returnCodes error -match glob -result "*no number*"

test counts-known "edges are counted per slot" -body {
    strobe::counts {0 10 20} {1 2 11 30 40}
} -result {2 1 0}

cleanupTests
