package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
if {[file join [file dirname $here] tcl] ni $auto_path} {
    set auto_path [linsert $auto_path 0 [file join [file dirname $here] tcl]]
}
package require sukhet::measure 1.0
package require sukhet::model 1.0

proc near {expected actual} {
    lassign $expected value tolerance
    return [expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}]
}
customMatch near near

# Points of a tanh transconductor, 2 mA at saturation and 14 mS, with a
# small offset, over the model bench's sweep of the pair gates
proc tanhCurve {isat gm {offset 1e-6}} {
    set xs {}
    set ys {}
    for {set i -10} {$i <= 10} {incr i} {
        set x [expr {$i * 0.01}]
        lappend xs $x
        lappend ys [expr {$isat * tanh($gm * $x / $isat) + $offset}]
    }
    return [list $xs $ys]
}

# POLYNOMIAL FIT

test polyfit-exact {a cubic is returned term by term} -match near -body {
    set xs {-2 -1 0 1 2 3}
    set ys [lmap x $xs {expr {1.5 - 2.0 * $x + 0.25 * $x ** 3}}]
    lassign [sukhet::measure::polyfit $xs $ys 3] a0 a1 a2 a3
    expr {abs($a0 - 1.5) + abs($a1 + 2.0) + abs($a2) + abs($a3 - 0.25)}
} -result {0 1e-9}

test polyfit-order-first {points given in either order give the same fit} -body {
    set xs {0.1 0.3 -0.2 0.5}
    set ys {1.0 2.0 0.5 3.5}
    set forward [sukhet::measure::polyfit $xs $ys 2]
    set backward [sukhet::measure::polyfit [lreverse $xs] [lreverse $ys] 2]
    expr {max(abs([lindex $forward 1] - [lindex $backward 1]), abs([lindex $forward 2] - [lindex $backward 2])) < 1e-9}
} -result 1

test polyfit-too-few {an order as high as the points fails} -body {
    sukhet::measure::polyfit {0 1 2} {1 2 3} 3
} -returnCodes error -match glob -result {polyfit: order 3 needs more than 3 points*}

test polyfit-garbled {a word among the numbers fails} -body {
    sukhet::measure::polyfit {0 1 x} {1 2 3} 1
} -returnCodes error -match glob -result {*not a finite number*}

# COMPRESSION CURRENT

test compression-tanh {a tanh characteristic gives back its saturation current} -match near -body {
    lassign [tanhCurve 2e-3 14e-3] xs ys
    set fit [sukhet::measure::polyfit $xs $ys 7]
    sukhet::measure::compression_current [lindex $fit 1] [lindex $fit 3]
} -result {2e-3 4e-6}

test compression-double {twice the saturation current is told apart} -match near -body {
    lassign [tanhCurve 4e-3 14e-3] xs ys
    set fit [sukhet::measure::polyfit $xs $ys 7]
    sukhet::measure::compression_current [lindex $fit 1] [lindex $fit 3]
} -result {4e-3 1e-5}

test compression-negative-slope {a falling characteristic, as the core's currents read, fits alike} -match near -body {
    lassign [tanhCurve -2e-3 14e-3] xs ys
    set fit [sukhet::measure::polyfit $xs $ys 7]
    sukhet::measure::compression_current [lindex $fit 1] [lindex $fit 3]
} -result {2e-3 4e-6}

test compression-expanding {an expanding characteristic has no saturation current} -body {
    sukhet::measure::compression_current 14e-3 1e-2
} -returnCodes error -match glob -result {*does not compress*}

# SWITCHING WIDTH

test tanh-width-known {the width of a tanh comes back} -match near -body {
    set xs {}
    for {set i -40} {$i <= 40} {incr i} {
        lappend xs [expr {$i * 0.01}]
    }
    sukhet::measure::tanh_width $xs [lmap x $xs {expr {tanh($x / 0.15)}}]
} -result {0.15 1e-9}

test tanh-width-double {twice the width is told apart} -match near -body {
    set xs {}
    for {set i -40} {$i <= 40} {incr i} {
        lappend xs [expr {$i * 0.01}]
    }
    sukhet::measure::tanh_width $xs [lmap x $xs {expr {tanh($x / 0.3)}}]
} -result {0.3 1e-9}

test tanh-width-inverted {a curve that falls where x rises fails} -body {
    set xs {-0.2 -0.1 0.1 0.2}
    sukhet::measure::tanh_width $xs [lmap x $xs {expr {-tanh($x / 0.15)}}]
} -returnCodes error -match glob -result {*falls where x rises*}

test tanh-width-saturated {a curve with no point below 0.9 fails} -body {
    sukhet::measure::tanh_width {-0.4 0.4} {-0.99 0.99}
} -returnCodes error -match glob -result {*0 points below 0.9*}

# PARALLEL RC

test parallel-rc-known {300 Ohm with 1 pF at 45 MHz} -body {
    set w [expr {2 * acos(-1) * 45e6}]
    set denominator [expr {1 + ($w * 300 * 1e-12) ** 2}]
    set z [list [expr {300 / $denominator}] [expr {-$w * 300 * 300 * 1e-12 / $denominator}]]
    lassign [sukhet::measure::parallel_rc $z 45e6] r c
    list [expr {abs($r - 300) < 1e-6}] [expr {abs($c - 1e-12) < 1e-21}]
} -result {1 1}

test parallel-rc-sign {an inductive part gives a negative capacitance, not a positive one} -body {
    lassign [sukhet::measure::parallel_rc {300 30} 45e6] r c
    expr {$c < 0}
} -result 1

test parallel-rc-garbled {a missing imaginary part fails} -body {
    sukhet::measure::parallel_rc {300} 45e6
} -returnCodes error -match glob -result {*must be a list*}

test shunt-capacitance-known {130 fF behind a large resistance at 855 MHz} -body {
    set w [expr {2 * acos(-1) * 855e6}]
    set y [list 1e-6 [expr {$w * 130e-15}]]
    set size [expr {[lindex $y 0] ** 2 + [lindex $y 1] ** 2}]
    set z [list [expr {[lindex $y 0] / $size}] [expr {-[lindex $y 1] / $size}]]
    expr {abs([sukhet::measure::shunt_capacitance $z 855e6] - 130e-15) < 1e-20}
} -result 1

test shunt-capacitance-negative-conductance {a slightly negative conductance still gives the capacitance} -body {
    set w [expr {2 * acos(-1) * 855e6}]
    set y [list -1.3e-6 [expr {$w * 130e-15}]]
    set size [expr {[lindex $y 0] ** 2 + [lindex $y 1] ** 2}]
    set z [list [expr {[lindex $y 0] / $size}] [expr {-[lindex $y 1] / $size}]]
    expr {abs([sukhet::measure::shunt_capacitance $z 855e6] - 130e-15) < 1e-20}
} -result 1

test shunt-capacitance-inductive {an inductive load fails} -body {
    sukhet::measure::shunt_capacitance {10 300} 855e6
} -returnCodes error -match glob -result {*not capacitive*}

# MODEL CARD

test card-parameters {every parameter of both settings is on the card, the divider applied to gm} -body {
    set params {}
    foreach setting {gain linearity} {
        foreach code {0 1 2 3 4 5 6 7} {
            dict set params $setting codes $code \
                [dict create gm [expr {1e-3 * ($code + 1)}] isat 2e-3 itail 1e-3 vsw 0.1]
        }
        dict set params $setting load [dict create rl 300 cl 1e-13 af 0.9 ro 90 vsh 0.5]
        dict set params $setting pins [dict create divider 0.5 alo 0.48 rin 4e3 cin 6e-13 clo 1.3e-13]
    }
    set card [sukhet::model::card $params]
    list [llength [regexp -all -inline {\+ [a-z_0-9]+=} $card]] \
        [regexp {\+ gm_g7=4\.000000e-03} $card] [regexp {\+ gm_l0=5\.000000e-04} $card] \
        [string match ".model sukhet_fitted sukhet_va*" $card]
} -result {82 1 1 1}

test card-missing {a setting without its pin runs fails} -body {
    set params {}
    foreach setting {gain linearity} {
        foreach code {0 1 2 3 4 5 6 7} {
            dict set params $setting codes $code [dict create gm 1e-3 isat 2e-3 itail 1e-3 vsw 0.1]
        }
        dict set params $setting load [dict create rl 300 cl 1e-13 af 0.9 ro 90 vsh 0.5]
    }
    sukhet::model::card $params
} -returnCodes error -match glob -result {*pins*}

cleanupTests
