.subckt sukhet_rfin RFP RFN G1P G1N G2P G2N G3P G3N VCMRF EN0 EN1 EN2 VDD VSS

* PIN DC RETURN
XRPP RFP VSS VSS sky130_fd_pr__res_high_po w=1.41 l=42.75   ; about 10 kOhm, 200 times the 50 Ohm source, at a drawn width
XRPN RFN VSS VSS sky130_fd_pr__res_high_po w=1.41 l=42.75   ; matches XRPP

* ENABLE BUFFERS
XI0N E0B EN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum inverter
XI0P E0B EN0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; about twice the nfet
XB0N E0 E0B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; drives the switch gates
XB0P E0 E0B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; balanced with XB0N
XI1N E1B EN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum inverter
XI1P E1B EN1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; about twice the nfet
XB1N E1 E1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; drives the switch gates
XB1P E1 E1B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; balanced with XB1N
XI2N E2B EN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum inverter
XI2P E2B EN2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; about twice the nfet
XB2N E2 E2B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; drives the switch gates
XB2P E2 E2B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; balanced with XB2N

* SERIES ENABLE SWITCHES
* Both ends sit at 0 V DC, so the gate at VDD gives full overdrive at every corner.
XS1P RFP E0 A1P VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   ; about 60 Ohm, in series with 1 pF (177 Ohm at 900 MHz)
XS1N RFN E0 A1N VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   ; matches XS1P
XS2P RFP E1 A2P VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58   ; twice pair 1, scaled with its capacitor
XS2N RFN E1 A2N VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58   ; matches XS2P
XS3P RFP E2 A3P VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58   ; as pair 2
XS3N RFN E2 A3N VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58   ; matches XS3P

* COUPLING CAPACITORS 1:2:2
XC1P A1P G1P sky130_fd_pr__cap_mim_m3_1 w=22 l=22     ; 1 pF, over 10 times the 1-unit gate node
XC1N A1N G1N sky130_fd_pr__cap_mim_m3_1 w=22 l=22     ; matches XC1P
XC2P A2P G2P sky130_fd_pr__cap_mim_m3_1 w=31 l=31     ; 2 pF for the 2-unit pair
XC2N A2N G2N sky130_fd_pr__cap_mim_m3_1 w=31 l=31     ; matches XC2P
XC3P A3P G3P sky130_fd_pr__cap_mim_m3_1 w=31 l=31     ; as pair 2
XC3N A3N G3N sky130_fd_pr__cap_mim_m3_1 w=31 l=31     ; matches XC3P

* GATE BIAS
* 2 MOhm puts the coupling corner near 80 kHz for pair 1 and 40 kHz for pairs 2 and 3,
* far below the 1 MHz test tone.
XR1P G1P VCMRF VSS sky130_fd_pr__res_high_po w=0.35 l=2050   ; 2 MOhm
XR1N G1N VCMRF VSS sky130_fd_pr__res_high_po w=0.35 l=2050   ; matches XR1P
XR2P G2P VCMRF VSS sky130_fd_pr__res_high_po w=0.35 l=2050   ; 2 MOhm
XR2N G2N VCMRF VSS sky130_fd_pr__res_high_po w=0.35 l=2050   ; matches XR2P
XR3P G3P VCMRF VSS sky130_fd_pr__res_high_po w=0.35 l=2050   ; 2 MOhm
XR3N G3N VCMRF VSS sky130_fd_pr__res_high_po w=0.35 l=2050   ; matches XR3P
.ends sukhet_rfin
