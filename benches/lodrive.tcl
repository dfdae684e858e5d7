lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require sukhet::trim
namespace import sukhet::bench::*

set corner [corner]
set nominal 0.4
set offsets {-9 -6 -3 -1.5 0 1.5 3}

# CONVERSION GAIN AGAINST LO DRIVE, GAIN SETTING, CODE 3
# The LO source's amplitude is a deck parameter, so each drive level is a
# session of its own.
foreach offset $offsets {
    set amplitude [expr {$nominal * 10 ** ($offset / 20.0)}]
    set session [open_bench $corner "Sukhet conversion gain at an LO drive of $offset dB" \
        [list lo_amp $amplitude]]
    set gain [conversion_db $session $corner drive]
    set table [transient $session $corner peak 5p 84.7e-9 {v(xdut.logp) v(xdut.logn)} 80e-9]
    sukhet::spice::close_session $session
    set label [string map {- m . p} $offset]
    puts [format "drive_%s_v = %.4f" $label $amplitude]
    puts [format "gain_%s_db = %.4f" $label $gain]
    puts [format "lo_headroom_%s_v = %.4f" $label [expr {[dict get $corner vdd] - [gate_peak $table 80.02e-9]}]]
}
