# The production trim on the Verilog-A model over many draws of its
# parameters, with the spread of the cards that the model bench fitted on
# fixed-seed mismatch samples:
#   tclsh scripts/model_trim.tcl SAMPLES WORK DRAWS COMMAND
# SAMPLES is a signoff run folder of the model bench at tt with --samples.
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $root tcl]
package require sukhet::trim
package require sukhet::model
source [file join $root scripts pages.tcl]

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh scripts/model_trim.tcl SAMPLES WORK DRAWS COMMAND"
    exit 2
}
lassign $argv samples work draws command
set samples [file normalize $samples]
set work [file normalize $work]
if {![string is integer -strict $draws] || $draws < 10} {
    puts stderr "model_trim: DRAWS must be a whole number of at least 10"
    exit 2
}
set seed 20261225

# CARDS OF THE SAMPLES
proc read_card {path} {
    set params {}
    foreach line [split [sukhet::measure::ReadFile read_card $path] \n] {
        if {[regexp {^\+ ([a-z_0-9]+)=(\S+)$} $line -> name value]} {
            dict set params $name [sukhet::measure::Number read_card $name $value]
        }
    }
    if {[dict size $params] == 0} {
        error "read_card: no parameters in $path"
    }
    return $params
}
set folders [lsort -dictionary [glob -nocomplain -type d -directory [file join $samples spec model] tt_sample_*]]
set cards {}
set errors {}
set header ""
foreach folder $folders {
    if {![file exists [file join $folder model_card.spice]]} {
        continue
    }
    lappend cards [read_card [file join $folder model_card.spice]]
    lappend errors [dict get [sukhet::measure::read_values [file join $folder command.log] error_db] error_db]
    set header [file join $folder header.spice]
}
set count [llength $cards]
if {$count < 10} {
    puts stderr "model_trim: only $count sample cards under $samples"
    exit 1
}
set names [dict keys [lindex $cards 0]]
foreach card $cards {
    if {[lsort [dict keys $card]] ne [lsort $names]} {
        error "model_trim: the sample cards hold different parameters"
    }
}
if {![regexp -line {^\.param vdd=(\S+)$} [sukhet::measure::ReadFile model_trim $header] -> vdd]} {
    error "model_trim: no supply in $header"
}

# SPREAD
# A draw is the mean plus a normal combination of the samples' deviations,
# which keeps their covariance, so the parameters that share devices move
# together as they did in the samples.
set mean {}
foreach name $names {
    dict set mean $name [expr {[tcl::mathop::+ {*}[lmap card $cards {dict get $card $name}]] / $count}]
}
expr {srand($seed)}
proc normal {} {
    return [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * acos(-1.0) * rand())}]
}
proc draw {} {
    global names mean cards count
    set weights [lmap card $cards {expr {[normal] / sqrt($count - 1.0)}}]
    set params {}
    foreach name $names {
        set value [dict get $mean $name]
        foreach card $cards weight $weights {
            set value [expr {$value + $weight * ([dict get $card $name] - [dict get $mean $name])}]
        }
        dict set params $name $value
    }
    return $params
}

# TRIM OF EACH DRAW
sukhet::model::model_folder $work
set corner [dict create name tt dir $work vdd $vdd temp 27]
cd $work
set results {}
for {set index 0} {$index < $draws} {incr index} {
    set params [expr {$index == 0 ? $mean : [draw]}]
    set session [sukhet::model::open_model $corner [sukhet::model::card_text $params] "Sukhet model, trim draw $index"]
    set trim [sukhet::trim::search $session $vdd]
    set code [dict get $trim code]
    set gain [sukhet::bench::conversion_db $session $corner draw]
    sukhet::spice::close_session $session
    lappend results [dict create code $code gain $gain \
        error [expr {[lindex [dict get $trim prediction_db] $code] - $gain}] \
        untrimmed [lindex [dict get $trim testmode_db] 3]]
}

# STATISTICS
proc stats {values} {
    set n [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / $n}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($n - 1))}] [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}
set drawn [lrange $results 1 end]
set codes {}
foreach result $drawn {
    dict incr codes [dict get $result code]
}
set rows {}
foreach {label key} {"Trimmed gain (dB)" gain "Prediction error (dB)" error "Test-mode gain at code 3 (dB)" untrimmed} {
    lassign [stats [lmap result $drawn {dict get $result $key}]] m s lo hi
    lappend rows [list $label [format %.3f $m] [format %.3f $s] [format %.3f $lo] [format %.3f $hi]]
}
lassign [stats $errors] m s lo hi
lappend rows [list "Model bench error_db of the samples (dB)" [format %.3f $m] [format %.3f $s] [format %.3f $lo] [format %.3f $hi]]
set codeRows {}
foreach code [lsort -integer [dict keys $codes]] {
    lappend codeRows [list $code [dict get $codes $code]]
}
set nominal [lindex $results 0]

set page {}
lappend page "Trim over the model's mismatch spread" "=====================================" ""
lappend page [sukhet::pages::paragraph "We ran the production trim on the Verilog-A model [expr {$draws - 1}] times with `$command`. Its parameters are drawn from the $count cards that the model bench fitted at tt on fixed-seed mismatch samples of the extracted core and schematic leaves. Each draw is the samples' mean plus a normal combination of their deviations (seed $seed), so parameters that share devices move together as they did in the samples. Each draw measures the eight codes in test mode, picks the code whose prediction is nearest 7.0 dB with CFIX at $sukhet::trim::cfix_db dB, and takes the model's conversion gain at that code."] ""
lappend page [sukhet::pages::paragraph [format "The mean card trims to code %d with %.3f dB of conversion gain and a prediction error of %+.3f dB." [dict get $nominal code] [dict get $nominal gain] [dict get $nominal error]]] ""
lappend page [sukhet::pages::rst_table {Figure Mean Sigma Lowest Highest} $rows] ""
lappend page [sukhet::pages::paragraph "The last row is the model bench's own error_db, model less extracted transistors at the trimmed code, on each of the $count samples."] ""
lappend page [sukhet::pages::rst_table {"Trimmed code" Draws} $codeRows] ""
sukhet::pages::write_lines [file join $root doc model_trim.rst] $page
