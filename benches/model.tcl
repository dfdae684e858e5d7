lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require sukhet::trim
package require sukhet::model
namespace import sukhet::bench::*

set corner [corner]
set vdd [dict get $corner vdd]
set codes {0 1 2 3 4 5 6 7}

# BLOCK RUNS
set blocks [sukhet::model::open_blocks $corner]
set params {}
foreach setting {gain linearity} {
    foreach code $codes {
        dict set params $setting codes $code [sukhet::model::code_params $blocks $corner $setting $code]
    }
    dict set params $setting load [sukhet::model::setting_params $blocks $corner $setting]
}
sukhet::spice::close_session $blocks

# TRANSISTORS IN THE FIXTURE
# Trimmed at 27 C as in production, then read at the corner's temperature.
set session [open_bench $corner "Sukhet model bench, the transistors at the trimmed code"]
foreach setting {gain linearity} {
    dict set params $setting pins [sukhet::model::pin_params $session $corner $setting]
}
set_temperature $session 27
set code [dict get [sukhet::trim::search $session $vdd] code]
set_temperature $session [dict get $corner temp]
set transistor_testmode [sukhet::trim::testmode_db $session $vdd]
set_pins $session $vdd test 0 pol 0
set transistor_gain [conversion_db $session $corner transistors]
sukhet::spice::close_session $session

# MODEL AT THE SAME CODE
# The model's own trim reads the parameters of this corner, so away from tt
# it trims at the corner's temperature and not at 27 C.
set model [sukhet::model::open_model $corner [sukhet::model::card $params] \
    "Sukhet model bench, the Verilog-A model in the same fixture"]
set model_code [dict get [sukhet::trim::search $model $vdd] code]
set_code $model $vdd $code
set model_testmode [sukhet::trim::testmode_db $model $vdd]
set_pins $model $vdd test 0 pol 0
set model_gain [conversion_db $model $corner model]

# MODEL OVER THE CODES IN BOTH SETTINGS
set sweep {}
foreach setting {gain linearity} suffix {g l} {
    set_pins $model $vdd {*}[dict get $sukhet::model::settings $setting pins]
    foreach point $codes {
        set_code $model $vdd $point
        lappend sweep model_${suffix}_c${point}_db [conversion_db $model $corner model_${suffix}_$point]
    }
}
sukhet::spice::close_session $model

# FIGURES
puts "code = $code"
puts "model_code = $model_code"
foreach {name value} [list \
        error_db [expr {$model_gain - $transistor_gain}] \
        transistor_gain_db $transistor_gain \
        model_gain_db $model_gain \
        transistor_testmode_db $transistor_testmode \
        model_testmode_db $model_testmode \
        testmode_error_db [expr {$model_testmode - $transistor_testmode}] \
        {*}$sweep] {
    puts [format "%s = %.4f" $name $value]
}

# PARAMETERS, IN THE UNITS OF THE DATASHEET
foreach setting {gain linearity} suffix {g l} {
    set divider [dict get $params $setting pins divider]
    foreach point $codes {
        set fit [dict get $params $setting codes $point]
        puts [format "gm_%s%d_ms = %.4f" $suffix $point [expr {1e3 * $divider * [dict get $fit gm]}]]
        puts [format "isat_%s%d_ma = %.4f" $suffix $point [expr {1e3 * [dict get $fit isat]}]]
        puts [format "itail_%s%d_ma = %.4f" $suffix $point [expr {1e3 * [dict get $fit itail]}]]
        puts [format "vsw_%s%d_mv = %.3f" $suffix $point [expr {1e3 * [dict get $fit vsw]}]]
    }
    set load [dict get $params $setting load]
    set pins [dict get $params $setting pins]
    puts [format "rl_%s_ohm = %.2f" $suffix [dict get $load rl]]
    puts [format "cl_%s_ff = %.2f" $suffix [expr {1e15 * [dict get $load cl]}]]
    puts [format "af_%s = %.4f" $suffix [dict get $load af]]
    puts [format "ro_%s_ohm = %.2f" $suffix [dict get $load ro]]
    puts [format "vsh_%s_mv = %.2f" $suffix [expr {1e3 * [dict get $load vsh]}]]
    puts [format "divider_%s = %.4f" $suffix $divider]
    puts [format "alo_%s = %.4f" $suffix [dict get $pins alo]]
    puts [format "rin_%s_kohm = %.3f" $suffix [expr {1e-3 * [dict get $pins rin]}]]
    puts [format "cin_%s_ff = %.2f" $suffix [expr {1e15 * [dict get $pins cin]}]]
    puts [format "clo_%s_ff = %.2f" $suffix [expr {1e15 * [dict get $pins clo]}]]
}
