lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require sukhet::model
namespace import sukhet::bench::*

set corner [corner]
set vdd [dict get $corner vdd]
set session [open_bench $corner "Sukhet input 1 dB compression in both settings, code 3"]
set_code $session $vdd 3

# GAIN AGAINST THE AVAILABLE RF POWER
# One 900 MHz tone from 100 Ohm, from -30 dBm up in steps until the gain
# has fallen 1 dB, the crossing taken between the last two levels
dict for {setting info} $sukhet::model::settings {
    set_pins $session $vdd {*}[dict get $info pins]
    set levels {}
    set gains {}
    foreach level [sukhet::measure::compression_levels] {
        set_tones $session [format %.6g [sukhet::measure::emf_peak $level 100]] 0
        lappend levels $level
        lappend gains [conversion_db $session $corner p1db_$setting]
        set name [string map {- m} [format "%s%d" [expr {$level < 0 ? "" : "p"}] $level]]
        puts [format "gain_%s_%s_db = %.4f" [dict get $info suffix] $name [lindex $gains end]]
        if {[lindex $gains 0] - [lindex $gains end] >= 1.0} {
            break
        }
    }
    puts [format "p1db_%s_dbm = %.3f" $setting [sukhet::measure::compression_point $levels $gains 1.0]]
}
sukhet::spice::close_session $session
