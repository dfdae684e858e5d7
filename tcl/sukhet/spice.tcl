package require Tcl 8.6

# One interactive ngspice session driven through a pipe. Every command is
# followed by a numbered echo, and the reply is read up to that marker, so a
# reply never spills into the next command.

namespace eval ::sukhet::spice {
    namespace export open_session command value complex close_session
    variable counter 0

    # ngspice keeps going after these, so they are caught here
    variable fatal {
        {^\s*Error:}
        {\merror:}
        {\mRHS\M.*invalid}
        {simulation\(s\) aborted}
        {[Tt]imestep too small}
        {source stepping failed}
        {no such vector}
        {[Uu]nknown (command|parameter)}
        {could not find a valid modelname}
        {no such command}
        {is not available or has zero length}
    }
}

proc ::sukhet::spice::open_session {deck {program ngspice}} {
    if {![file readable $deck]} {
        error "open_session: no deck at $deck"
    }
    if {[auto_execok $program] eq ""} {
        error "open_session: $program is not on the PATH"
    }
    set session [open [list | $program -p $deck 2>@1] r+]
    fconfigure $session -buffering line -translation lf
    command $session "set num_threads=1"
    return $session
}

proc ::sukhet::spice::command {session text} {
    variable counter
    variable fatal
    set marker "@@sync[incr counter]"
    puts $session $text
    puts $session "echo $marker"
    set reply {}
    set failure {}
    while 1 {
        if {[gets $session line] < 0} {
            error "ngspice ended during \"$text\":\n[join [lrange $reply end-20 end] \n]"
        }
        if {[string trim $line] eq $marker} {
            break
        }
        if {[regexp {^ngspice \d+ ->} $line]} {
            continue
        }
        lappend reply $line
        foreach pattern $fatal {
            if {$failure eq "" && [regexp $pattern $line]} {
                set failure $line
            }
        }
    }

    # Read on to the marker before failing, so that the rest of this reply
    # never lands in the next command's
    if {$failure ne ""} {
        error "ngspice failed during \"$text\": $failure"
    }
    return $reply
}

proc ::sukhet::spice::value {session expression} {
    command $session "let sukhet_value = $expression"
    set reply [command $session {echo "@@value $&sukhet_value"}]
    foreach line $reply {
        if {[regexp {^@@value\s+(\S+)\s*$} $line -> number]
                && [string is double -strict $number]
                && ![catch {expr {double($number)}} number]
                && abs($number) < Inf} {
            return $number
        }
    }
    error "value: no finite number for \"$expression\": [join $reply { | }]"
}

proc ::sukhet::spice::complex {session expression} {
    command $session "let sukhet_complex = $expression"
    return [list [value $session real(sukhet_complex)] \
                 [value $session imag(sukhet_complex)]]
}

proc ::sukhet::spice::close_session {session} {
    catch {puts $session quit}
    catch {close $session}
}

package provide sukhet::spice 1.0
