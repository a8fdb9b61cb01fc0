# waveform measurements for the command benches
namespace eval measure {}

# wrdata file: one time column before every vector; all rows the same length
proc measure::read_wrdata {path names} {
    if {![file exists $path]} {
        error "measure: no waveform file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set width [expr {2 * [llength $names]}]
    set time {}
    foreach name $names {
        set column($name) {}
    }
    set row 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        incr row
        if {[llength $line] != $width} {
            error "measure: $path row $row has [llength $line] fields, not $width"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "measure: $path row $row has a field that is no number: $value"
            }
        }
        lappend time [lindex $line 0]
        set index 1
        foreach name $names {
            lappend column($name) [lindex $line $index]
            incr index 2
        }
    }
    if {$row < 2} {
        error "measure: $path holds fewer than two rows"
    }
    set result [dict create time $time]
    foreach name $names {
        dict set result $name $column($name)
    }
    return $result
}

# times where v crosses level, by linear interpolation; edge is rise or fall
proc measure::crossings {time values level edge} {
    if {$edge ni {rise fall}} {
        error "measure: edge must be rise or fall, not $edge"
    }
    if {[llength $time] != [llength $values]} {
        error "measure: time and values differ in length"
    }
    set found {}
    set previous_t [lindex $time 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $time 1 end] v [lrange $values 1 end] {
        if {$edge eq "rise"} {
            set hit [expr {$previous_v < $level && $v >= $level}]
        } else {
            set hit [expr {$previous_v > $level && $v <= $level}]
        }
        if {$hit} {
            lappend found [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $found
}

# for every reference edge, the delay to the first later edge of the other signal
proc measure::delays {reference later} {
    set result {}
    set index 0
    foreach start $reference {
        while {$index < [llength $later] && [lindex $later $index] <= $start} {
            incr index
        }
        if {$index >= [llength $later]} {
            break
        }
        lappend result [list $start [expr {[lindex $later $index] - $start}]]
    }
    return $result
}

# time at which a logic level rose for the last time and stayed high to the end, or -1
proc measure::held_high_since {time values level} {
    if {[llength $time] == 0 || [llength $time] != [llength $values]} {
        error "measure: no samples, or time and values differ in length"
    }
    if {[lindex $values end] < $level} {
        return -1
    }
    set rises [measure::crossings $time $values $level rise]
    if {[llength $rises] == 0} {
        # high from the first sample: it never rose in the run
        return -1
    }
    return [lindex $rises end]
}

# mean of the delays whose reference edge lies in [from, to]
proc measure::mean_delay {pairs from to} {
    set sum 0.0
    set count 0
    foreach pair $pairs {
        lassign $pair start delay
        if {$start >= $from && $start <= $to} {
            set sum [expr {$sum + $delay}]
            incr count
        }
    }
    if {$count == 0} {
        error "measure: no edge between $from and $to"
    }
    return [expr {$sum / $count}]
}

# time average of values over [from, to], trapezoidal
proc measure::average {time values from to} {
    if {$to <= $from} {
        error "measure: empty window $from to $to"
    }
    set area 0.0
    set previous_t {}
    foreach t $time v $values {
        if {$previous_t ne "" && $t > $from && $previous_t < $to} {
            set t0 [expr {max($previous_t, $from)}]
            set t1 [expr {min($t, $to)}]
            set slope [expr {($v - $previous_v) / ($t - $previous_t)}]
            set v0 [expr {$previous_v + $slope * ($t0 - $previous_t)}]
            set v1 [expr {$previous_v + $slope * ($t1 - $previous_t)}]
            set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        }
        set previous_t $t
        set previous_v $v
    }
    if {[lindex $time 0] > $from || [lindex $time end] < $to} {
        error "measure: window $from to $to lies outside the run"
    }
    return [expr {$area / ($to - $from)}]
}

# for every edge of the later signal, its delay from the reference edge nearest to it less expected
proc measure::nearest_delays {reference later expected} {
    if {[llength $reference] == 0} {
        error "measure: no reference edge"
    }
    set result {}
    set index 0
    foreach stop $later {
        set aim [expr {$stop - $expected}]
        while {$index + 1 < [llength $reference] &&
               abs([lindex $reference [expr {$index + 1}]] - $aim) <= abs([lindex $reference $index] - $aim)} {
            incr index
        }
        set start [lindex $reference $index]
        if {$start < $stop} {
            lappend result [list $start [expr {$stop - $start}]]
        }
    }
    return $result
}

# one edge in every cycle of the reference that lies in [from, to], each cycle taken
# from offset after a reference edge to offset after the next; a stop, a lost pulse or
# an extra one fails and names the cycle. Returns the number of cycles checked.
proc measure::one_edge_per_cycle {name reference edges offset from to} {
    set cycles 0
    set index 0
    set count [llength $edges]
    for {set i 0} {$i + 1 < [llength $reference]} {incr i} {
        set start [expr {[lindex $reference $i] + $offset}]
        set stop [expr {[lindex $reference [expr {$i + 1}]] + $offset}]
        if {[lindex $reference $i] < $from || $stop > $to} {
            continue
        }
        while {$index < $count && [lindex $edges $index] < $start} {
            incr index
        }
        set found 0
        while {$index + $found < $count && [lindex $edges [expr {$index + $found}]] < $stop} {
            incr found
        }
        if {$found != 1} {
            set last [expr {$count > 0 ? [format "%.3f ns" [expr {[lindex $edges end] * 1e9}]] : "none"}]
            error [format "measure: %s has %d edges in the cycle from %.3f to %.3f ns, not one (its last edge: %s)" \
                       $name $found [expr {$start * 1e9}] [expr {$stop * 1e9}] $last]
        }
        incr cycles
    }
    if {$cycles == 0} {
        error [format "measure: %s: no whole reference cycle from %.3f to %.3f ns" $name [expr {$from * 1e9}] [expr {$to * 1e9}]]
    }
    return $cycles
}

# narrowest low pulse, a fall to the next rise, with both edges in [from, to]
proc measure::min_low_pulse {falls rises from to} {
    set narrowest {}
    set index 0
    foreach fall $falls {
        if {$fall < $from} {
            continue
        }
        while {$index < [llength $rises] && [lindex $rises $index] <= $fall} {
            incr index
        }
        if {$index >= [llength $rises] || [lindex $rises $index] > $to} {
            break
        }
        set width [expr {[lindex $rises $index] - $fall}]
        if {$narrowest eq "" || $width < $narrowest} {
            set narrowest $width
        }
    }
    if {$narrowest eq ""} {
        error "measure: no low pulse between $from and $to"
    }
    return $narrowest
}

# value at time t, linear between samples; t must lie inside the run
proc measure::value_at {time values t} {
    if {[llength $time] < 2 || [llength $time] != [llength $values]} {
        error "measure: fewer than two samples, or time and values differ in length"
    }
    if {$t < [lindex $time 0] || $t > [lindex $time end]} {
        error "measure: time $t lies outside the run"
    }
    set low 0
    set high [expr {[llength $time] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $time $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $time $low]
    set t1 [lindex $time $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    return [expr {$t1 == $t0 ? $v0 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# First move of a code monitor away from the code it started at, as {sign time}:
# sign +1 up, -1 down, 0 with time -1 when it never moved. The monitor ramps from
# 0 to the start code as the bridges settle, so a move counts only once the
# monitor has stood within a quarter code of the start code; a monitor that never
# got there fails.
proc measure::first_move {time codes start} {
    if {[llength $time] != [llength $codes] || [llength $time] == 0} {
        error "measure: first_move needs as many codes as time points, and at least one"
    }
    set at_start 0
    foreach t $time v $codes {
        if {![string is double -strict $v]} {
            error "measure: first_move: code $v at $t is no number"
        }
        if {!$at_start} {
            set at_start [expr {abs($v - $start) < 0.25}]
            continue
        }
        if {abs($v - $start) > 0.5} {
            return [list [expr {$v > $start ? 1 : -1}] $t]
        }
    }
    if {!$at_start} {
        error "measure: first_move: the code monitor never reached the start code $start"
    }
    return {0 -1}
}

# peak-to-peak of the delays whose reference edge lies in [from, to]
proc measure::spread {pairs from to} {
    set delays {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "measure: a delay pair must hold a time and a delay, not {$pair}"
        }
        lassign $pair start delay
        if {![string is double -strict $start] || ![string is double -strict $delay]} {
            error "measure: the delay pair {$pair} holds no number"
        }
        if {$start >= $from && $start <= $to} {
            lappend delays $delay
        }
    }
    if {[llength $delays] < 2} {
        error "measure: [llength $delays] edges between $from and $to, fewer than two for a spread"
    }
    return [expr {[tcl::mathfunc::max {*}$delays] - [tcl::mathfunc::min {*}$delays]}]
}

# least-squares slope of y against x
proc measure::slope {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "measure: a slope needs as many y as x values, and at least two"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach x $xs y $ys {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "measure: the point $x $y holds no number"
        }
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set count [llength $xs]
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set xx 0.0
    set xy 0.0
    foreach x $xs y $ys {
        set xx [expr {$xx + ($x - $mean_x) ** 2}]
        set xy [expr {$xy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$xx == 0} {
        error "measure: every x is the same, so y has no slope against it"
    }
    return [expr {$xy / $xx}]
}

# Strobe edges in every cycle of the slave branch, from one of its rising edges to
# the next, with both edges in [from, to]. edges is a dict of edge lists by name, and
# each list must have exactly one edge in every cycle, so a stopped, lost or extra
# edge fails and names the cycle. Returns one dict per cycle: start, stop and the
# edge of every list.
proc measure::strobe_cycles {branch_rises edges from to} {
    if {[dict size $edges] == 0} {
        error "measure: strobe_cycles needs at least one edge list"
    }
    foreach a [lrange $branch_rises 0 end-1] b [lrange $branch_rises 1 end] {
        if {![string is double -strict $a] || ![string is double -strict $b] || $b <= $a} {
            error "measure: branch edges must be increasing numbers, not $a then $b"
        }
    }
    dict for {name list} $edges {
        set index($name) 0
    }
    set rows {}
    foreach start [lrange $branch_rises 0 end-1] stop [lrange $branch_rises 1 end] {
        if {$start < $from || $stop > $to} {
            continue
        }
        set row [dict create start $start stop $stop]
        dict for {name list} $edges {
            while {$index($name) < [llength $list] && [lindex $list $index($name)] < $start} {
                incr index($name)
            }
            set inside {}
            while {$index($name) < [llength $list] && [lindex $list $index($name)] < $stop} {
                lappend inside [lindex $list $index($name)]
                incr index($name)
            }
            if {[llength $inside] != 1} {
                error [format "measure: %s has %d edges in the cycle from %.3f to %.3f ns, not one" \
                           $name [llength $inside] [expr {$start * 1e9}] [expr {$stop * 1e9}]]
            }
            dict set row $name [lindex $inside 0]
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error [format "measure: no whole branch cycle from %.3f to %.3f ns" [expr {$from * 1e9}] [expr {$to * 1e9}]]
    }
    return $rows
}

# Quarter-cycle error of both slave edges over the cycles that start in [from, to],
# as {rise fall count}: the rising edge from the branch's rising edge (the cycle's
# start), the falling edge from the branch's falling edge, each less a quarter period
proc measure::quarter_errors {cycles period from to} {
    set rise 0.0
    set fall 0.0
    set count 0
    foreach cycle $cycles {
        set start [dict get $cycle start]
        if {$start < $from || $start > $to} {
            continue
        }
        set rise_delay [expr {[dict get $cycle slave_rise] - $start}]
        set fall_delay [expr {[dict get $cycle slave_fall] - [dict get $cycle branch_fall]}]
        if {$fall_delay <= 0} {
            error [format "measure: the slave fell before the branch in the cycle from %.3f ns" [expr {$start * 1e9}]]
        }
        set rise [expr {$rise + $rise_delay}]
        set fall [expr {$fall + $fall_delay}]
        incr count
    }
    if {$count == 0} {
        error "measure: no cycle starts between $from and $to"
    }
    return [list [expr {$rise / $count - $period / 4}] [expr {$fall / $count - $period / 4}] $count]
}

# Duty cycle of the strobe in every cycle that starts in [from, to] and has a next
# cycle: high time over the time to the next rising strobe edge
proc measure::duty_cycles {cycles from to} {
    set duties {}
    foreach cycle [lrange $cycles 0 end-1] next [lrange $cycles 1 end] {
        set start [dict get $cycle start]
        if {$start < $from || $start > $to || [dict get $next start] != [dict get $cycle stop]} {
            continue
        }
        set rise [dict get $cycle strobe_rise]
        set high [expr {[dict get $cycle strobe_fall] - $rise}]
        if {$high <= 0} {
            error [format "measure: the strobe fell before it rose in the cycle from %.3f ns" [expr {$start * 1e9}]]
        }
        lappend duties [expr {$high / ([dict get $next strobe_rise] - $rise)}]
    }
    if {[llength $duties] == 0} {
        error "measure: no two successive cycles start between $from and $to"
    }
    return $duties
}

# the duty cycle farthest from one half
proc measure::worst_duty {duties} {
    if {[llength $duties] == 0} {
        error "measure: no duty cycle to judge"
    }
    foreach duty $duties {
        if {![string is double -strict $duty] || [catch {expr {$duty * 1.0}}]} {
            error "measure: the duty cycle $duty is no number"
        }
    }
    set worst [lindex $duties 0]
    foreach duty $duties {
        if {abs($duty - 0.5) > abs($worst - 0.5)} {
            set worst $duty
        }
    }
    return $worst
}

# Lock code of a held window from {code error} samples, one per input cycle: the
# code whose mean line error lies nearest zero. Codes are rounded, and on a tie the
# lower code is taken.
proc measure::lock_code {samples} {
    if {[llength $samples] == 0} {
        error "measure: no sample of the held window"
    }
    set errors [dict create]
    foreach sample $samples {
        if {[llength $sample] != 2} {
            error "measure: a sample is {code error}, not {$sample}"
        }
        lassign $sample code value
        if {![string is double -strict $code] || ![string is double -strict $value] || [catch {expr {$code + $value}}]} {
            error "measure: the sample {$sample} holds no number"
        }
        dict lappend errors [expr {round($code)}] $value
    }
    set best {}
    foreach code [lsort -integer [dict keys $errors]] {
        set values [dict get $errors $code]
        set mean [expr {abs([tcl::mathop::+ {*}$values] / [llength $values])}]
        if {$best eq "" || $mean < $nearest} {
            set best $code
            set nearest $mean
        }
    }
    return $best
}

# Cycles of a dither, each given as {start code}: from the first cycle at or after
# from whose code, rounded, lies in [low, high] up to the first that leaves it.
# Returns the starts of those cycles.
proc measure::dither_window {cycles low high from} {
    set inside {}
    foreach cycle $cycles {
        lassign $cycle start code
        if {![string is double -strict $start] || ![string is double -strict $code]} {
            error "measure: the cycle {$cycle} holds no number"
        }
        if {$start < $from} {
            continue
        }
        set held [expr {round($code) >= $low && round($code) <= $high}]
        if {$held} {
            lappend inside $start
        } elseif {[llength $inside] > 0} {
            break
        }
    }
    if {[llength $inside] == 0} {
        error [format "measure: the code never came within %d to %d after %.3f ns" $low $high [expr {$from * 1e9}]]
    }
    return $inside
}
