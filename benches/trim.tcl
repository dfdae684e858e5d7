lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require sukhet::trim
namespace import sukhet::bench::*

set corner [corner]
set vdd [dict get $corner vdd]
set session [open_bench $corner "Sukhet trim at 27 C, then the trimmed gain at the corner's temperature"]

# TRIM AT 27 C
set_temperature $session 27
set trim [sukhet::trim::search $session $vdd]
set code [dict get $trim code]
set gain_27c [conversion_db $session $corner trimmed_27c]
set prediction [lindex [dict get $trim prediction_db] $code]

# UNTRIMMED AND LINEARITY SETTING AT 27 C
set_code $session $vdd 3
set untrimmed [conversion_db $session $corner untrimmed_27c]
set cfix [expr {[lindex [dict get $trim testmode_db] 3] - $sukhet::measure::switching_loss_db - $untrimmed}]
set_code $session $vdd $code
set_pins $session $vdd en1 0 en2 0 sel 1
set linearity [conversion_db $session $corner linearity_27c]
set_pins $session $vdd en1 1 en2 1 sel 0

# TRIM HELD AT THE CORNER'S TEMPERATURE
set_temperature $session [dict get $corner temp]
set gain [conversion_db $session $corner trimmed_corner]
sukhet::spice::close_session $session

puts "code = $code"
foreach {name value} [list \
        gain_27c_db $gain_27c \
        gain_db $gain \
        prediction_error_db [expr {$prediction - $gain_27c}] \
        untrimmed_gain_db $untrimmed \
        setting_span_db [expr {$gain_27c - $linearity}] \
        cfix_db $cfix] {
    puts [format "%s = %.4f" $name $value]
}
puts [format "step_ps = %.2f" [expr {1e12 * [conversion_step]}]]
foreach testmode [dict get $trim testmode_db] index {0 1 2 3 4 5 6 7} {
    puts [format "testmode_c%d_db = %.4f" $index $testmode]
}
