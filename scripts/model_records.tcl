# Long records on the Verilog-A model, from the cards of a model bench run:
#   tclsh scripts/model_records.tcl RUNS TRANSISTORS WORK COMMAND
# RUNS is a signoff run folder holding spec/model/CORNER for each corner,
# TRANSISTORS a whole signoff run whose iip3 bench the model is set beside,
# WORK a scratch folder. Writes doc/model_records.rst and the tables in
# doc/data that the datasheet plots.
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $root tcl]
package require sukhet::trim
package require sukhet::model
source [file join $root scripts pages.tcl]

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh scripts/model_records.tcl RUNS TRANSISTORS WORK COMMAND"
    exit 2
}
lassign $argv runs transistors work command
set runs [file normalize $runs]
set transistors [file normalize $transistors]
set work [file normalize $work]
set corners {tt ss_cold ss_hot ff_cold ff_hot}
set codes {0 1 2 3 4 5 6 7}
set tone_emf 0.0894427        ;# -20 dBm available per tone
set step 20e-12

# CORNER OF A RUN FOLDER
# The model has no temperature or process of its own, so the supply and the
# card are what the corner gives it.
proc run_corner {runs work name} {
    set dir [file join $runs spec model $name]
    set header [sukhet::measure::ReadFile run_corner [file join $dir header.spice]]
    if {![regexp -line {^\.param vdd=(\S+)$} $header -> vdd] || ![regexp -line {^\.temp (\S+)$} $header -> temp]} {
        error "run_corner: no supply or temperature in $dir/header.spice"
    }
    set scratch [sukhet::model::model_folder [file join $work $name]]
    return [dict create name $name dir $scratch vdd $vdd temp $temp \
        card [sukhet::measure::ReadFile run_corner [file join $dir model_card.spice]] \
        log [sukhet::measure::read_values [file join $dir command.log] {code error_db}]]
}

# The model in the fixture with its pins set. ngspice reads .spiceinit from
# the folder that it starts in, which loads the compiled model.
proc model_session {corner title setting code {params {}}} {
    set here [pwd]
    cd [dict get $corner dir]
    set session [sukhet::model::open_model $corner [dict get $corner card] $title $params]
    cd $here
    set vdd [dict get $corner vdd]
    sukhet::bench::set_pins $session $vdd {*}[dict get $sukhet::model::settings $setting pins]
    sukhet::bench::set_code $session $vdd $code
    return $session
}

proc two_tone {corner setting code name settle length} {
    global tone_emf step
    set session [model_session $corner "Sukhet model, two tones" $setting $code \
        [list rf_amp $tone_emf rf2_amp $tone_emf]]
    set stop [expr {$settle + $length}]
    set table [sukhet::bench::transient $session $corner $name $step $stop {v(ifp) v(ifn)}]
    sukhet::spice::close_session $session
    return [list [sukhet::bench::two_tone_iip3 $table $settle $stop $tone_emf] $table]
}

# OVER THE CODES, EVERY CORNER
set records {}
foreach name $corners {
    set corner [run_corner $runs $work $name]
    dict set records $name corner $corner
    foreach setting {gain linearity} {
        foreach code $codes {
            set session [model_session $corner "Sukhet model, conversion gain" $setting $code]
            set gain [sukhet::bench::conversion_db $session $corner conversion]
            sukhet::spice::close_session $session
            lassign [two_tone $corner $setting $code twotone 20e-9 200e-9] iip3
            dict set records $name $setting $code [dict create gain $gain iip3 [dict get $iip3 iip3_dbm]]
        }
    }
}

# INPUT 1 DB COMPRESSION AT TT, CODE 3
# Single tone from -40 dBm up, against the small-signal gain at -40 dBm
set tt [dict get $records tt corner]
set compression {}
foreach setting {gain linearity} {
    set levels {}
    for {set dbm -40} {$dbm <= 10} {incr dbm 2} {
        lappend levels $dbm
    }
    set gains {}
    foreach dbm $levels {
        set emf [expr {sqrt(8.0 * 100.0 * 1e-3 * 10 ** ($dbm / 10.0))}]
        set session [model_session $tt "Sukhet model, compression" $setting 3 [list rf_amp $emf]]
        lappend gains [sukhet::bench::conversion_db $session $tt compression]
        sukhet::spice::close_session $session
    }
    set small [lindex $gains 0]
    set p1db ""
    foreach dbm $levels gain $gains previous_dbm [concat {{}} $levels] previous [concat {{}} $gains] {
        if {$p1db eq "" && $previous ne "" && $gain <= $small - 1.0} {
            set p1db [expr {$previous_dbm + ($dbm - $previous_dbm) * ($small - 1.0 - $previous) / ($gain - $previous)}]
        }
    }
    if {$p1db eq ""} {
        set p1db "not reached by 10 dBm"
    }
    dict set compression $setting [dict create levels $levels gains $gains p1db $p1db]
}

# TWO-TONE SPECTRUM AT TT, LINEARITY SETTING, TRIMMED CODE
# 1 us holds whole periods of every tone and product, so the 1 MHz bins
# need no window.
set trimmed [expr {int([dict get $tt log code])}]
lassign [two_tone $tt linearity $trimmed spectrum 200e-9 1000e-9] spectrum_iip3 table
set time [dict get $table time]
set if [sukhet::measure::difference [dict get $table v(ifp)] [dict get $table v(ifn)]]
set spectrum {}
for {set mhz 1} {$mhz <= 120} {incr mhz} {
    set amplitude [sukhet::measure::magnitude [sukhet::measure::tone $time $if [expr {$mhz * 1e6}] 200e-9 1200e-9]]
    lappend spectrum $mhz [expr {20.0 * log10(max($amplitude, 1e-12))}]
}

# TABLES FOR THE DATASHEET
set lines [list "# Generated by scripts/model_records.tcl ($command). Model conversion gain and IIP3 per code." \
    "corner,setting,code,gain_db,iip3_dbm"]
foreach name $corners {
    foreach setting {gain linearity} {
        foreach code $codes {
            set point [dict get $records $name $setting $code]
            lappend lines [format "%s,%s,%d,%.4f,%.4f" $name $setting $code [dict get $point gain] [dict get $point iip3]]
        }
    }
}
sukhet::pages::write_lines [file join $root doc data model_codes.csv] $lines
set lines [list "# Generated by scripts/model_records.tcl ($command). Model IF spectrum, two tones of -20 dBm, tt, linearity setting, code $trimmed." \
    "frequency_mhz,amplitude_dbv"]
foreach {mhz dbv} $spectrum {
    lappend lines [format "%d,%.3f" $mhz $dbv]
}
sukhet::pages::write_lines [file join $root doc data model_spectrum.csv] $lines

# PAGE
set page {}
lappend page "Model records" "=============" ""
lappend page [sukhet::pages::paragraph "We ran these records on the Verilog-A model with `$command`. That target runs the model bench at every corner, and each corner's parameters are the card that the bench fitted there from its block runs on the extracted core and schematic leaves. Every figure below is the model's own, except the transistors' IIP3, which comes from the iip3 bench of the last `signoff run signoff/sukhet.toml`."] ""
lappend page "Conversion gain and IIP3 over the codes" "---------------------------------------" ""
lappend page [sukhet::pages::paragraph "Conversion gain from 900 MHz to 45 MHz at -30 dBm, and IIP3 from two tones of -20 dBm at 900 and 905 MHz, referred to the available power of one tone."] ""
foreach name $corners {
    set corner [dict get $records $name corner]
    lappend page "$name ([format %.2f [dict get $corner vdd]] V, [dict get $corner temp] C, trimmed code [expr {int([dict get $corner log code])}])" 
    lappend page [string repeat - [string length [lindex $page end]]] ""
    set rows {}
    foreach code $codes {
        set gain [dict get $records $name gain $code]
        set linearity [dict get $records $name linearity $code]
        lappend rows [list $code [format %.2f [dict get $gain gain]] [format %.2f [dict get $gain iip3]] \
            [format %.2f [dict get $linearity gain]] [format %.2f [dict get $linearity iip3]]]
    }
    lappend page [sukhet::pages::rst_table {Code "Gain setting (dB)" "IIP3 (dBm)" "Linearity setting (dB)" "IIP3 (dBm)"} $rows] ""
}
lappend page "Against the transistors" "-----------------------" ""
lappend page [sukhet::pages::paragraph "The model bench's error_db is the model's conversion gain less the transistors' at the trimmed code. The transistors' IIP3 is the iip3 bench's (linearity setting, trimmed code, schematic leaves and extracted core). The model's IIP3 comes from the transconductor's tanh compression alone, because the quad's and the V1 node's own IM3 are not in it, so it reads high."] ""
set rows {}
foreach name $corners {
    set corner [dict get $records $name corner]
    set trimmedCode [expr {int([dict get $corner log code])}]
    set iip3Log [sukhet::measure::read_values [file join $transistors spec iip3 $name command.log] {code iip3_dbm}]
    if {[dict get $iip3Log code] != $trimmedCode} {
        error "model_records: the iip3 bench trimmed $name to code [dict get $iip3Log code], the model bench to $trimmedCode"
    }
    set modelIip3 [dict get $records $name linearity $trimmedCode iip3]
    lappend rows [list $name $trimmedCode [format %+.2f [dict get $corner log error_db]] \
        [format %.2f $modelIip3] [format %.2f [dict get $iip3Log iip3_dbm]] \
        [format %+.2f [expr {$modelIip3 - [dict get $iip3Log iip3_dbm]}]]]
}
lappend page [sukhet::pages::rst_table {Corner Code "error_db (dB)" "Model IIP3 (dBm)" "Transistor IIP3 (dBm)" "Difference (dB)"} $rows] ""

lappend page "Input 1 dB compression" "----------------------" ""
set rows {}
foreach setting {gain linearity} {
    set p1db [dict get $compression $setting p1db]
    lappend rows [list $setting [format %.2f [lindex [dict get $compression $setting gains] 0]] \
        [expr {[string is double -strict $p1db] ? [format %.1f $p1db] : $p1db}]]
}
lappend page [sukhet::pages::paragraph "Single 900 MHz tone at tt and code 3, stepped by 2 dB from -40 dBm of available power."] ""
lappend page [sukhet::pages::rst_table {Setting "Gain at -40 dBm (dB)" "Input P1dB (dBm)"} $rows] ""
lappend page "Two-tone spectrum" "-----------------" ""
lappend page [sukhet::pages::paragraph [format "Two tones of -20 dBm at 900 and 905 MHz, tt, linearity setting, code %d, 1 us after 0.2 us of settling, in 1 MHz bins (doc/data/model_spectrum.csv). The wanted tones lie at 45 and 50 MHz and IM3 at 40 and 55 MHz, IM3 %.1f and %.1f dBc, so IIP3 is %.2f dBm." $trimmed [dict get $spectrum_iip3 im3_low_dbc] [dict get $spectrum_iip3 im3_high_dbc] [dict get $spectrum_iip3 iip3_dbm]]] ""
sukhet::pages::write_lines [file join $root doc model_records.rst] $page
