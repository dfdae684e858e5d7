source layout/draw.tcl

# SIZES
# A transistor has its finger width, length and number of fingers, a resistor its generator,
# segment length and number of segments in series, a capacitor its width and length.
set size(switch1) {6 0.15 2}         ;# W = 12
set size(switch2) {6 0.15 4}         ;# W = 24
set size(inv_n)   {0.42 0.15 1}
set size(inv_p)   {1 0.15 1}
set size(buf_n)   {1 0.15 1}
set size(buf_p)   {2 0.15 1}
set size(bias)    {0p35 50 41}       ;# 2050 um, 2 MOhm
set size(pin)     {1p41 42.75 1}
set size(unit)    {22 22}
set size(half)    {22 21.73}         ;# two in parallel for the 31 um square of 2 pF, beyond the generator's 30 um

# KINDS
# Transistors: device, the way out of the outer stripes, inner stripes, gate and ring tie, and
# the side of the gate strap. Resistors: the way out of the ring tie and the side of the first
# segment. Capacitors: the way out of the top plate and of the bottom plate.
array set kind {
    switch_p {mos nfet_01v8 down up   down down left}
    switch_n {mos nfet_01v8 down up   down down right}
    ctl_n    {mos nfet_01v8 down up   up   down right}
    ctl_p    {mos pfet_01v8 up   down down up   right}
    res_p    {res up left}
    res_n    {res up right}
    cap      {cap down up}
}

# GROUPS
# Instance, kind, size and nets from left to right: outer stripes, inner stripes and gate of a
# transistor, the bottom and top ends of a resistor, the top and bottom plates of a capacitor.
set group(switch) {
    XS3P  switch_p switch2 {RFP A3P E2}
    XS2P  switch_p switch2 {RFP A2P E1}
    XS1P  switch_p switch1 {RFP A1P E0}
    XS1N  switch_n switch1 {RFN A1N E0}
    XS2N  switch_n switch2 {RFN A2N E1}
    XS3N  switch_n switch2 {RFN A3N E2}
}
set group(cap) {
    XC3PA cap      half    {A3P G3P}
    XC3PB cap      half    {A3P G3P}
    XC2PA cap      half    {A2P G2P}
    XC2PB cap      half    {A2P G2P}
    XC1P  cap      unit    {A1P G1P}
    XC1N  cap      unit    {A1N G1N}
    XC2NB cap      half    {A2N G2N}
    XC2NA cap      half    {A2N G2N}
    XC3NB cap      half    {A3N G3N}
    XC3NA cap      half    {A3N G3N}
}
set group(res) {
    XRPP  res_p    pin     {RFP VSS}
    XR3P  res_p    bias    {G3P VCMRF}
    XR2P  res_p    bias    {G2P VCMRF}
    XR1P  res_p    bias    {G1P VCMRF}
    XR1N  res_n    bias    {G1N VCMRF}
    XR2N  res_n    bias    {G2N VCMRF}
    XR3N  res_n    bias    {G3N VCMRF}
    XRPN  res_n    pin     {RFN VSS}
}
set group(ctl_n) {
    XI0N  ctl_n    inv_n   {VSS E0B EN0}
    XB0N  ctl_n    buf_n   {VSS E0 E0B}
    XI1N  ctl_n    inv_n   {VSS E1B EN1}
    XB1N  ctl_n    buf_n   {VSS E1 E1B}
    XI2N  ctl_n    inv_n   {VSS E2B EN2}
    XB2N  ctl_n    buf_n   {VSS E2 E2B}
}
set group(ctl_p) {
    XI0P  ctl_p    inv_p   {VDD E0B EN0}
    XB0P  ctl_p    buf_p   {VDD E0 E0B}
    XI1P  ctl_p    inv_p   {VDD E1B EN1}
    XB1P  ctl_p    buf_p   {VDD E1 E1B}
    XI2P  ctl_p    inv_p   {VDD E2B EN2}
    XB2P  ctl_p    buf_p   {VDD E2 E2B}
}

# FLOOR PLAN
# Rows from the bottom up, each centred on the P/N axis, with a channel of metal 2 tracks below
# and above every row. Neighbours in a group are spaced by the gap of their kind, and transistors
# on one body share their guard rings.
set rows {switch cap res ctl_n ctl_p}
array set gap {mos 1.0 res 1.0 cap 2.0}
set overlap 0.53

# RISERS
# Metal 3 columns beside the rows, from the inside out, joining a net's tracks and ending in its
# pin on the top or bottom edge where it is a port.
set risers(left) {
    E0 none  E1 none  E2 none
    G1P top  G2P top  G3P top  RFP bottom
    EN0 top  EN1 top  EN2 top  VSS top
}
set risers(right) {
    E0 none  E1 none  E2 none
    G1N top  G2N top  G3N top  RFN bottom
    VCMRF top  VDD top  VSS none
}
set ports {RFP RFN G1P G1N G2P G2N G3P G3N VCMRF EN0 EN1 EN2 VDD VSS}
set wide_pins {VDD VSS}
set pitch 0.8

# Other metal 3 keeps 1.2 um from a bottom plate and 1.34 um from a top plate, so a row of
# capacitors is taller than its plates by this much on each side.
set plate_clearance 1.6

# Offsets from a device's bounding box to its guard ring, and from the ring to the outer
# stripes and to the gate contacts, as the kit's generator draws them
set ring 0.265
set to_stripe 0.57
set to_gate 0.51

# DRAWING
# Each device is generated away from the others, since Magic refuses to place a cell on an
# equal one.
proc make {name kind_name size_name} {
    global kind size made plate_clearance
    set spot [expr {-1000 - 100 * [incr made]}]
    box values $spot -1000 $spot -1000
    switch [lindex $kind($kind_name) 0] {
        mos {
            lassign $size($size_name) w l nf
            if {$nf > 1 && $w < 1.1} {
                error "$name: fingers of $w um leave no room for two straps"
            }
            magic::gencell sky130::sky130_fd_pr__[lindex $kind($kind_name) 1] $name w $w l $l nf $nf
        }
        res {
            lassign $size($size_name) type l nx
            magic::gencell sky130::sky130_fd_pr__res_high_po_$type $name l $l nx $nx
        }
        cap {
            lassign $size($size_name) w l
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
        }
    }
    lassign [bounds $name] x0 y0 x1 y1
    set margin [expr {[lindex $kind($kind_name) 0] eq "cap" ? 2 * $plate_clearance : 0}]
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0 + $margin}]]
}

# Nets of a device with the way each leaves it
proc terminals {kind_name nets} {
    global kind
    set spec $kind($kind_name)
    switch [lindex $spec 0] {
        mos {
            lassign $spec - type outer inner gate tie
            set body [expr {[string match nfet* $type] ? "VSS" : "VDD"}]
            return [list [lindex $nets 0] $outer [lindex $nets 1] $inner [lindex $nets 2] $gate $body $tie]
        }
        res {
            return [list [lindex $nets 0] down [lindex $nets 1] up VSS [lindex $spec 1]]
        }
        cap {
            return [list [lindex $nets 0] [lindex $spec 1] [lindex $nets 1] [lindex $spec 2]]
        }
    }
}

# A vertical wire from (x, y) to the net's track in a channel, with its via there
proc drop {layer x y channel net} {
    global track reach landing verticals
    if {![info exists track($channel,$net)]} {
        error "$net has no track in $channel"
    }
    set target $track($channel,$net)
    set half [expr {$layer eq "m3" ? 0.2 : 0.13}]
    set bottom [expr {min($y, $target) - 0.2}]
    set top [expr {max($y, $target) + 0.2}]
    rect $layer [expr {$x - $half}] $bottom [expr {$x + $half}] $top
    cut [expr {$layer eq "m3" ? "via2" : "via1"}] $x $target
    lappend reach($channel,$net) $x
    lappend landing($channel,$net,$layer) $x
    lappend verticals($layer) [list $net [expr {$x - $half}] $bottom [expr {$x + $half}] $top]
}

# Straps the stripes and gates of a transistor and takes each terminal to its channel
proc wire_mos {name kind_name size_name nets below above} {
    global kind size ring to_stripe to_gate
    lassign $kind($kind_name) - type outer_dir inner_dir gate_dir tie_dir side
    lassign $size($size_name) w l nf
    lassign $nets outer_net inner_net gate_net
    lassign [bounds $name] x0 y0 x1 y1
    set channel(up) $above
    set channel(down) $below
    set xc [expr {($x0 + $x1) / 2}]
    set yc [expr {($y0 + $y1) / 2}]
    set left [expr {$x0 + $ring}]
    set right [expr {$x1 - $ring}]
    set first [expr {$left + $to_stripe}]
    set step [expr {($right - $to_stripe - $first) / $nf}]

    # SOURCE AND DRAIN STRAPS
    set high [expr {$yc + $w / 2 - 0.25}]
    set low [expr {$yc - $w / 2 + 0.25}]
    if {$nf == 1} {
        array set level [list outer $yc inner $yc]
    } elseif {$outer_dir eq $inner_dir || $inner_dir eq "up"} {
        array set level [list outer $low inner $high]
    } else {
        array set level [list outer $high inner $low]
    }
    foreach set {outer inner} parity {0 1} offset {-0.4 0.4} dir [list $outer_dir $inner_dir] net [list $outer_net $inner_net] {
        set xv [expr {$xc + $offset}]
        set y $level($set)
        set xs {}
        for {set i $parity} {$i <= $nf} {incr i 2} {
            set x [expr {$first + $i * $step}]
            lappend xs $x
            rect m1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
            cut via1 $x $y
        }
        rect m2 [expr {min([lindex $xs 0] - 0.13, $xv - 0.2)}] [expr {$y - 0.2}] \
            [expr {max([lindex $xs end] + 0.13, $xv + 0.2)}] [expr {$y + 0.2}]
        cut via2 $xv $y
        drop m3 $xv $y $channel($dir) $net
    }

    # GATE STRAP
    set xg [expr {$side eq "right" ? $right : $left}]
    set top [expr {$y1 - $ring - $to_gate}]
    set bottom [expr {$y0 + $ring + $to_gate}]
    set xs [list $xg [expr {$first + 0.5 * $step}] [expr {$first + ($nf - 0.5) * $step}]]
    foreach y [list $top $bottom] {
        rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}] [expr {$y - 0.115}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.145}] [expr {$y + 0.115}]
    }
    rect m1 [expr {$xg - 0.13}] [expr {$bottom - 0.115}] [expr {$xg + 0.13}] [expr {$top + 0.115}]
    drop m1 $xg [expr {$gate_dir eq "up" ? $top : $bottom}] $channel($gate_dir) $gate_net

    # RING TIE
    set body [expr {[string match nfet* $type] ? "VSS" : "VDD"}]
    set yt [expr {$tie_dir eq "up" ? $y1 - $ring : $y0 + $ring}]
    cut mcon $xc $yt
    drop m1 $xc $yt $channel($tie_dir) $body
}

# Joins the segments of a resistor in series, alternately at the top and the bottom, and takes
# the free ends to the channels below and above
proc wire_res {name size_name nets tie_dir first_side below above} {
    global ring size
    lassign [bounds $name] x0 y0 x1 y1
    lassign $size($size_name) type l nx
    set w [string map {p .} $type]
    set pitch [expr {$w + 0.48}]
    set xc [expr {($x0 + $x1) / 2}]
    set yc [expr {($y0 + $y1) / 2}]
    set sign [expr {$first_side eq "left" ? 1 : -1}]
    set xs {}
    for {set i 0} {$i < $nx} {incr i} {
        lappend xs [expr {$xc + $sign * ($i - ($nx - 1) / 2.0) * $pitch}]
    }
    set end [expr {$l / 2 + 1.0}]
    set half [expr {$w / 2 - 0.05}]
    for {set i 0} {$i < $nx - 1} {incr i} {
        set a [lindex $xs $i]
        set b [lindex $xs [expr {$i + 1}]]
        set y [expr {$yc + ($i % 2 == 0 ? $end : -$end)}]
        rect m1 [expr {min($a, $b) - $half}] [expr {$y - 0.8}] [expr {max($a, $b) + $half}] [expr {$y + 0.8}]
    }
    drop m1 [lindex $xs 0] [expr {$yc - $end}] $below [lindex $nets 0]
    drop m1 [lindex $xs end] [expr {$yc + ($nx % 2 == 1 ? $end : -$end)}] $above [lindex $nets 1]

    # RING TIE
    set xt [expr {$first_side eq "left" ? $x1 - $ring : $x0 + $ring}]
    set yt [expr {$tie_dir eq "up" ? $y1 - $ring - 1.0 : $y0 + $ring + 1.0}]
    cut mcon $xt $yt
    drop m1 $xt $yt [expr {$tie_dir eq "up" ? $above : $below}] VSS
}

# Takes the bottom plate out on metal 3 and the top plate on a metal 4 tab to a via just
# beyond the bottom plate
proc wire_cap {name kind_name size_name nets below above} {
    global kind size plate_clearance
    lassign $kind($kind_name) - top_dir bottom_dir
    lassign [bounds $name] x0 y0 x1 y1
    lassign $size($size_name) w l
    set xm [expr {$x0 + 0.2 + $w / 2}]
    set channel(up) $above
    set channel(down) $below
    set edge(up) $y1
    set edge(down) $y0
    set sign(up) 1
    set sign(down) -1

    set yv [expr {$edge($top_dir) + $sign($top_dir) * $plate_clearance}]
    set inner [expr {$edge($top_dir) - $sign($top_dir) * 1.0}]
    rect m4 [expr {$xm - 0.3}] [expr {min($yv, $inner) - 0.2}] [expr {$xm + 0.3}] [expr {max($yv, $inner) + 0.2}]
    rect via3 [expr {$xm - 0.16}] [expr {$yv - 0.16}] [expr {$xm + 0.16}] [expr {$yv + 0.16}]
    drop m3 $xm $yv $channel($top_dir) [lindex $nets 0]

    drop m3 $xm [expr {$edge($bottom_dir) - $sign($bottom_dir) * 0.2}] $channel($bottom_dir) [lindex $nets 1]
}

# Space between neighbours in a row
proc spacing {previous current} {
    global kind gap overlap
    if {$previous eq ""} {
        return 0
    }
    set a $kind($previous)
    set b $kind($current)
    if {[lindex $a 0] eq "mos" && [lindex $b 0] eq "mos" && [lindex $a 1] eq [lindex $b 1]} {
        return [expr {-$overlap}]
    }
    return [expr {max($gap([lindex $a 0]), $gap([lindex $b 0]))}]
}

proc span {name} {
    global group dim
    set width 0
    set height 0
    set previous ""
    foreach {instance kind_name size_name nets} $group($name) {
        lassign $dim($instance) w h
        set width [expr {$width + [spacing $previous $kind_name] + $w}]
        set height [expr {max($height, $h)}]
        set previous $kind_name
    }
    return [list $width $height]
}

# Metal of two nets that comes closer than its spacing rule
proc clashes {layer space} {
    global verticals
    set found {}
    set items $verticals($layer)
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $items $i] net x0 y0 x1 y1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $items $j] other u0 v0 u1 v1
            if {$net ne $other && $u0 < $x1 + $space && $x0 < $u1 + $space && $v0 < $y1 + $space && $y0 < $v1 + $space} {
                lappend found "$layer $net/$other at [format %.2f $x0] [format %.2f $y0]"
            }
        }
    }
    return $found
}

# START
file mkdir build/layout
cd build/layout
units microns
drc off
cellname rename (UNNAMED) sukhet_rfin
load sukhet_rfin

# DEVICES
foreach name $rows {
    foreach {instance kind_name size_name nets} $group($name) {
        set dim($instance) [make $instance $kind_name $size_name]
    }
}

# CHANNEL CONTENTS
# Tracks reached from the row below lie under those reached from the row above, so that wires
# coming up and going down never overlap.
set bands {}
foreach name $rows {
    lappend bands C[expr {[llength $bands] / 2}] $name
}
lappend bands C[llength $rows]
foreach index [lsearch -all -glob $bands C*] {
    set channel [lindex $bands $index]
    set from_below($channel) {}
    set from_above($channel) {}
}
set index 0
foreach name $rows {
    set below C$index
    set above C[incr index]
    foreach {instance kind_name size_name nets} $group($name) {
        foreach {net dir} [terminals $kind_name $nets] {
            if {$dir eq "up"} {
                lappend from_below($above) $net
            } else {
                lappend from_above($below) $net
            }
        }
    }
}
foreach channel [array names from_below] {
    set under [lsort -unique $from_below($channel)]
    set over [lsort -unique $from_above($channel)]
    set order {}
    foreach net $under {
        if {$net ni $over} {lappend order $net}
    }
    foreach net $under {
        if {$net in $over} {lappend order $net}
    }
    foreach net $over {
        if {$net ni $under} {lappend order $net}
    }
    set content($channel) $order
}

# ROWS AND CHANNELS
set width 0
foreach name $rows {
    set width [expr {max($width, [lindex [span $name] 0])}]
}
foreach side {left right} {
    set total 0
    foreach {net end} $risers($side) {
        set pad [expr {$net in $wide_pins ? 2.0 : 1.0}]
        set step [expr {$end eq "none" ? 0.8 : $pad + 0.4}]
        lappend column_width($side) $step
        set total [expr {$total + $step}]
    }
    set margin($side) $total
}
set x_left [expr {$margin(left) + 1.5}]
set axis [expr {$x_left + $width / 2}]

set y 1.5
foreach band $bands {
    if {[string match C* $band]} {
        set index 0
        foreach net $content($band) {
            set track($band,$net) [expr {$y + 0.5 + $index * $pitch}]
            incr index
        }
        set y [expr {$y + 1.0 + max($index - 1, 0) * $pitch}]
        continue
    }
    lassign [span $band] span_width height
    set x [expr {$axis - $span_width / 2}]
    set previous ""
    foreach {instance kind_name size_name nets} $group($band) {
        lassign $dim($instance) w h
        set x [expr {$x + [spacing $previous $kind_name]}]
        put $instance [expr {$x + $w / 2}] [expr {$y + $height / 2}]
        set x [expr {$x + $w}]
        set row($instance) $band
        set previous $kind_name
    }
    set y [expr {$y + $height}]
}
set y_top $y

# One n-well over each row's p-channel devices, to close the notches between their wells
foreach name $rows {
    set boxes {}
    foreach {instance kind_name size_name nets} $group($name) {
        if {[lindex $kind($kind_name) 1] eq "pfet_01v8"} {
            lappend boxes [bounds $instance]
        }
    }
    if {$boxes ne ""} {
        rect nwell {*}[enclose $boxes]
    }
}

# TERMINALS
foreach name $rows {
    set index [lsearch $bands $name]
    set below [lindex $bands [expr {$index - 1}]]
    set above [lindex $bands [expr {$index + 1}]]
    foreach {instance kind_name size_name nets} $group($name) {
        switch [lindex $kind($kind_name) 0] {
            mos {wire_mos $instance $kind_name $size_name $nets $below $above}
            res {wire_res $instance $size_name $nets {*}[lrange $kind($kind_name) 1 2] $below $above}
            cap {wire_cap $instance $kind_name $size_name $nets $below $above}
        }
    }
}

# Wires of one net that land close together on a track are joined to clear the spacing rules.
foreach key [array names landing] {
    lassign [split $key ,] band net layer
    set half [expr {$layer eq "m3" ? 0.2 : 0.13}]
    set space [expr {$layer eq "m3" ? 0.3 : 0.14}]
    set xs [lsort -real $landing($key)]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 2 * $half + $space} {
            rect $layer [expr {$a - $half}] [expr {$track($band,$net) - 0.2}] [expr {$b + $half}] [expr {$track($band,$net) + 0.2}]
        }
    }
}

# RISERS AND PINS
foreach side {left right} {
    set x [expr {$side eq "left" ? $x_left - 1.5 : $x_left + $width + 1.5}]
    set sign [expr {$side eq "left" ? -1 : 1}]
    foreach {net end} $risers($side) step $column_width($side) {
        set x [expr {$x + $sign * $step / 2}]
        set ys {}
        foreach key [array names track *,$net] {
            set channel [lindex [split $key ,] 0]
            lappend ys $track($key)
            lappend reach($key) $x
            cut via2 $x $track($key)
        }
        if {$ys eq ""} {
            error "$net has no track for its riser"
        }
        set bottom [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set top [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        set half [expr {($net in $wide_pins ? 2.0 : 1.0) / 2}]
        if {$end eq "top"} {
            set top [expr {$y_top + 1.5}]
            set pin($net) [list [expr {$x - $half}] [expr {$y_top + 0.5}] [expr {$x + $half}] $top]
        } elseif {$end eq "bottom"} {
            set bottom 0
            set pin($net) [list [expr {$x - $half}] 0 [expr {$x + $half}] 1.0]
        }
        rect m3 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] $top
        lappend verticals(m3) [list $net [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] $top]
        if {[info exists pin($net)] && $end ne "none"} {
            rect m3 {*}$pin($net)
            lappend verticals(m3) [list $net {*}$pin($net)]
        }
        set x [expr {$x + $sign * $step / 2}]
    }
}

# TRACKS
foreach key [array names track] {
    if {![info exists reach($key)]} {
        error "nothing reaches [lindex [split $key ,] 1] in [lindex [split $key ,] 0]"
    }
    lassign [split $key ,] channel net
    set others [array names track *,$net]
    if {[llength $others] > 1 && $net ni [dict keys "$risers(left) $risers(right)"]} {
        error "$net lies in [llength $others] channels and has no riser"
    }
    set y $track($key)
    rect m2 [expr {[tcl::mathfunc::min {*}$reach($key)] - 0.3}] [expr {$y - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$reach($key)] + 0.3}] [expr {$y + 0.2}]
}

set problems [concat [clashes m1 0.14] [clashes m3 0.3]]
if {$problems ne ""} {
    error "wires too close:\n[join $problems \n]"
}

# PORTS
set index 0
foreach port $ports {
    box values {*}[lmap value $pin($port) {grid $value}]
    label $port c metal3
    port make [incr index]
}

select top cell
writeall force
gds write sukhet_rfin.gds
quit -noprompt
