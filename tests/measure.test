package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
if {[file join [file dirname $here] tcl] ni $auto_path} {
    set auto_path [linsert $auto_path 0 [file join [file dirname $here] tcl]]
}
package require sukhet::measure 1.0
namespace import ::sukhet::measure::*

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

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    sukhet-measure-[pid]]
file mkdir $scratch

proc scratchFile {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc polar {z} {
    list [magnitude $z] [phase $z]
}

# Time points jittered around a uniform step, always increasing
proc jitteredGrid {tfirst step count} {
    set times {}
    for {set i 0} {$i < $count} {incr i} {
        set jitter [expr {$i == 0 ? 0.0 : 0.35 * sin(2.3 * $i)}]
        lappend times [expr {$tfirst + ($i + $jitter) * $step}]
    }
    return $times
}

# Sum of cosines, each {frequency amplitude phase}, plus an offset
proc cosines {times offset components} {
    set pi [expr {acos(-1.0)}]
    set values {}
    foreach t $times {
        set x $offset
        foreach component $components {
            lassign $component freq amplitude phase
            set x [expr {$x + $amplitude * cos(2.0 * $pi * $freq * $t + $phase)}]
        }
        lappend values $x
    }
    return $values
}

set fif 45.0e6
set period [expr {1.0 / $fif}]

# Four periods of data on a jittered grid, about 150 points per period
set gridTimes [jitteredGrid 0.0 [expr {$period / 150.0}] 601]
set gridValues [cosines $gridTimes 0.05 \
    [list [list $fif 0.7 0.6] [list [expr {2 * $fif}] 0.3 -1.1]]]

# Ramp of one unit per period on a coarse grid. Linear interpolation of
# the edges is exact, so the expected result is the trapezoidal sum itself.
set rampValues {0.0 0.06 0.15 0.22 0.33 0.41 0.52 0.6 0.71 0.79 0.88 0.97
    1.04 1.13 1.2}
set rampTimes [lmap fraction $rampValues {expr {$fraction * $period}}]

# READ_TABLE

test read_table-1.1 {wrdata file with header} -body {
    set table [read_table [file join $cases wrdata_good.txt]]
    list [dict keys $table] [llength [dict get $table time]] \
        [lindex [dict get $table v(ifn)] 2] [lindex [dict get $table v(ifp)] 2] \
        [lindex [dict get $table time] end]
} -match within -result {{{time v(ifp) v(ifn)} 4 -1.0 1.234567e-09 3.0e-09} 1e-20}

test read_table-1.2 {missing file} -body {
    read_table [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*no such file*}

test read_table-1.3 {garbled number} -body {
    read_table [file join $cases wrdata_garbled.txt]
} -returnCodes error -match glob -result {*line 4: field 2 is not a finite number*}

test read_table-1.4 {ragged row} -body {
    read_table [file join $cases wrdata_ragged.txt]
} -returnCodes error -match glob -result {*line 3: 2 fields, header has 3}

test read_table-1.5 {header without data} -body {
    read_table [scratchFile header_only.txt " time v(ifp)\n\n"]
} -returnCodes error -match glob -result {*no data rows}

test read_table-1.6 {data without header} -body {
    read_table [scratchFile no_header.txt \
        " 0.00000000e+00  9.0e-01\n 1.00000000e-09  9.1e-01\n"]
} -returnCodes error -match glob -result {*numbers, not vector names}

test read_table-1.7 {empty file} -body {
    read_table [scratchFile empty.txt ""]
} -returnCodes error -match glob -result {*no header line}

test read_table-1.8 {not-a-number from a failed run} -body {
    read_table [scratchFile nan.txt " time v(ifp)\n 0.0 nan\n"]
} -returnCodes error -match glob -result {*field 2 is not a finite number: "nan"}

# READ_VALUES

test read_values-1.1 {measure and echo lines} -body {
    read_values [file join $cases values_good.log]
} -match within -result {{vifmax 0.4995109 vifavg 0.9 tdelay 1.25e-10
    gain_db 7.125 code 3} 1e-12}

test read_values-1.2 {required names present} -body {
    dict get [read_values [file join $cases values_good.log] {gain_db code}] code
} -result 3.0

test read_values-1.3 {required name missing} -body {
    read_values [file join $cases values_good.log] {gain_db iip3_dbm}
} -returnCodes error -match glob -result {*no value for iip3_dbm}

test read_values-1.4 {garbled value} -body {
    read_values [file join $cases values_garbled.log]
} -returnCodes error -match glob -result {*line 3: value of gain_db is not a number*}

test read_values-1.5 {trailing words after the value} -body {
    read_values [scratchFile junk.log "gain_db = 7.1 dB\n"]
} -returnCodes error -match glob -result {*value of gain_db is not a number*}

test read_values-1.6 {failed measurement} -body {
    read_values [scratchFile failed.log "gain_db = failed\n"]
} -returnCodes error -match glob -result {*value of gain_db*}

test read_values-1.7 {missing file} -body {
    read_values [file join $scratch no_such.log]
} -returnCodes error -match glob -result {*no such file*}

# TONE

test tone-1.1 {fundamental on a jittered grid, harmonic and offset present} -body {
    polar [tone $gridTimes $gridValues $fif \
        [expr {0.37 * $period}] [expr {3.37 * $period}]]
} -match within -result {{0.7 0.6} 1e-3}

test tone-1.2 {second harmonic from the same record} -body {
    polar [tone $gridTimes $gridValues [expr {2 * $fif}] \
        [expr {0.5 * $period}] [expr {3.5 * $period}]]
} -match within -result {{0.3 -1.1} 1e-3}

test tone-1.3 {sine has phase -pi/2} -body {
    set values [cosines $gridTimes 0.0 [list [list $fif 1.0 [expr {-acos(0.0)}]]]]
    tone $gridTimes $values $fif 0.0 [expr {2.0 * $period}]
} -match within -result {{0.0 -1.0} 1e-3}

test tone-1.4 {component absent from the signal} -body {
    magnitude [tone $gridTimes $gridValues [expr {3 * $fif}] 0.0 [expr {$period}]]
} -match within -result {0.0 2e-3}

test tone-1.12 {edges interpolated between samples} -body {
    tone $rampTimes $rampValues $fif [expr {0.1 * $period}] [expr {1.1 * $period}]
} -match within -result {{0.18793551194 0.25214502796} 1e-9}

test tone-1.13 {window end rounded past the last sample} -body {
    magnitude [tone $rampTimes $rampValues $fif [expr {0.2 * $period}] \
        [expr {1.2 * $period * (1.0 + 1.0e-12)}]]
} -match within -result {0.31406 1e-4}

test tone-1.14 {window end a little past the last sample} -body {
    tone $rampTimes $rampValues $fif [expr {0.2 * $period}] [expr {1.2001 * $period}]
} -returnCodes error -match glob -result {*outside the data*}

test tone-1.5 {window past the end of the data} -body {
    tone $gridTimes $gridValues $fif [expr {2.0 * $period}] [expr {5.0 * $period}]
} -returnCodes error -match glob -result {*outside the data*}

test tone-1.6 {window before the start of the data} -body {
    tone $gridTimes $gridValues $fif [expr {-0.5 * $period}] [expr {0.5 * $period}]
} -returnCodes error -match glob -result {*outside the data*}

test tone-1.7 {window not whole periods} -body {
    tone $gridTimes $gridValues $fif 0.0 [expr {2.5 * $period}]
} -returnCodes error -match glob -result {*not a whole number}

test tone-1.8 {too few points per period} -body {
    set times [jitteredGrid 0.0 [expr {$period / 7.0}] 30]
    tone $times [cosines $times 0.0 [list [list $fif 1.0 0.0]]] $fif \
        0.0 [expr {4.0 * $period}]
} -returnCodes error -match glob -result {*need at least 8 per period}

test tone-1.9 {unequal list lengths} -body {
    tone $gridTimes [lrange $gridValues 1 end] $fif 0.0 $period
} -returnCodes error -match glob -result {*601 times but 600 values}

test tone-1.10 {time going backwards} -body {
    tone {0.0 2.0e-9 1.0e-9} {0.0 1.0 0.0} $fif 0.0 1.0e-9
} -returnCodes error -match glob -result {*time decreases*}

test tone-1.11 {waveform read from a wrdata file} -body {
    set times [jitteredGrid 0.0 [expr {$period / 40.0}] 85]
    set ifp [cosines $times 0.9 [list [list $fif 0.25 1.0]]]
    set ifn [cosines $times 0.9 [list [list $fif 0.25 [expr {1.0 - acos(-1.0)}]]]]
    set text " time v(ifp) v(ifn)\n"
    foreach t $times p $ifp n $ifn {
        append text [format " % .8e % .8e % .8e\n" $t $p $n]
    }
    set table [read_table [scratchFile if.txt $text]]
    set difference [lmap p [dict get $table v(ifp)] n [dict get $table v(ifn)] {
        expr {$p - $n}
    }]
    polar [tone [dict get $table time] $difference $fif 0.0 [expr {2.0 * $period}]]
} -match within -result {{0.5 1.0} 5e-3}

# COMPLEX AND DECIBEL HELPERS

test magnitude-1.1 {} -body {magnitude {3 -4}} -result 5.0
test magnitude-1.2 {wrong length} -body {
    magnitude {3 -4 0}
} -returnCodes error -match glob -result {*{re im}*}
test phase-1.1 {quadrant} -body {
    list [phase {0 1}] [phase {-1 0}] [phase {0 -2}]
} -match within -result {{1.5707963268 3.1415926536 -1.5707963268} 1e-9}
test phase-1.2 {zero} -body {phase {0 0}} -returnCodes error -match glob -result {*undefined}
test db20-1.1 {} -body {list [db20 10] [db20 0.5]} \
    -match within -result {{20.0 -6.0205999} 1e-6}
test db20-1.2 {zero} -body {db20 0} -returnCodes error -match glob -result {*positive*}
test db20-1.3 {negative} -body {db20 -1} -returnCodes error -match glob -result {*positive*}
test db20-1.4 {not a number} -body {db20 abc} -returnCodes error -match glob -result {*not a finite number*}
test db10-1.1 {} -body {list [db10 10] [db10 0.5]} \
    -match within -result {{10.0 -3.0103} 1e-5}
test db10-1.2 {zero} -body {db10 0} -returnCodes error -match glob -result {*positive*}

# GAIN AND TRIM

test testmode_gain-1.1 {polarities of opposite sign} -body {
    testmode_gain {1.2 0.5} {-1.3 -0.4}
} -match within -result {1.3300735254 1e-9}

test testmode_gain-1.2 {order does not matter} -body {
    testmode_gain {-1.3 -0.4} {1.2 0.5}
} -match within -result {1.3300735254 1e-9}

test testmode_gain-1.3 {zero gain} -body {
    testmode_gain {1.2 0.5} {0 0}
} -returnCodes error -match glob -result {*zero gain*}

test testmode_gain-1.4 {not complex} -body {
    testmode_gain 1.2 {-1.3 -0.4}
} -returnCodes error -match glob -result {*{re im}*}

test span_step-1.1 {monotonic codes} -body {
    span_step {0.0 0.5 1.1 1.6 2.0 2.6 3.1 3.9}
} -match within -result {{span_db 3.9 max_step_db 0.8 min_step_db 0.4} 1e-9}

test span_step-1.2 {a step down is the largest step} -body {
    span_step {0.0 0.5 -0.5 0.0 0.6 1.2 1.8 2.4}
} -match within -result {{span_db 2.4 max_step_db 1.0 min_step_db -1.0} 1e-9}

test span_step-1.3 {falling gains} -body {
    span_step {4.0 3.5 3.0 2.5 2.0 1.5 1.0 0.0}
} -match within -result {{span_db -4.0 max_step_db 1.0 min_step_db -1.0} 1e-9}

test span_step-1.4 {seven codes} -body {
    span_step {0 1 2 3 4 5 6}
} -returnCodes error -match glob -result {*need 8 gains*got 7}

test span_step-1.5 {nine codes} -body {
    span_step {0 1 2 3 4 5 6 7 8}
} -returnCodes error -match glob -result {*need 8 gains*got 9}

test span_step-1.6 {not a number} -body {
    span_step {0 1 2 3 x 5 6 7}
} -returnCodes error -match glob -result {*element 4 is not a finite number*}

test prediction-1.1 {} -body {
    prediction 12.0 1.0
} -match within -result {7.08 1e-12}

test pick_code-1.1 {best at a low code} -body {
    pick_code {5.0 6.1 7.3 8.2} 5.2
} -result 0

test pick_code-1.2 {best at a high code} -body {
    pick_code {5.0 6.1 7.3 8.2} 8.0
} -result 3

test pick_code-1.3 {best in the middle, from above and below} -body {
    list [pick_code {5.0 6.1 7.3 8.2} 6.3] [pick_code {8.2 7.3 6.1 5.0} 6.3]
} -result {1 2}

test pick_code-1.4 {tie goes to the lower code} -body {
    list [pick_code {5.0 6.5 7.5 9.0} 7.0] [pick_code {5.0 7.5 6.5 9.0} 7.0]
} -result {1 1}

test pick_code-1.5 {near tie beyond the tolerance} -body {
    pick_code {5.0 6.5 7.4999 9.0} 7.0
} -result 2

test pick_code-1.6 {empty list} -body {
    pick_code {} 7.0
} -returnCodes error -match glob -result {*no predictions}

# POWER, LINEARITY AND NOISE

test available_power_dbm-1.1 {one milliwatt and -20 dBm into 100 Ohm} -body {
    list [available_power_dbm [expr {sqrt(0.8)}] 100] \
        [available_power_dbm [expr {sqrt(0.8) / 10.0}] 100]
} -match within -result {{0.0 -20.0} 1e-9}

test available_power_dbm-1.2 {zero EMF} -body {
    available_power_dbm 0 100
} -returnCodes error -match glob -result {*positive*}

test available_power_dbm-1.3 {zero resistance} -body {
    available_power_dbm 0.1 0
} -returnCodes error -match glob -result {*positive*}

test emf_peak-1.1 {the inverse of the available power, and -30 dBm from 100 Ohm} -body {
    list [available_power_dbm [emf_peak -7.3 100] 100] [emf_peak -30 100]
} -match within -result {{-7.3 0.028284271} 1e-9}

test emf_peak-1.2 {zero resistance} -body {
    emf_peak -30 0
} -returnCodes error -match glob -result {*positive*}

test compression_levels-1.1 {small-signal level first, then 2 dB steps} -body {
    set levels [compression_levels]
    list [lindex $levels 0] [lindex $levels 1] [lindex $levels end] [llength $levels]
} -result {-30 -24 10 19}

test compression_point-1.1 {crossing between the last two levels} -body {
    compression_point {-30 -20 -10 -8} {7.0 6.9 6.4 5.6} 1.0
} -match within -result {{-9.0} 1e-9}

test compression_point-1.2 {a level exactly 1 dB down} -body {
    compression_point {-30 -20 -10} {7.0 6.5 6.0} 1.0
} -match within -result {{-10.0} 1e-9}

test compression_point-1.3 {the gain never falls far enough} -body {
    compression_point {-30 -20 -10} {7.0 6.8 6.5} 1.0
} -returnCodes error -match glob -result {*never falls 1.0 dB, 0.500 dB at -10.0 dBm}

test compression_point-1.4 {levels that do not rise} -body {
    compression_point {-30 -20 -25} {7.0 6.8 5.5} 1.0
} -returnCodes error -match glob -result {*do not rise*}

test compression_point-1.5 {one level only} -body {
    compression_point {-30} {7.0} 1.0
} -returnCodes error -match glob -result {*1 levels and 1 gains}

test iip3-1.1 {low side worse} -body {
    iip3 -30.0 0.2 0.1 0.002 0.0001
} -match within -result {{low_dbm -10.0 high_dbm 0.0 iip3_dbm -10.0} 1e-9}

test iip3-1.2 {high side worse} -body {
    iip3 -30.0 0.1 0.2 0.0001 0.002
} -match within -result {{low_dbm 0.0 high_dbm -10.0 iip3_dbm -10.0} 1e-9}

test iip3-1.3 {zero product} -body {
    iip3 -30.0 0.1 0.1 0.0 0.001
} -returnCodes error -match glob -result {*im3_low must be positive*}

test im3_slope-1.1 {third-order product, eight times for twice the amplitude} -body {
    set level [expr {20.0 * log10(2.0)}]
    list [im3_slope -20.0 8e-4 [expr {-20.0 - $level}] 1e-4] \
        [im3_slope [expr {-20.0 - $level}] 1e-4 -20.0 8e-4]
} -match within -result {{3.0 3.0} 1e-9}

test im3_slope-1.2 {compressed product, unequal slopes told apart} -body {
    list [im3_slope -20.0 4e-4 -26.0 1e-4] [im3_slope -20.0 1e-4 -26.0 4e-4]
} -match within -result {{2.00687 -2.00687} 1e-5}

test im3_slope-1.3 {one level twice} -body {
    im3_slope -20.0 8e-4 -20.0 1e-4
} -returnCodes error -match glob -result {*both levels are -20.0 dBm}

test im3_slope-1.4 {no product} -body {
    im3_slope -20.0 0.0 -26.0 1e-4
} -returnCodes error -match glob -result {*im3_a must be positive*}

test im3_slope-1.5 {garbled level} -body {
    im3_slope -20dBm 8e-4 -26.0 1e-4
} -returnCodes error -match glob -result {*level_a*}

test nf_dsb-1.1 {noise factor 2 at 27 C} -body {
    set k 1.380649e-23
    nf_dsb [expr {sqrt(4 * $k * 300.15 * 100 + 4 * $k * 290 * 100)}] 27 100
} -match within -result {3.9223975406 1e-8}

test nf_dsb-1.2 {noise factor 10 at 85 C} -body {
    set k 1.380649e-23
    nf_dsb [expr {sqrt(4 * $k * 358.15 * 100 + 9 * 4 * $k * 290 * 100)}] 85 100
} -match within -result {10.9120975840 1e-8}

test nf_dsb-1.3 {noiseless circuit} -body {
    set k 1.380649e-23
    nf_dsb [expr {sqrt(4 * $k * 233.15 * 100)}] -40 100
} -match within -result {0.9120975840 1e-8}

test nf_dsb-1.4 {rounding below the source noise is accepted} -body {
    set k 1.380649e-23
    nf_dsb [expr {sqrt(0.9999 * 4 * $k * 300.15 * 100)}] 27 100
} -match within -result {0.9120975840 1e-8}

test nf_dsb-1.5 {noiseless source resistor} -body {
    set k 1.380649e-23
    nf_dsb [expr {sqrt(0.5 * 4 * $k * 300.15 * 100)}] 27 100
} -returnCodes error -match glob -result {*below the source*}

test nf_dsb-1.6 {zero noise} -body {
    nf_dsb 0 27 100
} -returnCodes error -match glob -result {*inoise must be positive*}

# DIFFERENCE

test difference-1.1 {first minus second} -body {
    difference {5.0 3.0 1.0} {1.0 1.0 4.0}
} -match within -result {{4.0 2.0 -3.0} 1e-12}

test difference-1.2 {order of the vectors} -body {
    difference {1.0 1.0 4.0} {5.0 3.0 1.0}
} -match within -result {{-4.0 -2.0 3.0} 1e-12}

test difference-1.3 {unequal lengths} -body {
    difference {1.0 2.0 3.0} {1.0 2.0}
} -returnCodes error -match glob -result {*3 and 2 points}

test difference-1.4 {empty vectors} -body {
    difference {} {}
} -returnCodes error -match glob -result {*0 and 0 points}

test difference-1.5 {not a number in the first vector} -body {
    difference {1.0 x 3.0} {1.0 2.0 3.0}
} -returnCodes error -match glob -result {*first vector element 1 is not a finite number*}

test difference-1.6 {not a number in the second vector} -body {
    difference {1.0 2.0 3.0} {1.0 2.0 nan}
} -returnCodes error -match glob -result {*second vector element 2 is not a finite number*}

# CONVERSION_GAIN

set frf 900.0e6
set cgWindow {22.2222222e-9 44.4444444e-9}

# Differential pairs {frequency amplitude phase} about a common-mode level,
# on a 10 ps grid from 20 ns to 44.5 ns
proc mixerTable {rfTones ifTones {ifCommon {}}} {
    set times {}
    for {set i 0} {$i <= 2450} {incr i} {
        lappend times [expr {20.0e-9 + $i * 10.0e-12}]
    }
    set table [dict create time $times]
    foreach {plus minus level tones common} [list \
            v(rfp) v(rfn) 0.9 $rfTones {} v(ifp) v(ifn) 1.2 $ifTones $ifCommon] {
        set half [lmap tone $tones {lset tone 1 [expr {0.5 * [lindex $tone 1]}]}]
        set inverted [lmap tone $half {lset tone 1 [expr {-[lindex $tone 1]}]}]
        dict set table $plus [cosines $times $level [concat $half $common]]
        dict set table $minus [cosines $times $level [concat $inverted $common]]
    }
    return $table
}

test conversion_gain-1.1 {IF amplitude over RF amplitude} -body {
    conversion_gain [mixerTable [list [list $frf 0.04 0.3]] \
        [list [list $fif 0.1 -1.2]]] {*}$cgWindow
} -match within -result {7.9588001734 1e-4}

test conversion_gain-1.2 {loss, with RF feedthrough at the IF pins} -body {
    conversion_gain [mixerTable [list [list $frf 0.2 0.0]] \
        [list [list $fif 0.05 0.0] [list $frf 0.03 0.5]]] {*}$cgWindow
} -match within -result {-12.0411998266 1e-4}

test conversion_gain-1.3 {IF common mode rejected} -body {
    conversion_gain [mixerTable [list [list $frf 0.04 0.3]] \
        [list [list $fif 0.1 -1.2]] [list [list $fif 0.3 0.0]]] {*}$cgWindow
} -match within -result {7.9588001734 1e-4}

test conversion_gain-1.4 {RF and IF pairs swapped} -body {
    set table [mixerTable [list [list $frf 0.04 0.3]] [list [list $fif 0.1 -1.2]]]
    set rf [dict get $table v(rfp)]
    dict set table v(rfp) [dict get $table v(ifp)]
    dict set table v(ifp) $rf
    set rf [dict get $table v(rfn)]
    dict set table v(rfn) [dict get $table v(ifn)]
    dict set table v(ifn) $rf
    conversion_gain $table {*}$cgWindow
} -returnCodes error -match glob -result {*RF amplitude*}

test conversion_gain-1.5 {missing vector} -body {
    conversion_gain [dict remove [mixerTable [list [list $frf 0.04 0.3]] \
        [list [list $fif 0.1 -1.2]]] v(rfn)] {*}$cgWindow
} -returnCodes error -match glob -result {*no vector v(rfn)*}

test conversion_gain-1.6 {no RF} -body {
    conversion_gain [mixerTable {} [list [list $fif 0.1 -1.2]]] {*}$cgWindow
} -returnCodes error -match glob -result {*RF amplitude must be positive*}

test conversion_gain-1.7 {window not whole IF periods} -body {
    conversion_gain [mixerTable [list [list $frf 0.04 0.3]] \
        [list [list $fif 0.1 -1.2]]] 22.2222222e-9 33.3333333e-9
} -returnCodes error -match glob -result {*not a whole number}

# SLOPE

test slope-1.1 {positive slope} -body {
    slope {-30.0 -25.0 -20.0 -15.0} {-78.0 -63.0 -48.0 -33.0}
} -match within -result {3.0 1e-12}

test slope-1.2 {negative slope} -body {
    slope {0.0 1.0 2.0 3.0} {1.0 -1.0 -3.0 -5.0}
} -match within -result {-2.0 1e-12}

test slope-1.3 {least squares through scatter} -body {
    slope {0.0 1.0 2.0 3.0} {1.0 3.0 2.0 5.0}
} -match within -result {1.1 1e-12}

test slope-1.4 {points in reverse order} -body {
    slope {3.0 2.0 1.0 0.0} {5.0 2.0 3.0 1.0}
} -match within -result {1.1 1e-12}

test slope-1.5 {x and y exchanged} -body {
    slope {-78.0 -63.0 -48.0 -33.0} {-30.0 -25.0 -20.0 -15.0}
} -match within -result {0.3333333333 1e-9}

test slope-1.6 {unequal lengths} -body {
    slope {0.0 1.0 2.0} {1.0 3.0}
} -returnCodes error -match glob -result {*got 3 and 2 values}

test slope-1.7 {one point} -body {
    slope {1.0} {2.0}
} -returnCodes error -match glob -result {*two or more pairs*}

test slope-1.8 {every x the same} -body {
    slope {2.0 2.0 2.0} {1.0 3.0 5.0}
} -returnCodes error -match glob -result {*every x is the same}

test slope-1.9 {not a number} -body {
    slope {0.0 1.0 2.0} {1.0 abc 5.0}
} -returnCodes error -match glob -result {*ys element 1 is not a finite number*}

# PEAK AFTER A TIME

test peak_after-1.1 {peak after the start, earlier larger value ignored} -body {
    peak_after {0.0 1.0 2.0 3.0 4.0} {9.0 1.0 3.0 2.0 1.5} 1.0
} -result 3.0

test peak_after-1.2 {peak late in the record} -body {
    peak_after {0.0 1.0 2.0 3.0 4.0} {9.0 1.0 2.0 3.0 4.5} 1.0
} -result 4.5

test peak_after-1.3 {negative values} -body {
    peak_after {0.0 1.0 2.0} {-3.0 -1.0 -2.0} 0.0
} -result -1.0

test peak_after-1.4 {start past the record} -body {
    peak_after {0.0 1.0 2.0} {1.0 2.0 3.0} 5.0
} -returnCodes error -match glob -result {*no point at or after 5.0}

test peak_after-1.5 {unequal lengths} -body {
    peak_after {0.0 1.0 2.0} {1.0 2.0} 0.0
} -returnCodes error -match glob -result {*3 times and 2 values}

test peak_after-1.6 {garbled value} -body {
    peak_after {0.0 1.0 2.0} {1.0 x 2.0} 0.0
} -returnCodes error -match glob -result {*not a finite number*}

# SETTLING

# A 1 MHz tone whose amplitude settles from 1.1 to 1.0 with a 2 us time
# constant after an edge at 1 us, sampled every 10 ns
proc settlingTone {tau {scale 1.0}} {
    set times {}
    set values {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 10e-9}]
        set envelope [expr {$t < 1e-6 ? 1.1 : 1.0 + 0.1 * exp(-($t - 1e-6) / $tau)}]
        lappend times $t
        lappend values [expr {$scale * $envelope * sin(2 * acos(-1) * 1e6 * $t)}]
    }
    return [list $times $values]
}

test period-amplitudes-1.1 {one-period amplitude of a steady tone, factor 2 told apart} -body {
    lassign [settlingTone 1e-12 2.0] times values
    set windows [period_amplitudes $times $values 1e6 2e-6 5e-6 1e-6]
    list [llength $windows] [expr {abs([lindex $windows 0 1] - 2.0) < 1e-3}] \
        [expr {abs([lindex $windows 0 0] - 2e-6) < 1e-15}]
} -result {3 1 1}

test period-amplitudes-1.2 {a window shorter than one period fails} -body {
    lassign [settlingTone 1e-12] times values
    period_amplitudes $times $values 1e6 2e-6 2.5e-6 1e-7
} -returnCodes error -match glob -result {*shorter than one period*}

test period-amplitudes-1.3 {unequal times and values fail} -body {
    period_amplitudes {0 1e-6 2e-6} {0 1} 1e6 0 2e-6 1e-7
} -returnCodes error -match glob -result {*3 times but 2 values*}

test settling-1.1 {a 2 us exponential settles to 0.1 dB where its one-period mean does} -body {
    lassign [settlingTone 2e-6] times values
    set windows [period_amplitudes $times $values 1e6 1e-6 19e-6 0.1e-6]
    set result [settling $windows 1e-6 0.1]
    # mean of 1 + 0.1 exp(-t/tau) over [t, t + T] within 0.1 dB of 1
    set tau 2e-6
    set period 1e-6
    set expected [expr {$tau * log(0.1 * $tau * (1 - exp(-$period / $tau)) / ($period * (10 ** (0.1 / 20) - 1)))}]
    list [expr {abs([dict get $result settle] - $expected) < 0.1e-6}] [expr {abs([dict get $result final] - 1.0) < 1e-3}]
} -result {1 1}

test settling-1.2 {a tighter band takes longer} -body {
    lassign [settlingTone 2e-6] times values
    set windows [period_amplitudes $times $values 1e6 1e-6 19e-6 0.1e-6]
    expr {[dict get [settling $windows 1e-6 0.01] settle] > [dict get [settling $windows 1e-6 0.1] settle] + 3e-6}
} -result 1

test settling-1.3 {windows out of order fail} -body {
    settling {{2e-6 1.0} {1e-6 1.0} {3e-6 1.0}} 0 0.1
} -returnCodes error -match glob -result {*do not increase*}

test settling-1.4 {a window before the edge fails} -body {
    settling {{0.5e-6 1.0} {1.5e-6 1.0}} 1e-6 0.1
} -returnCodes error -match glob -result {*before the edge*}

test settling-1.5 {a single window fails} -body {
    settling {{1e-6 1.0}} 0 0.1
} -returnCodes error -match glob -result {*two or more windows*}

test settling-1.6 {a garbled amplitude fails} -body {
    settling {{1e-6 1.0} {2e-6 nan}} 0 0.1
} -returnCodes error -match glob -result {*not a finite number*}

file delete -force $scratch

# TIME AVERAGE

test average_after-1.1 {ramp averaged over its second half} -body {
    format %.6f [sukhet::measure::average_after {0 1 2 3 4} {0 1 2 3 4} 2]
} -result 3.000000

test average_after-1.2 {uneven steps weigh by time} -body {
    format %.6f [sukhet::measure::average_after {0 1 3} {5 1 1} 1]
} -result 1.000000

test average_after-1.3 {a square wave of unequal halves} -body {
    format %.6f [sukhet::measure::average_after {0 1 1 4} {2 2 -1 -1} 0]
} -result -0.250000

test average_after-1.4 {one point after the start} -body {
    sukhet::measure::average_after {0 1 2} {1 2 3} 2
} -returnCodes error -match glob -result {*fewer than two points*}

test average_after-1.5 {garbled value} -body {
    sukhet::measure::average_after {0 1 2} {1 x 3} 0
} -returnCodes error -match glob -result {*average_after*}

test average_after-1.6 {time running backwards} -body {
    sukhet::measure::average_after {0 2 1} {1 1 1} 0
} -returnCodes error -match glob -result {*time falls*}

# QUADRATURE

test image_ratio-1.1 {balanced pair rejects the image whole} -body {
    image_ratio 1.0 0.0
} -result 0.0

test image_ratio-1.2 {0.1 dB and 0.9 degree give 40.2 dB} -body {
    expr {-10.0 * log10([image_ratio [expr {10 ** (0.1 / 20.0)}] 0.9])}
} -match within -result {40.2308 1e-4}

test image_ratio-1.3 {0.1 dB and 1 degree give 39.6 dB} -body {
    expr {-10.0 * log10([image_ratio [expr {10 ** (0.1 / 20.0)}] 1.0])}
} -match within -result {39.6140 1e-4}

test image_ratio-1.4 {a factor of two in amplitude alone} -body {
    image_ratio 2.0 0.0
} -match within -result {0.111111 1e-6}

test image_ratio-1.5 {phase error sign does not matter} -body {
    expr {[image_ratio 1.0 3.0] - [image_ratio 1.0 -3.0]}
} -result 0.0

test image_ratio-1.6 {gain ratio not positive} -body {
    image_ratio 0 1.0
} -returnCodes error -match glob -result {image_ratio: gain ratio must be positive*}

test iq_balance-1.1 {Q leading by 90 degrees and 0.1 dB low, the wanted sideband} -body {
    set q [list 0.0 [expr {10 ** (-0.1 / 20.0)}]]
    set result [iq_balance {1.0 0.0} $q]
    lmap key {gain_imbalance_db phase_difference_deg phase_error_deg image_rejection_db} {
        dict get $result $key
    }
} -match within -result {{0.1 -90.0 0.0 44.7970} 1e-4}

test iq_balance-1.2 {Q lagging by 90 degrees, the image sideband} -body {
    set q [list 0.0 [expr {-(10 ** (-0.1 / 20.0))}]]
    set result [iq_balance {1.0 0.0} $q]
    lmap key {gain_imbalance_db phase_difference_deg phase_error_deg image_rejection_db} {
        dict get $result $key
    }
} -match within -result {{0.1 90.0 180.0 -44.7970} 1e-4}

test iq_balance-1.3 {91 degrees apart, across the branch cut} -body {
    set angle [expr {179.5 * acos(-1.0) / 180.0}]
    set i [list [expr {cos($angle)}] [expr {sin($angle)}]]
    set angle [expr {(179.5 + 91.0) * acos(-1.0) / 180.0}]
    set q [list [expr {cos($angle)}] [expr {sin($angle)}]]
    set result [iq_balance $i $q]
    lmap key {phase_difference_deg phase_error_deg image_ratio} {dict get $result $key}
} -match within -result [list [list -91.0 -1.0 [image_ratio 1.0 1.0]] 1e-9]

test iq_balance-1.4 {Q leading by 89 degrees reads a positive departure} -body {
    set angle [expr {89.0 * acos(-1.0) / 180.0}]
    dict get [iq_balance {1.0 0.0} [list [expr {cos($angle)}] [expr {sin($angle)}]]] phase_error_deg
} -match within -result {1.0 1e-9}

test iq_balance-1.4b {the same pair in the other order is the image sideband} -body {
    set angle [expr {89.0 * acos(-1.0) / 180.0}]
    set result [iq_balance [list [expr {cos($angle)}] [expr {sin($angle)}]] {1.0 0.0}]
    list [dict get $result phase_error_deg] [expr {[dict get $result image_rejection_db] < -30.0}]
} -match within -result {{179.0 1} 1e-9}

# Share of one period of sin(x) + k cos(2x) above zero, by sampling
proc sampled_duty {k} {
    set count 200000
    set above 0
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {2.0 * acos(-1.0) * ($index + 0.5) / $count}]
        if {sin($x) + $k * cos(2.0 * $x) > 0.0} {
            incr above
        }
    }
    return [expr {double($above) / $count}]
}

test harmonic_for_duty-1.1 {a plain sine at 50 percent} -body {
    harmonic_for_duty 0.5
} -match within -result {0.0 1e-12}

test harmonic_for_duty-1.2 {54 percent, by sampling the waveform} -body {
    sampled_duty [harmonic_for_duty 0.54]
} -match within -result {0.54 1e-4}

test harmonic_for_duty-1.3 {46 percent, by sampling the waveform} -body {
    sampled_duty [harmonic_for_duty 0.46]
} -match within -result {0.46 1e-4}

test harmonic_for_duty-1.4 {the two sides of 50 percent in both orders} -body {
    list [harmonic_for_duty 0.48] [harmonic_for_duty 0.52]
} -match within -result {{-0.0633 0.0633} 1e-4}

test harmonic_for_duty-1.5 {a duty past the range} -body {
    harmonic_for_duty 0.8
} -returnCodes error -match glob -result {harmonic_for_duty: duty must lie between*}

test harmonic_for_duty-1.6 {a garbled duty} -body {
    harmonic_for_duty 0.5x
} -returnCodes error -match glob -result {harmonic_for_duty: duty is not a finite number*}

test duty_cycle-1.1 {a plain sine spends half of each cycle above zero} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 4000} {incr index} {
        set t [expr {$index * 1e-12}]
        lappend times $t
        lappend values [expr {sin(2.0 * acos(-1.0) * 1e9 * $t)}]
    }
    duty_cycle $times $values 0.1e-9 3.9e-9
} -match within -result {0.5 1e-6}

test duty_cycle-1.2 {54 and 46 percent from the second harmonic, coarse samples} -body {
    lmap duty {0.54 0.46} {
        set k [harmonic_for_duty $duty]
        set times {}
        set values {}
        for {set index 0} {$index <= 400} {incr index} {
            set t [expr {$index * 20e-12}]
            set x [expr {2.0 * acos(-1.0) * 1.71e9 * $t}]
            lappend times $t
            lappend values [expr {sin($x) + $k * cos(2.0 * $x)}]
        }
        duty_cycle $times $values 0.2e-9 7.8e-9
    }
} -match within -result {{0.54 0.46} 2e-3}

test duty_cycle-1.3 {a signal that never crosses} -body {
    duty_cycle {0 1 2 3} {1 1 1 1} 0 3
} -returnCodes error -match glob -result {duty_cycle: fewer than two rises*}

test duty_cycle-1.4 {a garbled value} -body {
    duty_cycle {0 1 2 3} {1 -1 x 1} 0 3
} -returnCodes error -match glob -result {*not a finite number*}

test iq_balance-1.5 {a zero tone} -body {
    iq_balance {0.0 0.0} {1.0 0.0}
} -returnCodes error -match glob -result {iq_balance: zero tone*}

test iq_balance-1.6 {a garbled tone} -body {
    iq_balance {1.0 abc} {1.0 0.0}
} -returnCodes error -match glob -result {iq_balance: I tone imaginary part is not a finite number*}

test rising_edges-1.1 {a sine of 855 MHz over ten of its periods} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 10e-12}]
        lappend times $t
        lappend values [expr {sin(2.0 * acos(-1.0) * 855e6 * $t - 0.3)}]
    }
    set edges [rising_edges $times $values 1e-9 [expr {1e-9 + 10.0 / 855e6}]]
    list [llength $edges] [expr {([lindex $edges end] - [lindex $edges 0]) / 9.0 * 855e6}]
} -match within -result {{10 1.0} 1e-4}

test rising_edges-1.2 {falling crossings are not counted} -body {
    rising_edges {0 1 2 3 4 5} {-1 1 -1 1 -1 1} 0 5
} -result {0.5 2.5 4.5}

test rising_edges-1.3 {edges outside the window are left out} -body {
    rising_edges {0 1 2 3 4 5} {-1 1 -1 1 -1 1} 1 4
} -result {2.5}

test rising_edges-1.4 {time running backwards} -body {
    rising_edges {0 2 1 3} {-1 1 -1 1} 0 3
} -returnCodes error -match glob -result {rising_edges: time falls*}

test rising_edges-1.5 {a garbled value} -body {
    rising_edges {0 1 2} {-1 x 1} 0 2
} -returnCodes error -match glob -result {rising_edges: values element 1 is not a finite number*}

test rising_edges-1.6 {window outside the data} -body {
    rising_edges {0 1 2} {-1 1 -1} 0 3
} -returnCodes error -match glob -result {rising_edges: window*outside the data}


cleanupTests
