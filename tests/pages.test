package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
if {[file join $root tcl] ni $auto_path} {
    set auto_path [linsert $auto_path 0 [file join $root tcl]]
}
package require sukhet::measure 1.0
source [file join $root scripts pages.tcl]
namespace import ::sukhet::pages::*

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
    sukhet-pages-[pid]]
file mkdir $scratch

proc scratchFile {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# signoff names runs from the project's root, so these run from there
proc fromRoot {script} {
    set previous [pwd]
    cd $::root
    try {
        return [uplevel 1 $script]
    } finally {
        cd $previous
    }
}

set runs tests/cases/runs

# READ_TOML

test read_toml-1.1 {tables, arrays of tables and every value kind} -body {
    set entries [read_toml [file join $cases rows_good.toml]]
    list [llength $entries] [lindex $entries 0] [lindex $entries 1] \
        [lindex $entries 3 2] [lindex $entries 5 2]
} -result [list 7 {root {} {kind models kit sky130}} \
    [list table models [list no_liberty "an \"analog\" block\tonly"]] \
    {name cold vdd 1.62 temp -40 params {vddio 3.0 mode fast}} \
    {name span figure codes.span_db min 35e-1 stretch true out_of_reach {{first attempt} {second, with a comma}}}]

test read_toml-1.2 {numbers with a sign and underscores} -body {
    set entries [read_toml [file join $cases rows_good.toml]]
    list [dict get [lindex $entries 5 2] min] [dict get [lindex $entries 6 2] max]
} -result {35e-1 +9}

test read_toml-1.3 {missing file} -body {
    read_toml [file join $cases no_such.toml]
} -returnCodes error -match glob -result {*no such file*}

test read_toml-1.4 {garbled number} -body {
    read_toml [file join $cases rows_garbled.toml]
} -returnCodes error -match glob -result {*line 4: value not read: "6.O"}

test read_toml-1.5 {string without its closing quote} -body {
    read_toml [scratchFile open.toml "name = \"gain\nmin = 6\n"]
} -returnCodes error -match glob -result {*line 1: string without its closing quote}

test read_toml-1.6 {text after the value} -body {
    read_toml [scratchFile after.toml "min = 6 dB\n"]
} -returnCodes error -match glob -result {*line 1: text after the value*}

test read_toml-1.7 {dotted key} -body {
    read_toml [scratchFile dotted.toml "\[models\]\nspice.init = 1\n"]
} -returnCodes error -match glob -result {*line 2: dotted key spice... is not read}

test read_toml-1.8 {key given twice} -body {
    read_toml [scratchFile twice.toml "\[\[spec\]\]\nmin = 1\nmin = 2\n"]
} -returnCodes error -match glob -result {*key min given twice}

test read_toml-1.9 {array left open} -body {
    read_toml [scratchFile array.toml "corners = \[\"tt\", \"ss\"\nmin = 1\n"]
} -returnCodes error -match glob -result {*array item not followed by , or ]}

test read_toml-1.10 {multi-line string} -body {
    read_toml [scratchFile long.toml "about = \"\"\"two\nlines\"\"\"\n"]
} -returnCodes error -match glob -result {*multi-line strings are not read}

test read_toml-1.11 {table header left open} -body {
    read_toml [scratchFile header.toml "\[\[spec\]\nmin = 1\n"]
} -returnCodes error -match glob -result {*line 1: table header without its closing ]]}

# READ_CONFIG

test read_config-1.1 {row names, corners and limits, and corners, of the file and its include} -body {
    set config [fromRoot {read_config tests/cases/rows_include.toml}]
    list [dict get $config rows] \
        [lmap corner [dict get $config corners] {dict get $corner name}] \
        [lindex [dict get $config corners] 1]
} -result {{{name gain corners tt min 6.0 max 8.0} {name span corners {} min 3.5} {name step corners {} max 9.0} {name iip3 corners {} min 0.0}} {tt cold hot} {name cold vdd 1.62 temp -40 params {vddio 3.0 mode fast}}}

test read_config-1.9 {limit that is not a number} -body {
    read_config [scratchFile textlimit.toml "\[\[spec\]\]\nname = \"gain\"\nmin = \"six\"\n"]
} -returnCodes error -match glob -result {*min of row gain in * not a finite number: "six"}

test read_config-1.2 {include that is not there} -body {
    read_config [scratchFile lost.toml "include = \"tests/cases/no_such.toml\"\n"] $root
} -returnCodes error -match glob -result {*includes tests/cases/no_such.toml, which is not there}

test read_config-1.3 {file that includes itself} -body {
    set path [scratchFile self.toml ""]
    scratchFile self.toml "include = \[\"[file tail $path]\"\]\n"
    read_config $path $scratch
} -returnCodes error -match glob -result {*includes itself}

test read_config-1.4 {row without a name} -body {
    read_config [scratchFile noname.toml "\[\[spec\]\]\nfigure = \"conv.gain_db\"\nmin = 1\n"]
} -returnCodes error -match glob -result {*a \[\[spec\]\] entry in * has no name}

test read_config-1.5 {missing file} -body {
    read_config [file join $cases no_such.toml]
} -returnCodes error -match glob -result {*no such file*}

test read_config-1.6 {garbled include} -body {
    read_config [scratchFile garbled.toml "include = \[\"tests/cases/rows_garbled.toml\"\]\n"] $root
} -returnCodes error -match glob -result {*rows_garbled.toml line 4: value not read: "6.O"}

test read_config-1.7 {row given in the file and in its include} -body {
    read_config [scratchFile again.toml \
        "include = \[\"tests/cases/rows_good.toml\"\]\n\[\[spec\]\]\nname = \"span\"\n"] $root
} -returnCodes error -match glob -result {*row span is given twice*}

test read_config-1.8 {corners that are not names} -body {
    list [catch {read_config [scratchFile empty.toml "\[\[spec\]\]\nname = \"gain\"\ncorners = \[\]\n"]} message] $message \
        [catch {read_config [scratchFile space.toml "\[\[spec\]\]\nname = \"gain\"\ncorners = \[\"tt ss\"\]\n"]} message] $message
} -match glob -result {1 {*corners of row gain * not read: ""} 1 {*corners of row gain * not read: "{tt ss}"}}

# STATISTICS AND FARTHEST

test statistics-1.1 {mean and sample sigma} -body {
    set stats [statistics {2 4 4 4 5 5 7 9}]
    list [dict get $stats mean] [dict get $stats sigma]
} -match within -result {{5.0 2.1380899353} 1e-9}

test statistics-1.2 {order does not matter} -body {
    dict get [statistics {9 7 5 5 4 4 4 2}] sigma
} -match within -result {2.1380899353 1e-9}

test statistics-1.3 {one value} -body {
    statistics {7.1}
} -returnCodes error -match glob -result {*two or more values, got 1}

test statistics-1.4 {garbled value} -body {
    statistics {7.1 nan 7.2}
} -returnCodes error -match glob -result {*not a finite number: "nan"}

test statistics-1.5 {no values} -body {
    statistics {}
} -returnCodes error -match glob -result {*two or more values, got 0}

test farthest-1.1 {farthest below and above the reference, in both orders} -body {
    list [farthest {7.1 6.2 7.5} 7.0] [farthest {7.5 6.2 7.1} 7.0] \
        [farthest {6.9 7.9 6.5} 7.0] [farthest {6.5 7.9 6.9} 7.0]
} -result {1 1 1 1}

test farthest-1.2 {equal distances give the first} -body {
    list [farthest {2 4 4} 3] [farthest {6.5 7.5 7.0} 7.0]
} -result {0 0}

test farthest-1.3 {no values} -body {
    farthest {} 7.0
} -returnCodes error -match glob -result {*no values}

test farthest-1.4 {garbled value} -body {
    farthest {1 x 2} 1
} -returnCodes error -match glob -result {*not a finite number: "x"}

test farthest-1.5 {garbled reference} -body {
    farthest {1 2} 7.O
} -returnCodes error -match glob -result {*not a finite number: "7.O"}

# SIGNOFF OUTPUT

test read_output-1.1 {run line, row line and closing line} -body {
    read_output [file join $cases runs good.out]
} -result {runs {{bench conv point tt samples 0 state ran failed 0 fault {} log {}}} rows {gain {verdict met schematic 1 figure {7.1544 dB} limit {at least 6, at most 8} at tt spread {} fault {}}} folder tests/cases/runs/good/spec}

test read_output-1.2 {failed run and its log} -body {
    dict get [read_output [file join $cases runs failed.out]] runs
} -result {{bench conv point tt samples 0 state failed failed 1 fault {ngspice: Error: RHS "v(nosuchnode)" invalid} log tests/cases/runs/failed/spec/conv/tt/run.log}}

test read_output-1.3 {group of samples with a failed run} -body {
    lindex [dict get [read_output [file join $cases runs samples.out]] runs] 1
} -result {bench trim point tt samples 1 state failed failed 1 fault {ngspice: timestep too small} log tests/cases/runs/samples/spec/trim/tt_sample_2/command.log}

test read_output-1.4 {every kind of row line} -body {
    set printed [read_output [file join $cases runs kinds.out]]
    list [llength [dict get $printed runs]] [dict get $printed rows]
} -result {2 {gain {verdict missed schematic 1 figure {7.1544 dB} limit {at least 7.5} at tt spread {} fault {}} offset {verdict met schematic 0 figure {31.2 mV} limit {at most 40} at tt spread {30 values from 2.1 to 31.2} fault {}} delay {verdict measured schematic 1 figure 1.25e-10 limit {no limit} at tt spread {} fault {}} noise {verdict {not measured} schematic 0 figure {} limit {} at {} spread {} fault {noise: no line 'nf_dsb_db = number' was printed}}}}

test read_output-1.5 {missing file} -body {
    read_output [file join $cases runs no_such.out]
} -returnCodes error -match glob -result {*no such file*}

test read_output-1.6 {line that signoff does not print} -body {
    read_output [file join $cases runs garbled_line.out]
} -returnCodes error -match glob -result {*garbled_line.out line 3 not read: "Traceback (most recent call last):"}

test read_output-1.7 {garbled figure} -body {
    read_output [file join $cases runs garbled_figure.out]
} -returnCodes error -match glob -result {*line 2: row gain: not a finite number: "7.l544"}

test read_output-1.8 {garbled limits} -body {
    list [catch {read_output [scratchFile limit.out "conv tt: gain_db=7.1544\nrow gain, met: 7.1544 dB (at least six) at tt\nNot a sign-off. Schematic of sukhet_core; runs in x\n"]} message] $message \
        [catch {read_output [scratchFile limits.out "conv tt: gain_db=7.1544\nrow gain, met: 7.1544 dB (at least 6 and at most 8) at tt\nNot a sign-off. Schematic of sukhet_core; runs in x\n"]} message] $message
} -match glob -result {1 {*line 2: limit of row gain: not a finite number: "six"} 1 {*line 2: limit of row gain not read: "at least 6 and at most 8"}}

test read_output-1.9 {row line without its figure} -body {
    read_output [scratchFile bare.out "conv tt: gain_db=7.1544\nrow gain, met on the schematic: at tt\nNot a sign-off. Schematic of sukhet_core; runs in x\n"]
} -returnCodes error -match glob -result {*line 2: figure of row gain not read: "at tt"}

test read_output-1.10 {unknown verdict} -body {
    read_output [scratchFile passed.out "conv tt: gain_db=7.1544\nrow gain, passed: 7.1544 dB (at least 6) at tt\nNot a sign-off. Schematic of sukhet_core; runs in x\n"]
} -returnCodes error -match glob -result {*line 2: row line not read*}

test read_output-1.11 {verdict that does not fit the limit} -body {
    read_output [scratchFile nolimit.out "conv tt: gain_db=7.1544\nrow gain, met: 7.1544 dB (no limit) at tt\nNot a sign-off. Schematic of sukhet_core; runs in x\n"]
} -returnCodes error -match glob -result {*row gain is met against "no limit"}

test read_output-1.12 {row printed twice} -body {
    read_output [scratchFile twice.out "conv tt: gain_db=7.1544\nrow gain, met: 7.1544 dB (at least 6) at tt\nrow gain, met: 7.1544 dB (at least 6) at tt\nNot a sign-off. Schematic of sukhet_core; runs in x\n"]
} -returnCodes error -match glob -result {*line 3: row gain is printed twice}

test read_output-1.13 {output cut before the closing line} -body {
    read_output [scratchFile cut.out "conv tt: gain_db=7.1544\nrow gain, met: 7.1544 dB (at least 6) at tt\n"]
} -returnCodes error -match glob -result {*has no closing line*}

test read_output-1.14 {text after the closing line} -body {
    read_output [scratchFile after.out "conv tt: gain_db=7.1544\nNot a sign-off. Schematic of sukhet_core; runs in x\nrow gain, met: 7.1544 dB (at least 6) at tt\n"]
} -returnCodes error -match glob -result {*line 3: text after the closing line*}

test read_output-1.15 {no run line} -body {
    read_output [scratchFile norun.out "Not a sign-off. Schematic of sukhet_core; runs in x\n"]
} -returnCodes error -match glob -result {*has no line for any run}

test read_output-1.16 {signoff's own error} -body {
    read_output [scratchFile error.out "signoff: there is no bench conv; there are: codes\n"]
} -returnCodes error -match glob -result {*line 1 not read: "signoff: there is no bench conv*}

test read_output-1.17 {fault of a run without a log} -body {
    dict get [read_output [scratchFile nolog.out "conv tt: timed out after 30 minutes\nNot a sign-off. Schematic of sukhet_core; runs in x\n"]] runs
} -result {{bench conv point tt samples 0 state failed failed 1 fault {timed out after 30 minutes} log {}}}

test printed_rows-1.1 {rows of one run} -body {
    dict keys [printed_rows [file join $cases runs kinds.out] conv tt]
} -result {gain offset delay noise}

test printed_rows-1.2 {output without that run} -body {
    printed_rows [file join $cases runs good.out] conv ss
} -returnCodes error -match glob -result {*good.out has no line for the run of conv at ss}

test printed_rows-1.3 {row printed at another corner} -body {
    printed_rows [scratchFile elsewhere.out "conv ss: gain_db=7.1544\nrow gain, met: 7.1544 dB (at least 6) at tt\nNot a sign-off. Schematic of sukhet_core; runs in x\n"] conv ss
} -returnCodes error -match glob -result {*row gain is printed at tt, not at ss}

test printed_rows-1.4 {missing file} -body {
    printed_rows [file join $cases runs no_such.out] conv tt
} -returnCodes error -match glob -result {*no such file*}

test run_status-1.1 {run with every row met} -body {
    fromRoot {run_status $runs/good conv tt}
} -result {state ran message {}}

test run_status-1.2 {run with a missed row} -body {
    fromRoot {run_status $runs/missed conv tt}
} -result {state ran message {}}

test run_status-1.3 {failed run} -body {
    fromRoot {run_status $runs/failed conv tt}
} -result {state failed message {ngspice: Error: RHS "v(nosuchnode)" invalid}}

test run_status-1.4 {exit 1 with no failed run and no missed row} -body {
    fromRoot {run_status $runs/empty conv tt}
} -returnCodes error -match glob -result {*signoff exited 1 with no failed run and no missed row*}

test run_status-1.5 {garbled exit status} -body {
    fromRoot {run_status $runs/garbled conv tt}
} -returnCodes error -match glob -result {*holds no exit status: "one"}

test run_status-1.6 {run that left no exit status} -body {
    fromRoot {run_status $runs/no_such conv tt}
} -returnCodes error -match glob -result {*no such file*no_such.rc}

test run_status-1.7 {failure of another run in the same output} -body {
    fromRoot {list [run_status $runs/two conv ss] [run_status $runs/two conv tt]}
} -result {{state ran message {}} {state failed message {ngspice: Error: RHS "v(nosuchnode)" invalid}}}

test run_status-1.8 {run that the output does not list} -body {
    fromRoot {run_status $runs/failed conv ss}
} -returnCodes error -match glob -result {*failed.out has no line for conv at ss}

test run_status-1.9 {samples when signoff names the one that failed} -body {
    fromRoot {list [run_status $runs/samples trim tt_sample_2] [run_status $runs/samples trim tt_sample_3] \
        [run_status $runs/samples trim tt]}
} -result {{state failed message {ngspice: timestep too small}} {state ran message {}} {state ran message {}}}

test run_status-1.10 {samples when signoff names one of two that failed} -body {
    fromRoot {run_status $runs/samples_many trim tt_sample_3}
} -returnCodes error -match glob -result {*2 samples of trim at tt failed and signoff names only * so tt_sample_3 cannot be told*}

test run_status-1.11 {garbled output} -body {
    file copy -force [file join $cases runs good.rc] [file join $scratch garbled_line.rc]
    file copy -force [file join $cases runs garbled_line.out] [file join $scratch garbled_line.out]
    run_status [file join $scratch garbled_line] conv tt
} -returnCodes error -match glob -result {*line 3 not read*}

test read_run-1.1 {figures of the deck and its post script} -body {
    read_run [file join $cases runs good spec conv tt] {gain_db switch1_overdrive_v}
} -match within -result {{switch1_overdrive_v 1.073885 tdelay 1.25e-10 gain_db 7.1544} 1e-12}

test read_run-1.2 {missing figure} -body {
    read_run [file join $cases runs good spec conv tt] {gain_db iip3_dbm}
} -returnCodes error -match glob -result {*no value for iip3_dbm}

test read_run-1.3 {garbled figure} -body {
    read_run [file join $cases runs garbled spec conv tt] {gain_db}
} -returnCodes error -match glob -result {*value of gain_db is not a number*}

test read_run-1.4 {run folder without logs} -body {
    file mkdir [file join $scratch nologs]
    read_run [file join $scratch nologs] {gain_db}
} -returnCodes error -match glob -result {*no command.log, run.log or post.log*}

test read_seed-1.1 {seed of a sample} -body {
    read_seed [file join $cases runs good spec conv tt header.spice]
} -result 4

test read_seed-1.2 {header without a seed} -body {
    read_seed [scratchFile header.spice "* tt\n.temp 27\n"]
} -returnCodes error -match glob -result {*has no .option seed line}

test read_seed-1.3 {missing header} -body {
    read_seed [file join $scratch no_such.spice]
} -returnCodes error -match glob -result {*no such file*}

test read_seed-1.4 {garbled seed} -body {
    read_seed [scratchFile seed.spice "* tt\n.option seed=4x\n"]
} -returnCodes error -match glob -result {*has no .option seed line}

# ROW VERDICTS

# Rows printed by two benches at tt and by one at cold, from the output
# cases, with the missed gain moved to cold and given the limit of tt
set missedGain [dict get [printed_rows [file join $cases runs missed.out] conv tt] gain]
set printed [dict create \
    tt [dict create \
        conv [printed_rows [file join $cases runs good.out] conv tt] \
        codes [dict create span [dict get [printed_rows [file join $cases runs kinds.out] conv tt] gain]]] \
    cold [dict create \
        conv [dict create gain [dict replace $missedGain at cold limit {at least 6, at most 8}]]]]
set configRows {{name gain corners tt} {name span corners {}} {name step corners {}}}

test verdicts-1.1 {rows of the configuration with what each run printed} -body {
    set table [verdicts $configRows {tt cold} $printed]
    list [dict keys $table] [dict get $table gain held] [dict get $table gain limit] \
        [dict keys [dict get $table gain at]] [dict get $table gain at cold verdict] \
        [dict get $table span at tt bench] [dict keys [dict get $table span at]] \
        [dict get $table step]
} -result {{gain span step} tt {at least 6, at most 8} {tt cold} missed codes tt {held {} limit {} at {}}}

test verdicts-1.2 {row printed by two benches at one corner} -body {
    set twice $printed
    dict set twice tt codes gain [dict get $printed tt conv gain]
    verdicts $configRows {tt cold} $twice
} -returnCodes error -match glob -result {*row gain is printed by both conv and codes at tt}

test verdicts-1.3 {printed row that the configuration lacks} -body {
    verdicts {{name gain corners tt}} {tt cold} $printed
} -returnCodes error -match glob -result {*codes at tt printed row span, which the configuration lacks}

test verdicts-1.4 {no runs at a corner} -body {
    verdicts $configRows {tt cold hot} $printed
} -returnCodes error -match glob -result {*no runs at hot}

test verdicts-1.5 {limit that differs from corner to corner} -body {
    set other $printed
    dict set other cold conv gain limit {at least 7.5}
    verdicts $configRows {tt cold} $other
} -returnCodes error -match glob -result {*row gain is printed against "at least 6, at most 8" and against "at least 7.5"}

test verdicts-1.6 {runs at a corner that the page does not show} -body {
    verdicts $configRows {tt} $printed
} -returnCodes error -match glob -result {*runs at cold, which is not one of tt}

set table [verdicts $configRows {tt cold} $printed]

test verdict_cell-1.1 {met, missed, not printed} -body {
    list [verdict_cell $table gain tt] [verdict_cell $table gain cold] \
        [verdict_cell $table span cold] [verdict_cell $table step tt]
} -result {{met 7.1544 dB} {missed 7.1544 dB} {not printed} {not printed}}

test verdict_cell-1.2 {not measured, measured and off the schematic} -body {
    set rows [printed_rows [file join $cases runs kinds.out] conv tt]
    set kinds [verdicts {{name gain corners {}} {name offset corners {}} {name delay corners {}} {name noise corners {}}} \
        {tt} [dict create tt [dict create conv $rows]]]
    lmap name {noise delay offset} {verdict_cell $kinds $name tt}
} -result {{not measured} {measured 1.25e-10} {met 31.2 mV (not on the schematic)}}

test verdict_cell-1.3 {row that is not in the table} -body {
    verdict_cell $table iip3 tt
} -returnCodes error -match glob -result {*no row iip3}

test verdict_cell-1.4 {garbled verdict} -body {
    set garbled $table
    dict set garbled gain at tt verdict passed
    verdict_cell $garbled gain tt
} -returnCodes error -match glob -result {*row gain at tt has no verdict of signoff's: "passed"}

test row_label-1.1 {row held at fewer corners than the page shows} -body {
    list [row_label $table gain {tt cold}] [row_label $table gain {tt}] [row_label $table span {tt cold}]
} -result {{gain (held at tt alone)} gain span}

test row_label-1.2 {row that is not in the table} -body {
    row_label $table iip3 {tt cold}
} -returnCodes error -match glob -result {*no row iip3}

test row_label-1.3 {garbled table} -body {
    row_label {gain {limit {} at {}}} gain {tt cold}
} -returnCodes error -match glob -result {*key "held" not known*}

# RST_TABLE AND PARAGRAPH

test rst_table-1.1 {columns as wide as their widest cell} -body {
    rst_table {Corner "Gain (dB)"} {{tt 7.15} {ss_low_hot 5.29}}
} -result "========== =========\nCorner     Gain (dB)\n========== =========\ntt         7.15\nss_low_hot 5.29\n========== ========="

test rst_table-1.2 {empty cell} -body {
    rst_table {Corner Gain} {{tt {}}}
} -returnCodes error -match glob -result {*empty cell*}

test rst_table-1.3 {row with too few cells} -body {
    rst_table {Corner Gain} {{tt}}
} -returnCodes error -match glob -result {*row of 1 cells under 2 headings*}

test rst_table-1.4 {no headings} -body {
    rst_table {} {}
} -returnCodes error -match glob -result {*no headings}

test paragraph-1.1 {words filled to the width} -body {
    paragraph "The trim picked   code 5 there,\n against code 3 at tt." 20
} -result "The trim picked code\n5 there, against\ncode 3 at tt."

test paragraph-1.2 {word longer than the width} -body {
    paragraph "a ``vdd_minus_vcmlo_lin_c7`` b" 10
} -result "a\n``vdd_minus_vcmlo_lin_c7``\nb"

test paragraph-1.3 {no text} -body {
    paragraph " \n "
} -returnCodes error -match glob -result {*no text}

test paragraph-1.4 {garbled width} -body {
    paragraph "The trim" 7O
} -returnCodes error -match glob -result {*width must be a positive integer, got "7O"}

# PAGE SCRIPTS

# Each script runs in an interpreter of its own, on one bench and one
# crossing, with exit turned into an error so that a failed run cannot
# end the tests.
proc pageScript {script setup args} {
    set child [interp create]
    try {
        $child eval {
            rename exit {}
            proc exit {{code 0}} {error "exit $code"}
        }
        $child eval [list source [file join $::root scripts $script]]
        $child eval $setup
        fromRoot {$child eval write_page $args}
    } finally {
        interp delete $child
    }
}

proc contains {text parts} {
    lmap part $parts {expr {[string first $part $text] >= 0}}
}

proc readText {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

set crossingSetup {
    set benches {trim {blocks {} figures {code gain_27c_db}}}
    set crossings {ff_hot_1v62 {process ff vdd 1.62 temp 85 res low cap low}}
}

test crossings-1.1 {rows and figures of a small crossing run} -body {
    set page [file join $scratch crossings.rst]
    pageScript crossings.tcl $crossingSetup tests/cases/pages/rows.toml \
        tests/cases/pages/crossings "make crossings" $page
    contains [readText $page] [list [join {
        "=============================== ========================= ============= ================"
        "Row                             Limit                     tt            ff_hot_1v62"
        "=============================== ========================= ============= ================"
        "trimmed_gain                    at least 6, at most 8     met 7.1544 dB met 6.9652 dB"
        "gain_typical (held at tt alone) at least 6.5, at most 7.5 met 7.1544 dB missed 6.0767 dB"
        "noise                           not printed               not printed   not printed"
    } \n] \
        "where the specification does not hold the row:\n\n* gain_typical at ff_hot_1v62: 6.0767 dB\n" \
        "signoff printed no row as missed at a corner where the specification holds it." \
        "The trim picked code 5 there, against code 3 at tt." \
        "``gain_27c_db`` 7.154 6.965"]
} -result {1 1 1 1 1}

test crossings-1.2 {run without its output} -body {
    set folder [file join $scratch crossings_lost]
    file delete -force $folder
    file copy [file join $cases pages crossings] $folder
    file delete [file join $folder trim.ff_hot_1v62.out]
    pageScript crossings.tcl $crossingSetup tests/cases/pages/rows.toml \
        $folder "make crossings" [file join $scratch lost.rst]
} -returnCodes error -match glob -result {*no such file*trim.ff_hot_1v62.out}

test crossings-1.3 {run with a garbled output} -body {
    set folder [file join $scratch crossings_garbled]
    file delete -force $folder
    file copy [file join $cases pages crossings] $folder
    file copy -force [file join $cases runs garbled_figure.out] [file join $folder trim.tt.out]
    pageScript crossings.tcl $crossingSetup tests/cases/pages/rows.toml \
        $folder "make crossings" [file join $scratch garbled.rst]
} -returnCodes error -match glob -result {*row gain: not a finite number: "7.l544"}

test mismatch-1.1 {summary, rows and samples of three samples} -body {
    set page [file join $scratch mismatch.rst]
    pageScript mismatch.tcl {} tests/cases/pages/rows.toml \
        tests/cases/pages/mismatch/trim 3 "make mismatch" $page
    contains [readText $page] [list [join {
        "Trimmed code         n/a  2.667      0.5774   3 (no mismatch) 2 (sample 2)"
        "Trimmed gain at 27 C dB   7.008      0.2876   7.0             6.704 (sample 2)"
        "Prediction error     dB   -3.333e-05 0.006953 0.0             -0.0071 (sample 3)"
    } \n] \
        "trimmed_gain at least 6, at most 8 met 7.1544 dB" \
        "2      12   2    6.704             0.0002"]
} -result {1 1 1}

test mismatch-1.2 {sample without its header} -body {
    set folder [file join $scratch mismatch_lost]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $cases pages mismatch trim] [file join $folder trim]
    foreach name {trim.out trim.rc} {
        file copy [file join $cases pages mismatch $name] [file join $folder $name]
    }
    file delete [file join $folder trim spec trim tt_sample_2 header.spice]
    pageScript mismatch.tcl {} tests/cases/pages/rows.toml \
        [file join $folder trim] 3 "make mismatch" [file join $scratch lost.rst]
} -returnCodes error -match glob -result {*no such file*tt_sample_2/header.spice}

test mismatch-1.3 {sample with a garbled figure} -body {
    set folder [file join $scratch mismatch_garbled]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $cases pages mismatch trim] [file join $folder trim]
    foreach name {trim.out trim.rc} {
        file copy [file join $cases pages mismatch $name] [file join $folder $name]
    }
    set channel [open [file join $folder trim spec trim tt_sample_3 command.log] a]
    puts $channel "gain_27c_db = 7.O45"
    close $channel
    pageScript mismatch.tcl {} tests/cases/pages/rows.toml \
        [file join $folder trim] 3 "make mismatch" [file join $scratch garbled.rst]
} -returnCodes error -match glob -result {*value of gain_27c_db is not a number*}

file delete -force $scratch
cleanupTests
