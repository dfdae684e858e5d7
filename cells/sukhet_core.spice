.subckt sukhet_core G1P G1N G2P G2N G3P G3N TAIL LOGP LOGN OUTP OUTN RGP RGN RLP RLN EN0 EN1 EN2 SEL_LIN VDD VSS

* CONTROL BUFFERS
XI0N E0B EN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum inverter, drives shunt gates only
XI0P E0B EN0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; about twice the nfet
XI1N E1B EN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum inverter
XI1P E1B EN1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; about twice the nfet
XI2N E2B EN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum inverter
XI2P E2B EN2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; about twice the nfet
XISN SLB SEL_LIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; first stage of the load-switch drive
XISP SLB SEL_LIN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; balanced with XISN
XBSN SL SLB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; drives the 150 um load switches
XBSP SL SLB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58          ; balanced with XBSN

* TRANSCONDUCTOR, UNIT W=36 L=0.2
* A wide unit keeps the pairs in moderate inversion, so the gain exponent
* against tail current stays near 0.6 over the codes. The longer channel
* halves the output conductance that the V1 swing works against.
XM1P V1P G1P S1P VSS sky130_fd_pr__nfet_01v8 w=36 l=0.2 ad=10.44 as=10.44 pd=72.58 ps=72.58     ; pair 1, one unit
XM1N V1N G1N S1N VSS sky130_fd_pr__nfet_01v8 w=36 l=0.2 ad=10.44 as=10.44 pd=72.58 ps=72.58     ; pair 1, one unit
XRS1P S1P TAIL VSS sky130_fd_pr__res_high_po w=5.73 l=0.51                                     ; about 100 Ohm, gm RS from 0.7 to 1 with pair 1 alone, at the widest drawn width
XRS1N S1N TAIL VSS sky130_fd_pr__res_high_po w=5.73 l=0.51                                     ; matches XRS1P
XM2PA V1P G2P TAIL VSS sky130_fd_pr__nfet_01v8 w=36 l=0.2 ad=10.44 as=10.44 pd=72.58 ps=72.58   ; pair 2, unit a
XM2PB V1P G2P TAIL VSS sky130_fd_pr__nfet_01v8 w=36 l=0.2 ad=10.44 as=10.44 pd=72.58 ps=72.58   ; pair 2, unit b
XM2NA V1N G2N TAIL VSS sky130_fd_pr__nfet_01v8 w=36 l=0.2 ad=10.44 as=10.44 pd=72.58 ps=72.58   ; pair 2, unit a
XM2NB V1N G2N TAIL VSS sky130_fd_pr__nfet_01v8 w=36 l=0.2 ad=10.44 as=10.44 pd=72.58 ps=72.58   ; pair 2, unit b
XM3PA V1P G3P TAIL VSS sky130_fd_pr__nfet_01v8 w=36 l=0.2 ad=10.44 as=10.44 pd=72.58 ps=72.58   ; pair 3, unit a
XM3PB V1P G3P TAIL VSS sky130_fd_pr__nfet_01v8 w=36 l=0.2 ad=10.44 as=10.44 pd=72.58 ps=72.58   ; pair 3, unit b
XM3NA V1N G3N TAIL VSS sky130_fd_pr__nfet_01v8 w=36 l=0.2 ad=10.44 as=10.44 pd=72.58 ps=72.58   ; pair 3, unit a
XM3NB V1N G3N TAIL VSS sky130_fd_pr__nfet_01v8 w=36 l=0.2 ad=10.44 as=10.44 pd=72.58 ps=72.58   ; pair 3, unit b

* GATE SHUNTS
* A disabled pair's gates are held at VSS so that it takes no tail current.
XH1P G1P E0B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; only fights the 2 MOhm bias resistor
XH1N G1N E0B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches XH1P
XH2P G2P E1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; as pair 1
XH2N G2N E1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; as pair 1
XH3P G3P E2B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; as pair 1
XH3N G3N E2B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; as pair 1

* SWITCHING QUAD, LVT IN ISOLATED P-WELLS
* Each half sits in its own p-well over deep n-well at VDD, with the body on
* its common source, so the quad's VGS carries no body effect. The wells'
* junction capacitance to the deep n-well comes with the extraction.
XQ1 OUTP LOGP V1P V1P sky130_fd_pr__nfet_01v8_lvt w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58   ; 150 um keeps the VGS at the LO crossing near 0.57 V at ss_hot
XQ2 OUTN LOGN V1P V1P sky130_fd_pr__nfet_01v8_lvt w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58   ; matches XQ1, same well
XQ3 OUTN LOGP V1N V1N sky130_fd_pr__nfet_01v8_lvt w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58   ; matches XQ1, well of V1N
XQ4 OUTP LOGN V1N V1N sky130_fd_pr__nfet_01v8_lvt w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58   ; matches XQ3

* LOAD SWITCHES
* Triode at full VSG, about 30 Ohm at ss and 85 C.
XPGP RGP SL VDD VDD sky130_fd_pr__pfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58    ; RG side, on when SEL_LIN is low
XPGN RGN SL VDD VDD sky130_fd_pr__pfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58    ; matches XPGP
XPLP RLP SLB VDD VDD sky130_fd_pr__pfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58   ; RL side, on when SEL_LIN is high
XPLN RLN SLB VDD VDD sky130_fd_pr__pfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58   ; matches XPLP
.ends sukhet_core
