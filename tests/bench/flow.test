package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root flow report.tcl]

proc case {name} {
    global root
    report::read_file [file join $root tests cases flow $name]
}

test slack-known "the worst of two met paths, in either order" -body {
    list [report::worst_slack [case setup_met.rpt]] [report::worst_slack [case setup_met_reversed.rpt]]
} -result {56.500 56.500}

test slack-negative "a violated path keeps its sign and wins over a met one" -body {
    report::worst_slack [case setup_violated.rpt]
} -result -93.409

test slack-zero "a slack of exactly zero reads as zero" -body {
    report::worst_slack [case hold_zero.rpt]
} -result 0.000

test slack-no-paths "a report without paths fails" -body {
    report::worst_slack [case no_paths.rpt]
} -returnCodes error -match glob -result "*no path*"

test slack-garbled "a slack that is no number fails" -body {
    report::worst_slack [case slack_garbled.rpt]
} -returnCodes error -match glob -result "*no number*"

test slack-wrong-sign "a positive slack marked violated fails" -body {
    report::worst_slack [case slack_wrong_sign.rpt]
} -returnCodes error -match glob -result "*marked VIOLATED*"

test slack-missing-file "a missing report fails" -body {
    case setup_none.rpt
} -returnCodes error -match glob -result "*no file*"

test route-known "the last count of the log, matching its report" -body {
    report::route_violations [case route_two.log] [case route_two.rpt]
} -result 2

test route-clean "a clean route has an empty report" -body {
    report::route_violations [case route_clean.log] [case route_clean.rpt]
} -result 0

test route-mismatch "a log and a report that differ fail" -body {
    report::route_violations [case route_clean.log] [case route_two.rpt]
} -returnCodes error -match glob -result "*ends with 0 violations*lists 2*"

test route-no-count "a log that stops before any count fails" -body {
    report::route_violations [case route_no_count.log] [case route_clean.rpt]
} -returnCodes error -match glob -result "*no count*"

test route-garbled "an unknown line in the report fails" -body {
    report::route_violations [case route_two.log] [case route_garbled.rpt]
} -returnCodes error -match glob -result "*cannot be read*"

test power-known "the total of the table in mW" -body {
    format %.5f [report::total_power [case power.rpt]]
} -result 2.79545

test power-parts "a total that its parts do not make fails" -body {
    report::total_power [case power_parts.rpt]
} -returnCodes error -match glob -result "*add up*"

test power-garbled "a Total row short of a column fails" -body {
    report::total_power [case power_garbled.rpt]
} -returnCodes error -match glob -result "*Total row holds*"

test power-no-total "a table without its Total row fails" -body {
    report::total_power [case power_no_total.rpt]
} -returnCodes error -match glob -result "*0 rows named Total*"

test figure-known "a figure printed once" -body {
    report::figure [case cells.txt] cell_count
} -result 4596

test figure-missing "a figure not printed fails" -body {
    report::figure [case cells.txt] register_count
} -returnCodes error -match glob -result "*0 lines*"

test figure-twice "a figure printed twice fails" -body {
    report::figure "[case cells.txt][case cells.txt]" cell_count
} -returnCodes error -match glob -result "*2 lines*"

test figure-garbled "a figure that is no number fails" -body {
    report::figure "cell_count = many\n" cell_count
} -returnCodes error -match glob -result "*no number*"

test check-clean "an empty check_setup report passes" -body {
    report::check_clean "\n"
} -result {}

test check-warnings "unconstrained endpoints fail" -body {
    report::check_clean [case check_warnings.rpt]
} -returnCodes error -match glob -result "*unconstrained*"

cleanupTests
