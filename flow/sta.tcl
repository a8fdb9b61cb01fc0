# openroad session of flow/logic.tcl: one corner's Liberty, the routed design and its
# extracted parasitics, with the project's own SDC

foreach library $::env(KS_LIBERTY) {
    read_liberty $library
}
read_db $::env(KS_ODB)
read_sdc $::env(KS_SDC)
read_spef $::env(KS_SPEF)
set_propagated_clock [all_clocks]

set reports $::env(KS_REPORTS)
file mkdir $reports

if {$::env(KS_ANALYSIS) eq "timing"} {
    check_setup -verbose > [file join $reports check.rpt]

    # logic cells, without fill, decap and tap cells
    set cells 0
    foreach instance [[ord::get_db_block] getInsts] {
        if {[[$instance getMaster] getType] in {CORE CORE_TIEHIGH CORE_TIELOW}
            && ![string match DECAP* [[$instance getMaster] getName]]} {
            incr cells
        }
    }
    set handle [open [file join $reports cells.txt] w]
    puts $handle "cell_count = $cells"
    close $handle

    report_checks -path_delay max -group_path_count 5 -digits 3 -fields {slew cap fanout} \
        > [file join $reports setup.rpt]
    report_checks -path_delay min -group_path_count 5 -digits 3 -fields {slew cap fanout} \
        > [file join $reports hold.rpt]

    # latest arrival of the master's code at its ports
    report_checks -path_delay max -to [get_ports {coarse[*] step_sel[*] fine_th[*] half}] -digits 3 \
        -fields {slew cap fanout} > [file join $reports code_ports.rpt]
} else {
    # ck_div at its highest rate, 800 MHz, instead of the timing period
    create_clock -name ck_div -period 1250 [get_ports ck_div]
    set_propagated_clock [all_clocks]

    # register port and standby quiet most cycles, pd_late dithering about lock
    set_power_activity -input -activity 0.1
    set_power_activity -input_ports [get_ports pd_late] -activity 0.5
    report_power -digits 6 > [file join $reports power.rpt]
}
