lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require sukhet::trim
namespace import sukhet::bench::*

set corner [corner]
set vdd [dict get $corner vdd]
set session [open_bench $corner "Sukhet test-mode gain over the eight tail codes, gain setting"]

# TAIL CURRENT, SUM OF THE PAIR DRAINS
set devices {}
foreach name {xm1p xm1n xm2pa xm2pb xm2na xm2nb xm3pa xm3pb xm3na xm3nb} {
    lappend devices "@m.xdut.xcore.$name.msky130_fd_pr__nfet_01v8\[id\]"
}
set tail_current [join $devices +]

# TEST-MODE GAIN PER CODE
set gains {}
set currents {}
foreach code {0 1 2 3 4 5 6 7} {
    set_code $session $vdd $code
    lappend gains [sukhet::trim::testmode_db $session $vdd]
    lappend currents [sukhet::spice::value $session $tail_current]
}
set steps [sukhet::measure::span_step $gains]
set exponent [sukhet::measure::slope [lmap current $currents {sukhet::measure::db20 $current}] $gains]

# FOLLOWER SINK HEADROOM AT CODE 7, QUAD SWITCHING
set_pins $session $vdd test 0 pol 0
sukhet::spice::command $session "op"
set margins {}
foreach side {p n} {
    set device "@m.xdut.xifbuf.xsink$side.msky130_fd_pr__nfet_01v8"
    lappend margins [sukhet::spice::value $session "$device\[vds\] - $device\[vdsat\]"]
}
sukhet::spice::close_session $session

foreach name {span_db max_step_db min_step_db} {
    puts [format "%s = %.4f" $name [dict get $steps $name]]
}
puts [format "sink_margin_v = %.4f" [tcl::mathfunc::min {*}$margins]]
puts [format "gain_exponent = %.4f" $exponent]
foreach gain $gains current $currents code {0 1 2 3 4 5 6 7} {
    puts [format "testmode_c%d_db = %.4f" $code $gain]
    puts [format "itail_c%d_ma = %.4f" $code [expr {1000 * $current}]]
}
