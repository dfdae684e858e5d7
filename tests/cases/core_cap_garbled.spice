* Extracted-style core whose capacitor carries a unit suffix
.subckt sukhet_core V1P VDD VSS
Cw0 v1p VDD 15f
.ends sukhet_core
