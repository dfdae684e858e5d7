package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts space.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    sukhet_space_test_[pid]]
file mkdir $scratch

# A word's figures, every headroom figure well inside its limit unless
# given in CHANGES
proc figures {changes} {
    set word {}
    foreach name $::figures {
        dict set word $name 1.0
    }
    foreach name {lo_headroom_v pair_margin_v held_quad_margin_v replica_margin_v} {
        dict set word $name 0.3
    }
    return [dict merge $word $changes]
}

# Every word at tt with the same figures, then CHANGES, a dict of word name
# and the figures that differ
proc runs {changes} {
    set runs {}
    foreach word [words] {
        set name [word_name $word]
        set own {}
        if {[dict exists $changes $name]} {
            set own [dict get $changes $name]
        }
        dict set runs tt $name [figures $own]
    }
    return $runs
}

set limits {
    lo_gate_headroom_gain 0.0 lo_gate_headroom_linearity 0.0 pair1_margin_code7 0.1
    held_quad_margin 0.1 replica_margin 0.0
}

# FAILURES

test failures-1.1 {every headroom figure inside its limit} -body {
    failures $limits [figures {}] 0
} -result {}

test failures-1.2 {pair margin and held quad below 0.1 V, either setting} -body {
    list [failures $limits [figures {pair_margin_v 0.05 held_quad_margin_v 0.099}] 0] \
        [failures $limits [figures {pair_margin_v 0.05 held_quad_margin_v 0.099}] 1]
} -result {{pair_margin_v 0.05 held_quad_margin_v 0.099} {pair_margin_v 0.05 held_quad_margin_v 0.099}}

test failures-1.3 {LO peak above VDD, judged by the row of its setting} -body {
    set own {lo_gate_headroom_gain 0.0 lo_gate_headroom_linearity -0.2}
    list [failures [dict merge $limits $own] [figures {lo_headroom_v -0.1}] 0] \
        [failures [dict merge $limits $own] [figures {lo_headroom_v -0.1}] 1]
} -result {{lo_headroom_v -0.1} {}}

test failures-1.4 {margin exactly at its limit is met} -body {
    failures $limits [figures {pair_margin_v 0.1 replica_margin_v 0.0}] 1
} -result {}

# EXTREMES

test extremes-1.1 {highest and lowest gain, highest IIP3, lowest NF} -body {
    extremes $limits [runs {
        w113 {gain_db 9.0} w104 {gain_db -4.0} w512 {iip3_dbm 8.0} w716 {nf_dsb_db 0.5}
    }]
} -result {{highest gain} {1 1 3} {lowest gain} {1 0 4} {highest IIP3} {5 1 2} {lowest NF} {7 1 6}}

test extremes-1.2 {the same with the words in the other order} -body {
    extremes $limits [runs {
        w716 {gain_db 9.0} w512 {gain_db -4.0} w104 {iip3_dbm 8.0} w113 {nf_dsb_db 0.5}
    }]
} -result {{highest gain} {7 1 6} {lowest gain} {5 1 2} {highest IIP3} {1 0 4} {lowest NF} {1 1 3}}

test extremes-1.3 {an unusable word is passed over} -body {
    lrange [extremes $limits [runs {
        w113 {gain_db 9.0 held_quad_margin_v 0.02} w104 {gain_db 8.0}
    }]] 0 1
} -result {{highest gain} {1 0 4}}

test extremes-1.4 {a word missing at tt} -body {
    set runs [runs {}]
    dict unset runs tt w305
    extremes $limits $runs
} -returnCodes error -result {space: no run of w305 at tt}

test extremes-1.5 {no usable word} -body {
    set runs [runs {}]
    foreach word [words] {
        dict set runs tt [word_name $word] replica_margin_v -0.01
    }
    extremes $limits $runs
} -returnCodes error -result {space: no word is usable at tt}

# RUN FOLDERS

proc run_folder {name lines} {
    global scratch
    set folder [file join $scratch $name spec space tt_en_1.0_sel_lin_0.0]
    file mkdir $folder
    set channel [open [file join $folder command.log] w]
    puts $channel [join $lines \n]
    close $channel
    return [file join $scratch $name]
}

proc word_lines {name {skip {}}} {
    set lines {}
    foreach figure $::figures {
        if {$figure ne $skip} {
            lappend lines "${name}_$figure = 0.25"
        }
    }
    return $lines
}

test read_runs-1.1 {figures of two words in one run} -body {
    set runs [read_runs [run_folder good [concat [word_lines w100] [word_lines w101]]]]
    list [dict keys $runs] [dict keys [dict get $runs tt]] [dict get $runs tt w101 pair_margin_v]
} -result {tt {w100 w101} 0.25}

test read_runs-1.2 {a figure missing} -body {
    read_runs [run_folder missing [word_lines w100 nf_dsb_db]]
} -returnCodes error -match glob -result {*has no w100_nf_dsb_db}

test read_runs-1.3 {a garbled figure} -body {
    read_runs [run_folder garbled [lreplace [word_lines w100] 0 0 "w100_gain_db = 7.O"]]
} -returnCodes error -match glob -result {*}

test read_runs-1.4 {a run that printed no word} -body {
    read_runs [run_folder none {"step_ps = 20"}]
} -returnCodes error -match glob -result {*printed no word's figures}

test read_runs-1.5 {no runs at all} -body {
    file mkdir [file join $scratch empty spec space]
    read_runs [file join $scratch empty]
} -returnCodes error -match glob -result {*no runs of the space bench*}

test check_status-1.1 {exit 0, exit 1 and no status} -body {
    set folder [file join $scratch status]
    file mkdir $folder
    foreach {name text} {ran 0 failed 1} {
        set channel [open [file join $folder $name.rc] w]
        puts $channel $text
        close $channel
    }
    list [catch {check_status [file join $folder ran]}] \
        [catch {check_status [file join $folder failed]} message] $message \
        [catch {check_status [file join $folder lost]}]
} -match glob -result {0 1 {space: signoff sim exited "1" for *} 1}

test en_bits-1.1 {EN as three bits, bit 0 last} -body {
    list [en_bits 1] [en_bits 4] [en_bits 6]
} -result {001 100 110}

test code_list-1.1 {runs of codes and lone codes} -body {
    list [code_list {0 1 2 3 4 5 6 7}] [code_list {0 1 2 4 6 7}] [code_list {5}] [code_list {1 3}]
} -result {0-7 {0-2 4 6-7} 5 {1 3}}

file delete -force $scratch
cleanupTests
