* The mixer with the test sequencer driving CODE, TEST and POL. The deck
* that includes this file sets rf_amp (differential EMF peak of the 1 MHz
* tone) and runs in the folder that holds the tester's pattern (strobes.txt)
* and the compiled sequencer (sukhet_seq.vvp).

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 100u

* GAIN SETTING THROUGH 1 KOHM
VEN ens 0 {vdd}
VSEL sels 0 0
RCEN0 ens en0 1k
RCEN1 ens en1 1k
RCEN2 ens en2 1k
RCSEL sels sel 1k

* TESTER PATTERN
* Columns: strobe, rst_n, test_in, code_in[2:0], MSB first
ATESTER [strobe rst_n test_in code_in2 code_in1 code_in0] tester
.model tester d_source input_file="strobes.txt"

* SEQUENCER IN ICARUS
* Ports map in declaration order and vectors MSB first, as ivlng reads them.
ASEQ [strobe rst_n test_in code_in2 code_in1 code_in0] [code2 code1 code0 test_on pol_on] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["sukhet_seq.vvp"]

* OUTPUT DRIVERS AND 1 KOHM TO THE PINS
ADRIVE [code2 code1 code0 test_on pol_on] [c2s c1s c0s tests pols] driver
.model driver dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
RCC0 c0s c0 1k
RCC1 c1s c1 1k
RCC2 c2s c2 1k
RCTEST tests test 1k
RCPOL pols pol 1k

* TESTER TONE, 1 MHZ FROM 50 OHM PER SIDE
* Floating, so the pins' own resistors to VSS set the common mode.
VRF rfsp rfsn dc 0 sin(0 {rf_amp} 1meg 0 0 0)
RSRFP rfsp rfp 50
RSRFN rfsn rfn 50

* LO PINS TERMINATED, NO LO
RSLOP lop 0 50
RSLON lon 0 50

* IF LOAD, THE NEXT STAGE
RLIFP ifp 0 1k
RLIFN ifn 0 1k
CLIFP ifp 0 1p
CLIFN ifn 0 1p

XDUT rfp rfn lop lon ifp ifn iref en0 en1 en2 sel c0 c1 c2 test pol vdd 0 sukhet
