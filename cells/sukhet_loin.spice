.subckt sukhet_loin LOP LON LOGP LOGN VCMLO VHOLD TEST POL VDD VSS

* LO COUPLING AND GATE BIAS
XCCP LOP LOGP sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ about 0.35 pF, divides with the 150 um quad gates to about 0.2 V of LO peak on each gate
XCCN LON LOGN sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ matches XCCP
XRBP LOGP VCMLO VSS sky130_fd_pr__res_high_po w=0.35 l=1000 $ about 1 MOhm, test-mode draw on VCMLO below 1 uA
XRBN LOGN VCMLO VSS sky130_fd_pr__res_high_po w=0.35 l=1000 $ matches XRBP

* CONTROL BUFFERS
XTESTINVP test_b TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced static inverter
XTESTINVN test_b TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
XTESTBUFP test_buf test_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced static inverter
XTESTBUFN test_buf test_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
XPOLINVP pol_b POL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced static inverter
XPOLINVN pol_b POL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
XPOLBUFP pol_buf pol_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced static inverter
XPOLBUFN pol_buf pol_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

* HOLD LOGIC
* pulldown_logp = TEST and POL, pulldown_logn = TEST and not POL
XDNPA nor_logp test_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ doubled for the series stack
XDNPB pulldown_logp pol_b nor_logp VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ doubled for the series stack
XDNPC pulldown_logp test_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down, minimum width
XDNPD pulldown_logp pol_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down, minimum width
XDNNA nor_logn test_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ doubled for the series stack
XDNNB pulldown_logn pol_buf nor_logn VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ doubled for the series stack
XDNNC pulldown_logn test_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down, minimum width
XDNND pulldown_logn pol_buf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down, minimum width
* pullup_logp_b = not (TEST and not POL), pullup_logn_b = not (TEST and POL)
XUPPA pullup_logp_b test_buf VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pull-up
XUPPB pullup_logp_b pol_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pull-up
XUPPC pullup_logp_b test_buf nand_logp VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series stack
XUPPD nand_logp pol_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series stack
XUPNA pullup_logn_b test_buf VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pull-up
XUPNB pullup_logn_b pol_buf VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pull-up
XUPNC pullup_logn_b test_buf nand_logn VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series stack
XUPND nand_logn pol_buf VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series stack

* HOLD SWITCHES
* The high gate goes to VHOLD, the LO peak in operation, so the held quad
* keeps the VDS that it has at the peak when switching.
XHOLDP LOGP pulldown_logp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds against 1 MOhm, small drain load on the LO node
XHOLDN LOGN pulldown_logn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XHOLDP
XLIFTP LOGP pullup_logp_b VHOLD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds against 1 MOhm, small drain load on the LO node
XLIFTN LOGN pullup_logn_b VHOLD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XLIFTP
.ends sukhet_loin
