package require Tcl 8.6
package require sukhet::spice
package require sukhet::measure
package require sukhet::bench
package require sukhet::trim

# The I/Q pair in its fixture: the trim of both paths with one code, and a
# settled transient that measures both paths, their balance and each
# mixer's headroom and settling.

namespace eval ::sukhet::pair {
    namespace export bias_resistors run search
    variable mixers {i q}
    variable paths {{ifip ifin} {ifqp ifqn}}

    # Every gate and pin bias resistor is held at 20 kOhm for the first
    # 40 ns, the shortest hold that moves no figure by its limit against
    # 80 ns (doc/iq_settle.rst). The pair is then measured over one IF
    # period that starts 4.44 ns after the resistors are restored.
    variable bias_settle 40e-9
    variable window_delay 4.4444444e-9
    variable window_length 22.2222222e-9
    variable stop_margin 0.0333333e-9
    # The largest step at which the phase error moves less than 0.05
    # degree and each path's gain less than 0.02 dB when the step is
    # halved (doc/iq_step.rst)
    variable step 20e-12
    variable kick_time 0.1e-9
}

# The gate bias resistors of both mixers' LO inputs and the pin bias
# resistors of the divider's four drivers, found by their connections, as
# chains of resistor body vectors
proc ::sukhet::pair::bias_resistors {netlist} {
    variable mixers
    set held {}
    foreach mixer $mixers {
        lappend held {*}[sukhet::bench::gate_bias_chains $netlist sukhet_iq x$mixer.]
    }
    foreach pin {ilop ilon qlop qlon} {
        foreach chain [sukhet::netlist::resistor_chains $netlist sukhet_iq \
                sky130_fd_pr__res_high_po $pin vss] {
            lappend held [lmap path $chain {
                sukhet::netlist::resistor_vector xdut $path \
                    [sukhet::netlist::model_of $netlist sukhet_iq $path]
            }]
        }
    }
    if {[llength $held] != 8} {
        error "bias_resistors: expected 4 gate and 4 pin bias resistors, found [llength $held]: $held"
    }
    return $held
}

# The production trim of the pair at the pins as they stand
proc ::sukhet::pair::search {session vdd} {
    variable paths
    return [sukhet::trim::search $session $vdd $paths]
}

# One settled transient at the pins as they stand. The make target that
# checks the time step and the settle hold sets SUKHET_IQ_STEP or
# SUKHET_IQ_SETTLE.
proc ::sukhet::pair::run {session corner name} {
    variable mixers
    variable paths
    variable bias_settle
    variable window_delay
    variable window_length
    variable stop_margin
    variable step
    variable kick_time
    set netlist [dict get $corner sources]
    set vdd [dict get $corner vdd]
    set runStep [sukhet::bench::time_override SUKHET_IQ_STEP $step]
    set settle [sukhet::bench::time_override SUKHET_IQ_SETTLE $bias_settle]
    set window [list [expr {$settle + $window_delay}] [expr {$settle + $window_delay + $window_length}]]
    set stop [expr {[lindex $window 1] + $stop_margin}]

    # Driver outputs at the operating point, where each should sit at its
    # first stage's trip level
    set drivers [sukhet::netlist::instances $netlist sukhet_lodiv sukhet_lodrive]

    # Pair 1's threshold, from its fingers in each mixer
    sukhet::spice::command $session "op"
    set thresholds {}
    foreach mixer $mixers {
        set values {}
        foreach side {p n} {
            foreach finger [sukhet::netlist::mos $netlist sukhet_iq sky130_fd_pr__nfet_01v8 \
                    -gate x$mixer.g1$side -ends [list x$mixer.xcore.v1$side x$mixer.xcore.s1$side]] {
                lappend values [sukhet::spice::value $session \
                    [sukhet::netlist::mos_vector xdut $finger sky130_fd_pr__nfet_01v8 vth]]
            }
        }
        dict set thresholds $mixer [tcl::mathfunc::min {*}$values]
    }
    set spread 0.0
    foreach driver $drivers {
        set spread [expr {max($spread, abs([sukhet::spice::value $session \
            "v(xdut.xdiv.$driver.d) - v(xdut.xdiv.$driver.a)"]))}]
    }

    set vectors {v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) v(xdut.xdiv.mp) v(xdut.xdiv.mn)
        v(xdut.ilop) v(xdut.ilon) v(xdut.qlop) v(xdut.qlon) v(lo2p) v(lo2n)}
    set probes {}
    foreach mixer $mixers {
        foreach node {logp logn vcmlo vhold xcore.v1p xcore.v1n g1p g1n} {
            dict set probes $mixer.$node [sukhet::bench::probe $corner x$mixer.$node sukhet_iq]
            lappend vectors [dict get $probes $mixer.$node]
        }
    }
    set table [sukhet::bench::transient $session $corner $name $runStep $stop $vectors \
        $settle [bias_resistors $netlist]]

    # Both paths and their balance
    lassign $window tstart tstop
    set time [dict get $table time]
    set rf [sukhet::measure::tone $time [sukhet::measure::difference \
        [dict get $table v(rfp)] [dict get $table v(rfn)]] 900e6 $tstart $tstop]
    set result [dict create driver_op_spread $spread step $runStep settle $settle]
    set tones {}
    foreach mixer $mixers path $paths {
        lassign $path positive negative
        set z [sukhet::measure::tone $time [sukhet::measure::difference \
            [dict get $table v($positive)] [dict get $table v($negative)]] 45e6 $tstart $tstop]
        lappend tones $z
        dict set result gain_$mixer [sukhet::measure::db20 \
            [expr {[sukhet::measure::magnitude $z] / [sukhet::measure::magnitude $rf]}]]
    }
    set result [dict merge $result [sukhet::measure::iq_balance {*}$tones]]

    # Headroom and settling of each mixer
    foreach mixer $mixers {
        set level {}
        foreach node {logp logn vcmlo vhold} {
            dict set level $node [Average $table [dict get $probes $mixer.$node] $tstart $tstop]
        }
        set peak [tcl::mathfunc::max \
            [Peak $table [dict get $probes $mixer.logp] $tstart $tstop] \
            [Peak $table [dict get $probes $mixer.logn] $tstart $tstop]]
        dict set result lo_headroom_$mixer [expr {$vdd - $peak}]
        dict set result lo_amplitude_$mixer [expr {$peak - [dict get $level vcmlo]}]
        dict set result hold_less_peak_$mixer [expr {[dict get $level vhold] - $peak}]
        foreach gate {logp logn} {
            dict set result gate_dc_${mixer}_$gate \
                [expr {[dict get $level $gate] - [dict get $level vcmlo]}]
        }
        set lowest {}
        foreach side {p n} {
            set drain [lindex [Window $table [dict get $probes $mixer.xcore.v1$side] $tstart $tstop] 1]
            set gate [lindex [Window $table [dict get $probes $mixer.g1$side] $tstart $tstop] 1]
            lappend lowest [tcl::mathfunc::min {*}[sukhet::measure::difference $drain $gate]]
        }
        dict set result pair_margin_$mixer \
            [expr {[tcl::mathfunc::min {*}$lowest] + [dict get $thresholds $mixer]}]
    }

    # The pins sit at VSS through their bias resistors. The duty cycle is
    # the share of the window that a pin spends above its mean.
    foreach pin {ilop ilon qlop qlon} {
        set mean [Average $table v(xdut.$pin) $tstart $tstop]
        dict set result pin_dc_$pin $mean
        lassign [Window $table v(xdut.$pin) $tstart $tstop] times values
        set high [lmap x $values {expr {$x > $mean ? 1.0 : 0.0}}]
        dict set result duty_$pin [sukhet::measure::average_after $times $high $tstart]
    }

    # LO2's duty cycle at the pair's pins, where the LO2P side is above
    # the LO2N side
    dict set result lo2_duty [sukhet::measure::duty_cycle $time [sukhet::measure::difference \
        [dict get $table v(lo2p)] [dict get $table v(lo2n)]] $tstart $tstop]

    # Start-up, from the pulse until the master latch's swing at 855 MHz
    # stays within 1 dB of its swing at the end of the run
    set latch [sukhet::measure::difference [dict get $table v(xdut.xdiv.mp)] [dict get $table v(xdut.xdiv.mn)]]
    set windows [sukhet::measure::period_amplitudes $time $latch 855e6 $kick_time $tstop [expr {1.0 / 855e6}]]
    dict set result startup [dict get [sukhet::measure::settling $windows $kick_time 1.0] settle]
    return $result
}

# The samples of VECTOR from TSTART to TSTOP, as {times values}
proc ::sukhet::pair::Window {table vector tstart tstop} {
    set times {}
    set values {}
    foreach t [dict get $table time] x [dict get $table $vector] {
        if {$t >= $tstart && $t <= $tstop} {
            lappend times $t
            lappend values $x
        }
    }
    return [list $times $values]
}

proc ::sukhet::pair::Average {table vector tstart tstop} {
    lassign [Window $table $vector $tstart $tstop] times values
    return [sukhet::measure::average_after $times $values $tstart]
}

proc ::sukhet::pair::Peak {table vector tstart tstop} {
    lassign [Window $table $vector $tstart $tstop] times values
    return [sukhet::measure::peak_after $times $values $tstart]
}

package provide sukhet::pair 1.0
