set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require sukhet::measure
source [file join $here pages.tcl]

# CROSSINGS
variable crossings {
    ss_low_cold  {process ss vdd 1.62 temp -40 res low cap low}
    ss_low_hot   {process ss vdd 1.62 temp 85 res low cap low}
    ff_high_cold {process ff vdd 1.98 temp -40 res high cap high}
    ff_high_hot  {process ff vdd 1.98 temp 85 res high cap high}
    ff_hot_1v62  {process ff vdd 1.62 temp 85 res low cap low}
}
variable reference tt

# BLOCK DECKS
variable decks {
    tail benches/blocks/tail.sp
    bias benches/blocks/bias.sp
    loin benches/blocks/loin.sp
    ifbuf benches/blocks/ifbuf.sp
}

# BENCHES, WHAT THEY STAND FOR, AND THEIR FIGURES
variable benches {
    tail {
        blocks sukhet_tail
        figures {itail_c0 itail_c1 itail_c2 itail_c3 itail_c4 itail_c5 itail_c6
            itail_c7 itail_c7_low r_measured max_step_ratio min_step_ratio
            low_tail_loss_pct}
    }
    bias {
        blocks sukhet_bias
        figures {
            vcmrf_gain_c0 vcmrf_gain_c3 vcmrf_gain_c7 vcmrf_lin_c0 vcmrf_lin_c3 vcmrf_lin_c7
            vcmlo_gain_c0 vcmlo_gain_c3 vcmlo_gain_c7 vcmlo_lin_c0 vcmlo_lin_c3 vcmlo_lin_c7
            vdd_minus_vcmlo_gain_c0 vdd_minus_vcmlo_gain_c3 vdd_minus_vcmlo_gain_c7
            vdd_minus_vcmlo_lin_c0 vdd_minus_vcmlo_lin_c3 vdd_minus_vcmlo_lin_c7
            srep_gain_c0 srep_gain_c3 srep_gain_c7 srep_lin_c0 srep_lin_c3 srep_lin_c7
            isupply_ua_gain_c0 isupply_ua_gain_c3 isupply_ua_gain_c7
            isupply_ua_lin_c0 isupply_ua_lin_c3 isupply_ua_lin_c7 vcmlo_headroom_min
        }
    }
    loin {
        blocks sukhet_loin
        figures {lo_gain logp_dc logn_dc logp_pol0 logn_pol0 logp_pol1 logn_pol1
            ivcmlo_test hold_ripple_pp}
    }
    ifbuf {
        blocks sukhet_ifbuf
        figures {
            if_gain_db_vin950 if_gain_db_vin1270 if_gain_db_vin1500
            ifp_dc_vin950 ifp_dc_vin1270 ifp_dc_vin1500
            isupply_side_vin950 isupply_side_vin1270 isupply_side_vin1500
            sink_margin_vin950 sink_margin_vin1270 sink_margin_vin1500
        }
    }
    conversion {
        blocks {sukhet_rfin sukhet_core sukhet_load}
        figures {gain_db}
    }
    codes {
        blocks {}
        figures {span_db max_step_db min_step_db sink_margin_v gain_exponent
            testmode_c0_db testmode_c1_db testmode_c2_db testmode_c3_db
            testmode_c4_db testmode_c5_db testmode_c6_db testmode_c7_db
            itail_c0_ma itail_c1_ma itail_c2_ma itail_c3_ma
            itail_c4_ma itail_c5_ma itail_c6_ma itail_c7_ma}
    }
    gatepeak {
        blocks {}
        figures {lo_headroom_v supply_c7_ma switch1_overdrive_v switch2_overdrive_v switch3_overdrive_v}
    }
    trim {
        blocks {}
        figures {code gain_27c_db gain_db prediction_error_db untrimmed_gain_db
            setting_span_db cfix_db
            testmode_c0_db testmode_c1_db testmode_c2_db testmode_c3_db
            testmode_c4_db testmode_c5_db testmode_c6_db testmode_c7_db}
    }
    iip3 {
        blocks {}
        figures {code iip3_dbm iip3_low_dbm iip3_high_dbm im3_low_dbc im3_high_dbc
            pair_margin_v vcmlo_margin_v step_ps pair_margin_c7_v lo_headroom_c7_v}
    }
    power {
        blocks {}
        figures {power_mw lo_headroom_v replica_margin_v}
    }
}

# CONFIGURATION

proc config_text {} {
    variable crossings
    variable decks
    set lines [list "# Written by make crossings from scripts/crossings.tcl" \
        {include = ["signoff/sukhet.toml"]}]
    dict for {name corner} $crossings {
        lappend lines "" {[[corner]]} "name = \"$name\""
        dict for {key value} $corner {
            if {$key in {vdd temp}} {
                lappend lines "$key = $value"
            } else {
                lappend lines "$key = \"$value\""
            }
        }
    }
    dict for {name deck} $decks {
        lappend lines "" {[[bench]]} "name = \"$name\"" "deck = \"$deck\""
    }
    return [join $lines \n]
}

proc corners {} {
    variable crossings
    variable reference
    return [list $reference {*}[dict keys $crossings]]
}

# PAGE

proc number {value} {
    return [format %.4g $value]
}

proc passives {corner} {
    foreach key {res cap} {
        if {![dict exists $corner $key]} {
            return typical
        }
    }
    if {[dict get $corner res] eq [dict get $corner cap]} {
        return [dict get $corner res]
    }
    return "res [dict get $corner res], cap [dict get $corner cap]"
}

proc write_page {configPath folder command output} {
    variable benches
    variable reference

    set config [sukhet::pages::read_config $configPath]
    set corners [corners]
    set known {}
    foreach corner [dict get $config corners] {
        dict set known [dict get $corner name] $corner
    }
    foreach name $corners {
        if {![dict exists $known $name]} {
            error "crossings: $configPath has no corner $name"
        }
    }

    # FIGURES AND PRINTED ROWS OF EVERY RUN
    set results {}
    set printed {}
    set failed {}
    dict for {bench about} $benches {
        foreach corner $corners {
            set run [file join $folder $bench.$corner]
            set status [sukhet::pages::run_status $run $bench $corner]
            dict set printed $corner $bench [sukhet::pages::printed_rows $run.out $bench $corner]
            if {[dict get $status state] eq "failed"} {
                dict set results $bench $corner failed
                lappend failed "$bench at $corner: [dict get $status message]"
                continue
            }
            dict set results $bench $corner \
                [sukhet::pages::read_run [file join $run spec $bench $corner] [dict get $about figures]]
        }
    }

    # ROWS
    set verdicts [sukhet::pages::verdicts [dict get $config rows] $corners $printed]
    set rowTable {}
    set missed {}
    set missedElsewhere {}
    set unmeasured {}
    dict for {name verdict} $verdicts {
        set limit [dict get $verdict limit]
        set cells [list [sukhet::pages::row_label $verdicts $name $corners] \
            [expr {$limit eq "" ? "not printed" : $limit}]]
        set held [dict get $verdict held]
        foreach corner $corners {
            lappend cells [sukhet::pages::verdict_cell $verdicts $name $corner]
            if {![dict exists $verdict at $corner]} {
                continue
            }
            set line [dict get $verdict at $corner]
            switch -- [dict get $line verdict] {
                missed {
                    set entry "* $name at $corner: [dict get $line figure]"
                    if {[llength $held] && $corner ni $held} {
                        lappend missedElsewhere $entry
                    } else {
                        lappend missed $entry
                    }
                }
                "not measured" {
                    lappend unmeasured "* $name at $corner: [dict get $line fault]"
                }
            }
        }
        lappend rowTable $cells
    }

    set lines {}
    lappend lines "Corner crossings" "================" ""
    lappend lines \
        "The locked corners take the passives with the process (ss with high" \
        "resistors and capacitors, ff with low) and the supply with the process." \
        "The crossings below are the pairings that the specification's ranges of" \
        "1.62 to 1.98 V and -40 to 85 C allow and that the locked corners lack." \
        "We run each block's shortest bench and the codes, gatepeak, trim, iip3" \
        "and power benches at every crossing, and at tt for comparison." ""

    set cornerRows {}
    foreach name $corners {
        set corner [dict get $known $name]
        lappend cornerRows [list $name [dict get $corner process] \
            [dict get $corner vdd] [dict get $corner temp] [passives $corner]]
    }
    lappend lines [sukhet::pages::rst_table \
        {Corner Devices "Supply (V)" "Temperature (C)" Passives} $cornerRows] ""
    set lowSupply [dict get $results trim ff_hot_1v62]
    set typical [dict get $results trim $reference]
    lappend lines \
        "At ff, 1.62 V and 85 C we take the low passives of ff_hot, so that" \
        "crossing is ff_hot with the supply at its low end. Low sheet resistance" \
        "gives ff its lowest untrimmed gain, so the 27 C trim moves to a higher" \
        "code, and the larger tail current then meets the smallest supply."
    if {$lowSupply ne "failed" && $typical ne "failed"} {
        lappend lines "The trim picked code [number [dict get $lowSupply code]] there, against code [number [dict get $typical code]] at $reference."
    }
    lappend lines ""

    lappend lines "Benches" "-------" ""
    set blockBenches {}
    dict for {bench about} $benches {
        set blocks [dict get $about blocks]
        if {[llength $blocks]} {
            lappend blockBenches "* $bench: [join $blocks {, }]"
        }
    }
    lappend lines "Each block is run on its shortest bench:" "" {*}$blockBenches ""
    lappend lines \
        "The rfin, core and load blocks have no deck of their own here, so the" \
        "conversion deck stands for them. The block decks run under signoff" \
        "with the kit's models and each leaf extracted from its own layout in" \
        "place of their own includes. The codes, gatepeak, trim, iip3 and power" \
        "benches run the whole mixer." ""

    lappend lines "Rows" "----" ""
    lappend lines [sukhet::pages::paragraph "Each cell holds the verdict and\
        the figure that ``signoff sim`` printed for the row in the run of one\
        bench at that corner, and the limit is as signoff printed it. A row\
        that no run printed at a corner is marked not printed there."] ""
    lappend lines [sukhet::pages::rst_table [list Row Limit {*}$corners] $rowTable] ""
    lappend lines [sukhet::pages::paragraph "signoff judges every row at the\
        corners that ``--corner`` names, in place of the row's own. A row that\
        the specification holds at fewer corners is marked with those corners,\
        and its verdicts elsewhere are for comparison only. The row lines do\
        not mark stretch rows. Those gate nothing and are listed in the\
        specification."] ""
    if {[llength $missed]} {
        lappend lines "signoff printed these rows as missed:" "" {*}$missed ""
    } else {
        lappend lines "signoff printed no row as missed at a corner where the specification holds it." ""
    }
    if {[llength $missedElsewhere]} {
        lappend lines "Missed only at corners where the specification does not hold the row:" \
            "" {*}$missedElsewhere ""
    }
    if {[llength $unmeasured]} {
        lappend lines "signoff printed these rows as not measured:" "" {*}$unmeasured ""
    }
    if {[llength $failed]} {
        lappend lines "These runs failed and have no figures:" ""
        foreach failure $failed {
            lappend lines "* $failure"
        }
        lappend lines ""
    }

    lappend lines "Figures" "-------" ""
    lappend lines \
        "Figures are as the benches print them, in volts, amperes and ratios" \
        "unless the name gives the unit (``_db``, ``_dbm``, ``_dbc``, ``_ma``," \
        "``_ps``, ``_pct``)." ""
    dict for {bench about} $benches {
        set blocks [dict get $about blocks]
        set title [expr {[llength $blocks] ? "$bench ([join $blocks {, }])" : $bench}]
        lappend lines $title [string repeat ~ [string length $title]] ""
        set table {}
        foreach figure [dict get $about figures] {
            set cells [list "``$figure``"]
            foreach corner $corners {
                set values [dict get $results $bench $corner]
                lappend cells [expr {$values eq "failed" ? "failed" : [number [dict get $values $figure]]}]
            }
            lappend table $cells
        }
        lappend lines [sukhet::pages::rst_table [list Figure {*}$corners] $table] ""
    }

    lappend lines \
        "The whole mixer is simulated extracted from its layout, capacitance" \
        "only, and the block decks hold their own block alone, extracted." \
        "This page is generated by ``$command`` with scripts/crossings.tcl from" \
        "one ``signoff sim`` run of each bench at each corner."

    sukhet::pages::write_lines $output $lines

    if {[llength $failed]} {
        puts stderr "crossings: [llength $failed] runs failed:\n[join $failed \n]"
        exit 1
    }
}

# COMMANDS

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv action
    switch -- $action {
        config {
            puts [config_text]
        }
        runs {
            foreach bench [dict keys $benches] {
                foreach corner [corners] {
                    puts "$bench $corner"
                }
            }
        }
        page {
            if {[llength $argv] != 5} {
                error "usage: crossings.tcl page CONFIG FOLDER COMMAND OUTPUT"
            }
            write_page {*}[lrange $argv 1 end]
        }
        default {
            error "crossings.tcl: action must be config, runs or page, got \"$action\""
        }
    }
}
