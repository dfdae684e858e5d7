package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
if {[file join [file dirname $here] tcl] ni $auto_path} {
    set auto_path [linsert $auto_path 0 [file join [file dirname $here] tcl]]
}
package require sukhet::spice 1.0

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

# OPEN_SESSION

test open_session-1.1 {missing deck} -body {
    sukhet::spice::open_session [file join $cases no_such_deck.sp]
} -returnCodes error -match glob -result {*no deck at*no_such_deck.sp}

test open_session-1.2 {program not on the PATH} -body {
    sukhet::spice::open_session [file join $cases divider.sp] nosuchprogram
} -returnCodes error -match glob -result {*nosuchprogram is not on the PATH}

test open_session-1.3 {second session after a close} -constraints ngspice -body {
    set first [withSession divider.sp {
        sukhet::spice::command $session op
        sukhet::spice::value $session v(quarter)
    }]
    set second [withSession divider.sp {
        sukhet::spice::command $session op
        sukhet::spice::value $session v(half)
    }]
    list $first $second
} -match within -result {{0.75 0.5} 1e-9}

# VALUE

test value-1.1 {equal and unequal dividers} -constraints ngspice -body {
    withSession divider.sp {
        sukhet::spice::command $session op
        list [sukhet::spice::value $session v(half)] \
            [sukhet::spice::value $session v(quarter)] \
            [sukhet::spice::value $session v(in)-v(quarter)]
    }
} -match within -result {{0.5 0.75 0.25} 1e-9}

test value-1.2 {source altered between runs} -constraints ngspice -body {
    withSession divider.sp {
        sukhet::spice::command $session "alter v1 dc = 2"
        sukhet::spice::command $session op
        sukhet::spice::value $session v(quarter)
    }
} -match within -result {1.5 1e-9}

test value-1.3 {vector that does not exist} -constraints ngspice -body {
    withSession divider.sp {
        sukhet::spice::command $session op
        sukhet::spice::value $session v(nosuchnode)
    }
} -returnCodes error -match glob -result {*v(nosuchnode)*}

test value-1.4 {no analysis run yet} -constraints ngspice -body {
    withSession divider.sp {
        sukhet::spice::value $session v(half)
    }
} -returnCodes error -match glob -result {*v(half)*}

# COMPLEX

test complex-1.1 {rc lowpass at its corner} -constraints ngspice -body {
    withSession rc_lowpass.sp {
        sukhet::spice::command $session "ac lin 1 1meg 1meg"
        sukhet::spice::complex $session v(out)/v(in)
    }
} -match within -result {{0.5 -0.5} 1e-6}

test complex-1.2 {rc lowpass a decade above its corner} -constraints ngspice -body {
    withSession rc_lowpass.sp {
        sukhet::spice::command $session "ac lin 1 10meg 10meg"
        sukhet::spice::complex $session v(out)
    }
} -match within -result {{0.00990099 -0.0990099} 1e-6}

# COMMAND

test command-1.1 {reply of one command only} -constraints ngspice -body {
    withSession divider.sp {
        sukhet::spice::command $session "echo first"
        sukhet::spice::command $session "echo second"
    }
} -result second

test command-1.2 {let of an unknown vector} -constraints ngspice -body {
    withSession divider.sp {
        sukhet::spice::command $session op
        sukhet::spice::command $session "let x = v(nosuchnode)"
    }
} -returnCodes error -match glob -result {*v(nosuchnode)*}

test command-1.3 {print of an unknown vector} -constraints ngspice -body {
    withSession divider.sp {
        sukhet::spice::command $session op
        sukhet::spice::command $session "print v(nosuchnode)"
    }
} -returnCodes error -match glob -result {*nosuchnode*}

test command-1.4 {unknown command} -constraints ngspice -body {
    withSession divider.sp {
        sukhet::spice::command $session "frobnicate 3"
    }
} -returnCodes error -match glob -result {*frobnicate*}

test command-1.5 {malformed let} -constraints ngspice -body {
    withSession divider.sp {
        sukhet::spice::command $session "let = 3"
    }
} -returnCodes error -match glob -result {*bad variable name*}

test command-1.6 {alter of an unknown source} -constraints ngspice -body {
    withSession divider.sp {
        sukhet::spice::command $session "alter vnosuch dc = 1"
    }
} -returnCodes error -match glob -result {*no such device*}

test command-1.7 {failed operating point} -constraints ngspice -body {
    withSession source_loop.sp {
        sukhet::spice::command $session op
    }
} -returnCodes error -match glob -result {*ngspice failed during "op"*}

# The rest of a failed reply must not be read as the reply of the next command
test command-1.8 {session usable after a failed command} -constraints ngspice -body {
    withSession source_loop.sp {
        catch {sukhet::spice::command $session op}
        sukhet::spice::command $session "echo ready"
    }
} -result ready

# CLOSE_SESSION

test close_session-1.1 {channel closed} -constraints ngspice -body {
    set session [sukhet::spice::open_session [file join $cases divider.sp]]
    sukhet::spice::close_session $session
    expr {$session in [chan names]}
} -result 0

test close_session-1.2 {command after close} -constraints ngspice -body {
    set session [sukhet::spice::open_session [file join $cases divider.sp]]
    sukhet::spice::close_session $session
    sukhet::spice::command $session "echo late"
} -returnCodes error -match glob -result {*can not find channel*}

cleanupTests
