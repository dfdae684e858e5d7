* Block runs of the model bench. The mixer's leaves as in its top level,
* with the pair gates and quad gates driven about the bias generator's own
* VCMRF and VCMLO, and the core's outputs brought out through ammeters. The
* deck that includes this file sets en0 en1 en2 sel code0 code1 code2 (0 or
* 1) and held (1 holds the quad as in test mode with POL low). The gate
* sources read the pin levels, so altering VEN0 to VEN2 and VHELD moves them.

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 100u

* CONTROL PINS THROUGH 1 KOHM
VEN0 en0s 0 {en0*vdd}
VEN1 en1s 0 {en1*vdd}
VEN2 en2s 0 {en2*vdd}
VSEL sels 0 {sel*vdd}
VCODE0 c0s 0 {code0*vdd}
VCODE1 c1s 0 {code1*vdd}
VCODE2 c2s 0 {code2*vdd}
RCEN0 en0s en0 1k
RCEN1 en1s en1 1k
RCEN2 en2s en2 1k
RCSEL sels sel 1k
RCC0 c0s c0 1k
RCC1 c1s c1 1k
RCC2 c2s c2 1k

* SWEEPS
* A unit ramp from -1 to 1 over 10 us, which the sweeps scale. They are slow
* transients rather than .dc, because signoff's ngspice solves every .dc
* point afresh, and at ff_cold each one then needs source stepping.
VRAMP ramp 0 pwl(0 -1 10u 1)

* PAIR GATES
* RFD is the differential gate voltage, VRF plus VRFSPAN times the ramp. A
* disabled pair's gates sit at VSS, where its shunt holds them in the mixer.
VRF rfdc 0 dc 0 ac 0
VRFSPAN rfspan 0 dc 0
BRFD rfd 0 v = v(rfdc) + v(rfspan) * v(ramp)
BG1P g1p 0 v = v(en0s) / {vdd} * (v(vcmrf) + 0.5 * v(rfd))
BG1N g1n 0 v = v(en0s) / {vdd} * (v(vcmrf) - 0.5 * v(rfd))
BG2P g2p 0 v = v(en1s) / {vdd} * (v(vcmrf) + 0.5 * v(rfd))
BG2N g2n 0 v = v(en1s) / {vdd} * (v(vcmrf) - 0.5 * v(rfd))
BG3P g3p 0 v = v(en2s) / {vdd} * (v(vcmrf) + 0.5 * v(rfd))
BG3N g3n 0 v = v(en2s) / {vdd} * (v(vcmrf) - 0.5 * v(rfd))

* QUAD GATES
* LOD is the differential gate voltage about VCMLO, VLOSPAN times the ramp,
* or the quad is held at VHOLD and VSS as the test-mode switches hold it.
VLOSPAN lospan 0 dc 0
BLOD lod 0 v = v(lospan) * v(ramp)
VHELD held 0 dc {held}
BLGP logp 0 v = v(held) * v(vhold) + (1 - v(held)) * (v(vcmlo) + 0.5 * v(lod))
BLGN logn 0 v = (1 - v(held)) * (v(vcmlo) - 0.5 * v(lod))

* LEAVES
* Every leaf of the top level, in its order, so that a mismatch sample
* draws the same devices as in the whole mixer. The input and LO blocks
* drive gate nodes of their own and load VCMRF and VCMLO as in the mixer,
* the LO block's hold following VHELD.
XRFIN rfinp rfinn rg1p rg1n rg2p rg2n rg3p rg3n vcmrf en0 en1 en2 vdd 0 sukhet_rfin
XCORE g1p g1n g2p g2n g3p g3n tail logp logn coutp coutn rgp rgn rlp rln en0 en1 en2 sel vdd 0 sukhet_core
VIOP coutp outp dc 0
VION coutn outn dc 0
XLOAD rgp rgn rlp rln outp outn 0 sukhet_load
XTAIL iref tail c0 c1 c2 vdd 0 sukhet_tail
XLOIN loinp loinn hlogp hlogn vcmlo vhold hold 0 vdd 0 sukhet_loin
BHOLD hold 0 v = v(held) * v(vdd)
XBIAS iref c0 c1 c2 en0 en1 en2 sel vcmrf vcmlo vhold vdd 0 sukhet_bias
XIFBUF outp outn ifp ifn iref vdd 0 sukhet_ifbuf
RLOINP loinp 0 50
RLOINN loinn 0 50

* WIRE LOADS OF THE TOP LEVEL
CW_TAIL tail 0 6f
CW_LOGP logp 0 6f
CW_LOGN logn 0 6f
CW_OUTP outp 0 10f
CW_OUTN outn 0 10f
CW_VCMRF vcmrf 0 20f
CW_VCMLO vcmlo 0 15f
CW_VHOLD vhold 0 15f
CW_IREF iref 0 15f

* TEST CURRENTS FOR THE LOAD AND FOLLOWER IMPEDANCES
IZOUT 0 outp dc 0 ac 0
IZIF 0 ifp dc 0 ac 0

* IF LOAD, THE NEXT STAGE
RLIFP ifp 0 1k
RLIFN ifn 0 1k
CLIFP ifp 0 1p
CLIFN ifn 0 1p
