lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require sukhet::measure

set data [sukhet::measure::read_table [file join $env(SIGNOFF_DIR) conversion.dat]]
set gain [sukhet::measure::conversion_gain $data 22.2222222e-9 44.4444444e-9]
puts [format "gain_db = %.4f" $gain]
