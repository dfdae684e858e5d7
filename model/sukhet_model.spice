* The Verilog-A model in place of the transistor top level. The deck that
* includes this file gives the .model card sukhet_fitted.
.subckt sukhet RFP RFN LOP LON IFP IFN IREF EN0 EN1 EN2 SEL_LIN CODE0 CODE1 CODE2 TEST POL VDD VSS
NMIX RFP RFN LOP LON IFP IFN IREF EN0 EN1 EN2 SEL_LIN CODE0 CODE1 CODE2 TEST POL VDD VSS sukhet_fitted
.ends sukhet
