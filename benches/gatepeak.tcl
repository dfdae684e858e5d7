lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require sukhet::bench
namespace import sukhet::bench::*

set corner [corner]
set vdd [dict get $corner vdd]
set session [open_bench $corner "Sukhet LO gate peak at code 7 and the quad wells' cost, gain setting"]

# LO GATE PEAK AT CODE 7, FOUR LO PERIODS AFTER THE GATE BIAS SETTLES
set_code $session $vdd 7
set_pins $session $vdd test 0 pol 0
set hold [bias_hold]
set table [transient $session $corner lo_peak 5p [expr {$hold + 4.7e-9}] \
    {v(xdut.logp) v(xdut.logn) i(vdd)} $hold]
set supply [sukhet::measure::average_after [dict get $table time] [dict get $table i(vdd)] \
    [expr {$hold + 0.02e-9}]]

# QUAD WELLS ON V1, CODE 3
# The extraction puts the isolated wells' junction to the deep n-well, with
# any wiring over VDD, between V1P or V1N and VDD. Their share of the RF
# current is the conversion gain lost against a run with them removed.
set netlist [dict get $corner sources]
set well_caps {}
foreach side {xcore.v1p xcore.v1n} {
    set well_caps [dict merge $well_caps [sukhet::netlist::capacitors $netlist sukhet $side vdd]]
}
set well_cap [tcl::mathop::+ 0 {*}[dict values $well_caps]]
set_code $session $vdd 3

# ENABLE SWITCH OVERDRIVE, CODE 3
# Each pair's switch from RFP to its coupling capacitor, found by its
# connections: the capacitor's other plate is the pair's gate net.
sukhet::spice::command $session "op"
set overdrives {}
foreach pair {1 2 3} {
    set plates {}
    foreach element [sukhet::netlist::elements $netlist sukhet] {
        lassign $element path model nets
        set gate [lsearch -exact $nets [sukhet::netlist::node $netlist sukhet g${pair}p]]
        if {$model eq "sky130_fd_pr__cap_mim_m3_1" && $gate >= 0} {
            lappend plates [lindex $nets [expr {1 - $gate}]]
        }
    }
    set values {}
    foreach plate [lsort -unique $plates] {
        foreach path [sukhet::netlist::mos $netlist sukhet sky130_fd_pr__nfet_01v8 -ends [list rfp $plate]] {
            set vgs [sukhet::netlist::mos_vector xdut $path sky130_fd_pr__nfet_01v8 vgs]
            set vth [sukhet::netlist::mos_vector xdut $path sky130_fd_pr__nfet_01v8 vth]
            lappend values [sukhet::spice::value $session "$vgs - $vth"]
        }
    }
    if {![llength $values]} {
        error "gatepeak: no enable switch of pair $pair found"
    }
    dict set overdrives $pair [tcl::mathfunc::min {*}$values]
}

set with_wells [conversion_db $session $corner wells]
dict for {name value} $well_caps {
    alter_checked $session [sukhet::netlist::capacitor_vector xdut $name] capacitance 1e-21
}
set without_wells [conversion_db $session $corner no_wells]
sukhet::spice::close_session $session

puts [format "lo_headroom_v = %.4f" [expr {$vdd - [gate_peak $table [expr {$hold + 0.02e-9}]]}]]
puts [format "supply_c7_ma = %.4f" [expr {-1000 * $supply}]]
dict for {pair value} $overdrives {
    puts [format "switch%d_overdrive_v = %.4f" $pair $value]
}
puts [format "well_caps = %d" [dict size $well_caps]]
puts [format "well_cap_ff = %.2f" [expr {1e15 * $well_cap}]]
puts [format "well_cost_db = %.4f" [expr {$without_wells - $with_wells}]]
puts [format "step_ps = %.2f" [expr {1e12 * [conversion_step]}]]
puts [format "settle_ns = %.2f" [expr {1e9 * $hold}]]
