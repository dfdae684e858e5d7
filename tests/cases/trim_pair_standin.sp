trim stand-in of an I/Q pair with the bench control sources
VEN0 en0 0 dc 0
VEN1 en1 0 dc 0
VEN2 en2 0 dc 0
VSEL sel 0 dc 0
VCODE0 code0 0 dc 0
VCODE1 code1 0 dc 0
VCODE2 code2 0 dc 1.8
VTEST test 0 dc 1.8
VPOL pol 0 dc 1.8

* RF drive
VCM cm 0 dc 0.9
VRF rfp rfn dc 0 ac 0.2
RRF rfn cm 50

* IF gain of 8.74 dB + 0.8 dB per code in test mode, zero otherwise
* The polarities differ in sign and by 20 % in magnitude, so only the mean
* of the magnitudes gives back the gain of the code.
BGAIN gain 0 V = (v(test) > 0.9 ? 1 : 0) * (v(pol) > 0.9 ? -1.1 : 0.9)
+ * pow(10, 0.437 + 0.04 * ((v(code0) > 0.9 ? 1 : 0)
+ + 2 * (v(code1) > 0.9 ? 1 : 0) + 4 * (v(code2) > 0.9 ? 1 : 0)))
BIFP ifp 0 V = 0.9 + 0.5 * v(gain) * v(rfp, rfn)
BIFN ifn 0 V = 0.9 - 0.5 * v(gain) * v(rfp, rfn)

* Q sits 0.6 dB below I, so the mean of the two predictions picks a code
* one above what I alone would pick
BIFQP ifqp 0 V = 0.9 + 0.5 * 0.933254 * v(gain) * v(rfp, rfn)
BIFQN ifqn 0 V = 0.9 - 0.5 * 0.933254 * v(gain) * v(rfp, rfn)
.end
