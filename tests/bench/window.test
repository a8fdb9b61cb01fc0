package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches lib window.tcl]

proc case {name} {
    global root
    return [file join $root tests cases window $name]
}

# code monitor sampled every picosecond, moving by one code over 10 ps at each change
proc monitor {start changes stop} {
    set time {}
    set codes {}
    set value $start
    for {set step 0} {$step <= round($stop * 1e12)} {incr step} {
        set t [expr {$step * 1e-12}]
        set value $start
        foreach {at direction} $changes {
            if {$t >= $at + 10e-12} {
                set value [expr {$value + $direction}]
            } elseif {$t > $at} {
                set value [expr {$value + $direction * ($t - $at) / 10e-12}]
            }
        }
        lappend time $t
        lappend codes $value
    }
    return [list $time $codes]
}

test sampled-second "the second ck_master rise after ck_div is the sampled edge" -body {
    window::sampled_edge 1.0e-9 {0.7e-9 1.2e-9 1.5e-9 1.9e-9}
} -result 1.5e-9

test sampled-missing "one ck_master rise after ck_div fails" -body {
    window::sampled_edge 1.0e-9 {0.7e-9 1.2e-9}
} -returnCodes error -match glob -result "*fewer than two*"

test sampled-garbled "a ck_div edge that is no number fails" -body {
    window::sampled_edge nan? {1.2e-9 1.5e-9}
} -returnCodes error -match glob -result "*no number*"

test first-after-known "the first later edge, not the nearest" -body {
    window::first_after 1.0e-9 {0.99e-9 1.06e-9 1.37e-9} 150e-12
} -result 1.06e-9

test first-after-lost "an edge past the limit fails, as the one looked for was lost" -body {
    window::first_after 1.0e-9 {0.99e-9 1.37e-9} 150e-12
} -returnCodes error -match glob -result "*no edge within*"

test first-after-none "no later edge fails" -body {
    window::first_after 1.0e-9 {0.5e-9 0.9e-9} 150e-12
} -returnCodes error -match glob -result "*no edge after*"

test settled-within "delays within 0.1 ps of the new code's settle" -body {
    window::settled {78.05e-12 312.46e-12} {78.0e-12 312.5e-12} 0.1e-12
} -result 1

test settled-segment-off "segment 1 off by 0.15 ps does not settle" -body {
    window::settled {78.15e-12 312.5e-12} {78.0e-12 312.5e-12} 0.1e-12
} -result 0

test settled-line-off "the line off by 0.15 ps does not settle, in the other position" -body {
    window::settled {78.0e-12 312.35e-12} {78.0e-12 312.5e-12} 0.1e-12
} -result 0

test settled-short "a missing delay fails" -body {
    window::settled {78.0e-12} {78.0e-12 312.5e-12} 0.1e-12
} -returnCodes error -match glob -result "*1 delays against 2*"

test settled-garbled "a delay that is no number fails" -body {
    window::settled {78.0e-12 x} {78.0e-12 312.5e-12} 0.1e-12
} -returnCodes error -match glob -result "*no number*"

test narrow-pass "a settled lead becomes the long end" -body {
    window::narrow {-20e-12 300e-12} 140e-12 1
} -result {-20e-12 140e-12}

test narrow-fail "an unsettled lead becomes the short end" -body {
    window::narrow {-20e-12 300e-12} 140e-12 0
} -result {140e-12 300e-12}

test narrow-outside "a lead outside the bracket fails" -body {
    window::narrow {-20e-12 300e-12} 310e-12 1
} -returnCodes error -match glob -result "*outside the bracket*"

test deadline-known "557.1 ps less a 120 ps lead and a 42.5 ps driver" -body {
    format %.1f [window::deadline 557.1 120.0 42.5]
} -result 394.6

test deadline-none-left "a lead past the sampled edge fails" -body {
    window::deadline 557.1 540.0 42.5
} -returnCodes error -match glob -result "*leave no time*"

test deadline-negative "a negative driver delay fails" -body {
    window::deadline 557.1 120.0 -42.5
} -returnCodes error -match glob -result "*zero or more*"

test sdc-known "the deadline that the SDC derives" -body {
    format %.1f [window::sdc_deadline [case deadline.sdc]]
} -result 394.6

test sdc-without "an SDC without code_deadline fails" -body {
    window::sdc_deadline [case no_deadline.sdc]
} -returnCodes error -match glob -result "*sets no code_deadline*"

test sdc-garbled "an SDC that does not evaluate fails" -body {
    window::sdc_deadline [case garbled.sdc]
} -returnCodes error -match glob -result "*does not evaluate*"

test sdc-negative "a deadline below zero fails" -body {
    window::sdc_deadline [case negative.sdc]
} -returnCodes error -match glob -result "*no positive number*"

test sdc-missing "a missing SDC fails" -body {
    window::sdc_deadline [case absent.sdc]
} -returnCodes error -match glob -result "*no SDC*"

test arrivals-known "a change up 300 ps and one down 250 ps after their ck_div edges" -body {
    lassign [monitor 44 {1.295e-9 1 2.245e-9 -1} 2.6e-9] time codes
    lmap arrival [window::arrivals $time $codes {1.0e-9 2.0e-9}] {format %.1f [expr {$arrival * 1e12}]}
} -result {300.0 250.0}

test arrivals-reversed "the same changes the other way round" -body {
    lassign [monitor 45 {1.245e-9 -1 2.295e-9 1} 2.6e-9] time codes
    lmap arrival [window::arrivals $time $codes {1.0e-9 2.0e-9}] {format %.1f [expr {$arrival * 1e12}]}
} -result {250.0 300.0}

test arrivals-before-clock "the bridges' start before the first ck_div rise is no change" -body {
    lassign [monitor 0 {0.0 44 1.295e-9 1} 1.6e-9] time codes
    lmap arrival [window::arrivals $time $codes {1.0e-9}] {format %.1f [expr {$arrival * 1e12}]}
} -result {300.0}

test arrivals-no-clock "a run without a ck_div rise fails" -body {
    lassign [monitor 44 {1.295e-9 1} 1.6e-9] time codes
    window::arrivals $time $codes {}
} -returnCodes error -match glob -result "*never rose*"

test arrivals-short "a monitor shorter than its time fails" -body {
    window::arrivals {0 1e-12 2e-12} {44 44} {0.5e-12}
} -returnCodes error -match glob -result "*differ in length*"

cleanupTests
