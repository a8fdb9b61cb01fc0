# figures read from the reports of OpenROAD and OpenSTA
namespace eval report {}

proc report::read_file {path} {
    if {![file exists $path]} {
        error "report: no file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# worst slack of a report_checks report, in its own time unit
proc report::worst_slack {text} {
    set worst {}
    set count 0
    foreach line [split $text \n] {
        if {![string match *slack* $line]} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value verdict]} {
            error "report: a slack line cannot be read: [string trim $line]"
        }
        if {![string is double -strict $value]} {
            error "report: the slack '$value' is no number"
        }

        # OpenSTA calls a slack of exactly zero met
        if {($verdict eq "VIOLATED") != ($value < 0)} {
            error "report: slack $value is marked $verdict"
        }
        incr count
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    if {$count == 0} {
        error "report: no path with a slack"
    }
    return $worst
}

# violations left by detailed routing: the last count in its log, which must match
# the entries of its DRC report
proc report::route_violations {log report} {
    set counts [regexp -all -inline {Number of violations = (\d+)\.} $log]
    if {[llength $counts] == 0} {
        error "report: the routing log gives no count of violations"
    }
    set final [lindex $counts end]
    set entries [regexp -all -line {^violation type: } $report]
    foreach line [split $report \n] {
        if {$line eq "" || [string match "violation type: *" $line]
            || [regexp {^\s+(srcs|bbox|comment)} $line]} {
            continue
        }
        error "report: a DRC report line cannot be read: [string trim $line]"
    }
    if {$entries != $final} {
        error "report: the routing log ends with $final violations, its DRC report lists $entries"
    }
    return $final
}

# total power of a report_power report, in mW
proc report::total_power {text} {
    if {![regexp -line {Power \(Watts\)\s*$} $text]} {
        error "report: no power table in Watts"
    }
    set rows [regexp -all -inline -line {^Total\s+.*$} $text]
    if {[llength $rows] != 1} {
        error "report: [llength $rows] rows named Total, not one"
    }
    set fields [lrange [lindex $rows 0] 1 end]
    if {[llength $fields] < 4} {
        error "report: the Total row has too few fields: [lindex $rows 0]"
    }
    set total [lindex $fields 3]
    foreach value [lrange $fields 0 3] {
        if {![string is double -strict $value] || $value < 0} {
            error "report: the Total row holds '$value'"
        }
    }
    lassign $fields internal switching leakage
    set sum [expr {$internal + $switching + $leakage}]
    if {abs($sum - $total) > 0.01 * $total} {
        error "report: the Total row's parts add up to $sum, not $total"
    }
    if {$total <= 0} {
        error "report: the total power is $total"
    }
    return [expr {$total * 1e3}]
}

# check_setup prints nothing for a design whose every path is constrained
proc report::check_clean {text} {
    set lines [lsearch -all -inline -regexp [split $text \n] {\S}]
    if {[llength $lines] > 0} {
        error "report: check_setup: [join [lrange $lines 0 4] {, }]"
    }
}

# a figure printed once as "name = number"
proc report::figure {text name} {
    set values [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
    if {[llength $values] != 2} {
        error "report: [expr {[llength $values] / 2}] lines give $name, not one"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value]} {
        error "report: $name is '$value', no number"
    }
    return $value
}
