lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require sukhet::pair
namespace import sukhet::bench::*

# LO2's duty cycle in percent and its drive in dB from the nominal 0.3 V
# peak per side come from signoff's --at. The duty is set by a second
# harmonic in antiphase on the two sides of the sine.
proc setting {name default low high} {
    global env
    set key SIGNOFF_[string toupper $name]
    if {![info exists env($key)]} {
        return $default
    }
    set text $env($key)
    if {![string is double -strict $text] || $text < $low || $text > $high} {
        error "lo2drive: $key must be a number from $low to $high, got \"$text\""
    }
    return $text
}

set corner [corner]
set vdd [dict get $corner vdd]
set duty [setting duty 50 40 60]
set drive [setting drive 0 -12 6]
set amplitude [expr {0.3 * 10 ** ($drive / 20.0)}]
set harmonic [sukhet::measure::harmonic_for_duty [expr {$duty / 100.0}]]

set session [open_pair $corner "Sukhet I/Q pair, LO2 at $duty % duty and $drive dB" \
    [list lo2_amp $amplitude lo2_h2 $harmonic]]
set trim [sukhet::pair::search $session $vdd]
set result [sukhet::pair::run $session $corner lo2drive]
sukhet::spice::close_session $session

puts [format "duty_pct = %.2f" $duty]
puts [format "drive_db = %.2f" $drive]
puts [format "lo2_amp_v = %.4f" $amplitude]
puts [format "lo2_h2 = %.5f" $harmonic]
puts [format "lo2_duty_pct = %.3f" [expr {100.0 * [dict get $result lo2_duty]}]]
puts "code = [dict get $trim code]"
foreach mixer {i q} {
    puts [format "gain_%s_db = %.4f" $mixer [dict get $result gain_$mixer]]
}
foreach {name format} {image_rejection_db %.4f image_ratio %.4e phase_difference_deg %.4f
        phase_error_deg %.4f gain_imbalance_db %.4f} {
    puts [format "%s = $format" $name [dict get $result $name]]
}
foreach pin {ilop ilon qlop qlon} {
    puts [format "duty_%s = %.4f" $pin [dict get $result duty_$pin]]
}
