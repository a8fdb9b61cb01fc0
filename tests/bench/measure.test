package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] benches lib measure.tcl]

# a clock of period 312.5 ps with 20 ps linear edges, and a copy delayed by 78 ps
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

test crossings-rise "rising crossings of a clock at mid supply" -body {
    lassign [clock_wave 312.5e-12 0 1e-9] time values
    set edges [measure::crossings $time $values 0.35 rise]
    format %.2f [expr {([lindex $edges 1] - [lindex $edges 0]) * 1e12}]
} -result 312.50

test crossings-fall "falling crossings lie half a period after rising ones" -body {
    lassign [clock_wave 312.5e-12 0 1e-9] time values
    set rise [lindex [measure::crossings $time $values 0.35 rise] 0]
    set fall [lindex [measure::crossings $time $values 0.35 fall] 0]
    format %.2f [expr {($fall - $rise) * 1e12}]
} -result 156.25

test crossings-bad-edge "an unknown edge name fails" -body {
    measure::crossings {0 1} {0 1} 0.5 both
} -returnCodes error -match glob -result "*rise or fall*"

test delays-known "a 78 ps copy gives 78 ps, not a period less or more" -body {
    lassign [clock_wave 312.5e-12 0 2e-9] time a
    lassign [clock_wave 312.5e-12 78e-12 2e-9] time b
    set pairs [measure::delays [measure::crossings $time $a 0.35 rise] [measure::crossings $time $b 0.35 rise]]
    format %.2f [expr {[measure::mean_delay $pairs 0 1.5e-9] * 1e12}]
} -result 78.00

test delays-swapped "reference and output swapped give the period less the delay" -body {
    lassign [clock_wave 312.5e-12 0 2e-9] time a
    lassign [clock_wave 312.5e-12 78e-12 2e-9] time b
    set pairs [measure::delays [measure::crossings $time $b 0.35 rise] [measure::crossings $time $a 0.35 rise]]
    format %.2f [expr {[measure::mean_delay $pairs 0 1.5e-9] * 1e12}]
} -result 234.50

test mean-delay-empty "a window with no edge fails" -body {
    measure::mean_delay {{1e-9 78e-12}} 2e-9 3e-9
} -returnCodes error -match glob -result "*no edge*"

test held-rose "a level that rose and stayed high gives its rise time" -body {
    format %.3g [measure::held_high_since {0 1e-9 2e-9 3e-9} {0 0 0.7 0.7} 0.35]
} -result 1.5e-09

test held-fell "a level that fell again is not held" -body {
    measure::held_high_since {0 1e-9 2e-9 3e-9} {0 0.7 0.7 0} 0.35
} -result -1

test held-never-rose "a level high from the start never rose" -body {
    measure::held_high_since {0 1e-9 2e-9} {0.7 0.7 0.7} 0.35
} -result -1

test held-last-rise "with two rises the last one counts" -body {
    format %.3g [measure::held_high_since {0 1e-9 2e-9 3e-9 4e-9 5e-9} {0 0.7 0 0 0.7 0.7} 0.35]
} -result 3.5e-09

test average-known "the average of a ramp from 0 to 2 mA over its second half is 1.5 mA" -body {
    format %.4f [expr {1e3 * [measure::average {0 1e-9 2e-9} {0 1e-3 2e-3} 1e-9 2e-9]}]
} -result 1.5000

test average-outside "a window past the run fails" -body {
    measure::average {0 1e-9} {1 1} 0 2e-9
} -returnCodes error -match glob -result "*outside the run*"

test wrdata-read "two vectors are read in order" -setup {
    set path [makeFile "0 0.1 0 0.2\n1e-12 0.3 1e-12 0.4\n" wave.txt]
} -body {
    set data [measure::read_wrdata $path {a b}]
    list [dict get $data a] [dict get $data b]
} -result {{0.1 0.3} {0.2 0.4}}

test wrdata-missing "a missing waveform file fails" -body {
    measure::read_wrdata /nonexistent/wave.txt {a}
} -returnCodes error -match glob -result "*no waveform file*"

test wrdata-garbled "a row with a field that is no number fails" -setup {
    set path [makeFile "0 0.1\n1e-12 nan?\n" garbled.txt]
} -body {
    measure::read_wrdata $path {a}
} -returnCodes error -match glob -result "*no number*"

test wrdata-short-row "a cut row fails" -setup {
    set path [makeFile "0 0.1 0 0.2\n1e-12 0.3\n" cut.txt]
} -body {
    measure::read_wrdata $path {a b}
} -returnCodes error -match glob -result "*fields*"


test nearest-late "a line 2 ps longer than the period pairs with the edge one period back" -body {
    set reference {0 312.5e-12 625e-12 937.5e-12}
    set later {314.5e-12 627e-12 939.5e-12}
    set result {}
    foreach pair [measure::nearest_delays $reference $later 312.5e-12] {
        lappend result [format %.1f [expr {[lindex $pair 1] * 1e12}]]
    }
    set result
} -result {314.5 314.5 314.5}

test nearest-early "a line 2 ps shorter than the period is not taken as 2 ps less two periods" -body {
    set reference {0 312.5e-12 625e-12 937.5e-12}
    set later {310.5e-12 623e-12 935.5e-12}
    set result {}
    foreach pair [measure::nearest_delays $reference $later 312.5e-12] {
        lappend result [format %.1f [expr {[lindex $pair 1] * 1e12}]]
    }
    set result
} -result {310.5 310.5 310.5}

test nearest-none "no reference edge fails" -body {
    measure::nearest_delays {} {1e-9} 312.5e-12
} -returnCodes error -match glob -result "*no reference*"

test one-edge-known "a line one period long has one edge in every input cycle" -body {
    set reference {}
    set line {}
    for {set i 0} {$i < 20} {incr i} {
        lappend reference [expr {$i * 312.5e-12}]
        lappend line [expr {($i + 1) * 312.5e-12 + 0.4e-12}]
    }
    measure::one_edge_per_cycle line $reference $line 156e-12 0 1e-8
} -result 19

test one-edge-from "cycles before from are not checked" -body {
    set reference {}
    set line {}
    for {set i 0} {$i < 20} {incr i} {
        lappend reference [expr {$i * 312.5e-12}]
        if {$i >= 5} {
            lappend line [expr {$i * 312.5e-12 + 78e-12}]
        }
    }
    measure::one_edge_per_cycle slave $reference $line 156e-12 [expr {5 * 312.5e-12}] 1e-8
} -result 14

test one-edge-stopped "a line that stops mid-run fails and says where" -body {
    set reference {}
    set line {}
    for {set i 0} {$i < 20} {incr i} {
        lappend reference [expr {$i * 312.5e-12}]
        if {$i < 12} {
            lappend line [expr {($i + 1) * 312.5e-12 - 2e-12}]
        }
    }
    measure::one_edge_per_cycle line $reference $line 156e-12 0 1e-8
} -returnCodes error -match glob -result "*line has 0 edges in the cycle from 3.906 to 4.218 ns*last edge: 3.748 ns*"

test one-edge-extra "an extra pulse fails" -body {
    set reference {0 312.5e-12 625e-12 937.5e-12}
    set line {310e-12 622e-12 700e-12 935e-12}
    measure::one_edge_per_cycle line $reference $line 156e-12 0 1e-8
} -returnCodes error -match glob -result "*line has 2 edges*"

test one-edge-empty "no reference cycle fails" -body {
    measure::one_edge_per_cycle line {1e-9} {1.3e-9} 156e-12 0 1e-8
} -returnCodes error -match glob -result "*no whole reference cycle*"

test low-pulse-known "a clock of 312.5 ps at half duty has a low pulse of 156.25 ps" -body {
    lassign [clock_wave 312.5e-12 0 2e-9] time values
    set falls [measure::crossings $time $values 0.35 fall]
    set rises [measure::crossings $time $values 0.35 rise]
    format %.2f [expr {[measure::min_low_pulse $falls $rises 0 2e-9] * 1e12}]
} -result 156.25

test low-pulse-narrowest-first "the narrowest pulse is found when it comes first" -body {
    format %.1f [expr {1e12 * [measure::min_low_pulse {100e-12 500e-12} {200e-12 620e-12} 0 1e-9]}]
} -result 100.0

test low-pulse-narrowest-last "the narrowest pulse is found when it comes last" -body {
    format %.1f [expr {1e12 * [measure::min_low_pulse {100e-12 500e-12} {220e-12 600e-12} 0 1e-9]}]
} -result 100.0

test low-pulse-none "no low pulse in the window fails" -body {
    measure::min_low_pulse {100e-12} {200e-12} 1e-9 2e-9
} -returnCodes error -match glob -result "*no low pulse*"

test one-edge-to "a cycle that ends after to is not checked, so the run's last cycle is left out" -body {
    set reference {}
    set line {}
    for {set i 0} {$i < 10} {incr i} {
        lappend reference [expr {$i * 312.5e-12}]
        lappend line [expr {$i * 312.5e-12 + 78e-12}]
    }
    measure::one_edge_per_cycle slave $reference $line 156e-12 0 [expr {9 * 312.5e-12 + 100e-12}]
} -result 8

test value-at-known "a ramp from 0 to 2 V over 2 ns reads 1.5 V at 1.5 ns" -body {
    format %.3f [measure::value_at {0 1e-9 2e-9} {0 1 2} 1.5e-9]
} -result 1.500

test value-at-sample "a time on a sample gives that sample, not its neighbour" -body {
    format %.3f [measure::value_at {0 1e-9 2e-9 3e-9} {5 7 11 13} 2e-9]
} -result 11.000

test value-at-outside "a time past the run fails" -body {
    measure::value_at {0 1e-9} {0 1} 2e-9
} -returnCodes error -match glob -result "*outside the run*"

test value-at-short "one sample fails" -body {
    measure::value_at {0} {1} 0
} -returnCodes error -match glob -result "*fewer than two*"


test first-move-down "a monitor that ramps from 0 to 131 and steps to 130 moved down at 3 ns" -body {
    measure::first_move {0 1e-9 2e-9 3e-9 4e-9} {0 131 131.1 130 130} 131
} -result {-1 3e-9}

test first-move-up "the same monitor stepping to 132 moved up" -body {
    measure::first_move {0 1e-9 2e-9 3e-9 4e-9} {0 131 130.9 132 132} 131
} -result {1 3e-9}

test first-move-none "a monitor that stays at the start code did not move" -body {
    measure::first_move {0 1e-9 2e-9} {0 131 131} 131
} -result {0 -1}

test first-move-never-started "a monitor that never reaches the start code fails" -body {
    measure::first_move {0 1e-9 2e-9} {0 60 129} 131
} -returnCodes error -match glob -result "*never reached the start code*"

test first-move-garbled "a code that is no number fails" -body {
    measure::first_move {0 1e-9} {0 x} 131
} -returnCodes error -match glob -result "*no number*"

test first-move-lengths "unequal lists fail" -body {
    measure::first_move {0 1e-9} {0} 131
} -returnCodes error -match glob -result "*as many codes*"

test spread-known "peak to peak of three delays in ps" -body {
    format %.2f [expr {[measure::spread {{1e-9 100e-12} {2e-9 104e-12} {3e-9 99e-12}} 0 5e-9] * 1e12}]
} -result 5.00

test spread-orders "the same spread whether the largest delay comes first or last" -body {
    set early [measure::spread {{1e-9 110e-12} {2e-9 100e-12} {3e-9 103e-12}} 0 5e-9]
    set late [measure::spread {{1e-9 103e-12} {2e-9 100e-12} {3e-9 110e-12}} 0 5e-9]
    format "%.2f %.2f" [expr {$early * 1e12}] [expr {$late * 1e12}]
} -result "10.00 10.00"

test spread-window "delays outside the window are left out" -body {
    format %.2f [expr {[measure::spread {{1e-9 150e-12} {2e-9 100e-12} {3e-9 102e-12}} 1.5e-9 5e-9] * 1e12}]
} -result 2.00

test spread-one-edge "one edge in the window fails, not a spread of zero" -body {
    measure::spread {{1e-9 100e-12} {2e-9 104e-12}} 1.5e-9 5e-9
} -returnCodes error -match glob -result "*fewer than two*"

test spread-garbled "a pair with no number fails" -body {
    measure::spread {{1e-9 100e-12} {2e-9 x}} 0 5e-9
} -returnCodes error -match glob -result "*no number*"

test spread-short-pair "a pair without its delay fails" -body {
    measure::spread {{1e-9 100e-12} {2e-9}} 0 5e-9
} -returnCodes error -match glob -result "*time and a delay*"

test slope-known "slope of a delay falling 0.2 ps a millivolt" -body {
    set supplies {0.69 0.695 0.70 0.705 0.71}
    set delays {}
    foreach v $supplies {
        lappend delays [expr {130e-12 - 0.2e-9 * ($v - 0.70)}]
    }
    format %.4f [expr {[measure::slope $supplies $delays] * 1e9}]
} -result -0.2000

test slope-sign "x and y swapped give the inverse slope, a rising line a positive one" -body {
    format %.3f [measure::slope {1 2 3 4} {0.5 1.0 1.5 2.0}]
} -result 0.500

test slope-flat-x "equal x values fail" -body {
    measure::slope {1 1 1} {1 2 3}
} -returnCodes error -match glob -result "*no slope*"

test slope-lengths "unequal lists fail" -body {
    measure::slope {1 2 3} {1 2}
} -returnCodes error -match glob -result "*as many*"

test slope-garbled "a value that is no number fails" -body {
    measure::slope {1 2 3} {1 two 3}
} -returnCodes error -match glob -result "*no number*"

cleanupTests
