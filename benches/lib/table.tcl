# segment table: delays of segments in a chain, driven and loaded by like segments
namespace eval table {
    variable parts {coarse 15 step 7 fine 16 half 1}
    variable clock_start 250e-12
    variable edge 25e-12
    # code change to the falling edge at the segment's input
    variable settle 15e-12
    variable margin 15e-12
    # low pulses of 3.2 and 1.6 GHz; a slot runs the longer first, as the shorter's
    # own high time then adds least
    variable pulse 156.25e-12
    variable pulses {312.5e-12 156.25e-12}
    variable runs {}
}

# raw code {C k f h} of a table row, and the row of a part and index
proc table::raw {part index} {
    switch -- $part {
        coarse { return [list $index 0 0 0] }
        step { return [list 0 $index 0 0] }
        fine { return [list 0 0 $index 0] }
        half { return [list 0 0 0 1] }
    }
    error "table: unknown part $part"
}

# raw code of a coarse code and x in half fine steps, as code::bits maps it
proc table::raw_of {coarse x} {
    if {![string is integer -strict $coarse] || ![string is integer -strict $x]
        || $coarse < 0 || $coarse > 15 || $x < 0 || $x > 256} {
        error "table: C $coarse x $x lies outside 0..15, 0..256"
    }
    if {$x == 256} {
        return [list $coarse 7 16 0]
    }
    return [list $coarse [expr {$x / 32}] [expr {($x % 32) / 2}] [expr {$x % 2}]]
}

# Rows up to coarse row coarse_top. A table cut below coarse row 15 keeps steps 0
# and 1 alone: it serves codes L below (coarse_top + 1)·U, and x stays below U,
# so below 64, in every one of them.
proc table::rows {{coarse_top 15}} {
    variable parts
    if {![string is integer -strict $coarse_top] || $coarse_top < 4 || $coarse_top > 15} {
        error "table: the highest coarse row must lie in 4..15, since U needs row 4, not $coarse_top"
    }
    set rows {}
    foreach {part top} $parts {
        if {$coarse_top < 15 && $part eq "coarse"} {
            set top $coarse_top
        } elseif {$coarse_top < 15 && $part eq "step"} {
            set top 1
        }
        for {set i [expr {$part eq "half" ? 1 : 0}]} {$i <= $top} {incr i} {
            lappend rows [list $part $i]
        }
    }
    return $rows
}

proc table::describe {raw} {
    lassign $raw coarse step loads half
    return "C $coarse tap $step loads $loads half $half"
}

# delay of a raw code from the parts, added up from code 0
proc table::estimate {table raw {edge rise}} {
    lassign $raw coarse step loads half
    set base [dict get $table $edge coarse 0]
    set delay [expr {[dict get $table $edge coarse $coarse] + [dict get $table $edge step $step] - $base
                     + [dict get $table $edge fine $loads] - $base}]
    if {$half} {
        set delay [expr {$delay + [dict get $table $edge half 1] - $base}]
    }
    return $delay
}

# Time from the rising input edge until the edge has left and every node that the
# next code selects has switched: the step chain and the coarse chain both run on
# past their taps. While the select bits change, the selects can pass any tap that
# a mix of old and new bits names, the highest being their OR, and a tap still on
# its way makes a glitch.
proc table::quiet {table raw next} {
    lassign $raw coarse step
    lassign $next next_coarse next_step
    return [expr {max([table::estimate $table $raw],
                      [table::estimate $table [list $coarse [expr {max($step, $next_step)}] 0 0]],
                      [table::estimate $table [list [expr {$coarse | $next_coarse}] 0 0 0]])}]
}

# the same for a segment not measured yet, half as long again as the first cut at ss_hot
proc table::quiet_bound {raw next} {
    lassign $raw coarse step loads half
    lassign $next next_coarse next_step
    set quiet [expr {max(100 + 26 * $coarse + 16 * max($step, $next_step) + 1.5 * $loads + $half,
                         100 + 26 * ($coarse | $next_coarse))}]
    return [expr {$quiet * 1e-12}]
}

# Times of one transient. A slot gives every segment of the chain one code, and
# a segment's code changes while it is quiet with its output high, so the fine
# node is low and a load switched on shares no charge with it. A low pulse of each
# width in pulses then runs down the chain. Every pulse follows a high time at
# least as long as itself, as in a clock of its rate, because a falling edge after
# 156 ps of high time came out up to 2.4 ps faster than one after a long idle (tt,
# C = 14). Source edges lead the edges they cause at the first segment by lead,
# give or take spread. Without a table the chain must be one segment long, timed
# by bounds.
proc table::schedule {table slots lead spread {pulses ""}} {
    variable clock_start
    variable edge
    variable settle
    variable margin
    variable pulse
    if {$pulses eq ""} {
        set pulses [list $pulse]
    }
    set count [llength [lindex $slots 0]]
    if {$table eq "" && $count != 1} {
        error "table: a chain of $count segments needs a table to time it"
    }

    # offsets of each segment's input behind the first, with their error
    set arrivals {}
    set quiets {}
    foreach slot $slots next [concat [lrange $slots 1 end] [list [lindex $slots end]]] {
        set rise 0.0
        set fall 0.0
        set error 0.0
        set row {}
        set quiet_row {}
        foreach raw $slot raw_next $next {
            lappend row [list $rise $fall $error]
            if {$table eq ""} {
                lappend quiet_row [table::quiet_bound $raw $raw_next]
                continue
            }
            lappend quiet_row [expr {1.05 * [table::quiet $table $raw $raw_next] + 5e-12}]
            set rise_delay [table::estimate $table $raw rise]
            set fall_delay [table::estimate $table $raw fall]
            set rise [expr {$rise + $rise_delay}]
            set fall [expr {$fall + $fall_delay}]
            set error [expr {$error + 0.03 * max($rise_delay, $fall_delay) + 3e-12}]
        }
        lappend arrivals $row
        lappend quiets $quiet_row
    }

    # Every node starts from zero with the supply ramp, and a chain takes as long as
    # its delay to settle, so the first edge waits for that before it starts.
    set start $clock_start
    if {$table ne ""} {
        set chain 0.0
        foreach raw [lindex $slots 0] {
            set chain [expr {$chain + [table::estimate $table $raw]}]
        }
        set start [expr {$start + 1.5 * $chain}]
    }

    # each slot's changes follow the last rising edge at each segment
    set rise_at [expr {$start + $edge / 2}]
    set changes {}
    set falls {}
    set rises {}
    for {set k 0} {$k <= [llength $slots]} {incr k} {
        set previous [expr {max($k - 1, 0)}]
        set row {}
        set fall_at -1
        for {set j 0} {$j < $count} {incr j} {
            lassign [lindex $arrivals $previous $j] rise_offset fall_offset error
            set change [expr {$rise_at + $lead + $spread + $rise_offset + $error + [lindex $quiets $previous $j] + $margin}]
            lappend row $change
            if {$k < [llength $slots]} {
                lassign [lindex $arrivals $k $j] rise_offset fall_offset error
                set fall_at [expr {max($fall_at, $change + $settle - $lead - $fall_offset + $error)}]
            }
        }
        lappend changes $row
        if {$k < [llength $slots]} {
            set slot_falls {}
            set slot_rises {}
            set at $fall_at
            foreach width $pulses {
                set at [expr {max($at, $rise_at + $width)}]
                lappend slot_falls $at
                set rise_at [expr {$at + $width}]
                lappend slot_rises $rise_at
            }
            lappend falls $slot_falls
            lappend rises $slot_rises
        }
    }
    return [dict create start $start changes $changes falls $falls rises $rises pulses $pulses]
}

# clock source: one rising edge to start, then a falling and a rising edge a pulse
proc table::clock_source {name times vdd} {
    variable edge
    set start [dict get $times start]
    set points "0 0 $start 0 [expr {$start + $edge}] $vdd"
    foreach slot_falls [dict get $times falls] slot_rises [dict get $times rises] {
        foreach fall $slot_falls rise $slot_rises {
            append points " [expr {$fall - $edge / 2}] $vdd [expr {$fall + $edge / 2}] 0"
            append points " [expr {$rise - $edge / 2}] 0 [expr {$rise + $edge / 2}] $vdd"
        }
    }
    return "$name src 0 pwl($points)"
}

# every code bit and its complement from its own source, code k from the k-th change
proc table::code_sources {prefix raws changes vdd} {
    set lines {}
    set codes {}
    foreach raw $raws {
        lappend codes [code::raw {*}$raw]
    }
    foreach name [code::names] index [lsearch -all [code::names] *] {
        foreach polarity {1 0} suffix {"" b} {
            set previous [lindex $codes 0 $index]
            set points "0 [expr {$previous == $polarity ? $vdd : 0}]"
            for {set k 1} {$k < [llength $codes]} {incr k} {
                set bit [lindex $codes $k $index]
                if {$bit != $previous} {
                    set at [lindex $changes $k]
                    append points " $at [expr {$previous == $polarity ? $vdd : 0}] [expr {$at + 10e-12}] [expr {$bit == $polarity ? $vdd : 0}]"
                    set previous $bit
                }
            }
            lappend lines "vcode_$prefix$name$suffix $prefix$name$suffix 0 pwl($points)"
        }
    }
    return $lines
}

# ports of a segment held at code 0
proc table::held_ports {} {
    set bits [code::raw 0 0 0 0]
    set ports {}
    foreach group [list {0 3} {4 11} {12 27} {28 28}] {
        lassign $group from to
        foreach polarity {1 0} {
            for {set i $from} {$i <= $to} {incr i} {
                lappend ports [expr {[lindex $bits $i] == $polarity ? "vdd" : "0"}]
            }
        }
    }
    return [join $ports " "]
}

# nodes of the chain: the first segment's input, then every segment's output
proc table::nodes {count} {
    set nodes {}
    for {set j 0} {$j <= $count} {incr j} {
        lappend nodes line$j
    }
    return $nodes
}

# Table runs take a charge tolerance of 1e-16 C, because at ff_cold the default of
# 1e-14 C gave rising delays 0.14 to 0.37 ps longer (0.05 ps at tt), over the 0.1 ps
# that the committed tables are held to. An empty tolerance leaves the default.
proc table::deck {title slots times vdd max_step {tolerance 1e-16}} {
    set count [llength [lindex $slots 0]]
    set changes [dict get $times changes]
    set deck [spice::preamble $title]
    if {$tolerance ne ""} {
        lappend deck ".option chgtol=$tolerance"
    }
    lappend deck [spice::include analog/spice/ks_segment.sp]
    lappend deck [spice::supply]
    lappend deck [table::clock_source vck $times $vdd]
    lappend deck "rsrc src ck_in 50"
    lappend deck "xinbuf ck_in ck_drive vdd 0 ks_inbuf"
    lappend deck "cdrive ck_drive 0 {1f*cfac*wire}"
    lappend deck "xdrive ck_drive line0 [table::held_ports] vdd 0 ks_segment"
    lappend deck "cline0 line0 0 {1f*cfac*wire}"
    # every master segment output carries the slave latch window's gate or its dummy
    for {set j 0} {$j <= $count} {incr j} {
        lappend deck "xwindow_load$j line$j window_load$j vdd 0 ks_inv"
        lappend deck "cwindow_load$j window_load$j 0 {0.15f*cfac*wire}"
    }
    for {set j 0} {$j < $count} {incr j} {
        set prefix s[expr {$j + 1}]_
        lappend deck "xseg[expr {$j + 1}] line$j line[expr {$j + 1}] [spice::segment_ports $prefix] vdd 0 ks_segment"
        lappend deck "cline[expr {$j + 1}] line[expr {$j + 1}] 0 {1f*cfac*wire}"
        set raws {}
        set times_j {}
        foreach slot $slots row [lrange $changes 0 end-1] {
            lappend raws [lindex $slot $j]
            lappend times_j [lindex $row $j]
        }
        lappend deck {*}[table::code_sources $prefix $raws $times_j $vdd]
    }
    # the next segment's input alone, as the rest of it never loads the last output
    lappend deck {*}[spice::segment_input line$count next]
    lappend deck ".tran 1p [tcl::mathfunc::max {*}[lindex $changes end]] 0 $max_step uic"
    return $deck
}

# Delays of every slot at every segment from the edges at its input and output,
# as {rise fall input_rise input_fall} for each of the slot's pulses. Each slot
# must hold exactly pulses falling and rising edges at either end, a falling edge
# first; anything else fails and names the code and the segment. Edges before the
# first source edge at start belong to the supply ramp.
proc table::delays {time waves level changes slots start {pulses 1}} {
    set count [expr {[llength $waves] - 1}]
    set edges {}
    foreach values $waves node [table::nodes $count] {
        foreach direction {rise fall} {
            set found {}
            foreach t [measure::crossings $time $values $level $direction] {
                if {$t > $start} {
                    lappend found $t
                }
            }
            dict set edges $node $direction $found
        }
    }

    # one rising edge to start, and nothing after a segment's last slot
    for {set j 0} {$j < $count} {incr j} {
        set first [lindex $changes 0 $j]
        set last [lindex $changes end $j]
        foreach node [list line$j line[expr {$j + 1}]] {
            set before {}
            foreach direction {rise fall} {
                foreach t [dict get $edges $node $direction] {
                    if {$t < $first} {
                        lappend before $direction
                    }
                    if {$t >= $last} {
                        error [format "table: %s has a %s edge at %.3f ns, after the last slot" $node $direction [expr {$t * 1e9}]]
                    }
                }
            }
            if {$before ne "rise"} {
                error "table: $node has the edges {$before} before the first slot, not one rising edge"
            }
        }
    }

    set expected [expr {$pulses == 1 ? "one" : $pulses}]
    set result {}
    for {set k 0} {$k + 1 < [llength $changes]} {incr k} {
        set row {}
        for {set j 0} {$j < $count} {incr j} {
            set from [expr {[lindex $changes $k $j] + 10e-12}]
            set to [lindex $changes [expr {$k + 1}] $j]
            set code [table::describe [lindex $slots $k $j]]
            foreach name {input output} node [list line$j line[expr {$j + 1}]] {
                foreach direction {rise fall} {
                    set inside {}
                    foreach t [dict get $edges $node $direction] {
                        if {$t >= $from && $t < $to} {
                            lappend inside $t
                        }
                    }
                    if {[llength $inside] != $pulses} {
                        error [format "table: code %s has %d %s edges at the %s of segment %d between %.3f and %.3f ns, not %s" \
                                   $code [llength $inside] $direction $name [expr {$j + 1}] [expr {$from * 1e9}] [expr {$to * 1e9}] $expected]
                    }
                    set at($name,$direction) $inside
                }
            }
            set slot {}
            foreach in_fall $at(input,fall) in_rise $at(input,rise) out_fall $at(output,fall) out_rise $at(output,rise) {
                if {!($in_fall < $in_rise && $out_fall < $out_rise && $in_fall < $out_fall && $in_rise < $out_rise)} {
                    error "table: code $code has its edges out of order at segment [expr {$j + 1}]"
                }
                lappend slot [list [expr {$out_rise - $in_rise}] [expr {$out_fall - $in_fall}] $in_rise $in_fall]
            }
            lappend row $slot
        }
        lappend result $row
    }
    return $result
}

# Slots, simulated length, points and CPU of a transient. The idle time is the
# high time before each slot's first pulse beyond the width of that pulse, which
# the schedule spends waiting for the codes to change.
proc table::run_summary {times count points cpu} {
    variable edge
    set idle 0.0
    set previous [expr {[dict get $times start] + $edge / 2}]
    foreach slot_falls [dict get $times falls] slot_rises [dict get $times rises] {
        set width [lindex [dict get $times pulses] 0]
        set idle [expr {$idle + max(0.0, [lindex $slot_falls 0] - $previous - $width)}]
        set previous [lindex $slot_rises end]
    }
    set end [tcl::mathfunc::max {*}[lindex [dict get $times changes] end]]
    return [dict create slots [llength [dict get $times falls]] segments $count end $end idle $idle points $points cpu $cpu]
}

proc table::describe_run {name} {
    variable runs
    if {![dict exists $runs $name]} {
        error "table: no transient $name was run"
    }
    set run [dict get $runs $name]
    return [format "%s: %d slots on %d segments, %.2f ns, %.2f ns of it idle, %d points, %.0f s of CPU" $name \
                [dict get $run slots] [dict get $run segments] [expr {[dict get $run end] * 1e9}] \
                [expr {[dict get $run idle] * 1e9}] [dict get $run points] [dict get $run cpu]]
}

# Run one transient over a list of slots, the first also as a warm-up. Returns
# {rise fall} per segment, slot and pulse, and sets latency to the shortest and
# longest time from a source edge to the edge it causes at the first segment.
proc table::transient {name table slots lead spread vdd max_step {latency_var ""} {pulses ""} {tolerance 1e-16}} {
    set slots [concat [list [lindex $slots 0]] $slots]
    set times [table::schedule $table $slots $lead $spread $pulses]
    set deck [table::deck "segment table, $name" $slots $times $vdd $max_step $tolerance]
    set nodes [table::nodes [llength [lindex $slots 0]]]
    set vectors {}
    foreach node $nodes {
        lappend vectors v($node)
    }
    lappend deck ".control" "option method=trap" "run" "wrdata $name.wave [join $vectors]" ".endc" ".end"
    set cpu [spice::run $name $deck]
    set wave [measure::read_wrdata $name.wave $nodes]
    variable runs
    dict set runs $name [table::run_summary $times [llength [lindex $slots 0]] [llength [dict get $wave time]] $cpu]
    set waves {}
    foreach node $nodes {
        lappend waves [dict get $wave $node]
    }
    set measured [table::delays [dict get $wave time] $waves [expr {$vdd / 2}] [dict get $times changes] $slots \
                      [dict get $times start] [llength [dict get $times pulses]]]
    set result {}
    set latencies {}
    foreach row $measured slot_falls [dict get $times falls] slot_rises [dict get $times rises] {
        set delays {}
        foreach segment $row {
            set pairs {}
            foreach pulse $segment {
                lappend pairs [lrange $pulse 0 1]
            }
            lappend delays $pairs
        }
        lappend result $delays
        foreach pulse [lindex $row 0] fall $slot_falls rise $slot_rises {
            lassign $pulse - - rise_at fall_at
            lappend latencies [expr {$rise_at - $rise}] [expr {$fall_at - $fall}]
        }
    }
    if {$latency_var ne ""} {
        upvar $latency_var latency
        set latency [list [tcl::mathfunc::min {*}$latencies] [tcl::mathfunc::max {*}$latencies]]
    }
    return [lrange $result 1 end]
}

# Slots of a chain from a list of raw codes, each {first index, codes}. Neighbouring
# codes share a slot, so a slot is about as long as each of its codes needs. The
# slots rise and fall again in delay, so the edges that open and close the run
# cross a short chain.
proc table::arrange {table raws count} {
    set groups {}
    for {set i 0} {$i < [llength $raws]} {incr i $count} {
        set slot [lrange $raws $i [expr {$i + $count - 1}]]
        while {[llength $slot] < $count} {
            lappend slot [lindex $slot end]
        }
        set length 0.0
        foreach raw $slot {
            set length [expr {max($length, [table::estimate $table $raw])}]
        }
        lappend groups [list $length $i $slot]
    }
    set groups [lsort -real -index 0 $groups]
    set order {}
    foreach parity {0 1} {
        set part {}
        for {set g $parity} {$g < [llength $groups]} {incr g 2} {
            lappend part [lrange [lindex $groups $g] 1 2]
        }
        lappend order {*}[expr {$parity ? [lreverse $part] : $part}]
    }
    return $order
}

# The carry runs take the default charge tolerance at tt alone, where it saved a
# tenth of their CPU. At ss_hot it saved nothing, and at ff_cold it moved Tmax by
# 0.8 ps and the smallest calibrated step by 0.33 ps, more than the 1.5 ps time
# step's own error there, so every other corner keeps 1e-16 C.
proc table::carry_tolerance {corner} {
    return [expr {$corner eq "tt" ? "" : 1e-16}]
}

# delays of a list of raw codes on a chain of segments, a code a segment and slot,
# as {rise fall} for each pulse
proc table::codes {name table raws count lead spread vdd max_step {pulses ""} {tolerance 1e-16}} {
    set order [table::arrange $table $raws $count]
    set slots {}
    foreach group $order {
        lappend slots [lindex $group 1]
    }
    foreach group $order row [table::transient $name $table $slots $lead $spread $vdd $max_step "" $pulses $tolerance] {
        set i [lindex $group 0]
        foreach pairs $row {
            set delay($i) $pairs
            incr i
        }
    }
    set result {}
    for {set i 0} {$i < [llength $raws]} {incr i} {
        lappend result $delay($i)
    }
    return $result
}

# the parts table at one low pulse, of every row up to coarse row coarse_top
proc table::measure {name vdd max_step {latency_var ""} {pulse 156.25e-12} {coarse_top 15}} {
    if {$latency_var ne ""} {
        upvar $latency_var latency
    }
    return [lindex [table::measure_pulses $name $vdd $max_step [list $pulse] latency $coarse_top] 0]
}

# Parts tables at each low pulse in pulses, from one transient of one segment
# timed by bounds: every row, rising and falling.
proc table::measure_pulses {name vdd max_step pulses {latency_var ""} {coarse_top 15}} {
    set slots [table::row_slots $coarse_top]
    # an input stage and a segment at code 0 lie between the source and the segment
    set delays [table::transient $name "" $slots 30e-12 100e-12 $vdd $max_step latency $pulses]
    if {$latency_var ne ""} {
        upvar $latency_var latency_out
        set latency_out $latency
    }
    return [table::parts $slots $delays [llength $pulses] $coarse_top]
}

# slots of the table rows; code 0 is the first row of three parts and runs once
proc table::row_slots {{coarse_top 15}} {
    set slots {}
    foreach row [table::rows $coarse_top] {
        set slot [list [table::raw {*}$row]]
        if {$slot ni $slots} {
            lappend slots $slot
        }
    }
    return $slots
}

# one parts table for each pulse from the delays of the row slots
proc table::parts {slots delays count {coarse_top 15}} {
    if {[llength $delays] != [llength $slots]} {
        error "table: [llength $delays] slots measured, not [llength $slots]"
    }
    set tables {}
    for {set index 0} {$index < $count} {incr index} {
        set table [dict create]
        foreach row [table::rows $coarse_top] {
            lassign $row part row_index
            set slot [lsearch -exact $slots [list [table::raw {*}$row]]]
            set pair [lindex $delays $slot 0 $index]
            if {[llength $pair] != 2} {
                error "table: no delays of $part $row_index at pulse [expr {$index + 1}]"
            }
            lassign $pair rise fall
            dict set table rise $part $row_index $rise
            dict set table fall $part $row_index $fall
        }
        lappend tables $table
    }
    return $tables
}

proc table::write {path table corner {pulse ""} {coarse_top 15}} {
    set title "# kiel-strobe segment table, corner $corner, written by benches/lib/table.tcl (schematic"
    if {$pulse ne ""} {
        append title [format ", %.2f ps low pulse" [expr {$pulse * 1e12}]]
    }
    if {$coarse_top < 15} {
        append title ", coarse rows 0 to $coarse_top and steps 0 and 1 only"
    }
    set lines [list "$title)" "part,index,delay_ps"]
    foreach edge {rise fall} prefix {"" fall_} {
        foreach row [table::rows $coarse_top] {
            lassign $row part index
            if {![dict exists $table $edge $part $index]} {
                error "table: no $edge delay for $part $index"
            }
            set delay [dict get $table $edge $part $index]
            if {![string is double -strict $delay] || [catch {expr {$delay > 0}} positive] || !$positive} {
                error "table: the $edge delay of $part $index is no positive number: $delay"
            }
            lappend lines [format "%s%s,%d,%.3f" $prefix $part $index [expr {$delay * 1e12}]]
        }
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# codes {C x} from the curve analysis's plan; its own lines are passed on
proc table::plan_codes {text} {
    set codes {}
    foreach row [split [string trim $text] \n] {
        if {[regexp {^code (\d+) (\d+)$} $row -> coarse x]} {
            table::raw_of $coarse $x
            lappend codes [list $coarse $x]
        } elseif {[string match "line: *" $row]} {
            puts $row
        } elseif {$row ne ""} {
            error "table: the plan printed a line that is no code: $row"
        }
    }
    return $codes
}

# measured codes for the curve analysis, in ps; no codes starts the file
proc table::append_measured {path codes delays} {
    if {[llength $codes] != [llength $delays]} {
        error "table: [llength $codes] codes but [llength $delays] delays"
    }
    if {[llength $codes] == 0} {
        set handle [open $path w]
        puts $handle "coarse,x,rise_ps,fall_ps"
        close $handle
        return
    }
    set lines {}
    foreach pair $codes delay $delays {
        lassign $delay rise fall
        lappend lines [format "%d,%d,%.3f,%.3f" {*}$pair [expr {$rise * 1e12}] [expr {$fall * 1e12}]]
    }
    set handle [open $path a]
    puts $handle [join $lines \n]
    close $handle
}

# a table as table::write wrote it, in seconds; every row must be there
proc table::read {path} {
    if {![file exists $path]} {
        error "table: no table $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    set table [dict create]
    set header 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {!$header} {
            if {$line ne "part,index,delay_ps"} {
                error "table: $path starts with $line, not the header part,index,delay_ps"
            }
            set header 1
            continue
        }
        if {![regexp {^(fall_)?(coarse|step|fine|half),(\d+),([0-9.]+)$} $line -> prefix part index delay]
            || ![string is double -strict $delay] || $delay <= 0} {
            error "table: $path has a row that is no part, index and positive delay: $line"
        }
        dict set table [expr {$prefix eq "" ? "rise" : "fall"}] $part $index [expr {$delay * 1e-12}]
    }
    foreach edge {rise fall} {
        foreach row [table::rows] {
            lassign $row part index
            if {![dict exists $table $edge $part $index]} {
                error "table: $path has no $edge row for $part $index"
            }
        }
    }
    return $table
}

# The corner's segment table at the 156.25 ps pulse that a bench takes its codes and
# times from: at wire 1 the committed one, which bench line holds to its own run; at
# any other wire load one measured here up to coarse row coarse_top, as the committed
# tables hold wire 1. A path given also receives the table, copied or written.
proc table::corner_table {root corner vdd max_step {coarse_top 15} {path ""}} {
    if {[spice::wire] == 1} {
        set committed [file join $root model tables ${corner}_156.csv]
        set table [table::read $committed]
        if {$path ne ""} {
            file copy -force $committed $path
        }
        return $table
    }
    if {$path eq ""} {
        set path table_wire.csv
    }
    puts "table: wire [spice::wire], so this bench measures its own table at the 156.25 ps pulse"
    set table [table::measure [file rootname [file tail $path]] $vdd $max_step "" 156.25e-12 $coarse_top]
    table::write $path $table $corner 156.25e-12 $coarse_top
    return $table
}

# largest difference of two tables over the rows of both edges, with its row:
# {seconds "edge part index"}; a row missing from either fails
proc table::difference {a b {coarse_top 15}} {
    set worst 0.0
    set where ""
    foreach edge {rise fall} {
        foreach row [table::rows $coarse_top] {
            lassign $row part index
            foreach table [list $a $b] label {first second} {
                if {![dict exists $table $edge $part $index]} {
                    error "table: the $label table has no $edge row for $part $index"
                }
            }
            set difference [expr {abs([dict get $a $edge $part $index] - [dict get $b $edge $part $index])}]
            if {$where eq "" || $difference > $worst} {
                set worst $difference
                set where "$edge $part $index"
            }
        }
    }
    return [list $worst $where]
}

# coarse radix U in codes of L, as the controller's model estimates it from a table
proc table::radix {table} {
    set unit [expr {([dict get $table rise coarse 4] - [dict get $table rise coarse 0]) / 4.0}]
    set fine [expr {([dict get $table rise fine 16] - [dict get $table rise fine 0]) / 16.0}]
    return [expr {max(1, round($unit / ($fine / 2)))}]
}

# the L whose rising segment delay lies nearest target, the lower L on a tie, as {L U raw delay}
proc table::lock_code {table target} {
    set radix [table::radix $table]
    set best {}
    for {set linear 0} {$linear <= 15 * $radix + 256} {incr linear} {
        set raw [table::raw_of {*}[code::split $linear $radix]]
        set delay [table::estimate $table $raw]
        if {$best eq "" || abs($delay - $target) < abs([lindex $best 3] - $target)} {
            set best [list $linear $radix $raw $delay]
        }
    }
    return $best
}
