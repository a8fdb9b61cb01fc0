package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] benches lib spice.tcl]

set deck {{* loop} {.tran 1p 60e-9 0 1.5e-12 uic} {.control} {run} {.endc}}

test finer-step "the retry tightens the charge tolerance and keeps the step and stop" -body {
    lrange [spice::finer $deck ""] 1 2
} -result {{.option chgtol=1e-16} {.tran 1p 60e-9 0 1.5e-12 uic}}

test finer-cut "a retry stop below the deck's stop cuts the run" -body {
    lindex [spice::finer $deck 40e-9] 2
} -result {.tran 1p 40e-9 0 1.5e-12 uic}

test finer-no-cut "a retry stop past the deck's stop leaves it" -body {
    lindex [spice::finer $deck 80e-9] 2
} -result {.tran 1p 60e-9 0 1.5e-12 uic}

test finer-other-lines "lines other than the transient are kept in order" -body {
    set finer [spice::finer $deck 40e-9]
    list [llength $finer] [lindex $finer 0] [lindex $finer end]
} -result {6 {* loop} .endc}

test finer-already "a deck that already has the tolerance is returned unchanged, so the run fails" -body {
    set fine {{* loop} {.option chgtol=1e-16} {.tran 1p 60e-9 0 1.5e-12 uic}}
    expr {[spice::finer $fine 40e-9] eq $fine}
} -result 1

cleanupTests
