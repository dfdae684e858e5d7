set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require sukhet::measure
source [file join $here pages.tcl]
source [file join $here .. benches codestep.tcl]

variable bench codestep
variable corner ss_cold

proc step_figures {index} {
    return [lmap name {code_s%d pol_s%d gain_s%d_db first_error_s%d_db settle_s%d_us settle_fine_s%d_us gate_lag_s%d_mv} {
        format $name $index
    }]
}

# Figures of the run in FOLDER, or the reason that it failed
proc read_codestep {folder} {
    variable bench
    variable corner
    set status [sukhet::pages::run_status $folder $bench $corner]
    if {[dict get $status state] eq "failed"} {
        return [dict create failed [dict get $status message]]
    }
    set names {step_ns settle_max_us settle_code_max_us settle_polarity_max_us settle_wrap_max_us}
    foreach step [codestep::plan] {
        lappend names {*}[step_figures [dict get $step index]]
    }
    return [sukhet::pages::read_run [file join $folder spec $bench $corner] $names]
}

proc change {step previous} {
    set code [dict get $step code]
    set pol [dict get $step pol]
    switch [dict get $step kind] {
        entry {return "test_in, code $codestep::code_in to $code"}
        polarity {return "POL [dict get $previous pol] to $pol"}
        wrap {return "code [dict get $previous code] to $code, wrap"}
        code {return "code [dict get $previous code] to $code"}
    }
    error "code_step: step [dict get $step index] is of no known kind"
}

proc write_page {configPath folder halfFolder command output} {
    variable corner
    set corners {}
    foreach entry [dict get [sukhet::pages::read_config $configPath] corners] {
        dict set corners [dict get $entry name] $entry
    }
    if {![dict exists $corners $corner]} {
        error "code_step: $configPath has no corner $corner"
    }
    set conditions [dict get $corners $corner]
    set run [read_codestep $folder]
    set half [read_codestep $halfFolder]
    set steps [codestep::plan]

    set lines {}
    lappend lines "Code steps through the sequencer" "================================" ""
    lappend lines [sukhet::pages::paragraph "The test sequencer (rtl/sukhet_seq.sv)\
        runs in Icarus inside ngspice through d_cosim and drives CODE\[2:0\], TEST\
        and POL of the transistor mixer. Its outputs go through DAC bridges with\
        100 ps edges between 0 V and the supply, then through 1 kOhm to the pins.\
        The mixer is in the gain setting (EN = 111, SEL_LIN = 0, each through\
        1 kOhm from DC), IREF is 100 uA, the LO pins are terminated in 50 Ohm\
        with no LO, and each IF pin is loaded by 1 kOhm in parallel with 1 pF.\
        The tester's 1 MHz tone of [format %.1f [expr {$codestep::rf_emf * 1e3}]] mV\
        differential EMF peak is driven from 50 Ohm per side. The run is at\
        $corner ([dict get $conditions process] devices,\
        [format %.2f [dict get $conditions vdd]] V, [dict get $conditions temp] C,\
        [dict get $conditions res] resistors and [dict get $conditions cap] capacitors)\
        with the core extracted from its layout (capacitance only) and the\
        other leaves as schematics."] ""
    lappend lines [sukhet::pages::paragraph "The tester pulses rst_n low, releases it,\
        asserts test_in with code_in = $codestep::code_in and then gives\
        $codestep::strobes strobes, so the sequencer steps from 0+ through 7- and\
        wraps to 0+. A strobe that changes the code is followed by\
        [format %.0f [expr {$codestep::code_wait * 1e6}]] us, and one that\
        changes POL alone by [format %.0f [expr {$codestep::polarity_wait * 1e6}]] us.\
        Every edge falls on a peak of the tone, where a switching glitch shows most."] ""
    lappend lines [sukhet::pages::paragraph "The IF amplitude is the 1 MHz\
        component of IFP - IFN over one period, in windows that start every\
        [format %.0f [expr {$codestep::stride * 1e9}]] ns from the edge. The final\
        value is the last whole period before the next strobe, and the gain is that\
        amplitude over the tone at the RF pins in the same period. The time to\
        0.1 dB runs from the edge to the start of the first window after which\
        every window stays within 0.1 dB of the final value, so it is the wait\
        before a one-period measurement, and 0.0 us means that the period that\
        starts at the edge is already within 0.1 dB. The bench fails a step that has not\
        stayed settled for at least as long again before the next strobe, and it\
        checks the sequencer's code, TEST and POL at the end of every step. The\
        first-period column is the window that starts at the edge, against the\
        final value, and the 0.01 dB column shows the slow tail inside the 0.1 dB\
        band. The gate lag is the largest distance after the first period between\
        VCMRF, which the bias replica moves with the code, and the common mode\
        of pair 2's gates, which follows it through the 2 MOhm gate resistors."] ""

    if {[dict exists $run failed]} {
        lappend lines "Result" "------" ""
        lappend lines [sukhet::pages::paragraph "The run failed, so no step is\
            reported: [dict get $run failed]"] ""
        lappend lines {*}[Origin $command]
        sukhet::pages::write_lines $output $lines
        puts stderr "code_step: the run failed: [dict get $run failed]"
        exit 1
    }

    # STEPS
    set table {}
    set previous {}
    foreach step $steps {
        set index [dict get $step index]
        lassign [lmap name [step_figures $index] {dict get $run $name}] \
            code pol gain first settle fine lag
        if {$code != [dict get $step code] || $pol != [dict get $step pol]} {
            error "code_step: step $index printed code $code and POL $pol,\
                not [dict get $step code] and [dict get $step pol]"
        }
        lappend table [list $index [expr {$index ? "strobe $index" : "test_in"}] \
            [change $step $previous] [format %d [expr {int($code)}]] [format %d [expr {int($pol)}]] \
            [format %.2f $gain] [format %+.3f $first] [format %.1f $settle] [format %.1f $fine] \
            [format %.1f $lag]]
        set previous $step
    }
    lappend lines "Steps" "-----" ""
    lappend lines [sukhet::pages::rst_table {Step Event Change Code POL \
        "Test-mode gain (dB)" "First period (dB)" "To 0.1 dB (us)" "To 0.01 dB (us)" \
        "Gate lag (mV)"} $table] ""

    # LONGEST BY KIND
    set longest [dict get $run settle_max_us]
    set worst {}
    set kinds {}
    foreach step $steps {
        set index [dict get $step index]
        if {$index && [dict get $run settle_s${index}_us] == $longest} {
            lappend worst $index
        }
        foreach key {settle settle_fine} {
            dict lappend kinds [dict get $step kind] $key [dict get $run ${key}_s${index}_us]
        }
    }
    set most {}
    dict for {kind values} $kinds {
        foreach key {settle settle_fine} {
            set list {}
            foreach {name value} $values {
                if {$name eq $key} {
                    lappend list $value
                }
            }
            dict set most $kind $key [format %.1f [tcl::mathfunc::max {*}$list]]
        }
    }
    lappend lines [sukhet::pages::paragraph "The longest time to 0.1 dB after a\
        strobe is [format %.1f $longest] us, at step [join $worst {, }]. Within the\
        pass from 0+ to 7-, code steps take at most [dict get $most code settle] us\
        and POL steps at most [dict get $most polarity settle] us, and the wrap from\
        7- to 0+ takes [dict get $most wrap settle] us. To 0.01 dB, code steps take\
        up to [dict get $most code settle_fine] us, POL steps up to\
        [dict get $most polarity settle_fine] us and the wrap\
        [dict get $most wrap settle_fine] us."] ""

    # TIME STEP
    lappend lines "Time step" "---------" ""
    if {[dict exists $half failed]} {
        lappend lines [sukhet::pages::paragraph "The run at half the time step\
            failed, so the step is not checked: [dict get $half failed]"] ""
    } else {
        set gainChange 0.0
        set settleChange 0.0
        set fineChange 0.0
        foreach step $steps {
            set index [dict get $step index]
            set gainChange [expr {max($gainChange,
                abs([dict get $half gain_s${index}_db] - [dict get $run gain_s${index}_db]))}]
            set settleChange [expr {max($settleChange,
                abs([dict get $half settle_s${index}_us] - [dict get $run settle_s${index}_us]))}]
            set fineChange [expr {max($fineChange,
                abs([dict get $half settle_fine_s${index}_us] - [dict get $run settle_fine_s${index}_us]))}]
        }
        lappend lines [sukhet::pages::paragraph "The run above takes a\
            [format %g [dict get $run step_ns]] ns time step. The same run at\
            [format %g [dict get $half step_ns]] ns moves the final gain of any step\
            by at most [format %.4f $gainChange] dB, its time to 0.1 dB by at most\
            [format %.1f $settleChange] us and its time to 0.01 dB by at most\
            [format %.1f $fineChange] us."] ""
    }
    lappend lines {*}[Origin $command]
    sukhet::pages::write_lines $output $lines
    if {[dict exists $half failed]} {
        puts stderr "code_step: the run at half the time step failed: [dict get $half failed]"
        exit 1
    }
}

proc Origin {command} {
    variable corner
    return [list "This page is generated by ``$command`` with scripts/code_step.tcl from" \
        "``signoff sim`` of the codestep bench (benches/codestep.tcl) at $corner, core" \
        "extracted (capacitance only) and the other leaves schematic."]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5} {
        error "usage: code_step.tcl CONFIG FOLDER HALF_STEP_FOLDER COMMAND OUTPUT"
    }
    write_page {*}$argv
}
