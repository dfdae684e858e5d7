.subckt sukhet_bias IREF CODE0 CODE1 CODE2 EN0 EN1 EN2 SEL_LIN VCMRF VCMLO VDD VSS

* CONTROL BUFFERS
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
XEN0INVN en0_b EN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static load
XEN0INVP en0_b EN0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4 times the NMOS for a mid-rail trip
XEN0BUFN en0_on en0_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static load
XEN0BUFP en0_on en0_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4 times the NMOS for a mid-rail trip
XEN1INVN en1_b EN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static load
XEN1INVP en1_b EN1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4 times the NMOS for a mid-rail trip
XEN1BUFN en1_on en1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static load
XEN1BUFP en1_on en1_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4 times the NMOS for a mid-rail trip
XEN2INVN en2_b EN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static load
XEN2INVP en2_b EN2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4 times the NMOS for a mid-rail trip
XEN2BUFN en2_on en2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static load
XEN2BUFP en2_on en2_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4 times the NMOS for a mid-rail trip
XSELINVN sel_lin_b SEL_LIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static load
XSELINVP sel_lin_b SEL_LIN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4 times the NMOS for a mid-rail trip
XSELBUFN sel_lin_on sel_lin_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static load
XSELBUFP sel_lin_on sel_lin_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4 times the NMOS for a mid-rail trip

* TAIL REPLICA
* A 1/16 copy of the tail DAC on the shared reference line, switched in the
* drain like the tail itself.
XREPBASE dac_base IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10.25 l=0.5 ad=2.9725 as=2.9725 pd=21.08 ps=21.08 ; 1/16 of the 164 um base leg
XREPBASESW mirror_gate VDD dac_base VSS sky130_fd_pr__nfet_01v8 w=5.125 l=0.15 ad=1.48625 as=1.48625 pd=10.83 ps=10.83 ; 1/16 of the base switch, always on
XREPLEG0 dac_leg0 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; 1/16 of the 20 um leg
XREPLEG0SW mirror_gate code0_on dac_leg0 VSS sky130_fd_pr__nfet_01v8 w=0.625 l=0.15 ad=0.18125 as=0.18125 pd=1.83 ps=1.83 ; 1/16 of the leg switch
XREPLEG1 dac_leg1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 1/16 of the 40 um leg
XREPLEG1SW mirror_gate code1_on dac_leg1 VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; 1/16 of the leg switch
XREPLEG2 dac_leg2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 1/16 of the 80 um leg
XREPLEG2SW mirror_gate code2_on dac_leg2 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 1/16 of the leg switch

* CURRENT MIRROR
XMIRRORIN mirror_gate mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=128 l=0.35 ad=37.12 as=37.12 pd=256.58 ps=256.58 ; VSDSAT near 0.12 V at 150 uA, so VCMRF may reach VDD - 0.2 V
XMIRROROUT VCMRF mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=128 l=0.35 ad=37.12 as=37.12 pd=256.58 ps=256.58 ; matches the input

* HALF-PAIR REPLICA
* Each unit is 1/8 of one side of its transconductor pair and carries ITAIL/16
* in total, so it runs at the current density of the real devices. Its VTH is
* the one that the iip3 bench takes for pair 1.
XREP1SW VCMRF en0_on rep1_drain VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide enough for the full replica current with pair 1 alone
XREP1 rep1_drain VCMRF rep1_source VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.2 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; 1/8 of the 36 um pair 1 device
XREP1DEG rep1_source SREP VSS sky130_fd_pr__res_high_po w=1 l=1.32 ; about 800 Ohm, 8 times the pair 1 degeneration
XREP2SW VCMRF en1_on rep2_drain VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same density as the pair 1 switch in the gain setting
XREP2 rep2_drain VCMRF SREP VSS sky130_fd_pr__nfet_01v8 w=9 l=0.2 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; 1/8 of the 72 um pair 2 side
XREP3SW VCMRF en2_on rep3_drain VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as the pair 2 switch
XREP3 rep3_drain VCMRF SREP VSS sky130_fd_pr__nfet_01v8 w=9 l=0.2 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; 1/8 of the 72 um pair 3 side
* SREP is fed from a divider so that it moves about 90 mV over the codes, not
* 190 mV. Every tail leg runs at the same density, so its VDSAT does not grow
* with code and a rising SREP would only take headroom from the load.
XRSREPLO SREP VSS VSS sky130_fd_pr__res_high_po w=1 l=3.0 ; about 1.3 kOhm, sets the code slope
XRSREPHI VDD SREP VSS sky130_fd_pr__res_high_po w=1 l=49 ; about 16 kOhm, 0.13 V offset, 0.1 mA

* LO COMMON MODE
* Both taps hold VCMLO low enough that the LO peak on the quad gates stays
* near or below VDD. The linearity tap is the highest that does so at tt,
* and it still keeps pair 1 in saturation at the trimmed code.
XDIVLOW VCMRF tap_low VSS sky130_fd_pr__res_high_po w=0.35 l=30.3 ; about 30 kOhm, gain tap 0.30 of the way to VDD
XDIVMID tap_low tap_high VSS sky130_fd_pr__res_high_po w=0.35 l=8.1 ; about 8 kOhm, linearity tap 0.38 of the way
XDIVTOP tap_high VDD VSS sky130_fd_pr__res_high_po w=0.35 l=62.6 ; about 63 kOhm, 100 kOhm in all, stiff against the 1 uA test-mode draw
XLOWSW VCMLO sel_lin_on tap_low VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; carries no DC current
XHIGHSW VCMLO sel_lin_b tap_high VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; carries no DC current

* DECOUPLING
XCRF0 VCMRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; largest generated MIM, 1.8 pF
XCRF1 VCMRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; second half of 3.6 pF
XCLO0 VCMLO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; largest generated MIM, 1.8 pF
XCLO1 VCMLO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; second half of 3.6 pF

.ends sukhet_bias
