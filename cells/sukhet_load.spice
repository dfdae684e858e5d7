.subckt sukhet_load RGP RGN RLP RLN OUTP OUTN VSS

* GAIN SETTING
* Drawn at the 5.73 um generator width, the nearest above the 3 um that head
* mismatch needs for the offset budget. Lengths give the same values as 3 um.
XRGP RGP OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=5.23  ; about 370 Ohm, 0.45 V at code 7
XRGN RGN OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=5.23  ; matches XRGP

* LINEARITY SETTING
XRLP RLP OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=4.56  ; about 330 Ohm, lower gain and swing
XRLN RLN OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=4.56  ; matches XRLP
.ends sukhet_load
