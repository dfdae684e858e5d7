* sukhet_rfin block bench: RF coupling to the pair gates at 900 MHz
.include ../../cells/sukhet_rfin.spice

* SUPPLY AND CONTROLS
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VCM vcmrf 0 {0.5*vdd}

* RF SOURCE
* 50 Ohm per side, differential, with the pins held at VSS by the leaf itself
VRFP rfp_emf 0 dc 0 ac 0.5
VRFN rfn_emf 0 dc 0 ac 0.5 180
RSP rfp_emf rfp 50
RSN rfn_emf rfn 50

* PAIR GATES
* 70 fF stands for the gate node of one transconductor unit, of which the 36 um device
* takes 55 fF at its operating point and the core's gate wiring the rest.
CG1P g1p 0 70f
CG1N g1n 0 70f
CG2P g2p 0 140f
CG2N g2n 0 140f
CG3P g3p 0 140f
CG3N g3n 0 140f

XRFIN rfp rfn g1p g1n g2p g2n g3p g3n vcmrf en en en vdd 0 sukhet_rfin

.control
set num_threads=1
save v(rfp) v(rfn) v(g1p) v(g1n) v(g2p) v(g2n) v(g3p) v(g3n)
ac lin 1 900meg 900meg
let pin = v(rfp) - v(rfn)
let pair1_db = db(mag((v(g1p) - v(g1n))/pin))
let pair2_db = db(mag((v(g2p) - v(g2n))/pin))
let pair3_db = db(mag((v(g3p) - v(g3n))/pin))
let coupling_db = min(pair1_db, min(pair2_db, pair3_db))
print pair1_db pair2_db pair3_db coupling_db
.endc
.end
