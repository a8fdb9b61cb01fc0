#!/usr/bin/env tclsh
# hand decks of benches/ at the sign-off corners and at the crossings of the
# specification's ranges, judged block by block into doc/crossings.rst

namespace eval crossings {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # process, supply, temperature and passives outside the three sign-off corners
    variable crossing_cases {
        ss_cold         {process ss vdd 0.665 temp -40 rfac 1.2 cfac 1.2 about "slow and cold"}
        ff_hot          {process ff vdd 0.665 temp 125 rfac 0.8 cfac 0.8 about "fast and hot at low supply"}
        ss_hot_rc_low   {process ss vdd 0.665 temp 125 rfac 0.8 cfac 0.8 about "slow devices against light passives"}
        ff_cold_rc_high {process ff vdd 0.735 temp -40 rfac 1.2 cfac 1.2 about "fast devices against heavy passives"}
    }

    # deck, block and the figures each deck prints, every one of them required
    variable decks {
        inbuf {
            block "Input buffer"
            figures {
                delay_rise_master_ps_6 delay_rise_slave_ps_6 delay_rise_data_ps_6
                delay_fall_master_ps_6 delay_fall_slave_ps_6 delay_fall_data_ps_6
                branch_spread_rise_ps_6 branch_spread_fall_ps_6
                segment_first_ps_6 segment_slave_ps_6 line_ps_6 slave_against_mean_segment_ps_6
            }
        }
        segment {
            block "Segment"
            figures {
                tmin tmin_again unit step step_1 step_2 step_3 step_4 step_5 step_6 step_7
                fine_step fine16_err half_ratio mux_offset_fine tmin_15u tmax skew_zero skew_top
                headroom u_codes
            }
        }
        segment_edges {
            block "Segment edges"
            figures {rise_zero fall_zero skew_zero rise_mid fall_mid skew_mid rise_top fall_top skew_top}
        }
        detector {
            block "Detector"
            figures {
                pd_late_m20 pd_late_m5 pd_late_m2 pd_late_p2 pd_late_p5 pd_late_p20
                offset_ps t_resolve_near_below t_resolve_near_above
                flip_rising_ps flip_falling_ps hysteresis_ps
                sweep_runs sweep_collapsed failed_runs
            }
        }
        divider {
            block "Divider"
            figures {
                f_div_mhz_at3200 ratio_at3200 duty_pct_at3200 mark_after_div_cycles_at3200 mark_width_cycles_at3200
                f_div_mhz_at1600 ratio_at1600 duty_pct_at1600 mark_after_div_cycles_at1600 mark_width_cycles_at1600
                f_div_mhz_at3200_start_high ratio_at3200_start_high duty_pct_at3200_start_high
                mark_after_div_cycles_at3200_start_high mark_width_cycles_at3200_start_high
            }
        }
        codelatch {
            block "Code latch"
            figures {
                slave_delay_ps en_open_after_out_ps en_close_after_in_ps window_ps enb_minus_en_ps
                hold_outside_window load_in_window follow_in_window d_to_q_ps close_slack_ps
            }
        }
    }
}

# corners of the locked limits: name, process, vdd, temp and params with rfac and cfac
proc crossings::read_corners {path} {
    if {![file exists $path]} {
        error "crossings: no limits file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set corners {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend corners $current
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current [dict create]
            continue
        }
        if {!$inside || $line eq "" || [string match #* $line]} {
            continue
        }
        if {[regexp {^(name|process)\s*=\s*"([^"]+)"$} $line -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^(vdd|temp)\s*=\s*(\S+)$} $line -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^params\s*=\s*\{(.*)\}$} $line -> body]} {
            foreach item [split $body ,] {
                if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $item -> key value]} {
                    error "crossings: $path: unread corner parameter \"$item\""
                }
                dict set current $key $value
            }
        }
    }
    if {$inside} {
        lappend corners $current
    }
    set result {}
    foreach corner $corners {
        foreach key {name process vdd temp rfac cfac} {
            if {![dict exists $corner $key]} {
                error "crossings: $path: a corner has no $key"
            }
        }
        foreach key {vdd temp rfac cfac} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "crossings: $path: corner [dict get $corner name] has $key \"[dict get $corner $key]\""
            }
        }
        set name [dict get $corner name]
        dict unset corner name
        dict set corner about "sign-off corner"
        lappend result $name $corner
    }
    if {[llength $result] == 0} {
        error "crossings: $path holds no corner"
    }
    return $result
}

proc crossings::model_file {process} {
    if {![dict exists {tt TT ss SS ff FF} $process]} {
        error "crossings: no model file for process \"$process\""
    }
    return 7nm_[dict get {tt TT ss SS ff FF} $process].pm
}

# The loop takes 1 ps at ff_cold, where the sampler collapses a step of 1.5 ps, so
# the detector's sweep takes 1 ps with ff devices at either temperature.
proc crossings::sweep_step {process} {
    return [expr {$process eq "ff" ? "1p" : "1.5p"}]
}

# copy of a hand deck at one case: model file, .temp, vdd, rfac and cfac, the
# detector's sweep step, and every relative include made absolute
proc crossings::rewrite {text case pdk deckdir} {
    set model [file join $pdk asap7 models ngspice [crossings::model_file [dict get $case process]]]
    set counts [dict create model 0 temp 0 params 0 sweep 0]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+\$PDK_ROOT/asap7/models/ngspice/7nm_(TT|SS|FF)\.pm\s*$} $line]} {
            set line ".include \"$model\""
            dict incr counts model
        } elseif {[regexp {^\.include\s+"?(\.\.?/[^"\s]+)"?\s*$} $line -> path]} {
            set line ".include \"[file normalize [file join $deckdir $path]]\""
        } elseif {[regexp {^\.temp\s+\S+\s*$} $line]} {
            set line ".temp [dict get $case temp]"
            dict incr counts temp
        } elseif {[regexp {^\.param\s.*\mvdd=} $line]} {
            foreach key {vdd rfac cfac} {
                if {[regsub "\\m$key=\[^ \t\]+" $line "$key=[dict get $case $key]" line] != 1} {
                    error "crossings: the .param line with vdd sets $key [expr {[regexp "\\m$key=" $line] ? "more than once" : "nowhere"}]"
                }
            }
            dict incr counts params
        } elseif {[regexp {^set sweep_step = \S+\s*$} $line]} {
            set line "set sweep_step = [crossings::sweep_step [dict get $case process]]"
            dict incr counts sweep
        }
        lappend lines $line
    }
    foreach {key what} {model "kit model include" temp ".temp line" params ".param line with vdd, rfac and cfac"} {
        if {[dict get $counts $key] != 1} {
            error "crossings: the deck has [dict get $counts $key] of its $what, not one"
        }
    }
    if {[dict get $counts sweep] > 1} {
        error "crossings: the deck sets its sweep step more than once"
    }
    return [list [join $lines \n] [dict get $counts sweep]]
}

# figures of a finished run's log; any ngspice error, abort, failed measurement,
# missing, repeated or garbled figure fails the run
proc crossings::read_log {path names} {
    if {![file exists $path]} {
        error "no log $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach {pattern what} {
        {Timestep too small[^\n]*}              "time step too small"
        {(?m)^\s*(Error|ERROR|Fatal)\M[^\n]*}   "ngspice error"
        {(?m)^[^\n]*\mfailed!}                  "failed measurement"
        {simulation\(s\) aborted}               "aborted"
        {doAnalyses:[^\n]*aborted}              "aborted"
        {(?i)no such vector[^\n]*}              "missing vector"
        {(?i)run simulation interrupted}        "interrupted"
    } {
        if {[regexp -- $pattern $text line]} {
            error "$what: [string trim $line]"
        }
    }
    if {![regexp {No. of Data Rows : [1-9]} $text]} {
        error "no analysis ran"
    }
    set figures [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^[string map {. \\.} $name] = (.*)\$" $text]
        if {[llength $found] == 0} {
            error "no figure $name"
        }
        if {[llength $found] > 2} {
            error "figure $name printed [expr {[llength $found] / 2}] times"
        }
        set value [string trim [lindex $found 1]]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] || abs($value) > 1e30} {
            error "figure $name is no number: \"$value\""
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

# CPU seconds, user and system, from /usr/bin/time -f "%U %S"
proc crossings::read_cpu {path} {
    if {![file exists $path]} {
        error "no CPU time $path"
    }
    set handle [open $path]
    set text [string trim [read $handle]]
    close $handle
    set last [lindex [split $text \n] end]
    if {![regexp {^([0-9.]+) ([0-9.]+)$} $last -> user system]} {
        error "CPU time unread in $path: \"$last\""
    }
    return [expr {$user + $system}]
}

# a deck's own account of runs that collapsed or made no plot
proc crossings::deck_failure {deck figures} {
    if {$deck eq "detector"} {
        if {[dict get $figures failed_runs] != 0} {
            return "[format %.0f [dict get $figures failed_runs]] runs made no plot"
        }
        if {[dict get $figures sweep_collapsed] != 0} {
            return "[format %.0f [dict get $figures sweep_collapsed]] of [format %.0f [dict get $figures sweep_runs]] sweep runs stopped early"
        }
        if {[dict get $figures sweep_runs] != 41} {
            return "the sweep made [format %.0f [dict get $figures sweep_runs]] runs, not 41"
        }
    }
    return ""
}

proc crossings::worst_abs {values} {
    if {[llength $values] == 0} {
        error "crossings: no values to take the worst of"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# Rows of a block at one case: label, value, condition, verdict (pass, miss or
# report). Each condition's source is given in the report's text.
proc crossings::judge {deck f} {
    set rows {}
    switch -- $deck {
        inbuf {
            set rise_master [dict get $f delay_rise_master_ps_6]
            set rise_slave [dict get $f delay_rise_slave_ps_6]
            set fall_master [dict get $f delay_fall_master_ps_6]
            set fall_slave [dict get $f delay_fall_slave_ps_6]
            set skew [crossings::worst_abs [list [expr {$fall_master - $rise_master}] [expr {$fall_slave - $rise_slave}] \
                                                 [expr {[dict get $f delay_fall_data_ps_6] - [dict get $f delay_rise_data_ps_6]}]]]
            lappend rows [list "ck_in to ck_slave, rising (ps)" $rise_slave "" report]
            lappend rows [list "Branch spread, rising (ps)" [dict get $f branch_spread_rise_ps_6] "≤ 0.2" \
                              [expr {[dict get $f branch_spread_rise_ps_6] <= 0.2 ? "pass" : "miss"}]]
            lappend rows [list "Branch spread, falling (ps)" [dict get $f branch_spread_fall_ps_6] "" report]
            lappend rows [list "Falling less rising delay, worst branch (ps)" $skew "within ±4" [expr {abs($skew) <= 4 ? "pass" : "miss"}]]
            lappend rows [list "Duty cycle at ck_slave (%)" [expr {100 * (156.25 + $fall_slave - $rise_slave) / 312.5}] "" report]
            lappend rows [list "Slave against mean master segment (ps)" [dict get $f slave_against_mean_segment_ps_6] "within ±1.0" \
                              [expr {abs([dict get $f slave_against_mean_segment_ps_6]) <= 1.0 ? "pass" : "miss"}]]
            lappend rows [list "Line at C 2 (ps)" [dict get $f line_ps_6] "" report]
        }
        segment {
            set step_first [expr {[dict get $f step_1] - ([dict get $f step_2] + [dict get $f step_3] + [dict get $f step_4] \
                                                         + [dict get $f step_5] + [dict get $f step_6] + [dict get $f step_7]) / 6.0}]
            set skew [crossings::worst_abs [list [dict get $f skew_zero] [dict get $f skew_top]]]
            lappend rows [list "Tmin (ps)" [dict get $f tmin] "≤ 70" [expr {[dict get $f tmin] <= 70 ? "pass" : "miss"}]]
            lappend rows [list "Tmax (ps)" [dict get $f tmax] "≥ 172" [expr {[dict get $f tmax] >= 172 ? "pass" : "miss"}]]
            lappend rows [list "78.1 ps less Tmin and one unit (ps)" [dict get $f headroom] "≥ 4" [expr {[dict get $f headroom] >= 4 ? "pass" : "miss"}]]
            lappend rows [list "Tmin + 15 units (ps)" [dict get $f tmin_15u] "≥ 157" [expr {[dict get $f tmin_15u] >= 157 ? "pass" : "miss"}]]
            lappend rows [list "Falling less rising edge, code 0 and top code, worst (ps)" $skew "within ±4" [expr {abs($skew) <= 4 ? "pass" : "miss"}]]
            lappend rows [list "Mux offset m (fine steps)" [dict get $f mux_offset_fine] "within ±1/3" \
                              [expr {abs([dict get $f mux_offset_fine]) <= 1.0 / 3 ? "pass" : "miss"}]]
            lappend rows [list "U, 32 × unit / step (codes)" [dict get $f u_codes] "≤ 63" [expr {[dict get $f u_codes] <= 63 ? "pass" : "miss"}]]
            lappend rows [list "Unit (ps)" [dict get $f unit] "" report]
            lappend rows [list "Step (ps)" [dict get $f step] "" report]
            lappend rows [list "Step 1 less mean of steps 2 to 7 (ps)" $step_first "" report]
            lappend rows [list "Sixteen loads less a step (fine steps)" [dict get $f fine16_err] "" report]
            lappend rows [list "Half load (loads)" [dict get $f half_ratio] "" report]
            lappend rows [list "Tmin again at the end less Tmin (ps)" [expr {[dict get $f tmin_again] - [dict get $f tmin]}] "within ±0.1" \
                              [expr {abs([dict get $f tmin_again] - [dict get $f tmin]) <= 0.1 ? "pass" : "miss"}]]
        }
        segment_edges {
            foreach code {zero mid top} label {"code 0" "C 5 tap 3, eight loads" "top code"} {
                lappend rows [list "Rising delay, $label (ps)" [dict get $f rise_$code] "" report]
            }
            foreach code {zero mid top} label {"code 0" "C 5 tap 3, eight loads" "top code"} {
                set skew [dict get $f skew_$code]
                lappend rows [list "Falling less rising, $label (ps)" $skew "within ±4" [expr {abs($skew) <= 4 ? "pass" : "miss"}]]
            }
        }
        detector {
            set offset [dict get $f offset_ps]
            set wrong {}
            foreach tag {m20 m5 m2 p2 p5 p20} shift {-20 -5 -2 2 5 20} {
                # within the bisection's last interval either decision is right
                if {abs($shift - $offset) > 0.05 && [dict get $f pd_late_$tag] != ($shift > $offset)} {
                    lappend wrong [format %+d $shift]
                }
            }
            set flip [crossings::worst_abs [list [dict get $f flip_rising_ps] [dict get $f flip_falling_ps]]]
            set resolve [expr {max([dict get $f t_resolve_near_below], [dict get $f t_resolve_near_above])}]
            lappend rows [list "Decisions at ±2, ±5, ±20 ps against the offset (wrong)" [llength $wrong] "0" \
                              [expr {[llength $wrong] == 0 ? "pass" : "miss"}] $wrong]
            lappend rows [list "Offset by bisection (ps)" $offset "within ±6" [expr {abs($offset) <= 6 ? "pass" : "miss"}]]
            lappend rows [list "Flip on slow ramps, worst (ps)" $flip "within ±6" [expr {abs($flip) <= 6 ? "pass" : "miss"}]]
            lappend rows [list "Hysteresis (ps)" [dict get $f hysteresis_ps] "" report]
            lappend rows [list "Resolving time within 0.04 ps of the threshold, worst (ps)" $resolve "≤ 156.25" \
                              [expr {$resolve <= 156.25 ? "pass" : "miss"}]]
        }
        divider {
            foreach tag {at3200 at1600 at3200_start_high} label {"3.2 GHz" "1.6 GHz" "3.2 GHz, clock parked high"} {
                set ratio [dict get $f ratio_$tag]
                set after [dict get $f mark_after_div_cycles_$tag]
                set width [dict get $f mark_width_cycles_$tag]
                lappend rows [list "Division ratio, $label" $ratio "4" [expr {abs($ratio - 4) <= 0.001 ? "pass" : "miss"}]]
                lappend rows [list "Mark from ck_div edge, $label (input cycles)" $after "≥ 2, ending by 4" \
                                  [expr {$after >= 2 && $after + $width <= 4 ? "pass" : "miss"}]]
                lappend rows [list "Mark width, $label (input cycles)" $width "0.75 to 1.25" \
                                  [expr {$width >= 0.75 && $width <= 1.25 ? "pass" : "miss"}]]
                lappend rows [list "ck_div duty cycle, $label (%)" [dict get $f duty_pct_$tag] "" report]
            }
        }
        codelatch {
            foreach name {hold_outside_window load_in_window follow_in_window} label {"Holds outside the window" "Takes the code in the window" "Follows d in the window"} {
                lappend rows [list "$label (1 if so)" [dict get $f $name] "1" [expr {[dict get $f $name] == 1 ? "pass" : "miss"}]]
            }
            lappend rows [list "d to q in the window (ps)" [dict get $f d_to_q_ps] "" report]
            lappend rows [list "q settled before the window closes (ps)" [dict get $f close_slack_ps] "> 0" \
                              [expr {[dict get $f close_slack_ps] > 0 ? "pass" : "miss"}]]
            lappend rows [list "Window (ps)" [dict get $f window_ps] "> 0" [expr {[dict get $f window_ps] > 0 ? "pass" : "miss"}]]
            lappend rows [list "Slave stand-in delay (ps)" [dict get $f slave_delay_ps] "" report]
        }
        default {
            error "crossings: no conditions for deck $deck"
        }
    }
    return $rows
}

# static error by the items of its budget: detector offset over four, slave against
# the mean master segment, the rising branch spread and 0.25 ps of dither
proc crossings::static_estimate {detector inbuf} {
    return [expr {abs([dict get $detector offset_ps]) / 4 + abs([dict get $inbuf slave_against_mean_segment_ps_6]) \
                  + [dict get $inbuf branch_spread_rise_ps_6] + 0.25}]
}

# run folders: case/deck with the copy, its .spiceinit, log and CPU time
proc crossings::prepare {out case_name case deck pdk} {
    variable root
    set folder [file join $out $case_name $deck]
    file delete -force $folder
    file mkdir $folder
    set source [file join $root benches $deck.sp]
    if {![file exists $source]} {
        error "crossings: no deck $source"
    }
    set handle [open $source]
    set text [read $handle]
    close $handle
    lassign [crossings::rewrite $text $case $pdk [file dirname $source]] copy sweeps
    if {$deck eq "detector" && $sweeps != 1} {
        error "crossings: benches/detector.sp sets no sweep step"
    }
    set handle [open [file join $folder $deck.sp] w]
    puts -nonewline $handle $copy
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "set ng_nomodcheck"
    puts $handle "osdi [file join $pdk asap7 models osdi bsimcmg.osdi]"
    close $handle
    return $folder
}

# At tt a copy may differ from its deck only in the paths of its includes and
# in how its numbers are written.
proc crossings::same_at_tt {original copy} {
    set original [split $original \n]
    set copy [split $copy \n]
    if {[llength $original] != [llength $copy]} {
        return 0
    }
    foreach a $original b $copy {
        if {$a eq $b} {
            continue
        }
        if {[string match .include* $a] && [string match .include* $b]} {
            if {[file tail [string trim [lindex $a 1] \"]] ne [file tail [string trim [lindex $b 1] \"]]} {
                return 0
            }
            continue
        }
        if {[llength $a] != [llength $b] || [lindex $a 0] ne [lindex $b 0]} {
            return 0
        }
        foreach x [lrange $a 1 end] y [lrange $b 1 end] {
            if {[regexp {^(\w+)=(.*)$} $x -> xkey x]} {
                if {![regexp {^(\w+)=(.*)$} $y -> ykey y] || $xkey ne $ykey} {
                    return 0
                }
            }
            if {$x ne $y && !([string is double -strict $x] && [string is double -strict $y] && $x == $y)} {
                return 0
            }
        }
    }
    return 1
}

proc crossings::run_all {runs jobs} {
    variable running 0
    variable exits [dict create]
    set queue $runs
    set here [pwd]
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $jobs && [llength $queue] > 0} {
            set queue [lassign $queue key folder deck]
            cd $folder
            set pipe [open |[list /usr/bin/time -f "%U %S" -o cpu.txt ngspice -b $deck.sp -o $deck.log 2>@1] r]
            cd $here
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list crossings::reap $pipe $key]
            incr running
            puts "crossings: $key started"
        }
        vwait [namespace current]::running
    }
    return $exits
}

proc crossings::reap {pipe key} {
    variable running
    variable exits
    if {[catch {read $pipe}] || ![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    dict set exits $key [expr {$status ? [string trim $message] : ""}]
    puts "crossings: $key finished"
    incr running -1
}

proc crossings::cell {value} {
    if {$value == floor($value) && abs($value) < 1e6} {
        return [format %.0f $value]
    }
    return [format [expr {abs($value) < 10 ? "%.3f" : "%.2f"}] $value]
}

proc crossings::case_label {name case} {
    return "$name ([dict get $case process], [dict get $case vdd] V, [dict get $case temp] °C, rfac = cfac = [dict get $case rfac])"
}

# the report: cases, conditions, one table a block, every miss and failure, CPU
proc crossings::report {path revision cases results out} {
    variable decks
    set names [dict keys $cases]
    set corner_names {}
    foreach name $names {
        if {[dict get $cases $name about] eq "sign-off corner"} {
            lappend corner_names $name
        }
    }
    set text {}
    lappend text ".. generated by make crossings at revision $revision; do not edit" ""
    lappend text "Crossings" "=========" ""
    lappend text "The sign-off corners pair slow devices with low supply, high temperature and heavy passives, and fast devices with the opposite. The specification's ranges also allow the crossings below, at which the shortest bench of every block is run once, outside CI, beside the three sign-off corners. Each bench is the hand deck in benches/, copied by ``flow/crossings.tcl`` with the case's model file, ``.temp``, ``vdd``, ``rfac`` and ``cfac`` and nothing else changed, and run by ngspice in its own folder with one thread. Every figure is from the schematic, with the decks' own wire loads scaled by ``cfac``." ""
    lappend text "A run that ends with an ngspice error, an abort, a failed measurement or a missing or garbled figure is a failure and gives no figure. The runs are in ``$out``." ""

    lappend text "Cases" "-----" ""
    lappend text ".. list-table::" "   :header-rows: 1" "" "   * - Case" "     - Devices" "     - Supply" "     - Temperature" "     - rfac, cfac" "     - Kind"
    foreach name $names {
        set case [dict get $cases $name]
        lappend text "   * - $name" "     - [dict get $case process]" "     - [dict get $case vdd] V" "     - [dict get $case temp] °C" \
            "     - [dict get $case rfac], [dict get $case cfac]" "     - [dict get $case about]"
    }
    lappend text ""
    lappend text "The detector's last sweep takes the transistor loop's maximum step, 1 ps with ff devices and 1.5 ps otherwise. The output buffer has no deck of its own and is not run here. It is covered at the sign-off corners by benches ``supply`` and ``glitch``." ""

    lappend text "Conditions" "----------" ""
    lappend text "Each block is held to what it must do in the loop. A row without a condition is reported only." ""
    lappend text ".. list-table::" "   :header-rows: 1" "   :widths: 14 40 46" "" "   * - Block" "     - Condition" "     - Source"
    foreach {block condition source} {
        "Input buffer" "rising branch spread ≤ 0.2 ps" "the architecture, Budgets, static error (branch drivers matched to 0.2 ps)"
        "Input buffer" "falling less rising delay of every branch within ±4 ps" "the architecture, Blocks, which asks it of a segment so that the line's low pulse at 3.2 GHz is not narrowed (row ``segment_edge_skew``). The buffer's skew reaches the line as a segment's does."
        "Input buffer" "slave segment against the mean master segment within ±1.0 ps" "the architecture, Budgets, static error (slave against master mean, 1.0 ps)"
        "Segment" "Tmin ≤ 70 ps, Tmax ≥ 172 ps" "the specification, binding rows (each segment covers 70 to 172 ps at every corner)"
        "Segment" "78.1 ps less Tmin and one unit ≥ 4 ps" "row ``segment_headroom``"
        "Segment" "Tmin + 15 units ≥ 157 ps" "the architecture, Delay plan (1.6 GHz edge found by the ramp)"
        "Segment" "falling less rising edge within ±4 ps" "row ``segment_edge_skew``"
        "Segment" "mux offset within a third of a fine step" "the architecture, Blocks"
        "Segment" "U ≤ 63 codes" "the architecture, Control. The search at C1 − 2 spans 128 codes and must find x1 + U with x1 up to one unit."
        "Segment" "Tmin at the end within 0.1 ps of Tmin at the start" "the deck's own repeat of code 0"
        "Segment edges" "falling less rising edge within ±4 ps at code 0, C 5 tap 3 and the top code" "row ``segment_edge_skew``"
        "Detector" "every decision at ±2, ±5 and ±20 ps on the side of the offset" "the specification, blocks (a bang-bang phase detector)"
        "Detector" "offset and the flips on slow ramps within ±6 ps" "the architecture, Budgets, static error (detector offset over four, 1.5 ps)"
        "Detector" "resolving time ≤ 156.25 ps" "the architecture, Blocks. The retiming flop takes the decision on the falling edge of ``ck_line``, half a period at 3.2 GHz after the sampling edge."
        "Divider" "ratio 4 at 3.2 and 1.6 GHz and from a parked-high clock" "the specification, blocks (TSPC divide-by-4)"
        "Divider" "the mark one input cycle wide (0.75 to 1.25), at least two cycles after the ``ck_div`` edge and ending before the next" "the architecture, Control. The code leaves its flops in a fixed input cycle after the ``ck_div`` edge, and the latch opens only in a later cycle that the divider marks."
        "Code latch" "holds outside the window, takes the code in it and follows d, with q settled before the window closes" "the architecture, Blocks (slave code latch)"
    } {
        lappend text "   * - $block" "     - $condition" "     - [string toupper [string index $source 0]][string range $source 1 end]"
    }
    lappend text ""
    lappend text "The segment deck leaves its input low for about 700 ps before each measured edge. The fine loads' weight depends on that time (architecture, Linearity), so its loads, half load and first step stand for no operating pulse and are reported against the corners only. The tables of bench ``line`` judge them at the 156.25 and 312.5 ps pulses." ""

    # block tables
    set statements {}
    dict for {deck entry} $decks {
        set block [dict get $entry block]
        lappend text $block [string repeat - [string length $block]] ""
        set labels {}
        set conditions [dict create]
        set cells [dict create]
        foreach name $names {
            set result [dict get $results $name $deck]
            if {[dict get $result failure] ne ""} {
                lappend statements [list $name $block "The run failed ([dict get $result failure])" {}]
                continue
            }
            foreach row [crossings::judge $deck [dict get $result figures]] {
                lassign $row label value condition verdict detail
                if {$label ni $labels} {
                    lappend labels $label
                }
                dict set conditions $label $condition
                set shown [crossings::cell $value]
                if {$verdict eq "miss"} {
                    set shown "**$shown**"
                    set note [expr {$detail eq "" ? "" : " ([join $detail ", "] ps)"}]
                    lappend statements [list $name $block "$label: [crossings::cell $value]$note (condition: $condition)" $label]
                }
                dict set cells $label $name $shown
            }
        }
        if {[llength $labels] == 0} {
            lappend text "Every run of this deck failed." ""
            continue
        }
        lappend text ".. list-table::" "   :header-rows: 1" "" "   * - Figure"
        foreach name $names {
            lappend text "     - $name"
        }
        lappend text "     - Condition"
        foreach label $labels {
            lappend text "   * - $label"
            foreach name $names {
                if {[dict exists $cells $label $name]} {
                    lappend text "     - [dict get $cells $label $name]"
                } else {
                    lappend text "     - failed"
                }
            }
            lappend text "     - [dict get $conditions $label]"
        }
        lappend text ""
    }

    # static error by budget items
    if {[dict exists $decks detector] && [dict exists $decks inbuf]} {
        lappend text "Static error by its budget" "--------------------------" ""
        lappend text "The static error at 3.2 GHz (row ``static_error``, within ±4 ps) is measured on transistors at the sign-off corners only. Its budget items from the runs above, the detector offset over four, the slave against the mean master segment and the rising branch spread, with 0.25 ps of dither, add up as follows at each case, each item taken at its worst sign." ""
        lappend text ".. list-table::" "   :header-rows: 1" "" "   * - Case" "     - Offset / 4 (ps)" "     - Slave against master (ps)" "     - Branch spread (ps)" "     - Sum with dither (ps)"
        foreach name $names {
            set detector [dict get $results $name detector]
            set inbuf [dict get $results $name inbuf]
            if {[dict get $detector failure] ne "" || [dict get $inbuf failure] ne ""} {
                lappend text "   * - $name" "     - failed" "     - failed" "     - failed" "     - failed"
                continue
            }
            set df [dict get $detector figures]
            set bf [dict get $inbuf figures]
            set sum [crossings::static_estimate $df $bf]
            lappend text "   * - $name" "     - [crossings::cell [expr {abs([dict get $df offset_ps]) / 4}]]" \
                "     - [crossings::cell [expr {abs([dict get $bf slave_against_mean_segment_ps_6])}]]" \
                "     - [crossings::cell [dict get $bf branch_spread_rise_ps_6]]" \
                "     - [expr {$sum <= 4 ? [crossings::cell $sum] : "**[crossings::cell $sum]**"}]"
            if {$sum > 4} {
                lappend statements [list $name "Static error by its budget" "sum of the budget items (ps): [crossings::cell $sum] (condition: within ±4)" sum]
            }
        }
        lappend text ""
    }

    # every miss and failure, with the corners that share it
    lappend text "Misses and failures" "-------------------" ""
    set any 0
    foreach name $names {
        set lines {}
        foreach statement $statements {
            lassign $statement case block sentence label
            if {$case ne $name} {
                continue
            }
            set also {}
            foreach corner $corner_names {
                if {$corner eq $name} {
                    continue
                }
                foreach other $statements {
                    if {[lindex $other 0] eq $corner && [lindex $other 1] eq $block && [lindex $other 3] eq $label} {
                        lappend also $corner
                    }
                }
            }
            set tail [expr {[llength $also] ? " Also at [join $also " and "]." : ""}]
            lappend lines "- $block. $sentence.$tail"
        }
        if {[llength $lines]} {
            set any 1
            lappend text "[crossings::case_label $name [dict get $cases $name]]:" "" {*}$lines ""
        }
    }
    if {!$any} {
        lappend text "Every block met every condition at every case." ""
    }

    # CPU
    lappend text "CPU time" "--------" ""
    lappend text "CPU seconds of each ngspice run (user and system, ``/usr/bin/time``), at most two runs at once." ""
    lappend text ".. list-table::" "   :header-rows: 1" "" "   * - Deck"
    foreach name $names {
        lappend text "     - $name"
    }
    set total 0.0
    dict for {deck entry} $decks {
        lappend text "   * - ``benches/$deck.sp``"
        foreach name $names {
            set cpu [dict get $results $name $deck cpu]
            if {$cpu eq ""} {
                lappend text "     - "
            } else {
                lappend text "     - [format %.0f $cpu]"
                set total [expr {$total + $cpu}]
            }
        }
    }
    lappend text "" "The runs took [format %.0f $total] CPU seconds in all."

    set handle [open $path w]
    foreach line $text {
        puts $handle [string trimright $line]
    }
    close $handle
}

proc crossings::main {argv} {
    variable root
    variable decks
    variable crossing_cases
    global env

    set out [file join $root build crossings]
    set doc [file join $root doc crossings.rst]
    set jobs 2
    set only_cases {}
    set only_decks {}
    foreach {option value} $argv {
        switch -- $option {
            --out {set out [file normalize $value]}
            --doc {set doc [file normalize $value]}
            --jobs {set jobs $value}
            --cases {set only_cases $value}
            --decks {set only_decks $value}
            default {error "crossings: unknown option $option (--out DIR, --doc FILE, --jobs 1|2, --cases LIST, --decks LIST)"}
        }
    }
    if {$jobs ni {1 2}} {
        error "crossings: --jobs must be 1 or 2"
    }
    if {![info exists env(PDK_ROOT)] || ![file isdirectory [file join $env(PDK_ROOT) asap7 models ngspice]]} {
        error "crossings: \$PDK_ROOT names no ASAP7 kit"
    }
    set pdk $env(PDK_ROOT)
    foreach tool {ngspice /usr/bin/time} {
        if {[auto_execok $tool] eq ""} {
            error "crossings: no $tool"
        }
    }
    if {[llength [glob -nocomplain [file join $root build netlist *.spice]]] == 0} {
        error "crossings: no netlists in build/netlist (make netlist)"
    }

    set cases [dict merge [crossings::read_corners [file join $root signoff kiel_strobe.limits.toml]] $crossing_cases]
    if {[llength $only_cases]} {
        set cases [dict filter $cases script {name case} {expr {$name in $only_cases}}]
    }
    if {[llength $only_decks]} {
        set decks [dict filter $decks script {name entry} {expr {$name in $only_decks}}]
    }
    if {[dict size $cases] == 0 || [dict size $decks] == 0} {
        error "crossings: nothing to run"
    }

    # the longest deck first, so that the two slots finish together
    set runs {}
    foreach deck [lsort -command {apply {{a b} {expr {($b eq "detector") - ($a eq "detector")}}}} [dict keys $decks]] {
        dict for {name case} $cases {
            set folder [crossings::prepare $out $name $case $deck $pdk]
            if {$name eq "tt"} {
                set handle [open [file join $root benches $deck.sp]]
                set original [read $handle]
                close $handle
                set handle [open [file join $folder $deck.sp]]
                set copy [read $handle]
                close $handle
                if {![crossings::same_at_tt $original $copy]} {
                    error "crossings: at tt the copy of $deck.sp differs from the deck in more than its includes"
                }
            }
            lappend runs "$name/$deck" $folder $deck
        }
    }
    set exits [crossings::run_all $runs $jobs]

    set results [dict create]
    set failed 0
    set rows {}
    foreach {key folder deck} $runs {
        lassign [split $key /] name
        set figures {}
        set failure ""
        set cpu ""
        catch {set cpu [crossings::read_cpu [file join $folder cpu.txt]]}
        # the log names the cause where ngspice exits 1 after an abort, so it is read first
        if {[catch {crossings::read_log [file join $folder $deck.log] [dict get $decks $deck figures]} figures]} {
            set failure $figures
            set figures {}
        } elseif {[dict get $exits $key] ne ""} {
            set failure "ngspice exited with an error ([lindex [split [dict get $exits $key] \n] end])"
            set figures {}
        } else {
            set failure [crossings::deck_failure $deck $figures]
        }
        if {$failure ne ""} {
            incr failed
            puts "crossings: $key failed: $failure"
        }
        dict set results $name $deck [dict create figures $figures failure $failure cpu $cpu]
        dict for {figure value} $figures {
            lappend rows "$name,$deck,$figure,$value"
        }
    }
    set handle [open [file join $out figures.csv] w]
    puts $handle "case,deck,figure,value"
    puts $handle [join $rows \n]
    close $handle

    set revision [exec git -C $root rev-parse --short HEAD]
    if {[catch {exec git -C $root diff --quiet HEAD -- analog benches flow signoff}]} {
        append revision " with local changes"
    }
    crossings::report $doc $revision $cases $results $out
    puts "crossings: wrote $doc"
    if {$failed} {
        puts "crossings: $failed runs failed"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
