* A drawn mixer extracted flat: the top's labelled nets, a child's labelled
* nets as INSTANCE_NET, unlabelled joints, a gate bias resistor folded into
* three segments, a tail switch in two fingers and parasitic capacitors
.subckt sukhet LOP LON IFP IFN IREF VDD VSS
X0 LOGP a_10_20# VSS sky130_fd_pr__res_high_po_0p35 l=300
X1 a_10_20# a_30_20# VSS sky130_fd_pr__res_high_po_0p35 l=300
X2 vcmlo a_30_20#
+ VSS sky130_fd_pr__res_high_po_0p35 l=400
X3 LOGN VCMLO VSS sky130_fd_pr__res_high_po w=0.35 l=1000
X4 outp LOGP xcore_v1p VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X5 xcore_v1p LOGP outp VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X6 TAIL xtail_code0_on a_50_5# VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X7 a_50_5# xtail_code0_on TAIL VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X8 a_50_5# IREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5
X9 TAIL G2P xcore_v1p VSS sky130_fd_pr__nfet_01v8 w=6 l=0.2
X10 VCMRF xbias_mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.35
X11 LOP LOGP sky130_fd_pr__cap_mim_m3_1 w=13 l=13
X12 a_70_5# a_71_5# VSS sky130_fd_pr__res_high_po_0p35 l=10
X13 a_71_5# VSS VSS sky130_fd_pr__res_high_po_0p35 l=10
X14 VDD a_70_5# a_71_5# VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 xcore_v1p VDD 1.5e-14
C1 VDD xcore_v1p 2.5e-15
C2 a_10_20# VSS 3e-16
C3 xcore.v1p VSS 1e-16
C4 xcore_v1p VSS 2e-16
.ends sukhet
