package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
if {[file join [file dirname $here] tcl] ni $auto_path} {
    set auto_path [linsert $auto_path 0 [file join [file dirname $here] tcl]]
}
package require sukhet::netlist 1.0
package require sukhet::bench 1.0
namespace import sukhet::netlist::*

set flat [file join $cases top_flat.spice]
set core [file join $cases core_extracted.spice]
set pair [file join $cases pair_cells.spice]

# ELEMENTS

test elements-1.1 {a continuation joined, nets in lower case, a plain capacitor's value} -body {
    set found [elements $flat sukhet]
    list [llength $found] [lindex $found 2] [lindex $found end]
} -result {20 {x2 sky130_fd_pr__res_high_po_0p35 {vcmlo a_30_20# vss} {}} {c4 c {xcore_v1p vss} 2e-16}}

test elements-1.2 {a schematic's instances expanded, ports joined to the parent's nets} -body {
    lmap element [elements $pair sukhet_lodiv] {lrange $element 0 2}
} -result {{xdip.xrpin sky130_fd_pr__res_high_po {ilop vss vss}} {xdip.xrfb sky130_fd_pr__res_high_po {xdip.b xdip.a vss}} {xdin.xrpin sky130_fd_pr__res_high_po {ilon vss vss}} {xdin.xrfb sky130_fd_pr__res_high_po {xdin.b xdin.a vss}} {xmdp sky130_fd_pr__nfet_01v8 {mn sn mtrack vss}} {xdqp.xrpin sky130_fd_pr__res_high_po {qlop vss vss}} {xdqp.xrfb sky130_fd_pr__res_high_po {xdqp.b xdqp.a vss}}}

test elements-1.3 {no such subcircuit} -body {
    elements $flat nokit_top
} -returnCodes error -match glob -result {*no subcircuit nokit_top*}

test elements-1.4 {missing netlist} -body {
    elements [file join $cases no_such.spice] sukhet
} -returnCodes error -match glob -result {*no_such.spice*}

# NETS

test node-1.1 {a net of the top as it stands} -body {
    node $flat sukhet LOGP
} -result logp

test node-1.2 {a child's net written as in the schematic, found as INSTANCE_NET} -body {
    node $flat sukhet xbias.mirror_gate
} -result xbias_mirror_gate

test node-1.3 {both forms present is ambiguous} -body {
    node $flat sukhet xcore.v1p
} -returnCodes error -match glob -result {*ambiguous: xcore.v1p, xcore_v1p*}

test node-1.4 {a net that is not there} -body {
    node $flat sukhet xcore.v1n
} -returnCodes error -match glob -result {*xcore.v1n of sukhet is not in*}

test node-1.5 {a schematic's inner net keeps its dots} -body {
    node $pair sukhet_lodiv xdin.a
} -result xdin.a

# DEVICES

test mos-1.1 {fingers by gate and ends in either order} -body {
    mos $core sukhet_core sky130_fd_pr__nfet_01v8_lvt -gate LOGP -ends {OUTP v1p}
} -result {x0 x1}

test mos-1.2 {another model on the same nets is left out} -body {
    mos $core sukhet_core sky130_fd_pr__nfet_01v8 -gate G1P -ends {s1p V1P}
} -result {x5 x6}

test mos-1.3 {by a net on the drain or source} -body {
    mos $flat sukhet sky130_fd_pr__nfet_01v8 -touching tail
} -result {x6 x7 x9}

test mos-1.4 {no such device} -body {
    mos $core sukhet_core sky130_fd_pr__nfet_01v8_lvt -gate LOGN -ends {OUTP v1n}
} -returnCodes error -match glob -result {*no sky130_fd_pr__nfet_01v8_lvt under sukhet_core*}

test mos-1.5 {an unknown option} -body {
    mos $core sukhet_core sky130_fd_pr__nfet_01v8 -drain v1p
} -returnCodes error -match glob -result {*unknown option -drain*}

test tail_switches-1.1 {both fingers of a switch to a mirrored drain, not a pair on TAIL} -body {
    sukhet::bench::tail_switches $flat
} -result {x6 x7}

test replica_mirror-1.1 {the PMOS from VDD to VCMRF} -body {
    sukhet::bench::replica_mirror $flat
} -result {x10}

# RESISTORS

test resistor_chains-1.1 {a folded resistor as its segments in order} -body {
    resistor_chains $flat sukhet sky130_fd_pr__res_high_po logp vcmlo
} -result {{x0 x1 x2}}

test resistor_chains-1.2 {a resistor of one piece, the plain model} -body {
    resistor_chains $flat sukhet sky130_fd_pr__res_high_po logn vcmlo
} -result {x3}

test resistor_chains-1.3 {a joint that a transistor also touches is no chain} -body {
    resistor_chains $flat sukhet sky130_fd_pr__res_high_po a_70_5# vss
} -returnCodes error -match glob -result {*no sky130_fd_pr__res_high_po from a_70_5# to vss*}

test resistor_chains-1.4 {a schematic's driver pin resistor} -body {
    resistor_chains $pair sukhet_lodiv sky130_fd_pr__res_high_po ilop vss
} -result {xdip.xrpin}

test resistor_chains-1.5 {another model between the same nets is left out} -body {
    resistor_chains $pair sukhet_loin sky130_fd_pr__res_high_po LOGP VCMLO
} -result {xrbp}

test gate_bias_chains-1.1 {both gates' resistors as body vectors under xdut} -body {
    sukhet::bench::gate_bias_chains $flat sukhet ""
} -result {{r.xdut.x0.x0.rbody r.xdut.x1.x0.rbody r.xdut.x2.x0.rbody} r.xdut.x3.rbody}

test gate_bias_chains-1.2 {a schematic's resistors, one to VHOLD and another model left out} -body {
    sukhet::bench::gate_bias_chains $pair sukhet_loin ""
} -result {r.xdut.xrbp.rbody r.xdut.xrbn.rbody}

test gate_bias_chains-1.3 {a mixer that is not there} -body {
    sukhet::bench::gate_bias_chains $flat sukhet xi.
} -returnCodes error -match glob -result {*xi.logp of sukhet is not in*}

# CAPACITORS

test capacitors-1.1 {nets in either order, other nets left out} -body {
    capacitors $core sukhet_core v1p VDD
} -result {cw0 1.5e-14 cw1 2.5e-15}

test capacitors-1.2 {none between the nets} -body {
    capacitors $core sukhet_core OUTP VDD
} -result {}

test capacitors-1.3 {a value with a unit suffix} -body {
    capacitors [file join $cases core_cap_garbled.spice] sukhet_core v1p VDD
} -returnCodes error -match glob -result {*cw0 has no plain value*}

# INSTANCES AND VECTORS

test instances-1.1 {drivers, with and without parameters} -body {
    instances $pair sukhet_lodiv sukhet_lodrive
} -result {xdip xdin xdqp}

test instances-1.2 {no such instance} -body {
    instances $pair sukhet_loin sukhet_lodrive
} -returnCodes error -match glob -result {*no sukhet_lodrive in sukhet_loin*}

test vectors-1.1 {a transistor, and resistors of the plain and a named width} -body {
    join [list [mos_vector xdut xi.x4 sky130_fd_pr__nfet_01v8_lvt vth] \
        [resistor_vector xdut xloin.xrbp sky130_fd_pr__res_high_po] \
        [resistor_vector xdut x0 sky130_fd_pr__res_high_po_0p35] \
        [capacitor_vector xdut c0]]
} -result {@m.xdut.xi.x4.msky130_fd_pr__nfet_01v8_lvt[vth] r.xdut.xloin.xrbp.rbody r.xdut.x0.x0.rbody c.xdut.c0}

cleanupTests
