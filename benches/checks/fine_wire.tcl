#!/usr/bin/env tclsh
# Weight of the wire on one fine load's gate node, at every corner and both pulses:
# one segment with load 0 switched in, run with the cells as they are and with
# 0.15 fF (scaled by cfac) added on c0 of ks_fine in a copy of the netlist. Outside
# CI (make fine-wire); the architecture asks for this figure before the fine loads
# are sized for a surplus over a step.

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
# zero, load 0 alone, sixteen loads: the last gives the fine step of each edge
set slots [list [list {0 0 0 0}] [list {0 0 1 0}] [list {0 0 16 0}]]
set wire_line "Cwire0 c0 vss {0.15f*cfac}"

proc add_wire {path line} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set at [string first ".subckt ks_fine " $text]
    if {$at < 0} {
        error "fine_wire: no ks_fine in $path"
    }
    set end [string first "\n.ends" $text $at]
    set text "[string range $text 0 $end]$line[string range $text $end end]"
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

set status 0
foreach corner {tt ss_hot ff_cold} {
    set vdd [lindex [dict get $cells::corners $corner] 1]
    set runs {}
    foreach variant {bare wire} {
        set dir [file join $base $corner-$variant]
        if {[catch {
            cells::folder $root $dir $corner
            if {$variant eq "wire"} {
                add_wire [file join $dir cells.spice] $wire_line
            }
            cd $dir
            dict set runs $variant [table::transient fine_wire "" $slots 30e-12 100e-12 $vdd 1.5e-12 "" $pulses]
        } message]} {
            puts "FAIL fine_wire: $corner $variant: $message"
            set status 1
        }
    }
    if {[dict size $runs] != 2} {
        continue
    }
    foreach pulse $pulses index {0 1} {
        set line [format "fine_wire: %-7s %6.2f ps pulse:" $corner [expr {$pulse * 1e12}]]
        foreach edge {0 1} name {rise fall} {
            set zero [lindex [dict get $runs bare] 0 0 $index $edge]
            set one [lindex [dict get $runs bare] 1 0 $index $edge]
            set sixteen [lindex [dict get $runs bare] 2 0 $index $edge]
            set wired [lindex [dict get $runs wire] 1 0 $index $edge]
            set fine [expr {($sixteen - $zero) / 16.0}]
            set load [expr {$one - $zero}]
            set weight [expr {$wired - $one}]
            if {$fine <= 0 || $load <= 0} {
                puts "FAIL fine_wire: $corner $name: a fine step of [expr {$fine * 1e12}] ps and a load of [expr {$load * 1e12}] ps"
                set status 1
                continue
            }
            append line [format " %s: load %.3f ps, wire %.3f ps, %.2f of its load, %.2f of the mean fine step %.3f ps;" \
                             $name [expr {$load * 1e12}] [expr {$weight * 1e12}] [expr {$weight / $load}] [expr {$weight / $fine}] [expr {$fine * 1e12}]]
        }
        puts [string trimright $line ";"]
    }
}
exit $status
