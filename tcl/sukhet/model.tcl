package require Tcl 8.6
package require sukhet::spice
package require sukhet::measure
package require sukhet::bench

# Block runs that set the parameters of the Verilog-A model, and the model
# itself in the mixer's fixture.

namespace eval ::sukhet::model {
    namespace export settings open_blocks code_params setting_params \
        pin_params card card_text open_model model_folder recorded_corner recorded_session
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    variable settings {
        gain      {suffix g pins {en0 1 en1 1 en2 1 sel 0} units {1 2 2}}
        linearity {suffix l pins {en0 1 en1 0 en2 0 sel 1} units {1 0 0}}
    }
    variable block_sources {
        en0 ven0 en1 ven1 en2 ven2 sel vsel code0 vcode0 code1 vcode1 code2 vcode2
    }

    # Pair gates swept 0.1 V either way, where a seventh-order fit holds the
    # third-order term of a tanh within 0.2 % (tcltest). The quad gates are
    # swept past the LO's reach on them. Each sweep is the 10 us ramp of
    # blocks.spice, slow enough to be static.
    variable rf_span 0.1
    variable lo_span 0.3
    variable lo_offset 0.01
    variable ramp 10e-6
    variable ramp_step 50e-9
    variable design_code 3
}

proc ::sukhet::model::open_blocks {corner} {
    variable root
    set deck [file join [dict get $corner dir] blocks.sp]
    set out [open $deck w]
    puts $out "* Sukhet model bench, block runs"
    puts $out ".include [dict get $corner header]"
    puts $out ".include [dict get $corner netlist]"
    puts $out ".param en0=1 en1=1 en2=1 sel=0 code0=1 code1=1 code2=0 held=1"
    puts $out ".include [file join $root benches model blocks.spice]"
    puts $out ".end"
    close $out
    return [sukhet::spice::open_session $deck]
}

# The block fixture's control pins for a setting and a code
proc ::sukhet::model::SetPoint {session vdd setting code} {
    variable settings
    variable block_sources
    set levels [dict merge [dict get $settings $setting pins] [list \
        code0 [expr {$code & 1}] code1 [expr {($code >> 1) & 1}] code2 [expr {($code >> 2) & 1}]]]
    foreach {pin level} $levels {
        sukhet::spice::command $session \
            "alter [dict get $block_sources $pin] dc = [expr {$level * $vdd}]"
    }
}

# One ramp of blocks.spice, with the gate voltage that it swept at each point
proc ::sukhet::model::Sweep {session corner name span} {
    variable ramp
    variable ramp_step
    set table [sukhet::bench::transient $session $corner $name $ramp_step $ramp {i(viop) i(vion)}]
    dict set table swept [lmap t [dict get $table time] {expr {$span * (2.0 * $t / $ramp - 1.0)}}]
    return $table
}

# Differential core current, the quad's drains less each other
proc ::sukhet::model::CoreCurrent {table} {
    return [sukhet::measure::difference [dict get $table i(viop)] [dict get $table i(vion)]]
}

# Transconductance, compression and tail current of the core at one code,
# with the quad held, and the quad's switching voltage with it switching
proc ::sukhet::model::code_params {session corner setting code} {
    variable rf_span
    variable lo_span
    variable lo_offset
    variable ramp
    SetPoint $session [dict get $corner vdd] $setting $code

    # HELD QUAD, PAIR GATES SWEPT
    sukhet::spice::command $session "alter vheld dc = 1"
    sukhet::spice::command $session "alter vlospan dc = 0"
    sukhet::spice::command $session "alter vrf dc = 0"
    sukhet::spice::command $session "alter vrfspan dc = $rf_span"
    set table [Sweep $session $corner rf_${setting}_$code $rf_span]
    set fit [sukhet::measure::polyfit [dict get $table swept] [CoreCurrent $table] 7]
    set a1 [lindex $fit 1]
    set isat [sukhet::measure::compression_current $a1 [lindex $fit 3]]
    set itail [expr {-[sukhet::measure::Interpolate [dict get $table time] \
        [lmap p [dict get $table i(viop)] n [dict get $table i(vion)] {expr {$p + $n}}] \
        [expr {0.5 * $ramp}]]}]

    # SWITCHING QUAD, QUAD GATES SWEPT
    # The pair gates are offset either way and the two sweeps subtracted,
    # so the quad's own offset drops out.
    sukhet::spice::command $session "alter vheld dc = 0"
    sukhet::spice::command $session "alter vrfspan dc = 0"
    sukhet::spice::command $session "alter vlospan dc = $lo_span"
    set curves {}
    foreach sign {1 -1} {
        sukhet::spice::command $session "alter vrf dc = [expr {$sign * $lo_offset}]"
        set table [Sweep $session $corner lo_${setting}_${code}_$sign $lo_span]
        lappend curves [dict get $table swept] [dict get $table time] [CoreCurrent $table]
    }
    sukhet::spice::command $session "alter vrf dc = 0"
    sukhet::spice::command $session "alter vlospan dc = 0"
    sukhet::spice::command $session "alter vheld dc = 1"

    # The two ramps take their own time points, so the second is read at
    # the first's
    lassign $curves swept times high lowSwept lowTimes low
    set switching [lmap t $times value $high {
        expr {($value - [sukhet::measure::Interpolate $lowTimes $low $t]) / (2.0 * $lo_offset * $a1)}
    }]
    set vsw [sukhet::measure::tanh_width $swept $switching]

    return [dict create gm [expr {abs($a1)}] isat $isat itail $itail vsw $vsw]
}

# Load, follower and their DC levels at the design code, with the quad held
proc ::sukhet::model::setting_params {session corner setting} {
    variable design_code
    SetPoint $session [dict get $corner vdd] $setting $design_code
    sukhet::spice::command $session "alter vheld dc = 1"
    sukhet::spice::command $session "op"
    set outDc [sukhet::spice::value $session "v(outp)"]
    set ifDc [sukhet::spice::value $session "v(ifp)"]

    # LOAD SEEN BY THE CORE
    # The test current into OUTP splits between the load side and the core
    # through its ammeter, so the load alone takes the sum.
    sukhet::spice::command $session "alter izout acmag = 1"
    sukhet::spice::command $session "ac lin 1 45meg 45meg"
    set load [sukhet::measure::parallel_rc \
        [sukhet::spice::complex $session "v(outp) / (1 + i(viop))"] 45e6]
    sukhet::spice::command $session "alter izout acmag = 0"

    # FOLLOWER OUTPUT RESISTANCE
    # The 1 pF of the next stage is reactive, so taking the 1 kOhm from the
    # real part leaves the follower's own conductance.
    sukhet::spice::command $session "alter izif acmag = 1"
    sukhet::spice::command $session "ac lin 1 1meg 1meg"
    lassign [sukhet::spice::complex $session "1 / v(ifp)"] conductance
    set conductance [expr {$conductance - 1e-3}]
    sukhet::spice::command $session "alter izif acmag = 0"
    set ro [expr {1.0 / [sukhet::measure::Positive setting_params "follower conductance" $conductance]}]

    # FOLLOWER GAIN, OPEN CIRCUIT
    sukhet::spice::command $session "alter vrf acmag = 1"
    sukhet::spice::command $session "ac lin 1 1meg 1meg"
    set loaded [sukhet::measure::magnitude \
        [sukhet::spice::complex $session "(v(ifp) - v(ifn)) / (v(outp) - v(outn))"]]
    sukhet::spice::command $session "alter vrf acmag = 0"
    set af [expr {$loaded * (1.0 + $ro / 1e3)}]

    return [dict create rl [lindex $load 0] cl [lindex $load 1] af $af ro $ro \
        vsh [expr {$af * $outDc - $ifDc * (1.0 + $ro / 1e3)}] out_dc $outDc if_dc $ifDc]
}

# Input divider and pin loads, from the whole mixer in its fixture at the
# design code: the RF pins in test mode at 1 MHz, where the trim reads them,
# and at 900 MHz, the LO pins at 855 MHz with the quad switching
proc ::sukhet::model::pin_params {session corner setting} {
    variable settings
    variable design_code
    set vdd [dict get $corner vdd]
    set pins [dict get $settings $setting pins]
    set units [dict get $settings $setting units]
    sukhet::bench::set_pins $session $vdd {*}$pins
    sukhet::bench::set_code $session $vdd $design_code

    # RF DIVIDER, UNIT-WEIGHTED OVER THE ENABLED PAIRS
    sukhet::bench::set_pins $session $vdd test 1 pol 0
    sukhet::spice::command $session "ac lin 1 1meg 1meg"
    set weighted 0.0
    foreach pair {1 2 3} weight $units {
        if {$weight} {
            set ratio [sukhet::measure::magnitude [sukhet::spice::complex $session \
                "(v(xdut.g${pair}p) - v(xdut.g${pair}n)) / (v(rfp) - v(rfn))"]]
            set weighted [expr {$weighted + $weight * $ratio}]
        }
    }
    set divider [expr {$weighted / [tcl::mathop::+ {*}$units]}]
    sukhet::bench::set_pins $session $vdd test 0 pol 0

    # RF PIN LOAD PER SIDE
    sukhet::spice::command $session "ac lin 1 900meg 900meg"
    set rf [sukhet::measure::parallel_rc \
        [sukhet::spice::complex $session "v(rfp) / ((v(rfsp) - v(rfp)) / 50)"] 900e6]

    # LO DIVIDER AND PIN LOAD
    sukhet::spice::command $session "alter vrf1 acmag = 0"
    sukhet::spice::command $session "alter vlop acmag = 1"
    sukhet::spice::command $session "alter vlon acmag = 1"
    sukhet::spice::command $session "alter vlon acphase = 180"
    sukhet::spice::command $session "ac lin 1 855meg 855meg"
    set alo [sukhet::measure::magnitude [sukhet::spice::complex $session \
        "(v(xdut.logp) - v(xdut.logn)) / (v(lop) - v(lon))"]]
    set clo [sukhet::measure::shunt_capacitance \
        [sukhet::spice::complex $session "v(lop) / ((v(losp) - v(lop)) / 50)"] 855e6]
    sukhet::spice::command $session "alter vlop acmag = 0"
    sukhet::spice::command $session "alter vlon acmag = 0"
    sukhet::spice::command $session "alter vrf1 acmag = 1"

    sukhet::bench::set_pins $session $vdd {*}[dict get $settings gain pins]
    return [dict create divider $divider rin [lindex $rf 0] cin [lindex $rf 1] \
        alo $alo clo $clo]
}

# The .model card of the fitted mixer. PARAMS holds, per setting, the dicts
# of code_params by code, of setting_params and of pin_params.
proc ::sukhet::model::card {params} {
    variable settings
    set values {}
    dict for {setting info} $settings {
        set suffix [dict get $info suffix]
        set pins [dict get $params $setting pins]
        set divider [dict get $pins divider]
        foreach code {0 1 2 3 4 5 6 7} {
            set point [dict get $params $setting codes $code]
            lappend values gm_$suffix$code [expr {$divider * [dict get $point gm]}]
            lappend values isat_$suffix$code [dict get $point isat]
            lappend values itail_$suffix$code [dict get $point itail]
            lappend values vsw_$suffix$code [dict get $point vsw]
        }
        set load [dict get $params $setting load]
        foreach name {rl cl af ro vsh} {
            lappend values ${name}_$suffix [dict get $load $name]
        }
        foreach name {alo rin cin clo} {
            lappend values ${name}_$suffix [dict get $pins $name]
        }
    }
    return [card_text $values]
}

# The .model card of a flat list of parameter names and values
proc ::sukhet::model::card_text {values} {
    set lines [list ".model sukhet_fitted sukhet_va"]
    foreach {name value} $values {
        lappend lines [format "+ %s=%.6e" $name $value]
    }
    return [join $lines \n]
}

# The model in the mixer's fixture, in a session of its own, with the
# fixture's PARAMS. It needs no device models, so the kit's header is left
# out.
proc ::sukhet::model::open_model {corner card title {params {}}} {
    variable root
    set cardFile [file join [dict get $corner dir] model_card.spice]
    set out [open $cardFile w]
    puts $out $card
    close $out
    return [sukhet::bench::open_bench $corner $title $params \
        [list $cardFile [file join $root model sukhet_model.spice]]]
}

# A run folder for model sessions outside signoff. ngspice reads .spiceinit
# from the folder that it starts in, and this one loads the compiled model.
proc ::sukhet::model::model_folder {dir} {
    variable root
    set osdi [file join $root build model sukhet.osdi]
    if {![file readable $osdi]} {
        error "model_folder: no compiled model at $osdi (make model)"
    }
    file mkdir $dir
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "osdi $osdi"
    close $channel
    return $dir
}

# CORNER OF A RECORDED RUN
# The corner of the model bench's run folder RUNS/spec/model/NAME, with a
# scratch folder under WORK for the model's sessions. The model has no
# temperature or process of its own, so the supply and the card are what
# the corner gives it.
proc ::sukhet::model::recorded_corner {runs work name} {
    set dir [file join $runs spec model $name]
    set header [sukhet::measure::ReadFile recorded_corner [file join $dir header.spice]]
    if {![regexp -line {^\.param vdd=(\S+)$} $header -> vdd] || ![regexp -line {^\.temp (\S+)$} $header -> temp]} {
        error "recorded_corner: no supply or temperature in $dir/header.spice"
    }
    set scratch [model_folder [file join $work $name]]
    return [dict create name $name dir $scratch vdd $vdd temp $temp \
        card [sukhet::measure::ReadFile recorded_corner [file join $dir model_card.spice]] \
        log [sukhet::measure::read_values [file join $dir command.log] {code error_db}]]
}

# The model in the fixture with its pins set. ngspice reads .spiceinit from
# the folder that it starts in, which loads the compiled model.
proc ::sukhet::model::recorded_session {corner title setting code {params {}}} {
    variable settings
    set here [pwd]
    cd [dict get $corner dir]
    set session [open_model $corner [dict get $corner card] $title $params]
    cd $here
    set vdd [dict get $corner vdd]
    sukhet::bench::set_pins $session $vdd {*}[dict get $settings $setting pins]
    sukhet::bench::set_code $session $vdd $code
    return $session
}

package provide sukhet::model 1.0
