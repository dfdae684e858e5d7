set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set dir [file normalize $env(SIGNOFF_DIR)]
file mkdir $dir

# COMPILE
set sources {}
foreach path {rtl/sukhet_seq.sv benches/logic/sukhet_mixer_model.sv benches/logic/sukhet_seq_tb.sv} {
    set source [file join $root $path]
    if {![file readable $source]} {
        fail "no source at $source"
    }
    lappend sources $source
}
set image [file join $dir sukhet_seq_tb.vvp]
file delete $image
if {[catch {exec iverilog -g2012 -Wall -I [file join $root benches logic] \
        -s sukhet_seq_tb -o $image {*}$sources 2>@1} output]} {
    puts $output
    fail "iverilog failed"
}
if {$output ne ""} {
    puts $output
}

# RUN
cd $dir
set status [catch {exec vvp -n $image 2>@1} output]
puts $output
if {$status} {
    fail "vvp failed: [lindex $::errorCode 0] [lrange $::errorCode 2 end]"
}

# FAILURE COUNT
# The count must be printed exactly once and whole, so a run cut short or a
# garbled line fails here rather than reading as no failures.
set counts {}
foreach line [split $output \n] {
    if {![regexp {^\s*failures\M} $line]} {
        continue
    }
    if {![regexp {^failures = ([0-9]+)$} $line -> count]} {
        fail "unparsed failure count: \"$line\""
    }
    lappend counts $count
}
if {[llength $counts] != 1} {
    fail "expected one failure count from the testbench, found [llength $counts]"
}
