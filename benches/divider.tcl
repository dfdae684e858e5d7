lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require sukhet::bench
namespace import sukhet::bench::*

# The divider alone, each driver loaded by a mixer's LO pin. Each run
# starts it with a pulse into the master latch and counts the edges on the
# four LO pins after it has started.
set frequencies {1.5e9 1.71e9 2.0e9}
set stop 16e-9
set count_start 6e-9
set step 5e-12
set kick_time 0.1e-9
set tolerance 0.02

set corner [corner]
set vdd [dict get $corner vdd]

# One run at LO2 frequency FREQUENCY with a start-up pulse of KICK. The
# divider divides where the rising edges of every LO pin pair come every two
# LO2 periods, each within TOLERANCE.
proc Label {frequency kick} {
    string map {. p} [format "%.2f_%s" [expr {$frequency / 1e9}] [expr {$kick > 0 ? "plus" : "minus"}]]
}

proc divider_run {frequency kick} {
    global corner stop count_start step kick_time tolerance
    set name divider_[Label $frequency $kick]
    set session [open_divider $corner "Sukhet LO divider at [expr {$frequency / 1e9}] GHz" \
        [list lo2_freq $frequency kick $kick]]
    set table [transient $session $corner $name $step $stop {
        v(lo2p) v(lo2n) v(ilop) v(ilon) v(qlop) v(qlon) v(xdiv.mp) v(xdiv.mn) i(vddlo)
    }]
    sukhet::spice::close_session $session

    set time [dict get $table time]
    set period [expr {2.0 / $frequency}]
    set expected [expr {int(($stop - $count_start) / $period)}]
    set result [dict create divides 1 expected $expected]
    foreach {path positive negative} {i ilop ilon q qlop qlon} {
        set pin [sukhet::measure::difference [dict get $table v($positive)] [dict get $table v($negative)]]
        set edges [sukhet::measure::rising_edges $time $pin $count_start $stop]
        set wrong 0
        foreach earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
            if {abs(($later - $earlier) / $period - 1.0) > $tolerance} {
                incr wrong
            }
        }
        if {[llength $edges] < $expected || $wrong} {
            dict set result divides 0
        }
        dict set result edges_$path [llength $edges]
    }

    # Supply of the divider and drivers over whole output periods
    set whole [expr {floor(($stop - $count_start) / $period) * $period}]
    set current [sukhet::measure::average_after $time [dict get $table i(vddlo)] [expr {$stop - $whole}]]
    dict set result power [expr {-1000.0 * [dict get $corner vdd] * $current}]

    set latch [sukhet::measure::difference [dict get $table v(xdiv.mp)] [dict get $table v(xdiv.mn)]]
    set windows [sukhet::measure::period_amplitudes $time $latch [expr {$frequency / 2.0}] \
        $kick_time $stop [expr {$period / 2.0}]]
    dict set result startup [dict get [sukhet::measure::settling $windows $kick_time 1.0] settle]
    return $result
}

# Both signs of the start-up pulse at 1.71 GHz, where the pair works
set failures 0
set dividing {}
foreach frequency $frequencies {
    set signs [expr {$frequency == 1.71e9 ? {100e-6 -100e-6} : {100e-6}}]
    set divides 1
    foreach kick $signs {
        set result [divider_run $frequency $kick]
        set label [Label $frequency $kick]
        foreach name {divides edges_i edges_q expected} {
            puts [format "%s_%s = %d" $name $label [dict get $result $name]]
        }
        puts [format "startup_%s_ns = %.3f" $label [expr {1e9 * [dict get $result startup]}]]
        set divides [expr {$divides && [dict get $result divides]}]
        if {$frequency == 1.71e9 && $kick > 0} {
            set power [dict get $result power]
        }
    }
    if {$divides} {
        lappend dividing $frequency
    } else {
        incr failures
    }
}

puts "failures = $failures"
puts [format "power_mw = %.4f" $power]
if {[llength $dividing]} {
    puts [format "lowest_ghz = %.3f" [expr {[tcl::mathfunc::min {*}$dividing] / 1e9}]]
    puts [format "highest_ghz = %.3f" [expr {[tcl::mathfunc::max {*}$dividing] / 1e9}]]
}
