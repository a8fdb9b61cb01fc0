# strobe pulses, edge bands and latched codes for the glitch bench
namespace eval strobe {
    variable levels {low 0.2 mid 0.5 high 0.8}
}

# rising and falling edges of a wave at 20, 50 and 80 % of the supply
proc strobe::edges {time values vdd} {
    variable levels
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "strobe: the supply must be a positive number, not $vdd"
    }
    if {[llength $time] < 2 || [llength $time] != [llength $values]} {
        error "strobe: fewer than two samples, or time and values differ in length"
    }
    set result [dict create]
    foreach {level fraction} $levels {
        foreach direction {rise fall} {
            dict set result $level $direction [measure::crossings $time $values [expr {$fraction * $vdd}] $direction]
        }
    }
    return $result
}

# Edges of a sorted list in each slot from start i to start i + 1; the last slot
# is as long as the one before it. Edges outside every slot are dropped.
proc strobe::slots {starts edges} {
    if {[llength $starts] < 2} {
        error "strobe: slots need at least two starts"
    }
    foreach a [lrange $starts 0 end-1] b [lrange $starts 1 end] {
        if {![string is double -strict $a] || ![string is double -strict $b] || $b <= $a} {
            error "strobe: slot starts must be increasing numbers, not $a then $b"
        }
    }
    set ends [lrange $starts 1 end]
    lappend ends [expr {2 * [lindex $starts end] - [lindex $starts end-1]}]
    set result {}
    set index 0
    set count [llength $edges]
    foreach start $starts stop $ends {
        while {$index < $count && [lindex $edges $index] < $start} {
            incr index
        }
        set inside {}
        while {$index < $count && [lindex $edges $index] < $stop} {
            lappend inside [lindex $edges $index]
            incr index
        }
        lappend result $inside
    }
    return $result
}

# Pulses of every cycle, each cycle given as {reference_rise reference_fall
# rise_expected fall_expected} with the expected values as delays. A cycle owns a
# period of rising edges centred on its expected rise and one of falling edges
# centred on its expected fall, and a whole pulse has exactly one edge of each
# direction at each level there. Otherwise the cycle counts its largest excess or
# shortfall, so a lost pulse, a notch and a runt that crosses one level count
# once; an extra pulse in the low phase counts in the two cycles that own its
# edges. Returns {pulses rise_delay fall_delay} per cycle, with the mid-level
# delays, empty unless the pulse is whole.
proc strobe::pulses {cycles edges} {
    variable levels
    if {[llength $cycles] < 2} {
        error "strobe: at least two cycles are needed"
    }
    foreach {level fraction} $levels {
        foreach direction {rise fall} {
            if {![dict exists $edges $level $direction]} {
                error "strobe: no $direction edges at the $level level"
            }
        }
    }
    foreach cycle $cycles {
        if {[llength $cycle] != 4} {
            error "strobe: a cycle is {reference_rise reference_fall rise_expected fall_expected}, not {$cycle}"
        }
        foreach value $cycle {
            if {![string is double -strict $value]} {
                error "strobe: the cycle {$cycle} holds no number"
            }
        }
    }

    # slots centred on the expected edges, half a period either side
    set count [llength $cycles]
    foreach direction {rise fall} column {0 1} expected {2 3} {
        set starts {}
        for {set i 0} {$i < $count} {incr i} {
            set reference [lindex $cycles $i $column]
            if {$i + 1 < $count} {
                set period [expr {[lindex $cycles [expr {$i + 1}] $column] - $reference}]
            } else {
                set period [expr {$reference - [lindex $cycles [expr {$i - 1}] $column]}]
            }
            lappend starts [expr {$reference + [lindex $cycles $i $expected] - $period / 2.0}]
        }
        foreach {level fraction} $levels {
            set found($direction,$level) [strobe::slots $starts [dict get $edges $level $direction]]
        }
    }

    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set pulses 0
        foreach direction {rise fall} {
            foreach {level fraction} $levels {
                set pulses [expr {max($pulses, abs([llength [lindex $found($direction,$level) $i]] - 1))}]
            }
        }
        if {$pulses > 0} {
            lappend result [list $pulses {} {}]
            continue
        }
        lappend result [list 0 \
                            [expr {[lindex $found(rise,mid) $i 0] - [lindex $cycles $i 0]}] \
                            [expr {[lindex $found(fall,mid) $i 0] - [lindex $cycles $i 1]}]]
    }
    return $result
}

# Steady delay of every code from {code delay} samples, as code -> {mean spread count}
proc strobe::steady {samples} {
    set delays [dict create]
    foreach sample $samples {
        if {[llength $sample] != 2 || ![string is double -strict [lindex $sample 1]]} {
            error "strobe: a sample is {code delay}, not {$sample}"
        }
        dict lappend delays [lindex $sample 0] [lindex $sample 1]
    }
    set result [dict create]
    dict for {code values} $delays {
        set sum 0.0
        foreach value $values {
            set sum [expr {$sum + $value}]
        }
        dict set result $code [list [expr {$sum / [llength $values]}] \
                                   [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}] \
                                   [llength $values]]
    }
    return $result
}

# The band an edge may take while the slave moves among codes: from the shortest
# to the longest steady delay of those codes, widened by the tolerance. A code
# with no steady delay cannot be judged and fails.
proc strobe::band {codes steady tolerance} {
    if {[llength $codes] == 0} {
        error "strobe: a band needs at least one code"
    }
    if {![string is double -strict $tolerance] || $tolerance < 0} {
        error "strobe: the tolerance must be a number of at least zero, not $tolerance"
    }
    set delays {}
    foreach code $codes {
        if {![dict exists $steady $code]} {
            error "strobe: code $code has no steady delay"
        }
        lappend delays [lindex [dict get $steady $code] 0]
    }
    return [list [expr {[tcl::mathfunc::min {*}$delays] - $tolerance}] [expr {[tcl::mathfunc::max {*}$delays] + $tolerance}]]
}

# logic levels of sampled voltages: 0 below 30 % of the supply, 1 above 70 %, x between
proc strobe::bits {values vdd} {
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "strobe: the supply must be a positive number, not $vdd"
    }
    set bits {}
    foreach value $values {
        if {![string is double -strict $value]} {
            error "strobe: the sample $value is no number"
        }
        if {$value < 0.3 * $vdd} {
            lappend bits 0
        } elseif {$value > 0.7 * $vdd} {
            lappend bits 1
        } else {
            lappend bits x
        }
    }
    return $bits
}

# number of edges in each slot, the slots as in strobe::slots
proc strobe::counts {starts edges} {
    set result {}
    foreach inside [strobe::slots $starts $edges] {
        lappend result [llength $inside]
    }
    return $result
}
