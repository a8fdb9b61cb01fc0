#!/usr/bin/env tclsh
# one segment's fine loads at tt against the committed 156.25 ps table, and what they do to the model

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach library {measure code spice table cells} {
    source [file join $root benches lib $library.tcl]
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/checks/fine_step.tcl RUN_FOLDER"
    exit 1
}
set dir [file normalize [lindex $argv 0]]
set committed [file join $root model tables tt_156.csv]
set vdd 0.7

# The run is the table deck of bench line with fewer slots, so its spans come
# out within 0.03 ps of the table's. 0.1 ps is the tolerance that bench line
# holds its own table to against the committed one.
set tolerance 0.1e-12

proc fail {message} {
    puts "FAIL fine_step: $message"
    exit 1
}

# figures that one run of the model prints, in the order asked
proc model {arguments figures} {
    global root
    set output [exec env PYTHONPATH=[file join $root model] python3 -m ks_model {*}$arguments 2>@1]
    set values {}
    foreach figure $figures {
        if {![regexp -line "^$figure = (\\S+)$" $output -> value]} {
            error "the model printed no $figure for $arguments: $output"
        }
        lappend values $value
    }
    return $values
}

if {[catch {
    cells::folder $root $dir
    cd $dir
    set start [spice::cpu_seconds]

    # one transient, a slot a code, each slot with one 156.25 ps low pulse
    set slots {}
    dict for {name raw} $cells::fine_codes {
        lappend slots [list $raw]
    }
    set measured [table::transient fine "" $slots 30e-12 100e-12 $vdd 1.5e-12 "" [list 156.25e-12]]
    set delays [dict create]
    foreach name [dict keys $cells::fine_codes] row $measured {
        dict set delays $name [lindex $row 0 0 0]
    }
    set cpu [expr {[spice::cpu_seconds] - $start}]
    set spans [cells::measured_spans $delays]
    set reference [table::read $committed]
    set reference_spans [cells::table_spans $reference]
} message]} {
    fail $message
}

puts [format "fine_step: segment at tt, 156.25 ps low pulse, %.1f s of CPU in ngspice" $cpu]
dict for {name delay} $delays {
    puts [format "fine_step: %-5s %s  %.3f ps" $name [table::describe [dict get $cells::fine_codes $name]] [expr {$delay * 1e12}]]
}

# spans above code 0
set failed {}
foreach row [cells::compare $spans $reference_spans $tolerance] {
    lassign $row name value table_value ok
    set line [format "%s %.3f ps against %.3f ps in model/tables/tt_156.csv" \
                  [dict get $cells::span_names $name] [expr {$value * 1e12}] [expr {$table_value * 1e12}]]
    puts "fine_step: $line"
    if {!$ok} {
        lappend failed "$line, more than [expr {$tolerance * 1e12}] ps apart"
    }
}
set figures [cells::figures $spans]
set table_figures [cells::figures $reference_spans]
puts [format "fine_step: fine step %.4f ps, table %.4f ps" \
          [expr {[dict get $figures fine_step] * 1e12}] [expr {[dict get $table_figures fine_step] * 1e12}]]
puts [format "fine_step: sixteen loads less a step %+.2f fine steps, table %+.2f" \
          [dict get $figures loads_less_step] [dict get $table_figures loads_less_step]]
puts [format "fine_step: half load %.2f fine steps, table %.2f" [dict get $figures half] [dict get $table_figures half]]

# The model on the committed table and on a copy with the measured fine step, noise
# off. At tt the fine rows leave its dither at 3.2 GHz where it is, so 2.4 and
# 2.8 GHz are run as well, and the step run is the model's side of the agreement row.
set ratio [expr {[dict get $spans loads] / [dict get $reference_spans loads]}]
set scaled [file join $dir tt_156_measured_fine.csv]
set rates {2.4e9 2.8e9 3.2e9}
set gigahertz [join [lmap rate $rates {format %.1f [expr {$rate / 1e9}]}] /]
if {[catch {
    table::write $scaled [cells::scale_fine $reference $ratio] tt 156.25e-12
    foreach label {committed measured} path [list $committed $scaled] {
        set locks {}
        set dithers {}
        foreach rate $rates {
            lassign [model [list rate --table $path --rate $rate] {lock_cycles dither_pp_ps}] lock dither
            lappend locks $lock
            lappend dithers $dither
        }
        dict set model_figures $label [list $locks $dithers [model [list step --table $path] relock_step_ns]]
    }
} message]} {
    fail "the model did not run: $message"
}
puts [format "fine_step: model, noise off, on the committed table and on a copy with its fine rows scaled by %.3f" $ratio]
foreach label {committed measured} {
    lassign [dict get $model_figures $label] locks dithers relock
    puts [format "fine_step: model, %-9s fine step: lock %s cycles, dither %s ps at %s GHz, relock after the 4 ps step %s ns" \
              $label [join $locks /] [join $dithers /] $gigahertz $relock]
}

if {[llength $failed] > 0} {
    foreach line $failed {
        puts "FAIL fine_step: $line"
    }
    exit 1
}
puts "PASS fine_step: every span within [expr {$tolerance * 1e12}] ps of the committed table"
