rc lowpass with its corner at 1 MHz
V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 159.154943p
.end
