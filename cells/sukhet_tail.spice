.subckt sukhet_tail IREF TAIL CODE0 CODE1 CODE2 VDD VSS

* CODE BUFFERS
XCODE0INVN code0_b CODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static load
XCODE0INVP code0_b CODE0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4 times the NMOS for a mid-rail trip
XCODE0BUFN code0_on code0_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static load
XCODE0BUFP code0_on code0_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4 times the NMOS for a mid-rail trip
XCODE1INVN code1_b CODE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static load
XCODE1INVP code1_b CODE1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4 times the NMOS for a mid-rail trip
XCODE1BUFN code1_on code1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static load
XCODE1BUFP code1_on code1_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4 times the NMOS for a mid-rail trip
XCODE2INVN code2_b CODE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static load
XCODE2INVP code2_b CODE2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4 times the NMOS for a mid-rail trip
XCODE2BUFN code2_on code2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static load
XCODE2BUFP code2_on code2_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4 times the NMOS for a mid-rail trip

* REFERENCE DIODE
XDIODE IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; 3 units of 16/0.5 at 33 uA each for the 100 uA reference

* BASE LEG
XBASE base_drain IREF VSS VSS sky130_fd_pr__nfet_01v8 w=656 l=0.5 ad=190.24 as=190.24 pd=1312.58 ps=1312.58 ; 41 units, so each code step adds 5/41 of the base current
XBASESW TAIL VDD base_drain VSS sky130_fd_pr__nfet_01v8 w=82 l=0.15 ad=23.78 as=23.78 pd=164.58 ps=164.58 ; always on, 2 um per unit like the leg switches so every leg drops the same

* BINARY LEGS
* The legs are switched in the drain and their gates stay on the reference
* line. Switching a gate would upset the shared line for tens of microseconds
* at each code change.
XLEG0 leg0_drain IREF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; 5 units, 16 um units keep VDSAT near 0.12 V at ss_hot so TAIL can sit near 0.17 V
XLEG0SW TAIL code0_on leg0_drain VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 2 um per unit keeps the drop near 20 mV at ss
XLEG1 leg1_drain IREF VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58 ; 10 units
XLEG1SW TAIL code1_on leg1_drain VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 2 um per unit
XLEG2 leg2_drain IREF VSS VSS sky130_fd_pr__nfet_01v8 w=320 l=0.5 ad=92.8 as=92.8 pd=640.58 ps=640.58 ; 20 units
XLEG2SW TAIL code2_on leg2_drain VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 2 um per unit

.ends sukhet_tail
