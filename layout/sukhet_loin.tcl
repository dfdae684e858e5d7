# SIZES
# Finger width and length in um, and the number of fingers. A bias resistor is a string of
# equal segments, given as the generator's name, segment length and count.
set size(min_n)   {0.42 0.15 1}
set size(stack_n) {0.84 0.15 1}
set size(inv_p)   {0.84 0.15 1}
set size(stack_p) {1.68 0.15 1}
set size(hold)    {4 0.15 1}
set size(res)     {sky130_fd_pr__res_high_po_0p35 31.25 32}  ;# 32 x 31.25 um = 1000 um
set size(cap)     {13 13}

# KINDS
# Device, the way out (up or down) of its supply stripes, other stripes and gate, the side of
# the gate strap, and the way out of the guard ring's tie
array set kind {
    logic_n {nfet_01v8 down up   up   right down}
    logic_p {pfet_01v8 up   down down right up}
    hold_p  {nfet_01v8 down up   up   left  down}
    hold_n  {nfet_01v8 down up   up   right down}
    lift_p  {pfet_01v8 up   down down left  up}
    lift_n  {pfet_01v8 up   down down right up}
}
set supply(nfet_01v8) VSS
set supply(pfet_01v8) VDD

# GROUPS
# Instance, kind, size and nets of the left stripe, the right stripe and the gate. The n and p
# logic rows stand in columns of equal width, one above the other.
set group(logic_n) {
    XTESTINVN logic_n min_n   {test_b VSS TEST}
    XTESTBUFN logic_n min_n   {test_buf VSS test_b}
    XPOLINVN  logic_n min_n   {pol_b VSS POL}
    XPOLBUFN  logic_n min_n   {pol_buf VSS pol_b}
    XDNPC     logic_n min_n   {VSS pulldown_logp test_b}
    XDNPD     logic_n min_n   {pulldown_logp VSS pol_b}
    XDNNC     logic_n min_n   {VSS pulldown_logn test_b}
    XDNND     logic_n min_n   {pulldown_logn VSS pol_buf}
    XUPPC     logic_n stack_n {pullup_logp_b nand_logp test_buf}
    XUPPD     logic_n stack_n {VSS nand_logp pol_b}
    XUPNC     logic_n stack_n {pullup_logn_b nand_logn test_buf}
    XUPND     logic_n stack_n {VSS nand_logn pol_buf}
}
set group(logic_p) {
    XTESTINVP logic_p inv_p   {test_b VDD TEST}
    XTESTBUFP logic_p inv_p   {test_buf VDD test_b}
    XPOLINVP  logic_p inv_p   {pol_b VDD POL}
    XPOLBUFP  logic_p inv_p   {pol_buf VDD pol_b}
    XDNPA     logic_p stack_p {VDD nor_logp test_b}
    XDNPB     logic_p stack_p {pulldown_logp nor_logp pol_b}
    XDNNA     logic_p stack_p {VDD nor_logn test_b}
    XDNNB     logic_p stack_p {pulldown_logn nor_logn pol_buf}
    XUPPA     logic_p inv_p   {pullup_logp_b VDD test_buf}
    XUPPB     logic_p inv_p   {VDD pullup_logp_b pol_b}
    XUPNA     logic_p inv_p   {pullup_logn_b VDD test_buf}
    XUPNB     logic_p inv_p   {VDD pullup_logn_b pol_buf}
}
set group(hold_p) {
    XHOLDP    hold_p  hold    {LOGP VSS pulldown_logp}
}
set group(hold_n) {
    XHOLDN    hold_n  hold    {VSS LOGN pulldown_logn}
}
set group(lift_p) {
    XLIFTP    lift_p  hold    {LOGP VHOLD pullup_logp_b}
}
set group(lift_n) {
    XLIFTN    lift_n  hold    {VHOLD LOGN pullup_logn_b}
}
set group(res) {
    XRBP      res     res     {LOGP VCMLO}
    XRBN      res     res     {VCMLO LOGN}
}

# FLOOR PLAN
# Rows and channels from the bottom up. A channel lists its metal 2 tracks from the bottom. A
# row's groups sit on the P/N axis or at the left or right end of the resistor row, so the hold
# switches lie under their own resistor and the logic between them. Where the two devices of a
# column take different nets into C1 at one place, the n device's net has the lower track.
set plan {
    C0 {VSS}
    R1 {{left hold_p} {centre logic_n} {right hold_n}}
    C1 {pulldown_logp pulldown_logn nand_logp nand_logn TEST POL test_b test_buf pol_b pol_buf
        LOGP LOGN VHOLD nor_logp nor_logn pullup_logp_b pullup_logn_b}
    R2 {{left lift_p} {centre logic_p} {right lift_n}}
    C2 {VDD LOGP VCMLO LOGN VSS}
    R3 {{centre res}}
}
set ports {LOP LON LOGP LOGN VCMLO VHOLD TEST POL VDD VSS}
set pitch 0.8         ;# between tracks 0.4 um wide
set overlap 0.53      ;# neighbours share one side of their guard rings
set pad_band 1.5      ;# from the bottom edge to the lowest track
set left_margin 9     ;# room for the supply, control and LO gate risers
set cap_gap 1.5       ;# between the resistors and the capacitors
set plate_space 1.5   ;# from a bottom plate to other metal 3, at least 1.34 um
set res_pitch 0.83    ;# between segments, as the generator spaces them
set res_end 1.0       ;# from a segment's end to the middle of its contact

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
        lassign $size($size_name) type l count
        magic::gencell sky130::$type $name l $l nx $count
    } else {
        lassign $size($size_name) w l nf
        magic::gencell sky130::sky130_fd_pr__[lindex $kind($kind_name) 0] $name w $w l $l nf $nf
    }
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

# Straps the stripes and gate of a single-finger transistor and takes each terminal to its channel
proc wire_mos {name kind_name nets below above} {
    global kind supply ring to_stripe to_gate
    lassign $kind($kind_name) type supply_dir signal_dir gate_dir side tie_dir
    lassign $nets left_net right_net gate_net
    lassign [bounds $name] x0 y0 x1 y1
    set channel(up) $above
    set channel(down) $below
    set xc [expr {($x0 + $x1) / 2}]
    set yc [expr {($y0 + $y1) / 2}]
    set left [expr {$x0 + $ring}]
    set right [expr {$x1 - $ring}]

    # SOURCE AND DRAIN STRAPS
    foreach x [list [expr {$left + $to_stripe}] [expr {$right - $to_stripe}]] offset {-0.4 0.4} net [list $left_net $right_net] {
        set xv [expr {$xc + $offset}]
        set dir [expr {$net eq $supply($type) ? $supply_dir : $signal_dir}]
        rect m1 [expr {$x - 0.145}] [expr {$yc - 0.16}] [expr {$x + 0.145}] [expr {$yc + 0.16}]
        cut via1 $x $yc
        rect m2 [expr {min($x - 0.13, $xv - 0.2)}] [expr {$yc - 0.2}] [expr {max($x + 0.13, $xv + 0.2)}] [expr {$yc + 0.2}]
        cut via2 $xv $yc
        drop m3 $xv $yc $channel($dir) $net
    }

    # GATE STRAP
    # The gate contacts at the top and the bottom are joined over the guard ring.
    set xg [expr {$side eq "right" ? $right : $left}]
    set top [expr {$y1 - $ring - $to_gate}]
    set bottom [expr {$y0 + $ring + $to_gate}]
    foreach y [list $top $bottom] {
        rect m1 [expr {min($xg, $xc) - 0.145}] [expr {$y - 0.115}] [expr {max($xg, $xc) + 0.145}] [expr {$y + 0.115}]
    }
    rect m1 [expr {$xg - 0.13}] [expr {$bottom - 0.115}] [expr {$xg + 0.13}] [expr {$top + 0.115}]
    drop m1 $xg [expr {$gate_dir eq "up" ? $top : $bottom}] $channel($gate_dir) $gate_net

    # RING TIE
    set yt [expr {$tie_dir eq "up" ? $y1 - $ring : $y0 + $ring}]
    cut mcon $xc $yt
    drop m1 $xc $yt $channel($tie_dir) $supply($type)
}

# Joins the segments of a resistor in series, alternately at the top and the bottom, and takes
# both ends and the guard ring down to the channel below
proc wire_res {name size_name nets below} {
    global size ring res_pitch res_end
    lassign $size($size_name) type l count
    lassign [bounds $name] x0 y0 x1 y1
    set xc [expr {($x0 + $x1) / 2}]
    set yc [expr {($y0 + $y1) / 2}]
    set y(top) [expr {$yc + $l / 2 + $res_end}]
    set y(bottom) [expr {$yc - $l / 2 - $res_end}]
    for {set i 0} {$i < $count} {incr i} {
        lappend xs [expr {$xc + ($i - ($count - 1) / 2.0) * $res_pitch}]
    }

    # SERIES LINKS
    for {set i 0} {$i < $count - 1} {incr i} {
        set yl $y([expr {$i % 2 ? "bottom" : "top"}])
        rect m1 [expr {[lindex $xs $i] - 0.125}] [expr {$yl - 0.2}] [expr {[lindex $xs [expr {$i + 1}]] + 0.125}] [expr {$yl + 0.2}]
    }

    # ENDS
    foreach x [list [lindex $xs 0] [lindex $xs end]] net $nets {
        rect m1 [expr {$x - 0.16}] [expr {$y(bottom) - 0.2}] [expr {$x + 0.16}] [expr {$y(bottom) + 0.2}]
        cut via1 $x $y(bottom)
        rect m2 [expr {$x - 0.2}] [expr {$y(bottom) - 0.2}] [expr {$x + 0.2}] [expr {$y(bottom) + 0.2}]
        cut via2 $x $y(bottom)
        drop m3 $x $y(bottom) $below $net
    }

    # RING TIE
    cut mcon $xc [expr {$y0 + $ring}]
    drop m1 $xc [expr {$y0 + $ring}] $below VSS
}

# A square pad on metal 3, with metal 4 and a via over it where asked
proc pad {x y width {upper 0}} {
    set half [expr {$width / 2}]
    rect m3 [expr {$x - $half}] [expr {$y - 0.4}] [expr {$x + $half}] [expr {$y + 0.4}]
    if {$upper} {
        rect m4 [expr {$x - $half}] [expr {$y - 0.4}] [expr {$x + $half}] [expr {$y + 0.4}]
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
    return [list [expr {$x - $half}] [expr {$y - 0.4}] [expr {$x + $half}] [expr {$y + 0.4}]]
}

# START
file mkdir build/layout
cd build/layout
units microns
drc off
cellname rename (UNNAMED) sukhet_loin
load sukhet_loin

# DEVICES
foreach name [array names group] {
    foreach {instance kind_name size_name nets} $group($name) {
        set dim($instance) [make $instance $kind_name $size_name]
    }
}
foreach instance {XCCP XCCN} spot {-100 -150} {
    box values -500 $spot -500 $spot
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $instance w [lindex $size(cap) 0] l [lindex $size(cap) 1]
}

# The N capacitor is the P one mirrored, so that both bottom plates take their metal 4
# contact strip on the inner side.
select cell XCCN
sideways

# AXIS
set edge [expr {[lindex [span res] 0] / 2}]
set axis [expr {$left_margin + $edge}]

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
    set height 0
    foreach part $content {
        set height [expr {max($height, [lindex [span [lindex $part 1]] 1])}]
    }
    foreach part $content {
        lassign $part where name
        set x [dict get [list left [expr {$axis - $edge}] centre [expr {$axis - [lindex [span $name] 0] / 2}] \
            right [expr {$axis + $edge - [lindex [span $name] 0]}]] $where]
        foreach {instance kind_name size_name nets} $group($name) {
            lassign $dim($instance) w h
            put $instance [expr {$x + $w / 2}] [expr {$y + $height / 2}]
            set x [expr {$x + $w - $overlap}]
            set row($instance) $band
        }
    }
    set y [expr {$y + $height}]
}

# CAPACITORS
# Above the resistors, each centred over its own
lassign [bounds XCCP] x0 y0 x1 y1
set cap_half_height [expr {($y1 - $y0) / 2}]
set cap_y [expr {$y + $cap_gap + $cap_half_height}]
foreach instance {XCCP XCCN} resistor {XRBP XRBN} {
    lassign [bounds $resistor] x0 y0 x1 y1
    set cap_x($instance) [expr {($x0 + $x1) / 2}]
    put $instance $cap_x($instance) $cap_y
}
set top_edge [expr {$cap_y + $cap_half_height + $plate_space + 0.8}]

# TERMINALS
foreach name [array names group] {
    foreach {instance kind_name size_name nets} $group($name) {
        set index [lsearch $bands $row($instance)]
        set below [lindex $bands [expr {$index - 1}]]
        set above [lindex $bands [expr {$index + 1}]]
        if {$kind_name eq "res"} {
            wire_res $instance $size_name $nets $below
        } else {
            wire_mos $instance $kind_name $nets $below $above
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
# Metal 3 beside the rows: supplies and controls at the left edge, the LO gates just outside the
# resistor row, and the bias lines to the right
set risers [list \
    VSS   {C0 C2} 1.0 \
    VDD   {C2}    3.3 \
    TEST  {C1}    5.0 \
    POL   {C1}    6.2 \
    LOGP  {C1 C2} [expr {$axis - $edge - 1.5}] \
    LOGN  {C1 C2} [expr {$axis + $edge + 1.5}] \
    VHOLD {C1}    [expr {$axis + $edge + 2.9}] \
    VCMLO {C2}    [expr {$axis + $edge + 4.3}]]
foreach {net channels x} $risers {
    set ys {}
    foreach channel $channels {
        lappend ys $track($channel,$net)
        cut via2 $x $track($channel,$net)
        lappend reach($channel,$net) $x
    }
    set riser($net) [list $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

# The LO gate risers go on up to the bottom plates of the capacitors.
foreach net {LOGP LOGN} instance {XCCP XCCN} side {-1 1} {
    lassign $riser($net) x low high
    set riser($net) [list $x $low $cap_y]
    lassign [bounds $instance] x0 y0 x1 y1
    set plate [expr {$side < 0 ? $x0 + 0.5 : $x1 - 0.5}]
    rect m3 [expr {min($x, $plate) - 0.2}] [expr {$cap_y - 1}] [expr {max($x, $plate) + 0.2}] [expr {$cap_y + 1}]
}

# PINS
# The edge facing the core (bottom) takes every pin but the LO inputs, each at the foot of its
# riser. P pins lie left of the axis and N pins right of it.
foreach {net width} {VSS 2 VDD 2 TEST 0.8 POL 0.8 LOGP 0.8 LOGN 0.8 VHOLD 0.8 VCMLO 0.8} {
    lassign $riser($net) x low high
    set riser($net) [list $x 0.4 $high]
    set pin($net) [pad $x 0.4 $width]
}
foreach net [array names riser] {
    lassign $riser($net) x y0 y1
    rect m3 [expr {$x - 0.2}] [expr {$y0 - 0.2}] [expr {$x + 0.2}] [expr {$y1 + 0.2}]
}

# The LO inputs reach the top plates on metal 4 from pads on the far edge.
foreach net {LOP LON} instance {XCCP XCCN} side {-1 1} {
    set x [expr {$cap_x($instance) + $side}]
    set y [expr {$top_edge - 0.4}]
    set pin($net) [pad $x $y 0.8 1]
    rect m4 [expr {$x - 0.5}] [expr {$cap_y + $cap_half_height - 2}] [expr {$x + 0.5}] $y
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
    box values {*}[lmap value $pin($port) {grid $value}]
    label $port c metal3
    port make [incr index]
}

select top cell
writeall force
gds write sukhet_loin.gds
quit -noprompt
