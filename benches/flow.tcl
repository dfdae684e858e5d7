package require json

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

foreach name {SIGNOFF_DIR FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set flow_home [file normalize $env(FLOW_HOME)]
set config [file join $root benches flow config.mk]
foreach path [list [file join $flow_home Makefile] $config [file join $root rtl sukhet_seq.sv]] {
    if {![file readable $path]} {
        fail "no file at $path"
    }
}

# RUN FOLDER
set work [file join [file normalize $env(SIGNOFF_DIR)] orfs]
file delete -force $work
file mkdir $work
set tail sky130hd/sukhet_seq/base
set reports [file join $work reports $tail]
set logs [file join $work logs $tail]

# STOCK FLOW
# make runs in the run folder on the stock Makefile (-f), because the flow writes
# scratch files into its working directory and $FLOW_HOME must stay untouched.
set log [file join $work flow.log]
set command [list make -C $work -f [file join $flow_home Makefile] \
        DESIGN_CONFIG=$config WORK_HOME=$work FLOW_HOME=$flow_home NUM_CORES=2 finish]
set status [catch {exec {*}$command >& $log} message]
if {$status} {
    if {[file readable $log]} {
        set channel [open $log]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        puts stderr [join [lrange $lines end-40 end] \n]
    }
    fail "the flow failed ($message), log in $log"
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "missing report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# OpenSTA gives a slack of about 1e30 where no path is constrained, so such a
# figure is refused along with nan and inf.
proc number {value} {
    expr {[regexp {^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $value] && abs($value) < 1e6}
}

proc metric {metrics file key} {
    if {![dict exists $metrics $key]} {
        fail "no $key in $file"
    }
    set value [dict get $metrics $key]
    if {![number $value]} {
        fail "unparsed $key \"$value\" in $file"
    }
    return $value
}

# Each count must match its report, which is empty exactly when the count is 0.
proc agrees {count report what} {
    if {($count == 0) != ([string trim $report] eq "")} {
        fail "$what: the log counts $count but the report [expr {$count ? {is empty} : {lists some}}]"
    }
}

# BOTH CORNERS
set final_log [read_text [file join $logs 6_report.log]]
foreach corner {slow fast} {
    if {![regexp -line "^read_liberty -corner $corner \\S+\\.lib\$" $final_log]} {
        fail "the final report read no $corner Liberty"
    }
}

# ROUTING VIOLATIONS
# The detailed router's count after its last iteration, and its DRC report.
set route_log [read_text [file join $logs 5_2_route.log]]
set counts [regexp -all -inline {\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.} $route_log]
if {![llength $counts]} {
    fail "no violation count in 5_2_route.log"
}
set route_violations [lindex $counts end]
agrees $route_violations [read_text [file join $reports 5_route_drc.rpt]] "routing violations"

# ANTENNA VIOLATIONS
# The last check_antennas of the routing step is the one that writes drt_antennas.log.
set antennas [regexp -all -inline {\[INFO ANT-0002\] Found ([0-9]+) net violations\.} $route_log]
if {![llength $antennas]} {
    fail "no antenna check in 5_2_route.log"
}
set antenna_nets [lindex $antennas end]
agrees $antenna_nets [read_text [file join $reports drt_antennas.log]] "antenna violations"

set route_json [file join $logs 5_2_route.json]
set route_metrics [json::json2dict [read_text $route_json]]
if {[metric $route_metrics $route_json detailedroute__route__drc_errors] != $route_violations
        || [metric $route_metrics $route_json detailedroute__antenna__violating__nets] != $antenna_nets} {
    fail "5_2_route.json disagrees with 5_2_route.log"
}

# SLACK
# OpenSTA takes the worst over both corners. The metrics carry the full figure,
# the final report the same figure rounded to 10 ps.
set final_json [file join $logs 6_report.json]
set final_metrics [json::json2dict [read_text $final_json]]
set setup [metric $final_metrics $final_json finish__timing__setup__ws]
set hold [metric $final_metrics $final_json finish__timing__hold__ws]

set final [read_text [file join $reports 6_finish.rpt]]
if {![regexp -line {^worst slack max (\S+)$} $final -> reported_setup]
        || ![number $reported_setup]} {
    fail "no worst setup slack in 6_finish.rpt"
}
set first [string first "finish report_checks -path_delay min\n" $final]
set last [string first "finish report_checks -path_delay max\n" $final]
if {$first < 0 || $last < $first} {
    fail "no min path section in 6_finish.rpt"
}
set min_paths [string range $final $first $last]
set path_slacks {}
foreach {line value} [regexp -all -inline -line {^\s*(-?[0-9]+\.[0-9]+)\s+slack \((?:MET|VIOLATED)\)$} $min_paths] {
    lappend path_slacks $value
}
if {![llength $path_slacks]} {
    fail "no min path slack in 6_finish.rpt"
}
set reported_hold [tcl::mathfunc::min {*}$path_slacks]
if {abs($reported_setup - $setup) > 0.0051 || abs($reported_hold - $hold) > 0.0051} {
    fail "6_finish.rpt (setup $reported_setup, hold $reported_hold) disagrees with 6_report.json (setup $setup, hold $hold)"
}

puts "flow: $route_violations routing violations after detailed routing, $antenna_nets nets with antenna violations"
puts "violations = [expr {$route_violations + $antenna_nets}]"
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
