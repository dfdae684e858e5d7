# SIZES
# Generator and body length in um. Every resistor is 5.73 um wide, the one drawn width above 3 um.
set size(rg) {sky130_fd_pr__res_high_po_5p73 5.23}
set size(rl) {sky130_fd_pr__res_high_po_5p73 4.56}

# GROUPS
# Instance, size and the nets of the bottom and top ends, from left to right. Each P/N pair sits
# symmetric about the P/N axis, and the dummies are shorted to the substrate.
set row {
    D0    rg  {VSS VSS}
    XRGP  rg  {RGP OUTP}
    XRLP  rl  {RLP OUTP}
    XRLN  rl  {RLN OUTN}
    XRGN  rg  {RGN OUTN}
    D1    rg  {VSS VSS}
}

# FLOOR PLAN
set ports {RGP RGN RLP RLN OUTP OUTN VSS}
set pad 2             ;# pin pads on metal 3, square
set row_bottom 4.5    ;# from the pin pads up to the guard rings
set track 2           ;# output straps on metal 2 above the rings
set track_gap 1.5
set riser_gap 1.5     ;# from the outer guard rings to the output risers
set overlap 0.53      ;# neighbours share one side of their guard rings

# Offsets from a resistor's bounding box to its guard ring and to the middle of its end contact,
# as the kit's generator draws them
set ring 0.265
set to_end 1.9125

# DRAWING
source layout/draw.tcl

proc make {name size_name} {
    global size made
    set spot [expr {-100 - 50 * [incr made]}]
    box values $spot -100 $spot -100
    lassign $size($size_name) type l
    magic::gencell sky130::$type $name l $l
    lassign [bounds $name] x0 y0 x1 y1
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# Contacts from an end's metal 1 onto metal 2, filled with cuts
proc end_via {x y} {
    rect via1 [expr {$x - 2.5}] [expr {$y - 0.7}] [expr {$x + 2.5}] [expr {$y + 0.7}]
    rect m2 [expr {$x - 2.6}] [expr {$y - 0.8}] [expr {$x + 2.6}] [expr {$y + 0.8}]
}

# A pin pad on metal 3 with its stack of cuts from metal 2
proc pin_pad {x y} {
    global pad
    set half [expr {$pad / 2.0}]
    rect m2 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + $pad}]
    rect via2 [expr {$x - $half + 0.1}] [expr {$y + 0.1}] [expr {$x + $half - 0.1}] [expr {$y + $pad - 0.1}]
    rect m3 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + $pad}]
}

# START
file mkdir build/layout
cd build/layout
units microns
drc off
cellname rename (UNNAMED) sukhet_load
load sukhet_load

# DEVICES
foreach {instance size_name nets} $row {
    set dim($instance) [make $instance $size_name]
}

# ROW
# Resistors are centred on one line, so the shorter linearity resistors keep their ends in step.
set height 0
foreach {instance size_name nets} $row {
    set height [expr {max($height, [lindex $dim($instance) 1])}]
}
set centre [expr {$row_bottom + $height / 2}]
set x [expr {$pad + $riser_gap}]
foreach {instance size_name nets} $row {
    lassign $dim($instance) w h
    put $instance [expr {$x + $w / 2}] $centre
    set x [expr {$x + $w - $overlap}]
}
set row_right [expr {$x + $overlap}]
set axis [expr {($pad + $riser_gap + $row_right) / 2}]

# ENDS
set top_track [expr {$row_bottom + $height + $track_gap}]
foreach {instance size_name nets} $row {
    lassign [bounds $instance] x0 y0 x1 y1
    set xc [expr {($x0 + $x1) / 2}]
    set ends [list [expr {$y0 + $to_end}] [expr {$y1 - $to_end}]]
    lassign $nets bottom_net top_net

    # The dummies' ends are tied to their rings on metal 1
    if {$bottom_net eq "VSS"} {
        foreach y $ends ring_y [list [expr {$y0 + $ring}] [expr {$y1 - $ring}]] {
            rect m1 [expr {$xc - 0.4}] [expr {min($y, $ring_y) - 0.145}] [expr {$xc + 0.4}] [expr {max($y, $ring_y) + 0.145}]
            cut mcon $xc $ring_y
        }
        continue
    }

    # Switch ends go straight down to their pins
    lassign $ends low high
    end_via $xc $low
    rect m2 [expr {$xc - 2}] 0 [expr {$xc + 2}] $low
    pin_pad $xc 0
    set pin($bottom_net) [list $xc [expr {$pad / 2.0}]]

    # Output ends go up to the output strap
    end_via $xc $high
    rect m2 [expr {$xc - 2}] $high [expr {$xc + 2}] [expr {$top_track + $track}]
    lappend reach($top_net) $xc
}

# OUTPUTS
# Each strap runs from its resistors to a riser beyond the outer dummy and down to the pin.
foreach net {OUTP OUTN} side {-1 1} {
    set riser [expr {$side < 0 ? $pad / 2.0 : $row_right + $riser_gap + $pad / 2.0}]
    set xs [concat [lmap x $reach($net) {expr {$x - 2}}] [lmap x $reach($net) {expr {$x + 2}}] [expr {$riser - 1}] [expr {$riser + 1}]]
    rect m2 [tcl::mathfunc::min {*}$xs] $top_track [tcl::mathfunc::max {*}$xs] [expr {$top_track + $track}]
    rect m2 [expr {$riser - 1}] 0 [expr {$riser + 1}] $top_track
    pin_pad $riser 0
    set pin($net) [list $riser [expr {$pad / 2.0}]]
}

# GROUND
# One tie where the two linearity resistors' rings meet on the axis
lassign [bounds XRLP] x0 y0 x1 y1
set tie_y [expr {$y0 + $ring}]
cut mcon $axis $tie_y
rect m1 [expr {$axis - 0.5}] [expr {$pad - 0.2}] [expr {$axis + 0.5}] [expr {$tie_y + 0.145}]
rect via1 [expr {$axis - 0.4}] [expr {$pad - 0.1}] [expr {$axis + 0.4}] [expr {$pad + 1.1}]
rect m2 [expr {$axis - 0.9}] 0 [expr {$axis + 0.9}] [expr {$pad + 1.2}]
pin_pad $axis 0
set pin(VSS) [list $axis [expr {$pad / 2.0}]]

# PORTS
set index 0
foreach port $ports {
    lassign $pin($port) x y
    box values [grid [expr {$x - 0.4}]] [grid [expr {$y - 0.4}]] [grid [expr {$x + 0.4}]] [grid [expr {$y + 0.4}]]
    label $port c metal3
    port make [incr index]
    puts "PIN $port m3 [format %.3f $x] [format %.3f $y]"
}

select top cell
writeall force
gds write sukhet_load.gds
quit -noprompt
