two sources in parallel, no operating point
V1 a 0 dc 1
V2 a 0 dc 2
R1 a 0 1k
.end
