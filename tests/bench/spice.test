package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] benches lib spice.tcl]

set deck {{* loop} {.tran 1p 60e-9 0 1.5e-12 uic} {.control} {run} {.endc}}

test finer-step "the retry takes a maximum step of 1 ps and keeps the stop" -body {
    lindex [spice::finer $deck ""] 1
} -result {.tran 1p 60e-9 0 1e-12 uic}

test finer-cut "a retry stop below the deck's stop cuts the run" -body {
    lindex [spice::finer $deck 40e-9] 1
} -result {.tran 1p 40e-9 0 1e-12 uic}

test finer-no-cut "a retry stop past the deck's stop leaves it" -body {
    lindex [spice::finer $deck 80e-9] 1
} -result {.tran 1p 60e-9 0 1e-12 uic}

test finer-other-lines "lines other than the transient are kept in order" -body {
    set finer [spice::finer $deck 40e-9]
    list [llength $finer] [lindex $finer 0] [lindex $finer end]
} -result {5 {* loop} .endc}

test finer-already "a deck already at 1 ps is returned unchanged, so the run fails" -body {
    set fine {{* loop} {.tran 1p 60e-9 0 1e-12 uic}}
    expr {[spice::finer $fine 40e-9] eq $fine}
} -result 1

cleanupTests
