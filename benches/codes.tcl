lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require sukhet::trim
namespace import sukhet::bench::*

set corner [corner]
set vdd [dict get $corner vdd]
set session [open_bench $corner "Sukhet test-mode gain over the eight tail codes, gain setting"]

# DEVICES BY CONNECTION
# A drawn leaf is extracted finger by finger under names that change with
# its layout. A finger's drain and source may come in either order, so
# currents and VDS are taken as magnitudes.
set netlist [dict get $corner sources]
set nfet sky130_fd_pr__nfet_01v8
set tail_switches [tail_switches $netlist]
set tail_current [join [lmap path $tail_switches {
    string cat "abs(" [sukhet::netlist::mos_vector xdut $path $nfet id] ")"
}] +]
set followers [sukhet::netlist::mos $netlist sukhet ${nfet}_lvt -gate outp -ends {vdd ifp}]
set follower_current [join [lmap path $followers {
    string cat "abs(" [sukhet::netlist::mos_vector xdut $path ${nfet}_lvt id] ")"
}] +]
set sinks [concat \
    [sukhet::netlist::mos $netlist sukhet $nfet -gate iref -ends {ifp vss}] \
    [sukhet::netlist::mos $netlist sukhet $nfet -gate iref -ends {ifn vss}]]

# HELD QUAD, POL = 0
set held_fingers [held_quad $netlist]

proc held_state {session} {
    global held_fingers follower_current
    set state {}
    dict set state quad_margin [held_quad_margin $session $held_fingers]
    dict set state out [sukhet::spice::value $session "(v(xdut.outp) + v(xdut.outn))/2"]
    dict set state follower [sukhet::spice::value $session $follower_current]
    return $state
}

# TEST-MODE GAIN PER CODE
set gains {}
set currents {}
set held {}
foreach code {0 1 2 3 4 5 6 7} {
    set_code $session $vdd $code
    lappend gains [sukhet::trim::testmode_db $session $vdd]
    lappend currents [sukhet::spice::value $session $tail_current]
    if {$code in {0 7}} {
        set_pins $session $vdd test 1 pol 0
        sukhet::spice::command $session "op"
        dict set held $code [held_state $session]
    }
}
set steps [sukhet::measure::span_step $gains]
set exponent [sukhet::measure::slope [lmap current $currents {sukhet::measure::db20 $current}] $gains]

# FOLLOWER SINK HEADROOM AT CODE 7, QUAD SWITCHING
set_pins $session $vdd test 0 pol 0
sukhet::spice::command $session "op"
set margins {}
foreach path $sinks {
    lappend margins [sukhet::spice::value $session \
        "abs([sukhet::netlist::mos_vector xdut $path $nfet vds]) - [sukhet::netlist::mos_vector xdut $path $nfet vdsat]"]
}

sukhet::spice::close_session $session

foreach name {span_db max_step_db min_step_db} {
    puts [format "%s = %.4f" $name [dict get $steps $name]]
}
puts [format "sink_margin_v = %.4f" [tcl::mathfunc::min {*}$margins]]
puts [format "gain_exponent = %.4f" $exponent]
foreach code {0 7} {
    set state [dict get $held $code]
    puts [format "held_quad_margin_c%d_v = %.4f" $code [dict get $state quad_margin]]
    puts [format "out_c%d_v = %.4f" $code [dict get $state out]]
    puts [format "follower_c%d_ma = %.4f" $code [expr {1000 * [dict get $state follower]}]]
}
foreach gain $gains current $currents code {0 1 2 3 4 5 6 7} {
    puts [format "testmode_c%d_db = %.4f" $code $gain]
    puts [format "itail_c%d_ma = %.4f" $code [expr {1000 * $current}]]
}
