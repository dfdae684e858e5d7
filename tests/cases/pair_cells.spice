* gate and pin bias resistors of an I/Q pair, as leaf subcircuits list them
.subckt sukhet_loin LOP LON LOGP LOGN VCMLO VHOLD TEST POL VDD VSS
XCCP LOP LOGP sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XRBP LOGP VCMLO VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRBN VCMLO LOGN VSS sky130_fd_pr__res_high_po w=0.35
+ l=1000
XRX LOGP VHOLD VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRP LOGP VCMLO VSS sky130_fd_pr__res_xhigh_po w=0.35 l=10
.ends sukhet_loin

.subckt sukhet_lodrive IN PIN STOP VDD VSS
XRPIN PIN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFB b a VSS sky130_fd_pr__res_high_po w=0.35 l=100
.ends sukhet_lodrive

.subckt sukhet_lodiv LO2P LO2N ILOP ILON QLOP QLON IREF TEST VDD VSS
XDIP MN ILOP test_on VDD VSS sukhet_lodrive
XDIN MP ILON test_on VDD VSS sukhet_lodrive
XMDP MN SN mtrack VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15
XDQP SN QLOP test_on VDD VSS sukhet_lodrive params: scale=1
.ends sukhet_lodiv
