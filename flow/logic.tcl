#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root flow report.tcl]

proc fail_run {message} {
    puts stderr "flow: $message"
    exit 1
}

if {[llength $argv] == 1} {
    set run [file normalize [lindex $argv 0]]
} elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
    set run [file normalize $env(SIGNOFF_DIR)]
} else {
    fail_run "usage: tclsh flow/logic.tcl RUN_FOLDER (or SIGNOFF_DIR set)"
}
if {![info exists env(FLOW_HOME)] || ![file exists [file join $env(FLOW_HOME) Makefile]]} {
    fail_run "FLOW_HOME does not point to OpenROAD-flow-scripts"
}
foreach tool {make yosys openroad} {
    if {[auto_execok $tool] eq ""} {
        fail_run "$tool is not installed"
    }
}

set work [file join $run orfs]
file delete -force $work
file mkdir $work
set make_args [list -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
                   WORK_HOME=$work NUM_CORES=1]

# stock flow
# The flow's own lvs target fails as installed, so the run stops at finish and no
# figure here rests on LVS.
set flow_log [file join $run flow.log]
puts "flow: OpenROAD flow in $work"
if {[catch {exec make {*}$make_args finish >& $flow_log}]} {
    set handle [open $flow_log]
    set lines [split [string trimright [read $handle]] \n]
    close $handle
    puts [join [lrange $lines end-20 end] \n]
    fail_run "the OpenROAD flow failed (log $flow_log)"
}

set design [file join asap7 ks_ctrl base]
set results [file join $work results $design]
set logs [file join $work logs $design]
set reports [file join $work reports $design]

# corner libraries, as the flow's configuration lists them
proc liberty {variable} {
    global make_args
    if {[catch {exec make -s {*}$make_args print-$variable 2>@1} output]
        || ![regexp -line "^$variable: (.*)$" $output -> files]} {
        fail_run "cannot read $variable from the flow: $output"
    }
    if {[llength $files] == 0} {
        fail_run "$variable is empty"
    }
    foreach path $files {
        if {![file exists $path]} {
            fail_run "$variable names a missing file $path"
        }
    }
    return $files
}

# OpenSTA on the routed design, one corner a session
proc analyse {name variable analysis} {
    global root results run
    set folder [file join $run sta $name]
    set log [file join $run sta_$name.log]
    set env_args [list KS_LIBERTY=[liberty $variable] KS_ODB=[file join $results 6_final.odb] \
                      KS_SPEF=[file join $results 6_final.spef] KS_SDC=[file join $root flow ks_ctrl.sdc] \
                      KS_REPORTS=$folder KS_ANALYSIS=$analysis]
    if {[catch {exec env {*}$env_args openroad -no_init -no_splash -exit -threads 1 \
                    [file join $root flow sta.tcl] >& $log}]} {
        fail_run "OpenSTA failed at $name (log $log)"
    }
    return $folder
}

set slow [analyse slow SLOW_LIB_FILES timing]
set fast [analyse fast FAST_LIB_FILES timing]
set typical [analyse typical TC_NLDM_LIB_FILES power]

# figures
if {[catch {
    foreach folder [list $slow $fast] {
        report::check_clean [report::read_file [file join $folder check.rpt]]
    }
    set figures [list \
        setup_slack_slow_ps [report::worst_slack [report::read_file [file join $slow setup.rpt]]] \
        hold_slack_slow_ps [report::worst_slack [report::read_file [file join $slow hold.rpt]]] \
        setup_slack_fast_ps [report::worst_slack [report::read_file [file join $fast setup.rpt]]] \
        hold_slack_fast_ps [report::worst_slack [report::read_file [file join $fast hold.rpt]]] \
        route_violations [report::route_violations [report::read_file [file join $logs 5_2_route.log]] \
                              [report::read_file [file join $reports 5_route_drc.rpt]]] \
        logic_power_mw [report::total_power [report::read_file [file join $typical power.rpt]]] \
        cell_count [report::figure [report::read_file [file join $slow cells.txt]] cell_count]]
} message]} {
    fail_run $message
}

foreach {name value} $figures {
    puts "$name = $value"
}
