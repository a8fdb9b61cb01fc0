# code window of the master: when a new code must reach the code drivers
namespace eval window {}

# the input edge that a decision samples: the second rise of ck_master after the ck_div rise
proc window::sampled_edge {div_rise master_rises} {
    if {![string is double -strict $div_rise]} {
        error "window: the ck_div edge is no number: $div_rise"
    }
    set later {}
    foreach rise $master_rises {
        if {$rise > $div_rise} {
            lappend later $rise
        }
    }
    if {[llength $later] < 2} {
        error [format "window: fewer than two ck_master edges after the ck_div edge at %.3f ns" [expr {$div_rise * 1e9}]]
    }
    return [lindex $later 1]
}

# the first edge of later that follows start, so a lost edge fails instead of pairing with the next one
proc window::first_after {start later limit} {
    foreach edge $later {
        if {$edge > $start} {
            if {$edge - $start > $limit} {
                error [format "window: no edge within %.1f ps of %.3f ns" [expr {$limit * 1e12}] [expr {$start * 1e9}]]
            }
            return $edge
        }
    }
    error [format "window: no edge after %.3f ns" [expr {$start * 1e9}]]
}

# 1 when every delay lies within tolerance of the same delay under the new code
proc window::settled {delays reference tolerance} {
    if {[llength $delays] != [llength $reference] || [llength $delays] == 0} {
        error "window: [llength $delays] delays against [llength $reference] of the new code"
    }
    foreach delay $delays expected $reference {
        if {![string is double -strict $delay] || ![string is double -strict $expected]} {
            error "window: a delay is no number: $delay, $expected"
        }
        if {abs($delay - $expected) > $tolerance} {
            return 0
        }
    }
    return 1
}

# The bracket {short long} holds the lead that gives the new code's delay: short
# fails and long passes. A run at lead narrows it.
proc window::narrow {bracket lead passed} {
    lassign $bracket short long
    if {$lead <= $short || $lead >= $long} {
        error "window: lead $lead lies outside the bracket $bracket"
    }
    return [expr {$passed ? [list $short $lead] : [list $lead $long]}]
}

# latest arrival after the ck_div edge that leaves the master its lead
proc window::deadline {sampled lead driver} {
    foreach value [list $sampled $lead $driver] {
        if {![string is double -strict $value] || $value < 0} {
            error "window: sampled edge, lead and driver delay must be numbers of zero or more, not $sampled $lead $driver"
        }
    }
    set deadline [expr {$sampled - $lead - $driver}]
    if {$deadline <= 0} {
        error "window: the lead and driver ($lead, $driver) leave no time before the sampled edge at $sampled"
    }
    return $deadline
}

# code_deadline of the logic's SDC, in ps; the SDC's own commands do nothing here
proc window::sdc_deadline {path} {
    if {![file exists $path]} {
        error "window: no SDC at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set sdc [interp create -safe]
    $sdc eval {proc unknown {args} {return ""}}
    set failed [catch {$sdc eval $text} message]
    set found [expr {!$failed && [$sdc eval {info exists code_deadline}]}]
    set deadline [expr {$found ? [$sdc eval {set code_deadline}] : ""}]
    interp delete $sdc
    if {$failed} {
        error "window: $path does not evaluate: $message"
    }
    if {!$found} {
        error "window: $path sets no code_deadline"
    }
    if {![string is double -strict $deadline] || $deadline <= 0} {
        error "window: code_deadline in $path is no positive number: $deadline"
    }
    return $deadline
}

# time of every code change after the last ck_div rise before it, from the code
# monitor, which moves by one code in tracking; a change is taken at half a code.
# The monitor counts from the first ck_div rise, as the bridges settle before it.
proc window::arrivals {time codes div_rises} {
    if {[llength $time] != [llength $codes] || [llength $time] < 2} {
        error "window: the code monitor and its time differ in length or hold no samples"
    }
    if {[llength $div_rises] == 0} {
        error "window: ck_div never rose"
    }
    set first [lsearch -sorted -real -bisect $time [lindex $div_rises 0]]
    if {$first < 0 || $first + 1 >= [llength $time]} {
        error "window: no samples of the code monitor after the first ck_div rise"
    }
    set steady [expr {round([lindex $codes $first])}]
    set arrivals {}
    set previous_t [lindex $time $first]
    set previous_v [lindex $codes $first]
    foreach t [lrange $time [expr {$first + 1}] end] v [lrange $codes [expr {$first + 1}] end] {
        set direction [expr {$v >= $steady + 0.5 ? 1 : ($v <= $steady - 0.5 ? -1 : 0)}]
        if {$direction != 0} {
            set level [expr {$steady + 0.5 * $direction}]
            set at [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
            set edge ""
            foreach rise $div_rises {
                if {$rise <= $at} {
                    set edge $rise
                }
            }
            if {$edge eq ""} {
                error [format "window: the code changed at %.3f ns, before any ck_div edge" [expr {$at * 1e9}]]
            }
            lappend arrivals [expr {$at - $edge}]
            set steady [expr {$steady + $direction}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $arrivals
}
