# threshold draws, and the slave against the mean master segment
namespace eval mismatch {}

# The one rising and one falling edge of a node inside a setting's window {from to},
# the fall ahead of the rise; any other count, or an edge time that is no number, fails.
proc mismatch::window_edges {edges node from to index} {
    set result {}
    foreach direction {rise fall} {
        set inside {}
        foreach t [dict get $edges $node $direction] {
            if {![string is double -strict $t]} {
                error "mismatch: $node has an edge time that is no number: $t"
            }
            if {$t >= $from && $t < $to} {
                lappend inside $t
            }
        }
        if {[llength $inside] != 1} {
            error [format "mismatch: setting %d has %d %s edges at %s between %.3f and %.3f ns, not one" \
                       $index [llength $inside] $direction $node [expr {$from * 1e9}] [expr {$to * 1e9}]]
        }
        lappend result [lindex $inside 0]
    }
    lassign $result rise fall
    if {$fall >= $rise} {
        error "mismatch: setting $index rises ahead of its fall at $node"
    }
    return $result
}

# Every ASAP7 device of a netlist gets its own threshold offset, drawn by ngspice
# when it expands the instance, with a sigma of sigma over the root of its fins.
# Returns the text and the number of devices drawn.
proc mismatch::draw {text sigma} {
    if {![string is double -strict $sigma] || $sigma <= 0} {
        error "mismatch: the sigma must be a positive number, not $sigma"
    }

    # continuation lines joined, so a device's nfin is on its own line
    set lines {}
    foreach line [split $text \n] {
        set trimmed [string trimleft $line]
        if {[string index $trimmed 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $trimmed 1 end]"
        } else {
            lappend lines $line
        }
    }

    set count 0
    set drawn {}
    foreach line $lines {
        if {[regexp -nocase {^\s*n} $line]} {
            if {![regexp -nocase {^\s*n\S*(\s+\S+){4}\s+[np]mos_(rvt|lvt|slvt|sram)(\s.*)?$} $line -> - - parameters]} {
                error "mismatch: a device line names no ASAP7 device: $line"
            }
            if {![regexp -nocase {(^|\s)nfin\s*=\s*([0-9]+)(\s|$)} $parameters -> - fins -] || $fins < 1} {
                error "mismatch: a device has no whole nfin: $line"
            }
            if {[regexp -nocase {delvtrand} $parameters]} {
                error "mismatch: a device already carries a threshold offset: $line"
            }
            append line [format " delvtrand={agauss(0,%.6g,1)}" [expr {$sigma / sqrt($fins)}]]
            incr count
        }
        lappend drawn $line
    }
    if {$count == 0} {
        error "mismatch: the netlist holds no device"
    }
    return [list [join $drawn \n] $count]
}

# Delays of each setting from the edges of the four nodes, each a dict of rise and
# fall times. Every window {from to} must hold exactly one falling edge and then one
# rising edge at every node, the input's ahead of the output's; anything else
# fails and names the setting. Returns {master_rise master_fall slave_rise
# slave_fall} per window, the master as the mean of its four segments.
proc mismatch::delays {edges windows} {
    set nodes {ck_master ck_line ck_slave slave_out}
    foreach node $nodes {
        if {![dict exists $edges $node rise] || ![dict exists $edges $node fall]} {
            error "mismatch: no edges of $node"
        }
    }
    set result {}
    set index 0
    foreach window $windows {
        incr index
        if {[llength $window] != 2} {
            error "mismatch: a window must be {from to}, not {$window}"
        }
        lassign $window from to
        foreach node $nodes {
            lassign [mismatch::window_edges $edges $node $from $to $index] at($node,rise) at($node,fall)
        }
        foreach {input output} {ck_master ck_line ck_slave slave_out} {
            foreach direction {rise fall} {
                if {$at($output,$direction) <= $at($input,$direction)} {
                    error "mismatch: setting $index has its $direction edge at $output ahead of $input"
                }
            }
        }
        set row {}
        foreach {input output share} {ck_master ck_line 4 ck_slave slave_out 1} {
            foreach direction {rise fall} {
                lappend row [expr {($at($output,$direction) - $at($input,$direction)) / $share}]
            }
        }
        lappend result $row
    }
    return $result
}

# mean and sample standard deviation
proc mismatch::spread {values} {
    if {[llength $values] < 2} {
        error "mismatch: [llength $values] values, fewer than two for a spread"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "mismatch: $value is no number"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / [llength $values]}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ([llength $values] - 1))}]]
}

# the {name value} pair with the largest value, the first on a tie
proc mismatch::worst {pairs} {
    if {[llength $pairs] == 0} {
        error "mismatch: nothing to pick the worst of"
    }
    set worst {}
    foreach pair $pairs {
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 1]]} {
            error "mismatch: {$pair} is no name and number"
        }
        if {$worst eq "" || [lindex $pair 1] > [lindex $worst 1]} {
            set worst $pair
        }
    }
    return $worst
}

# Delays of segments run side by side, each an {input output} pair of nodes, from
# the edges of every node. Each window {from to} must hold exactly one falling and
# then one rising edge at every node, the output's after the input's. Returns per
# window a {rise fall} pair for each segment.
proc mismatch::segment_delays {edges windows pairs} {
    if {[llength $pairs] == 0} {
        error "mismatch: no segments to measure"
    }
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "mismatch: a segment must be {input output}, not {$pair}"
        }
        foreach node $pair {
            if {![dict exists $edges $node rise] || ![dict exists $edges $node fall]} {
                error "mismatch: no edges of $node"
            }
        }
    }
    set result {}
    set index 0
    foreach window $windows {
        incr index
        if {[llength $window] != 2} {
            error "mismatch: a window must be {from to}, not {$window}"
        }
        lassign $window from to
        set row {}
        foreach pair $pairs {
            foreach node $pair {
                lassign [mismatch::window_edges $edges $node $from $to $index] at($node,rise) at($node,fall)
            }
            lassign $pair input output
            set delays {}
            foreach direction {rise fall} {
                if {$at($output,$direction) <= $at($input,$direction)} {
                    error "mismatch: setting $index has its $direction edge at $output ahead of $input"
                }
                lappend delays [expr {$at($output,$direction) - $at($input,$direction)}]
            }
            lappend row $delays
        }
        lappend result $row
    }
    return $result
}

# Standard deviation pooled over groups, each about its own mean, with N - k
# degrees of freedom for N values in k groups
proc mismatch::pooled {groups} {
    if {[llength $groups] == 0} {
        error "mismatch: no groups to pool"
    }
    set squares 0.0
    set count 0
    foreach group $groups {
        if {[llength $group] < 2} {
            error "mismatch: a group of [llength $group] values, fewer than two for a spread"
        }
        lassign [mismatch::spread $group] mean sigma
        set squares [expr {$squares + $sigma ** 2 * ([llength $group] - 1)}]
        incr count [llength $group]
    }
    return [expr {sqrt($squares / ($count - [llength $groups]))}]
}

# sigma of one draw less the mean of count others, every draw of sigma
proc mismatch::against_mean {sigma count} {
    if {![string is double -strict $sigma] || $sigma < 0} {
        error "mismatch: the sigma must be a number of at least zero, not $sigma"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "mismatch: the mean must be of at least one draw, not $count"
    }
    return [expr {$sigma * sqrt(1.0 + 1.0 / $count)}]
}

# the figure of one edge and setting: the mean offset's size and 3 sigma
proc mismatch::bound {mean sigma} {
    foreach value [list $mean $sigma] {
        if {![string is double -strict $value]} {
            error "mismatch: $value is no number"
        }
    }
    if {$sigma < 0} {
        error "mismatch: a negative sigma, $sigma"
    }
    return [expr {abs($mean) + 3 * $sigma}]
}
