package require Tcl 8.6

namespace eval ::sukhet::measure {
    namespace export read_table read_values tone magnitude phase db20 db10 \
        testmode_gain span_step prediction pick_code available_power_dbm \
        emf_peak compression_levels compression_point \
        iip3 im3_slope nf_dsb difference conversion_gain slope peak_after \
        polyfit compression_current tanh_width parallel_rc shunt_capacitance \
        period_amplitudes settling image_ratio iq_balance harmonic_for_duty \
        rising_edges duty_cycle

    variable boltzmann 1.380649e-23
    variable switching_loss_db 3.92    ;# 20 log10(pi/2), switching function
    variable tie_db 1.0e-9
}

# INPUT CHECKS

proc ::sukhet::measure::Finite {value} {
    # NaN passes [string is double] but fails in expr
    if {![string is double -strict $value]
            || [catch {expr {double($value)}} number]} {
        return 0
    }
    return [expr {abs($number) < Inf}]
}

proc ::sukhet::measure::Number {caller what value} {
    if {![Finite $value]} {
        error "$caller: $what is not a finite number: \"$value\""
    }
    return [expr {double($value)}]
}

proc ::sukhet::measure::Positive {caller what value} {
    set value [Number $caller $what $value]
    if {$value <= 0.0} {
        error "$caller: $what must be positive, got $value"
    }
    return $value
}

proc ::sukhet::measure::Complex {caller what z} {
    if {[catch {llength $z} count] || $count != 2} {
        error "$caller: $what must be a list {re im}, got \"$z\""
    }
    lassign $z re im
    return [list [Number $caller "$what real part" $re] \
                 [Number $caller "$what imaginary part" $im]]
}

proc ::sukhet::measure::NumberList {caller what values} {
    if {[catch {llength $values}]} {
        error "$caller: $what is not a list"
    }
    set result {}
    set index 0
    foreach value $values {
        lappend result [Number $caller "$what element $index" $value]
        incr index
    }
    return $result
}

proc ::sukhet::measure::ReadFile {caller path} {
    if {![file isfile $path]} {
        error "$caller: no such file: $path"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# FILE READERS

proc ::sukhet::measure::read_table {path} {
    set lines [split [ReadFile read_table $path] \n]

    set names {}
    set lineNumber 0
    foreach line $lines {
        incr lineNumber
        if {[string trim $line] ne ""} {
            set names [regexp -all -inline {\S+} $line]
            break
        }
    }
    if {![llength $names]} {
        error "read_table: $path: no header line"
    }
    if {[llength [lsearch -all -inline -not -regexp $names {^[-+0-9.]}]] == 0} {
        error "read_table: $path: first line holds numbers, not vector names"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "read_table: $path: repeated vector name in header: $names"
    }

    set columns [lrepeat [llength $names] {}]
    set rows 0
    foreach line [lrange $lines $lineNumber end] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "read_table: $path line $lineNumber: [llength $fields]\
                fields, header has [llength $names]"
        }
        set index 0
        foreach field $fields {
            if {![Finite $field]} {
                error "read_table: $path line $lineNumber: field\
                    [expr {$index + 1}] is not a finite number: \"$field\""
            }
            lset columns $index end+1 [expr {double($field)}]
            incr index
        }
        incr rows
    }
    if {!$rows} {
        error "read_table: $path: no data rows"
    }

    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

proc ::sukhet::measure::read_values {path {required {}}} {
    set values [dict create]
    set lineNumber 0
    foreach line [split [ReadFile read_values $path] \n] {
        incr lineNumber
        if {![regexp {^\s*([^\s=]+)\s*=(.*)$} $line -> name text]} {
            continue
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            continue
        }

        # Measure results carry trailing annotations such as
        # "at= 5.7e-09" or "targ= ... trig= ..." after the value.
        set tokens [regexp -all -inline {\S+} $text]
        set rest [join [lrange $tokens 1 end]]
        set annotation {^(\s*[A-Za-z_]+=\s*[-+0-9.eE]+)*\s*$}
        if {![llength $tokens]
                || ![string is double -strict [lindex $tokens 0]]
                || ![regexp $annotation $rest]} {
            error "read_values: $path line $lineNumber: value of $name\
                is not a number: \"[string trim $text]\""
        }
        set value [lindex $tokens 0]
        if {![Finite $value]} {
            error "read_values: $path line $lineNumber: value of $name\
                is not finite: \"$value\""
        }
        dict set values $name [expr {double($value)}]
    }

    foreach name $required {
        if {![dict exists $values $name]} {
            error "read_values: $path: no value for $name"
        }
    }
    return $values
}

# SPECTRAL COMPONENT

proc ::sukhet::measure::tone {times values freq tstart tstop} {
    set times [NumberList tone times $times]
    set values [NumberList tone values $values]
    set freq [Positive tone frequency $freq]
    set tstart [Number tone tstart $tstart]
    set tstop [Number tone tstop $tstop]

    set count [llength $times]
    if {$count != [llength $values]} {
        error "tone: $count times but [llength $values] values"
    }
    if {$count < 2} {
        error "tone: need at least 2 points, got $count"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $times $i] < [lindex $times $i-1]} {
            error "tone: time decreases at point $i"
        }
    }
    if {$tstop <= $tstart} {
        error "tone: empty window \[$tstart, $tstop\]"
    }

    # Allow rounding of the printed end time, the edge value is then held
    set first [lindex $times 0]
    set last [lindex $times end]
    set slack [expr {1.0e-9 * ($tstop - $tstart)}]
    if {$tstart < $first - $slack || $tstop > $last + $slack} {
        error "tone: window \[$tstart, $tstop\] is outside the data\
            \[$first, $last\]"
    }

    set periods [expr {($tstop - $tstart) * $freq}]
    set whole [expr {round($periods)}]
    if {$whole < 1 || abs($periods - $whole) > 1.0e-6 * $periods} {
        error "tone: window holds $periods periods of $freq Hz,\
            not a whole number"
    }

    # Window samples, with both edges interpolated
    set windowTimes [list $tstart]
    set windowValues [list [Interpolate $times $values $tstart]]
    set inside 0
    foreach t $times x $values {
        if {$t >= $tstart && $t <= $tstop} {
            incr inside
        }
        if {$t > $tstart && $t < $tstop} {
            lappend windowTimes $t
            lappend windowValues $x
        }
    }
    lappend windowTimes $tstop
    lappend windowValues [Interpolate $times $values $tstop]
    if {$inside < 8 * $whole} {
        error "tone: $inside points over $whole periods of $freq Hz,\
            need at least 8 per period"
    }

    # Trapezoidal rule on x(t) exp(-j w t)
    set omega [expr {2.0 * acos(-1.0) * $freq}]
    set re 0.0
    set im 0.0
    set previousT {}
    foreach t $windowTimes x $windowValues {
        set yre [expr {$x * cos($omega * $t)}]
        set yim [expr {-$x * sin($omega * $t)}]
        if {$previousT ne ""} {
            set step [expr {0.5 * ($t - $previousT)}]
            set re [expr {$re + $step * ($yre + $previousRe)}]
            set im [expr {$im + $step * ($yim + $previousIm)}]
        }
        set previousT $t
        set previousRe $yre
        set previousIm $yim
    }
    set scale [expr {2.0 / ($tstop - $tstart)}]
    return [list [expr {$re * $scale}] [expr {$im * $scale}]]
}

proc ::sukhet::measure::Interpolate {times values t} {
    # Binary search for the last sample at or before t
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set x0 [lindex $values $low]
    set x1 [lindex $values $high]
    if {$t <= $t0 || $t1 == $t0} {
        return $x0
    }
    if {$t >= $t1} {
        return $x1
    }
    return [expr {$x0 + ($x1 - $x0) * ($t - $t0) / ($t1 - $t0)}]
}

# COMPLEX AND DECIBEL HELPERS

proc ::sukhet::measure::magnitude {z} {
    lassign [Complex magnitude z $z] re im
    return [expr {hypot($re, $im)}]
}

proc ::sukhet::measure::phase {z} {
    lassign [Complex phase z $z] re im
    if {$re == 0.0 && $im == 0.0} {
        error "phase: phase of zero is undefined"
    }
    return [expr {atan2($im, $re)}]
}

proc ::sukhet::measure::db20 {x} {
    set x [Positive db20 argument $x]
    return [expr {20.0 * log10($x)}]
}

proc ::sukhet::measure::db10 {x} {
    set x [Positive db10 argument $x]
    return [expr {10.0 * log10($x)}]
}

# GAIN AND TRIM

proc ::sukhet::measure::testmode_gain {g0 g1} {
    # The two polarities have opposite sign, so their magnitudes are
    # averaged rather than the complex gains.
    set magnitude0 [magnitude [Complex testmode_gain "polarity 0 gain" $g0]]
    set magnitude1 [magnitude [Complex testmode_gain "polarity 1 gain" $g1]]
    if {$magnitude0 == 0.0 || $magnitude1 == 0.0} {
        error "testmode_gain: zero gain ($magnitude0, $magnitude1)"
    }
    return [expr {0.5 * ($magnitude0 + $magnitude1)}]
}

proc ::sukhet::measure::span_step {gains_db} {
    set gains [NumberList span_step gains $gains_db]
    if {[llength $gains] != 8} {
        error "span_step: need 8 gains for codes 0..7, got [llength $gains]"
    }
    set maxStep 0.0
    set minStep Inf
    for {set code 1} {$code < 8} {incr code} {
        set step [expr {[lindex $gains $code] - [lindex $gains $code-1]}]
        set maxStep [expr {max($maxStep, abs($step))}]
        set minStep [expr {min($minStep, $step)}]
    }
    return [dict create \
        span_db [expr {[lindex $gains 7] - [lindex $gains 0]}] \
        max_step_db $maxStep \
        min_step_db $minStep]
}

proc ::sukhet::measure::prediction {testmode_db cfix_db} {
    variable switching_loss_db
    set testmode [Number prediction testmode_db $testmode_db]
    set fixed [Number prediction cfix_db $cfix_db]
    return [expr {$testmode - $switching_loss_db - $fixed}]
}

proc ::sukhet::measure::pick_code {predictions target} {
    variable tie_db
    set values [NumberList pick_code predictions $predictions]
    set target [Number pick_code target $target]
    if {![llength $values]} {
        error "pick_code: no predictions"
    }

    # Replace only on a clear improvement to give ties to the lower code
    set best 0
    set bestDistance Inf
    set code 0
    foreach value $values {
        set distance [expr {abs($value - $target)}]
        if {$distance < $bestDistance - $tie_db} {
            set best $code
            set bestDistance $distance
        }
        incr code
    }
    return $best
}

# POWER, LINEARITY AND NOISE

proc ::sukhet::measure::available_power_dbm {vemf_peak rsource} {
    set vemf [Positive available_power_dbm vemf_peak $vemf_peak]
    set resistance [Positive available_power_dbm rsource $rsource]
    return [expr {10.0 * log10($vemf * $vemf / (8.0 * $resistance) / 1.0e-3)}]
}

# EMF peak that gives LEVEL dBm available from RSOURCE
proc ::sukhet::measure::emf_peak {level_dbm rsource} {
    set level [Number emf_peak level_dbm $level_dbm]
    set resistance [Positive emf_peak rsource $rsource]
    return [expr {sqrt(8.0 * $resistance * 1.0e-3 * pow(10.0, $level / 10.0))}]
}

# Input levels of a compression search, in dBm: the small-signal level, then
# 2 dB steps from -24 dBm to +10 dBm
proc ::sukhet::measure::compression_levels {} {
    set levels {-30}
    for {set level -24} {$level <= 10} {incr level 2} {
        lappend levels $level
    }
    return $levels
}

# Input level at which GAINS (dB, one for each of LEVELS in dBm, rising)
# first fall DROP dB below the first gain, interpolated linearly between
# the two levels around the crossing
proc ::sukhet::measure::compression_point {levels gains drop} {
    set levels [NumberList compression_point levels $levels]
    set gains [NumberList compression_point gains $gains]
    if {[llength $levels] != [llength $gains] || [llength $levels] < 2} {
        error "compression_point: [llength $levels] levels and [llength $gains] gains"
    }
    set target [expr {[lindex $gains 0] - $drop}]
    for {set index 1} {$index < [llength $gains]} {incr index} {
        set below [lindex $gains $index]
        if {$below <= $target} {
            set above [lindex $gains [expr {$index - 1}]]
            set low [lindex $levels [expr {$index - 1}]]
            set high [lindex $levels $index]
            if {$high <= $low} {
                error "compression_point: levels do not rise at $high dBm"
            }
            return [expr {$low + ($high - $low) * ($above - $target) / ($above - $below)}]
        }
    }
    error "compression_point: the gain never falls $drop dB, [format %.3f [expr {[lindex $gains 0] - [lindex $gains end]}]] dB at [lindex $levels end] dBm"
}

proc ::sukhet::measure::iip3 {pin_dbm fund_low fund_high im3_low im3_high} {
    set pin [Number iip3 pin_dbm $pin_dbm]
    set fundLow [Positive iip3 fund_low $fund_low]
    set fundHigh [Positive iip3 fund_high $fund_high]
    set im3Low [Positive iip3 im3_low $im3_low]
    set im3High [Positive iip3 im3_high $im3_high]

    set low [expr {$pin + 10.0 * log10($fundLow / $im3Low)}]
    set high [expr {$pin + 10.0 * log10($fundHigh / $im3High)}]
    return [dict create low_dbm $low high_dbm $high \
        iip3_dbm [expr {min($low, $high)}]]
}

# Rise of an IM3 product in dB per dB of input, from its amplitude at two
# input levels in dBm, in either order
proc ::sukhet::measure::im3_slope {level_a im3_a level_b im3_b} {
    set levelA [Number im3_slope level_a $level_a]
    set levelB [Number im3_slope level_b $level_b]
    set amplitudeA [Positive im3_slope im3_a $im3_a]
    set amplitudeB [Positive im3_slope im3_b $im3_b]
    if {$levelA == $levelB} {
        error "im3_slope: both levels are $levelA dBm"
    }
    return [slope [list $levelA $levelB] [list [db20 $amplitudeA] [db20 $amplitudeB]]]
}

proc ::sukhet::measure::nf_dsb {inoise temp_c rsource} {
    variable boltzmann
    set density [Positive nf_dsb inoise $inoise]
    set celsius [Number nf_dsb temp_c $temp_c]
    set resistance [Positive nf_dsb rsource $rsource]
    set kelvin [expr {$celsius + 273.15}]
    if {$kelvin <= 0.0} {
        error "nf_dsb: temperature $celsius C is below absolute zero"
    }

    # The source resistors are noisy at the circuit temperature but the
    # noise factor is defined at 290 K.
    set sourceNoise [expr {4.0 * $boltzmann * $kelvin * $resistance}]
    set referenceNoise [expr {4.0 * $boltzmann * 290.0 * $resistance}]
    set deviceNoise [expr {$density * $density - $sourceNoise}]
    if {$deviceNoise < -1.0e-3 * $sourceNoise} {
        error "nf_dsb: input noise $density V/rtHz is below the source\
            resistor's own noise (noiseless source or wrong bench)"
    }
    set factor [expr {1.0 + max(0.0, $deviceNoise) / $referenceNoise}]
    return [expr {10.0 * log10($factor * acos(-1.0) ** 2 / 8.0)}]
}

# WAVEFORM TABLES

# Element by element a - b, as for a differential pair of vectors.
proc ::sukhet::measure::difference {a b} {
    set a [NumberList difference "first vector" $a]
    set b [NumberList difference "second vector" $b]
    if {[llength $a] != [llength $b] || ![llength $a]} {
        error "difference: vectors of [llength $a] and [llength $b] points"
    }
    return [lmap x $a y $b {expr {$x - $y}}]
}

# Conversion gain in dB from a transient table holding time, v(ifp), v(ifn),
# v(rfp) and v(rfn): 45 MHz at the IF pins over 900 MHz at the RF pins.
proc ::sukhet::measure::conversion_gain {table tstart tstop} {
    foreach name {time v(ifp) v(ifn) v(rfp) v(rfn)} {
        if {![dict exists $table $name]} {
            error "conversion_gain: no vector $name in the table"
        }
    }
    set time [dict get $table time]
    set if [difference [dict get $table v(ifp)] [dict get $table v(ifn)]]
    set rf [difference [dict get $table v(rfp)] [dict get $table v(rfn)]]
    set output [magnitude [tone $time $if 45e6 $tstart $tstop]]
    set input [Positive conversion_gain "RF amplitude" \
        [magnitude [tone $time $rf 900e6 $tstart $tstop]]]

    # A record without the RF tone still has a small 900 MHz component, so
    # the tone must carry most of the RF pins' peak
    set peak 0.0
    foreach t $time x $rf {
        if {$t >= $tstart && $t <= $tstop} {
            set peak [expr {max($peak, abs($x))}]
        }
    }
    if {$input <= 0.5 * $peak} {
        error "conversion_gain: RF amplitude $input at 900 MHz is not the\
            tone at the RF pins, whose peak is $peak"
    }
    return [db20 [expr {$output / $input}]]
}

# Highest value at or after tstart.
proc ::sukhet::measure::peak_after {times values tstart} {
    set times [NumberList peak_after times $times]
    set values [NumberList peak_after values $values]
    if {[llength $times] != [llength $values]} {
        error "peak_after: [llength $times] times and [llength $values] values"
    }
    set peak {}
    foreach t $times x $values {
        if {$t >= $tstart && ($peak eq "" || $x > $peak)} {
            set peak $x
        }
    }
    if {$peak eq ""} {
        error "peak_after: no point at or after $tstart"
    }
    return $peak
}

# Time average from tstart to the last point, by the trapezoid rule.
proc ::sukhet::measure::average_after {times values tstart} {
    set times [NumberList average_after times $times]
    set values [NumberList average_after values $values]
    if {[llength $times] != [llength $values]} {
        error "average_after: [llength $times] times and [llength $values] values"
    }
    set area 0.0
    set first {}
    set last {}
    foreach t $times x $values {
        if {$t < $tstart} {
            continue
        }
        if {$last ne ""} {
            lassign $last t0 x0
            if {$t < $t0} {
                error "average_after: time falls from $t0 to $t"
            }
            set area [expr {$area + 0.5 * ($x + $x0) * ($t - $t0)}]
        } else {
            set first $t
        }
        set last [list $t $x]
    }
    if {$last eq "" || [lindex $last 0] <= $first} {
        error "average_after: fewer than two points at or after $tstart"
    }
    return [expr {$area / ([lindex $last 0] - $first)}]
}

# Least-squares slope of ys against xs.
proc ::sukhet::measure::slope {xs ys} {
    set xs [NumberList slope xs $xs]
    set ys [NumberList slope ys $ys]
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "slope: needs two or more pairs, got [llength $xs] and [llength $ys] values"
    }
    set xmean [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set ymean [expr {[tcl::mathop::+ {*}$ys] / $count}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $xmean) * ($y - $ymean)}]
        set sxx [expr {$sxx + ($x - $xmean) ** 2}]
    }
    if {$sxx == 0.0} {
        error "slope: every x is the same"
    }
    return [expr {$sxy / $sxx}]
}

# QUADRATURE

# Image-to-wanted power ratio of an I/Q pair whose amplitude ratio is GAIN
# and whose phase difference departs from 90 degrees by ERROR_DEG
proc ::sukhet::measure::image_ratio {gain error_deg} {
    set g [Positive image_ratio "gain ratio" $gain]
    set p [expr {[Number image_ratio "phase error" $error_deg] * acos(-1.0) / 180.0}]
    set wanted [expr {1.0 + 2.0 * $g * cos($p) + $g * $g}]
    set image [expr {1.0 - 2.0 * $g * cos($p) + $g * $g}]
    if {$wanted <= 0.0} {
        error "image_ratio: no wanted sideband at gain $g and phase error $error_deg degrees"
    }
    return [expr {$image / $wanted}]
}

# Balance of the complex IF tones ZI and ZQ of an I/Q pair: the amplitude
# ratio I over Q in dB, the phase of I less the phase of Q, its signed
# departure from the wanted sideband's -90 degrees, and the image rejection
# and image-to-wanted ratio that follow. With RF above the LO and I from
# the master latch, IFQ leads IFI by 90 degrees. A pair on the other
# sideband reads about 180 degrees of error and a rejection below 0 dB.
proc ::sukhet::measure::iq_balance {zi zq} {
    set magnitudeI [magnitude [Complex iq_balance "I tone" $zi]]
    set magnitudeQ [magnitude [Complex iq_balance "Q tone" $zq]]
    if {$magnitudeI == 0.0 || $magnitudeQ == 0.0} {
        error "iq_balance: zero tone (I $magnitudeI, Q $magnitudeQ)"
    }
    set gain [expr {$magnitudeI / $magnitudeQ}]
    set difference [Wrap [expr {([phase $zi] - [phase $zq]) * 180.0 / acos(-1.0)}]]
    set error [Wrap [expr {$difference + 90.0}]]
    set ratio [image_ratio $gain $error]
    return [dict create gain_imbalance_db [db20 $gain] phase_difference_deg $difference \
        phase_error_deg $error image_ratio $ratio \
        image_rejection_db [expr {$ratio > 0.0 ? -10.0 * log10($ratio) : Inf}]]
}

# An angle in degrees brought into (-180, 180]
proc ::sukhet::measure::Wrap {degrees} {
    while {$degrees > 180.0} {
        set degrees [expr {$degrees - 360.0}]
    }
    while {$degrees <= -180.0} {
        set degrees [expr {$degrees + 360.0}]
    }
    return $degrees
}

# The second harmonic, relative to the fundamental, that gives the
# differential sine sin(x) + k cos(2x) a share DUTY of its period above
# zero. The zero crossings sit where sin(x) = -sin(theta) with theta =
# pi (DUTY - 0.5), so k = sin(theta) / cos(2 theta).
proc ::sukhet::measure::harmonic_for_duty {duty} {
    set duty [Number harmonic_for_duty duty $duty]
    if {$duty <= 0.25 || $duty >= 0.75} {
        error "harmonic_for_duty: duty must lie between 0.25 and 0.75, got $duty"
    }
    set theta [expr {acos(-1.0) * ($duty - 0.5)}]
    return [expr {sin($theta) / cos(2.0 * $theta)}]
}

# Times at which VALUES crosses zero going up, from TSTART to TSTOP, each
# interpolated between its two samples
proc ::sukhet::measure::rising_edges {times values tstart tstop} {
    set times [NumberList rising_edges times $times]
    set values [NumberList rising_edges values $values]
    set tstart [Number rising_edges tstart $tstart]
    set tstop [Number rising_edges tstop $tstop]
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "rising_edges: [llength $times] times and [llength $values] values"
    }
    if {$tstop <= $tstart || $tstart < [lindex $times 0] || $tstop > [lindex $times end]} {
        error "rising_edges: window \[$tstart, $tstop\] is empty or outside the data"
    }
    set edges {}
    set previousT {}
    foreach t $times x $values {
        if {$previousT ne "" && $t < $previousT} {
            error "rising_edges: time falls from $previousT to $t"
        }
        if {$previousT ne "" && $previousX < 0.0 && $x >= 0.0} {
            set edge [expr {$previousT + ($t - $previousT) * (-$previousX) / ($x - $previousX)}]
            if {$edge >= $tstart && $edge < $tstop} {
                lappend edges $edge
            }
        }
        set previousT $t
        set previousX $x
    }
    return $edges
}

# SETTLING

# Share of each whole cycle from TSTART to TSTOP that VALUES spends above
# zero, from its interpolated crossings in both directions
proc ::sukhet::measure::duty_cycle {times values tstart tstop} {
    set rises [rising_edges $times $values $tstart $tstop]
    set falls [rising_edges $times [lmap x [NumberList duty_cycle values $values] {expr {-$x}}] \
        $tstart $tstop]
    set high 0.0
    set whole 0.0
    foreach rise [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        set fall {}
        foreach candidate $falls {
            if {$candidate > $rise} {
                set fall $candidate
                break
            }
        }
        if {$fall eq "" || $fall > $next} {
            error "duty_cycle: no fall between the rises at $rise and $next"
        }
        set high [expr {$high + $fall - $rise}]
        set whole [expr {$whole + $next - $rise}]
    }
    if {$whole <= 0.0} {
        error "duty_cycle: fewer than two rises from $tstart to $tstop"
    }
    return [expr {$high / $whole}]
}

# One-period amplitude of FREQ in VALUES, for windows that start every
# STRIDE from TSTART and end at or before TSTOP: a list of {start amplitude}
proc ::sukhet::measure::period_amplitudes {times values freq tstart tstop stride} {
    set period [expr {1.0 / [Positive period_amplitudes frequency $freq]}]
    set stride [Positive period_amplitudes stride $stride]
    set tstart [Number period_amplitudes tstart $tstart]
    set tstop [Number period_amplitudes tstop $tstop]
    set count [llength $times]
    if {$count != [llength $values]} {
        error "period_amplitudes: $count times but [llength $values] values"
    }
    if {$tstop - $tstart < $period * (1.0 - 1e-9)} {
        error "period_amplitudes: \[$tstart, $tstop\] is shorter than one period of $freq Hz"
    }

    # Each window is cut out with one sample either side, so that tone
    # interpolates its edges from the record itself
    set windows {}
    set first 0
    for {set index 0} 1 {incr index} {
        set start [expr {$tstart + $index * $stride}]
        set end [expr {$start + $period}]
        if {$end > $tstop + 1e-9 * $period} {
            break
        }
        while {$first + 1 < $count && [lindex $times $first+1] <= $start} {
            incr first
        }
        set last $first
        while {$last + 1 < $count && [lindex $times $last] < $end} {
            incr last
        }
        set z [tone [lrange $times $first $last] \
            [lrange $values $first $last] $freq $start $end]
        lappend windows [list $start [magnitude $z]]
    }
    return $windows
}

# The last window's amplitude, and the time from EDGE to the start of the
# first window from which every window is within TOLERANCE dB of the last
proc ::sukhet::measure::settling {windows edge tolerance_db} {
    set edge [Number settling edge $edge]
    set tolerance [Positive settling tolerance $tolerance_db]
    if {[llength $windows] < 2} {
        error "settling: need two or more windows, got [llength $windows]"
    }
    set final [Positive settling "final amplitude" [lindex $windows end 1]]
    set settled [lindex $windows end 0]
    set previous ""
    for {set index [expr {[llength $windows] - 1}]} {$index >= 0} {incr index -1} {
        lassign [lindex $windows $index] start amplitude
        set start [Number settling "window $index start" $start]
        if {$previous ne "" && $start >= $previous} {
            error "settling: window starts do not increase at window $index"
        }
        set previous $start
        if {$start < $edge} {
            error "settling: window $index starts before the edge at $edge"
        }
        set amplitude [Number settling "window $index amplitude" $amplitude]
        if {$amplitude <= 0.0 || abs(20.0 * log10($amplitude / $final)) > $tolerance} {
            break
        }
        set settled $start
    }
    return [dict create final $final settle [expr {$settled - $edge}]]
}

# MODEL FITS

# Least-squares polynomial of the given order through the points, as its
# coefficients from the constant term up. Solved by Gaussian elimination with
# partial pivoting on the normal equations, with x scaled to its largest
# magnitude to keep them well conditioned.
proc ::sukhet::measure::polyfit {xs ys order} {
    set xs [NumberList polyfit xs $xs]
    set ys [NumberList polyfit ys $ys]
    if {![string is integer -strict $order] || $order < 0} {
        error "polyfit: order must be a whole number, got \"$order\""
    }
    set count [llength $xs]
    if {$count != [llength $ys] || $count <= $order} {
        error "polyfit: order $order needs more than $order points, got $count x and [llength $ys] y"
    }
    set scale 0.0
    foreach x $xs {
        set scale [expr {max($scale, abs($x))}]
    }
    if {$scale == 0.0} {
        error "polyfit: every x is zero"
    }
    set size [expr {$order + 1}]

    # normal equations
    set rows {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            foreach x $xs {
                set sum [expr {$sum + ($x / $scale) ** ($i + $j)}]
            }
            lappend row $sum
        }
        set sum 0.0
        foreach x $xs y $ys {
            set sum [expr {$sum + $y * ($x / $scale) ** $i}]
        }
        lappend row $sum
        lappend rows $row
    }

    # elimination
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i $column} {$i < $size} {incr i} {
            if {abs([lindex $rows $i $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $rows $pivot $column]) < 1e-300} {
            error "polyfit: the points do not fix a polynomial of order $order"
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [expr {[lindex $rows $i $column] / [lindex $rows $column $column]}]
            for {set j $column} {$j <= $size} {incr j} {
                lset rows $i $j [expr {[lindex $rows $i $j] - $factor * [lindex $rows $column $j]}]
            }
        }
    }
    set coefficients {}
    for {set i 0} {$i < $size} {incr i} {
        lappend coefficients [expr {[lindex $rows $i $size] / [lindex $rows $i $i] / $scale ** $i}]
    }
    return $coefficients
}

# Saturation current of i = isat tanh(gm v / isat) with the same first- and
# third-order terms as a1 v + a3 v^3, whose expansion is gm v - gm^3 v^3 /
# (3 isat^2). An expanding characteristic (a3 of the same sign as a1) has no
# such current.
proc ::sukhet::measure::compression_current {a1 a3} {
    set a1 [Number compression_current a1 $a1]
    set a3 [Number compression_current a3 $a3]
    if {$a1 == 0.0} {
        error "compression_current: a1 is zero"
    }
    if {$a3 == 0.0 || ($a3 > 0) == ($a1 > 0)} {
        error "compression_current: a3 = $a3 does not compress a1 = $a1"
    }
    return [expr {sqrt(abs($a1) ** 3 / (3.0 * abs($a3)))}]
}

# Width w of tanh(x / w) through the points of a switching curve normalised
# to its held value, fitted as atanh(y) = x / w through the origin. Points
# beyond 0.9 are left out, where atanh amplifies every error.
proc ::sukhet::measure::tanh_width {xs ys} {
    set xs [NumberList tanh_width xs $xs]
    set ys [NumberList tanh_width ys $ys]
    if {[llength $xs] != [llength $ys]} {
        error "tanh_width: [llength $xs] x and [llength $ys] y"
    }
    set sxx 0.0
    set sxy 0.0
    set used 0
    foreach x $xs y $ys {
        if {abs($y) < 0.9 && $x != 0.0} {
            set sxx [expr {$sxx + $x * $x}]
            set sxy [expr {$sxy + $x * 0.5 * log((1.0 + $y) / (1.0 - $y))}]
            incr used
        }
    }
    if {$used < 2} {
        error "tanh_width: $used points below 0.9, needs two or more"
    }
    if {$sxy <= 0.0} {
        error "tanh_width: the curve falls where x rises"
    }
    return [expr {$sxx / $sxy}]
}

# Parallel R and C of an impedance {re im} at a frequency in Hz.
proc ::sukhet::measure::parallel_rc {z freq} {
    lassign [Admittance parallel_rc $z $freq] conductance capacitance
    if {$conductance <= 0.0} {
        error "parallel_rc: conductance $conductance is not positive"
    }
    return [list [expr {1.0 / $conductance}] $capacitance]
}

# Conductance and capacitance of an impedance {re im} at a frequency in Hz
proc ::sukhet::measure::Admittance {caller z freq} {
    lassign [Complex $caller impedance $z] re im
    set freq [Positive $caller frequency $freq]
    set size [expr {$re * $re + $im * $im}]
    if {$size == 0.0} {
        error "$caller: zero impedance"
    }
    return [list [expr {$re / $size}] [expr {-$im / $size / (2.0 * acos(-1.0) * $freq)}]]
}

# Capacitance of an impedance {re im} at a frequency in Hz, from its
# susceptance alone. A nearly lossless load can read a conductance of either
# sign within rounding, so only the capacitance is taken.
proc ::sukhet::measure::shunt_capacitance {z freq} {
    set capacitance [lindex [Admittance shunt_capacitance $z $freq] 1]
    if {$capacitance <= 0.0} {
        lassign $z re im
        error "shunt_capacitance: the impedance is not capacitive ($re, $im)"
    }
    return $capacitance
}

package provide sukhet::measure 1.0
