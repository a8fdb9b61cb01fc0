#!/usr/bin/env tclsh
# slave segment against the mean master segment, in the analog top, over fixed seeds

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib code.tcl]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib table.tcl]
source [file join $root benches lib mismatch.tcl]

set part [expr {[llength $argv] > 0 ? [lindex $argv 0] : "all"}]
if {[llength $argv] > 1 || $part ni {all nominal}} {
    error "mismatch: the argument must be all or nominal, not $argv"
}
foreach name {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        error "mismatch: \$$name is not set"
    }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set corner $env(SIGNOFF_CORNER)
cd $dir
set cpu_start [spice::cpu_seconds]

# run plan
set max_step 1.5e-12
# threshold sigma of one fin; a device of nfin fins takes sigma_fin / sqrt(nfin)
set sigma_fin 20e-3
set seeds {101 102 103 104 105 106 107 108 109 110 111 112 113 114 115 116 117 118 119 120 121 122 123 124}
set pulse 156.25e-12
set ramp 100e-12
set latency 25e-12
# The master's shared coarse complements and the slave's coarse nets take about
# 150 ps to settle after a change. A falling edge sent sooner crosses half-switched
# selects and moved the offsets by up to 0.45 ps.
set settle 160e-12

# settings
# Code 0, the lock codes at 3.2 and 2.46 GHz by the corner's table (the committed
# one at wire 1), and the top code with the half load, where a segment is longest.
set table [table::corner_table $root $corner $vdd 1.5e-12]
set settings {}
foreach {name raw} [list zero {0 0 0 0} \
                        lock_3g2 [lindex [table::lock_code $table 78.125e-12] 2] \
                        lock_2g46 [lindex [table::lock_code $table [expr {0.25 / 2.46e9}]] 2] \
                        top {15 7 16 1}] {
    lappend settings $name $raw
}

# Times from the source. The input starts high with the supply, so the line
# settles high at code 0 with no edge of its own. Each setting changes the code
# while the whole line is high and quiet and then sends a low pulse of half the
# 3.2 GHz period. The next change waits until the rising edge has left the line
# and every node that the next code selects has switched.
proc schedule {} {
    global table settings pulse ramp latency settle
    set raws [dict values $settings]
    set changes {}
    set falls {}
    set rises {}
    set previous [lindex $raws 0]
    set change 0.0
    set fall [expr {$ramp + $latency + 4 * 1.05 * [table::estimate $table $previous rise] + 20e-12}]
    foreach raw $raws {
        if {[llength $changes] > 0} {
            set segment [table::estimate $table $previous rise]
            set change [expr {$rise + $latency + 3 * 1.02 * $segment + 1.02 * [table::quiet $table $previous $raw] + 5e-12}]
            set fall [expr {$change + $settle}]
        }
        set rise [expr {$fall + $pulse}]
        lappend changes $change
        lappend falls $fall
        lappend rises $rise
        set previous $raw
    }
    set stop [expr {$rise + $latency + 4 * 1.02 * [table::estimate $table $previous rise] + 15e-12}]
    return [dict create changes $changes falls $falls rises $rises stop $stop]
}

# code nets from ideal sources, true bits only, as the logic drives them
proc code_sources {times} {
    global settings vdd ramp
    set bits {}
    foreach raw [dict values $settings] {
        lappend bits [code::raw {*}$raw]
    }
    set lines {}
    foreach name [code::names] index [lsearch -all [code::names] *] {
        set previous [lindex $bits 0 $index]
        set level [expr {$previous ? $vdd : 0}]
        set points "0 0 $ramp $level"
        for {set k 1} {$k < [llength $bits]} {incr k} {
            set bit [lindex $bits $k $index]
            if {$bit != $previous} {
                set at [lindex [dict get $times changes] $k]
                append points " $at [expr {$previous ? $vdd : 0}] [expr {$at + 10e-12}] [expr {$bit ? $vdd : 0}]"
                set previous $bit
            }
        }
        lappend lines "vcode_$name $name 0 pwl($points)"
    }
    return $lines
}

proc clock_source {times} {
    global ramp vdd
    set points "0 0 $ramp $vdd"
    foreach fall [dict get $times falls] rise [dict get $times rises] {
        append points " [expr {$fall - 10e-12}] $vdd [expr {$fall + 10e-12}] 0"
        append points " [expr {$rise - 10e-12}] 0 [expr {$rise + 10e-12}] $vdd"
    }
    return "vck src 0 pwl($points)"
}

# The seed goes ahead of the corner header: ngspice takes the first seed option
# it reads, and the header carries the signoff run's own.
proc deck {name seed netlists times} {
    global max_step env
    set deck [spice::preamble "slave against master, $name"]
    if {$seed ne ""} {
        set deck [linsert $deck 1 ".option seed=$seed"]
    }
    set includes {}
    foreach path $netlists {
        lappend includes ".include \"$path\""
    }
    set at [lsearch -exact $deck ".include \"$env(SIGNOFF_NETLIST)\""]
    set deck [lreplace $deck $at $at {*}$includes]
    lappend deck [spice::supply]
    lappend deck [clock_source $times]
    lappend deck "rsrc src ck_in 50"
    lappend deck {*}[code_sources $times]

    # the analog top with its slave latch held transparent
    lappend deck "xtop ck_in strobe ck_div pd_late vdd 0 [join [code::names]] vdd 0 ks_top"
    lappend deck "cdiv ck_div 0 {2f*cfac*wire}"
    lappend deck "cpd pd_late 0 {2f*cfac*wire}"

    lappend deck ".option klu"
    lappend deck ".tran 1p [dict get $times stop] 0 $max_step uic"
    lappend deck ".control" "option method=trap" "run" \
        "wrdata $name.wave v(xtop.ck_master) v(xtop.ck_line) v(xtop.ck_slave) v(xtop.slave_out)" ".endc" ".end"
    return $deck
}

# edges of the four nodes from the first falling edge on; each node must have
# settled high by then
proc edges {name times} {
    global vdd
    set nodes {ck_master ck_line ck_slave slave_out}
    set wave [measure::read_wrdata $name.wave $nodes]
    set time [dict get $wave time]
    set first [lindex [dict get $times falls] 0]
    set edges {}
    foreach node $nodes {
        foreach direction {rise fall} {
            set before 0
            set after {}
            foreach t [measure::crossings $time [dict get $wave $node] [expr {$vdd / 2}] $direction] {
                if {$t < $first} {
                    incr before [expr {$direction eq "rise" ? 1 : -1}]
                } else {
                    lappend after $t
                }
            }
            dict set edges $node $direction $after
            dict incr settled $node $before
        }
        if {[dict get $settled $node] != 1} {
            error "mismatch: $name: $node has not settled high by the first falling edge"
        }
    }
    return $edges
}

proc windows {times} {
    set windows {}
    set ends [concat [lrange [dict get $times changes] 1 end] [list [dict get $times stop]]]
    foreach fall [dict get $times falls] end $ends {
        lappend windows [list [expr {$fall - 10e-12}] $end]
    }
    return $windows
}

set times [schedule]
set windows [windows $times]
puts [format "mismatch: %d settings in %.3f ns a run, the code changing at %s ns" [llength [dict keys $settings]] \
          [expr {[dict get $times stop] * 1e9}] [join [lmap t [lrange [dict get $times changes] 1 end] {format %.3f [expr {$t * 1e9}]}] ", "]]
foreach {name raw} $settings {
    puts [format "mismatch: setting %-9s %s, segment %.2f ps rising by the table" $name [table::describe $raw] \
              [expr {[table::estimate $table $raw rise] * 1e12}]]
}

# netlists, the analog levels above the cells included
set sources [list $env(SIGNOFF_NETLIST)]
foreach block {ks_segment ks_master ks_slave ks_detector ks_divider ks_top} {
    lappend sources [file join $root analog spice $block.sp]
}

# slave less master, {rise fall} per setting
proc offsets {rows} {
    set result {}
    foreach row $rows {
        lassign $row master_rise master_fall slave_rise slave_fall
        lappend result [list [expr {$slave_rise - $master_rise}] [expr {$slave_fall - $master_fall}]]
    }
    return $result
}

# nominal run
set nominal_cpu [spice::run nominal [deck nominal "" $sources $times]]
set nominal [mismatch::delays [edges nominal $times] $windows]
puts [format "mismatch: nominal run, %.0f s of CPU" $nominal_cpu]
foreach {name raw} $settings row $nominal {
    lassign $row master_rise master_fall slave_rise slave_fall
    puts [format "mismatch: nominal %-9s master segment %.3f/%.3f ps, slave %.3f/%.3f ps (rise/fall)" $name \
              [expr {$master_rise * 1e12}] [expr {$master_fall * 1e12}] [expr {$slave_rise * 1e12}] [expr {$slave_fall * 1e12}]]
}
foreach {name raw} $settings pair [offsets $nominal] {
    foreach edge {rise fall} offset $pair {
        puts [format "${name}_${edge}_nominal_ps = %.3f" [expr {$offset * 1e12}]]
    }
}
puts [format "nominal_cpu_s = %.0f" $nominal_cpu]
if {$part eq "nominal"} {
    puts [format "cpu_s = %.0f" [expr {[spice::cpu_seconds] - $cpu_start}]]
    exit 0
}

# drawn netlist, the cells and the levels above them in one file, the same for every seed
set text {}
foreach path $sources {
    set handle [open $path]
    append text [read $handle] \n
    close $handle
}
lassign [mismatch::draw $text $sigma_fin] text devices
set drawn [list [file join $dir drawn.spice]]
set handle [open [lindex $drawn 0] w]
puts $handle $text
close $handle
puts [format "mismatch: delvtrand on the %d device lines of the cells, drawn for every instance at %.0f mV over the root of its nfin, seeds %s" \
          $devices [expr {$sigma_fin * 1e3}] [join $seeds ", "]]

# one run a seed, two at once so that the bench's wall time is half its CPU
set runs {}
foreach seed $seeds {
    lappend runs seed_$seed [deck seed_$seed $seed $drawn $times]
}
set mismatch_cpu [spice::run_all $runs 2]
set handle [open seeds.csv w]
puts $handle "seed,[join [lmap {name raw} $settings {format %s_rise_ps,%s_fall_ps $name $name}] ,]"
set samples {}
foreach seed $seeds {
    set pairs [offsets [mismatch::delays [edges seed_$seed $times] $windows]]
    lappend samples $pairs
    puts $handle "$seed,[join [lmap value [concat {*}$pairs] {format %.4f [expr {$value * 1e12}]}] ,]"
}
close $handle

# figures
set worst {}
set index 0
foreach {name raw} $settings {
    foreach edge {rise fall} column {0 1} {
        set values {}
        foreach pairs $samples {
            lappend values [lindex $pairs $index $column]
        }
        lassign [mismatch::spread $values] mean sigma
        puts [format "mismatch: %-9s %s, mean %+.3f ps, sigma %.3f ps, 3 sigma %.3f ps over %d seeds" \
                  $name $edge [expr {$mean * 1e12}] [expr {$sigma * 1e12}] [expr {3 * $sigma * 1e12}] [llength $values]]
        puts [format "${name}_${edge}_mean_ps = %.3f" [expr {$mean * 1e12}]]
        puts [format "${name}_${edge}_3sigma_ps = %.3f" [expr {3 * $sigma * 1e12}]]
        lappend worst [list "$name $edge" [expr {3 * $sigma * 1e12}]]
    }
    incr index
}
lassign [mismatch::worst $worst] where value
puts "mismatch: worst 3 sigma at $where"
puts [format "slave_3sigma_ps = %.3f" $value]
puts [format "seeds = %d" [llength $seeds]]
puts [format "mismatch_cpu_s = %.0f" $mismatch_cpu]
puts [format "cpu_s = %.0f" [expr {[spice::cpu_seconds] - $cpu_start}]]
