.subckt sukhet RFP RFN LOP LON IFP IFN IREF EN0 EN1 EN2 SEL_LIN CODE0 CODE1 CODE2 TEST POL VDD VSS

* BLOCKS
XRFIN RFP RFN G1P G1N G2P G2N G3P G3N VCMRF EN0 EN1 EN2 VDD VSS sukhet_rfin
XCORE G1P G1N G2P G2N G3P G3N TAIL LOGP LOGN OUTP OUTN RGP RGN RLP RLN EN0 EN1 EN2 SEL_LIN VDD VSS sukhet_core
XLOAD RGP RGN RLP RLN OUTP OUTN VSS sukhet_load
XTAIL IREF TAIL CODE0 CODE1 CODE2 VDD VSS sukhet_tail
XLOIN LOP LON LOGP LOGN VCMLO VHOLD TEST POL VDD VSS sukhet_loin
XBIAS IREF CODE0 CODE1 CODE2 EN0 EN1 EN2 SEL_LIN VCMRF VCMLO VHOLD VDD VSS sukhet_bias
XIFBUF OUTP OUTN IFP IFN IREF VDD VSS sukhet_ifbuf
.ends sukhet
