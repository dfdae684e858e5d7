lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require sukhet::pair
namespace import sukhet::bench::*

set corner [corner]
set vdd [dict get $corner vdd]
set session [open_pair $corner "Sukhet I/Q pair under mismatch, gain setting, trimmed code"]

# TRIM AND ONE SETTLED TRANSIENT
set trim [sukhet::pair::search $session $vdd]
set result [sukhet::pair::run $session $corner pair]
sukhet::spice::close_session $session

puts "code = [dict get $trim code]"
foreach {name format} {image_rejection_db %.4f image_ratio %.4e phase_difference_deg %.4f
        phase_error_deg %.4f gain_imbalance_db %.4f} {
    puts [format "%s = $format" $name [dict get $result $name]]
}
foreach mixer {i q} {
    puts [format "gain_%s_db = %.4f" $mixer [dict get $result gain_$mixer]]
}
puts [format "startup_ns = %.3f" [expr {1e9 * [dict get $result startup]}]]
puts [format "step_ps = %.2f" [expr {1e12 * [dict get $result step]}]]
puts [format "settle_ns = %.2f" [expr {1e9 * [dict get $result settle]}]]
