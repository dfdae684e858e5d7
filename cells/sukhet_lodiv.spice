.subckt sukhet_lodiv LO2P LO2N ILOP ILON QLOP QLON IREF TEST VDD VSS

* CONTROL BUFFER
XTESTINVN test_b TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static load
XTESTINVP test_b TEST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4 times the NMOS for a mid-rail trip
XTESTBUFN test_on test_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static load
XTESTBUFP test_on test_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4 times the NMOS for a mid-rail trip

* REFERENCE AND CLOCK BIAS
* IREF drops across RSHIFT on top of the tail diode, so the clock gates sit
* that far above the tail's gate and the tail keeps its VDS at every corner.
XRSHIFT IREF VBN VSS sky130_fd_pr__res_high_po w=1 l=8 ; about 2.9 kOhm, 0.29 V at 100 uA
XREF VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 1/4 of a latch tail, VDSAT near 0.2 V
XSTOP VBN test_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; TEST pulls the tail gates to VSS and stops both latches
XCREF IREF VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13 ; about 0.35 pF, holds the clock bias against the LO on the bias resistors

* LO2 INPUT
XCINP LO2P CKP sky130_fd_pr__cap_mim_m3_1 w=13 l=13 ; about 0.35 pF, ten times the clock gates
XCINN LO2N CKN sky130_fd_pr__cap_mim_m3_1 w=13 l=13 ; matches XCINP
XRCKP CKP IREF VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; about 20 kOhm, corner near 25 MHz
XRCKN CKN IREF VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; matches XRCKP

* MASTER LATCH, TRACKS ON LO2P, OUTPUT I
* The slave's output is fed back crossed, so the pair divides by two.
XMLP VDD MP VSS sky130_fd_pr__res_high_po w=1 l=3.5 ; about 1.5 kOhm, 0.6 V of swing at 0.4 mA
XMLN VDD MN VSS sky130_fd_pr__res_high_po w=1 l=3.5 ; matches XMLP
XMDP MN SN mtrack VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; VOV near 0.2 V at half the tail
XMDN MP SP mtrack VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matches XMDP
XMHP MN MP mhold VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; loop gain above 1 at 0.6 V of swing
XMHN MP MN mhold VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches XMHP
XMCT mtrack CKP mtail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; steers the whole tail with the LO2 swing
XMCH mhold CKN mtail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches XMCT
XMTAIL mtail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 0.4 mA, four times XREF

* SLAVE LATCH, TRACKS ON LO2N, OUTPUT Q
XSLP VDD SP VSS sky130_fd_pr__res_high_po w=1 l=3.5 ; matches the master's loads
XSLN VDD SN VSS sky130_fd_pr__res_high_po w=1 l=3.5 ; matches XSLP
XSDP SN MP strack VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matches the master
XSDN SP MN strack VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matches the master
XSHP SN SP shold VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches the master
XSHN SP SN shold VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches the master
XSCT strack CKN stail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches the master
XSCH shold CKP stail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches the master
XSTAIL stail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; matches the master

* LO DRIVERS
XDIP MN ILOP test_on VDD VSS sukhet_lodrive
XDIN MP ILON test_on VDD VSS sukhet_lodrive
XDQP SN QLOP test_on VDD VSS sukhet_lodrive
XDQN SP QLON test_on VDD VSS sukhet_lodrive
.ends sukhet_lodiv

* One latch output to one mixer LO pin. The CML swing is AC-coupled into a
* self-biased inverter, which switches at its own trip point whatever the
* latch's common mode. At the operating point every stage then sits at that
* trip level, so the series capacitor starts at its running charge.
* The square reaches the pin through CSERIES, which divides it with the
* mixer's pin load.
.subckt sukhet_lodrive IN PIN STOP VDD VSS

* LEVEL RESTORE
XCAC IN a sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; about 100 fF, five times the first stage's gate
XRFB b a VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; about 100 kOhm, corner near 13 MHz with the coupling capacitor and the gate

* INVERTER STAGES
* Every stage is built of one unit inverter, so all three trip at exactly
* one level at every corner. The unit is 4 um wide because the first
* stage's mismatch sets the drivers' delay mismatch, and so the I/Q phase
* error under mismatch.
XINV1N b a VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one unit, its crowbar current runs all the time
XINV1P b a VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice the NMOS, trip near mid-rail
XINV2N1 c b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two units
XINV2P1 c b VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XINV2N2 c b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XINV2P2 c b VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XOUTN1 d c VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two units, about 130 Ohm into 90 fF
XOUTP1 d c VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XOUTN2 d c VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOUTP2 d c VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PARKING
* TEST pulls the first gate to VSS, which parks the output at VDD and keeps
* the three stages plain inverters.
XPARK a STOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; overcomes the 100 kOhm feedback by far

* SERIES CAPACITOR AND PIN BIAS
XCSER d PIN sky130_fd_pr__cap_mim_m3_1 w=9 l=9 ; about 167 fF against 185 fF of pin load and its route, 0.4 V peak per side
XRPIN PIN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; about 20 kOhm, holds the pin at VSS as the characterised fixture does, and settles it in about 8 ns
.ends sukhet_lodrive
