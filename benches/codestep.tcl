set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require sukhet::bench
package require sukhet::measure

namespace eval ::codestep {
    variable root [file dirname $here]
    variable tone 1e6
    variable rf_emf 28.284e-3           ;# differential EMF peak, -30 dBm available
    variable tolerance_db 0.1
    variable fine_db 0.01               ;# shows the bias tail under the 0.1 dB band
    variable stride 100e-9              ;# window starts, a tenth of a period

    # Entry into test mode moves the code from code_in to 0, so it gets the
    # wait of a code step. A strobe that changes only POL needs far less.
    # Every event falls on a peak of the tone, where a glitch shows most.
    variable code_in 3
    variable reset_at 100e-9
    variable release_at 1e-6
    variable entry_at 2.25e-6
    variable strobe_high 500e-9
    variable strobes 16                 ;# (0,1) through (7,1) and the wrap to (0,0)
    variable code_wait 60e-6
    variable polarity_wait 20e-6

    # make code-step also runs at half this step and records the change
    # (doc/code_step.rst). It sets SUKHET_CODESTEP_STEP.
    variable step 10e-9
}

# STROBE PLAN

# The steps of one run: their event, its time, the end of the step and
# the code and POL that the sequencer must give. Step 0 starts at the
# test_in edge, and step k at the k-th strobe.
proc ::codestep::plan {} {
    variable entry_at
    variable strobes
    variable code_wait
    variable polarity_wait
    set steps {}
    set at $entry_at
    for {set index 0} {$index <= $strobes} {incr index} {
        set code [expr {($index / 2) % 8}]
        set pol [expr {$index % 2}]
        set wait [expr {$index == 0 || !$pol ? $code_wait : $polarity_wait}]
        if {$index == 0} {
            set kind entry
        } elseif {$pol} {
            set kind polarity
        } elseif {$code == 0} {
            set kind wrap
        } else {
            set kind code
        }
        lappend steps [dict create index $index at $at end [expr {$at + $wait}] \
            code $code pol $pol kind $kind]
        set at [expr {$at + $wait}]
    }
    return $steps
}

# d_source rows: time, strobe, rst_n, test_in, code_in[2:0] MSB first
proc ::codestep::pattern {steps} {
    variable code_in
    variable reset_at
    variable release_at
    variable strobe_high
    set code [lmap bit {4 2 1} {expr {$code_in & $bit ? "1s" : "0s"}}]
    set rows {}

    # The sequencer's reset is an edge in the co-simulation. rst_n held low
    # from time zero gives Icarus no falling edge and leaves the step unknown,
    # so rst_n starts high and falls at reset_at.
    lappend rows [list 0 0s 1s 0s {*}$code]
    lappend rows [list $reset_at 0s 0s 0s {*}$code]
    lappend rows [list $release_at 0s 1s 0s {*}$code]
    foreach step $steps {
        set at [dict get $step at]
        if {[dict get $step index] == 0} {
            lappend rows [list $at 0s 1s 1s {*}$code]
        } else {
            lappend rows [list $at 1s 1s 1s {*}$code]
            lappend rows [list [expr {$at + $strobe_high}] 0s 1s 1s {*}$code]
        }
    }
    return [join [lmap row $rows {format "%.6e %s" [lindex $row 0] [lrange $row 1 end]}] \n]
}

# RUN

proc ::codestep::run {} {
    global env
    variable root
    variable tone
    variable rf_emf
    variable tolerance_db
    variable fine_db
    variable stride
    variable step
    variable entry_at
    variable code_in

    if {[info exists env(SUKHET_CODESTEP_STEP)]} {
        set step $env(SUKHET_CODESTEP_STEP)
        if {![string is double -strict $step] || $step <= 0} {
            error "SUKHET_CODESTEP_STEP is not a positive time step: $step"
        }
    }
    set corner [sukhet::bench::corner]
    set vdd [dict get $corner vdd]
    set dir [dict get $corner dir]
    set steps [plan]
    set stop [dict get [lindex $steps end] end]

    # SEQUENCER AND PATTERN
    if {[auto_execok iverilog] eq ""} {
        error "codestep: iverilog is not on the PATH"
    }
    exec iverilog -g2012 -o [file join $dir sukhet_seq.vvp] [file join $root rtl sukhet_seq.sv] 2>@1
    set channel [open [file join $dir strobes.txt] w]
    puts $channel [pattern $steps]
    close $channel

    set deck [file join $dir bench.sp]
    set channel [open $deck w]
    puts $channel "* Sukhet code steps in test mode, gain setting, sequencer in Icarus"
    puts $channel ".include [dict get $corner header]"
    puts $channel ".include [dict get $corner netlist]"
    puts $channel ".param rf_amp=$rf_emf"
    foreach file [sukhet::bench::top_files $corner sukhet] {
        puts $channel ".include $file"
    }
    puts $channel ".include [file join $root benches codestep codestep.spice]"
    puts $channel ".end"
    close $channel

    # TRANSIENT
    # The pattern and the compiled sequencer are named relative to the run
    # folder, so ngspice starts there.
    set previous [pwd]
    cd $dir
    try {
        set session [sukhet::spice::open_session $deck]
        set vectors {
            v(ifp) v(ifn) v(rfp) v(rfn) v(c2s) v(c1s) v(c0s) v(tests) v(pols)
            v(xdut.vcmrf) v(xdut.g2p) v(xdut.g2n)
        }
        set table [sukhet::bench::transient $session $corner codestep $step $stop $vectors]
        sukhet::spice::close_session $session
    } finally {
        cd $previous
    }

    set time [dict get $table time]
    set if [sukhet::measure::difference [dict get $table v(ifp)] [dict get $table v(ifn)]]
    set rf [sukhet::measure::difference [dict get $table v(rfp)] [dict get $table v(rfn)]]
    set period [expr {1.0 / $tone}]

    # Pair 2's gate common mode behind VCMRF, which moves with the code. The
    # first period is left out, because a POL edge kicks the gates for a
    # few nanoseconds.
    set lag [lmap bias [dict get $table v(xdut.vcmrf)] p [dict get $table v(xdut.g2p)] \
        n [dict get $table v(xdut.g2n)] {expr {abs($bias - 0.5 * ($p + $n))}}]

    # Normal mode before test_in, with code_in passed through
    set levels [Levels $time $table [expr {$entry_at - 10e-9}] $vdd]
    if {$levels ne [list $code_in 0 0]} {
        error "codestep: before test_in, code, TEST, POL = $levels, not $code_in 0 0"
    }

    # EACH STEP
    set results {}
    foreach item $steps {
        set at [dict get $item at]
        set end [dict get $item end]
        set index [dict get $item index]

        # The sequencer's outputs at the end of the step, from its drivers
        set levels [Levels $time $table [expr {$end - 10e-9}] $vdd]
        set want [list [dict get $item code] 1 [dict get $item pol]]
        if {$levels ne $want} {
            error "codestep: step $index ends with code, TEST, POL = $levels, not $want"
        }

        set windows [sukhet::measure::period_amplitudes $time $if $tone $at $end $stride]
        set result [sukhet::measure::settling $windows $at $tolerance_db]
        dict set result settle_fine [dict get [sukhet::measure::settling $windows $at $fine_db] settle]
        foreach key {settle settle_fine} {
            set settle [dict get $result $key]
            if {2.0 * $settle + $period > $end - $at} {
                error [format "codestep: step %d is not shown settled: %.1f us to %s dB in a %.0f us step" \
                    $index [expr {$settle * 1e6}] [expr {$key eq "settle" ? $tolerance_db : $fine_db}] \
                    [expr {($end - $at) * 1e6}]]
            }
        }
        dict set result first_error_db [sukhet::measure::db20 \
            [expr {[lindex $windows 0 1] / [dict get $result final]}]]
        set input [sukhet::measure::magnitude \
            [sukhet::measure::tone $time $rf $tone [expr {$end - $period}] $end]]
        dict set result gain_db [sukhet::measure::db20 [expr {[dict get $result final] / $input}]]
        dict set result gate_lag [Largest $time $lag [expr {$at + $period}] $end]
        lappend results [dict merge $item $result]
    }
    return $results
}

proc ::codestep::Largest {times values tstart tstop} {
    set largest {}
    foreach t $times x $values {
        if {$t >= $tstart && $t <= $tstop && ($largest eq "" || $x > $largest)} {
            set largest $x
        }
    }
    if {$largest eq ""} {
        error "codestep: no sample in \[$tstart, $tstop\]"
    }
    return $largest
}

# Code, TEST and POL at time T from the driver outputs, each 0 or 1
proc ::codestep::Levels {time table t vdd} {
    set bits {}
    foreach name {v(c2s) v(c1s) v(c0s) v(tests) v(pols)} {
        set level [sukhet::measure::Interpolate $time [dict get $table $name] $t]
        if {abs($level) < 0.1 * $vdd} {
            lappend bits 0
        } elseif {abs($level - $vdd) < 0.1 * $vdd} {
            lappend bits 1
        } else {
            error "codestep: $name is $level V at $t s, neither 0 nor $vdd V"
        }
    }
    lassign $bits c2 c1 c0 test pol
    return [list [expr {4 * $c2 + 2 * $c1 + $c0}] $test $pol]
}

# FIGURES
proc ::codestep::report {results} {
    variable step
    puts [format "step_ns = %g" [expr {$step * 1e9}]]
    set longest {}
    foreach result $results {
        set index [dict get $result index]
        set kind [dict get $result kind]
        set settle [expr {[dict get $result settle] * 1e6}]
        puts "code_s$index = [dict get $result code]"
        puts "pol_s$index = [dict get $result pol]"
        puts [format "gain_s%d_db = %.4f" $index [dict get $result gain_db]]
        puts [format "first_error_s%d_db = %.4f" $index [dict get $result first_error_db]]
        puts [format "settle_s%d_us = %.2f" $index $settle]
        puts [format "settle_fine_s%d_us = %.2f" $index [expr {[dict get $result settle_fine] * 1e6}]]
        puts [format "gate_lag_s%d_mv = %.2f" $index [expr {[dict get $result gate_lag] * 1e3}]]
        dict lappend longest $kind $settle
    }
    set strobes {}
    foreach kind {entry code polarity wrap} {
        if {![dict exists $longest $kind]} {
            error "codestep: no step of kind $kind"
        }
        puts [format "settle_%s_max_us = %.2f" $kind [tcl::mathfunc::max {*}[dict get $longest $kind]]]
        if {$kind ne "entry"} {
            lappend strobes {*}[dict get $longest $kind]
        }
    }
    puts [format "settle_max_us = %.2f" [tcl::mathfunc::max {*}$strobes]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    codestep::report [codestep::run]
}
