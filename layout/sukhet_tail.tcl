# SIZES
# Finger width and length in um, and the number of fingers
set size(unit)     {16 0.5 1}     ;# mirror unit, one finger
set size(sw_base)  {10.25 0.15 8} ;# 2 um for each unit of its leg, 82 in all
set size(sw_leg0)  {10 0.15 1}
set size(sw_leg1)  {10 0.15 2}
set size(sw_leg2)  {10 0.15 4}
set size(inv_n)    {0.42 0.15 1}
set size(inv_p)    {1 0.15 1}

# KINDS
# Device, the way out (up or down) of its outer stripes, inner stripes and gate, the side of
# the gate strap, and the way out of the guard ring's tie
array set kind {
    unit        {nfet_01v8 down up   down right down}
    unit_dummy  {nfet_01v8 down down down right down}
    switch      {nfet_01v8 down up   up   right down}
    ctl_n       {nfet_01v8 up   down up   right down}
    ctl_p       {pfet_01v8 down up   down right up}
}

# MIRROR ARRAY
# Common-centroid map of the 80 unit places, bottom row first. Each row has a dummy at both ends.
# Pairs of places opposite the centre hold one leg, except the four middle places, which take the
# odd unit of the base, leg 0 and the diode and one spare dummy.
set array {
    {C D A B D A B A B A C A A E A C A B B A}
    {A C B B A B B B A X D C A A A A A A A A}
    {A A A A A A A A C A E A B B B A B B C A}
    {A B B A C A E A A C A B A B A D B A D C}
}
array set leg {
    A {XBASE  base_drain}
    B {XLEG2  leg2_drain}
    C {XLEG1  leg1_drain}
    D {XLEG0  leg0_drain}
    E {XDIODE IREF}
    X {DX     VSS}
}

# GROUPS
# Instance, kind, size and nets of the outer stripes, inner stripes and gate, from left to right
set group(switch) {
    XLEG0SW  switch sw_leg0 {leg0_drain TAIL code0_on}
    XLEG1SW  switch sw_leg1 {leg1_drain TAIL code1_on}
    XBASESW  switch sw_base {base_drain TAIL VDD}
    XLEG2SW  switch sw_leg2 {leg2_drain TAIL code2_on}
}
set group(ctl_n) {
    XCODE0INVN ctl_n inv_n {code0_b VSS CODE0}
    XCODE0BUFN ctl_n inv_n {code0_on VSS code0_b}
    XCODE1INVN ctl_n inv_n {code1_b VSS CODE1}
    XCODE1BUFN ctl_n inv_n {code1_on VSS code1_b}
    XCODE2INVN ctl_n inv_n {code2_b VSS CODE2}
    XCODE2BUFN ctl_n inv_n {code2_on VSS code2_b}
}
set group(ctl_p) {
    XCODE0INVP ctl_p inv_p {code0_b VDD CODE0}
    XCODE0BUFP ctl_p inv_p {code0_on VDD code0_b}
    XCODE1INVP ctl_p inv_p {code1_b VDD CODE1}
    XCODE1BUFP ctl_p inv_p {code1_on VDD code1_b}
    XCODE2INVP ctl_p inv_p {code2_b VDD CODE2}
    XCODE2BUFP ctl_p inv_p {code2_on VDD code2_b}
}

# Array rows
foreach key [array names leg] {
    set count($key) 0
}
set row_index 0
foreach places $array {
    incr row_index
    set members [list D${row_index}L unit_dummy unit {VSS VSS VSS}]
    foreach place $places {
        lassign $leg($place) base net
        set gate [expr {$place eq "X" ? "VSS" : "IREF"}]
        set kind_name [expr {$place eq "X" ? "unit_dummy" : "unit"}]
        lappend members ${base}_[incr count($place)] $kind_name unit [list VSS $net $gate]
    }
    lappend members D${row_index}R unit_dummy unit {VSS VSS VSS}
    set group(array$row_index) $members
}

# FLOOR PLAN
# Rows and channels from the bottom up. A channel lists its metal 2 tracks, and nets that share
# a track are listed from left to right. Wires that come up into a channel on metal 3 reach lower
# tracks than those that come down into it. The last array row and the switches have a channel
# each, so that their drain wires never meet.
set legs {base_drain leg0_drain leg1_drain leg2_drain}
set plan [list \
    C0 {IREF VSS} \
    R0 {{centre array1}} \
    C1 [concat $legs IREF VSS] \
    R1 {{centre array2}} \
    C2 [concat $legs IREF VSS] \
    R2 {{centre array3}} \
    C3 [concat $legs IREF VSS] \
    R3 {{centre array4}} \
    C4 [concat $legs IREF] \
    C5 [concat $legs VSS] \
    R4 {{left ctl_n} {centre switch}} \
    C6 {code0_b code1_b code2_b code0_on code1_on code2_on CODE0 CODE1 CODE2 VDD TAIL} \
    R5 {{left ctl_p}} \
    C7 {VDD} \
]
set ports {IREF TAIL CODE0 CODE1 CODE2 VDD VSS}
array set track_width {VSS 1.2 TAIL 1.2}  ;# keeps the sources along a row within 1 mV
set space 0.4         ;# between tracks
set overlap 0.53      ;# neighbours share one side of their guard rings
set gap 7             ;# from the code buffers to the array, room for the leg risers
set pad 2             ;# supply and tail pins; the others are half as wide

# Offsets from a device's bounding box to its guard ring, and from the ring to the outer
# stripes and to the gate contacts, as the kit's generator draws them
set ring 0.265
set to_stripe 0.57
set to_gate 0.51

# DRAWING
source layout/draw.tcl

# A vertical wire from (x, y) to the net's track in a channel, with its via there
proc drop {layer x y channel net} {
    global track reach landing
    if {![info exists track($channel,$net)]} {
        error "$net has no track in $channel"
    }
    set target $track($channel,$net)
    set half [expr {$layer eq "m3" ? 0.2 : 0.13}]
    rect $layer [expr {$x - $half}] [expr {min($y, $target) - 0.2}] [expr {$x + $half}] [expr {max($y, $target) + 0.2}]
    cut [expr {$layer eq "m3" ? "via2" : "via1"}] $x $target
    lappend reach($channel,$net) [expr {$x - 0.3}] [expr {$x + 0.3}]
    lappend landing($channel,$net,$layer) $x
}

# Each device is generated away from the others, since Magic refuses to place a cell on an
# equal one
proc make {name kind_name size_name} {
    global kind size made
    set spot [expr {-100 - 50 * [incr made]}]
    box values $spot -100 $spot -100
    lassign $size($size_name) w l nf
    magic::gencell sky130::sky130_fd_pr__[lindex $kind($kind_name) 0] $name w $w l $l nf $nf
    lassign [bounds $name] x0 y0 x1 y1
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

proc span {name} {
    global group dim overlap
    set width $overlap
    set height 0
    foreach {instance kind_name size_name nets} $group($name) {
        lassign $dim($instance) w h
        set width [expr {$width + $w - $overlap}]
        set height [expr {max($height, $h)}]
    }
    return [list $width $height]
}

# Straps the stripes and gates of a transistor and takes each terminal to its channel
proc wire_mos {name kind_name size_name nets below above} {
    global kind size ring to_stripe to_gate
    lassign $kind($kind_name) type outer_dir inner_dir gate_dir side tie_dir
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
    set body [expr {[string match nfet* $type] ? "VSS" : "VDD"}]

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
    # Fingers take their gate contacts at the top and the bottom in turn, so both rows are joined
    # over the guard ring.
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
    set yt [expr {$tie_dir eq "up" ? $y1 - $ring : $y0 + $ring}]
    cut mcon $xc $yt
    drop m1 $xc $yt $channel($tie_dir) $body
}

# START
file mkdir build/layout
cd build/layout
units microns
drc off
cellname rename (UNNAMED) sukhet_tail
load sukhet_tail

# DEVICES
foreach name [array names group] {
    foreach {instance kind_name size_name nets} $group($name) {
        set dim($instance) [make $instance $kind_name $size_name]
    }
}
set edge [expr {[lindex [span array1] 0] / 2}]
set axis [expr {[lindex [span ctl_n] 0] + $gap + $edge}]

# ROWS AND CHANNELS
set y 0
set bands {}
foreach {band content} $plan {
    lappend bands $band
    if {[string match C* $band]} {
        set y [expr {$y + 0.3}]
        foreach entry $content {
            set width 0.4
            foreach net $entry {
                if {[info exists track_width($net)]} {
                    set width [expr {max($width, $track_width($net))}]
                }
            }
            set y [expr {$y + $space / 2 + $width / 2}]
            foreach net $entry {
                set track($band,$net) $y
                set half($band,$net) [expr {$width / 2}]
            }
            set y [expr {$y + $width / 2 + $space / 2}]
        }
        set y [expr {$y + 0.3}]
        continue
    }
    set height 0
    foreach part $content {
        set height [expr {max($height, [lindex [span [lindex $part 1]] 1])}]
    }
    foreach part $content {
        lassign $part where name
        set x [expr {$where eq "left" ? 0 : $axis - [lindex [span $name] 0] / 2}]
        foreach {instance kind_name size_name nets} $group($name) {
            lassign $dim($instance) w h
            put $instance [expr {$x + $w / 2}] [expr {$y + $height / 2}]
            set x [expr {$x + $w - $overlap}]
            set row($instance) $band
        }
    }
    set y [expr {$y + $height}]
}
set pin_bottom [expr {$y + 0.5}]

# TERMINALS
foreach name [array names group] {
    foreach {instance kind_name size_name nets} $group($name) {
        set index [lsearch $bands $row($instance)]
        set below [lindex $bands [expr {$index - 1}]]
        set above [lindex $bands [expr {$index + 1}]]
        wire_mos $instance $kind_name $size_name $nets $below $above
    }
}

# Wires of one net that land close together on a track are joined to clear the spacing rules.
foreach key [array names landing] {
    lassign [split $key ,] band net layer
    set width [expr {$layer eq "m3" ? 0.2 : 0.13}]
    set gap_rule [expr {$layer eq "m3" ? 0.3 : 0.14}]
    set xs [lsort -real $landing($key)]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 2 * $width + $gap_rule} {
            rect $layer [expr {$a - $width}] [expr {$track($band,$net) - 0.2}] [expr {$b + $width}] [expr {$track($band,$net) + 0.2}]
        }
    }
}

# RISERS
# Metal 3 beside the rows. The leg drains and ground join their channels at the left of the
# array. Ground and the reference also rise at the right to their pins, and the code inputs,
# the supply and the tail rise between the code buffers and the switches. Each is a net, the
# channels that it joins (top is its pin), its centre and its width.
set array_left [expr {$axis - $edge}]
set array_right [expr {$axis + $edge}]
set inner_left [expr {[lindex [span ctl_n] 0] + 1}]
set risers [list \
    VSS        {C0 C1 C2 C3 C5}           [expr {$array_left - 1.1}]  1.2 \
    base_drain {C1 C2 C3 C4 C5}           [expr {$array_left - 2.3}]  0.4 \
    leg0_drain {C1 C2 C3 C4 C5}           [expr {$array_left - 3.1}]  0.4 \
    leg1_drain {C1 C2 C3 C4 C5}           [expr {$array_left - 3.9}]  0.4 \
    leg2_drain {C1 C2 C3 C4 C5}           [expr {$array_left - 4.7}]  0.4 \
    VSS        {C0 C1 C2 C3 C5 top}       [expr {$array_right + 1.5}] $pad \
    IREF       {C0 C1 C2 C3 C4 top}       [expr {$array_right + 4}]   1 \
    VDD        {C6 C7 top}                [expr {$inner_left + 1}]    $pad \
    CODE0      {C6 top}                   [expr {$inner_left + 3.5}]  1 \
    CODE1      {C6 top}                   [expr {$inner_left + 5.5}]  1 \
    CODE2      {C6 top}                   [expr {$inner_left + 7.5}]  1 \
    TAIL       {C6 top}                   $axis                       3 \
]
foreach {net channels x width} $risers {
    set ys {}
    set w [expr {$width / 2.0}]
    foreach channel $channels {
        if {$channel eq "top"} {
            lappend ys [expr {$pin_bottom + $pad}]
            set pin($net) [list $x [expr {$pin_bottom + $pad / 2.0}]]
            continue
        }
        set yt $track($channel,$net)
        set h $half($channel,$net)
        lappend ys [expr {$yt - $h}] [expr {$yt + $h}]
        rect via2 [expr {$x - $w + 0.06}] [expr {$yt - $h + 0.06}] [expr {$x + $w - 0.06}] [expr {$yt + $h - 0.06}]
        lappend reach($channel,$net) [expr {$x - $w - 0.1}] [expr {$x + $w + 0.1}]
    }
    rect m3 [expr {$x - $w}] [tcl::mathfunc::min {*}$ys] [expr {$x + $w}] [tcl::mathfunc::max {*}$ys]
}

# TRACKS
foreach {band content} $plan {
    if {![string match C* $band]} continue
    foreach entry $content {
        set last -1e9
        foreach net $entry {
            if {![info exists reach($band,$net)]} {
                error "nothing reaches $net in $band"
            }
            set from [tcl::mathfunc::min {*}$reach($band,$net)]
            set to [tcl::mathfunc::max {*}$reach($band,$net)]
            if {$from < $last + 0.3} {
                error "$net runs into its neighbour on its track in $band"
            }
            set last $to
            set y $track($band,$net)
            set h $half($band,$net)
            rect m2 $from [expr {$y - $h}] $to [expr {$y + $h}]
        }
    }
}

# PORTS
# Pads on metal 3 along the top edge, numbered in the schematic's order
set index 0
foreach port $ports {
    lassign $pin($port) x y
    set w [expr {$port in {VDD VSS TAIL} ? $pad / 2.0 : $pad / 4.0}]
    rect m3 [expr {$x - $w}] $pin_bottom [expr {$x + $w}] [expr {$pin_bottom + $pad}]
    box values [grid [expr {$x - 0.4}]] [grid [expr {$y - 0.4}]] [grid [expr {$x + 0.4}]] [grid [expr {$y + 0.4}]]
    label $port c metal3
    port make [incr index]
    puts "PIN $port m3 [format %.3f $x] [format %.3f $y]"
}

select top cell
writeall force
gds write sukhet_tail.gds
quit -noprompt
