package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach library {measure code spice table cells} {
    source [file join $root benches lib $library.tcl]
}
set cases [file join $root tests cases]

proc round3 {values} {
    set result {}
    foreach value $values {
        lappend result [format %.3f $value]
    }
    return $result
}

proc ps {spans} {
    set result {}
    dict for {name value} $spans {
        lappend result $name [format %.3f [expr {$value * 1e12}]]
    }
    return $result
}

# rising rows of a table that holds no falling rows, such as the hand-typed one
proc rising_table {path} {
    set handle [open $path]
    set table [dict create]
    foreach line [split [read $handle] \n] {
        if {[regexp {^(coarse|step|fine|half),(\d+),([0-9.]+)$} $line -> part index delay]} {
            dict set table rise $part $index [expr {$delay * 1e-12}]
        }
    }
    close $handle
    return $table
}
set typed [rising_table [file join $cases segment_tt.csv]]

# delays of the fine codes at tt as the check measured them, in seconds
set delays [dict create zero 42.594e-12 loads 51.197e-12 half 42.846e-12 steps 104.448e-12]

# spans

test spans-measured "spans above code 0 from the four delays" -body {
    ps [cells::measured_spans $delays]
} -result {loads 8.603 half 0.252 steps 61.854}

test spans-missing "a code without a delay fails" -body {
    cells::measured_spans [dict remove $delays half]
} -returnCodes error -match glob -result "*no delay of code half*"

test spans-garbled "a delay that is no number fails" -body {
    cells::measured_spans [dict replace $delays loads fast]
} -returnCodes error -match glob -result "*loads is no positive number*"

test spans-nan "a delay that is not a number fails" -body {
    cells::measured_spans [dict replace $delays loads NaN]
} -returnCodes error -match glob -result "*loads is no positive number*"

test spans-table "spans of the hand-typed tt table" -body {
    ps [cells::table_spans $typed]
} -result {loads 8.310 half 0.240 steps 56.770}

test spans-table-missing "a table without the fine rows fails" -body {
    cells::table_spans [dict create rise [dict create coarse [dict create 0 42e-12]]]
} -returnCodes error -match glob -result "*no rising row for fine 16*"

# figures

test figures-known "fine step, sixteen loads less a step and the half load of the tt table" -body {
    set figures [cells::figures [cells::table_spans $typed]]
    round3 [list [expr {[dict get $figures fine_step] * 1e12}] [dict get $figures loads_less_step] [dict get $figures half]]
} -result {0.519 0.385 0.462}

test figures-negative "a negative sixteen-load span fails" -body {
    cells::figures [dict create loads -8.6e-12 half 0.25e-12 steps 61.9e-12]
} -returnCodes error -match glob -result "*not both positive*"

# comparison with the table

set reference [dict create loads 8.612e-12 half 0.279e-12 steps 61.883e-12]

test compare-clean "the measured spans pass within 0.1 ps" -body {
    set result {}
    foreach row [cells::compare [cells::measured_spans $delays] $reference 0.1e-12] {
        lappend result [lindex $row 0] [lindex $row 3]
    }
    set result
} -result {loads 1 half 1 steps 1}

test compare-double "sixteen loads twice the table's fail" -body {
    lindex [cells::compare [dict replace $reference loads 17.224e-12] $reference 0.1e-12] 0 3
} -result 0

test compare-both-ways "sixteen loads 0.2 ps above and 0.2 ps below the table's both fail" -body {
    list [lindex [cells::compare [dict replace $reference loads 8.812e-12] $reference 0.1e-12] 0 3] \
        [lindex [cells::compare [dict replace $reference loads 8.412e-12] $reference 0.1e-12] 0 3]
} -result {0 0}

test compare-sign "sixteen loads of the table's size but negative fail" -body {
    lindex [cells::compare [dict replace $reference loads -8.612e-12] $reference 0.1e-12] 0 3
} -result 0

test compare-missing "a span missing from the reference fails" -body {
    cells::compare $reference [dict remove $reference steps] 0.1e-12
} -returnCodes error -match glob -result "*no span steps*"

# scaled table

test scale-known "fine rows scaled about fine 0, every other row kept" -body {
    set table $typed
    dict set table fall fine 16 60e-12
    set scaled [cells::scale_fine $table 1.1]
    round3 [list [expr {[dict get $scaled rise fine 16] * 1e12}] [expr {[dict get $scaled rise fine 1] * 1e12}] \
                [expr {[dict get $scaled rise coarse 3] * 1e12}] [expr {[dict get $scaled rise half 1] * 1e12}] \
                [expr {([dict get $scaled fall fine 16] - [dict get $table fall fine 16]) * 1e12}]]
} -result {58.441 49.872 84.060 49.540 0.000}

test scale-bad "a scale that is no positive number fails" -body {
    cells::scale_fine $typed -1
} -returnCodes error -match glob -result "*positive number*"

# detector decisions

proc decisions_of {name {skip 2}} {
    global cases
    set wave [measure::read_wrdata [file join $cases cells_detector_$name.wave] {clock pd_late}]
    cells::decisions [dict get $wave time] [dict get $wave clock] [dict get $wave pd_late] 0.7 $skip
}

test decisions-late "a line late gives 1 at the four clock edges after the first two" -body {
    set levels [decisions_of late]
    list $levels [cells::decision $levels 4]
} -result {{1 1 1 1} 1}

test decisions-early "a line early gives 0" -body {
    cells::decision [decisions_of early] 4
} -result 0

test decisions-skip "the first edge, before the first decision arrives, reads 0 in the late case" -body {
    decisions_of late 0
} -result {0 1 1 1 1 1}

test decisions-flip "a decision that changes within the run fails" -body {
    cells::decision [decisions_of flip] 4
} -returnCodes error -match glob -result "*change within the run: 1 1 0 0*"

test decisions-undecided "an output at mid-supply is no decision and fails" -body {
    decisions_of undecided
} -returnCodes error -match glob -result "*no decision*"

test decisions-few "fewer decisions than asked fail" -body {
    cells::decision [decisions_of late 4] 4
} -returnCodes error -match glob -result "*2 decisions, fewer than 4*"

test decisions-garbled "a waveform row short of a column fails" -body {
    decisions_of garbled
} -returnCodes error -match glob -result "*fields, not 4*"

test decisions-missing "a missing waveform fails" -body {
    decisions_of nothing
} -returnCodes error -match glob -result "*no waveform file*"

# a kit folder with the three corner models and the OSDI, and one netlist
proc fake_kit {} {
    global root
    set kit [makeDirectory fake_pdk]
    foreach path {asap7/models/osdi/bsimcmg.osdi asap7/models/ngspice/7nm_TT.pm asap7/models/ngspice/7nm_SS.pm asap7/models/ngspice/7nm_FF.pm} {
        file mkdir [file dirname [file join $kit $path]]
        close [open [file join $kit $path] w]
    }
    return $kit
}

proc header_of {corner} {
    global root env
    set saved [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
    set env(PDK_ROOT) [fake_kit]
    set dir [makeDirectory folder_$corner]
    set status [catch {cells::folder $root $dir $corner} message]
    set env(PDK_ROOT) $saved
    if {$status} {
        error $message
    }
    set handle [open [file join $dir header.spice]]
    set text [read $handle]
    close $handle
    return [lrange [split [string trim $text] \n] 2 end]
}

test folder-ss-hot "ss_hot takes the SS models, 125 C, 0.665 V and passives 1.2 times" -body {
    header_of ss_hot
} -result {{.temp 125} {.param vdd=0.665} {.param rfac=1.2} {.param cfac=1.2}}

test folder-ff-cold "ff_cold takes -40 C, 0.735 V and passives 0.8 times, the other way from ss_hot" -body {
    header_of ff_cold
} -result {{.temp -40} {.param vdd=0.735} {.param rfac=0.8} {.param cfac=0.8}}

test folder-unknown "an unknown corner fails" -body {
    header_of ss_cold
} -returnCodes error -match glob -result "*no corner ss_cold*"

cleanupTests
