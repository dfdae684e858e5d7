resistor dividers, equal and 1k over 3k
V1 in 0 dc 1
R1 in half 1k
R2 half 0 1k
R3 in quarter 1k
R4 quarter 0 3k
.end
