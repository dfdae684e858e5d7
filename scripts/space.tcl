set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require sukhet::measure
source [file join $here pages.tcl]

# The performance space from the runs of make space: the words at the
# space's extremes, then the page's generated sections and the data table.

variable bench space
variable corners {tt ss_hot ff_cold}
variable figures {
    gain_db nf_dsb_db iip3_dbm iip3_check_dbm iip3_level_dbm im3_slope_low im3_slope_high
    slope_met tone_levels power_mw lo_headroom_v pair_margin_v held_quad_margin_v
    replica_margin_v vcmrf_v vcmlo_v vhold_v tail_v
}

# Headroom figures and the rows of the project's own whose lower limits
# judge them, for SEL_LIN 0 and 1
variable headroom {
    lo_headroom_v {lo_gate_headroom_gain lo_gate_headroom_linearity}
    pair_margin_v {pair1_margin_code7 pair1_margin_code7}
    held_quad_margin_v {held_quad_margin held_quad_margin}
    replica_margin_v {replica_margin replica_margin}
}

# Table 2 of "A Gilbert cell mixer with a digitally controlled performance
# space", the digitally controlled cell at 2.5 GHz in 0.25 um CMOS, and the
# power range of its conclusions
variable paper {
    gain_db {-1.2 15}
    nf_dsb_db {9 16}
    iip3_dbm {-7 11}
    power_mw {2.5 25}
}

proc words {} {
    set words {}
    foreach en {1 2 3 4 5 6 7} {
        foreach sel_lin {0 1} {
            foreach code {0 1 2 3 4 5 6 7} {
                lappend words [list $en $sel_lin $code]
            }
        }
    }
    return $words
}

proc word_name {word} {
    lassign $word en sel_lin code
    return w$en$sel_lin$code
}

proc en_bits {en} {
    return [format %d%d%d [expr {($en >> 2) & 1}] [expr {($en >> 1) & 1}] [expr {$en & 1}]]
}

# A signoff sim run's exit status, which must be 0: the space bench has no
# row, so any other status is a failed run
proc check_status {folder} {
    set text [string trim [sukhet::pages::ReadFile space $folder.rc]]
    if {$text ne "0"} {
        error "space: signoff sim exited \"$text\" for $folder (see $folder.out)"
    }
}

# Every word's figures in the run folders under FOLDER, as a dict of corner
# and word name. A run folder is named by its corner and --at values, and
# each figure by its word.
proc read_runs {folder} {
    variable bench
    variable figures
    set found {}
    set runs [glob -nocomplain -types d -directory [file join $folder spec $bench] *]
    if {![llength $runs]} {
        error "space: no runs of the $bench bench under $folder"
    }
    foreach run $runs {
        if {![regexp {^(.+?)_(?:code|en)_} [file tail $run] -> corner]} {
            error "space: run folder [file tail $run] names no corner"
        }
        set values [sukhet::pages::read_run $run {}]
        set names [lsort -unique [lmap {key value} $values {
            expr {[regexp {^(w[1-7][01][0-7])_} $key -> name] ? $name : [continue]}
        }]]
        if {![llength $names]} {
            error "space: $run printed no word's figures"
        }
        foreach name $names {
            if {[dict exists $found $corner $name]} {
                error "space: $name at $corner is printed by two runs"
            }
            set word {}
            foreach figure $figures {
                if {![dict exists $values ${name}_$figure]} {
                    error "space: $run has no ${name}_$figure"
                }
                dict set word $figure [sukhet::pages::Number space [dict get $values ${name}_$figure]]
            }
            dict set found $corner $name $word
        }
    }
    return $found
}

# Headroom figures of a word that miss their limits, as figure and value
proc failures {limits word sel_lin} {
    variable headroom
    set failed {}
    dict for {figure rows} $headroom {
        set limit [dict get $limits [lindex $rows $sel_lin]]
        if {[dict get $word $figure] < $limit} {
            lappend failed $figure [dict get $word $figure]
        }
    }
    return $failed
}

proc read_limits {configPath} {
    variable headroom
    set rows {}
    foreach row [dict get [sukhet::pages::read_config $configPath] rows] {
        dict set rows [dict get $row name] $row
    }
    set limits {}
    foreach name [lsort -unique [concat {*}[dict values $headroom]]] {
        if {![dict exists $rows $name] || ![dict exists $rows $name min]} {
            error "space: $configPath has no row $name with a lower limit"
        }
        dict set limits $name [dict get $rows $name min]
    }
    return $limits
}

# The usable words at tt with the highest and lowest gain, the highest IIP3
# and the lowest NF, as a list of extreme and word
proc extremes {limits runs} {
    set usable {}
    foreach word [words] {
        set name [word_name $word]
        if {![dict exists $runs tt $name]} {
            error "space: no run of $name at tt"
        }
        set figures [dict get $runs tt $name]
        if {![llength [failures $limits $figures [lindex $word 1]]]} {
            lappend usable [list $word $figures]
        }
    }
    if {![llength $usable]} {
        error "space: no word is usable at tt"
    }
    set picked {}
    foreach {label figure sign} {
        "highest gain" gain_db 1
        "lowest gain" gain_db -1
        "highest IIP3" iip3_dbm 1
        "lowest NF" nf_dsb_db -1
    } {
        set best {}
        foreach entry $usable {
            lassign $entry word figures
            set value [expr {$sign * [dict get $figures $figure]}]
            if {$best eq "" || $value > [lindex $best 1]} {
                set best [list $word $value]
            }
        }
        lappend picked $label [lindex $best 0]
    }
    return $picked
}

proc number {value {digits 2}} {
    return [format %.${digits}f $value]
}

proc word_cells {word} {
    lassign $word en sel_lin code
    return [list [en_bits $en] $sel_lin $code]
}

# The failing headroom figures of a word, or "usable"
proc verdict {limits figures sel_lin} {
    set failed [failures $limits $figures $sel_lin]
    if {![llength $failed]} {
        return usable
    }
    return [join [lmap {figure value} $failed {format "%s %.3f" $figure $value}] ", "]
}

proc range_of {runs corner names figure} {
    set values [lmap name $names {dict get $runs $corner $name $figure}]
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

proc write_page {configPath folder command pagePath datasheetPath csvPath} {
    variable corners
    variable paper
    variable figures

    # RUNS
    set limits [read_limits $configPath]
    check_status [file join $folder tt]
    set runs [read_runs [file join $folder tt]]
    set picked [extremes $limits $runs]
    foreach word [lsort -unique [dict values $picked]] {
        set run [file join $folder [word_name $word]]
        check_status $run
        set more [read_runs $run]
        foreach corner [lrange $corners 1 end] {
            if {![dict exists $more $corner [word_name $word]]} {
                error "space: $run has no [word_name $word] at $corner"
            }
            dict set runs $corner [word_name $word] [dict get $more $corner [word_name $word]]
        }
    }

    # WORDS AT TT
    set usable {}
    set unusable {}
    set rows {}
    set csv [list "# Generated by scripts/space.tcl from the space bench ($command)." \
        "corner,en,sel_lin,code,[join $figures ,],usable"]
    foreach word [words] {
        set name [word_name $word]
        set sel_lin [lindex $word 1]
        set figures_tt [dict get $runs tt $name]
        set state [verdict $limits $figures_tt $sel_lin]
        if {$state eq "usable"} {
            lappend usable $name
        } else {
            lappend unusable [list $word $state]
        }
        set iip3 [number [dict get $figures_tt iip3_dbm]]
        if {![dict get $figures_tt slope_met]} {
            append iip3 " (a)"
        }
        lappend rows [list {*}[word_cells $word] [number [dict get $figures_tt gain_db]] \
            [number [dict get $figures_tt nf_dsb_db]] $iip3 [number [dict get $figures_tt power_mw]] \
            [number [dict get $figures_tt lo_headroom_v] 3] [number [dict get $figures_tt pair_margin_v] 3] \
            [number [dict get $figures_tt held_quad_margin_v] 3] [number [dict get $figures_tt replica_margin_v] 3] \
            [expr {$state eq "usable" ? "yes" : "no"}]]
    }
    foreach corner $corners {
        foreach word [words] {
            set name [word_name $word]
            if {![dict exists $runs $corner $name]} {
                continue
            }
            set values [dict get $runs $corner $name]
            set state [verdict $limits $values [lindex $word 1]]
            lappend csv "$corner,[join $word ,],[join [lmap figure $figures {dict get $values $figure}] ,],[expr {$state eq "usable"}]"
        }
    }
    set words_table [sukhet::pages::rst_table \
        {EN SEL_LIN CODE "Gain (dB)" "NF (dB)" "IIP3 (dBm)" "Power (mW)" "LO headroom (V)" \
            "Pair margin (V)" "Held quad (V)" "Replica (V)" Usable} $rows]
    set slope_words [lmap word [words] {
        expr {[dict get $runs tt [word_name $word] slope_met] ? [continue] : [word_name $word]}
    }]
    if {[llength $slope_words]} {
        append words_table "\n\n" [sukhet::pages::paragraph "(a) IM3 did not rise 3 +/- 0.3 dB per dB\
            between any two of the four tone levels. The IIP3 given is the one read at the pair of levels\
            nearest that slope ([llength $slope_words] words)."]
    }

    # THE SPACE BESIDE THE PAPER
    set summary {}
    foreach {figure label} {gain_db "Conversion gain (dB)" nf_dsb_db "DSB NF estimate (dB)" \
            iip3_dbm "IIP3 (dBm)" power_mw "Supply power (mW)"} {
        lassign [range_of $runs tt $usable $figure] low high
        lassign [dict get $paper $figure] paperLow paperHigh
        lappend summary [list $label "[number $low] to [number $high]" "$paperLow to $paperHigh"]
    }
    set summary_table [sukhet::pages::rst_table {Figure "Sukhet, usable words, tt" "Paper, Table 2"} $summary]
    append summary_table "\n\n" [sukhet::pages::paragraph "[llength $usable] of [llength [words]] words\
        are usable at tt, and [llength $unusable] miss a headroom limit."]

    # UNUSABLE WORDS
    if {[llength $unusable]} {
        set unusable_text [sukhet::pages::rst_table {EN SEL_LIN CODE "Failing figure (V)"} \
            [lmap entry $unusable {list {*}[word_cells [lindex $entry 0]] [lindex $entry 1]}]]
    } else {
        set unusable_text "Every word meets every headroom limit at tt."
    }

    # EXTREMES AT THREE CORNERS
    set extreme_rows {}
    foreach {label word} $picked {
        foreach corner $corners {
            set values [dict get $runs $corner [word_name $word]]
            set iip3 [number [dict get $values iip3_dbm]]
            if {![dict get $values slope_met]} {
                append iip3 " (a)"
            }
            lappend extreme_rows [list $label [join [word_cells $word] " "] $corner \
                [number [dict get $values gain_db]] [number [dict get $values nf_dsb_db]] $iip3 \
                [number [dict get $values power_mw]] [verdict $limits $values [lindex $word 1]]]
        }
    }
    set extremes_table [sukhet::pages::rst_table \
        {Extreme "EN SEL_LIN CODE" Corner "Gain (dB)" "NF (dB)" "IIP3 (dBm)" "Power (mW)" Headroom} \
        $extreme_rows]

    set source "Generated by ``$command`` (benches/space.tcl, scripts/space.tcl)."
    sukhet::pages::fill_sections space $pagePath [list \
        space-summary "$summary_table\n\n$source" \
        space-extremes "$extremes_table\n\n$source" \
        space-unusable "$unusable_text\n\n$source" \
        space-words "$words_table\n\n$source"]
    sukhet::pages::fill_sections space $datasheetPath [list \
        space-choice "[choice_table $limits $runs]\n\n$source"]
    sukhet::pages::write_lines $csvPath $csv
}

# For each EN and SEL_LIN, the codes usable at tt and the range of each
# figure over them
proc choice_table {limits runs} {
    set rows {}
    foreach sel_lin {0 1} {
        foreach en {7 6 5 4 3 2 1} {
            set usable {}
            foreach code {0 1 2 3 4 5 6 7} {
                set name [word_name [list $en $sel_lin $code]]
                if {![llength [failures $limits [dict get $runs tt $name] $sel_lin]]} {
                    lappend usable $code
                }
            }
            if {![llength $usable]} {
                lappend rows [list [en_bits $en] $sel_lin none - - - -]
                continue
            }
            set names [lmap code $usable {word_name [list $en $sel_lin $code]}]
            set row [list [en_bits $en] $sel_lin [code_list $usable]]
            foreach figure {gain_db nf_dsb_db iip3_dbm power_mw} {
                lassign [range_of $runs tt $names $figure] low high
                lappend row "[number $low 1] to [number $high 1]"
            }
            lappend rows $row
        }
    }
    return [sukhet::pages::rst_table \
        {EN SEL_LIN "Usable codes" "Gain (dB)" "NF (dB)" "IIP3 (dBm)" "Power (mW)"} $rows]
}

# Codes as runs, for example 0-4 6
proc code_list {codes} {
    set parts {}
    set start [lindex $codes 0]
    set last $start
    foreach code [concat [lrange $codes 1 end] [list {}]] {
        if {$code ne "" && $code == $last + 1} {
            set last $code
            continue
        }
        lappend parts [expr {$start == $last ? $start : "$start-$last"}]
        set start $code
        set last $code
    }
    return [join $parts " "]
}

# The extremes' words, one "EN SEL_LIN CODE" line each, for the runs at the
# other corners
proc write_extremes {configPath folder} {
    check_status [file join $folder tt]
    set picked [extremes [read_limits $configPath] [read_runs [file join $folder tt]]]
    foreach word [lsort -unique [dict values $picked]] {
        puts [join $word " "]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        extremes {
            if {[llength $argv] != 3} {
                error "usage: tclsh scripts/space.tcl extremes CONFIG FOLDER"
            }
            write_extremes {*}[lrange $argv 1 end]
        }
        page {
            if {[llength $argv] != 7} {
                error "usage: tclsh scripts/space.tcl page CONFIG FOLDER COMMAND PAGE DATASHEET CSV"
            }
            write_page {*}[lrange $argv 1 end]
        }
        default {
            error "space.tcl: the first argument must be extremes or page, got \"[lindex $argv 0]\""
        }
    }
}
