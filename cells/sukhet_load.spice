.subckt sukhet_load RGP RGN RLP RLN OUTP OUTN VSS

* GAIN SETTING
* 3 um wide so that head mismatch stays inside the offset budget.
XRGP RGP OUTP VSS sky130_fd_pr__res_high_po w=3 l=2.15  ; about 370 Ohm, 0.45 V at code 7
XRGN RGN OUTN VSS sky130_fd_pr__res_high_po w=3 l=2.15  ; matches XRGP

* LINEARITY SETTING
XRLP RLP OUTP VSS sky130_fd_pr__res_high_po w=3 l=1.8   ; about 320 Ohm, lower gain and swing
XRLN RLN OUTN VSS sky130_fd_pr__res_high_po w=3 l=1.8   ; matches XRLP
.ends sukhet_load
