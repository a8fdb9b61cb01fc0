# supply sensitivity and random-jitter estimate of the slave path, for the model
namespace eval noise {
    variable period 312.5e-12
    variable clock_start 250e-12
    variable max_step 1.5e-12
    variable charge 40
    variable probe_cycles 5
    # copies of the path that take the kicks in turn, beside the reference copy
    variable kicked_copies 3
    # The kick run's quiet cycles are its first two, as both copies see the same there
    # whether or not the path has settled. The kicks start at the third input cycle, by
    # which the path repeats itself to within 1 fs, and the plan checks this on the probe.
    variable kick_start 2
    variable supply_step 10
    variable supply_period 1000e-12
    variable supply_codes {{0 0 0 0} {4 0 0 0} {8 0 0 0} {12 0 0 0}}
    variable models {nmos_rvt pmos_rvt nmos_lvt pmos_lvt nmos_slvt pmos_slvt nmos_sram pmos_sram}
}

proc noise::python {args} {
    global root env
    set env(PYTHONPATH) [file join $root model]
    set output [exec python3 -m ks_model {*}$args 2>@1]
    puts $output
    return $output
}

# raw code {C k f h} of L with radix U
proc noise::raw_code {linear radix} {
    lassign [code::split $linear $radix] coarse x
    if {$x == 256} {
        return [list $coarse 7 16 0]
    }
    return [list $coarse [expr {$x / 32}] [expr {($x % 32) / 2}] [expr {$x % 2}]]
}

# code sources of one raw code held through the run
proc noise::code_lines {code vdd} {
    set bits [code::raw {*}$code]
    return [spice::code_sources [list $bits] 1e-9 0 $vdd]
}

# One segment on each of three supplies, vdd and vdd +- 10 mV, one code a cycle.
proc noise::sensitivity {corner vdd out} {
    variable supply_step
    variable supply_period
    variable supply_codes
    variable clock_start
    variable max_step
    global root
    set deck [spice::preamble "segment delay against supply"]
    lappend deck [spice::include analog/spice/ks_segment.sp]
    lappend deck "vck src 0 pulse(0 {vdd} [expr {$clock_start + 100e-12}] 25p 25p [expr {$supply_period / 2 - 25e-12}] $supply_period)"
    set codes [list [code::raw {*}[lindex $supply_codes 0]]]
    foreach code $supply_codes {
        lappend codes [code::raw {*}$code]
    }
    lappend deck {*}[spice::code_sources $codes $supply_period [expr {$clock_start + 0.9 * $supply_period}] $vdd]
    set ports [spice::segment_ports ""]
    set probes {}
    foreach copy {low nominal high} change [list -$supply_step 0 $supply_step] {
        lappend deck "vsup_$copy vdd_$copy 0 pwl(0 0 100p {vdd+[expr {$change * 1e-3}]})"
        lappend deck "rsrc_$copy src in_$copy 50"
        lappend deck "xinbuf_$copy in_$copy buf_$copy vdd_$copy 0 ks_inbuf"
        lappend deck "cbuf_$copy buf_$copy 0 {1f*cfac*wire}"
        lappend deck "xseg_$copy buf_$copy out_$copy $ports vdd_$copy 0 ks_segment"
        lappend deck "cout_$copy out_$copy 0 {1f*cfac*wire}"
        lappend deck "xload_$copy out_$copy load_$copy vdd_$copy 0 ks_instage"
        lappend deck "cload_$copy load_$copy 0 {0.15f*cfac*wire}"
        lappend deck {*}[spice::stage_load load_$copy vdd_$copy]
        lappend probes v(buf_$copy) v(out_$copy)
    }
    # the last code's rising edge is the last one measured
    set stop [expr {$clock_start + ([llength $supply_codes] + 0.7) * $supply_period}]
    # KLU takes 6 to 10% off a transient; .noise, which it breaks, runs in a deck of its own
    lappend deck ".option klu"
    lappend deck ".tran 1p $stop 0 $max_step uic"
    lappend deck ".control" "option method=trap" "run" "wrdata supply.wave [join $probes]" ".endc" ".end"
    set cpu [spice::run supply $deck]
    set arguments {}
    foreach code $supply_codes {
        lappend arguments [join $code ,]
    }
    noise::python sensitivity --wave supply.wave --codes {*}$arguments --vdd $vdd --period $supply_period \
        --after $clock_start --step $supply_step --corner $corner --out $out
    return $cpu
}

# drain noise of one fin of every device flavour, biased as in mid-transition
proc noise::devices {vdd} {
    variable models
    set deck [spice::preamble "device noise at mid-transition"]
    lappend deck "vsup vdd 0 {vdd}" "vmid mid 0 {vdd/2}"
    set control {}
    foreach model $models {
        set source [expr {[string match pmos* $model] ? "vdd" : "0"}]
        # the resistor only holds the drain near half supply and adds no noise
        lappend deck "r_$model mid d_$model 1k noisy=0"
        lappend deck "N_$model d_$model mid $source $source $model l=20n nfin=1"
        lappend deck "i_$model 0 d_$model dc 0 ac 1"
        # every noise run adds a spectrum plot and an integral plot
        lappend control "noise v(d_$model) i_$model dec 10 1e4 2e9" \
            "setplot noise[expr {2 * [llength $control] / 3 + 1}]" "wrdata device_$model.wave inoise_spectrum"
    }
    lappend deck ".control" "op" {*}$control ".endc" ".end"
    return [spice::run devices $deck]
}

# slave path: input buffer, one segment at the code, output buffer into the strobe
# tree, in the copies of suffixes, all sharing every time point
proc noise::path_deck {title code vdd stop extra probes suffixes} {
    variable clock_start
    variable period
    variable max_step
    set deck [spice::preamble $title]
    lappend deck [spice::include analog/spice/ks_segment.sp]
    lappend deck [spice::supply]
    lappend deck "vck src 0 pulse(0 {vdd} $clock_start 25p 25p [expr {$period / 2 - 25e-12}] $period)"
    foreach suffix $suffixes {
        lappend deck "rsrc$suffix src ck_in$suffix 50"
        lappend deck "xinbuf$suffix ck_in$suffix ck_buf$suffix vdd 0 ks_inbuf"
        lappend deck "xbranch$suffix ck_buf$suffix ck_master$suffix ck_slave$suffix ck_data$suffix vdd 0 ks_branch"
        foreach branch {ck_master ck_slave ck_data} {
            lappend deck "c$branch$suffix $branch$suffix 0 {1f*cfac*wire}"
        }
        foreach branch {ck_master ck_data} {
            lappend deck "xload_$branch$suffix $branch$suffix load_$branch$suffix vdd 0 ks_instage"
            lappend deck "cload_$branch$suffix load_$branch$suffix 0 {0.15f*cfac*wire}"
            lappend deck {*}[spice::stage_load load_$branch$suffix]
        }
        lappend deck "xseg$suffix ck_slave$suffix seg_out$suffix [spice::segment_ports {}] vdd 0 ks_segment"
        lappend deck "cout$suffix seg_out$suffix 0 {1f*cfac*wire}"
        lappend deck "xdummy$suffix seg_out$suffix dummy$suffix vdd 0 ks_inv"
        lappend deck "cdummy$suffix dummy$suffix 0 {0.15f*cfac*wire}"
        lappend deck "xout$suffix seg_out$suffix strobe$suffix vdd 0 ks_outbuf"
        lappend deck "ctree$suffix strobe$suffix 0 {40f*cfac*wire}"
    }
    lappend deck {*}[noise::code_lines $code $vdd]
    lappend deck {*}$extra
    # KLU takes 6 to 10% off a transient; .noise, which it breaks, runs in a deck of its own
    lappend deck ".option klu"
    lappend deck ".tran 1p $stop 0 $max_step uic"
    lappend deck ".control" "option method=trap" "run" "wrdata $title.wave [join $probes]" ".endc" ".end"
    return $deck
}

# nodes that the edge passes at a raw code, with the cell and devices that drive each
proc noise::nodes {code netlist} {
    global root
    lassign $code coarse step
    set segment [file join $root analog spice ks_segment.sp]
    set rows [list "xinbuf.m,inbuf,$netlist,ks_inbuf,m," "ck_buf,inbuf,$netlist,ks_inbuf,y," \
                  "xbranch.split,inbuf,$netlist,ks_branch,split," "ck_slave,inbuf,$netlist,ks_branch,slave," \
                  "xseg.xin.m,segment,$netlist,ks_instage,m," "xseg.u0,segment,$netlist,ks_instage,y,"]
    for {set i 1} {$i <= $coarse} {incr i} {
        lappend rows "xseg.xu$i.m,segment,$netlist,ks_unit,m," "xseg.u$i,segment,$netlist,ks_unit,y,"
    }
    foreach node [list g[expr {$coarse / 4}] t0] cell {ks_cmux ks_cselect} shift {0 2} {
        set low [expr {($coarse >> $shift) & 1}]
        set high [expr {($coarse >> ($shift + 1)) & 1}]
        lappend rows "xseg.$node,segment,$netlist,$cell,y,s0=$low s0b=[expr {!$low}] s1=$high s1b=[expr {!$high}]"
    }
    for {set k 1} {$k <= $step} {incr k} {
        set cell [expr {$k == 1 ? "ks_firststep" : "ks_step"}]
        lappend rows "xseg.xs$k.m,segment,$netlist,$cell,m," "xseg.t$k,segment,$netlist,$cell,y,"
    }
    lappend rows "xseg.fn,segment,$netlist,ks_tinv,y,en=1 enb=0" "seg_out,segment,$segment,ks_segment,out,"
    foreach node {m1 m2 m3} {
        lappend rows "xout.$node,outbuf,$netlist,ks_outbuf,$node,"
    }
    lappend rows "strobe,outbuf,$netlist,ks_outbuf,y,"
    return $rows
}

# random-jitter estimate of the slave path at a raw code, written to out
proc noise::estimate {corner vdd code out} {
    variable period
    variable clock_start
    variable probe_cycles
    variable charge
    variable models
    variable kicked_copies
    variable kick_start
    global env
    set cpu 0

    # device noise
    set cpu [expr {$cpu + [noise::devices $vdd]}]

    # nodes and the probe run
    set rows [noise::nodes $code $env(SIGNOFF_NETLIST)]
    set handle [open nodes.csv w]
    puts $handle "node,block,file,subckt,cell_node,controls"
    puts $handle [join $rows \n]
    close $handle
    set probes {v(src) v(strobe)}
    foreach row $rows {
        lappend probes "v([lindex [split $row ,] 0])"
    }
    set stop [expr {$clock_start + $probe_cycles * $period}]
    # one copy gives the kick run's plan to the last digit, as a second did
    set cpu [expr {$cpu + [spice::run probe [noise::path_deck probe $code $vdd $stop {} $probes {""}]]}]

    # kicks, one a cycle in each kicked copy
    noise::python noise-plan --probe probe.wave --nodes nodes.csv --vdd $vdd --period $period \
        --probe-cycle [expr {$probe_cycles - 1}] --first-cycle 0 --kick-cycle $kick_start --charge $charge \
        --copies $kicked_copies --include kicks.inc --plan kicks.csv
    set handle [open kicks.csv]
    set last [lindex [split [lindex [split [string trim [read $handle]] \n] end] ,] 0]
    close $handle
    set stop [expr {$clock_start + ($last + 1) * $period}]
    set suffixes {""}
    set probes {v(src) v(strobe)}
    for {set copy 1} {$copy < $kicked_copies} {incr copy} {
        lappend suffixes _k$copy
        lappend probes v(strobe_k$copy)
    }
    lappend suffixes _ref
    lappend probes v(strobe_ref)
    set deck [noise::path_deck kicks $code $vdd $stop [list ".include [file normalize kicks.inc]"] $probes $suffixes]
    set cpu [expr {$cpu + [spice::run kicks $deck]}]

    # combination
    set devices {}
    foreach model $models {
        lappend devices --device $model=device_$model.wave
    }
    noise::python noise-combine --nodes nodes.csv --plan kicks.csv --kicks kicks.wave --vdd $vdd \
        --period $period {*}$devices --corner $corner --shifts shifts.csv --out $out
    return $cpu
}
