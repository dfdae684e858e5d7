* The mixer in its test fixture. The deck that includes this file sets the
* parameters en0 en1 en2 sel code0 code1 code2 test pol (0 or 1), rf_amp and
* rf2_amp (differential EMF peaks at 900 and 905 MHz), rf_ac (.ac magnitude)
* and lo_amp (EMF peak per side).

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
* A floating source pair; the pins' own resistors to VSS set the common mode.
VRF1 rfsp rfmid dc 0 ac {rf_ac} sin(0 {rf_amp} 900meg 0 0 0)
VRF2 rfmid rfsn dc 0 sin(0 {rf2_amp} 905meg 0 0 0)
RSRFP rfsp rfp 50
RSRFN rfsn rfn 50

* LO, 100 PS EDGES, STARTING AT ITS MEAN
VLOP losp 0 pwl(0 0 50p {lo_amp} 0.534795n {lo_amp} 0.634795n {-lo_amp} 1.119591n {-lo_amp} 1.169591n 0 r=0)
VLON losn 0 pwl(0 0 50p {-lo_amp} 0.534795n {-lo_amp} 0.634795n {lo_amp} 1.119591n {lo_amp} 1.169591n 0 r=0)
RSLOP losp lop 50
RSLON losn lon 50

* IF LOAD, THE NEXT STAGE
* Noiseless, because the noise figure is the mixer's own.
RLIFP ifp 0 1k noisy=0
RLIFN ifn 0 1k noisy=0
CLIFP ifp 0 1p
CLIFN ifn 0 1p

XDUT rfp rfn lop lon ifp ifn iref en0 en1 en2 sel c0 c1 c2 test pol vdd 0 sukhet
