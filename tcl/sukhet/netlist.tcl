package require Tcl 8.6
package require sukhet::measure

# Devices and nets of a simulated netlist, found by their connections. A
# leaf simulated from its schematic, from its own extraction or inside a
# drawn parent extracted flat names its devices and inner nets differently,
# so benches ask here by model and net instead of naming a device.

namespace eval ::sukhet::netlist {
    namespace export elements defines node mos resistor_chains capacitors model_of instances mos_vector \
        resistor_vector capacitor_vector
    variable cache {}
    variable read {}
}

# READING
# Subcircuits of a netlist file as a dict of name and {ports lines}, with
# continuation lines joined and every word in lower case. A file is read
# once for each time that it is written.
proc ::sukhet::netlist::Subcircuits {path} {
    variable read
    if {![file isfile $path]} {
        error "netlist: no such file: $path"
    }
    set key [list [file normalize $path] [file mtime $path]]
    if {![dict exists $read $key]} {
        dict set read $key [ReadSubcircuits $path]
    }
    return [dict get $read $key]
}

proc ::sukhet::netlist::ReadSubcircuits {path} {
    set lines {}
    foreach line [split [sukhet::measure::ReadFile netlist $path] \n] {
        regsub {\s[;$].*$} $line "" line
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    set cells {}
    set name ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $words] || [string match {\**} [lindex $words 0]]} {
            continue
        }
        switch -- [lindex $words 0] {
            .subckt {
                set name [lindex $words 1]
                set ports [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
                dict set cells $name [list $ports {}]
            }
            .ends {
                set name ""
            }
            default {
                if {$name ne "" && ![string match .* [lindex $words 0]]} {
                    lassign [dict get $cells $name] ports body
                    lappend body $words
                    dict set cells $name [list $ports $body]
                }
            }
        }
    }
    return $cells
}

# Subcircuits of one or more netlist files. A subcircuit that an earlier
# file defines is kept, as the simulator's netlist comes first.
proc ::sukhet::netlist::Cells {paths} {
    set cells {}
    foreach path $paths {
        dict for {name cell} [Subcircuits $path] {
            if {![dict exists $cells $name]} {
                dict set cells $name $cell
            }
        }
    }
    return $cells
}

# Whether the netlist file at PATH defines subcircuit CELL
proc ::sukhet::netlist::defines {path cell} {
    return [dict exists [Subcircuits $path] [string tolower $cell]]
}

# Every element under subcircuit TOP of the netlist files PATHS, each as
# {path model nets value}, and beside them the set of their nets. A net
# inside an instance reads INSTANCE.NET, as ngspice names it, and a port
# takes the name of the net that it joins. An instance of a subcircuit that
# the netlist does not hold (a device of the kit) is an element, as is a
# plain capacitor or resistor, whose value is then its fourth word.
proc ::sukhet::netlist::elements {paths top} {
    return [lindex [Flat $paths $top] 0]
}

proc ::sukhet::netlist::Flat {paths top} {
    variable cache
    set top [string tolower $top]
    set key [list $top]
    foreach path $paths {
        if {![file isfile $path]} {
            error "netlist: no such file: $path"
        }
        lappend key [file normalize $path] [file mtime $path]
    }
    if {![dict exists $cache $key]} {
        set cells [Cells $paths]
        if {![dict exists $cells $top]} {
            error "netlist: no subcircuit $top in [join $paths {, }]"
        }
        set ports [lindex [dict get $cells $top] 0]
        set found [Expand $cells $top "" [lmap port $ports {list $port $port}]]
        set nets {}
        foreach element $found {
            foreach net [lindex $element 2] {
                dict set nets $net 1
            }
        }
        dict set cache $key [list $found $nets]
    }
    return [dict get $cache $key]
}

proc ::sukhet::netlist::Expand {cells cell prefix joins} {
    set map [concat {*}$joins]
    set found {}
    foreach words [lindex [dict get $cells $cell] 1] {
        set name [lindex $words 0]
        set nets [lsearch -all -inline -not -regexp [lrange $words 1 end] {=|:$}]
        set named [lmap net $nets {
            expr {[dict exists $map $net] ? [dict get $map $net] : ($net eq "0" ? "0" : "$prefix$net")}
        }]
        switch -glob -- $name {
            x* {
                set model [lindex $nets end]
                set named [lrange $named 0 end-1]
                if {[dict exists $cells $model]} {
                    set ports [lindex [dict get $cells $model] 0]
                    if {[llength $ports] != [llength $named]} {
                        error "netlist: $prefix$name joins [llength $named] nets to the [llength $ports] ports of $model"
                    }
                    lappend found {*}[Expand $cells $model "$prefix$name." \
                        [lmap port $ports net $named {list $port $net}]]
                } else {
                    lappend found [list "$prefix$name" $model $named ""]
                }
            }
            c* - r* {
                lappend found [list "$prefix$name" [string index $name 0] \
                    [lrange $named 0 1] [lindex $nets 2]]
            }
        }
    }
    return $found
}

# NETS
# The name of net NAME as the netlist holds it, NAME written as in the
# schematic (xcore.v1p). A drawn parent extracted flat writes an inner net
# of its child as INSTANCE_NET, so every dot after the first part may read
# as an underscore. Exactly one form must be there.
proc ::sukhet::netlist::node {path top name} {
    set name [string tolower $name]
    set nets [lindex [Flat $path $top] 1]
    set parts [split $name .]
    set forms {}
    set count [expr {[llength $parts] - 1}]
    for {set mask 0} {$mask < (1 << $count)} {incr mask} {
        set form [lindex $parts 0]
        for {set index 0} {$index < $count} {incr index} {
            append form [expr {$mask & (1 << $index) ? "_" : "."}] [lindex $parts [expr {$index + 1}]]
        }
        if {[dict exists $nets $form]} {
            lappend forms $form
        }
    }
    if {[llength $forms] != 1} {
        error "netlist: net $name of $top is [expr {[llength $forms] ? "ambiguous: [join $forms {, }]" : "not in $path"}]"
    }
    return [lindex $forms 0]
}

# DEVICES
# MOS elements of MODEL under TOP, each as its path, chosen by options:
# -gate NET, -ends {A B} (drain and source in either order) and -touching NET
# (drain or source). Nets are named as node takes them. None found fails.
proc ::sukhet::netlist::mos {path top model args} {
    set model [string tolower $model]
    set gate ""
    set ends {}
    set touching ""
    foreach {option value} $args {
        switch -- $option {
            -gate { set gate [node $path $top $value] }
            -ends { set ends [lsort [lmap net $value {node $path $top $net}]] }
            -touching { set touching [node $path $top $value] }
            default { error "netlist: unknown option $option" }
        }
    }
    set found {}
    foreach element [elements $path $top] {
        lassign $element name elementModel nets
        if {$elementModel ne $model || [llength $nets] != 4} {
            continue
        }
        lassign $nets drain elementGate source
        if {$gate ne "" && $elementGate ne $gate} {
            continue
        }
        if {[llength $ends] && [lsort [list $drain $source]] ne $ends} {
            continue
        }
        if {$touching ne "" && $touching ni [list $drain $source]} {
            continue
        }
        lappend found $name
    }
    if {![llength $found]} {
        error "netlist: no $model under $top with $args"
    }
    return $found
}

# Poly resistors of a MODEL family under TOP that join net A to net B, as
# a list of chains, each the paths of its segments in series. A resistor
# drawn folded is extracted as segments whose inner joints touch nothing
# but the two segments and parasitic capacitance.
proc ::sukhet::netlist::resistor_chains {path top model a b} {
    set model [string tolower $model]
    set a [node $path $top $a]
    set b [node $path $top $b]
    set resistors {}
    set touches {}
    foreach element [elements $path $top] {
        lassign $element name elementModel nets
        if {[string match c* $elementModel] && [string length $elementModel] == 1} {
            continue
        }
        set ends [lrange $nets 0 1]
        if {[string match $model* $elementModel] && [llength $nets] == 3} {
            dict set resistors $name $ends
        } else {
            set ends $nets
        }
        foreach net [lsort -unique $ends] {
            dict lappend touches $net $name
        }
    }
    set chains {}
    foreach start [expr {[dict exists $touches $a] ? [dict get $touches $a] : {}}] {
        if {![dict exists $resistors $start]} {
            continue
        }
        set chain [list $start]
        set here [expr {[lindex [dict get $resistors $start] 0] eq $a
            ? [lindex [dict get $resistors $start] 1] : [lindex [dict get $resistors $start] 0]}]
        while {$here ne $b} {
            set next [lsearch -all -inline -not -exact [dict get $touches $here] [lindex $chain end]]
            if {[llength $next] != 1 || ![dict exists $resistors [lindex $next 0]]} {
                set chain {}
                break
            }
            set next [lindex $next 0]
            lappend chain $next
            lassign [dict get $resistors $next] first second
            set here [expr {$first eq $here ? $second : $first}]
        }
        if {[llength $chain]} {
            lappend chains $chain
        }
    }
    if {![llength $chains]} {
        error "netlist: no $model from $a to $b under $top"
    }
    return $chains
}

# The model of the element at PATH under TOP
proc ::sukhet::netlist::model_of {path top name} {
    foreach element [elements $path $top] {
        if {[lindex $element 0] eq $name} {
            return [lindex $element 1]
        }
    }
    error "netlist: no element $name under $top"
}

# Plain capacitors under TOP between net A and net B, as a dict of path and
# capacitance in farads
proc ::sukhet::netlist::capacitors {path top a b} {
    set ends [lsort [list [node $path $top $a] [node $path $top $b]]]
    set found {}
    foreach element [elements $path $top] {
        lassign $element name model nets value
        if {$model ne "c" || [lsort $nets] ne $ends} {
            continue
        }
        if {![string is double -strict $value] || $value < 0} {
            error "netlist: $name has no plain value: $value"
        }
        dict set found $name $value
    }
    return $found
}

# Instances of subcircuit SUBCIRCUIT inside subcircuit CELL, as lower-case
# names, for a cell simulated from its schematic
proc ::sukhet::netlist::instances {path cell subcircuit} {
    set cells [Cells $path]
    set cell [string tolower $cell]
    set subcircuit [string tolower $subcircuit]
    if {![dict exists $cells $cell]} {
        error "netlist: no subcircuit $cell in $path"
    }
    set found {}
    foreach words [lindex [dict get $cells $cell] 1] {
        set nets [lsearch -all -inline -not -regexp $words {=|:$}]
        if {[string match x* [lindex $words 0]] && [lindex $nets end] eq $subcircuit} {
            lappend found [lindex $words 0]
        }
    }
    if {![llength $found]} {
        error "netlist: no $subcircuit in $cell"
    }
    return $found
}

# VECTORS
# The ngspice names of an element at PATH under the instance INSTANCE. The
# kit's poly resistor of a named width wraps the plain one as x0.
proc ::sukhet::netlist::mos_vector {instance path model parameter} {
    return "@m.$instance.$path.m[string tolower $model]\[$parameter\]"
}

proc ::sukhet::netlist::resistor_vector {instance path model} {
    if {[regexp {_[0-9]+p[0-9]+$} $model]} {
        return "r.$instance.$path.x0.rbody"
    }
    return "r.$instance.$path.rbody"
}

proc ::sukhet::netlist::capacitor_vector {instance path} {
    return "c.$instance.$path"
}

package provide sukhet::netlist 1.0
