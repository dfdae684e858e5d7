package require Tcl 8.6
package require sukhet::spice
package require sukhet::measure
package require sukhet::bench

namespace eval ::sukhet::trim {
    namespace export testmode_db search

    # CFIX, the fixed loss of the quad between test mode and conversion,
    # from the recorded typical run named in doc/trim.rst
    variable cfix_db 0.58
    variable target_db 7.0
    variable codes {0 1 2 3 4 5 6 7}
}

# Test-mode gain in dB at 1 MHz, quad held in each polarity in turn
proc ::sukhet::trim::testmode_db {session vdd} {
    set gains {}
    foreach pol {0 1} {
        sukhet::bench::set_pins $session $vdd test 1 pol $pol
        sukhet::spice::command $session "ac lin 1 1meg 1meg"
        lappend gains [sukhet::spice::complex $session "(v(ifp)-v(ifn))/(v(rfp)-v(rfn))"]
    }
    return [sukhet::measure::db20 [sukhet::measure::testmode_gain {*}$gains]]
}

# The production trim: every code in test mode, then the code whose
# prediction lies nearest the target. Leaves the pins in normal mode at
# the chosen code.
proc ::sukhet::trim::search {session vdd} {
    variable cfix_db
    variable target_db
    variable codes
    set testmode {}
    foreach code $codes {
        sukhet::bench::set_code $session $vdd $code
        lappend testmode [testmode_db $session $vdd]
    }
    set predictions [lmap gain $testmode {sukhet::measure::prediction $gain $cfix_db}]
    set code [sukhet::measure::pick_code $predictions $target_db]
    sukhet::bench::set_pins $session $vdd test 0 pol 0
    sukhet::bench::set_code $session $vdd $code
    return [dict create code $code testmode_db $testmode prediction_db $predictions]
}

package provide sukhet::trim 1.0
