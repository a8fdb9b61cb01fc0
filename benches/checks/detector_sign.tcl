#!/usr/bin/env tclsh
# sign of the detector at tt: the line's edge 3 ps late and 3 ps early against the data clock

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach library {measure spice cells} {
    source [file join $root benches lib $library.tcl]
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/checks/detector_sign.tcl RUN_FOLDER"
    exit 1
}
set dir [file normalize [lindex $argv 0]]
set vdd 0.7
set stop 2.2e-9
# The detector's offset at tt lies well within 1 ps (benches/detector.sp), so 3 ps
# on either side of the period decides with room.
set offsets {late 3e-12 early -3e-12}
set expected {late 1 early 0}

proc fail {message} {
    puts "FAIL detector_sign: $message"
    exit 1
}

# both clocks leave a branch driver loaded as in the top, as in benches/detector.sp
proc deck {} {
    global stop offsets env
    set lines [list "detector sign at 3.2 GHz" ".include \"$env(SIGNOFF_HEADER)\"" ".include \"$env(SIGNOFF_NETLIST)\""]
    lappend lines [spice::include analog/spice/ks_detector.sp]
    lappend lines ".param wire=1 per=312.5p edge=25p t0=100p d=0"
    lappend lines "* the latch-window dummies rest on leakage alone and leave no operating point without it"
    lappend lines ".option rshunt=1e10"
    lappend lines "vdd vdd 0 {vdd}" "vss vss 0 0" "vsel sel 0 0" "vselb selb 0 {vdd}"
    lappend lines "vin src_in 0 pulse(0 {vdd} {t0} {edge} {edge} {per/2-edge} {per})" "rin src_in ck_in 50"
    lappend lines "vline src_line 0 pulse(0 {vdd} {t0+per+d} {edge} {edge} {per/2-edge} {per})" "rline src_line line_in 50"
    lappend lines "xbuf_in ck_in buf_in vdd 0 ks_inbuf" "xbranch_in buf_in master_in slave_in data vdd 0 ks_branch"
    lappend lines "xbuf_line line_in buf_line vdd 0 ks_inbuf" "xbranch_line buf_line master_line slave_line ck_line vdd 0 ks_branch"
    lappend lines "xwindow_data data 0 0 0 0 window_data_en window_data_enb vdd 0 ks_latchen"
    lappend lines "xdummy_line ck_line dummy_line vdd 0 ks_inv" "cdummy_line dummy_line 0 {0.15f*cfac*wire}"
    set side 0
    foreach node {master_in slave_in master_line slave_line} {
        incr side
        lappend lines "cw$side $node 0 {1f*cfac*wire}"
        lappend lines "xs$side $node s$side vdd 0 ks_instage"
        lappend lines "xwindow$side $node 0 0 0 0 window${side}_en window${side}_enb vdd 0 ks_latchen"
        lappend lines "cs$side s$side 0 {0.15f*cfac*wire}"
        lappend lines "xu$side s$side u$side vdd 0 ks_unit"
        lappend lines "xt$side s$side t$side vdd 0 ks_tapload" "ct$side t$side 0 {0.15f*cfac*wire}"
        lappend lines "xm$side s$side u$side 0 0 sel selb sel selb m$side vdd 0 ks_cmux" "cm$side m$side 0 {0.15f*cfac*wire}"
    }
    lappend lines "xdet data ck_line pd_late vdd vss ks_detector" "cpd pd_late 0 {3f*cfac*wire}"
    lappend lines ".option method=trap" ".control" "set num_threads=1"
    foreach {name offset} $offsets {
        lappend lines "alterparam d = $offset" "reset" "tran 0.5p $stop 0 1p" "wrdata $name.wave v(xdet.clk) v(pd_late)"
    }
    lappend lines ".endc" ".end"
    return $lines
}

if {[catch {
    cells::folder $root $dir
    cd $dir
    foreach name [dict keys $offsets] {
        file delete $name.wave
    }
    set start [spice::cpu_seconds]
    cells::write detector_sign.sp [join [deck] \n]
    catch {exec ngspice -b detector_sign.sp -o detector_sign.log 2>@1} message
    if {[spice::verdict detector_sign $message] eq "step"} {
        error "the time step collapsed; see detector_sign.log"
    }
    set cpu [expr {[spice::cpu_seconds] - $start}]

    # the first two clock edges come before the first decision reaches pd_late
    foreach name [dict keys $offsets] {
        set wave [measure::read_wrdata $name.wave {clock pd_late}]
        set levels [cells::decisions [dict get $wave time] [dict get $wave clock] [dict get $wave pd_late] $vdd 2]
        dict set decided $name [cells::decision $levels 4]
        dict set counts $name [llength $levels]
    }
} message]} {
    fail $message
}

puts [format "detector_sign: two runs of %.1f ns at tt, %.1f s of CPU in ngspice" [expr {$stop * 1e9}] $cpu]
set failed 0
foreach name [dict keys $offsets] {
    set shift [format "%.0f ps %s" [expr {abs([dict get $offsets $name]) * 1e12}] $name]
    puts "detector_sign: line $shift: pd_late [dict get $decided $name] at [dict get $counts $name] clock edges"
    if {[dict get $decided $name] != [dict get $expected $name]} {
        puts "FAIL detector_sign: pd_late [dict get $decided $name] with the line $shift"
        set failed 1
    }
}
if {$failed} {
    exit 1
}
puts "PASS detector_sign: pd_late 1 with the line late and 0 with it early"
