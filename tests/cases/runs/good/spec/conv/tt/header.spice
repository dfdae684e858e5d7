* tt sample 4
.param MC_MM_SWITCH=1
.temp 27
.option seed=4 
.param vdd=1.8
