lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require sukhet::bench
namespace import sukhet::bench::*

set corner [corner]
set session [open_bench $corner "Sukhet LO leakage to the RF and IF pins, gain setting, code 3, no RF" \
    {rf_amp 0 rf2_amp 0 rf_ac 0}]

# LO ALONE, 20 LO PERIODS AFTER THE GATE BIAS SETTLES
set period [expr {1.0 / 855e6}]
set start [expr {72 * $period}]
set stop [expr {$start + 20 * $period}]
set table [transient $session $corner isolation 5p $stop \
    {v(lop) v(lon) v(rfp) v(rfn) v(ifp) v(ifn)} 80e-9]
sukhet::spice::close_session $session

# DIFFERENTIAL LO COMPONENT AT EACH PORT
set time [dict get $table time]
foreach port {lo rf if} {
    set difference [sukhet::measure::difference [dict get $table v(${port}p)] [dict get $table v(${port}n)]]
    set amplitude($port) [sukhet::measure::magnitude \
        [sukhet::measure::tone $time $difference 855e6 $start $stop]]
}
puts [format "lo_pins_mv = %.4f" [expr {1e3 * $amplitude(lo)}]]
foreach port {rf if} {
    puts [format "lo_at_%s_uv = %.4f" $port [expr {1e6 * $amplitude($port)}]]
    puts [format "lo_%s_isolation_db = %.3f" $port \
        [sukhet::measure::db20 [expr {$amplitude(lo) / $amplitude($port)}]]]
}
