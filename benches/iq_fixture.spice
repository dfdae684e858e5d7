* The I/Q pair in its test fixture. The deck that includes this file sets
* the parameters en0 en1 en2 sel code0 code1 code2 test pol (0 or 1),
* rf_amp and rf2_amp (differential EMF peaks at 900 and 905 MHz), rf_ac
* (.ac magnitude), lo2_amp (EMF peak per side), lo2_freq, lo2_h2 (second
* harmonic over fundamental, 0 for a plain sine), and kick, the start-up
* pulse into the master latch's output (A, either sign).

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VDDLO vddlo 0 {vdd}
IREFI vdd irefi 100u
IREFQ vdd irefq 100u
IREFD vddlo irefd 100u

* CONTROL PINS THROUGH 1 KOHM
VEN0 en0s 0 {en0*vdd}
VEN1 en1s 0 {en1*vdd}
VEN2 en2s 0 {en2*vdd}
VSEL sels 0 {sel*vdd}
VCODE0 c0s 0 {code0*vdd}
VCODE1 c1s 0 {code1*vdd}
VCODE2 c2s 0 {code2*vdd}
VTEST tests 0 {test*vdd}
VPOL pols 0 {pol*vdd}
RCEN0 en0s en0 1k
RCEN1 en1s en1 1k
RCEN2 en2s en2 1k
RCSEL sels sel 1k
RCC0 c0s c0 1k
RCC1 c1s c1 1k
RCC2 c2s c2 1k
RCTEST tests test 1k
RCPOL pols pol 1k

* RF, 50 OHM PER SIDE
VRF1 rfsp rfmid dc 0 ac {rf_ac} sin(0 {rf_amp} 900meg 0 0 0)
VRF2 rfmid rfsn dc 0 sin(0 {rf2_amp} 905meg 0 0 0)
RSRFP rfsp rfp 50
RSRFN rfsn rfn 50

* LO2, 50 OHM PER SIDE
* A second harmonic in antiphase on the two sides moves LO2's duty cycle
VLO2P lo2sp lo2hp sin(0 {lo2_amp} {lo2_freq} 0 0 0)
VLO2N lo2sn lo2hn sin(0 {-lo2_amp} {lo2_freq} 0 0 0)
VLO2HP lo2hp 0 sin(0 {lo2_h2*lo2_amp} {2*lo2_freq} 0 0 90)
VLO2HN lo2hn 0 sin(0 {-lo2_h2*lo2_amp} {2*lo2_freq} 0 0 90)
RSLO2P lo2sp lo2p 50
RSLO2N lo2sn lo2n 50

* START-UP PULSE
* The operating point leaves the divider balanced, so 50 ps of current into
* one output of the master latch starts it.
IKICK 0 xdut.xdiv.mp pulse(0 {kick} 0.1n 10p 10p 50p 1)

* IF LOADS, THE NEXT STAGE
RLIFIP ifip 0 1k noisy=0
RLIFIN ifin 0 1k noisy=0
RLIFQP ifqp 0 1k noisy=0
RLIFQN ifqn 0 1k noisy=0
CLIFIP ifip 0 1p
CLIFIN ifin 0 1p
CLIFQP ifqp 0 1p
CLIFQN ifqn 0 1p

XDUT rfp rfn lo2p lo2n ifip ifin ifqp ifqn irefi irefq irefd en0 en1 en2 sel c0 c1 c2 test pol vdd vddlo 0 sukhet_iq
