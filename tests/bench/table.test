package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach library {measure code spice table} {
    source [file join $root benches lib $library.tcl]
}

# a logic wave with 10 ps linear edges, sampled every picosecond; edges are {time rise|fall}
proc logic_wave {edges stop} {
    set values {}
    set time {}
    set level 0.0
    set index 0
    for {set step 0} {$step * 1e-12 <= $stop} {incr step} {
        set t [expr {$step * 1e-12}]
        set v 0.0
        foreach edge $edges {
            lassign $edge at direction
            set fraction [expr {min(max(($t - $at) / 10e-12 + 0.5, 0.0), 1.0)}]
            set v [expr {$direction eq "rise" ? $v + 0.7 * $fraction : $v - 0.7 * $fraction}]
        }
        lappend time $t
        lappend values $v
    }
    return [list $time $values]
}

# waves of a chain: a start-up rise, then per slot a falling edge 30 ps after the
# first segment's change and a rising edge 170 ps later; delays are {rise fall} per
# slot and segment
proc chain_waves {changes delays {extra {}}} {
    set count [llength [lindex $delays 0]]
    set edges [list [list [list 300e-12 rise]]]
    for {set j 1} {$j <= $count} {incr j} {
        lappend edges [list [list [expr {300e-12 + 60e-12 * $j}] rise]]
    }
    foreach row [lrange $changes 0 end-1] slot $delays {
        set fall [expr {[lindex $row 0] + 30e-12}]
        set rise [expr {$fall + 170e-12}]
        lset edges 0 [concat [lindex $edges 0] [list [list $fall fall] [list $rise rise]]]
        for {set j 1} {$j <= $count} {incr j} {
            lassign [lindex $slot [expr {$j - 1}]] rise_delay fall_delay
            set fall [expr {$fall + $fall_delay}]
            set rise [expr {$rise + $rise_delay}]
            lset edges $j [concat [lindex $edges $j] [list [list $fall fall] [list $rise rise]]]
        }
    }
    lset edges end [concat [lindex $edges end] $extra]
    set waves {}
    foreach node $edges {
        lassign [logic_wave $node [tcl::mathfunc::max {*}[lindex $changes end]]] time values
        lappend waves $values
    }
    return [list $time $waves]
}

set changes {400e-12 800e-12 1200e-12 1600e-12}
set one {}
foreach change $changes {
    lappend one [list $change]
}
set slots {{{0 0 0 0}} {{3 0 0 0}} {{0 7 16 0}}}

test delays-known "rising and falling delays of every slot, unequal so a swap shows" -body {
    lassign [chain_waves $one {{{50e-12 47e-12}} {{86e-12 91e-12}} {{120e-12 118e-12}}}] time waves
    set result {}
    foreach row [table::delays $time $waves 0.35 $one $slots 250e-12] {
        set slot [lindex $row 0 0]
        lappend result [format "%.2f %.2f" [expr {[lindex $slot 0] * 1e12}] [expr {[lindex $slot 1] * 1e12}]]
    }
    set result
} -result {{50.00 47.00} {86.00 91.00} {120.00 118.00}}

test delays-input-times "the input edge times come back for the latency" -body {
    lassign [chain_waves $one {{{50e-12 47e-12}} {{86e-12 91e-12}} {{120e-12 118e-12}}}] time waves
    set slot [lindex [table::delays $time $waves 0.35 $one $slots 250e-12] 1 0 0]
    format "%.1f %.1f" [expr {[lindex $slot 2] * 1e12}] [expr {[lindex $slot 3] * 1e12}]
} -result {1000.0 830.0}

test delays-chain "each segment of a chain is measured in its own windows" -body {
    set changes2 {{400e-12 460e-12} {800e-12 890e-12} {1200e-12 1290e-12}}
    set slots2 {{{0 0 0 0} {1 0 0 0}} {{2 0 0 0} {3 0 0 0}}}
    lassign [chain_waves $changes2 {{{50e-12 48e-12} {62e-12 61e-12}} {{74e-12 72e-12} {86e-12 83e-12}}}] time waves
    set result {}
    foreach row [table::delays $time $waves 0.35 $changes2 $slots2 250e-12] {
        foreach segment $row {
            set slot [lindex $segment 0]
            lappend result [format "%.1f/%.1f" [expr {[lindex $slot 0] * 1e12}] [expr {[lindex $slot 1] * 1e12}]]
        }
    }
    set result
} -result {50.0/48.0 62.0/61.0 74.0/72.0 86.0/83.0}

test delays-chain-late "an edge that reaches the second segment after its next change fails there" -body {
    set changes2 {{400e-12 460e-12} {800e-12 690e-12} {1200e-12 1290e-12}}
    set slots2 {{{0 0 0 0} {1 0 0 0}} {{2 0 0 0} {3 0 0 0}}}
    lassign [chain_waves $changes2 {{{50e-12 48e-12} {62e-12 61e-12}} {{74e-12 72e-12} {86e-12 83e-12}}}] time waves
    table::delays $time $waves 0.35 $changes2 $slots2 250e-12
} -returnCodes error -match glob -result {table: code C 1 tap 0 loads 0 half 0 has 0 rise edges at the output of segment 2*}

test delays-lost-edge "an output edge that never comes fails and names the code" -body {
    lassign [chain_waves $one {{{50e-12 47e-12}} {{250e-12 91e-12}} {{120e-12 118e-12}}}] time waves
    table::delays $time $waves 0.35 $one $slots 250e-12
} -returnCodes error -match glob -result {table: code C 3 tap 0 loads 0 half 0 has 0 rise edges at the output of segment 1*}

test delays-extra-edge "a glitch on the output fails and names the code" -body {
    lassign [chain_waves $one {{{50e-12 47e-12}} {{86e-12 91e-12}} {{120e-12 118e-12}}} \
                 {{1550e-12 fall} {1575e-12 rise}}] time waves
    table::delays $time $waves 0.35 $one $slots 250e-12
} -returnCodes error -match glob -result {table: code C 0 tap 7 loads 16 half 0 has 2 rise edges*}

test delays-edge-after "an edge after the last slot fails" -body {
    lassign [chain_waves $one {{{50e-12 47e-12}} {{86e-12 91e-12}} {{120e-12 118e-12}}}] time waves
    table::delays $time $waves 0.35 [lreplace $one end end {1500e-12}] $slots 250e-12
} -returnCodes error -match glob -result {table: line1 has a rise edge at 1.520 ns, after the last slot}

test delays-no-start "a line that never rose before the first slot fails" -body {
    lassign [chain_waves $one {{{50e-12 47e-12}} {{86e-12 91e-12}} {{120e-12 118e-12}}} \
                 {{370e-12 fall}}] time waves
    table::delays $time $waves 0.35 $one $slots 250e-12
} -returnCodes error -match glob -result {table: line1 has the edges {rise fall} before the first slot*}

# waves of one segment with two pulses a slot, 300 and 150 ps long and 150 ps
# apart; delays are {rise fall} per pulse and slot
proc pulse_waves {changes delays} {
    set edges [list [list {300e-12 rise}] [list {360e-12 rise}]]
    foreach change [lrange $changes 0 end-1] slot $delays {
        set fall [expr {$change + 30e-12}]
        foreach width {300e-12 150e-12} pulse $slot {
            lassign $pulse rise_delay fall_delay
            set rise [expr {$fall + $width}]
            lset edges 0 [concat [lindex $edges 0] [list [list $fall fall] [list $rise rise]]]
            lset edges 1 [concat [lindex $edges 1] [list [list [expr {$fall + $fall_delay}] fall] [list [expr {$rise + $rise_delay}] rise]]]
            set fall [expr {$rise + 150e-12}]
        }
    }
    set waves {}
    foreach node $edges {
        lassign [logic_wave $node [lindex $changes end]] time values
        lappend waves $values
    }
    return [list $time $waves]
}

set two {{400e-12} {1200e-12} {2000e-12}}

test delays-pulses "each pulse of a slot gives its own delays, in the order run" -body {
    lassign [pulse_waves {400e-12 1200e-12 2000e-12} {{{50e-12 47e-12} {49e-12 46e-12}} {{86e-12 91e-12} {85e-12 88e-12}}}] time waves
    set result {}
    foreach row [table::delays $time $waves 0.35 $two {{{0 0 0 0}} {{3 0 0 0}}} 250e-12 2] {
        foreach pulse [lindex $row 0] {
            lappend result [format "%.2f/%.2f" [expr {[lindex $pulse 0] * 1e12}] [expr {[lindex $pulse 1] * 1e12}]]
        }
    }
    set result
} -result {50.00/47.00 49.00/46.00 86.00/91.00 85.00/88.00}

test delays-lost-pulse "a pulse that a segment swallows fails and names the code" -body {
    lassign [pulse_waves {400e-12 1200e-12 2000e-12} {{{50e-12 47e-12} {49e-12 46e-12}} {{86e-12 91e-12} {85e-12 88e-12}}}] time waves
    table::delays $time $waves 0.35 $two {{{0 0 0 0}} {{3 0 0 0}}} 250e-12 3
} -returnCodes error -match glob -result {table: code C 0 tap 0 loads 0 half 0 has 2 rise edges at the input of segment 1 between *, not 3}

test delays-garbled "time and values of unequal length fail" -body {
    table::delays {0 1e-12 2e-12} {{0 0.7} {0 0.7 0}} 0.35 $one $slots 250e-12
} -returnCodes error -match glob -result {measure: time and values differ in length}

test schedule-bounds "one segment timed by bounds: settle, pulse, spread, quiet time and margin" -body {
    set times [table::schedule "" {{{0 0 0 0}} {{0 2 0 0}}} 30e-12 100e-12]
    set result {}
    foreach name {changes falls rises} {
        set values {}
        foreach value [join [dict get $times $name]] {
            lappend values [format %.2f [expr {$value * 1e12}]]
        }
        lappend result $values
    }
    set result
} -result {{539.50 957.75 1376.00} {524.50 942.75} {680.75 1099.00}}

test schedule-pulses "two pulses a slot, each after a high time at least as long as itself" -body {
    set times [table::schedule "" {{{0 0 0 0}} {{0 2 0 0}}} 30e-12 100e-12 {312.5e-12 156.25e-12}]
    set result {}
    foreach name {changes falls rises} {
        set values {}
        foreach value [join [dict get $times $name]] {
            lappend values [format %.2f [expr {$value * 1e12}]]
        }
        lappend result $values
    }
    set result
} -result {{539.50 1477.00 2414.50} {575.00 1043.75 1512.50 1981.25} {887.50 1200.00 1825.00 2137.50}}

test run-summary "idle time is the high time before a slot's first pulse beyond that pulse" -body {
    set times [dict create start 250e-12 pulses {312.5e-12 156.25e-12} changes {{400e-12} {1400e-12} {2500e-12}} \
                   falls {{700e-12 1168.75e-12} {1700e-12 2168.75e-12}} rises {{1012.5e-12 1325e-12} {2012.5e-12 2325e-12}}]
    set summary [table::run_summary $times 4 3100 120.4]
    list [dict get $summary slots] [dict get $summary segments] [format %.1f [expr {[dict get $summary idle] * 1e12}]] \
        [format %.2f [expr {[dict get $summary end] * 1e9}]] [dict get $summary points] [dict get $summary cpu]
} -result {2 4 187.5 2.50 3100 120.4}

test run-summary-unknown "a run that was never made has no summary" -body {
    table::describe_run carries_9
} -returnCodes error -result {table: no transient carries_9 was run}

proc deck_options {args} {
    global env
    set header [makeFile "* header" deck_header.spice]
    set netlist [makeFile "* cells" deck_cells.spice]
    array set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_HEADER) $header
    set env(SIGNOFF_NETLIST) $netlist
    set slots {{{0 0 0 0}} {{3 1 4 0}}}
    set times [table::schedule "" $slots 30e-12 100e-12 {312.5e-12 156.25e-12}]
    set status [catch {table::deck "options" $slots $times 0.7 1.5e-12 {*}$args} deck]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        unset env($name)
    }
    array set env [array get saved]
    if {$status} {
        error $deck
    }
    return [lsearch -all -inline -glob $deck ".option chgtol*"]
}

test deck-table-tolerance "a table run takes the finer charge tolerance" -body {
    deck_options
} -result {{.option chgtol=1e-16}}

test deck-carry-tolerance "a carry run takes the default charge tolerance" -body {
    deck_options ""
} -result {}

test carry-tolerance-corners "carry runs take the default tolerance at tt alone" -body {
    lmap corner {tt ss_hot ff_cold ss_cold} {table::carry_tolerance $corner}
} -result {{} 1e-16 1e-16 1e-16}

test clock-pulses "the source falls and rises once a pulse" -body {
    set times [dict create start 250e-12 falls {{575e-12 1043.75e-12}} rises {{887.5e-12 1200e-12}}]
    table::clock_source vck $times 0.7
} -result {vck src 0 pwl(0 0 250e-12 0 2.7500000000000003e-10 0.7 5.625e-10 0.7 5.875e-10 0 8.75e-10 0 9e-10 0.7 1.0312500000000001e-9 0.7 1.05625e-9 0 1.1875e-9 0 1.2125e-9 0.7)}

test schedule-chain-needs-table "a chain cannot be timed by bounds" -body {
    table::schedule "" {{{0 0 0 0} {1 0 0 0}}} 30e-12 100e-12
} -returnCodes error -result {table: a chain of 2 segments needs a table to time it}

set parts [dict create]
foreach {part values} {coarse {50 62 74 86 98 110 122 134 146 158 170 182 194 206 218 230}
    step {50 58 66 74 82 90 98 106} fine {50 50.5 51 51.5 52 52.5 53 53.5 54 54.5 55 55.5 56 56.5 57 57.5 58}
    half {_ 50.25}} {
    foreach value $values index [lsearch -all $values *] {
        if {$value ne "_"} {
            dict set parts rise $part $index [expr {$value * 1e-12}]
            dict set parts fall $part $index [expr {($value - 1.5) * 1e-12}]
        }
    }
}

test estimate-sum "a code's delay adds the parts' steps to Tmin" -body {
    format %.2f [expr {[table::estimate $parts {3 2 5 1}] * 1e12}]
} -result 104.75

test quiet-next "the edge has left and the nodes that the next code selects have switched" -body {
    list [format %.1f [expr {[table::quiet $parts {0 0 0 0} {0 2 0 0}] * 1e12}]] \
        [format %.1f [expr {[table::quiet $parts {0 5 0 0} {0 2 0 0}] * 1e12}]] \
        [format %.1f [expr {[table::quiet $parts {12 0 0 0} {13 0 0 0}] * 1e12}]]
} -result {66.0 90.0 206.0}

test quiet-mixed-bits "a select change waits for the highest tap that a mix of old and new bits names" -body {
    list [format %.1f [expr {[table::quiet $parts {3 0 0 0} {4 1 0 0}] * 1e12}]] \
        [format %.1f [expr {[table::quiet $parts {8 0 0 0} {7 0 0 0}] * 1e12}]] \
        [format %.1f [expr {[table::quiet_bound {8 0 0 0} {7 0 0 0}] * 1e12}]]
} -result {134.0 230.0 490.0}

test schedule-chain "the chain settles from the supply ramp first; the second segment changes once the edge has passed the first and itself; the pulse follows a high time as long as itself" -body {
    set times [table::schedule $parts {{{0 0 0 0} {3 0 0 0}}} 0 0]
    set result {}
    foreach name {changes falls rises} {
        set values {}
        foreach value [join [dict get $times $name]] {
            lappend values [format %.2f [expr {$value * 1e12}]]
        }
        lappend result $values
    }
    set result
} -result {{539.00 631.30 851.50 943.80} 622.75 779.00}

test arrange-chain "four codes a slot, padded at the end, slots rising then falling in delay" -body {
    set raws {{0 0 0 0} {1 0 0 0} {2 0 0 0} {3 0 0 0} {4 0 0 0} {5 0 0 0} {6 0 0 0} {7 0 0 0}
        {8 0 0 0} {9 0 0 0} {10 0 0 0} {11 0 0 0} {12 0 0 0} {13 0 0 0}}
    set result {}
    foreach group [table::arrange $parts $raws 4] {
        lappend result [lindex $group 0] [lindex $group 1 end 0]
    }
    set result
} -result {0 3 8 11 12 13 4 7}

test raw-of-x "x maps to tap, loads and half, with the top at 256" -body {
    list [table::raw_of 4 0] [table::raw_of 4 63] [table::raw_of 15 256]
} -result {{4 0 0 0} {4 1 15 1} {15 7 16 0}}

test held-ports "the drive and load segments hold code 0" -body {
    set ports [table::held_ports]
    list [llength $ports] [lrange $ports 0 7] [lrange $ports 8 9] [lrange $ports 16 17] [lrange $ports 56 57]
} -result {58 {0 0 0 0 vdd vdd vdd vdd} {vdd 0} {0 vdd} {0 vdd}}

test write-csv "the table file has every row in ps, rising rows then falling" -setup {
    set path [file join [temporaryDirectory] table_test.csv]
} -body {
    table::write $path $parts tt
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    list [llength $lines] [lindex $lines 1] [lindex $lines 2] [lindex $lines 43] [lindex $lines 44] [lindex $lines end]
} -cleanup {
    file delete $path
} -result {86 part,index,delay_ps coarse,0,50.000 half,1,50.250 fall_coarse,0,48.500 fall_half,1,48.750}

test rows-partial "a table cut at coarse row 5 keeps coarse 0 to 5, steps 0 and 1, every load and the half load" -body {
    set rows [table::rows 5]
    list [llength $rows] [lindex $rows 5] [lindex $rows 6] [lindex $rows 7] [lindex $rows 8] [lindex $rows end]
} -result {26 {coarse 5} {step 0} {step 1} {fine 0} {half 1}}

test rows-whole "coarse row 15 keeps every row" -body {
    llength [table::rows 15]
} -result 42

test rows-no-radix "a table without coarse row 4 fails, since U needs it" -body {
    table::rows 3
} -returnCodes error -match glob -result "*must lie in 4..15*"

test write-partial "a table cut at coarse row 5 is written without the rows above and says so" -setup {
    set path [file join [temporaryDirectory] partial_test.csv]
} -body {
    set cut $parts
    foreach edge {rise fall} {
        dict unset cut $edge coarse 6
        dict unset cut $edge step 5
    }
    table::write $path $cut ff_cold "" 5
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    list [llength $lines] [string match "*coarse rows 0 to 5 and steps 0 and 1 only)" [lindex $lines 0]] \
        [lindex $lines 7] [lindex $lines 8] [lindex $lines 9] [lindex $lines 28]
} -cleanup {
    file delete $path
} -result {54 1 coarse,5,110.000 step,0,50.000 step,1,58.000 fall_coarse,0,48.500}

test write-partial-missing "a partial table short of one of its own rows fails" -body {
    set cut $parts
    dict unset cut fall coarse 5
    table::write [file join [temporaryDirectory] broken.csv] $cut tt "" 5
} -returnCodes error -result {table: no fall delay for coarse 5}

test write-pulse "the title line names the pulse" -setup {
    set path [file join [temporaryDirectory] table_test.csv]
} -body {
    table::write $path $parts ff_cold 312.5e-12
    set handle [open $path]
    set first [gets $handle]
    close $handle
    list $first [dict get [table::read $path] rise step 7]
} -cleanup {
    file delete $path
} -result {{# kiel-strobe segment table, corner ff_cold, written by benches/lib/table.tcl (schematic, 312.50 ps low pulse)} 1.06e-10}

test row-slots "every row's code runs once, code 0 first" -body {
    set slots [table::row_slots]
    list [llength $slots] [lindex $slots 0] [lindex $slots 16] [lindex $slots 23] [lindex $slots end]
} -result {40 {{0 0 0 0}} {{0 1 0 0}} {{0 0 1 0}} {{0 0 0 1}}}

# delays of the row slots at two pulses: slot s gives rise 100 + s and fall 50 + s
# at the first pulse and 200 + s and 150 + s ps at the second
proc slot_delays {} {
    set delays {}
    foreach slot [table::row_slots] index [lsearch -all [table::row_slots] *] {
        lappend delays [list [list [list [expr {(100 + $index) * 1e-12}] [expr {(50 + $index) * 1e-12}]] \
                                  [list [expr {(200 + $index) * 1e-12}] [expr {(150 + $index) * 1e-12}]]]]
    }
    return $delays
}

test parts-known "each pulse gets its own table, code 0 serving three rows" -body {
    lassign [table::parts [table::row_slots] [slot_delays] 2] first second
    set result {}
    foreach table [list $first $second] {
        foreach {edge part index} {rise coarse 0 rise step 0 rise fine 0 rise coarse 15 fall step 1 rise half 1} {
            lappend result [format %.0f [expr {[dict get $table $edge $part $index] * 1e12}]]
        }
    }
    set result
} -result {100 100 100 115 66 139 200 200 200 215 166 239}

test parts-short "delays of too few slots or a missing pulse fail" -body {
    list [catch {table::parts [table::row_slots] [lrange [slot_delays] 1 end] 2} one] $one \
        [catch {table::parts [table::row_slots] [slot_delays] 3} two] $two
} -result {1 {table: 39 slots measured, not 40} 1 {table: no delays of coarse 0 at pulse 3}}

test write-missing "a missing row fails" -body {
    set broken $parts
    dict unset broken fall step 4
    table::write [file join [temporaryDirectory] broken.csv] $broken tt
} -returnCodes error -result {table: no fall delay for step 4}

test write-garbled "a delay that is no number fails" -body {
    set broken $parts
    dict set broken rise fine 3 nan
    table::write [file join [temporaryDirectory] broken.csv] $broken tt
} -returnCodes error -result {table: the rise delay of fine 3 is no positive number: nan}

# a line whose delay is 40 ps plus 0.25 ps a code of L: unit 12 ps, step 8 ps, load 0.5 ps, so U = 48
proc linear_table {} {
    set table [dict create]
    foreach edge {rise fall} {
        for {set c 0} {$c <= 15} {incr c} {
            dict set table $edge coarse $c [expr {(40 + 12 * $c) * 1e-12}]
        }
        for {set k 0} {$k <= 7} {incr k} {
            dict set table $edge step $k [expr {(40 + 8 * $k) * 1e-12}]
        }
        for {set f 0} {$f <= 16} {incr f} {
            dict set table $edge fine $f [expr {(40 + 0.5 * $f) * 1e-12}]
        }
        dict set table $edge half 1 40.25e-12
    }
    return $table
}

proc write_lines {name lines} {
    set path [file join [temporaryDirectory] $name]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

test read-known "a table with a comment line reads back in seconds" -body {
    set path [file join [temporaryDirectory] linear.csv]
    table::write $path [linear_table] tt
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set lines [lreplace $lines 2 3 "# typed" coarse,0,42.606 coarse,1,54.982]
    set table [table::read [write_lines typed.csv $lines]]
    format "%.3f %.3f" [expr {[dict get $table rise coarse 1] * 1e12}] [expr {[dict get $table rise coarse 0] * 1e12}]
} -result "54.982 42.606"

test read-rising-alone "the hand-typed tt table, with rising rows alone, fails on its first falling row" -body {
    table::read [file join $root tests cases segment_tt.csv]
} -returnCodes error -match glob -result "*has no fall row for coarse 0"

test read-round-trip "a written table reads back unchanged" -body {
    set path [file join [temporaryDirectory] linear.csv]
    table::write $path [linear_table] tt
    set table [table::read $path]
    format "%.3f %.3f" [expr {[dict get $table rise step 7] * 1e12}] [expr {[dict get $table fall fine 16] * 1e12}]
} -result "96.000 48.000"

test read-missing-file "a missing table fails" -body {
    table::read [file join [temporaryDirectory] absent.csv]
} -returnCodes error -match glob -result "*no table*"

test read-garbled "a row that is no number fails and is shown" -body {
    table::read [write_lines garbled.csv {part,index,delay_ps coarse,0,42.6 coarse,1,fast}]
} -returnCodes error -match glob -result "*coarse,1,fast"

test read-header "a file without the header fails" -body {
    table::read [write_lines headless.csv {coarse,0,42.6}]
} -returnCodes error -match glob -result "*not the header*"

test read-missing-row "a table short of a row fails and names it" -body {
    set path [file join [temporaryDirectory] short.csv]
    table::write $path [linear_table] tt
    set handle [open $path]
    set lines [lsearch -all -inline -not [split [read $handle] \n] fine,9,*]
    close $handle
    table::read [write_lines short2.csv $lines]
} -returnCodes error -result "table: [file join [temporaryDirectory] short2.csv] has no rise row for fine 9"

test difference-known "a table against itself with one falling row 0.4 ps longer" -body {
    set a [linear_table]
    set b $a
    dict set b fall step 3 [expr {[dict get $a fall step 3] + 0.4e-12}]
    lassign [table::difference $a $b] worst where
    format "%.3f %s" [expr {$worst * 1e12}] $where
} -result "0.400 fall step 3"

test difference-both-orders "the larger of two differences, whichever table comes first" -body {
    set a [linear_table]
    set b $a
    dict set b rise coarse 2 [expr {[dict get $a rise coarse 2] - 0.3e-12}]
    dict set b fall fine 9 [expr {[dict get $a fall fine 9] + 0.1e-12}]
    set results {}
    foreach pair [list [list $a $b] [list $b $a]] {
        lassign [table::difference {*}$pair] worst where
        lappend results [format "%.3f %s" [expr {$worst * 1e12}] $where]
    }
    set results
} -result {{0.300 rise coarse 2} {0.300 rise coarse 2}}

test difference-missing-row "a table short of a row fails and names it" -body {
    set a [linear_table]
    set b $a
    dict unset b rise half 1
    table::difference $a $b
} -returnCodes error -result "table: the second table has no rise row for half 1"

test corner-table-committed "at wire 1 a bench takes the committed table of its corner" -setup {
    set saved [array get env KS_WIRE]
    unset -nocomplain env(KS_WIRE)
    set fake [file join [temporaryDirectory] fakeroot]
    file mkdir [file join $fake model tables]
    set table [linear_table]
    dict set table rise coarse 3 77e-12
    table::write [file join $fake model tables tt_156.csv] $table tt 156.25e-12
} -body {
    set read [table::corner_table $fake tt 0.7 1.5e-12]
    format "%.3f %.3f" [expr {[dict get $read rise coarse 3] * 1e12}] [expr {[dict get $read rise coarse 4] * 1e12}]
} -cleanup {
    array set env $saved
    file delete -force $fake
} -result "77.000 88.000"

test corner-table-copied "at wire 1 a path given receives the committed table" -setup {
    set saved [array get env KS_WIRE]
    unset -nocomplain env(KS_WIRE)
    set fake [file join [temporaryDirectory] fakeroot]
    file mkdir [file join $fake model tables]
    set table [linear_table]
    dict set table rise coarse 3 77e-12
    table::write [file join $fake model tables tt_156.csv] $table tt 156.25e-12
    set copy [file join [temporaryDirectory] copied.csv]
} -body {
    table::corner_table $fake tt 0.7 1.5e-12 5 $copy
    set read [table::read $copy]
    format "%.3f %.3f" [expr {[dict get $read rise coarse 3] * 1e12}] [expr {[dict get $read rise coarse 15] * 1e12}]
} -cleanup {
    array set env $saved
    file delete -force $fake $copy
} -result "77.000 220.000"

test corner-table-missing "at wire 1 a missing committed table fails" -setup {
    set saved [array get env KS_WIRE]
    unset -nocomplain env(KS_WIRE)
} -body {
    table::corner_table [file join [temporaryDirectory] noroot] ff_cold 0.7 1.5e-12
} -cleanup {
    array set env $saved
} -returnCodes error -match glob -result "*no table*ff_cold_156.csv"

test corner-table-garbled-wire "a wire load that is no number fails before any run" -setup {
    set saved [array get env KS_WIRE]
    set env(KS_WIRE) two
} -body {
    table::corner_table [temporaryDirectory] tt 0.7 1.5e-12
} -cleanup {
    unset env(KS_WIRE)
    array set env $saved
} -returnCodes error -match glob -result "*KS_WIRE must be a positive number*"

test radix-known "U of the linear table is a unit over half a load" -body {
    table::radix [linear_table]
} -result 48

test lock-code-known "the quarter period lies at L 152, C 3 with x 8" -body {
    lassign [table::lock_code [linear_table] 78.1e-12] linear radix raw delay
    format "%d %d {%s} %.2f" $linear $radix $raw [expr {$delay * 1e12}]
} -result "152 48 {3 0 4 0} 78.00"

test lock-code-nearest-above "a target nearer the code above takes it" -body {
    lindex [table::lock_code [linear_table] 78.2e-12] 0
} -result 153

test lock-code-bottom "a target below the line takes code 0" -body {
    lindex [table::lock_code [linear_table] 10e-12] 0
} -result 0

foreach name {linear.csv typed.csv garbled.csv headless.csv short.csv short2.csv} {
    file delete -force [file join [temporaryDirectory] $name]
}
cleanupTests
