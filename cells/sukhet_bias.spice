.subckt sukhet_bias IREF CODE0 CODE1 CODE2 EN0 EN1 EN2 SEL_LIN VCMRF VCMLO VHOLD VDD VSS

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
XREPBASE dac_base IREF VSS VSS sky130_fd_pr__nfet_01v8 w=41 l=0.5 ad=11.89 as=11.89 pd=82.58 ps=82.58 ; 1/16 of the 656 um base leg
XREPBASESW mirror_gate VDD dac_base VSS sky130_fd_pr__nfet_01v8 w=5.125 l=0.15 ad=1.48625 as=1.48625 pd=10.83 ps=10.83 ; 1/16 of the base switch, always on
XREPLEG0 dac_leg0 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 1/16 of the 80 um leg
XREPLEG0SW mirror_gate code0_on dac_leg0 VSS sky130_fd_pr__nfet_01v8 w=0.625 l=0.15 ad=0.18125 as=0.18125 pd=1.83 ps=1.83 ; 1/16 of the leg switch
XREPLEG1 dac_leg1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 1/16 of the 160 um leg
XREPLEG1SW mirror_gate code1_on dac_leg1 VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; 1/16 of the leg switch
XREPLEG2 dac_leg2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 1/16 of the 320 um leg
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
XREP1DEG rep1_source SREP VSS sky130_fd_pr__res_high_po w=1.41 l=2.31 ; about 800 Ohm, 8 times the pair 1 degeneration, at a drawn width
XREP2SW VCMRF en1_on rep2_drain VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same density as the pair 1 switch in the gain setting
XREP2 rep2_drain VCMRF SREP VSS sky130_fd_pr__nfet_01v8 w=9 l=0.2 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; 1/8 of the 72 um pair 2 side
XREP3SW VCMRF en2_on rep3_drain VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as the pair 2 switch
XREP3 rep3_drain VCMRF SREP VSS sky130_fd_pr__nfet_01v8 w=9 l=0.2 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; 1/8 of the 72 um pair 3 side
* SREP is fed from a stiff divider so that it moves about 16 mV over the
* codes. Every tail leg runs at the same density, so the tail needs the same
* drain level at every code, and any rise of SREP with the code is taken
* from pair 1 and the quad at code 7.
XRSREPLO SREP VSS VSS sky130_fd_pr__res_high_po w=2.85 l=1.225 ; about 280 Ohm, sets the code slope, at a drawn width
XRSREPHI VDD SREP VSS sky130_fd_pr__res_high_po w=1.41 l=11.735 ; about 3 kOhm, 0.14 V offset, 0.5 mA, at a drawn width

* LO COMMON MODE
* VCMLO is a diode replica of the quad at its LO-crossing density, stacked on
* pair 1's gate level less a threshold plus the saturation margin. The
* follower XLF sits at VCMRF less a threshold, XRMA and XRMB add the margin
* (XRMB is shorted in the gain setting), and XQREP adds the quad's VGS, so
* V1 at the crossing tracks VCMRF - VTH + margin.
XMIRRORLO VCMLO mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 1/4 of the replica current, ITAIL/64
XQREP VCMLO VCMLO v1_replica v1_replica sky130_fd_pr__nfet_01v8_lvt w=9.375 l=0.15 ad=2.71875 as=2.71875 pd=19.33 ps=19.33 ; 1/16 of one 150 um quad device, at its ITAIL/4 crossing current
XRMA v1_replica margin_tap VSS sky130_fd_pr__res_high_po w=1.41 l=28.66 ; about 6.9 kOhm, gain setting margin at ITAIL/64, at a drawn width
XRMB margin_tap level VSS sky130_fd_pr__res_high_po w=1.41 l=5.385 ; about 1.5 kOhm, extra for the two-tone peak in the linearity setting, at a drawn width
XRMSW margin_tap sel_lin_b level VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; shorts XRMB in the gain setting
XLF VDD VCMRF level VSS sky130_fd_pr__nfet_01v8 w=20 l=0.2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; pair 1's device type and length, near weak inversion so VGS sits close to VTH
XLFS level IREF VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; two tail units, 67 uA, always above the stack current

* HOLD LEVEL AND CEILING
* A constant current through XRH sets VHOLD one gate amplitude above VCMLO,
* and XHSINK takes the same current back out of VCMLO. Where VCMLO plus that
* amplitude reaches VDD, XHSRC runs out of headroom, XHSINK pulls the stack
* down, and VCMLO stops near VDD less the gate amplitude. XHSINK is 8 %
* narrower than XHREF because it sits at about 0.4 V more VDS.
XHREF hold_ref IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; about 33 uA, long for a flat output
XHREFP hold_ref hold_ref VDD VDD sky130_fd_pr__pfet_01v8 w=320 l=1 ad=92.8 as=92.8 pd=640.58 ps=640.58 ; wide, so its copy still conducts 30 mV below VDD
XHSRC VHOLD hold_ref VDD VDD sky130_fd_pr__pfet_01v8 w=320 l=1 ad=92.8 as=92.8 pd=640.58 ps=640.58 ; matches XHREFP
XRH VHOLD VCMLO VSS sky130_fd_pr__res_high_po w=1.41 l=30.775 ; about 7.4 kOhm, 0.24 V at 33 uA, the settled gate amplitude, at a drawn width
XHSINK VCMLO IREF VSS VSS sky130_fd_pr__nfet_01v8 w=18.4 l=1 ad=5.336 as=5.336 pd=37.38 ps=37.38 ; same current as XHREF at VCMLO

* DECOUPLING
XCRF0 VCMRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; largest generated MIM, 1.8 pF
XCRF1 VCMRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; second half of 3.6 pF
XCLO VCMLO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; largest generated MIM, 1.8 pF
XCHOLD VHOLD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF, holds the lifted gate against the LO in test mode

.ends sukhet_bias
