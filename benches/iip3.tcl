lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require sukhet::trim
namespace import sukhet::bench::*

# Two tones of -20 dBm available each, at 900 and 905 MHz. 200 ns holds
# whole periods of both tones, the LO and the four IF products. The LO gate
# bias is held while it settles, and the tones are measured from 20 ns
# after the hold.
set tone_emf 0.0894427
set bias_settle [bias_hold]
set settle [expr {$bias_settle + 20e-9}]
set length 200e-9

# IM3 moves less than 0.2 dB when this step is halved, and pair 1's
# margins 6.7 mV, over the check's 3 mV (doc/iip3_step.rst).
# The make target that checks it sets SUKHET_IIP3_STEP.
set step [time_override SUKHET_IIP3_STEP 20e-12]

set corner [corner]
set vdd [dict get $corner vdd]
set session [open_bench $corner "Sukhet two-tone IIP3, linearity setting, trimmed code and code 7" \
    [list rf_amp $tone_emf rf2_amp $tone_emf]]

# PAIR 1 FINGERS
# Found by their connections, because a drawn core is extracted finger by finger.
set pair1 {}
foreach side {p n} {
    dict set pair1 $side [sukhet::netlist::mos [dict get $corner sources] sukhet \
        sky130_fd_pr__nfet_01v8 -gate g1$side -ends [list xcore.v1$side xcore.s1$side]]
    dict set drain_node $side [probe $corner xcore.v1$side]
    dict set gate_node $side [probe $corner g1$side]
}

# Two-tone transient at the pins as they stand: IIP3, pair 1's saturation
# margin at the RF peak (VD - VG + VTH at its lowest) and the LO gate peak.
# The margin's lowest is taken over the whole run, the settling included,
# where the gates sit higher, so it can only read low.
proc twotone {session corner name} {
    global bias_settle settle length step tone_emf pair1 drain_node gate_node
    sukhet::spice::command $session "op"
    set thresholds {}
    dict for {side fingers} $pair1 {
        foreach finger $fingers {
            lappend thresholds [sukhet::spice::value $session \
                [sukhet::netlist::mos_vector xdut $finger sky130_fd_pr__nfet_01v8 vth]]
        }
    }

    set stop [expr {$settle + $length}]
    set table [transient $session $corner $name $step $stop [concat \
        {v(ifp) v(ifn)} [dict values $drain_node] [dict values $gate_node] \
        {v(xdut.logp) v(xdut.logn)}] $bias_settle]
    set result [two_tone_iip3 $table $settle $stop $tone_emf]

    set lowest {}
    foreach side {p n} {
        set drain [dict get $table [dict get $drain_node $side]]
        set gate [dict get $table [dict get $gate_node $side]]
        lappend lowest [tcl::mathfunc::min {*}[sukhet::measure::difference $drain $gate]]
    }
    dict set result pair_margin [expr {[tcl::mathfunc::min {*}$lowest] + [tcl::mathfunc::min {*}$thresholds]}]

    dict set result lo_peak [gate_peak $table $settle]
    return $result
}

# TRIM AT 27 C, GAIN SETTING
set_temperature $session 27
set trim [sukhet::trim::search $session $vdd]

# LINEARITY SETTING AT THE CORNER, TRIMMED CODE
set_temperature $session [dict get $corner temp]
set_pins $session $vdd en1 0 en2 0 sel 1
sukhet::spice::command $session "op"
set vcmlo_margin [sukhet::spice::value $session "$vdd - v(xdut.vcmlo)"]
set trimmed [twotone $session $corner twotone]

# CODE 7, WHERE SUPPLY POWER IS TAKEN
set_code $session $vdd 7
set top [twotone $session $corner twotone_c7]
sukhet::spice::close_session $session

puts "code = [dict get $trim code]"
puts [format "iip3_dbm = %.4f" [dict get $trimmed iip3_dbm]]
puts [format "iip3_low_dbm = %.4f" [dict get $trimmed low_dbm]]
puts [format "iip3_high_dbm = %.4f" [dict get $trimmed high_dbm]]
puts [format "im3_low_dbc = %.4f" [dict get $trimmed im3_low_dbc]]
puts [format "im3_high_dbc = %.4f" [dict get $trimmed im3_high_dbc]]
puts [format "step_ps = %.2f" [expr {1e12 * $step}]]
puts [format "settle_ns = %.2f" [expr {1e9 * $bias_settle}]]
puts [format "pair_margin_v = %.4f" [dict get $trimmed pair_margin]]
puts [format "vcmlo_margin_v = %.4f" $vcmlo_margin]
puts [format "lo_headroom_v = %.4f" [expr {$vdd - [dict get $trimmed lo_peak]}]]
puts [format "iip3_c7_dbm = %.4f" [dict get $top iip3_dbm]]
puts [format "pair_margin_c7_v = %.4f" [dict get $top pair_margin]]
puts [format "lo_headroom_c7_v = %.4f" [expr {$vdd - [dict get $top lo_peak]}]]
