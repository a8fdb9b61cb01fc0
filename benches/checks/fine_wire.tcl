#!/usr/bin/env tclsh
# Weight of the wire on the fine loads' gate nodes, at every corner and both pulses.
# One segment runs the table deck of bench line with the cells as they are ("bare"),
# with 0.15 fF (scaled by cfac) on c0 of ks_fine alone ("one"), and with it on every
# gate node, c0 to c15 and ch ("all"), each in a copy of the netlist. Outside CI
# (make fine-wire); the architecture asks for one load's wire weight before the fine
# loads are sized for a surplus over a step.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach library {measure code spice table cells} {
    source [file join $root benches lib $library.tcl]
}
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/checks/fine_wire.tcl RUN_FOLDER"
    exit 1
}
set base [file normalize [lindex $argv 0]]
set pulses [list 312.5e-12 156.25e-12]
# codes as {coarse tap loads half}: zero, load 0 alone, sixteen loads, the half
# load, seven steps, and sixteen loads with the half load (the top of the fine level)
set codes {zero {0 0 0 0} one {0 0 1 0} sixteen {0 0 16 0} half {0 0 0 1} steps {0 7 0 0} top {0 0 16 1}}
set slots {}
foreach {name raw} $codes {
    lappend slots [list $raw]
}
set nodes {bare {} one {c0} all {c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 ch}}

# the wire of each named gate node, at the end of ks_fine in a netlist copy
proc add_wire {path gates} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set at [string first ".subckt ks_fine " $text]
    if {$at < 0} {
        error "fine_wire: no ks_fine in $path"
    }
    set end [string first "\n.ends" $text $at]
    set lines ""
    foreach gate $gates {
        append lines "\nCwire_$gate $gate vss {0.15f*cfac}"
    }
    set text "[string range $text 0 [expr {$end - 1}]]$lines[string range $text $end end]"
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# delay of a code at one pulse and edge (0 rising, 1 falling)
proc delay {run name pulse edge} {
    global codes
    set index [lsearch [dict keys $codes] $name]
    return [lindex $run $index 0 $pulse $edge]
}

set status 0
foreach corner {tt ss_hot ff_cold} {
    set vdd [lindex [dict get $cells::corners $corner] 1]
    set runs {}
    dict for {variant gates} $nodes {
        set dir [file join $base $corner-$variant]
        if {[catch {
            cells::folder $root $dir $corner
            add_wire [file join $dir cells.spice] $gates
            cd $dir
            dict set runs $variant [table::transient fine_wire "" $slots 30e-12 100e-12 $vdd 1.5e-12 "" $pulses]
        } message]} {
            puts "FAIL fine_wire: $corner $variant: $message"
            set status 1
        }
    }
    if {[dict size $runs] != 3} {
        continue
    }
    foreach pulse $pulses index {0 1} {
        set label [format "fine_wire: %-7s %6.2f ps pulse" $corner [expr {$pulse * 1e12}]]
        # one load's wire on each edge, against the load and the mean fine step of that edge
        set line "$label, one load:"
        foreach edge {0 1} name {rise fall} {
            set bare [dict get $runs bare]
            set zero [delay $bare zero $index $edge]
            set load [expr {[delay $bare one $index $edge] - $zero}]
            set fine [expr {([delay $bare sixteen $index $edge] - $zero) / 16.0}]
            set weight [expr {[delay [dict get $runs one] one $index $edge] - [delay $bare one $index $edge]}]
            if {$fine <= 0 || $load <= 0} {
                puts "FAIL fine_wire: $corner $name: a fine step of [expr {$fine * 1e12}] ps and a load of [expr {$load * 1e12}] ps"
                set status 1
                continue
            }
            append line [format " %s: load %.3f ps, wire %.3f ps, %.2f of its load, %.2f of the mean fine step %.3f ps;" \
                             $name [expr {$load * 1e12}] [expr {$weight * 1e12}] [expr {$weight / $load}] [expr {$weight / $fine}] [expr {$fine * 1e12}]]
        }
        puts [string trimright $line ";"]
        # the fine level as drawn and with every gate node wired, on the rising edge
        # that the tables use: sixteen loads and the half load less a step, in fine
        # steps, the half load in loads, and the edge skew at the top of the level
        set line "$label, fine level:"
        foreach variant {bare all} {
            set run [dict get $runs $variant]
            # the cell check's spans and figures, from the rising delays of its codes
            set rising [dict create]
            foreach {name code} {zero zero loads sixteen half half steps steps} {
                dict set rising $name [delay $run $code $index 0]
            }
            set figures [cells::figures [cells::measured_spans $rising]]
            set skew [expr {[delay $run top $index 1] - [delay $run top $index 0]}]
            append line [format " %s: fine step %.3f ps, sixteen loads and the half load less a step %+.2f fine steps, half load %.2f of a load, top falling less rising %+.3f ps;" \
                             $variant [expr {[dict get $figures fine_step] * 1e12}] \
                             [expr {[dict get $figures loads_less_step] + [dict get $figures half]}] [dict get $figures half] [expr {$skew * 1e12}]]
        }
        puts [string trimright $line ";"]
    }
}
exit $status
