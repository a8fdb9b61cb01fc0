#!/usr/bin/env tclsh
# slave path under supply ripple: input buffer, branches, slave path and strobe tree

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib code.tcl]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib table.tcl]

set part [lindex $argv 0]
if {[llength $argv] != 1 || $part ni {ripple floor}} {
    error "supply: the argument must be ripple or floor, not $argv"
}
foreach name {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        error "supply: \$$name is not set"
    }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set corner $env(SIGNOFF_CORNER)
cd $dir
set cpu_start [spice::cpu_seconds]

# run plan
set period 312.5e-12
set max_step 1.5e-12
set clock_start 250e-12
set ripple_pp 20e-3
set ripple_frequency 100e6
set settle 2e-9
# One ripple period holds 32 input cycles exactly, so a longer window only
# repeats the same ripple phases.
set window 10e-9
set stop [expr {$settle + $window + $period}]

# lock code
# The code is held at the corner's 3.2 GHz lock point from its committed segment
# table, so the run needs no table of its own at wire 1; at another wire load it
# measures one. The mean delay printed below shows whether the table fits.
set table [table::corner_table $root $corner $vdd 1.5e-12]
lassign [table::lock_code $table [expr {$period / 4}]] lock_l lock_u lock_raw lock_delay
set lock_bits [code::raw {*}$lock_raw]
puts [format "supply: lock code L %d with U %d (%s), segment %.2f ps by the table" \
          $lock_l $lock_u [table::describe $lock_raw] [expr {$lock_delay * 1e12}]]

# code nets on the rails, as the logic holds them
proc rail {bit} {
    return [expr {$bit ? "vdd" : "0"}]
}
set slave_code {}
foreach bit $lock_bits {
    lappend slave_code [rail $bit]
}

# the master segment takes complements of coarse and step bits only, as in the master line
set master_code {}
foreach group {{0 3} {4 11}} {
    lassign $group from to
    foreach polarity {1 0} {
        for {set i $from} {$i <= $to} {incr i} {
            lappend master_code [rail [expr {[lindex $lock_bits $i] == $polarity}]]
        }
    }
}
for {set i 12} {$i <= 27} {incr i} {
    lappend master_code [rail [lindex $lock_bits $i]]
}
lappend master_code {*}[lrepeat 16 0] [rail [lindex $lock_bits 28]] 0

proc deck {name amplitude} {
    global root period clock_start max_step stop ripple_frequency slave_code master_code
    set deck [spice::preamble "slave path, [format %.0f [expr {2 * $amplitude * 1e3}]] mV pp of supply ripple"]
    foreach block {ks_segment ks_divider ks_slave} {
        lappend deck [spice::include analog/spice/$block.sp]
    }

    # supply and ripple
    # Every block, the latches and the master segment included, sits on the one
    # rippled supply. A filtered slave supply would turn its drop into static error.
    lappend deck "vsup vdd ripple pwl(0 0 100p {vdd})"
    lappend deck "vripple ripple 0 sin(0 $amplitude $ripple_frequency 0)"

    lappend deck "vck src 0 pulse(0 {vdd} $clock_start 25p 25p [expr {$period / 2 - 25e-12}] $period)"
    lappend deck "rsrc src ck_in 50"
    lappend deck "xinbuf ck_in ck_buf vdd 0 ks_inbuf"
    lappend deck "xbranch ck_buf ck_master ck_slave ck_data vdd 0 ks_branch"
    lappend deck "cbranch_master ck_master 0 {1f*cfac*wire}"
    lappend deck "cbranch_slave ck_slave 0 {1f*cfac*wire}"
    lappend deck "xdummy_master ck_master 0 0 0 0 dummy_master_en dummy_master_enb vdd 0 ks_latchen"
    lappend deck "xdummy_data ck_data 0 0 0 0 dummy_data_en dummy_data_enb vdd 0 ks_latchen"

    # divider, whose mark opens the slave latch once every four cycles, as in tracking
    lappend deck "xdivider ck_buf ck_div stable vdd 0 ks_divider"
    lappend deck "cstable stable 0 {1f*cfac*wire}"
    lappend deck "cdiv ck_div 0 {2f*cfac*wire}"

    # master line by its first segment
    # Its output times the slave's latch window, so the segment itself is kept. The
    # three segments after it only load one another and are left out, with the next
    # segment's input stage on its output as the like load.
    lappend deck "xmaster ck_master tap1 [join $master_code] vdd 0 ks_segment"
    lappend deck "cwire1 tap1 0 {1f*cfac*wire}"
    lappend deck "xnext tap1 next vdd 0 ks_instage"
    lappend deck "cnext next 0 {0.15f*cfac*wire}"
    lappend deck {*}[spice::stage_load next]

    # detector data input
    # The data branch sees the detector's wire and input stage. The sampler lies
    # behind that stage and is left out.
    lappend deck "cdata ck_data 0 {1f*cfac*wire}"
    lappend deck "xdata ck_data data_in vdd 0 ks_instage"
    lappend deck "cdata_in data_in 0 {0.15f*cfac*wire}"
    lappend deck {*}[spice::stage_load data_in]

    lappend deck "xslave ck_slave slave_out strobe tap1 stable 0 0 [join $slave_code] vdd 0 ks_slave"

    # KLU takes 6 to 10% off a transient; .noise, which it breaks, runs in a deck of its own
    lappend deck ".option klu"
    lappend deck ".tran 1p $stop 0 $max_step uic"
    lappend deck ".control" "option method=trap" "run" \
        "wrdata $name.wave v(src) v(ck_buf) v(ck_slave) v(slave_out) v(strobe) v(vdd) v(tap1) v(xslave.en)" \
        ".endc" ".end"
    return $deck
}

set nodes {src ck_buf ck_slave slave_out strobe vdd tap1 en}
set stages {inbuf src ck_buf branch ck_buf ck_slave segment ck_slave slave_out outbuf slave_out strobe}
set level [expr {$vdd / 2}]
set from $settle
set to [expr {$settle + $window}]

# Delays of every stage from one run. Every node is taken at half the nominal
# supply; the strobe's own threshold would follow the ripple by 5 mV, a fraction
# of a picosecond on its edge.
proc analyse {name} {
    global nodes stages level from to period
    set wave [measure::read_wrdata $name.wave $nodes]
    set time [dict get $wave time]
    foreach node {src ck_buf ck_slave slave_out strobe} {
        set rises($node) [measure::crossings $time [dict get $wave $node] $level rise]
    }
    set falls [measure::crossings $time [dict get $wave strobe] $level fall]

    # one strobe edge a cycle, and a clean pulse
    set cycles [measure::one_edge_per_cycle "$name strobe" $rises(src) $rises(strobe) 0 $from $to]
    measure::one_edge_per_cycle "$name strobe fall" $rises(src) $falls [expr {$period / 2}] $from $to
    set result [dict create cycles $cycles \
                    high [measure::min_low_pulse $rises(strobe) $falls $from [expr {$to + $period}]] \
                    low [measure::min_low_pulse $falls $rises(strobe) $from [expr {$to + $period}]]]

    set pairs [measure::delays $rises(src) $rises(strobe)]
    dict set result pp [measure::spread $pairs $from $to]
    dict set result mean [measure::mean_delay $pairs $from $to]
    dict set result pairs $pairs

    # supply at the middle of each edge's path
    set supplies {}
    set delays {}
    foreach pair $pairs {
        lassign $pair start delay
        if {$start >= $from && $start <= $to} {
            lappend supplies [measure::value_at $time [dict get $wave vdd] [expr {$start + $delay / 2}]]
            lappend delays $delay
        }
    }
    dict set result supply_pp [expr {[tcl::mathfunc::max {*}$supplies] - [tcl::mathfunc::min {*}$supplies]}]
    dict set result supplies $supplies

    # each stage, its input edge to the first later output edge
    foreach {stage input output} $stages {
        set stage_pairs [measure::delays $rises($input) $rises($output)]
        measure::one_edge_per_cycle "$name $output" $rises($input) $rises($output) 0 $from $to
        set stage_delays {}
        foreach pair $stage_pairs {
            if {[lindex $pair 0] >= $from && [lindex $pair 0] <= $to} {
                lappend stage_delays [lindex $pair 1]
            }
        }
        dict set result stage $stage [list [measure::mean_delay $stage_pairs $from $to] \
                                          [measure::spread $stage_pairs $from $to] $stage_delays]
    }
    dict set result delays $delays
    return $result
}

# The quiet run is the floor of the measurement. It runs outside CI (make
# supply-floor), which records its figures in doc/supply_floor.csv.
if {$part eq "floor"} {
    set cpu_quiet [spice::run quiet [deck quiet 0]]
    set quiet [analyse quiet]
    puts [format "supply: quiet run, %d cycles from %.1f to %.1f ns, one strobe edge each" \
              [dict get $quiet cycles] [expr {$from * 1e9}] [expr {$to * 1e9}]]
    foreach {stage input output} $stages {
        lassign [dict get $quiet stage $stage] mean pp
        puts [format "quiet_${stage}_pp_ps = %.3f" [expr {$pp * 1e12}]]
    }
    puts [format "quiet_pp_ps = %.3f" [expr {[dict get $quiet pp] * 1e12}]]
    puts [format "quiet_delay_ps = %.2f" [expr {[dict get $quiet mean] * 1e12}]]
    puts [format "quiet_strobe_high_min_ps = %.2f" [expr {[dict get $quiet high] * 1e12}]]
    puts [format "quiet_strobe_low_min_ps = %.2f" [expr {[dict get $quiet low] * 1e12}]]
    puts [format "quiet_cpu_s = %.0f" $cpu_quiet]
    puts [format "cpu_s = %.0f" [expr {[spice::cpu_seconds] - $cpu_start}]]
    exit 0
}

set cpu_ripple [spice::run ripple [deck ripple [expr {$ripple_pp / 2}]]]
set ripple [analyse ripple]

puts [format "supply: %d cycles from %.1f to %.1f ns, one strobe edge each; the source is ideal, so the input edge has no jitter" \
          [dict get $ripple cycles] [expr {$from * 1e9}] [expr {$to * 1e9}]]
puts [format "supply: supply at the edges %.2f mV pp with ripple" [expr {[dict get $ripple supply_pp] * 1e3}]]
puts [format "supply: %-8s %9s %9s %11s" stage "mean ps" "pp ps" "ps per mV"]
set supplies [dict get $ripple supplies]
foreach {stage input output} $stages {
    lassign [dict get $ripple stage $stage] mean pp delays
    set sensitivity [expr {[measure::slope $supplies $delays] * 1e9}]
    set stage_sensitivity($stage) $sensitivity
    puts [format "supply: %-8s %9.2f %9.3f %11.4f" $stage [expr {$mean * 1e12}] [expr {$pp * 1e12}] $sensitivity]
}
set sensitivity [expr {[measure::slope $supplies [dict get $ripple delays]] * 1e9}]

# What the linear fit leaves is the ripple's nonlinear part and the error of
# interpolating an edge that moves across the time grid. The quiet run (make
# supply-floor) cannot show the second, since its edges fall on the same time
# points every cycle.
set mean_supply 0.0
foreach v $supplies {
    set mean_supply [expr {$mean_supply + $v / [llength $supplies]}]
}
set residuals {}
foreach v $supplies delay [dict get $ripple delays] {
    lappend residuals [expr {$delay - $sensitivity * 1e-9 * ($v - $mean_supply)}]
}
puts [format "supply: %.3f ps pp left by the linear fit of delay to supply" \
          [expr {([tcl::mathfunc::max {*}$residuals] - [tcl::mathfunc::min {*}$residuals]) * 1e12}]]

puts [format "jitter_pp_ps = %.3f" [expr {[dict get $ripple pp] * 1e12}]]
puts [format "mean_delay_ps = %.2f" [expr {[dict get $ripple mean] * 1e12}]]
puts [format "sensitivity_ps_per_mv = %.4f" $sensitivity]
foreach {stage input output} $stages {
    puts [format "${stage}_ps_per_mv = %.4f" $stage_sensitivity($stage)]
}
puts [format "strobe_high_min_ps = %.2f" [expr {[dict get $ripple high] * 1e12}]]
puts [format "strobe_low_min_ps = %.2f" [expr {[dict get $ripple low] * 1e12}]]
puts [format "cycles = %d" [dict get $ripple cycles]]
puts [format "lock_code = %d" $lock_l]
puts [format "ripple_cpu_s = %.0f" $cpu_ripple]
puts [format "cpu_s = %.0f" [expr {[spice::cpu_seconds] - $cpu_start}]]
