# short cell checks at tt, run by ngspice outside signoff (make cell-checks)
namespace eval cells {
    # rows of one segment that the fine-load check runs, as raw codes {C k f h}
    variable fine_codes {zero {0 0 0 0} loads {0 0 16 0} half {0 0 0 1} steps {0 7 0 0}}
    # spans above code 0 that it compares, each with its part and index in a table
    variable spans {loads {fine 16} half {half 1} steps {step 7}}
    variable span_names {loads "sixteen loads" half "the half load" steps "seven steps"}
    # corners as the sign-off limits give them: process, vdd, temperature, rfac and cfac
    variable corners {tt {TT 0.7 25 1.0} ss_hot {SS 0.665 125 1.2} ff_cold {FF 0.735 -40 0.8}}
}

# run folder with one thread and the kit's models, and the corner header and
# cells that the bench library reads through SIGNOFF_HEADER and SIGNOFF_NETLIST
proc cells::folder {root dir {corner tt}} {
    global env
    variable corners
    if {![dict exists $corners $corner]} {
        error "cells: no corner $corner"
    }
    lassign [dict get $corners $corner] process vdd temperature factor
    if {![info exists env(PDK_ROOT)]} {
        error "cells: \$PDK_ROOT is not set"
    }
    set kit [file join $env(PDK_ROOT) asap7]
    foreach path [list [file join $kit models osdi bsimcmg.osdi] [file join $kit models ngspice 7nm_TT.pm]] {
        if {![file exists $path]} {
            error "cells: the kit has no $path"
        }
    }
    set netlists [lsort [glob -nocomplain [file join $root build netlist *.spice]]]
    if {[llength $netlists] == 0} {
        error "cells: no netlists in build/netlist; run make netlist"
    }
    file mkdir $dir
    cells::write [file join $dir .spiceinit] \
        "set num_threads=1\nset ng_nomodcheck\nosdi [file join $kit models osdi bsimcmg.osdi]"
    cells::write [file join $dir header.spice] \
        "* $corner\n.include [file join $kit models ngspice 7nm_$process.pm]\n.temp $temperature\n.param vdd=$vdd\n.param rfac=$factor\n.param cfac=$factor"
    set text ""
    foreach path $netlists {
        set handle [open $path]
        append text [read $handle] \n
        close $handle
    }
    cells::write [file join $dir cells.spice] $text
    set env(SIGNOFF_HEADER) [file join $dir header.spice]
    set env(SIGNOFF_NETLIST) [file join $dir cells.spice]
}

proc cells::write {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# spans above code 0 from the rising delays of the fine codes, a dict by code name
proc cells::measured_spans {delays} {
    variable fine_codes
    variable spans
    foreach name [dict keys $fine_codes] {
        if {![dict exists $delays $name]} {
            error "cells: no delay of code $name"
        }
        set value [dict get $delays $name]
        if {![string is double -strict $value] || [catch {expr {$value > 0}} positive] || !$positive} {
            error "cells: the delay of code $name is no positive number: $value"
        }
    }
    set result [dict create]
    foreach name [dict keys $spans] {
        dict set result $name [expr {[dict get $delays $name] - [dict get $delays zero]}]
    }
    return $result
}

# the same spans from a table's rising rows, as table::read returns them
proc cells::table_spans {table} {
    variable spans
    if {![dict exists $table rise coarse 0]} {
        error "cells: the table has no rising row for coarse 0"
    }
    set zero [dict get $table rise coarse 0]
    set result [dict create]
    dict for {name row} $spans {
        lassign $row part index
        if {![dict exists $table rise $part $index]} {
            error "cells: the table has no rising row for $part $index"
        }
        dict set result $name [expr {[dict get $table rise $part $index] - $zero}]
    }
    return $result
}

# fine step, sixteen loads less a mean step and the half load, the last two in fine steps
proc cells::figures {spans} {
    set step [expr {[dict get $spans steps] / 7.0}]
    set fine [expr {[dict get $spans loads] / 16.0}]
    if {$step <= 0 || $fine <= 0} {
        error "cells: a step of [expr {$step * 1e12}] ps and a fine step of [expr {$fine * 1e12}] ps, not both positive"
    }
    return [dict create fine_step $fine \
                loads_less_step [expr {([dict get $spans loads] - $step) / $fine}] \
                half [expr {[dict get $spans half] / $fine}]]
}

# {name measured reference ok} for every span, ok when within tolerance of the reference
proc cells::compare {measured reference tolerance} {
    variable spans
    set result {}
    foreach name [dict keys $spans] {
        foreach spans_of [list $measured $reference] {
            if {![dict exists $spans_of $name]} {
                error "cells: no span $name to compare"
            }
        }
        set a [dict get $measured $name]
        set b [dict get $reference $name]
        lappend result [list $name $a $b [expr {abs($a - $b) <= $tolerance}]]
    }
    return $result
}

# a copy of a table whose rising fine rows lie ratio times as far above fine 0
proc cells::scale_fine {table ratio} {
    if {![string is double -strict $ratio] || $ratio <= 0} {
        error "cells: the scale of the fine rows must be a positive number, not $ratio"
    }
    set zero [dict get $table rise fine 0]
    for {set index 1} {$index <= 16} {incr index} {
        set delay [dict get $table rise fine $index]
        dict set table rise fine $index [expr {$zero + $ratio * ($delay - $zero)}]
    }
    return $table
}

# level of output at every rising edge of clock after the first skip; a level
# that is neither high nor low is no decision and fails
proc cells::decisions {time clock output vdd skip} {
    set edges [measure::crossings $time $clock [expr {$vdd / 2}] rise]
    set levels {}
    foreach at [lrange $edges $skip end] {
        set value [measure::value_at $time $output $at]
        if {$value > 0.75 * $vdd} {
            lappend levels 1
        } elseif {$value < 0.25 * $vdd} {
            lappend levels 0
        } else {
            error [format "cells: the output stands at %.3f V at the clock edge at %.1f ps, no decision" \
                       $value [expr {$at * 1e12}]]
        }
    }
    return $levels
}

# the one decision of a run: at least count levels, all alike
proc cells::decision {levels count} {
    if {[llength $levels] < $count} {
        error "cells: [llength $levels] decisions, fewer than $count"
    }
    if {[llength [lsort -unique $levels]] != 1} {
        error "cells: the decisions change within the run: $levels"
    }
    return [lindex $levels 0]
}
