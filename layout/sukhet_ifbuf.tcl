# SIZES
# Finger width and length in um, and the number of fingers. Each half of a device is one
# instance, and follower and sink halves have the same finger count and length, so the two rows
# line up column by column. With an odd finger count the last stripe counts as an inner one, so
# the source and drain of a half end on opposite sides.
set size(follower)       {12 0.5 5}     ;# half of W = 120
set size(follower_dummy) {12 0.5 1}
set size(sink)           {6.4 0.5 5}    ;# half of W = 64
set size(sink_dummy)     {6.4 0.5 1}

# KINDS
# Device, the way out (up or down) of its outer stripes, inner stripes and gate, the side of
# the gate strap, and the way out of the guard ring's tie
array set kind {
    follower       {nfet_01v8_lvt up   down down right down}
    follower_dummy {nfet_01v8_lvt down down down right down}
    sink           {nfet_01v8     up   down up   right up}
    sink_dummy     {nfet_01v8     up   up   up   right up}
}

# GROUPS
# Instance, kind, size and nets of the outer stripes, inner stripes and gate, from left to right
set group(follower) {
    DF0        follower_dummy follower_dummy {VSS VSS VSS}
    XFOLLOWPA  follower       follower       {IFP VDD OUTP}
    XFOLLOWNA  follower       follower       {IFN VDD OUTN}
    XFOLLOWNB  follower       follower       {IFN VDD OUTN}
    XFOLLOWPB  follower       follower       {IFP VDD OUTP}
    DF1        follower_dummy follower_dummy {VSS VSS VSS}
}
set group(sink) {
    DS0        sink_dummy     sink_dummy     {VSS VSS VSS}
    XSINKPA    sink           sink           {VSS IFP IREF}
    XSINKNA    sink           sink           {VSS IFN IREF}
    XSINKNB    sink           sink           {VSS IFN IREF}
    XSINKPB    sink           sink           {VSS IFP IREF}
    DS1        sink_dummy     sink_dummy     {VSS VSS VSS}
}

# FLOOR PLAN
# Rows and channels from the bottom up, every row on the P/N axis. A channel lists its metal 2
# tracks from the bottom. VDD is the highest track of C0, so that the drain wires coming down
# from the followers never meet the pin wires coming up from the bottom edge.
set plan {
    C0 {VSS IREF OUTP OUTN VDD}
    R1 follower
    C1 {IFN IFP}
    R2 sink
    C2 {IFP IFN IREF VSS}
}
set ports {OUTP OUTN IFP IFN IREF VDD VSS}
set pitch 0.8         ;# between tracks 0.4 um wide
set overlap 0.53      ;# neighbours share one side of their guard rings
set pad_band 1.5      ;# from each edge to the nearest track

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

    # SOURCE AND DRAIN STRAPS
    set high [expr {$yc + $w / 2 - 0.25}]
    set low [expr {$yc - $w / 2 + 0.25}]
    if {$outer_dir eq $inner_dir || $inner_dir eq "up"} {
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
    drop m1 $xc $yt $channel($tie_dir) VSS
}

# START
file mkdir build/layout
cd build/layout
units microns
drc off
cellname rename (UNNAMED) sukhet_ifbuf
load sukhet_ifbuf

# DEVICES
foreach name [array names group] {
    foreach {instance kind_name size_name nets} $group($name) {
        set dim($instance) [make $instance $kind_name $size_name]
    }
}
set edge [expr {max([lindex [span follower] 0], [lindex [span sink] 0]) / 2}]
set axis [expr {$edge + 3.2}]

# ROWS AND CHANNELS
set y $pad_band
set bands {}
foreach {band content} $plan {
    lappend bands $band
    if {[string match C* $band]} {
        set index 0
        foreach net $content {
            set track($band,$net) [expr {$y + 0.5 + $index * $pitch}]
            incr index
        }
        set y [expr {$y + 1.0 + ($index - 1) * $pitch}]
        continue
    }
    lassign [span $content] width height
    set x [expr {$axis - $width / 2}]
    foreach {instance kind_name size_name nets} $group($content) {
        lassign $dim($instance) w h
        put $instance [expr {$x + $w / 2}] [expr {$y + $height / 2}]
        set x [expr {$x + $w - $overlap}]
        set row($instance) $band
    }
    set y [expr {$y + $height}]
}
set top_edge [expr {$y + $pad_band}]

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
# Metal 3 beside the rows: the outputs up to the top channel, bias and ground down to the bottom
set risers [list \
    IFP  {C1 C2} [expr {$axis - $edge - 1}] \
    IFN  {C1 C2} [expr {$axis + $edge + 1}] \
    VSS  {C0 C2} [expr {$axis - $edge - 2.2}] \
    IREF {C0 C2} [expr {$axis + $edge + 2.2}]]
foreach {net channels x} $risers {
    set ys {}
    foreach channel $channels {
        lappend ys $track($channel,$net)
        cut via2 $x $track($channel,$net)
        lappend reach($channel,$net) $x
    }
    rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# PINS
# Net, edge, centre and width of each pad on metal 3, joined to the net's track in the channel
# at that edge. P pins lie left of the axis and N pins right of it.
set pins [list \
    VSS  bottom [expr {$axis - $edge - 2.2}] 2 \
    OUTP bottom [expr {$axis - 4}]           0.8 \
    VDD  bottom $axis                        2 \
    OUTN bottom [expr {$axis + 4}]           0.8 \
    IREF bottom [expr {$axis + $edge + 2.2}] 0.8 \
    IFP  top    [expr {$axis - $edge - 1}]   0.8 \
    IFN  top    [expr {$axis + $edge + 1}]   0.8]
foreach {net side x width} $pins {
    if {$side eq "bottom"} {
        set channel C0
        set y0 0
        set y1 0.8
    } else {
        set channel C2
        set y0 [expr {$top_edge - 0.8}]
        set y1 $top_edge
    }
    set yt $track($channel,$net)
    rect m3 [expr {$x - 0.2}] [expr {min($y0, $yt - 0.2)}] [expr {$x + 0.2}] [expr {max($y1, $yt + 0.2)}]
    cut via2 $x $yt
    lappend reach($channel,$net) $x
    set pad($net) [list [expr {$x - $width / 2}] $y0 [expr {$x + $width / 2}] $y1]
    rect m3 {*}$pad($net)
}

# TRACKS
foreach {band content} $plan {
    if {![string match C* $band]} continue
    foreach net $content {
        if {![info exists reach($band,$net)]} {
            error "nothing reaches $net in $band"
        }
        set y $track($band,$net)
        rect m2 [expr {[tcl::mathfunc::min {*}$reach($band,$net)] - 0.3}] [expr {$y - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$reach($band,$net)] + 0.3}] [expr {$y + 0.2}]
    }
}

# PORTS
set index 0
foreach port $ports {
    box values {*}[lmap value $pad($port) {grid $value}]
    label $port c metal3
    port make [incr index]
}

select top cell
writeall force
gds write sukhet_ifbuf.gds
quit -noprompt
