package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root flow crossings.tcl]
set cases [file join $root tests cases crossings]

proc case_file {name} {
    global cases
    return [file join $cases $name]
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

set names {rise_zero fall_zero skew_zero}

# figures from a log

test log-known "figures are read as printed, an exponent in capitals too" -body {
    set figures [crossings::read_log [case_file known.log] [concat $names hysteresis_ps]]
    list [dict get $figures rise_zero] [dict get $figures fall_zero] [dict get $figures skew_zero] [dict get $figures hysteresis_ps]
} -result {41.943 41.4151 -0.52786 8.32667e-17}

test log-only-asked "figures not asked for are left out" -body {
    dict keys [crossings::read_log [case_file known.log] {skew_zero}]
} -result {skew_zero}

test log-missing "a figure the log does not print fails" -body {
    crossings::read_log [case_file missing.log] $names
} -returnCodes error -result {no figure fall_zero}

test log-garbled "a figure that is no number fails" -body {
    crossings::read_log [case_file garbled.log] $names
} -returnCodes error -result {figure skew_zero is no number: "-0.5278e"}

test log-empty "a figure printed without a value fails" -body {
    crossings::read_log [case_file empty.log] $names
} -returnCodes error -result {figure fall_zero is no number: ""}

test log-nan "a figure printed as nan fails" -body {
    crossings::read_log [case_file nan.log] $names
} -returnCodes error -result {figure skew_zero is no number: "nan"}

test log-repeated "a figure printed twice fails" -body {
    crossings::read_log [case_file repeated.log] $names
} -returnCodes error -result {figure rise_zero printed 2 times}

test log-measure "a failed measurement fails the run although its figures follow" -body {
    crossings::read_log [case_file measure.log] $names
} -returnCodes error -match glob -result {ngspice error: Error: measure  t_rise_top*}

test log-aborted "a collapsed time step fails the run although ngspice exits 0" -body {
    crossings::read_log [case_file aborted.log] $names
} -returnCodes error -match glob -result {time step too small: Timestep too small; time = 1.22786e-09, *}

test log-no-rows "a log without an analysis fails" -body {
    crossings::read_log [case_file norows.log] $names
} -returnCodes error -result {no analysis ran}

test log-no-file "a run that left no log fails" -body {
    crossings::read_log [case_file nothere.log] $names
} -returnCodes error -match glob -result {no log *}

# CPU time

test cpu-known "user and system seconds add up" -setup {
    set path [makeFile "12.50 0.25" cpu_known.txt]
} -body {
    crossings::read_cpu $path
} -result 12.75

test cpu-garbled "a line that is not two numbers fails" -setup {
    set path [makeFile "Command terminated by signal 9" cpu_garbled.txt]
} -body {
    crossings::read_cpu $path
} -returnCodes error -match glob -result {CPU time unread*}

# corners and deck copies

test corners-known "corners are read in order, between other tables" -body {
    set corners [crossings::read_corners [case_file limits.toml]]
    list [dict keys $corners] [dict get $corners ss_hot process] [dict get $corners ss_hot vdd] [dict get $corners ss_hot temp] \
        [dict get $corners ss_hot rfac] [dict get $corners tt cfac]
} -result {{tt ss_hot} ss 0.665 125 1.2 1.0}

test corners-missing "a corner without its temperature fails" -body {
    crossings::read_corners [case_file limits_no_temp.toml]
} -returnCodes error -match glob -result {*a corner has no temp}

set ss_cold {process ss vdd 0.665 temp -40 rfac 1.2 cfac 1.2}
set ff_hot {process ff vdd 0.665 temp 125 rfac 0.8 cfac 0.8}

test rewrite-known "the copy takes the case's model, temperature, supply and passives" -body {
    lassign [crossings::rewrite [read_text [case_file deck.sp]] $ss_cold /kit /work/benches] copy sweeps
    set lines [split $copy \n]
    list [lindex $lines 2] [lindex $lines 4] [lindex $lines 5] [lindex $lines 6] [lindex $lines 12] $sweeps
} -result {{.include "/kit/asap7/models/ngspice/7nm_SS.pm"} {.param vdd=0.665 wire=1 cfac=1.2 rfac=1.2} {.temp -40} {.param per=312.5p} {set sweep_step = 1.5p} 1}

test rewrite-includes "relative includes are made absolute from the deck's folder" -body {
    lassign [crossings::rewrite [read_text [case_file deck.sp]] $ss_cold /kit /work/benches] copy
    lindex [split $copy \n] 3
} -result {.include "/work/build/netlist/ks_inv.spice"}

test rewrite-ff-step "ff devices take the sweep step of 1 ps" -body {
    lassign [crossings::rewrite [read_text [case_file deck.sp]] $ff_hot /kit /work/benches] copy
    list [lindex [split $copy \n] 2] [lindex [split $copy \n] 12]
} -result {{.include "/kit/asap7/models/ngspice/7nm_FF.pm"} {set sweep_step = 1p}}

test rewrite-no-temp "a deck without its .temp line fails" -body {
    crossings::rewrite [string map {".temp 25\n" ""} [read_text [case_file deck.sp]]] $ss_cold /kit /work/benches
} -returnCodes error -match glob -result {*0 of its .temp line*}

test rewrite-two-models "a deck with two model includes fails" -body {
    set text [read_text [case_file deck.sp]]
    crossings::rewrite [string map {".temp 25" ".temp 25\n.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"} $text] $ss_cold /kit /work/benches
} -returnCodes error -match glob -result {*2 of its kit model include*}

test rewrite-no-rfac "a supply line that leaves rfac out fails" -body {
    crossings::rewrite [string map {" rfac=1" ""} [read_text [case_file deck.sp]]] $ss_cold /kit /work/benches
} -returnCodes error -match glob -result {*sets rfac nowhere}

test rewrite-process "a process without a model file fails" -body {
    crossings::rewrite [read_text [case_file deck.sp]] {process nokit vdd 0.7 temp 25 rfac 1 cfac 1} /kit /work/benches
} -returnCodes error -match glob -result {*no model file for process "nokit"}

test same-at-tt "at tt the copy differs only in include paths and number spelling" -body {
    set text [read_text [case_file deck.sp]]
    lassign [crossings::rewrite $text {process tt vdd 0.70 temp 25 rfac 1.0 cfac 1.0} /kit /work/benches] copy
    crossings::same_at_tt $text $copy
} -result 1

test same-at-tt-temp "a copy at another temperature is not the deck" -body {
    set text [read_text [case_file deck.sp]]
    lassign [crossings::rewrite $text {process tt vdd 0.70 temp 26 rfac 1.0 cfac 1.0} /kit /work/benches] copy
    crossings::same_at_tt $text $copy
} -result 0

test same-at-tt-model "a copy on another model file is not the deck" -body {
    set text [read_text [case_file deck.sp]]
    lassign [crossings::rewrite $text {process ss vdd 0.70 temp 25 rfac 1.0 cfac 1.0} /kit /work/benches] copy
    crossings::same_at_tt $text $copy
} -result 0

# worst and verdicts

test worst-both-orders "the worst magnitude wins in either order, with its sign" -body {
    list [crossings::worst_abs {-3.5 2.0}] [crossings::worst_abs {2.0 -3.5}] [crossings::worst_abs {1.0 4.5 -0.5}]
} -result {-3.5 -3.5 4.5}

test worst-empty "no values fails" -body {
    crossings::worst_abs {}
} -returnCodes error -match glob -result {*no values*}

set detector {
    pd_late_m20 0 pd_late_m5 0 pd_late_m2 0 pd_late_p2 1 pd_late_p5 1 pd_late_p20 1
    offset_ps 0.14 t_resolve_near_below 24.0 t_resolve_near_above 18.4
    flip_rising_ps 0.15 flip_falling_ps 0.15 hysteresis_ps 0
    sweep_runs 41 sweep_collapsed 0 failed_runs 0
}

proc verdicts {deck figures} {
    lmap row [crossings::judge $deck $figures] {lindex $row 3}
}

test judge-detector-known "decisions on the side of a small offset pass" -body {
    verdicts detector $detector
} -result {pass pass pass report pass}

test judge-detector-sign "a decision of the wrong sign at +20 ps is a miss" -body {
    set row [lindex [crossings::judge detector [dict replace $detector pd_late_p20 0]] 0]
    list [lindex $row 1] [lindex $row 3] [lindex $row 4]
} -result {1 miss +20}

test judge-detector-offset "decisions follow a large offset, which misses its budget" -body {
    set figures [dict replace $detector offset_ps 7.2 pd_late_p2 0 pd_late_p5 0]
    verdicts detector $figures
} -result {pass miss pass report pass}

test judge-detector-flip "the worse ramp flip is judged, in either order" -body {
    list [lindex [verdicts detector [dict replace $detector flip_rising_ps -6.5]] 2] \
         [lindex [verdicts detector [dict replace $detector flip_falling_ps -6.5]] 2]
} -result {miss miss}

test deck-failure-sweep "collapsed sweep runs fail the detector's run" -body {
    crossings::deck_failure detector [dict replace $detector sweep_collapsed 3]
} -result {3 of 41 sweep runs stopped early}

test deck-failure-none "a clean detector run has no failure" -body {
    crossings::deck_failure detector $detector
} -result {}

set segment {
    tmin 41.94 tmin_again 41.93 unit 12.39 step 8.81 step_1 8.99 step_2 8.79 step_3 8.79 step_4 8.78
    step_5 8.78 step_6 8.78 step_7 8.78 fine_step 0.55 fine16_err 2.07 half_ratio 0.49
    mux_offset_fine -0.12 tmin_15u 227.8 tmax 299.6 skew_zero -0.72 skew_top 2.24 headroom 23.8 u_codes 45.0
}

test judge-segment-known "a segment inside every condition passes" -body {
    lsearch -all -inline [verdicts segment $segment] miss
} -result {}

test judge-segment-range "a top code short of 172 ps and a start past 70 ps miss" -body {
    lrange [verdicts segment [dict replace $segment tmax 171.9 tmin 70.1]] 0 1
} -result {miss miss}

test judge-segment-skew "a skew of -4.2 ps at code 0 misses, as at the top code" -body {
    list [lindex [verdicts segment [dict replace $segment skew_zero -4.2]] 4] [lindex [verdicts segment [dict replace $segment skew_top 4.2]] 4]
} -result {miss miss}

test judge-divider-half "a divider by two misses" -body {
    set divider {}
    foreach tag {at3200 at1600 at3200_start_high} {
        lappend divider f_div_mhz_$tag 800 ratio_$tag 4 duty_pct_$tag 50.5 mark_after_div_cycles_$tag 2.93 mark_width_cycles_$tag 0.99
    }
    list [lindex [verdicts divider $divider] 0] [lindex [verdicts divider [dict replace $divider ratio_at3200 2]] 0]
} -result {pass miss}

test judge-unknown "a deck without conditions fails" -body {
    crossings::judge nodeck {}
} -returnCodes error -match glob -result {*no conditions for deck nodeck}

cleanupTests
