lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require sukhet::bench
namespace import sukhet::bench::*

# -30 dBm available at 900 MHz for the conversion gain and supply power, as
# the conversion bench drives it
set rf_emf 28.284e-3

# IIP3 tones start at -20 dBm each, as the iip3 bench drives them. Each
# further level halves both EMFs (6.02 dB), until IM3 rises 3 +/- 0.3 dB per
# dB between two levels, so IIP3 is read where the third order rules.
set tone_emf 0.0894427
set tone_levels 4
set slope_tolerance 0.3

# Gate bias held by 20 kOhm for the first 80 ns in every transient, then one
# IF period of conversion at 5 ps, or 200 ns of two tones at the iip3
# bench's 20 ps
set bias_settle 80e-9
set conversion_window {80.02e-9 102.2422222e-9}
set conversion_step 5e-12
set twotone_start 100e-9
set twotone_stop 300e-9
set twotone_step 20e-12

# CONTROL WORDS OF THIS RUN
# EN and SEL_LIN come from signoff's --at, and CODE as well where a single
# word is asked for, otherwise every code.
proc word_part {name low high} {
    global env
    set key SIGNOFF_[string toupper $name]
    if {![info exists env($key)]} {
        return ""
    }
    set text $env($key)
    if {![string is double -strict $text] || $text != round($text) || $text < $low || $text > $high} {
        error "space: $key must be a whole number from $low to $high, got \"$text\""
    }
    return [expr {int(round($text))}]
}
set en [word_part en 1 7]
set sel_lin [word_part sel_lin 0 1]
set single [word_part code 0 7]
if {$en eq "" || $sel_lin eq ""} {
    error "space: run with --at en=N --at sel_lin=N"
}
set codes [expr {$single eq "" ? {0 1 2 3 4 5 6 7} : $single}]

set corner [corner]
set vdd [dict get $corner vdd]
set netlist [dict get $corner sources]
set session [open_bench $corner "Sukhet performance space, EN = $en, SEL_LIN = $sel_lin"]
set_temperature $session [dict get $corner temp]

# DEVICES BY THEIR CONNECTIONS
# Each enabled pair's fingers give their thresholds to the saturation margin.
set pairs {}
foreach pair {1 2 3} source {xcore.s1 tail tail} {
    if {!($en & (1 << ($pair - 1)))} {
        continue
    }
    set fingers {}
    foreach side {p n} {
        set ends [list xcore.v1$side [expr {$source eq "tail" ? "tail" : "$source$side"}]]
        lappend fingers {*}[sukhet::netlist::mos $netlist sukhet sky130_fd_pr__nfet_01v8 -gate g$pair$side -ends $ends]
    }
    dict set pairs $pair $fingers
}
set held_fingers [held_quad $netlist]
set mirror_out [replica_mirror $netlist]
foreach side {p n} {
    dict set drain_node $side [probe $corner xcore.v1$side]
}

# The run's waveforms are written, read and dropped, so the session keeps
# no plot from one analysis to the next.
proc drop_plots {session} {
    sukhet::spice::command $session "destroy all"
}

# OPERATING POINT, QUAD SWITCHING
proc bias_state {session} {
    global pairs mirror_out
    sukhet::spice::command $session "op"
    set state {}
    foreach node {vcmrf vcmlo vhold tail} {
        dict set state $node [sukhet::spice::value $session "v(xdut.$node)"]
    }
    dict set state replica_margin [saturation_margin $session $mirror_out sky130_fd_pr__pfet_01v8]
    set thresholds {}
    dict for {pair fingers} $pairs {
        dict set thresholds $pair [tcl::mathfunc::min {*}[lmap finger $fingers {
            sukhet::spice::value $session [sukhet::netlist::mos_vector xdut $finger sky130_fd_pr__nfet_01v8 vth]
        }]]
    }
    dict set state thresholds $thresholds
    drop_plots $session
    return $state
}

# CONVERSION, SUPPLY AND LO GATE PEAK
# One IF period after the gate bias settles, as the power deck takes them
proc conversion {session corner} {
    global bias_settle conversion_window conversion_step
    lassign $conversion_window start stop
    set table [transient $session $corner conversion $conversion_step $stop \
        {v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.logp) v(xdut.logn) i(vdd)} $bias_settle]
    drop_plots $session
    set result [dict create gain [sukhet::measure::conversion_gain $table $start $stop]]
    set current [sukhet::measure::average_after [dict get $table time] [dict get $table i(vdd)] $start]
    dict set result power_mw [expr {-1000.0 * [dict get $corner vdd] * $current}]
    dict set result lo_peak [gate_peak $table $start]
    return $result
}

# TEST MODE, POL = 0
# The held quad's margin, and the noise bench's estimate of the noise figure
proc test_mode {session corner} {
    global held_fingers
    set vdd [dict get $corner vdd]
    set_pins $session $vdd test 1 pol 0
    sukhet::spice::command $session "op"
    set held_margin [held_quad_margin $session $held_fingers]
    drop_plots $session
    sukhet::spice::command $session "noise v(ifp,ifn) vrf1 lin 1 45meg 45meg"
    set inoise [sukhet::spice::value $session "mag(inoise_spectrum)"]
    drop_plots $session
    set_pins $session $vdd test 0 pol 0
    return [dict create held_margin $held_margin \
        nf [sukhet::measure::nf_dsb $inoise [dict get $corner temp] 100]]
}

# TWO TONES OF EMF PEAK EMF EACH
# Each enabled pair's saturation margin is VD - VG + VTH at its lowest over
# the whole run, the settling included, so it can only read low.
proc twotone {session corner emf thresholds} {
    global bias_settle twotone_start twotone_stop twotone_step drain_node
    set_tones $session $emf $emf
    set vectors [concat {v(ifp) v(ifn)} [dict values $drain_node]]
    dict for {pair threshold} $thresholds {
        lappend vectors v(xdut.g${pair}p) v(xdut.g${pair}n)
    }
    set table [transient $session $corner twotone $twotone_step $twotone_stop $vectors $bias_settle]
    drop_plots $session
    set result [two_tone_iip3 $table $twotone_start $twotone_stop $emf]
    dict set result level_dbm [sukhet::measure::available_power_dbm $emf 100]

    set margins {}
    dict for {pair threshold} $thresholds {
        foreach side {p n} {
            set lowest [tcl::mathfunc::min {*}[sukhet::measure::difference \
                [dict get $table [dict get $drain_node $side]] [dict get $table v(xdut.g$pair$side)]]]
            lappend margins [expr {$lowest + $threshold}]
        }
    }
    dict set result pair_margin [tcl::mathfunc::min {*}$margins]
    return $result
}

# IIP3 AT THE FIRST TWO LEVELS WHERE IM3 RISES 3 DB PER DB
# The figure is read at the upper level of the two and checked at the lower.
# Where no two levels agree, the pair nearest 3 dB per dB is given and marked.
proc iip3_search {session corner thresholds} {
    global tone_emf tone_levels slope_tolerance
    set emf $tone_emf
    set runs {}
    set best {}
    for {set level 0} {$level < $tone_levels} {incr level} {
        lappend runs [twotone $session $corner $emf $thresholds]
        set emf [format %.6g [expr {$emf / 2.0}]]
        if {$level == 0} {
            continue
        }
        lassign [lrange $runs end-1 end] upper lower
        set slopes {}
        foreach side {low high} {
            lappend slopes [sukhet::measure::im3_slope \
                [dict get $upper level_dbm] [dict get $upper im3_$side] \
                [dict get $lower level_dbm] [dict get $lower im3_$side]]
        }
        set departure [tcl::mathfunc::max {*}[lmap slope $slopes {expr {abs($slope - 3.0)}}]]
        if {$best eq "" || $departure < [dict get $best departure]} {
            set best [dict create upper $upper lower $lower slopes $slopes departure $departure]
        }
        if {$departure <= $slope_tolerance} {
            break
        }
    }
    dict set best met [expr {[dict get $best departure] <= $slope_tolerance}]
    dict set best levels [llength $runs]
    return $best
}

# EVERY WORD OF THE RUN
foreach code $codes {
    set_word $session $vdd $en $sel_lin $code
    set_pins $session $vdd test 0 pol 0
    set_tones $session $rf_emf 0

    set bias [bias_state $session]
    set running [conversion $session $corner]
    set held [test_mode $session $corner]
    set linearity [iip3_search $session $corner [dict get $bias thresholds]]

    set upper [dict get $linearity upper]
    set lower [dict get $linearity lower]
    lassign [dict get $linearity slopes] slope_low slope_high
    set prefix "w${en}${sel_lin}${code}"
    puts [format "%s_gain_db = %.4f" $prefix [dict get $running gain]]
    puts [format "%s_nf_dsb_db = %.4f" $prefix [dict get $held nf]]
    puts [format "%s_iip3_dbm = %.4f" $prefix [dict get $upper iip3_dbm]]
    puts [format "%s_iip3_check_dbm = %.4f" $prefix [dict get $lower iip3_dbm]]
    puts [format "%s_iip3_level_dbm = %.4f" $prefix [dict get $upper level_dbm]]
    puts [format "%s_im3_slope_low = %.4f" $prefix $slope_low]
    puts [format "%s_im3_slope_high = %.4f" $prefix $slope_high]
    puts [format "%s_slope_met = %d" $prefix [dict get $linearity met]]
    puts [format "%s_tone_levels = %d" $prefix [dict get $linearity levels]]
    puts [format "%s_power_mw = %.4f" $prefix [dict get $running power_mw]]
    puts [format "%s_lo_headroom_v = %.4f" $prefix [expr {$vdd - [dict get $running lo_peak]}]]
    puts [format "%s_pair_margin_v = %.4f" $prefix [dict get $upper pair_margin]]
    puts [format "%s_held_quad_margin_v = %.4f" $prefix [dict get $held held_margin]]
    puts [format "%s_replica_margin_v = %.4f" $prefix [dict get $bias replica_margin]]
    foreach node {vcmrf vcmlo vhold tail} {
        puts [format "%s_%s_v = %.4f" $prefix $node [dict get $bias $node]]
    }
    flush stdout
}
sukhet::spice::close_session $session
