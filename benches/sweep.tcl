lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require sukhet::trim
namespace import sukhet::bench::*

set corner [corner]
set vdd [dict get $corner vdd]
set session [open_bench $corner "Sukhet conversion gain over the eight tail codes in both settings"]

# CONVERSION GAIN PER CODE AND SETTING
set rows {}
foreach {setting pins} {
    gain {en1 1 en2 1 sel 0}
    linearity {en1 0 en2 0 sel 1}
} {
    set_pins $session $vdd {*}$pins
    foreach code {0 1 2 3 4 5 6 7} {
        set_code $session $vdd $code
        set gain [conversion_db $session $corner ${setting}_c$code]
        dict set rows $code $setting $gain
        puts [format "%s_c%d_db = %.4f" $setting $code $gain]
    }
}

# TEST-MODE GAIN PER CODE, GAIN SETTING, AT THE CORNER'S TEMPERATURE
set_pins $session $vdd en1 1 en2 1 sel 0
foreach code {0 1 2 3 4 5 6 7} {
    set_code $session $vdd $code
    set testmode [sukhet::trim::testmode_db $session $vdd]
    dict set rows $code testmode $testmode
    puts [format "testmode_c%d_db = %.4f" $code $testmode]
}
sukhet::spice::close_session $session

# TABLE FOR THE DOCUMENTS
set out [open [file join [dict get $corner dir] sweep.rst] w]
set rule [format "%-6s %-12s %-14s %-15s" ====== ============ ============== ===============]
puts $out $rule
puts $out [format "%-6s %-12s %-14s %-15s" Code "Gain (dB)" "Linearity (dB)" "Test mode (dB)"]
puts $out $rule
dict for {code gains} $rows {
    puts $out [format "%-6d %-12.2f %-14.2f %-15.2f" $code [dict get $gains gain] [dict get $gains linearity] [dict get $gains testmode]]
}
puts $out $rule
close $out
