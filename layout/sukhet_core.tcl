# SIZES
# Finger width and length in um, and the number of fingers
set size(unit)         {6 0.2 6}        ;# transconductor unit, W = 36
set size(unit_dummy)   {6 0.2 2}
set size(quad)         {5 0.15 30}      ;# switching quad, W = 150
set size(quad_dummy)   {5 0.15 2}
set size(switch)       {7.5 0.15 20}    ;# load switch, W = 150
set size(switch_dummy) {7.5 0.15 2}
set size(inv_n)        {0.42 0.15 1}
set size(inv_p)        {1 0.15 1}
set size(sel_n)        {1 0.15 1}
set size(sel_p)        {2 0.15 1}
set size(drive_n)      {2 0.15 1}
set size(drive_p)      {4 0.15 1}
set size(shunt)        {1 0.15 1}
set size(res)          {sky130_fd_pr__res_high_po_5p73 0.51} ;# the generator is named by its width

# KINDS
# Device, the way out (up or down) of its outer stripes, inner stripes and gate, the side of
# the gate strap, and the way out of the guard ring's tie. The quad's right well takes the flipped
# kinds, so that no two gate wires meet in the channel between the quad rows.
array set kind {
    gm              {nfet_01v8     down up   down right down}
    gm_dummy        {nfet_01v8     down down down right down}
    quad_low        {nfet_01v8_lvt down up   up   right down}
    quad_low_flip   {nfet_01v8_lvt down up   up   left  down}
    quad_high       {nfet_01v8_lvt up   down down left  down}
    quad_high_flip  {nfet_01v8_lvt up   down down right down}
    quad_dummy      {nfet_01v8_lvt down down down left  down}
    quad_dummy_flip {nfet_01v8_lvt down down down right down}
    switch          {pfet_01v8     down up   down right down}
    switch_dummy    {pfet_01v8     down down down right down}
    ctl_n           {nfet_01v8     up   down up   right down}
    ctl_p           {pfet_01v8     down up   down right up}
}

# GROUPS
# Instance, kind, size and nets of the outer stripes, inner stripes and gate, from left to right.
# A resistor has the nets of its left and right ends.
set group(res) {
    DR0   res             res          {VSS VSS}
    XRS1P res             res          {TAIL S1P}
    XRS1N res             res          {S1N TAIL}
    DR1   res             res          {VSS VSS}
}
set group(gm) {
    DM0   gm_dummy        unit_dummy   {VSS VSS VSS}
    XM3PA gm              unit         {TAIL V1P G3P}
    XM2NA gm              unit         {TAIL V1N G2N}
    XM2PA gm              unit         {TAIL V1P G2P}
    XM3NA gm              unit         {TAIL V1N G3N}
    XM1P  gm              unit         {S1P V1P G1P}
    XM1N  gm              unit         {S1N V1N G1N}
    XM3NB gm              unit         {TAIL V1N G3N}
    XM2PB gm              unit         {TAIL V1P G2P}
    XM2NB gm              unit         {TAIL V1N G2N}
    XM3PB gm              unit         {TAIL V1P G3P}
    DM1   gm_dummy        unit_dummy   {VSS VSS VSS}
}
set group(quad_low) {
    DQ0   quad_dummy      quad_dummy   {V1P V1P V1P}
    XQ1   quad_low        quad         {OUTP V1P LOGP}
    XQ4   quad_low_flip   quad         {OUTP V1N LOGN}
    DQ1   quad_dummy_flip quad_dummy   {V1N V1N V1N}
}
set group(quad_high) {
    DQ2   quad_dummy      quad_dummy   {V1P V1P V1P}
    XQ2   quad_high       quad         {OUTN V1P LOGN}
    XQ3   quad_high_flip  quad         {OUTN V1N LOGP}
    DQ3   quad_dummy_flip quad_dummy   {V1N V1N V1N}
}
set group(switch) {
    DP0   switch_dummy    switch_dummy {VDD VDD VDD}
    XPGP  switch          switch       {VDD RGP SL}
    XPLP  switch          switch       {VDD RLP SLB}
    XPLN  switch          switch       {VDD RLN SLB}
    XPGN  switch          switch       {VDD RGN SL}
    DP1   switch_dummy    switch_dummy {VDD VDD VDD}
}
set group(ctl_n) {
    XI0N  ctl_n           inv_n        {E0B VSS EN0}
    XI1N  ctl_n           inv_n        {E1B VSS EN1}
    XI2N  ctl_n           inv_n        {E2B VSS EN2}
    XISN  ctl_n           sel_n        {SLB VSS SEL_LIN}
    XBSN  ctl_n           drive_n      {SL VSS SLB}
    XH1P  ctl_n           shunt        {G1P VSS E0B}
    XH1N  ctl_n           shunt        {G1N VSS E0B}
    XH2P  ctl_n           shunt        {G2P VSS E1B}
    XH2N  ctl_n           shunt        {G2N VSS E1B}
    XH3P  ctl_n           shunt        {G3P VSS E2B}
    XH3N  ctl_n           shunt        {G3N VSS E2B}
}
set group(ctl_p) {
    XI0P  ctl_p           inv_p        {E0B VDD EN0}
    XI1P  ctl_p           inv_p        {E1B VDD EN1}
    XI2P  ctl_p           inv_p        {E2B VDD EN2}
    XISP  ctl_p           sel_p        {SLB VDD SEL_LIN}
    XBSP  ctl_p           drive_p      {SL VDD SLB}
}

# WELLS
# Isolated p-wells over deep n-well at VDD: the body net of each and the instances that it holds.
# A device in a well has its guard ring on the well's net, and a dummy there is tied to it.
set wells {
    V1P {DQ0 XQ1 DQ2 XQ2}
    V1N {XQ4 DQ1 XQ3 DQ3}
}

# FLOOR PLAN
# Rows and channels from the bottom up. A channel lists its metal 2 tracks, and nets that share
# a track are listed from left to right. A row's groups sit at the left edge or on the main axis.
# A row's wires that go up must reach lower tracks than those of the row above that come down.
set plan {
    C0 {VSS}
    R1 {{left ctl_n} {centre res}}
    C1 {{E0B VSS} {E1B TAIL} {E2B S1P} {SLB S1N} SL EN0 EN1 EN2 SEL_LIN G1P G1N G2P G2N G3P G3N}
    R2 {{left ctl_p} {centre gm}}
    C2 {{VDD V1P} V1N OUTP}
    R3 {{centre quad_low}}
    C3 {V1P V1N LOGP LOGN}
    R4 {{centre quad_high}}
    C4 {OUTN VDD SL SLB}
    R5 {{centre switch}}
    C5 {RGP RGN RLP RLN}
}
set ports {G1P G1N G2P G2N G3P G3N TAIL LOGP LOGN OUTP OUTN RGP RGN RLP RLN EN0 EN1 EN2 SEL_LIN VDD VSS}
set pitch 0.8         ;# between tracks 0.4 um wide
set overlap 0.53      ;# neighbours share one side of their guard rings
set gap 3             ;# from the control group to the main rows

# The n-well around and between the p-wells overlaps the deep n-well by 1.03 um and encloses
# it by 0.4 um. Its tap ring runs along its middle.
set nwell_width 1.43
set dnwell_inside 1.03
set nwell_tap [expr {$nwell_width / 2}]

# Channels taller than their tracks. The switches' n-well keeps 4.5 um from the deep n-well.
array set least_height {C4 5.6}

# Offsets from a device's bounding box to its guard ring, and from the ring to the outer
# stripes and to the gate contacts, as the kit's generator draws them.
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
    lappend reach($channel,$net) $x
    lappend landing($channel,$net,$layer) $x
}

# Each device is generated away from the others, since Magic refuses to place a cell on an
# equal one.
proc make {name kind_name size_name} {
    global kind size made
    set spot [expr {-100 - 50 * [incr made]}]
    box values $spot -100 $spot -100
    if {$kind_name eq "res"} {
        lassign $size($size_name) type l
        magic::gencell sky130::$type $name l $l
        select cell $name
        rotate 90
    } else {
        lassign $size($size_name) w l nf
        if {$nf > 1 && $w < 1.1} {
            error "$name: fingers of $w um leave no room for two straps"
        }
        magic::gencell sky130::sky130_fd_pr__[lindex $kind($kind_name) 0] $name w $w l $l nf $nf
    }
    lassign [bounds $name] x0 y0 x1 y1
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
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

# Neighbours in different wells share no guard ring and have the n-well between them
proc parting {previous instance} {
    global overlap nwell_width
    if {$previous eq "" || [well_of $previous] eq [well_of $instance]} {
        return 0
    }
    return [expr {$overlap + $nwell_width}]
}

proc span {name} {
    global group dim overlap
    set width [expr {-$overlap}]
    set height 0
    set previous ""
    foreach {instance kind_name size_name nets} $group($name) {
        lassign $dim($instance) w h
        set width [expr {$width + [parting $previous $instance] + $w - $overlap}]
        set height [expr {max($height, $h)}]
        set previous $instance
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
    set body [well_of $name]
    if {$body eq ""} {
        set body [expr {[string match nfet* $type] ? "VSS" : "VDD"}]
    }

    # SOURCE AND DRAIN STRAPS
    # Outer and inner stripes are strapped on metal 2 at two heights, a single finger's at its middle.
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

# Takes both ends of a resistor and its guard ring up to the channel above
proc wire_res {name nets above} {
    global ring
    lassign [bounds $name] x0 y0 x1 y1
    set xc [expr {($x0 + $x1) / 2}]
    set yc [expr {($y0 + $y1) / 2}]
    set end [expr {($x1 - $x0) / 2 - $ring - 0.95}]
    foreach net $nets side {-1 1} {
        set x [expr {$xc + $side * $end}]
        cut via1 $x $yc
        rect m2 [expr {$x - 0.2}] [expr {$yc - 0.2}] [expr {$x + 0.2}] [expr {$yc + 0.2}]
        cut via2 $x $yc
        drop m3 $x $yc $above $net
    }
    cut mcon $xc [expr {$y1 - $ring}]
    drop m1 $xc [expr {$y1 - $ring}] $above VSS
}

# START
file mkdir build/layout
cd build/layout
units microns
drc off
cellname rename (UNNAMED) sukhet_core
load sukhet_core

# DEVICES
foreach name [array names group] {
    foreach {instance kind_name size_name nets} $group($name) {
        set dim($instance) [make $instance $kind_name $size_name]
    }
}
set edge [expr {max([lindex [span gm] 0], [lindex [span res] 0]) / 2}]
set axis [expr {[lindex [span ctl_n] 0] + $gap + $edge}]

# ROWS AND CHANNELS
set y 0
set bands {}
foreach {band content} $plan {
    lappend bands $band
    if {[string match C* $band]} {
        set index 0
        foreach entry $content {
            foreach net $entry {
                set track($band,$net) [expr {$y + 0.5 + $index * $pitch}]
            }
            incr index
        }
        set height [expr {1.0 + ($index - 1) * $pitch}]
        if {[info exists least_height($band)]} {
            set height [expr {max($height, $least_height($band))}]
        }
        set y [expr {$y + $height}]
        continue
    }
    set height 0
    foreach part $content {
        set height [expr {max($height, [lindex [span [lindex $part 1]] 1])}]
    }
    foreach part $content {
        lassign $part where name
        set x [expr {$where eq "left" ? 0 : $axis - [lindex [span $name] 0] / 2}]
        set previous ""
        foreach {instance kind_name size_name nets} $group($name) {
            lassign $dim($instance) w h
            set x [expr {$x + [parting $previous $instance]}]
            put $instance [expr {$x + $w / 2}] [expr {$y + $height / 2}]
            set x [expr {$x + $w - $overlap}]
            set row($instance) $band
            set previous $instance
        }
    }
    set y [expr {$y + $height}]
}

# WELLS
# Each p-well is the box of its devices, and one deep n-well takes them all. The n-well fills the
# rest, with a tap ring around each p-well that is tied to VDD in the channel above it.
set holes {}
set tie_channels {}
foreach {net members} $wells {
    lappend holes [enclose [lmap instance $members {bounds $instance}]]
    set top [tcl::mathfunc::max {*}[lmap instance $members {lsearch $bands $row($instance)}]]
    lappend tie_channels [lindex $bands [expr {$top + 1}]]
}
lassign [enclose $holes] x0 y0 x1 y1
foreach layer {dnwell nwell} grow [list $dnwell_inside $nwell_width] {
    rect $layer [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
}
foreach hole $holes {
    box values {*}[lmap value $hole {grid $value}]
    erase nwell
    paint pwell
}

# The tap rings of two p-wells coincide in the n-well between them. Their contacts stop short
# of the corners, where the tap and li must enclose them.
set inner [expr {$nwell_tap - 0.085}]
set outer [expr {$nwell_tap + 0.085}]
foreach hole $holes channel $tie_channels {
    lassign $hole x0 y0 x1 y1
    foreach layer {nsd locali nsc} trim {0 0 0.35} {
        rect $layer [expr {$x0 - $outer + $trim}] [expr {$y0 - $outer}] [expr {$x1 + $outer - $trim}] [expr {$y0 - $inner}]
        rect $layer [expr {$x0 - $outer + $trim}] [expr {$y1 + $inner}] [expr {$x1 + $outer - $trim}] [expr {$y1 + $outer}]
        rect $layer [expr {$x0 - $outer}] [expr {$y0 - $outer + $trim}] [expr {$x0 - $inner}] [expr {$y1 + $outer - $trim}]
        rect $layer [expr {$x1 + $inner}] [expr {$y0 - $outer + $trim}] [expr {$x1 + $outer}] [expr {$y1 + $outer - $trim}]
    }
    set xc [expr {($x0 + $x1) / 2}]
    cut mcon $xc [expr {$y1 + $nwell_tap}]
    drop m1 $xc [expr {$y1 + $nwell_tap}] $channel VDD
}

# TERMINALS
foreach name [array names group] {
    foreach {instance kind_name size_name nets} $group($name) {
        set index [lsearch $bands $row($instance)]
        set below [lindex $bands [expr {$index - 1}]]
        set above [lindex $bands [expr {$index + 1}]]
        if {$kind_name eq "res"} {
            wire_res $instance $nets $above
        } else {
            wire_mos $instance $kind_name $size_name $nets $below $above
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

# RISERS
# Metal 3 between channels, beside the rows: supplies and switch drive at the left edge, the
# pair outputs at the ends of the transconductor and ground beyond it.
set risers [list \
    VDD {C2 C4}       -1 \
    SL  {C1 C4}       -2 \
    SLB {C1 C4}       -3 \
    V1P {C2 C3}       [expr {$axis - $edge - 1}] \
    V1N {C2 C3}       [expr {$axis + $edge + 1}] \
    VSS {C0 C1}       [expr {$axis + $edge + 2}]]
foreach {net channels x} $risers {
    set ys {}
    foreach channel $channels {
        lappend ys $track($channel,$net)
        cut via2 $x $track($channel,$net)
        lappend reach($channel,$net) $x
    }
    rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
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
            set from($band,$net) [expr {[tcl::mathfunc::min {*}$reach($band,$net)] - 0.3}]
            set to [expr {[tcl::mathfunc::max {*}$reach($band,$net)] + 0.3}]
            if {$from($band,$net) < $last + 0.3} {
                error "$net runs into its neighbour on its track in $band"
            }
            set last $to
            set y $track($band,$net)
            rect m2 $from($band,$net) [expr {$y - 0.2}] $to [expr {$y + 0.2}]
        }
    }
}

# PORTS
# Labelled at the left end of the first track of each net, numbered in the schematic's order
set index 0
foreach port $ports {
    set band [lindex [lsort [array names track *,$port]] 0]
    set y $track($band)
    box values [grid [expr {$from($band) + 0.05}]] [grid [expr {$y - 0.15}]] [grid [expr {$from($band) + 0.35}]] [grid [expr {$y + 0.15}]]
    label $port c metal2
    port make [incr index]
}

select top cell
writeall force
gds write sukhet_core.gds
quit -noprompt
