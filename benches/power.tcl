lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require sukhet::bench
namespace import sukhet::bench::*

set corner [corner]
set vdd [dict get $corner vdd]
set netlist [dict get $corner sources]
set session [open_bench $corner "Sukhet supply power, linearity setting, code 7, LO and RF running" \
    {en1 0 en2 0 sel 1 code0 1 code1 1 code2 1 rf_ac 0}]

# REPLICA MIRROR
sukhet::spice::command $session "op"
set replica_margin [saturation_margin $session [replica_mirror $netlist] sky130_fd_pr__pfet_01v8]

# ONE IF PERIOD AFTER THE LO GATE BIAS SETTLES
set hold [bias_hold]
set start [expr {$hold + 22.2222222e-9}]
set stop [expr {$hold + 44.4444444e-9}]
set nodes {}
foreach name {logp logn tail xcore.s1p g1p xcore.v1p vcmlo vhold} {
    dict set nodes $name [probe $corner $name]
}
set table [transient $session $corner power 5p $stop [concat i(vdd) [dict values $nodes]] $hold]
sukhet::spice::close_session $session

set time [dict get $table time]
proc average {name} {
    global table time start nodes
    return [sukhet::measure::average_after $time [dict get $table [dict get $nodes $name]] $start]
}
set supply_current [sukhet::measure::average_after $time [dict get $table i(vdd)] $start]
set lo_peak [gate_peak $table $start]

# STACK AT THE LO CROSSING
# V1 is lowest where the two gates of a side cross at VCMLO, so the quad's
# VGS there is VCMLO less that V1.
set v1_crossing [expr {-[sukhet::measure::peak_after $time \
    [lmap value [dict get $table [dict get $nodes xcore.v1p]] {expr {-$value}}] $start]}]

puts [format "power_mw = %.6g" [expr {-1000 * $vdd * $supply_current}]]
puts [format "lo_headroom_v = %.6g" [expr {$vdd - $lo_peak}]]
puts [format "settle_ns = %.2f" [expr {1e9 * $hold}]]
puts [format "replica_margin_v = %.6g" $replica_margin]
puts [format "supply_ma = %.6g" [expr {-1000 * $supply_current}]]
puts [format "tail_v = %.6g" [average tail]]
puts [format "degeneration_v = %.6g" [expr {[average xcore.s1p] - [average tail]}]]
puts [format "pair1_vgs_v = %.6g" [expr {[average g1p] - [average xcore.s1p]}]]
puts [format "v1_crossing_v = %.6g" $v1_crossing]
puts [format "quad_vgs_crossing_v = %.6g" [expr {[average vcmlo] - $v1_crossing}]]
puts [format "vcmlo_v = %.6g" [average vcmlo]]
puts [format "vhold_v = %.6g" [average vhold]]
puts [format "lo_amplitude_v = %.6g" [expr {$lo_peak - [average vcmlo]}]]
