lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require sukhet::bench
namespace import sukhet::bench::*

set corner [corner]
set vdd [dict get $corner vdd]
set session [open_bench $corner "Sukhet LO gate peak at code 7 and the quad wells' cost, gain setting"]

# LO GATE PEAK AT CODE 7, FOUR LO PERIODS AFTER THE GATE BIAS SETTLES
set_code $session $vdd 7
set_pins $session $vdd test 0 pol 0
set table [transient $session $corner lo_peak 5p 84.7e-9 {v(xdut.logp) v(xdut.logn) i(vdd)} 80e-9]
set supply [sukhet::measure::average_after [dict get $table time] [dict get $table i(vdd)] 80.02e-9]

# QUAD WELLS ON V1, CODE 3
# The extraction puts the isolated wells' junction to the deep n-well, with
# any wiring over VDD, between V1P or V1N and VDD. Their share of the RF
# current is the conversion gain lost against a run with them removed.
set well_caps {}
foreach side {V1P V1N} {
    set well_caps [dict merge $well_caps \
        [capacitors_between [dict get $corner netlist] sukhet_core $side VDD]]
}
set well_cap [tcl::mathop::+ 0 {*}[dict values $well_caps]]
set_code $session $vdd 3
set with_wells [conversion_db $session $corner wells]
dict for {name value} $well_caps {
    sukhet::spice::command $session "alter c.xdut.xcore.$name 1e-21"
}
set without_wells [conversion_db $session $corner no_wells]
sukhet::spice::close_session $session

puts [format "lo_headroom_v = %.4f" [expr {$vdd - [gate_peak $table 80.02e-9]}]]
puts [format "supply_c7_ma = %.4f" [expr {-1000 * $supply}]]
puts [format "well_caps = %d" [dict size $well_caps]]
puts [format "well_cap_ff = %.2f" [expr {1e15 * $well_cap}]]
puts [format "well_cost_db = %.4f" [expr {$without_wells - $with_wells}]]
