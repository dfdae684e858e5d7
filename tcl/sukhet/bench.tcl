package require Tcl 8.6
package require sukhet::spice
package require sukhet::measure

# The mixer in its fixture, simulated in one ngspice session at the corner
# that signoff hands over in the environment.

namespace eval ::sukhet::bench {
    namespace export corner open_bench open_pair set_pins set_code set_temperature \
        transient conversion_db two_tone_iip3 gate_peak devices_between \
        capacitors_between resistors_between subcircuit_instances alter_checked \
        set_word set_tones held_quad held_quad_margin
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
        rf_amp 28.284m rf2_amp 0 rf_ac 1 lo2_amp 0.3 lo2_freq 1.71e9 kick 100u
    }
    variable sources {
        en0 VEN0 en1 VEN1 en2 VEN2 sel VSEL code0 VCODE0 code1 VCODE1
        code2 VCODE2 test VTEST pol VPOL
    }

    # -30 dBm available at 900 MHz, the second of two IF periods measured
    variable window {22.2222222e-9 44.4444444e-9}
    variable stop 44.5e-9
    variable step 5e-12

    # LO gate bias resistors while the gate bias settles
    variable settle_resistance 20e3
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
    return $corner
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
            [list [file join $root cells sukhet.spice] [file join $root benches fixture.spice]]]
    }
    return [sukhet::spice::open_session $deck]
}

# The I/Q pair in its fixture
proc ::sukhet::bench::open_pair {corner title {params {}}} {
    variable root
    variable pair_defaults
    set deck [WriteDeck $corner pair.sp $title [dict merge $pair_defaults $params] [list \
        [file join $root cells sukhet.spice] [file join $root cells sukhet_iq.spice] \
        [file join $root benches iq_fixture.spice]]]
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
# of RESISTORS (by default the LO gate bias resistors) are 20 kOhm up to
# that time and then restored.
proc ::sukhet::bench::transient {session corner name step stop vectors {settle 0} {resistors {}}} {
    set data [file join [dict get $corner dir] $name.dat]
    if {$settle > 0} {
        settled_tran $session $step $stop $settle $resistors
    } else {
        sukhet::spice::command $session "tran $step $stop 0 $step"
    }
    sukhet::spice::command $session "set wr_singlescale"
    sukhet::spice::command $session "set wr_vecnames"
    sukhet::spice::command $session "option numdgt=9"
    sukhet::spice::command $session "wrdata $data [join $vectors]"
    return [sukhet::measure::read_table $data]
}

# The LO gates' DC level starts some 60 mV off VCMLO, because the gate
# capacitance is nonlinear, and relaxes through the 1 MOhm bias resistors in
# about 0.65 us. Up to SETTLE the resistors are 20 kOhm, far above the gate
# node's 0.3 kOhm at 855 MHz, so the coupling capacitors take their settled
# charge within a few tens of ns while the LO on the gates is unchanged.
# The transient then goes on with the resistors as drawn. RESISTORS lists
# the bias resistors to hold, by default the mixer's two gate resistors.
proc ::sukhet::bench::settled_tran {session step stop settle {resistors {}}} {
    variable settle_resistance
    if {![string is double -strict $settle] || $settle <= 0 || $settle >= $stop} {
        error "settled_tran: settle time $settle is not inside the run to $stop"
    }
    if {![llength $resistors]} {
        set resistors {r.xdut.xloin.xrbp.rbody r.xdut.xloin.xrbn.rbody}
    }
    set drawn {}
    foreach resistor $resistors {
        dict set drawn $resistor [sukhet::spice::value $session "@$resistor\[resistance\]"]
        alter_checked $session $resistor resistance $settle_resistance
    }
    sukhet::spice::command $session "stop when time > $settle"
    sukhet::spice::command $session "tran $step $stop 0 $step"
    dict for {resistor value} $drawn {
        alter_checked $session $resistor resistance $value
    }
    sukhet::spice::command $session "delete all"
    sukhet::spice::command $session "resume"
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
    variable step
    set table [transient $session $corner $name $step $stop {v(ifp) v(ifn) v(rfp) v(rfn)}]
    return [sukhet::measure::conversion_gain $table {*}$window]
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

# Instances of MODEL inside subcircuit CELL of a netlist whose gate is GATE
# and whose drain and source are the two nets of ENDS, in either order. A
# drawn cell is extracted finger by finger under names that change with the
# layout, so benches find its devices by their connections. Net names are
# compared without case, and the instance names come back in lower case, as
# ngspice reports them.
proc ::sukhet::bench::devices_between {netlist cell model gate ends} {
    if {[llength $ends] != 2} {
        error "devices_between: ends must be two nets, got \"$ends\""
    }
    set found {}
    set gate [string tolower $gate]
    set ends [lsort [string tolower $ends]]
    foreach words [CellInstances devices_between $netlist $cell] {
        if {![string match x* [lindex $words 0]] || [llength $words] < 6} {
            continue
        }
        lassign $words name drain instanceGate source
        if {[lindex $words 5] ne [string tolower $model]} {
            continue
        }
        if {$instanceGate eq $gate && [lsort [list $drain $source]] eq $ends} {
            lappend found $name
        }
    }
    if {![llength $found]} {
        error "devices_between: no $model in $cell with gate $gate between [join $ends { and }]"
    }
    return $found
}

# The quad's fingers whose gates are held high in test mode with POL = 0,
# found by their connections
proc ::sukhet::bench::held_quad {netlist} {
    return [concat \
        [devices_between $netlist sukhet_core sky130_fd_pr__nfet_01v8_lvt LOGP {OUTP V1P}] \
        [devices_between $netlist sukhet_core sky130_fd_pr__nfet_01v8_lvt LOGP {OUTN V1N}]]
}

# Lowest VDS less VDSAT of the held quad's FINGERS at the operating point
# that the session holds. Drain and source may come in either order, so the
# margin takes the magnitude of VDS.
proc ::sukhet::bench::held_quad_margin {session fingers} {
    set margins {}
    foreach name $fingers {
        set device "@m.xdut.xcore.$name.msky130_fd_pr__nfet_01v8_lvt"
        lappend margins [sukhet::spice::value $session "abs($device\[vds\]) - $device\[vdsat\]"]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Capacitors of subcircuit CELL of a netlist between net A and net B, as a
# dict of lower-case instance name and capacitance in farads. The extraction
# writes plain numbers, and a value with a unit suffix is refused.
proc ::sukhet::bench::capacitors_between {netlist cell a b} {
    set nets [lsort [string tolower [list $a $b]]]
    set found {}
    foreach words [CellInstances capacitors_between $netlist $cell] {
        if {![string match c* [lindex $words 0]] || [llength $words] < 4} {
            continue
        }
        lassign $words name first second value
        if {[lsort [list $first $second]] ne $nets} {
            continue
        }
        if {![string is double -strict $value] || $value < 0} {
            error "capacitors_between: $name has no plain value: $value"
        }
        dict set found $name $value
    }
    return $found
}

# Instances of MODEL inside subcircuit CELL of a netlist whose first two
# nets are A and B, in either order, as lower-case names. A resistor of the
# kit is a subcircuit with its body as the third net.
proc ::sukhet::bench::resistors_between {netlist cell model a b} {
    set ends [lsort [string tolower [list $a $b]]]
    set model [string tolower $model]
    set found {}
    foreach words [CellInstances resistors_between $netlist $cell] {
        set index [lsearch -exact $words $model]
        if {$index < 3 || ![string match x* [lindex $words 0]]} {
            continue
        }
        if {[lsort [lrange $words 1 2]] eq $ends} {
            lappend found [lindex $words 0]
        }
    }
    if {![llength $found]} {
        error "resistors_between: no $model in $cell between $a and $b"
    }
    return $found
}

# Instances of subcircuit SUBCIRCUIT inside subcircuit CELL, as lower-case
# names
proc ::sukhet::bench::subcircuit_instances {netlist cell subcircuit} {
    set subcircuit [string tolower $subcircuit]
    set found {}
    foreach words [CellInstances subcircuit_instances $netlist $cell] {
        set nets [lsearch -all -inline -not -regexp $words {=|:$}]
        if {[string match x* [lindex $words 0]] && [lindex $nets end] eq $subcircuit} {
            lappend found [lindex $words 0]
        }
    }
    if {![llength $found]} {
        error "subcircuit_instances: no $subcircuit in $cell"
    }
    return $found
}

# Instances of subcircuit CELL, each as its list of lower-case words, with
# continuation lines joined
proc ::sukhet::bench::CellInstances {caller netlist cell} {
    set lines {}
    foreach line [split [sukhet::measure::ReadFile $caller $netlist] \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set seen 0
    set instances {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $words]} {
            continue
        }
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq [string tolower $cell]}]
            incr seen $inside
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside && ![string match {[*.]*} $first]} {
            lappend instances $words
        }
    }
    if {!$seen} {
        error "$caller: no subcircuit $cell in $netlist"
    }
    return $instances
}

package provide sukhet::bench 1.0
