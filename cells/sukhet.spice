.subckt sukhet RFP RFN LOP LON IFP IFN IREF EN0 EN1 EN2 SEL_LIN CODE0 CODE1 CODE2 TEST POL VDD VSS

* BLOCKS
XRFIN RFP RFN G1P G1N G2P G2N G3P G3N VCMRF EN0 EN1 EN2 VDD VSS sukhet_rfin
XCORE G1P G1N G2P G2N G3P G3N TAIL LOGP LOGN OUTP OUTN RGP RGN RLP RLN EN0 EN1 EN2 SEL_LIN VDD VSS sukhet_core
XLOAD RGP RGN RLP RLN OUTP OUTN VSS sukhet_load
XTAIL IREF TAIL CODE0 CODE1 CODE2 VDD VSS sukhet_tail
XLOIN LOP LON LOGP LOGN VCMLO VHOLD TEST POL VDD VSS sukhet_loin
XBIAS IREF CODE0 CODE1 CODE2 EN0 EN1 EN2 SEL_LIN VCMRF VCMLO VHOLD VDD VSS sukhet_bias
XIFBUF OUTP OUTN IFP IFN IREF VDD VSS sukhet_ifbuf

* ESTIMATED WIRE LOADS
* Routes between the leaves, metal 1 and 2 over field at about 0.1 fF/um,
* lengths from the floor plan. Each runs outside the drawn core, whose own
* wiring comes from its extraction.
CW_G1P G1P VSS 5f     ; 50 um, rfin to core
CW_G1N G1N VSS 5f     ; 50 um
CW_G2P G2P VSS 5f     ; 50 um
CW_G2N G2N VSS 5f     ; 50 um
CW_G3P G3P VSS 5f     ; 50 um
CW_G3N G3N VSS 5f     ; 50 um
CW_TAIL TAIL VSS 6f   ; 60 um, tail array to the pair sources
CW_LOGP LOGP VSS 6f   ; 60 um, loin to quad gates
CW_LOGN LOGN VSS 6f   ; 60 um
CW_OUTP OUTP VSS 10f  ; 100 um, core to load and follower
CW_OUTN OUTN VSS 10f  ; 100 um
CW_RGP RGP VSS 3f     ; 30 um, switch to RG head
CW_RGN RGN VSS 3f     ; 30 um
CW_RLP RLP VSS 3f     ; 30 um, switch to RL head
CW_RLN RLN VSS 3f     ; 30 um
CW_VCMRF VCMRF VSS 20f ; 200 um, bias to the six gate resistors
CW_VCMLO VCMLO VSS 15f ; 150 um, bias to loin
CW_VHOLD VHOLD VSS 15f ; 150 um, beside VCMLO
CW_IREF IREF VSS 15f  ; 150 um, mirror line to bias and follower sinks
.ends sukhet
