# FLOOR PLAN
# Leaves from the bottom up, each on the P/N axis at x = 0 by the pair of pins that it mirrors,
# except the tail, whose TAIL pin lies under the core's TAIL track, and the bias, which has no
# P and N halves and is turned upside down (v) so that its pins face the stack. The gap below
# each leaf is the band of horizontal wires that it needs.
set core_axis 42.635  ;# the core's quads and switches are centred here in its own cell
set stack {
    XRFIN  sukhet_rfin  n {G1P G1N}
    XTAIL  sukhet_tail  n {}
    XCORE  sukhet_core  n {}
    XLOAD  sukhet_load  n {OUTP OUTN}
    XIFBUF sukhet_ifbuf n {OUTP OUTN}
    XLOIN  sukhet_loin  n {LOP LON}
    XBIAS  sukhet_bias  v {}
}

# LEVELS
# Horizontal wires on metal 5, 3.2 um apart, in the band under a leaf: the band's name, the
# leaf above it, the number of wires, and the first wire's height over the reference below
set pitch5 3.2
set bands {
    A XTAIL  9 {top XRFIN 3.0}
    B XCORE  1 {top XTAIL 2.2}
    C XLOAD  1 {top XCORE 2.4}
    D XIFBUF 3 {top XLOAD 2.0}
    E XLOIN  5 {pin XIFBUF IFP 3.6}
    F XBIAS  8 {pin XLOIN LOP 3.4}
}
set clearance 2.2     ;# from a band's last wire to the next leaf's lower edge

# CORE PINS
# The core labels its ports on metal 2 at the left end of each net's track. A port whose track
# it shares with no other net is carried left on metal 2 to its own column outside the core,
# where a via stack takes it to metal 4. The others are taken up at the metal 3 drop that lands
# at the left end of their track.
set stub_order {G1P G1N G2P G2N G3P G3N EN0 EN1 EN2 SEL_LIN LOGP LOGN VDD VSS}
set stub_pitch 1.6
set stub_start -58.0  ;# or further left, 4 um clear of the tail's leftmost pin
set picks {TAIL OUTP OUTN RGP RGN RLP RLN}

# SUPPLY SPINES
# Metal 4 on both sides, joined by metal 5 straps below and above the stack
set spine(VSS,left) -150
set spine(VDD,left) -156
set spine(VDD,right) 150
set spine(VSS,right) 156
set spine_width 3
set strap_margin 3.0  ;# from the lowest and highest leaf to its strap
set edge(left) -162
set edge(right) 162

# WIRES
# Net and points. A point is a pin {pin INSTANCE NET}, a core column {stub NET}, a core drop
# {pick NET}, or a corner {x y}. Wires run vertically on metal 4 and horizontally on metal 5,
# except a jog shorter than two via4 pitches, which stays on metal 4.
# A point written {x y m4} or {x y m5} joins a wire of the same net already drawn there.
proc level {name index} {
    global band
    return [lindex $band($name) $index]
}
proc px {instance net} {
    return [lindex [pin $instance $net] 0]
}
proc py {instance net} {
    return [lindex [pin $instance $net] 1]
}
proc sx {net} {
    global stubs
    return [dict get $stubs $net]
}

set wires {
    G1P {{pin XRFIN G1P} {[px XRFIN G1P] [level A 0]} {[sx G1P] [level A 0]} {stub G1P}}
    G1N {{pin XRFIN G1N} {[px XRFIN G1N] [level A 1]} {[sx G1N] [level A 1]} {stub G1N}}
    G2P {{pin XRFIN G2P} {[px XRFIN G2P] [level A 2]} {[sx G2P] [level A 2]} {stub G2P}}
    G2N {{pin XRFIN G2N} {[px XRFIN G2N] [level A 3]} {[sx G2N] [level A 3]} {stub G2N}}
    G3P {{pin XRFIN G3P} {[px XRFIN G3P] [level A 4]} {[sx G3P] [level A 4]} {stub G3P}}
    G3N {{pin XRFIN G3N} {[px XRFIN G3N] [level A 5]} {[sx G3N] [level A 5]} {stub G3N}}
    EN0 {{pin XRFIN EN0} {[px XRFIN EN0] [level A 6]} {[sx EN0] [level A 6]} {stub EN0}}
    EN1 {{pin XRFIN EN1} {[px XRFIN EN1] [level A 7]} {[sx EN1] [level A 7]} {stub EN1}}
    EN2 {{pin XRFIN EN2} {[px XRFIN EN2] [level A 8]} {[sx EN2] [level A 8]} {stub EN2}}
    EN0 {{stub EN0} {[sx EN0] [level F 1]} {[px XBIAS EN0] [level F 1]} {pin XBIAS EN0}}
    EN1 {{stub EN1} {[sx EN1] [level F 2]} {[px XBIAS EN1] [level F 2]} {pin XBIAS EN1}}
    EN2 {{stub EN2} {[sx EN2] [level F 3]} {[px XBIAS EN2] [level F 3]} {pin XBIAS EN2}}
    SEL_LIN {{stub SEL_LIN} {[sx SEL_LIN] [level F 7]} {[px XBIAS SEL_LIN] [level F 7]} {pin XBIAS SEL_LIN}}
    CODE0 {{pin XTAIL CODE0} {[px XTAIL CODE0] [level F 4]} {[px XBIAS CODE0] [level F 4]} {pin XBIAS CODE0}}
    CODE1 {{pin XTAIL CODE1} {[px XTAIL CODE1] [level F 5]} {[px XBIAS CODE1] [level F 5]} {pin XBIAS CODE1}}
    CODE2 {{pin XTAIL CODE2} {[px XTAIL CODE2] [level F 6]} {[px XBIAS CODE2] [level F 6]} {pin XBIAS CODE2}}
    TAIL {{pick TAIL} {pin XTAIL TAIL}}
    OUTP {{pick OUTP} {[px XLOAD OUTP] [py XCORE_PICK OUTP]} {pin XLOAD OUTP}}
    OUTP {{pin XLOAD OUTP} {[px XLOAD OUTP] [level D 0]} {[px XIFBUF OUTP] [level D 0]} {pin XIFBUF OUTP}}
    OUTN {{pick OUTN} {[px XLOAD OUTN] [py XCORE_PICK OUTN]} {pin XLOAD OUTN}}
    OUTN {{pin XLOAD OUTN} {[px XLOAD OUTN] [level D 0]} {[px XIFBUF OUTN] [level D 0]} {pin XIFBUF OUTN}}
    RGP {{pick RGP} {[px XCORE_PICK RGP] [level C 0]} {[px XLOAD RGP] [level C 0]} {pin XLOAD RGP}}
    RGN {{pick RGN} {[px XCORE_PICK RGN] [level C 0]} {[px XLOAD RGN] [level C 0]} {pin XLOAD RGN}}
    RLP {{pick RLP} {[px XCORE_PICK RLP] [level C 0]} {[px XLOAD RLP] [level C 0]} {pin XLOAD RLP}}
    RLN {{pick RLN} {[px XCORE_PICK RLN] [level C 0]} {[px XLOAD RLN] [level C 0]} {pin XLOAD RLN}}
    LOGP {{pin XLOIN LOGP} {[px XLOIN LOGP] [level E 4]} {[sx LOGP] [level E 4]} {stub LOGP}}
    LOGN {{pin XLOIN LOGN} {[px XLOIN LOGN] [level E 3]} {[sx LOGN] [level E 3]} {stub LOGN}}
    VCMLO {{pin XBIAS VCMLO} {[px XBIAS VCMLO] [level E 0]} {[px XLOIN VCMLO] [level E 0]} {pin XLOIN VCMLO}}
    VHOLD {{pin XBIAS VHOLD} {[px XBIAS VHOLD] [level E 1]} {[px XLOIN VHOLD] [level E 1]} {pin XLOIN VHOLD}}
    VCMRF {{pin XRFIN VCMRF} {[px XRFIN VCMRF] [level F 4]} {[px XBIAS VCMRF] [level F 4]} {pin XBIAS VCMRF}}
    IREF {{pin XBIAS IREF} {[px XBIAS IREF] [level F 0]} {115 [level F 0]} {115 [py XTAIL IREF]} {pin XTAIL IREF}}
    IREF {{115 [level D 1] m4} {[px XIFBUF IREF] [level D 1]} {pin XIFBUF IREF}}
    TEST {{pin XLOIN TEST} {[px XLOIN TEST] [level E 0]} {$edge(left) [level E 0]}}
    POL {{pin XLOIN POL} {[px XLOIN POL] [level E 1]} {$edge(left) [level E 1]}}
    IFP {{pin XIFBUF IFP} {$edge(left) [py XIFBUF IFP]}}
    IFN {{pin XIFBUF IFN} {$edge(right) [py XIFBUF IFN]}}
    LOP {{pin XLOIN LOP} {$edge(left) [py XLOIN LOP]}}
    LON {{pin XLOIN LON} {$edge(right) [py XLOIN LON]}}
    VSS {{pin XRFIN VSS} {$spine(VSS,left) [py XRFIN VSS] m4}}
    VDD {{pin XRFIN VDD} {$spine(VDD,right) [py XRFIN VDD] m4}}
    VDD {{pin XTAIL VDD} {$spine(VDD,left) [py XTAIL VDD] m4}}
    VSS {{pin XTAIL VSS} {[px XTAIL VSS] $band(B)} {$spine(VSS,right) $band(B) m4}}
    VSS {{stub VSS} {$spine(VSS,left) [py XCORE_STUB VSS] m4}}
    VDD {{stub VDD} {$spine(VDD,left) [py XCORE_STUB VDD] m4}}
    VSS {{pin XLOAD VSS} {[px XLOAD VSS] [level D 2]} {$spine(VSS,left) [level D 2] m4}}
    VSS {{pin XIFBUF VSS} {$spine(VSS,left) [py XIFBUF VSS] m4}}
    VDD {{pin XIFBUF VDD} {$spine(VDD,right) [py XIFBUF VDD] m4}}
    VSS {{pin XLOIN VSS} {$spine(VSS,left) [py XLOIN VSS] m4}}
    VDD {{pin XLOIN VDD} {[px XLOIN VDD] [level E 2]} {$spine(VDD,left) [level E 2] m4}}
    VSS {{pin XBIAS VSS} {$spine(VSS,left) [py XBIAS VSS] m4}}
    VDD {{pin XBIAS VDD} {$spine(VDD,right) [py XBIAS VDD] m4}}
}

# PORTS
# Each labelled on a shape of the top cell: a wire's end at the edge, a pin's via stack or a spine
set ports {
    RFP {pin XRFIN RFP}   RFN {pin XRFIN RFN}   LOP {edge left LOP}   LON {edge right LON}
    IFP {edge left IFP}   IFN {edge right IFN}  IREF {at 115 IREF F 0}
    EN0 {at left EN0 F 1} EN1 {at left EN1 F 2} EN2 {at left EN2 F 3}
    SEL_LIN {at left SEL_LIN F 7} CODE0 {at left CODE0 F 4} CODE1 {at left CODE1 F 5}
    CODE2 {at left CODE2 F 6} TEST {edge left TEST} POL {edge left POL}
    VDD {spine VDD left} VSS {spine VSS left}
}
set port_order {RFP RFN LOP LON IFP IFN IREF EN0 EN1 EN2 SEL_LIN CODE0 CODE1 CODE2 TEST POL VDD VSS}

# DRAWING
source layout/draw.tcl

# Pad sizes that hold the vias and the metals' least areas
array set pad {m2 0.4 m3 0.6 m4 0.6 m5 1.6}
array set via_below {m3 via2 m4 via3 m5 via4}
set wire_width(m4) 0.4
set wire_width(m5) 1.6

# Vias from layer FROM up to layer TO at (x, y), with a pad on each metal between. A core drop
# is as wide as its via, so it takes no pad of metal 3.
proc stack {x y from to} {
    global pad via_below
    set layers {m2 m3 m4 m5}
    if {$from eq "drop"} {
        set from m3
        set skip m3
    } else {
        set skip ""
    }
    set low [lsearch $layers $from]
    set high [lsearch $layers $to]
    for {set index $low} {$index <= $high} {incr index} {
        set layer [lindex $layers $index]
        set half [expr {$pad($layer) / 2}]
        if {$layer eq "m4" && $index < $high} {
            set half 0.59
        }
        if {$layer ne $skip} {
            rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
        if {$index > $low} {
            cut $via_below($layer) $x $y
        }
    }
}

# Pins of the placed leaves, from the labels in their own cells
proc read_pins {instance cell x y orient} {
    global pins
    set channel [open $cell.mag r]
    set scale 1.0
    foreach line [split [read $channel] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        }
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> layer x0 y0 x1 y1 net]} {
            set px [expr {$x + $scale * ($x0 + $x1) / 2}]
            set py [expr {$scale * ($y0 + $y1) / 2}]
            set py [expr {$orient eq "v" ? $y - $py : $y + $py}]
            set pins($instance,$net) [list $px $py [dict get {metal2 m2 metal3 m3} $layer]]
        }
    }
    close $channel
}

proc pin {instance net} {
    global pins
    if {![info exists pins($instance,$net)]} {
        error "no pin $net on $instance"
    }
    return $pins($instance,$net)
}

proc point {spec} {
    global stubs
    switch -- [lindex $spec 0] {
        pin {
            return [pin [lindex $spec 1] [lindex $spec 2]]
        }
        stub {
            set net [lindex $spec 1]
            return [list [dict get $stubs $net] [py XCORE_STUB $net] m2]
        }
        pick {
            return [pin XCORE_PICK [lindex $spec 1]]
        }
        default {
            return [list [lindex $spec 0] [lindex $spec 1] [lindex $spec 2]]
        }
    }
}

# One straight wire after another through POINTS, with a via stack where it turns and down to
# the layer of each end
proc wire {net points} {
    global wire_width
    set coordinates [lmap spec $points {point [uplevel #0 [list subst $spec]]}]
    set count [llength $coordinates]
    for {set index 0} {$index < $count - 1} {incr index} {
        lassign [lindex $coordinates $index] x0 y0
        lassign [lindex $coordinates [expr {$index + 1}]] x1 y1
        if {abs($x0 - $x1) < 1e-6} {
            set layer m4
        } elseif {abs($y0 - $y1) < 1e-6} {
            set layer [expr {abs($x0 - $x1) < 2.0 ? "m4" : "m5"}]
        } else {
            error "$net: the wire from ($x0, $y0) to ($x1, $y1) is not straight"
        }
        set half [expr {$wire_width($layer) / 2}]
        set extend [expr {$layer eq "m5" ? 0.8 : 0.2}]
        set across [expr {$layer eq "m5" ? $half : 0.2}]
        if {abs($x0 - $x1) < 1e-6} {
            rect $layer [expr {$x0 - $half}] [expr {min($y0, $y1) - $extend}] \
                [expr {$x0 + $half}] [expr {max($y0, $y1) + $extend}]
        } else {
            rect $layer [expr {min($x0, $x1) - $extend}] [expr {$y0 - $across}] \
                [expr {max($x0, $x1) + $extend}] [expr {$y0 + $across}]
        }
        lappend layers $layer
    }
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $coordinates $index] x y end
        set touching {}
        if {$index > 0} {
            lappend touching [lindex $layers [expr {$index - 1}]]
        }
        if {$index < $count - 1} {
            lappend touching [lindex $layers $index]
        }
        set top [expr {"m5" in $touching ? "m5" : "m4"}]
        if {$end eq ""} {
            if {[llength [lsort -unique $touching]] > 1} {
                stack $x $y m4 m5
            }
        } else {
            stack $x $y $end $top
        }
    }
}

# START
file mkdir build/layout
cd build/layout
units microns
drc off
cellname rename (UNNAMED) sukhet
load sukhet

# LEAVES
# Each leaf is placed with its origin at the parent's, measured, and moved to its place.
proc measure {instance cell orient} {
    box values 0 0 0 0
    if {$orient eq "v"} {
        getcell $cell child 0 0 parent 0 0 v
    } else {
        getcell $cell child 0 0 parent 0 0
    }
    identify $instance
    return [bounds $instance]
}
proc level_base {reference} {
    global placed pins
    lassign $reference kind instance
    if {$kind eq "top"} {
        return [expr {[lindex $placed($instance) 3] + [lindex $reference 2]}]
    }
    return [expr {[lindex [pin $instance [lindex $reference 2]] 1] + [lindex $reference 3]}]
}
# The core's labels in its own cell, for the tail placed before it
read_pins XCORE_LABEL sukhet_core 0 0 n
foreach {instance cell orient axis_pins} $stack {
    lassign [measure $instance $cell $orient] x0 y0 x1 y1
    read_pins $instance $cell 0 0 $orient
    if {[llength $axis_pins]} {
        set dx [expr {-([lindex [pin $instance [lindex $axis_pins 0]] 0] + [lindex [pin $instance [lindex $axis_pins 1]] 0]) / 2}]
    } elseif {$instance eq "XCORE"} {
        set dx [expr {-$core_axis}]
    } elseif {$instance eq "XTAIL"} {
        set dx [expr {-$core_axis + [lindex [pin XCORE_LABEL TAIL] 0] + 0.1 - [lindex [pin $instance TAIL] 0]}]
    } else {
        set dx [expr {-($x0 + $x1) / 2}]
    }
    set dy [expr {-$y0}]
    foreach {name above count reference} $bands {
        if {$above eq $instance} {
            set first [level_base $reference]
            set band($name) [lmap k [lrange {0 1 2 3 4 5 6 7 8 9} 0 [expr {$count - 1}]] {expr {$first + $pitch5 * $k}}]
            set last [lindex $band($name) end]
            if {$orient eq "v"} {
                set lowest [tcl::mathfunc::min {*}[lmap key [array names pins $instance,*] {lindex $pins($key) 1}]]
                set dy [expr {$last + 0.8 + $clearance + 0.4 - $lowest}]
            } else {
                set dy [expr {$last + 0.8 + $clearance - $y0}]
            }
        }
    }
    set dx [grid $dx]
    set dy [grid $dy]
    select cell $instance
    move $dx $dy
    set placed($instance) [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    read_pins $instance $cell $dx $dy $orient
}

# The column of core stubs stays clear of the tail's pins
set tail_left [tcl::mathfunc::min {*}[lmap key [array names pins XTAIL,*] {lindex $pins($key) 0}]]
set stub_start [expr {min($stub_start, $tail_left - 4.0)}]
set stubs {}
foreach net $stub_order {
    dict set stubs $net [grid [expr {$stub_start - $stub_pitch * [llength [dict keys $stubs]]}]]
}

# The core's pins: stubs on metal 2 from each label to its column, and the drops taken up at
# the left end of their tracks
foreach {net column} $stubs {
    lassign [pin XCORE $net] x y
    set label_left [expr {$x - 0.15}]
    rect m2 [expr {$column - 0.3}] [expr {$y - 0.2}] [expr {$label_left + 0.3}] [expr {$y + 0.2}]
    set pins(XCORE_STUB,$net) [list $column $y m2]
}
foreach net $picks {
    lassign [pin XCORE $net] x y
    set pins(XCORE_PICK,$net) [list [expr {$x - 0.15 + 0.25}] $y drop]
}

# SPINES AND STRAPS
set bottom [tcl::mathfunc::min {*}[lmap key [array names placed] {lindex $placed($key) 1}]]
set top [tcl::mathfunc::max {*}[lmap key [array names placed] {lindex $placed($key) 3}]]
set strap(VSS) [grid [expr {$bottom - $strap_margin}]]
set strap(VDD) [grid [expr {$top + $strap_margin}]]
set spine_span [list [expr {$strap(VSS) - 1.5}] [expr {$strap(VDD) + 1.5}]]
foreach key [array names spine] {
    set x $spine($key)
    lassign $spine_span low high
    rect m4 [expr {$x - $spine_width / 2.0}] $low [expr {$x + $spine_width / 2.0}] $high
}
foreach net {VSS VDD} {
    set xs [lmap key [array names spine $net,*] {set spine($key)}]
    set y $strap($net)
    rect m5 [expr {[tcl::mathfunc::min {*}$xs] - 1.5}] [expr {$y - 1.5}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 1.5}] [expr {$y + 1.5}]
    foreach x $xs {
        cut via4 $x $y
    }
}

# ROUTES
foreach {net points} $wires {
    wire $net $points
}

# PORTS
set index 0
foreach net $port_order {
    set spec [dict get $ports $net]
    switch -- [lindex $spec 0] {
        pin {
            lassign [pin [lindex $spec 1] [lindex $spec 2]] x y
            stack $x $y m3 m4
            set layer metal4
            set half 0.3
        }
        edge {
            set x [expr {$edge([lindex $spec 1]) + ([lindex $spec 1] eq "left" ? 0.8 : -0.8)}]
            set y [lindex [point [subst [lindex [dict get $wires [lindex $spec 2]] end]]] 1]
            set layer metal5
            set half 0.8
        }
        at {
            lassign $spec - where wire_net band_name band_index
            set y [level $band_name $band_index]
            set x [expr {$where eq "left" ? [lindex [point [subst [lindex [dict get $wires $wire_net] 1]]] 0] : $where}]
            set layer metal5
            set half 0.8
        }
        spine {
            set x $spine([lindex $spec 1],[lindex $spec 2])
            set y [lindex $spine_span 0]
            set y [expr {$y + 2}]
            set layer metal4
            set half 1.0
        }
    }
    box values [grid [expr {$x - $half}]] [grid [expr {$y - $half}]] [grid [expr {$x + $half}]] [grid [expr {$y + $half}]]
    label $net c $layer
    port make [incr index]
}

select top cell
save sukhet
gds write sukhet.gds
quit -noprompt
