package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
if {[file join [file dirname $here] tcl] ni $auto_path} {
    set auto_path [linsert $auto_path 0 [file join [file dirname $here] tcl]]
}
package require sukhet::bench 1.0
package require sukhet::trim 1.0

# HELPERS

# Expected result is {list tolerance}: numbers must agree within the
# tolerance, other words exactly.
proc within {expected actual} {
    lassign $expected values tolerance
    if {[llength $values] != [llength $actual]} {
        return 0
    }
    foreach want $values got $actual {
        if {[string is double -strict $want]} {
            if {![string is double -strict $got]
                    || abs($got - $want) > $tolerance} {
                return 0
            }
        } elseif {$want ne $got} {
            return 0
        }
    }
    return 1
}
customMatch within within

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

proc withSession {deck script} {
    set session [sukhet::spice::open_session [file join $::cases $deck]]
    try {
        return [apply [list session $script] $session]
    } finally {
        sukhet::spice::close_session $session
    }
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    sukhet-trim-[pid]]
file mkdir $scratch
foreach name {header.spice netlist.spice} {
    close [open [file join $scratch $name] w]
}

set savedEnv [array get env SIGNOFF_*]

proc restoreEnv {} {
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $::savedEnv
}

proc setCorner {} {
    restoreEnv
    array set ::env [list \
        SIGNOFF_CORNER ss_cold SIGNOFF_VDD 1.62 SIGNOFF_TEMP -40 \
        SIGNOFF_DIR $::scratch \
        SIGNOFF_HEADER [file join $::scratch header.spice] \
        SIGNOFF_NETLIST [file join $::scratch netlist.spice]]
}

# Test-mode gain of the stand-in deck for each code
set standinDb {8.74 9.54 10.34 11.14 11.94 12.74 13.54 14.34}

# CORNER

test corner-1.1 {every variable set} -setup setCorner -body {
    set corner [sukhet::bench::corner]
    lmap key {name vdd temp dir header netlist} {dict get $corner $key}
} -cleanup restoreEnv -result [list ss_cold 1.62 -40 $scratch \
    [file join $scratch header.spice] [file join $scratch netlist.spice]]

set index 1
foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_DIR
        SIGNOFF_HEADER SIGNOFF_NETLIST} {
    test corner-2.$index "$name missing" -setup setCorner -body {
        unset env($name)
        sukhet::bench::corner
    } -cleanup restoreEnv -returnCodes error -result "corner: $name is not set"
    incr index
}

test corner-3.1 {empty variable} -setup setCorner -body {
    set env(SIGNOFF_TEMP) ""
    sukhet::bench::corner
} -cleanup restoreEnv -returnCodes error -result {corner: SIGNOFF_TEMP is not set}

test corner-3.2 {supply not a number} -setup setCorner -body {
    set env(SIGNOFF_VDD) 1.8V
    sukhet::bench::corner
} -cleanup restoreEnv -returnCodes error -result {corner: vdd is not a number: 1.8V}

test corner-3.3 {temperature not a number} -setup setCorner -body {
    set env(SIGNOFF_TEMP) hot
    sukhet::bench::corner
} -cleanup restoreEnv -returnCodes error -result {corner: temp is not a number: hot}

test corner-3.4 {missing header file} -setup setCorner -body {
    set env(SIGNOFF_HEADER) [file join $scratch no_such_header.spice]
    sukhet::bench::corner
} -cleanup restoreEnv -returnCodes error -match glob -result {corner: no header file at *no_such_header.spice}

test corner-3.5 {missing netlist file} -setup setCorner -body {
    set env(SIGNOFF_NETLIST) [file join $scratch no_such_netlist.spice]
    sukhet::bench::corner
} -cleanup restoreEnv -returnCodes error -match glob -result {corner: no netlist file at *no_such_netlist.spice}

# SET_CODE AND SET_PINS

# These fail before the session is used, so a dummy stands in for it
test set_code-1.1 {codes out of range or not integers} -body {
    lmap code {-1 8 2.5 abc} {
        catch {sukhet::bench::set_code nosession 1.8 $code} message
        set message
    }
} -result [lmap code {-1 8 2.5 abc} {string cat "set_code: code must be 0 to 7, got " $code}]

test set_pins-1.1 {unknown pin} -body {
    sukhet::bench::set_pins nosession 1.8 code3 1
} -returnCodes error -result {set_pins: no control pin code3 at level 1}

test set_pins-1.2 {level 2} -body {
    sukhet::bench::set_pins nosession 1.8 test 2
} -returnCodes error -result {set_pins: no control pin test at level 2}

test set_pins-1.3 {level missing} -body {
    sukhet::bench::set_pins nosession 1.8 test
} -returnCodes error -match glob -result {set_pins: no control pin test*}

test set_code-2.1 {bit order of the code pins} -constraints ngspice -body {
    withSession trim_standin.sp {
        lmap code {6 1} {
            sukhet::bench::set_code $session 1.8 $code
            sukhet::spice::command $session op
            lmap node {code0 code1 code2} {sukhet::spice::value $session v($node)}
        }
    }
} -match within -result {{{0.0 1.8 1.8} {1.8 0.0 0.0}} 1e-9}

test set_pins-2.1 {levels scale with the supply} -constraints ngspice -body {
    withSession trim_standin.sp {
        sukhet::bench::set_pins $session 1.62 test 0 pol 1 sel 1
        sukhet::spice::command $session op
        lmap node {test pol sel} {sukhet::spice::value $session v($node)}
    }
} -match within -result {{0.0 1.62 1.62} 1e-9}

# TESTMODE_DB AND SEARCH

test testmode_db-1.1 {mean of the polarity magnitudes} -constraints ngspice -body {
    withSession trim_standin.sp {
        lmap code {0 3 7} {
            sukhet::bench::set_code $session 1.8 $code
            sukhet::trim::testmode_db $session 1.8
        }
    }
} -match within -result [list [lmap code {0 3 7} {lindex $standinDb $code}] 1e-4]

test search-1.1 {code nearest the target} -constraints ngspice -body {
    withSession trim_standin.sp {
        dict get [sukhet::trim::search $session 1.8] code
    }
} -result 3

test search-1.2 {test-mode gains in code order} -constraints ngspice -body {
    withSession trim_standin.sp {
        dict get [sukhet::trim::search $session 1.8] testmode_db
    }
} -match within -result [list $standinDb 1e-4]

test search-1.3 {predictions} -constraints ngspice -body {
    withSession trim_standin.sp {
        dict get [sukhet::trim::search $session 1.8] prediction_db
    }
} -match within -result [list [lmap gain $standinDb {
    expr {$gain - 3.92 - $::sukhet::trim::cfix_db}
}] 1e-4]

test search-1.4 {pins left in normal mode at the chosen code} -constraints ngspice -body {
    withSession trim_standin.sp {
        sukhet::trim::search $session 1.8
        sukhet::spice::command $session op
        lmap node {test pol code0 code1 code2} {sukhet::spice::value $session v($node)}
    }
} -match within -result {{0.0 0.0 1.8 1.8 0.0} 1e-9}

restoreEnv
file delete -force $scratch
test search-2.1 {one code for two paths, nearest the target on their mean} -constraints ngspice -body {
    withSession trim_pair_standin.sp {
        set trim [sukhet::trim::search $session 1.8 {{ifp ifn} {ifqp ifqn}}]
        list [dict get $trim code] [lindex [dict get $trim mean_prediction_db] 4]
    }
} -match within -result [list [list 4 [expr {8.74 + 3.2 - 0.3 - 3.92 - $::sukhet::trim::cfix_db}]] 1e-4]

test search-2.2 {each path's test-mode gain, in path order} -constraints ngspice -body {
    withSession trim_pair_standin.sp {
        lindex [dict get [sukhet::trim::search $session 1.8 {{ifqp ifqn} {ifp ifn}}] testmode_db] 2
    }
} -match within -result {{9.74 10.34} 1e-4}

test search-2.3 {the I path alone picks its own code} -constraints ngspice -body {
    withSession trim_pair_standin.sp {
        dict get [sukhet::trim::search $session 1.8 {{ifp ifn}}] code
    }
} -result 3

test search-2.4 {a path with no such output node} -constraints ngspice -body {
    withSession trim_pair_standin.sp {
        sukhet::trim::search $session 1.8 {{ifp ifn} {ifzp ifzn}}
    }
} -returnCodes error -match glob -result {*ifzp*}

# ALTER WITH READ-BACK

test alter_checked-1.1 {value taken and read back} -constraints ngspice -body {
    withSession divider.sp {
        sukhet::bench::alter_checked $session r1 resistance 3000
        sukhet::spice::command $session op
        sukhet::spice::value $session v(half)
    }
} -match within -result {0.25 1e-9}

test alter_checked-1.2 {a device that is not in the circuit fails} -constraints ngspice -body {
    withSession divider.sp {
        sukhet::bench::alter_checked $session r.xdut.xloin.xrbp.rbody resistance 20e3
    }
} -returnCodes error -match glob -result {alter_checked: r.xdut.xloin.xrbp.rbody has no resistance*}

test alter_checked-1.3 {a value that does not take fails} -constraints ngspice -body {
    withSession divider.sp {
        sukhet::bench::alter_checked $session r1 resistance 0
    }
} -returnCodes error -match glob -result {alter_checked: r1 resistance reads 1e-12 after an alter to 0}

test alter_checked-1.4 {not a number} -body {
    sukhet::bench::alter_checked nosession r1 resistance 20k
} -returnCodes error -result {alter_checked: 20k is not a number}

# HELD BIAS RESISTORS

test hold_chains-1.1 {a chain held at 20 kOhm in proportion, each segment read back} -constraints ngspice -body {
    withSession divider.sp {
        set drawn [sukhet::bench::hold_chains $session {{r3 r4} r1}]
        set held [lmap name {r3 r4 r1} {sukhet::spice::value $session "@$name\[resistance\]"}]
        sukhet::bench::restore_chains $session $drawn
        list $held [lmap name {r3 r4 r1} {sukhet::spice::value $session "@$name\[resistance\]"}]
    }
} -result {{5000.0 15000.0 20000.0} {1000.0 3000.0 1000.0}}

test hold_chains-1.4 {segments whose shares of 20 kOhm need more digits than ngspice echoes} -constraints ngspice -body {
    withSession uneven_chain.sp {
        sukhet::bench::hold_chains $session {{r1 r2 r3}}
        set held [lmap name {r1 r2 r3} {sukhet::spice::value $session "@$name\[resistance\]"}]
        list [expr {abs([tcl::mathop::+ {*}$held] - 20000.0) < 0.1}] \
            [expr {abs([lindex $held 0] - 20000.0 * 1234.5 / 6680.17) < 0.01}]
    }
} -result {1 1}

test hold_chains-1.2 {a segment that is not in the circuit fails the hold} -constraints ngspice -body {
    withSession divider.sp {
        sukhet::bench::hold_chains $session {{r3 r.xdut.xloin.x0.x0.rbody}}
    }
} -returnCodes error -match glob -result {*r.xdut.xloin.x0.x0.rbody*}

test hold_chains-1.3 {nothing to hold} -body {
    sukhet::bench::hold_chains nosession {}
} -returnCodes error -result {hold_chains: no resistors to hold}

# GATE PEAK

test gate_peak-1.1 {the higher gate after the start, in either order} -body {
    set table {time {0 1 2 3} v(xdut.logp) {9 1 2 1} v(xdut.logn) {0 1 1 3}}
    sukhet::bench::gate_peak $table 1
} -result 3.0

test gate_peak-1.2 {a peak before the start is left out} -body {
    set table {time {0 1 2 3} v(xdut.logp) {9 1 2 1} v(xdut.logn) {0 4 1 1}}
    sukhet::bench::gate_peak $table 2
} -result 2.0

test gate_peak-1.3 {a table without a gate} -body {
    sukhet::bench::gate_peak {time {0 1} v(xdut.logp) {1 2}} 0
} -returnCodes error -match glob -result {*v(xdut.logn)*}

cleanupTests
