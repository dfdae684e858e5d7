.subckt sukhet_iq RFP RFN LO2P LO2N IFIP IFIN IFQP IFQN IREF_I IREF_Q IREF_D EN0 EN1 EN2 SEL_LIN CODE0 CODE1 CODE2 TEST POL VDD VDDLO VSS

* BLOCKS
* The divider has a supply of its own, so its switching current stays off
* the mixers' supply.
XI RFP RFN ILOP ILON IFIP IFIN IREF_I EN0 EN1 EN2 SEL_LIN CODE0 CODE1 CODE2 TEST POL VDD VSS sukhet
XQ RFP RFN QLOP QLON IFQP IFQN IREF_Q EN0 EN1 EN2 SEL_LIN CODE0 CODE1 CODE2 TEST POL VDD VSS sukhet
XDIV LO2P LO2N ILOP ILON QLOP QLON IREF_D TEST VDDLO VSS sukhet_lodiv

* ESTIMATED WIRE LOADS
* Routes of the floor plan, the two mixers mirrored about the divider, at
* about 0.1 fF/um over field. The RF pins branch at the axis to the two
* mixers, and the LO routes of I and Q are of equal length.
CW_RFP RFP VSS 60f ; two 300 um branches, one to each mixer
CW_RFN RFN VSS 60f
CW_ILOP ILOP VSS 15f ; 150 um, divider to mixer I, equal to Q's
CW_ILON ILON VSS 15f
CW_QLOP QLOP VSS 15f
CW_QLON QLON VSS 15f
.ends sukhet_iq
