lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require sukhet::pair
namespace import sukhet::bench::*

set corner [corner]
set vdd [dict get $corner vdd]
set session [open_pair $corner "Sukhet I/Q pair, gain setting, trimmed code, LO2 at 1.71 GHz"]

# TRIM AT 27 C, ONE CODE FOR BOTH PATHS
set_temperature $session 27
set trim [sukhet::pair::search $session $vdd]
set code [dict get $trim code]
set at27 [sukhet::pair::run $session $corner pair_27c]

# AT THE CORNER'S TEMPERATURE
if {[dict get $corner temp] != 27} {
    set_temperature $session [dict get $corner temp]
    set atCorner [sukhet::pair::run $session $corner pair_corner]
} else {
    set atCorner $at27
}
sukhet::spice::close_session $session

# Each path prints its trim figures under one name, so a row judges both.
puts "code = $code"
foreach mixer {i q} index {0 1} {
    set prediction [lindex [dict get $trim prediction_db] $code $index]
    set gain [dict get $at27 gain_$mixer]
    foreach name [list gain_27c_db gain_27c_${mixer}_db] {
        puts [format "%s = %.4f" $name $gain]
    }
    foreach name [list prediction_error_db prediction_error_${mixer}_db] {
        puts [format "%s = %.4f" $name [expr {$prediction - $gain}]]
    }
    puts [format "gain_%s_db = %.4f" $mixer [dict get $atCorner gain_$mixer]]
}
puts [format "mean_prediction_db = %.4f" [lindex [dict get $trim mean_prediction_db] $code]]
foreach {name format} {image_rejection_db %.4f image_ratio %.4e phase_difference_deg %.4f
        phase_error_deg %.4f gain_imbalance_db %.4f} {
    puts [format "%s = $format" $name [dict get $atCorner $name]]
}
puts [format "phase_error_abs_deg = %.4f" [expr {abs([dict get $atCorner phase_error_deg])}]]
puts [format "gain_imbalance_abs_db = %.4f" [expr {abs([dict get $atCorner gain_imbalance_db])}]]
puts [format "image_rejection_27c_db = %.4f" [dict get $at27 image_rejection_db]]
puts [format "startup_ns = %.3f" [expr {1e9 * [dict get $atCorner startup]}]]
puts [format "step_ps = %.2f" [expr {1e12 * [dict get $atCorner step]}]]
puts [format "settle_ns = %.2f" [expr {1e9 * [dict get $atCorner settle]}]]
puts [format "lo2_duty_pct = %.3f" [expr {100.0 * [dict get $atCorner lo2_duty]}]]
puts [format "driver_op_spread_mv = %.3f" [expr {1000 * [dict get $atCorner driver_op_spread]}]]
foreach pin {ilop ilon qlop qlon} {
    puts [format "duty_%s = %.4f" $pin [dict get $atCorner duty_$pin]]
}
foreach mixer {i q} {
    foreach name {lo_headroom lo_amplitude hold_less_peak pair_margin} {
        puts [format "%s_%s_v = %.4f" $name $mixer [dict get $atCorner ${name}_$mixer]]
    }
}

# SETTLING IN THE WINDOW
set gates {}
foreach mixer {i q} {
    foreach gate {logp logn} {
        set value [dict get $atCorner gate_dc_${mixer}_$gate]
        lappend gates [expr {abs($value)}]
        puts [format "gate_dc_%s_%s_mv = %.3f" $mixer $gate [expr {1000 * $value}]]
    }
}
set pins {}
foreach pin {ilop ilon qlop qlon} {
    set value [dict get $atCorner pin_dc_$pin]
    lappend pins [expr {abs($value)}]
    puts [format "pin_dc_%s_mv = %.3f" $pin [expr {1000 * $value}]]
}
puts [format "gate_dc_worst_mv = %.3f" [expr {1000 * [tcl::mathfunc::max {*}$gates]}]]
puts [format "pin_dc_worst_mv = %.3f" [expr {1000 * [tcl::mathfunc::max {*}$pins]}]]
