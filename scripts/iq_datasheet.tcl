# Fills the I/Q pair's generated sections of doc/datasheet.rst and
# doc/trim.rst, and writes doc/data/iq_corners.csv and
# doc/data/iq_mismatch.csv for the datasheet's plot, from a whole sign-off
# run of the pair.
#   tclsh scripts/iq_datasheet.tcl RUN COMMAND
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $root tcl]
package require sukhet::measure
package require sukhet::trim
source [file join $root scripts pages.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/iq_datasheet.tcl RUN COMMAND"
    exit 2
}
lassign $argv run command
set run [file normalize $run]
set corners {tt ss_cold ss_hot ff_cold ff_hot}
set samples 30

proc bench_log {bench corner names {file command.log}} {
    global run
    return [sukhet::measure::read_values [file join $run spec $bench $corner $file] $names]
}

# FIGURES AT EVERY CORNER
set iqNames {code gain_27c_i_db gain_27c_q_db prediction_error_i_db prediction_error_q_db
    gain_i_db gain_q_db image_rejection_db phase_error_deg gain_imbalance_db startup_ns
    lo_headroom_i_v lo_headroom_q_v pair_margin_i_v pair_margin_q_v
    hold_less_peak_i_v hold_less_peak_q_v gate_dc_worst_mv pin_dc_worst_mv}
set iq {}
set divider {}
foreach corner $corners {
    dict set iq $corner [bench_log iq $corner $iqNames]
    dict set divider $corner [bench_log divider $corner {failures lowest_ghz highest_ghz power_mw}]
}
set power [bench_log iq_power tt {power_mw divider_power_mw} run.log]

# Minimum, typical (tt) and maximum of KEYS over the corners, each scaled
proc spread {table keys scale form} {
    global corners
    set numbers {}
    foreach corner $corners {
        foreach key $keys {
            lappend numbers [expr {$scale * [dict get $table $corner $key]}]
        }
    }
    set typical [lmap key $keys {expr {$scale * [dict get $table tt $key]}}]
    return [list [format $form [tcl::mathfunc::min {*}$numbers]] \
        [format $form [tcl::mathfunc::min {*}$typical]] [format $form [tcl::mathfunc::max {*}$numbers]]]
}

# MISMATCH AT TT
set ratios {}
set codes {}
set rejections {}
set phases {}
set imbalances {}
for {set sample 1} {$sample <= $samples} {incr sample} {
    set values [bench_log iq_mismatch tt_sample_$sample \
        {image_ratio image_rejection_db phase_error_deg gain_imbalance_db code}]
    lappend ratios [dict get $values image_ratio]
    lappend rejections [dict get $values image_rejection_db]
    lappend phases [dict get $values phase_error_deg]
    lappend imbalances [dict get $values gain_imbalance_db]
    lappend codes [expr {int([dict get $values code])}]
}
set ratioStatistics [sukhet::pages::statistics $ratios]
set ratio3sigma [expr {[dict get $ratioStatistics mean] + 3.0 * [dict get $ratioStatistics sigma]}]
set phaseSigma [dict get [sukhet::pages::statistics $phases] sigma]
set imbalanceSigma [dict get [sukhet::pages::statistics $imbalances] sigma]

# CHARACTERISTICS
set rows {}
foreach {label keys scale form unit} {
    "Image rejection, gain setting, trimmed code" image_rejection_db 1 %.1f dB
    "I/Q phase error" phase_error_deg 1 %+.4f deg
    "I/Q gain imbalance" gain_imbalance_db 1 %+.4f dB
    "Conversion gain of each path, trimmed at 27 C" {gain_27c_i_db gain_27c_q_db} 1 %.2f dB
    "Prediction error of each path, shared code" {prediction_error_i_db prediction_error_q_db} 1 %+.3f dB
    "Conversion gain of each path at the corner's temperature" {gain_i_db gain_q_db} 1 %.2f dB
    "Divider start-up after the pulse" startup_ns 1 %.2f ns
    "VDD less LO gate peak, gain setting" {lo_headroom_i_v lo_headroom_q_v} 1000 %.0f mV
    "Pair 1 margin at the RF peak, gain setting" {pair_margin_i_v pair_margin_q_v} 1000 %.0f mV
    "Hold level less operating gate peak" {hold_less_peak_i_v hold_less_peak_q_v} 1000 %.0f mV
    "Largest gate DC less VCMLO in the window" gate_dc_worst_mv 1 %.1f mV
    "Largest LO pin DC less VSS in the window" pin_dc_worst_mv 1 %.1f mV
} {
    lappend rows [concat [list $label] [spread $iq $keys $scale $form] [list $unit]]
}
lappend rows [list "Divider frequencies that fail, of 1.5, 1.71 and 2.0 GHz" \
    {*}[spread $divider failures 1 %.0f] -]
lappend rows [list "Divider and drivers supply power, LO2 at 1.71 GHz" - [format %.2f [dict get $divider tt power_mw]] - mW]
lappend rows [list "Pair supply power, linearity setting, code 7" - [format %.2f [dict get $power power_mw]] - mW]
lappend rows [list "Image-to-wanted ratio under mismatch, mean plus 3 sigma" - [format %.2e $ratio3sigma] - -]
lappend rows [list "Image rejection under mismatch, 30 samples" \
    [format %.1f [tcl::mathfunc::min {*}$rejections]] - [format %.1f [tcl::mathfunc::max {*}$rejections]] dB]
lappend rows [list "Phase error under mismatch, sigma" - [format %.3f $phaseSigma] - deg]
lappend rows [list "Gain imbalance under mismatch, sigma" - [format %.3f $imbalanceSigma] - dB]
set table [sukhet::pages::rst_table {Characteristic Minimum Typical Maximum Unit} $rows]
set note [sukhet::pages::paragraph "Generated by scripts/iq_datasheet.tcl from `$command`, both mixers as the whole mixer drawn and extracted (capacitance only) and the divider as a schematic. Minimum and maximum are over the five corners, typical is tt (the smaller of the two paths where a line has two). The mismatch lines are from 30 fixed-seed samples at tt, and the power lines from tt alone."]

# TRIM OF THE PAIR AT EVERY CORNER
set trows {}
foreach corner $corners {
    set values [dict get $iq $corner]
    lappend trows [list $corner [expr {int([dict get $values code])}] \
        [format %.2f [dict get $values gain_27c_i_db]] [format %.2f [dict get $values gain_27c_q_db]] \
        [format %+.3f [dict get $values prediction_error_i_db]] [format %+.3f [dict get $values prediction_error_q_db]] \
        [format %.2f [dict get $values gain_i_db]] [format %.2f [dict get $values gain_q_db]]]
}
set ttable [sukhet::pages::rst_table {Corner Code "I, 27 C (dB)" "Q, 27 C (dB)" "I error (dB)" "Q error (dB)" "I at corner (dB)" "Q at corner (dB)"} $trows]
set tnote [sukhet::pages::paragraph "Generated by scripts/iq_datasheet.tcl from the iq bench's logs in `$command`, both mixers extracted whole, the divider schematic. The error is each path's prediction with CFIX = [format %.2f $sukhet::trim::cfix_db] dB less its conversion gain at the shared code, both at 27 C."]

# TABLES FOR THE PLOT
set lines [list "# Generated by scripts/iq_datasheet.tcl from the iq bench ($command)." \
    "corner,image_rejection_db,phase_error_deg,gain_imbalance_db"]
foreach corner $corners {
    set values [dict get $iq $corner]
    lappend lines [format "%s,%.3f,%.4f,%.4f" $corner [dict get $values image_rejection_db] \
        [dict get $values phase_error_deg] [dict get $values gain_imbalance_db]]
}
sukhet::pages::write_lines [file join $root doc data iq_corners.csv] $lines
set lines [list "# Generated by scripts/iq_datasheet.tcl from the iq_mismatch bench at tt ($command)." \
    "sample,code,image_rejection_db,phase_error_deg,gain_imbalance_db"]
set sample 0
foreach rejection $rejections phase $phases imbalance $imbalances code $codes {
    lappend lines [format "%d,%d,%.3f,%.4f,%.4f" [incr sample] $code $rejection $phase $imbalance]
}
sukhet::pages::write_lines [file join $root doc data iq_mismatch.csv] $lines

# FILL THE PAGES
sukhet::pages::fill_sections iq_datasheet [file join $root doc datasheet.rst] [list iq "$table\n\n$note"]
sukhet::pages::fill_sections iq_datasheet [file join $root doc trim.rst] [list iq-corners "$ttable\n\n$tnote"]
