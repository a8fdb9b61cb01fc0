#!/usr/bin/env tclsh
# slave segment against the mean master segment: the mean offset from the slave path
# and the master without mismatch, sigma from segments side by side over fixed seeds

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib code.tcl]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib table.tcl]
source [file join $root benches lib mismatch.tcl]

set part [expr {[llength $argv] > 0 ? [lindex $argv 0] : "all"}]
if {[llength $argv] > 1 || $part ni {all nominal extended}} {
    error "mismatch: the argument must be all, nominal or extended, not $argv"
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
set seeds {101 102 103 104 105 106 107 108}
if {$part eq "extended"} {
    set seeds {}
    for {set seed 101} {$seed <= 140} {incr seed} {
        lappend seeds $seed
    }
}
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
proc top_schedule {} {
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
proc top_code_sources {times} {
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

proc top_deck {name netlists times} {
    global max_step env ramp vdd
    set deck [spice::preamble "slave against master, $name"]
    set includes {}
    foreach path $netlists {
        lappend includes ".include \"$path\""
    }
    set at [lsearch -exact $deck ".include \"$env(SIGNOFF_NETLIST)\""]
    set deck [lreplace $deck $at $at {*}$includes]
    lappend deck [spice::supply]
    # the analog top's run ramps the supply first and takes edges of 20 ps
    lappend deck [clock_source $times "0 0 $ramp $vdd" 10e-12]
    lappend deck "rsrc src ck_in 50"
    lappend deck {*}[top_code_sources $times]

    # The analog top's blocks with the slave latch held transparent. The detector
    # keeps its wires and input stages but not its sampler, whose regeneration
    # collapsed the time step at ff_cold and forced a second run of the whole deck
    # at the finer charge tolerance.
    lappend deck "xinbuf ck_in ck_buf vdd 0 ks_inbuf"
    lappend deck "xdivider ck_buf ck_div stable vdd 0 ks_divider" "cstable stable 0 {1f*cfac*wire}" "cdiv ck_div 0 {2f*cfac*wire}"
    lappend deck "xbranch ck_buf ck_master ck_slave ck_data vdd 0 ks_branch"
    lappend deck "cbranch_master ck_master 0 {1f*cfac*wire}" "cbranch_slave ck_slave 0 {1f*cfac*wire}"
    lappend deck "xdummy_master ck_master 0 0 0 0 dummy_master_en dummy_master_enb vdd 0 ks_latchen"
    lappend deck "xdummy_data ck_data 0 0 0 0 dummy_data_en dummy_data_enb vdd 0 ks_latchen"
    lappend deck "xmaster ck_master ck_line tap1 [join [code::names]] vdd 0 ks_master"
    foreach {node stage} {ck_data data_stage ck_line clock_stage} {
        lappend deck "c$node $node 0 {1f*cfac*wire}" "x$stage $node $stage vdd 0 ks_instage" \
            "c$stage $stage 0 {0.15f*cfac*wire}" {*}[spice::stage_load $stage]
    }
    lappend deck "xslave ck_slave slave_out strobe tap1 stable vdd 0 [join [code::names]] vdd 0 ks_slave"

    lappend deck ".option klu"
    lappend deck ".tran 1p [dict get $times stop] 0 $max_step uic"
    lappend deck ".control" "option method=trap" "run" \
        "wrdata $name.wave v(ck_master) v(ck_line) v(ck_slave) v(slave_out)" ".endc" ".end"
    return $deck
}

# edges of the four nodes from the first falling edge on; each node must have
# settled high by then
proc top_edges {name times} {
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

proc top_windows {times} {
    set windows {}
    set ends [concat [lrange [dict get $times changes] 1 end] [list [dict get $times stop]]]
    foreach fall [dict get $times falls] end $ends {
        lappend windows [list [expr {$fall - 10e-12}] $end]
    }
    return $windows
}

# source clock: the points before the first edge, then every fall and rise of the
# schedule as a ramp of twice half_edge centred on its time
proc clock_source {times start half_edge} {
    global vdd
    set points $start
    foreach fall [dict get $times falls] rise [dict get $times rises] {
        append points " [expr {$fall - $half_edge}] $vdd [expr {$fall + $half_edge}] 0"
        append points " [expr {$rise - $half_edge}] 0 [expr {$rise + $half_edge}] $vdd"
    }
    return "vck src 0 pwl($points)"
}

# edges of the named nodes; each starts high and has no edge before the first
# falling edge of the source
proc wave_edges {name nodes times} {
    global vdd
    set wave [measure::read_wrdata $name.wave $nodes]
    set time [dict get $wave time]
    set first [lindex [dict get $times falls] 0]
    set edges {}
    foreach node $nodes {
        set values [dict get $wave $node]
        if {[lindex $values 0] < $vdd / 2} {
            error "mismatch: $name: $node starts low"
        }
        foreach direction {rise fall} {
            set crossings [measure::crossings $time $values [expr {$vdd / 2}] $direction]
            if {[llength $crossings] > 0 && [lindex $crossings 0] < $first} {
                error [format "mismatch: %s: %s has a %s edge at %.3f ns, ahead of the first source edge" \
                           $name $node $direction [expr {[lindex $crossings 0] * 1e9}]]
            }
            dict set edges $node $direction $crossings
        }
    }
    return $edges
}

# Segment bench. The four master segments and the slave segment run side by side,
# each driven by a branch driver of the input buffer, a copy of a segment's output
# driver, through its 1 fF of wire. A master segment's input carries what the top
# puts there (the latch window's dummy at segment 1, the window's gate or its
# inverter dummy at segments 2 to 4), and its output carries 1 fF, the next
# segment's input stage with its loads and the inverter dummy. The slave's input
# carries the window cell as ck_slave does, and its output 1 fF, the inverter dummy
# and the output buffer into the 40 fF tree, as in ks_slave. Every segment takes
# the code from ideal sources of both polarities; no detector, divider or logic.
set segments {master_1 master_2 master_3 master_4 slave}

# Times of the segment runs. The run starts from settled levels with the input
# high, and the longest setting goes first, so the run ends on a short one.
# A code changes once the rising edge has left every segment and the nodes that the
# next code selects have switched, and every low pulse follows at least as much
# high time. lead bounds the source's edge to a segment's input.
proc segment_schedule {order lead} {
    global table settings pulse
    set changes {0.0}
    set falls {}
    set rises {}
    set fall 20e-12
    set previous ""
    foreach name $order {
        set raw [dict get $settings $name]
        if {$previous ne ""} {
            set change [expr {[lindex $rises end] + $lead + 1.02 * [table::quiet $table $previous $raw] + 10e-12}]
            lappend changes $change
            set fall [expr {max($change + 15e-12, [lindex $rises end] + $pulse)}]
        }
        lappend falls $fall
        lappend rises [expr {$fall + $pulse}]
        set previous $raw
    }
    set longest [expr {max([table::estimate $table $previous rise], [table::estimate $table $previous fall])}]
    set stop [expr {[lindex $rises end] + $lead + 1.02 * $longest + 10e-12}]
    return [dict create order $order changes $changes falls $falls rises $rises stop $stop]
}

proc segment_windows {times} {
    set windows {}
    set ends [concat [lrange [dict get $times changes] 1 end] [list [expr {[dict get $times stop] + 1e-12}]]]
    foreach from [dict get $times changes] to $ends {
        lappend windows [list $from $to]
    }
    return $windows
}

proc segment_nodes {} {
    global segments
    set nodes {}
    foreach segment $segments {
        lappend nodes ${segment}_in ${segment}_out
    }
    return $nodes
}

# Settled levels with the input high. The operating point of these decks failed
# under every stepping method for three of eight seeds at ff_cold, and a start
# from zero takes as long as the top code's chain to settle, so the runs start
# from these levels and leave the rest to settle within a few picoseconds.
proc segment_initial {} {
    global vdd segments
    set high {ck_buf}
    set low {xinbuf.m xbranch_a.split xbranch_b.split xspare.m xspare_next_unit.m}
    lappend high {*}[lmap segment $segments {format %s_in $segment}] spare_in spare_next spare_next_unit
    foreach segment $segments {
        lappend high ${segment}_out x$segment.d16 x$segment.sd
        lappend low ${segment}_dummy x$segment.xin.m x$segment.d0 x$segment.fn
        if {$segment ni {master_1 slave}} {
            lappend low ${segment}_window
        }
        for {set k 0} {$k <= 15} {incr k} {
            lappend high x$segment.u$k
        }
        for {set k 1} {$k <= 16} {incr k} {
            lappend low x$segment.xu$k.m
        }
        for {set k 0} {$k <= 3} {incr k} {
            lappend low x$segment.g$k
        }
        for {set k 0} {$k <= 7} {incr k} {
            lappend high x$segment.t$k
            lappend low x$segment.xs[expr {$k + 1}].m
        }
        if {$segment eq "slave"} {
            lappend high xslave_outbuf.m2 strobe
            lappend low xslave_outbuf.m1 xslave_outbuf.m3
        } else {
            lappend high ${segment}_next ${segment}_next_unit
            lappend low x${segment}_next.m ${segment}_next_tap x${segment}_next_unit.m ${segment}_next_mux
        }
    }
    set lines {}
    foreach nodes [list $high $low] level [list $vdd 0] {
        foreach node $nodes {
            lappend lines ".ic v($node)=$level"
        }
    }
    return $lines
}

# The seed goes ahead of the corner header: ngspice takes the first seed option
# it reads, and the header carries the signoff run's own.
proc segment_deck {name seed netlist times} {
    global max_step env vdd settings segments
    set deck [spice::preamble "segment bench, $name"]
    set deck [linsert $deck 1 ".option seed=$seed"]
    set at [lsearch -exact $deck ".include \"$env(SIGNOFF_NETLIST)\""]
    set deck [lreplace $deck $at $at ".include \"$netlist\""]
    lappend deck "vsup vdd 0 {vdd}"

    # source, input buffer and branch drivers
    # the segment runs start high and take edges of 25 ps
    lappend deck [clock_source $times "0 $vdd" 12.5e-12] "rsrc src ck_in 50"
    lappend deck "xinbuf ck_in ck_buf vdd 0 ks_inbuf" "cbuf ck_buf 0 {1f*cfac*wire}"
    lappend deck "xbranch_a ck_buf master_1_in master_2_in master_3_in vdd 0 ks_branch"
    lappend deck "xbranch_b ck_buf master_4_in slave_in spare_in vdd 0 ks_branch"
    lappend deck "cspare_in spare_in 0 {1f*cfac*wire}" "xspare spare_in spare_next vdd 0 ks_instage" \
        "cspare_next spare_next 0 {0.15f*cfac*wire}" {*}[spice::stage_load spare_next]

    # code
    set raws [lmap setting [dict get $times order] {dict get $settings $setting}]
    lappend deck {*}[table::code_sources "" $raws [dict get $times changes] $vdd]

    # segments and their loads
    foreach segment $segments {
        lappend deck "c${segment}_in ${segment}_in 0 {1f*cfac*wire}"
        if {$segment in {master_1 slave}} {
            lappend deck "x${segment}_window ${segment}_in 0 0 0 0 ${segment}_window_en ${segment}_window_enb vdd 0 ks_latchen"
        } else {
            lappend deck "x${segment}_window ${segment}_in ${segment}_window vdd 0 ks_inv" \
                "c${segment}_window ${segment}_window 0 {0.15f*cfac*wire}"
        }
        lappend deck "x$segment ${segment}_in ${segment}_out [spice::segment_ports ""] vdd 0 ks_segment"
        lappend deck "c${segment}_out ${segment}_out 0 {1f*cfac*wire}"
        lappend deck "x${segment}_dummy ${segment}_out ${segment}_dummy vdd 0 ks_inv" \
            "c${segment}_dummy ${segment}_dummy 0 {0.15f*cfac*wire}"
        if {$segment eq "slave"} {
            lappend deck "xslave_outbuf slave_out strobe vdd 0 ks_outbuf" "ctree strobe 0 {40f*cfac*wire}"
        } else {
            lappend deck {*}[spice::segment_input ${segment}_out ${segment}_next]
        }
    }

    set vectors [lmap node [segment_nodes] {format v(%s) $node}]
    lappend deck ".option klu" {*}[segment_initial]
    lappend deck ".tran 1p [dict get $times stop] 0 $max_step uic"
    lappend deck ".control" "option method=trap" "run" "wrdata $name.wave [join $vectors]" ".endc" ".end"
    return $deck
}

# edges of every segment node, each input reached within lead of the source
proc segment_edges {name times lead} {
    set edges [wave_edges $name [segment_nodes] $times]
    set first [lindex [dict get $times falls] 0]
    dict for {node pair} $edges {
        if {[string match *_in $node]} {
            set arrival [expr {[lindex [dict get $pair fall] 0] - $first}]
            if {$arrival > $lead} {
                error [format "mismatch: %s: the first edge reaches %s after %.1f ps, past the %.1f ps the schedule allows" \
                           $name $node [expr {$arrival * 1e12}] [expr {$lead * 1e12}]]
            }
        }
    }
    return $edges
}

set times [top_schedule]
set windows [top_windows $times]
puts [format "mismatch: %d settings in %.3f ns a nominal run, the code changing at %s ns" [llength [dict keys $settings]] \
          [expr {[dict get $times stop] * 1e9}] [join [lmap t [lrange [dict get $times changes] 1 end] {format %.3f [expr {$t * 1e9}]}] ", "]]
foreach {name raw} $settings {
    puts [format "mismatch: setting %-9s %s, segment %.2f ps rising by the table" $name [table::describe $raw] \
              [expr {[table::estimate $table $raw rise] * 1e12}]]
}

# netlists, the analog levels above the cells included
set sources [list $env(SIGNOFF_NETLIST)]
foreach block {ks_segment ks_master ks_slave ks_divider} {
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

proc report_nominal {nominal} {
    global settings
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
}

if {$part eq "nominal"} {
    set nominal_cpu [spice::run nominal [top_deck nominal $sources $times]]
    report_nominal [mismatch::delays [top_edges nominal $times] $windows]
    puts [format "nominal_cpu_s = %.0f" $nominal_cpu]
    puts [format "cpu_s = %.0f" [expr {[spice::cpu_seconds] - $cpu_start}]]
    exit 0
}

# drawn netlist of the cells and the segment, the same for every seed
set text {}
foreach path [list $env(SIGNOFF_NETLIST) [file join $root analog spice ks_segment.sp]] {
    set handle [open $path]
    append text [read $handle] \n
    close $handle
}
lassign [mismatch::draw $text $sigma_fin] text devices
set drawn [file join $dir drawn.spice]
set handle [open $drawn w]
puts $handle $text
close $handle
puts [format "mismatch: delvtrand on the %d device lines of the cells and the segment, drawn for every instance at %.0f mV over the root of its nfin, seeds %s" \
          $devices [expr {$sigma_fin * 1e3}] [join $seeds ", "]]

set order [lmap item [lsort -real -decreasing -index 1 [lmap {name raw} $settings {list $name [table::estimate $table $raw rise]}]] {lindex $item 0}]
# the input buffer and a branch driver take about 0.63 of Tmin
set lead [expr {0.75 * [table::estimate $table {0 0 0 0} rise]}]
set segment_times [segment_schedule $order $lead]
puts [format "mismatch: segment runs of %.3f ns, settings %s, the code changing at %s ns" [expr {[dict get $segment_times stop] * 1e9}] \
          [join $order ", "] [join [lmap t [lrange [dict get $segment_times changes] 1 end] {format %.3f [expr {$t * 1e9}]}] ", "]]

# the nominal run and one run a seed, two at once
set runs [list nominal [top_deck nominal $sources $times]]
foreach seed $seeds {
    lappend runs seed_$seed [segment_deck seed_$seed $seed $drawn $segment_times]
}
set run_cpu [spice::run_all $runs 2]

set nominal [mismatch::delays [top_edges nominal $times] $windows]
report_nominal $nominal
set nominal_offsets [offsets $nominal]

# delays of every seed, segment and setting, in the order of settings
set segment_windows [segment_windows $segment_times]
set pairs [lmap segment $segments {list ${segment}_in ${segment}_out}]
set handle [open seeds.csv w]
puts $handle "seed,segment,[join [lmap {name raw} $settings {format %s_rise_ps,%s_fall_ps $name $name}] ,]"
foreach seed $seeds {
    set rows [mismatch::segment_delays [segment_edges seed_$seed $segment_times $lead] $segment_windows $pairs]
    foreach {name raw} $settings {
        set row [lindex $rows [lsearch -exact $order $name]]
        foreach segment $segments pair $row {
            dict set delays $seed $segment $name $pair
        }
    }
    foreach segment $segments {
        set values {}
        foreach {name raw} $settings {
            foreach value [dict get $delays $seed $segment $name] {
                lappend values [format %.4f [expr {$value * 1e12}]]
            }
        }
        puts $handle "$seed,$segment,[join $values ,]"
    }
}
close $handle

# figures
set figures {}
set index 0
foreach {name raw} $settings {
    foreach edge {rise fall} column {0 1} {
        set groups {}
        set means {}
        foreach segment $segments {
            set group {}
            foreach seed $seeds {
                lappend group [lindex [dict get $delays $seed $segment $name] $column]
            }
            lappend groups $group
            lappend means [format %.2f [expr {[lindex [mismatch::spread $group] 0] * 1e12}]]
        }
        set sigma [mismatch::pooled $groups]
        set slave_sigma [mismatch::against_mean $sigma 4]
        set offset [lindex $nominal_offsets $index $column]
        set bound [mismatch::bound $offset $slave_sigma]
        puts [format "mismatch: %-9s %s, segment means %s ps, one segment sigma %.3f ps over %d draws, nominal offset %+.3f ps, slave less master 3 sigma %.3f ps, figure %.3f ps" \
                  $name $edge [join $means /] [expr {$sigma * 1e12}] [expr {[llength $seeds] * [llength $segments]}] \
                  [expr {$offset * 1e12}] [expr {3 * $slave_sigma * 1e12}] [expr {$bound * 1e12}]]
        puts [format "${name}_${edge}_sigma_ps = %.3f" [expr {$sigma * 1e12}]]
        puts [format "${name}_${edge}_3sigma_ps = %.3f" [expr {3 * $slave_sigma * 1e12}]]
        puts [format "${name}_${edge}_bound_ps = %.3f" [expr {$bound * 1e12}]]
        lappend figures [list "$name $edge" [expr {$bound * 1e12}]]
    }
    incr index
}
lassign [mismatch::worst $figures] where value
puts "mismatch: worst figure at $where"
puts [format "slave_3sigma_ps = %.3f" $value]
puts [format "seeds = %d" [llength $seeds]]
puts [format "draws = %d" [expr {[llength $seeds] * [llength $segments]}]]
puts [format "run_cpu_s = %.0f" $run_cpu]
puts [format "cpu_s = %.0f" [expr {[spice::cpu_seconds] - $cpu_start}]]
