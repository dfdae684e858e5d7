source layout/draw.tcl

# SIZES
# A transistor has its finger width, length and number of fingers, a resistor its generator,
# segment length and number of segments in series, a capacitor its width and length.
set size(base)        {10.25 0.5 4}      ;# W = 41, 1/16 of the tail's base leg
set size(leg0)        {5 0.5 1}
set size(leg1)        {5 0.5 2}
set size(leg2)        {5 0.5 4}
set size(base_switch) {5.125 0.15 1}
set size(leg0_switch) {0.625 0.15 1}
set size(leg1_switch) {1.25 0.15 1}
set size(leg2_switch) {2.5 0.15 1}
set size(pair_switch) {4 0.15 1}
set size(half_pair1)  {4.5 0.2 1}
set size(half_pair2)  {4.5 0.2 2}       ;# W = 9
set size(quad)        {3.125 0.15 3}     ;# W = 9.375
set size(margin)      {8 0.15 1}
set size(follower)    {10 0.2 2}         ;# W = 20
set size(follower_sink) {8 0.5 4}        ;# W = 32
set size(hold_n)      {10 1 2}           ;# W = 20
set size(hold_sink)   {9.2 1 2}          ;# W = 18.4
set size(mirror)      {16 0.35 8}        ;# W = 128
set size(mirror_lo)   {16 0.35 2}        ;# W = 32
set size(hold_p)      {20 1 16}          ;# W = 320
set size(inv_n)       {0.42 0.15 1}
set size(inv_p)       {1 0.15 1}
set size(degeneration) {1p41 2.31 1}
set size(srep_low)    {2p85 1.225 1}
set size(srep_high)   {1p41 11.735 1}
set size(margin_a)    {1p41 28.66 1}
set size(margin_b)    {1p41 5.385 1}
set size(hold_res)    {1p41 30.775 1}
set size(decouple)    {30 30}

# KINDS
# Transistors: device, the way out of the outer stripes, inner stripes, gate and ring tie, and
# the side of the gate strap. Resistors: the way out of the ring tie and the side of the first
# segment. Capacitors: the way out of the top plate and of the bottom plate.
array set kind {
    sink   {mos nfet_01v8     down up   down down right}
    stack  {mos nfet_01v8     down up   up   down right}
    switch {mos nfet_01v8     up   up   up   down right}
    quad   {mos nfet_01v8_lvt down up   up   down right}
    mirror {mos pfet_01v8     up   down down up   right}
    ctl_n  {mos nfet_01v8     down up   up   down right}
    ctl_p  {mos pfet_01v8     up   down down up   right}
    res    {res up left}
    cap    {cap down up}
}

# GROUPS
# Instance, kind, size and nets from left to right: outer stripes, inner stripes and gate of a
# transistor, the bottom and top ends of a resistor, the top and bottom plates of a capacitor.
set group(sink) {
    XREPBASE   sink   base          {VSS dac_base IREF}
    XREPLEG0   sink   leg0          {VSS dac_leg0 IREF}
    XREPLEG1   sink   leg1          {VSS dac_leg1 IREF}
    XREPLEG2   sink   leg2          {VSS dac_leg2 IREF}
    XLFS       sink   follower_sink {VSS level IREF}
}
set group(stack) {
    XREPBASESW stack  base_switch   {dac_base mirror_gate VDD}
    XREPLEG0SW stack  leg0_switch   {dac_leg0 mirror_gate code0_on}
    XREPLEG1SW stack  leg1_switch   {dac_leg1 mirror_gate code1_on}
    XREPLEG2SW stack  leg2_switch   {dac_leg2 mirror_gate code2_on}
    XREP1SW    switch pair_switch   {VCMRF rep1_drain en0_on}
    XREP1      stack  half_pair1    {rep1_source rep1_drain VCMRF}
    XREP2SW    switch pair_switch   {VCMRF rep2_drain en1_on}
    XREP2      stack  half_pair2    {SREP rep2_drain VCMRF}
    XREP3SW    switch pair_switch   {VCMRF rep3_drain en2_on}
    XREP3      stack  half_pair2    {SREP rep3_drain VCMRF}
    XLF        stack  follower      {level VDD VCMRF}
    XRMSW      stack  margin        {level margin_tap sel_lin_b}
    XHREF      sink   hold_n        {VSS hold_ref IREF}
    XHSINK     sink   hold_sink     {VSS VCMLO IREF}
    XQREP      quad   quad          {v1_replica VCMLO VCMLO}
}
# The hold pair comes first, so that the mirror's drain drops miss the replica switches' risers
# coming up to the same channel.
set group(mirror) {
    XHREFP     mirror hold_p        {VDD hold_ref hold_ref}
    XHSRC      mirror hold_p        {VDD VHOLD hold_ref}
    XMIRRORLO  mirror mirror_lo     {VDD VCMLO mirror_gate}
    XMIRRORIN  mirror mirror        {VDD mirror_gate mirror_gate}
    XMIRROROUT mirror mirror        {VDD VCMRF mirror_gate}
}
set group(ctl_n) {
    XCODE0INVN ctl_n  inv_n         {VSS code0_b CODE0}
    XCODE0BUFN ctl_n  inv_n         {VSS code0_on code0_b}
    XCODE1INVN ctl_n  inv_n         {VSS code1_b CODE1}
    XCODE1BUFN ctl_n  inv_n         {VSS code1_on code1_b}
    XCODE2INVN ctl_n  inv_n         {VSS code2_b CODE2}
    XCODE2BUFN ctl_n  inv_n         {VSS code2_on code2_b}
    XEN0INVN   ctl_n  inv_n         {VSS en0_b EN0}
    XEN0BUFN   ctl_n  inv_n         {VSS en0_on en0_b}
    XEN1INVN   ctl_n  inv_n         {VSS en1_b EN1}
    XEN1BUFN   ctl_n  inv_n         {VSS en1_on en1_b}
    XEN2INVN   ctl_n  inv_n         {VSS en2_b EN2}
    XEN2BUFN   ctl_n  inv_n         {VSS en2_on en2_b}
    XSELINVN   ctl_n  inv_n         {VSS sel_lin_b SEL_LIN}
    XSELBUFN   ctl_n  inv_n         {VSS sel_lin_on sel_lin_b}
}
set group(ctl_p) {
    XCODE0INVP ctl_p  inv_p         {VDD code0_b CODE0}
    XCODE0BUFP ctl_p  inv_p         {VDD code0_on code0_b}
    XCODE1INVP ctl_p  inv_p         {VDD code1_b CODE1}
    XCODE1BUFP ctl_p  inv_p         {VDD code1_on code1_b}
    XCODE2INVP ctl_p  inv_p         {VDD code2_b CODE2}
    XCODE2BUFP ctl_p  inv_p         {VDD code2_on code2_b}
    XEN0INVP   ctl_p  inv_p         {VDD en0_b EN0}
    XEN0BUFP   ctl_p  inv_p         {VDD en0_on en0_b}
    XEN1INVP   ctl_p  inv_p         {VDD en1_b EN1}
    XEN1BUFP   ctl_p  inv_p         {VDD en1_on en1_b}
    XEN2INVP   ctl_p  inv_p         {VDD en2_b EN2}
    XEN2BUFP   ctl_p  inv_p         {VDD en2_on en2_b}
    XSELINVP   ctl_p  inv_p         {VDD sel_lin_b SEL_LIN}
    XSELBUFP   ctl_p  inv_p         {VDD sel_lin_on sel_lin_b}
}
set group(passive) {
    XRSREPHI   res    srep_high     {VDD SREP}
    XRSREPLO   res    srep_low      {VSS SREP}
    XREP1DEG   res    degeneration  {rep1_source SREP}
    XRMA       res    margin_a      {v1_replica margin_tap}
    XRMB       res    margin_b      {level margin_tap}
    XRH        res    hold_res      {VCMLO VHOLD}
    XCRF0      cap    decouple      {VCMRF VSS}
    XCRF1      cap    decouple      {VCMRF VSS}
    XCLO       cap    decouple      {VCMLO VSS}
    XCHOLD     cap    decouple      {VHOLD VSS}
}

# WELLS
# The quad replica sits in an isolated p-well over deep n-well at VDD, with its body at its source.
set wells {
    v1_replica {XQREP}
}

# FLOOR PLAN
# Rows from the bottom up, each centred, with a channel of metal 2 tracks below and above every
# row. Neighbours in a group are spaced by the gap of their kind, and transistors on one body
# share their guard rings.
set rows {sink stack mirror ctl_n ctl_p passive}
array set gap {mos 1.0 res 1.0 cap 2.0}
set overlap 0.53

# The deep n-well keeps 4.5 um from the p-channel wells in the row above.
array set least_height {C2 7.0}
set nwell_width 1.43
set dnwell_inside 1.03
set nwell_tap [expr {$nwell_width / 2}]
set well_clearance 3.0

# RISERS
# Metal 3 columns beside the rows, from the inside out, joining a net's tracks and ending in its
# pin on the top edge where it is a port.
set risers(left) {
    level none  v1_replica none  rep1_source none  SREP none  margin_tap none  sel_lin_b none
    IREF top  CODE0 top  CODE1 top  CODE2 top  SEL_LIN top  VSS top
}
set risers(right) {
    code0_on none  code1_on none  code2_on none  en0_on none  en1_on none  en2_on none
    EN0 top  EN1 top  EN2 top  VCMRF top  VCMLO top  VHOLD top  VDD top
}
set probes {SREP}           ;# labelled for the testbench
set ports {IREF CODE0 CODE1 CODE2 EN0 EN1 EN2 SEL_LIN VCMRF VCMLO VHOLD VDD VSS}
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

proc well_of {instance} {
    global wells
    foreach {net members} $wells {
        if {$instance in $members} {
            return $net
        }
    }
    return ""
}

proc body_of {instance type} {
    set body [well_of $instance]
    if {$body eq ""} {
        set body [expr {[string match nfet* $type] ? "VSS" : "VDD"}]
    }
    return $body
}

# Nets of a device with the way each leaves it
proc terminals {instance kind_name nets} {
    global kind
    set spec $kind($kind_name)
    switch [lindex $spec 0] {
        mos {
            lassign $spec - type outer inner gate tie
            set body [body_of $instance $type]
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
    # Strap levels and via centres are snapped to the grid, because a via1 rounded to 0.255 um
    # on one side is written to GDS without its cut.
    set high [grid [expr {$yc + $w / 2 - 0.25}]]
    set low [grid [expr {$yc - $w / 2 + 0.25}]]
    if {$nf == 1} {
        array set level [list outer [grid $yc] inner [grid $yc]]
    } elseif {$outer_dir eq $inner_dir || $inner_dir eq "up"} {
        array set level [list outer $low inner $high]
    } else {
        array set level [list outer $high inner $low]
    }
    foreach set {outer inner} parity {0 1} offset {-0.4 0.4} dir [list $outer_dir $inner_dir] net [list $outer_net $inner_net] {
        set xv [grid [expr {$xc + $offset}]]
        set y $level($set)
        set xs {}
        for {set i $parity} {$i <= $nf} {incr i 2} {
            set x [grid [expr {$first + $i * $step}]]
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
    set body [body_of $name $type]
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

# Space between neighbours in a row. Those in different wells have the n-well and the
# clearance to the deep n-well between them.
proc spacing {previous current} {
    global kind gap overlap nwell_width well_clearance
    if {$previous eq ""} {
        return 0
    }
    lassign $previous previous_instance previous_kind
    lassign $current instance kind_name
    if {[well_of $previous_instance] ne [well_of $instance]} {
        return [expr {$nwell_width + $well_clearance}]
    }
    set a $kind($previous_kind)
    set b $kind($kind_name)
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
        set width [expr {$width + [spacing $previous [list $instance $kind_name]] + $w}]
        set height [expr {max($height, $h)}]
        set previous [list $instance $kind_name]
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
cellname rename (UNNAMED) sukhet_bias
load sukhet_bias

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
        foreach {net dir} [terminals $instance $kind_name $nets] {
            if {$dir eq "up"} {
                lappend from_below($above) $net
            } else {
                lappend from_above($below) $net
            }
        }
        if {[well_of $instance] ne ""} {
            lappend from_below($above) VDD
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
set centre [expr {$x_left + $width / 2}]

set y 1.5
foreach band $bands {
    if {[string match C* $band]} {
        set index 0
        foreach net $content($band) {
            set track($band,$net) [expr {$y + 0.5 + $index * $pitch}]
            incr index
        }
        set height [expr {1.0 + max($index - 1, 0) * $pitch}]
        if {[info exists least_height($band)]} {
            set height [expr {max($height, $least_height($band))}]
        }
        set y [expr {$y + $height}]
        continue
    }
    lassign [span $band] span_width height
    set x [expr {$centre - $span_width / 2}]
    set previous ""
    foreach {instance kind_name size_name nets} $group($band) {
        lassign $dim($instance) w h
        set x [expr {$x + [spacing $previous [list $instance $kind_name]]}]
        put $instance [expr {$x + $w / 2}] [expr {$y + $height / 2}]
        set x [expr {$x + $w}]
        set row($instance) $band
        set previous [list $instance $kind_name]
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

# WELLS
# Each p-well is the box of its devices inside an n-well ring over the deep n-well. The ring's
# tap runs along its middle and is tied to VDD in the channel above.
foreach {net members} $wells {
    lassign [enclose [lmap instance $members {bounds $instance}]] x0 y0 x1 y1
    foreach layer {dnwell nwell} grow [list $dnwell_inside $nwell_width] {
        rect $layer [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    }
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    erase nwell
    paint pwell
    set inner [expr {$nwell_tap - 0.085}]
    set outer [expr {$nwell_tap + 0.085}]
    foreach layer {nsd locali nsc} trim {0 0 0.35} {
        rect $layer [expr {$x0 - $outer + $trim}] [expr {$y0 - $outer}] [expr {$x1 + $outer - $trim}] [expr {$y0 - $inner}]
        rect $layer [expr {$x0 - $outer + $trim}] [expr {$y1 + $inner}] [expr {$x1 + $outer - $trim}] [expr {$y1 + $outer}]
        rect $layer [expr {$x0 - $outer}] [expr {$y0 - $outer + $trim}] [expr {$x0 - $inner}] [expr {$y1 + $outer - $trim}]
        rect $layer [expr {$x1 + $inner}] [expr {$y0 - $outer + $trim}] [expr {$x1 + $outer}] [expr {$y1 + $outer - $trim}]
    }
    set xc [expr {($x0 + $x1) / 2}]
    set channel [lindex $bands [expr {[lsearch $bands $row([lindex $members 0])] + 1}]]
    cut mcon $xc [expr {$y1 + $nwell_tap}]
    drop m1 $xc [expr {$y1 + $nwell_tap}] $channel VDD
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
        if {$net in $probes} {
            box values [grid [expr {$x - 0.2}]] [grid [expr {$top - 0.4}]] [grid [expr {$x + 0.2}]] [grid $top]
            label $net c metal3
        }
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
gds write sukhet_bias.gds
quit -noprompt
