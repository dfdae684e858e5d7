package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set auto_path [linsert $auto_path 0 [file join [file dirname $here] tcl]]
tcltest::configure -testdir $here -singleproc 1 {*}$argv

# RUN EVERY TEST FILE

# Files are sourced here rather than through runAllTests, which reports a
# file that stops with an error but still counts it as passing.
set tcltest::testSingleFile false
set files [lsort [glob -nocomplain -directory $here *.test]]
set brokenFiles 0
if {![llength $files]} {
    puts "no test files in $here"
    incr brokenFiles
}
foreach file $files {
    puts [file tail $file]
    incr tcltest::numTestFiles
    if {[catch {uplevel #0 [list source -encoding utf-8 $file]} message]} {
        puts "[file tail $file] stopped: $message"
        incr brokenFiles
    }
}

# SUMMARY

set passed $tcltest::numTests(Passed)
set failed [expr {$tcltest::numTests(Failed) + $brokenFiles}]
tcltest::cleanupTests 1
puts "$passed passed, $failed failed"
flush stdout
exit [expr {$failed > 0}]
