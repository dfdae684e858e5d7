* The divider alone in its test fixture. The deck that includes this file
* sets the parameters test (0 or 1), lo2_amp (EMF peak per side), lo2_freq
* and kick, the start-up pulse into the master latch's output (A, either
* sign).

* SUPPLY AND REFERENCE
VDDLO vddlo 0 {vdd}
IREFD vddlo irefd 100u

* TEST THROUGH 1 KOHM
VTEST tests 0 {test*vdd}
RCTEST tests test 1k

* LO2, 50 OHM PER SIDE
VLO2P lo2sp 0 sin(0 {lo2_amp} {lo2_freq} 0 0 0)
VLO2N lo2sn 0 sin(0 {-lo2_amp} {lo2_freq} 0 0 0)
RSLO2P lo2sp lo2p 50
RSLO2N lo2sn lo2n 50

* START-UP PULSE
* The operating point leaves the divider balanced, so 50 ps of current into
* one output of the master latch starts it.
IKICK 0 xdiv.mp pulse(0 {kick} 0.1n 10p 10p 50p 1)

* LO PIN LOADS, THE NEXT STAGE
* Each pin carries the whole mixer's LO pin load per side at 855 MHz, 219 fF
* in the gain setting at tt (the datasheet's clo), and the pair's 15 fF of
* route from the divider to that mixer.
CLILOP ilop 0 234f
CLILON ilon 0 234f
CLQLOP qlop 0 234f
CLQLON qlon 0 234f

XDIV lo2p lo2n ilop ilon qlop qlon irefd test vddlo 0 sukhet_lodiv
