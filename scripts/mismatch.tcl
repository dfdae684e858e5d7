set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require sukhet::measure
source [file join $here pages.tcl]

variable bench trim
variable corner tt

# Label, unit and the reference that the farthest sample is taken from.
# The trim aims at 7.0 dB (Sukhet architecture, Definitions).
variable figures {
    code {"Trimmed code" "" nominal}
    gain_27c_db {"Trimmed gain at 27 C" dB 7.0}
    prediction_error_db {"Prediction error" dB 0.0}
}

proc number {value} {
    return [format %.4g $value]
}

proc write_page {configPath folder count command output} {
    variable bench
    variable corner
    variable figures

    if {![string is integer -strict $count] || $count < 2} {
        error "mismatch: sample count must be an integer of 2 or more, got \"$count\""
    }
    set config [sukhet::pages::read_config $configPath]
    set names [dict keys $figures]

    # NOMINAL RUN AND SAMPLES
    set status [sukhet::pages::run_status $folder $bench $corner]
    if {[dict get $status state] eq "failed"} {
        error "mismatch: the run without mismatch failed: [dict get $status message]"
    }
    set nominal [sukhet::pages::read_run [file join $folder spec $bench $corner] $names]
    set printed [sukhet::pages::printed_rows $folder.out $bench $corner]

    set present [glob -nocomplain -tails -directory [file join $folder spec $bench] ${corner}_sample_*]
    if {[llength $present] != $count} {
        error "mismatch: $folder holds [llength $present] samples, not $count"
    }
    set samples {}
    set failed {}
    for {set index 1} {$index <= $count} {incr index} {
        set run ${corner}_sample_$index
        set logs [file join $folder spec $bench $run]
        set seed [sukhet::pages::read_seed [file join $logs header.spice]]
        set status [sukhet::pages::run_status $folder $bench $run]
        if {[dict get $status state] eq "failed"} {
            lappend failed "sample $index (seed $seed): [dict get $status message]"
            continue
        }
        lappend samples [list $index $seed [sukhet::pages::read_run $logs $names]]
    }
    if {[llength $samples] < 2} {
        error "mismatch: only [llength $samples] of $count samples ran"
    }

    # SUMMARY
    set summary {}
    foreach name $names {
        lassign [dict get $figures $name] label unit reference
        set values [lmap sample $samples {dict get [lindex $sample 2] $name}]
        set stats [sukhet::pages::statistics $values]
        if {$reference eq "nominal"} {
            set reference [dict get $nominal $name]
            set referenceText "[number $reference] (no mismatch)"
        } else {
            set referenceText $reference
        }
        set index [sukhet::pages::farthest $values $reference]
        lassign [lindex $samples $index] farthestSample
        lappend summary [list $label [expr {$unit eq "" ? "n/a" : $unit}] \
            [number [dict get $stats mean]] [number [dict get $stats sigma]] \
            $referenceText "[number [lindex $values $index]] (sample $farthestSample)"]
    }

    # ROWS
    set verdicts [sukhet::pages::verdicts [dict get $config rows] [list $corner] \
        [dict create $corner [dict create $bench $printed]]]
    set rowTable {}
    dict for {name verdict} $verdicts {
        if {[dict exists $verdict at $corner]} {
            lappend rowTable [list [sukhet::pages::row_label $verdicts $name [list $corner]] \
                [dict get $verdict limit] [sukhet::pages::verdict_cell $verdicts $name $corner]]
        }
    }

    set lines {}
    lappend lines "Trim under mismatch" "===================" ""
    lappend lines [sukhet::pages::paragraph "The trim bench is run at tt, with\
        the whole mixer extracted from its layout (capacitance only),\
        on $count fixed-seed mismatch samples. Each sample makes\
        its own 27 C trim search from its test-mode gains and then measures the\
        conversion gain at the code that it picked, so the spread below is that\
        of the production trim on mismatched parts. The run without mismatch\
        picked code [number [dict get $nominal code]], with\
        [number [dict get $nominal gain_27c_db]] dB at 27 C and a prediction\
        error of [number [dict get $nominal prediction_error_db]] dB."] ""

    lappend lines "Summary" "-------" ""
    lappend lines [sukhet::pages::rst_table \
        {Figure Unit Mean Sigma Reference Farthest} $summary] ""
    lappend lines [sukhet::pages::paragraph "Sigma is the sample standard\
        deviation. The farthest sample of a figure is the one farthest from\
        its reference, which is the 7.0 dB that the trim aims at for the gain,\
        zero for the prediction error and the code of the run without\
        mismatch for the code."] ""
    if {[llength $failed]} {
        lappend lines "These samples failed and are left out of the summary:" ""
        foreach failure $failed {
            lappend lines "* $failure"
        }
        lappend lines ""
    }

    lappend lines "Rows" "----" ""
    if {[llength $rowTable]} {
        lappend lines [sukhet::pages::paragraph "signoff printed these\
            verdicts on the run without mismatch at $corner and none for the\
            samples, so the spread above is not judged against the rows here."] ""
        lappend lines [sukhet::pages::rst_table [list Row Limit "Verdict at $corner"] $rowTable] ""
    } else {
        lappend lines "signoff printed no row verdict for the trim bench in this run." ""
    }

    lappend lines "Samples" "-------" ""
    set table {}
    foreach sample $samples {
        lassign $sample index seed values
        lappend table [list $index $seed {*}[lmap name $names {number [dict get $values $name]}]]
    }
    lappend lines [sukhet::pages::rst_table \
        {Sample Seed Code "Gain at 27 C (dB)" "Prediction error (dB)"} $table] ""

    lappend lines \
        "This page is generated by ``$command`` with scripts/mismatch.tcl from" \
        "``signoff sim`` of the trim bench at tt with ``--samples $count``."

    sukhet::pages::write_lines $output $lines

    if {[llength $failed]} {
        puts stderr "mismatch: [llength $failed] samples failed:\n[join $failed \n]"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5} {
        error "usage: mismatch.tcl CONFIG FOLDER SAMPLES COMMAND OUTPUT"
    }
    write_page {*}$argv
}
