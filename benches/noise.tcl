lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require sukhet::trim
namespace import sukhet::bench::*

# ngspice has no periodic noise analysis. The DSB figure is estimated from
# .noise at 45 MHz with the quad held static, times pi^2/8.
set corner [corner]
set vdd [dict get $corner vdd]
set session [open_bench $corner "Sukhet noise estimate, gain setting, trimmed code, quad static"]

# TRIM AT 27 C
set_temperature $session 27
set trim [sukhet::trim::search $session $vdd]

# STATIC-QUAD NOISE AT THE CORNER
set_temperature $session [dict get $corner temp]
set_pins $session $vdd test 1 pol 0
sukhet::spice::command $session "noise v(ifp,ifn) vrf1 lin 1 45meg 45meg"
set inoise [sukhet::spice::value $session "mag(inoise_spectrum)"]
set onoise [sukhet::spice::value $session "mag(onoise_spectrum)"]
sukhet::spice::close_session $session

puts "code = [dict get $trim code]"
puts [format "nf_dsb_db = %.4f" [sukhet::measure::nf_dsb $inoise [dict get $corner temp] 100]]
puts [format "inoise_nv = %.4f" [expr {1e9 * $inoise}]]
puts [format "onoise_nv = %.4f" [expr {1e9 * $onoise}]]
