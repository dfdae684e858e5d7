three resistors in series whose share of 20 kOhm is no round number
V1 in 0 dc 1
R1 in a 1.2345k
R2 a b 2.34567k
R3 b 0 3.1k
.end
