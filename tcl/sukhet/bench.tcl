package require Tcl 8.6
package require sukhet::spice
package require sukhet::measure
package require sukhet::netlist

# The mixer in its fixture, simulated in one ngspice session at the corner
# that signoff hands over in the environment.

namespace eval ::sukhet::bench {
    namespace export corner open_bench open_pair open_divider set_pins set_code \
        set_temperature transient conversion_db two_tone_iip3 gate_peak alter_checked \
        set_word set_tones held_quad held_quad_margin probe gate_bias_chains \
        hold_chains restore_chains tail_switches saturation_margin replica_mirror \
        conversion_step bias_hold time_override
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # gain setting, code 3, quad switching
    variable defaults {
        en0 1 en1 1 en2 1 sel 0 code0 1 code1 1 code2 0 test 0 pol 0
        rf_amp 28.284m rf2_amp 0 rf_ac 1 lo_amp 0.4
    }
    # the I/Q pair: the same, with LO2 at 1.71 GHz and the divider started by
    # a pulse into the master latch
    variable pair_defaults {
        en0 1 en1 1 en2 1 sel 0 code0 1 code1 1 code2 0 test 0 pol 0
        rf_amp 28.284m rf2_amp 0 rf_ac 1 lo2_amp 0.3 lo2_freq 1.71e9 lo2_h2 0 kick 100u
    }
    # the divider alone, running
    variable divider_defaults {test 0 lo2_amp 0.3 lo2_freq 1.71e9 kick 100u}
    variable sources {
        en0 VEN0 en1 VEN1 en2 VEN2 sel VSEL code0 VCODE0 code1 VCODE1
        code2 VCODE2 test VTEST pol VPOL
    }

    # -30 dBm available at 900 MHz, the second of two IF periods measured.
    # The conversion transients run at the largest step that moves no gain
    # by 0.02 dB when halved (doc/mixer_step.rst).
    variable window {22.2222222e-9 44.4444444e-9}
    variable stop 44.5e-9
    variable step 20e-12

    # LO gate bias resistors while the gate bias settles, and how long the
    # LO transients hold them there
    variable settle_resistance 20e3
    variable bias_hold 80e-9
}

proc ::sukhet::bench::corner {} {
    global env
    set corner {}
    foreach {key name} {
        name SIGNOFF_CORNER vdd SIGNOFF_VDD temp SIGNOFF_TEMP dir SIGNOFF_DIR
        header SIGNOFF_HEADER netlist SIGNOFF_NETLIST
    } {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "corner: $name is not set"
        }
        dict set corner $key $env($name)
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "corner: $key is not a number: [dict get $corner $key]"
        }
    }
    foreach key {header netlist} {
        if {![file readable [dict get $corner $key]]} {
            error "corner: no $key file at [dict get $corner $key]"
        }
    }
    dict set corner sources [concat [list [dict get $corner netlist]] [top_files $corner]]
    return $corner
}

# Schematics of the top levels that the corner's netlist does not hold. A
# drawn top level comes extracted in the netlist, and a second copy from
# its schematic would replace it.
proc ::sukhet::bench::top_files {corner {tops {sukhet sukhet_iq}}} {
    variable root
    set files {}
    foreach top $tops {
        if {![sukhet::netlist::defines [dict get $corner netlist] $top]} {
            lappend files [file join $root cells $top.spice]
        }
    }
    return $files
}

# The mixer in its fixture. TOP, when given, lists the files that stand in
# for the transistors (the Verilog-A model and its card), and the kit's
# header is then left out.
proc ::sukhet::bench::open_bench {corner title {params {}} {top {}}} {
    variable root
    variable defaults
    if {[llength $top]} {
        set deck [WriteDeck $corner model.sp $title [dict merge $defaults $params] \
            [concat $top [list [file join $root benches fixture.spice]]] 0]
    } else {
        set deck [WriteDeck $corner bench.sp $title [dict merge $defaults $params] \
            [concat [top_files $corner sukhet] [list [file join $root benches fixture.spice]]]]
    }
    return [sukhet::spice::open_session $deck]
}

# The I/Q pair in its fixture
proc ::sukhet::bench::open_pair {corner title {params {}}} {
    variable root
    variable pair_defaults
    set deck [WriteDeck $corner pair.sp $title [dict merge $pair_defaults $params] [concat \
        [top_files $corner] [list [file join $root benches iq_fixture.spice]]]]
    return [sukhet::spice::open_session $deck]
}

# The divider alone in its fixture, each driver loaded by a mixer's LO pin
proc ::sukhet::bench::open_divider {corner title {params {}}} {
    variable root
    variable divider_defaults
    set deck [WriteDeck $corner divider.sp $title [dict merge $divider_defaults $params] \
        [list [file join $root benches divider_fixture.spice]]]
    return [sukhet::spice::open_session $deck]
}

# A deck in the run folder: the kit's header and the corner's netlist
# (unless KIT is 0, where the corner's supply and temperature are set
# instead), the parameters, then the files of INCLUDES
proc ::sukhet::bench::WriteDeck {corner name title values includes {kit 1}} {
    set deck [file join [dict get $corner dir] $name]
    set out [open $deck w]
    puts $out "* $title"
    if {$kit} {
        puts $out ".include [dict get $corner header]"
        puts $out ".include [dict get $corner netlist]"
    } else {
        puts $out ".param vdd=[dict get $corner vdd]"
        puts $out ".temp [dict get $corner temp]"
    }
    puts $out ".param [join [lmap {key value} $values {string cat $key = $value}]]"
    foreach file $includes {
        puts $out ".include $file"
    }
    puts $out ".end"
    close $out
    return $deck
}

proc ::sukhet::bench::set_pins {session vdd args} {
    variable sources
    foreach {pin level} $args {
        if {![dict exists $sources $pin] || $level ni {0 1}} {
            error "set_pins: no control pin $pin at level $level"
        }
        sukhet::spice::command $session \
            "alter [dict get $sources $pin] dc = [expr {$level * $vdd}]"
    }
}

proc ::sukhet::bench::set_code {session vdd code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        error "set_code: code must be 0 to 7, got $code"
    }
    set_pins $session $vdd code0 [expr {$code & 1}] \
        code1 [expr {($code >> 1) & 1}] code2 [expr {($code >> 2) & 1}]
}

# A control word: EN as a number from 1 to 7 (bit 0 the 1-unit pair),
# SEL_LIN and CODE
proc ::sukhet::bench::set_word {session vdd en sel_lin code} {
    if {![string is integer -strict $en] || $en < 1 || $en > 7} {
        error "set_word: EN must be 1 to 7, got $en"
    }
    if {$sel_lin ni {0 1}} {
        error "set_word: SEL_LIN must be 0 or 1, got $sel_lin"
    }
    set_pins $session $vdd en0 [expr {$en & 1}] en1 [expr {($en >> 1) & 1}] \
        en2 [expr {($en >> 2) & 1}] sel $sel_lin
    set_code $session $vdd $code
}

# The two RF tones' EMF peaks, 900 and 905 MHz, each read back. ngspice
# echoes seven significant digits, so an amplitude is given in six.
proc ::sukhet::bench::set_tones {session first second} {
    foreach {source frequency amplitude} [list vrf1 900meg $first vrf2 905meg $second] {
        if {![string is double -strict $amplitude] || $amplitude < 0} {
            error "set_tones: $amplitude is not an amplitude"
        }
        sukhet::spice::command $session "alter @$source\[sin\] = \[ 0 $amplitude $frequency 0 0 0 \]"
        set readBack [sukhet::spice::value $session "@$source\[sin\]\[1\]"]
        if {abs($readBack - $amplitude) > 1e-6 * max($amplitude, 1e-30)} {
            error "set_tones: $source reads $readBack after an alter to $amplitude"
        }
    }
}

proc ::sukhet::bench::set_temperature {session temp} {
    sukhet::spice::command $session "option temp=$temp"
}

# Transient with the pins as they stand, its VECTORS written to NAME.dat in
# the run folder and read back as a table. With SETTLE the bias resistors
# of CHAINS (by default the mixer's LO gate bias resistors) are 20 kOhm up
# to that time and then restored.
proc ::sukhet::bench::transient {session corner name step stop vectors {settle 0} {chains {}}} {
    set data [file join [dict get $corner dir] $name.dat]

    # Only the vectors asked for are kept during the run. The whole mixer
    # extracted has some 3,500 nodes, and keeping them all costs over 2 GB
    # a run, more than eight runs at once leave the machine. ngspice adds
    # each save to a list that only delete all clears, and a list that
    # holds all keeps every vector, so the list is cleared before and after.
    sukhet::spice::command $session "delete all"
    sukhet::spice::command $session "save [join $vectors]"
    if {$settle > 0} {
        if {![llength $chains]} {
            set chains [gate_bias_chains [dict get $corner sources] sukhet ""]
        }
        settled_tran $session $step $stop $settle $chains
    } else {
        sukhet::spice::command $session "tran $step $stop 0 $step"
    }
    sukhet::spice::command $session "set wr_singlescale"
    sukhet::spice::command $session "set wr_vecnames"
    sukhet::spice::command $session "option numdgt=9"
    sukhet::spice::command $session "wrdata $data [join $vectors]"
    sukhet::spice::command $session "delete all"
    return [sukhet::measure::read_table $data]
}

# The LO gates' DC level starts some 60 mV off VCMLO, because the gate
# capacitance is nonlinear, and relaxes through the 1 MOhm bias resistors in
# about 0.65 us. Up to SETTLE the resistors are 20 kOhm, far above the gate
# node's 0.3 kOhm at 855 MHz, so the coupling capacitors take their settled
# charge within a few tens of ns while the LO on the gates is unchanged.
# The transient then goes on with the resistors as drawn.
proc ::sukhet::bench::settled_tran {session step stop settle chains} {
    if {![string is double -strict $settle] || $settle <= 0 || $settle >= $stop} {
        error "settled_tran: settle time $settle is not inside the run to $stop"
    }
    set drawn [hold_chains $session $chains]
    sukhet::spice::command $session "stop when time > $settle"
    sukhet::spice::command $session "tran $step $stop 0 $step"
    restore_chains $session $drawn
    sukhet::spice::command $session "delete all"
    sukhet::spice::command $session "resume"
}

# Each chain of CHAINS, a list of resistor body vectors in series, set to
# 20 kOhm in all, each segment in proportion to its drawn value. ngspice
# echoes seven significant digits, so a held value is given in six, where
# a mismatch sample's segments would not read back. The drawn values come
# back as a dict for restore_chains.
proc ::sukhet::bench::hold_chains {session chains} {
    variable settle_resistance
    if {![llength $chains]} {
        error "hold_chains: no resistors to hold"
    }
    set drawn {}
    foreach chain $chains {
        set values [lmap resistor $chain {sukhet::spice::value $session "@$resistor\[resistance\]"}]
        set total [tcl::mathop::+ {*}$values]
        foreach resistor $chain value $values {
            dict set drawn $resistor $value
            alter_checked $session $resistor resistance \
                [format %.6g [expr {$settle_resistance * $value / $total}]]
        }
    }
    return $drawn
}

proc ::sukhet::bench::restore_chains {session drawn} {
    dict for {resistor value} $drawn {
        alter_checked $session $resistor resistance $value
    }
}

# The LO gate bias resistors from LOGP and LOGN to VCMLO of the mixer at
# PREFIX under TOP (an empty prefix for the mixer itself, xi. for the pair's
# I mixer), as chains of resistor body vectors under xdut
proc ::sukhet::bench::gate_bias_chains {netlist top prefix} {
    set chains {}
    foreach gate {logp logn} {
        foreach chain [sukhet::netlist::resistor_chains $netlist $top \
                sky130_fd_pr__res_high_po $prefix$gate ${prefix}vcmlo] {
            lappend chains [lmap path $chain {
                sukhet::netlist::resistor_vector xdut $path [sukhet::netlist::model_of $netlist $top $path]
            }]
        }
    }
    if {[llength $chains] != 2} {
        error "gate_bias_chains: expected one resistor from each gate to VCMLO, found [llength $chains]"
    }
    return $chains
}

# A node of the mixer, written as in the schematic (logp, xcore.v1p), as
# the vector that the corner's netlist gives it
proc ::sukhet::bench::probe {corner name {top sukhet}} {
    return "v(xdut.[sukhet::netlist::node [dict get $corner sources] $top $name])"
}

# Alter PARAMETER of DEVICE and read it back. ngspice reports an alter of a
# device that is not in the circuit and goes on, so a value that did not
# take fails here.
proc ::sukhet::bench::alter_checked {session device parameter value} {
    if {![string is double -strict $value]} {
        error "alter_checked: $value is not a number"
    }
    catch {sukhet::spice::command $session "alter $device $parameter = $value"}
    if {[catch {sukhet::spice::value $session "@$device\[$parameter\]"} readBack]} {
        error "alter_checked: $device has no $parameter to read back: $readBack"
    }
    if {abs($readBack - $value) > 1e-9 * max(abs($value), 1e-30)} {
        error "alter_checked: $device $parameter reads $readBack after an alter to $value"
    }
    return $readBack
}

# Conversion gain by transient, with the pins as they stand
proc ::sukhet::bench::conversion_db {session corner name} {
    variable window
    variable stop
    set table [transient $session $corner $name [conversion_step] $stop {v(ifp) v(ifn) v(rfp) v(rfn)}]
    return [sukhet::measure::conversion_gain $table {*}$window]
}

# The time in the environment variable NAME where it is set, which must be
# positive, or DEFAULT. The make targets that check a step or a hold set
# such variables.
proc ::sukhet::bench::time_override {name default} {
    global env
    if {![info exists env($name)]} {
        return $default
    }
    set value $env($name)
    if {![string is double -strict $value] || $value <= 0} {
        error "$name is not a positive time: $value"
    }
    return $value
}

# The time step of the mixer's conversion transients
proc ::sukhet::bench::conversion_step {} {
    variable step
    return [time_override SUKHET_STEP $step]
}

# How long the mixer's LO transients hold the gate bias resistors at 20 kOhm
proc ::sukhet::bench::bias_hold {} {
    variable bias_hold
    return [time_override SUKHET_SETTLE $bias_hold]
}

# Highest level of either quad gate at or after tstart, from a table
# holding time, v(xdut.logp) and v(xdut.logn)
proc ::sukhet::bench::gate_peak {table tstart} {
    set peaks {}
    foreach node {v(xdut.logp) v(xdut.logn)} {
        lappend peaks [sukhet::measure::peak_after [dict get $table time] [dict get $table $node] $tstart]
    }
    return [tcl::mathfunc::max {*}$peaks]
}

# IIP3 from a two-tone table holding time, v(ifp) and v(ifn), for tones of
# EMF peak EMF each from 100 Ohm at 900 and 905 MHz, so at 45 and 50 MHz
# with IM3 at 40 and 55 MHz
proc ::sukhet::bench::two_tone_iip3 {table tstart tstop emf} {
    set time [dict get $table time]
    set if [sukhet::measure::difference [dict get $table v(ifp)] [dict get $table v(ifn)]]
    set amplitude {}
    foreach frequency {45e6 50e6 40e6 55e6} {
        lappend amplitude [sukhet::measure::magnitude \
            [sukhet::measure::tone $time $if $frequency $tstart $tstop]]
    }
    set result [sukhet::measure::iip3 [sukhet::measure::available_power_dbm $emf 100] {*}$amplitude]
    lassign $amplitude fund_low fund_high im3_low im3_high
    foreach name {fund_low fund_high im3_low im3_high} {
        dict set result $name [set $name]
    }
    dict set result im3_low_dbc [sukhet::measure::db20 [expr {$im3_low / $fund_low}]]
    dict set result im3_high_dbc [sukhet::measure::db20 [expr {$im3_high / $fund_high}]]
    return $result
}

# The quad's fingers whose gates are held high in test mode with POL = 0,
# found by their connections in the mixer at PREFIX under TOP
proc ::sukhet::bench::held_quad {netlist {top sukhet} {prefix ""}} {
    set fingers {}
    foreach ends {{outp xcore.v1p} {outn xcore.v1n}} {
        lappend fingers {*}[sukhet::netlist::mos $netlist $top sky130_fd_pr__nfet_01v8_lvt \
            -gate ${prefix}logp -ends [lmap net $ends {string cat $prefix $net}]]
    }
    return $fingers
}

# Lowest |VDS| less |VDSAT| of the MODEL devices at PATHS at the operating
# point that the session holds. An extracted finger's drain and source may
# come in either order, so the margin takes magnitudes.
proc ::sukhet::bench::saturation_margin {session paths model} {
    set margins {}
    foreach path $paths {
        set vds [sukhet::netlist::mos_vector xdut $path $model vds]
        set vdsat [sukhet::netlist::mos_vector xdut $path $model vdsat]
        lappend margins [sukhet::spice::value $session "abs($vds) - abs($vdsat)"]
    }
    return [tcl::mathfunc::min {*}$margins]
}

proc ::sukhet::bench::held_quad_margin {session fingers} {
    return [saturation_margin $session $fingers sky130_fd_pr__nfet_01v8_lvt]
}

# The bias replica's PMOS mirror output, the only PMOS from VDD to VCMRF
proc ::sukhet::bench::replica_mirror {netlist {top sukhet} {prefix ""}} {
    return [sukhet::netlist::mos $netlist $top sky130_fd_pr__pfet_01v8 -ends [list ${prefix}vcmrf ${prefix}vdd]]
}

# The tail DAC's drain switches: every NMOS from TAIL to a drain of a
# device mirrored from IREF, whatever the layout named them
proc ::sukhet::bench::tail_switches {netlist {top sukhet} {prefix ""}} {
    set nfet sky130_fd_pr__nfet_01v8
    set drains {}
    foreach element [sukhet::netlist::elements $netlist $top] {
        lassign $element path model nets
        if {$model eq $nfet && [lindex $nets 1] eq "${prefix}iref" && "${prefix}vss" in [lrange $nets 0 2]} {
            lappend drains {*}[lsearch -all -inline -not -exact [lrange $nets 0 2] ${prefix}vss]
        }
    }
    set tail [sukhet::netlist::node $netlist $top ${prefix}tail]
    set switches {}
    foreach element [sukhet::netlist::elements $netlist $top] {
        lassign $element path model nets
        lassign $nets drain gate source
        if {$model eq $nfet && $tail in [list $drain $source]
                && [lsearch -exact $drains [expr {$drain eq $tail ? $source : $drain}]] >= 0} {
            lappend switches $path
        }
    }
    if {![llength $switches]} {
        error "tail_switches: no switch between TAIL and a mirrored drain under $top"
    }
    return $switches
}

package provide sukhet::bench 1.0
