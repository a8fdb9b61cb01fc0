package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches lib mismatch.tcl]

# draws

test draw-sigma "each device gets its sigma over the root of its fins" -body {
    lassign [mismatch::draw "N1 y a vdd vdd pmos_rvt l=20n nfin=4\nN2 y a vss vss nmos_slvt l=20n nfin=16" 20e-3] text count
    list $count [regexp -all -inline {agauss\([^)]*\)} $text]
} -result {2 {agauss(0,0.01,1) agauss(0,0.005,1)}}

test draw-other-lines "subcircuit, capacitor and comment lines pass unchanged" -body {
    set text ".subckt inv a y vdd vss\n* nmos_rvt in a comment\nN1 y a vss vss nmos_lvt l=20n nfin=1\nC1 y vss {0.15f*cfac*wire}\n.ends"
    lassign [mismatch::draw $text 20e-3] drawn count
    list $count [lindex [split $drawn \n] 0] [lindex [split $drawn \n] 1] [lindex [split $drawn \n] 3]
} -result {1 {.subckt inv a y vdd vss} {* nmos_rvt in a comment} {C1 y vss {0.15f*cfac*wire}}}

test draw-continuation "a device continued on a second line is drawn with its nfin" -body {
    lassign [mismatch::draw "N1 y a vdd vdd pmos_rvt l=20n\n+ nfin=9" 30e-3] text count
    list $count $text
} -result {1 {N1 y a vdd vdd pmos_rvt l=20n  nfin=9 delvtrand={agauss(0,0.01,1)}}}

test draw-no-nfin "a device without nfin fails" -body {
    mismatch::draw "N1 y a vdd vdd pmos_rvt l=20n" 20e-3
} -returnCodes error -match glob -result "*no whole nfin*"

test draw-other-model "a device line of no ASAP7 device fails" -body {
    mismatch::draw "N1 y a vdd vdd pfet_01v8 l=150n nfin=2" 20e-3
} -returnCodes error -match glob -result "*names no ASAP7 device*"

test draw-twice "a netlist drawn already fails" -body {
    lassign [mismatch::draw "N1 y a vdd vdd pmos_rvt l=20n nfin=4" 20e-3] text
    mismatch::draw $text 20e-3
} -returnCodes error -match glob -result "*already carries*"

test draw-empty "a netlist without devices fails" -body {
    mismatch::draw ".subckt x a\n.ends" 20e-3
} -returnCodes error -match glob -result "*no device*"

test draw-bad-sigma "a sigma that is no positive number fails" -body {
    mismatch::draw "N1 y a vdd vdd pmos_rvt l=20n nfin=4" 20mV
} -returnCodes error -match glob -result "*positive number*"

# The draws in ngspice: 100 instances of a cell of an nfin-4 and an nfin-16 device,
# with the seed ahead of a header that sets one of its own, as the bench writes its decks.
proc draw_run {folder seed} {
    global env
    set kit [file join $env(PDK_ROOT) asap7]
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nosdi [file join $kit models osdi bsimcmg.osdi]"
    close $handle
    set handle [open [file join $folder header.spice] w]
    puts $handle ".include [file join $kit models ngspice 7nm_TT.pm]\n.option seed=1\n.temp 25"
    close $handle
    lassign [mismatch::draw ".subckt pair a y vdd vss\nN1 y a vdd vdd pmos_rvt l=20n nfin=4\nN2 y a vss vss nmos_lvt l=20n nfin=16\n.ends" 20e-3] cells
    set lines [list "* draws" ".option seed=$seed" ".include header.spice" $cells "vdd vdd 0 0.7" "va a 0 0.35"]
    set prints {}
    for {set i 1} {$i <= 100} {incr i} {
        lappend lines "x$i a y$i vdd 0 pair"
        lappend prints "print @n.x$i.n1\[delvtrand\] @n.x$i.n2\[delvtrand\]"
    }
    lappend lines ".control" "op" {*}$prints ".endc" ".end"
    set handle [open [file join $folder draws.sp] w]
    puts $handle [join $lines \n]
    close $handle
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b draws.sp 2>@1} output]
    cd $here
    set draws {}
    foreach device {n1 n2} {
        set values {}
        foreach {- value} [regexp -all -inline "(?n)^@n\\.x\\d+\\.$device\\\[delvtrand\\\] = (\\S+)$" $output] {
            lappend values $value
        }
        if {[llength $values] != 100} {
            error "ngspice printed [llength $values] draws of $device, not 100: [string range $output end-400 end]"
        }
        dict set draws $device $values
    }
    return $draws
}

test draws-per-instance "every instance draws its own threshold at its own sigma" -setup {
    set folder [makeDirectory draws_a]
} -body {
    set draws [draw_run $folder 7]
    set result {}
    foreach device {n1 n2} aim {10e-3 5e-3} {
        set values [dict get $draws $device]
        lassign [mismatch::spread $values] mean sigma($device)
        lappend result [llength [lsort -unique $values]] [expr {abs($mean) < 0.3 * $sigma($device)}] \
            [expr {abs($sigma($device) / $aim - 1) < 0.2}]
    }
    lappend result [expr {$sigma(n1) / $sigma(n2) > 1.6 && $sigma(n1) / $sigma(n2) < 2.5}]
} -result {100 1 1 100 1 1 1}

test draws-repeat "a seed repeats its draws, another seed draws anew, and the header's seed is not taken" -setup {
    set first [makeDirectory draws_b]
    set again [makeDirectory draws_c]
    set other [makeDirectory draws_d]
    set header [makeDirectory draws_e]
} -body {
    set a [draw_run $first 11]
    set b [draw_run $again 11]
    set c [draw_run $other 12]
    set d [draw_run $header 1]
    list [expr {$a eq $b}] [expr {$a eq $c}] [expr {$a eq $d}]
} -result {1 0 0}

# delays

# edges of the four nodes for settings of {master segment, slave, branch skew}, each
# with a falling edge 20 ps into its window and a rising edge 156 ps later; the
# falling delays are 2 ps longer than the rising ones
proc setting_edges {settings} {
    set edges {}
    foreach node {ck_master ck_line ck_slave slave_out} {
        dict set edges $node rise {}
        dict set edges $node fall {}
    }
    set windows {}
    set start 0.0
    foreach setting $settings {
        lassign $setting segment slave skew
        set fall [expr {$start + 20e-12}]
        set rise [expr {$fall + 156e-12}]
        foreach direction {fall rise} at [list $fall $rise] extra {2e-12 0} {
            foreach node {ck_master ck_line ck_slave slave_out} \
                time [list $at [expr {$at + 4 * ($segment + $extra)}] [expr {$at + $skew}] [expr {$at + $skew + $slave + $extra}]] {
                dict set edges $node $direction [concat [dict get $edges $node $direction] $time]
            }
        }
        set stop [expr {$rise + 4 * $segment + 50e-12}]
        lappend windows [list $start $stop]
        set start $stop
    }
    return [list $edges $windows]
}

proc picoseconds {rows} {
    set result {}
    foreach row $rows {
        lappend result [lmap value $row {format %.2f [expr {$value * 1e12}]}]
    }
    return $result
}

test delays-known "the master as a quarter of the line, the slave from its own branch" -body {
    lassign [setting_edges {{42e-12 43e-12 1e-12} {300e-12 302.5e-12 -0.5e-12}}] edges windows
    picoseconds [mismatch::delays $edges $windows]
} -result {{42.00 44.00 43.00 45.00} {300.00 302.00 302.50 304.50}}

test delays-missing-edge "a setting whose line lost its rising edge fails and names it" -body {
    lassign [setting_edges {{42e-12 43e-12 0} {300e-12 300e-12 0}}] edges windows
    dict set edges ck_line rise [lrange [dict get $edges ck_line rise] 0 0]
    mismatch::delays $edges $windows
} -returnCodes error -match glob -result "*setting 2 has 0 rise edges at ck_line*"

test delays-extra-edge "a glitch on the slave output fails" -body {
    lassign [setting_edges {{42e-12 43e-12 0}}] edges windows
    dict set edges slave_out rise [lsort -real [concat [dict get $edges slave_out rise] 30e-12]]
    mismatch::delays $edges $windows
} -returnCodes error -match glob -result "*2 rise edges at slave_out*"

test delays-order "a rising edge ahead of the falling one fails" -body {
    lassign [setting_edges {{42e-12 43e-12 0}}] edges windows
    dict set edges ck_slave rise [list [expr {[lindex [dict get $edges ck_slave fall] 0] - 5e-12}]]
    mismatch::delays $edges $windows
} -returnCodes error -match glob -result "*rises ahead of its fall at ck_slave*"

test delays-garbled "an edge time that is no number fails" -body {
    lassign [setting_edges {{42e-12 43e-12 0}}] edges windows
    dict set edges ck_line fall {1.2e-10x}
    mismatch::delays $edges $windows
} -returnCodes error -match glob -result "*no number*"

test delays-no-node "edges without the slave output fail" -body {
    lassign [setting_edges {{42e-12 43e-12 0}}] edges windows
    mismatch::delays [dict remove $edges slave_out] $windows
} -returnCodes error -match glob -result "*no edges of slave_out*"

# spread and worst

test spread-known "mean and sample standard deviation" -body {
    lmap value [mismatch::spread {1 2 3 4}] {format %.6f $value}
} -result {2.500000 1.290994}

test spread-one "one value has no spread" -body {
    mismatch::spread {1.0}
} -returnCodes error -match glob -result "*fewer than two*"

test spread-garbled "a value that is no number fails" -body {
    mismatch::spread {1.0 2.0 n/a}
} -returnCodes error -match glob -result "*no number*"

test worst-first "the largest value when it comes first" -body {
    mismatch::worst {{top_rise 3.2} {zero_rise 1.1} {top_fall 2.9}}
} -result {top_rise 3.2}

test worst-last "the largest value when it comes last" -body {
    mismatch::worst {{zero_rise 1.1} {top_fall 2.9} {top_rise 3.2}}
} -result {top_rise 3.2}

test worst-garbled "a pair without a number fails" -body {
    mismatch::worst {{zero_rise 1.1} {top_rise}}
} -returnCodes error -match glob -result "*no name and number*"

test worst-empty "nothing to pick from fails" -body {
    mismatch::worst {}
} -returnCodes error -match glob -result "*nothing*"

# segments side by side

# edges of segments a and b for settings of {delay of a, delay of b}, each with a
# falling edge 20 ps into its window and a rising edge 156 ps later; the falling
# delays are 3 ps longer than the rising ones
proc side_edges {settings} {
    set edges {}
    foreach node {a_in a_out b_in b_out} {
        dict set edges $node rise {}
        dict set edges $node fall {}
    }
    set windows {}
    set start 0.0
    foreach setting $settings {
        lassign $setting a b
        set fall [expr {$start + 20e-12}]
        set rise [expr {$fall + 156e-12}]
        foreach direction {fall rise} at [list $fall $rise] extra {3e-12 0} {
            foreach node {a_in a_out b_in b_out} \
                time [list $at [expr {$at + $a + $extra}] [expr {$at + 1e-12}] [expr {$at + 1e-12 + $b + $extra}]] {
                dict set edges $node $direction [concat [dict get $edges $node $direction] $time]
            }
        }
        set stop [expr {$rise + max($a, $b) + 50e-12}]
        lappend windows [list $start $stop]
        set start $stop
    }
    return [list $edges $windows]
}

test segment-delays-known "rise and fall of each segment from its own input" -body {
    lassign [side_edges {{42e-12 44.5e-12} {300e-12 296e-12}}] edges windows
    lmap row [mismatch::segment_delays $edges $windows {{a_in a_out} {b_in b_out}}] {picoseconds $row}
} -result {{{42.00 45.00} {44.50 47.50}} {{300.00 303.00} {296.00 299.00}}}

test segment-delays-lost "a setting whose output lost its falling edge fails and names it" -body {
    lassign [side_edges {{42e-12 43e-12} {300e-12 300e-12}}] edges windows
    dict set edges b_out fall [lrange [dict get $edges b_out fall] 0 0]
    mismatch::segment_delays $edges $windows {{a_in a_out} {b_in b_out}}
} -returnCodes error -match glob -result "*setting 2 has 0 fall edges at b_out*"

test segment-delays-glitch "an extra pulse at an output fails" -body {
    lassign [side_edges {{42e-12 43e-12}}] edges windows
    dict set edges a_out fall [lsort -real [concat [dict get $edges a_out fall] 100e-12]]
    dict set edges a_out rise [lsort -real [concat [dict get $edges a_out rise] 110e-12]]
    mismatch::segment_delays $edges $windows {{a_in a_out} {b_in b_out}}
} -returnCodes error -match glob -result "*has 2 * edges at a_out*"

test segment-delays-swapped "an output edge ahead of its input fails" -body {
    lassign [side_edges {{42e-12 43e-12}}] edges windows
    mismatch::segment_delays $edges $windows {{a_out a_in}}
} -returnCodes error -match glob -result "*ahead of a_out*"

test segment-delays-garbled "an edge time that is no number fails" -body {
    lassign [side_edges {{42e-12 43e-12}}] edges windows
    dict set edges b_in rise {2.0e-10ps}
    mismatch::segment_delays $edges $windows {{a_in a_out} {b_in b_out}}
} -returnCodes error -match glob -result "*no number*"

test segment-delays-no-node "a segment without edges at its output fails" -body {
    lassign [side_edges {{42e-12 43e-12}}] edges windows
    mismatch::segment_delays [dict remove $edges b_out] $windows {{a_in a_out} {b_in b_out}}
} -returnCodes error -match glob -result "*no edges of b_out*"

# pooled sigma, slave against the mean of four, figure

test pooled-known "each group about its own mean, N - k degrees of freedom" -body {
    list [format %.6f [mismatch::pooled {{1 2 3} {11 12 13}}]] [format %.6f [mismatch::pooled {{1 3} {10 10 10 13}}]]
} -result {1.000000 1.479020}

test pooled-garbled "a value that is no number fails" -body {
    mismatch::pooled {{1 2 3} {4 five 6}}
} -returnCodes error -match glob -result "*no number*"

test pooled-short "a group of one value fails" -body {
    mismatch::pooled {{1 2 3} {4}}
} -returnCodes error -match glob -result "*fewer than two*"

test pooled-empty "no groups fail" -body {
    mismatch::pooled {}
} -returnCodes error -match glob -result "*no groups*"

test against-mean-four "the slave less the mean of four is the root of 1.25 times one segment" -body {
    list [format %.6f [mismatch::against_mean 2.0 4]] [format %.6f [mismatch::against_mean 2.0 1]]
} -result {2.236068 2.828427}

test against-mean-garbled "a sigma that is no number or a mean of no draws fails" -body {
    list [catch {mismatch::against_mean 1.2ps 4}] [catch {mismatch::against_mean 1.2 0}]
} -result {1 1}

test bound-absolute "the size of the mean offset and 3 sigma, either sign" -body {
    list [mismatch::bound -2.0 1.0] [mismatch::bound 2.0 1.0] [mismatch::bound 0.5 0.0]
} -result {5.0 5.0 0.5}

test bound-garbled "a mean that is no number fails" -body {
    mismatch::bound {} 1.0
} -returnCodes error -match glob -result "*no number*"

test bound-worst-first "a negative mean with the larger figure, first" -body {
    mismatch::worst [list [list top_fall [mismatch::bound -2.0 1.0]] [list top_rise [mismatch::bound 1.0 1.2]]]
} -result {top_fall 5.0}

test bound-worst-last "a negative mean with the larger figure, last" -body {
    mismatch::worst [list [list top_rise [mismatch::bound 1.0 1.2]] [list top_fall [mismatch::bound -2.0 1.0]]]
} -result {top_fall 5.0}

# record of make mismatch-seeds

proc record {log status} {
    global root
    set out [makeFile {} mismatch_seeds.csv]
    set code [catch {exec tclsh [file join $root flow mismatch_seeds.tcl] $log $status abc1234 $out} message]
    set handle [open $out]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    return [list $code $lines]
}

test record-known "every figure of a finished run, in order, and the exit code" -body {
    lassign [record [file join $root tests cases mismatch_extended.log] 1] code lines
    list $code [lindex $lines 1] [lindex $lines 2] [lindex $lines 3] [lindex $lines end]
} -result {0 {# 40 seeds, 200 draws, slave_3sigma_ps 4.825, 1913 s of CPU} setting,edge,nominal_ps,sigma_ps,3sigma_ps,bound_ps zero,rise,-0.100,0.500,1.677,1.777 top,fall,0.800,1.200,4.025,4.825}

test record-stopped "a run that stopped is recorded as failed with its error" -body {
    lassign [record [file join $root tests cases mismatch_extended_stopped.log] 1] code lines
    list $code [lindex $lines 1] [string match "# spice: seed_131: time step too small*" [lindex $lines 2]]
} -result {1 {# FAILED: no top_fall_bound_ps, slave_3sigma_ps, seeds, draws, cpu_s} 1}

test record-crash "a signoff status other than pass or a missed limit fails" -body {
    lassign [record [file join $root tests cases mismatch_extended.log] 2] code lines
    list $code [lindex $lines 1]
} -result {1 {# FAILED: signoff sim exited with status 2}}

test record-no-log "a missing log fails" -body {
    lassign [record [file join $root tests cases no_such.log] 0] code lines
    list $code [string match "# FAILED: no log *no_such.log" [lindex $lines 1]]
} -result {1 1}

cleanupTests
