* Extracted-style core: fingers named by number, drain and source in either
* order, a continuation line, capacitors with nets in either order, and a
* subcircuit of the same devices elsewhere
.subckt other OUTP LOGP V1P VSS VDD
X9 OUTP LOGP V1P VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Cw9 V1P VDD 7e-14
.ends other
.subckt sukhet_core G1P LOGP LOGN OUTP OUTN VDD VSS
X0 v1p LOGP OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X1 OUTP LOGP v1p VSS sky130_fd_pr__nfet_01v8_lvt ad=0.66 pd=4.33
+ as=0.66 ps=4.33 w=4 l=0.15
X2 OUTN LOGN v1p VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X3 OUTP LOGP v1n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X4 OUTP LOGP v1p VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X5 s1p G1P v1p VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X6
+ v1p G1P s1p VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
Cw0 v1p VDD 1.5e-14
Cw1 VDD v1p 2.5e-15
Cw2 v1n VDD 4e-15
Cw3 v1p VSS 9e-16
.ends sukhet_core
