package require Tcl 8.6
package require sukhet::spice
package require sukhet::measure
package require sukhet::bench

namespace eval ::sukhet::trim {
    namespace export testmode_db search

    # CFIX, the fixed loss of the quad between test mode and conversion,
    # from the recorded typical run named in doc/trim.rst
    variable cfix_db 0.47
    variable target_db 7.0
    variable codes {0 1 2 3 4 5 6 7}
}

# Test-mode gain in dB at 1 MHz, quad held in each polarity in turn, for
# each path of PATHS (its two IF output nodes). Each .ac keeps only the
# nodes that it reads, and its plot is dropped once read. With every node
# kept, the sixteen plots of a search held about 1.3 GB in a run of the
# pair.
proc ::sukhet::trim::testmode_db {session vdd {paths {{ifp ifn}}}} {
    set gains [lrepeat [llength $paths] {}]
    set nodes {v(rfp) v(rfn)}
    foreach path $paths {
        lappend nodes {*}[lmap node $path {string cat v( $node )}]
    }
    sukhet::spice::command $session "delete all"
    sukhet::spice::command $session "save [join $nodes]"
    foreach pol {0 1} {
        sukhet::bench::set_pins $session $vdd test 1 pol $pol
        sukhet::spice::command $session "ac lin 1 1meg 1meg"
        set index 0
        foreach path $paths {
            lassign $path positive negative
            lset gains $index end+1 [sukhet::spice::complex $session \
                "(v($positive)-v($negative))/(v(rfp)-v(rfn))"]
            incr index
        }
        sukhet::spice::command $session "destroy"
    }
    sukhet::spice::command $session "delete all"
    return [lmap pair $gains {sukhet::measure::db20 [sukhet::measure::testmode_gain {*}$pair]}]
}

# The production trim: every code in test mode, then the code whose
# prediction, averaged over the paths in dB, lies nearest the target. One
# code trims every path. Leaves the pins in normal mode at the chosen code.
proc ::sukhet::trim::search {session vdd {paths {{ifp ifn}}}} {
    variable cfix_db
    variable target_db
    variable codes
    set testmode {}
    set predictions {}
    set means {}
    foreach code $codes {
        sukhet::bench::set_code $session $vdd $code
        set gains [testmode_db $session $vdd $paths]
        set paths_prediction [lmap gain $gains {sukhet::measure::prediction $gain $cfix_db}]
        lappend testmode $gains
        lappend predictions $paths_prediction
        lappend means [expr {[tcl::mathop::+ {*}$paths_prediction] / [llength $paths_prediction]}]
    }
    set code [sukhet::measure::pick_code $means $target_db]
    sukhet::bench::set_pins $session $vdd test 0 pol 0
    sukhet::bench::set_code $session $vdd $code
    return [dict create code $code testmode_db $testmode prediction_db $predictions \
        mean_prediction_db $means]
}

package provide sukhet::trim 1.0
