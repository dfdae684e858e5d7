* tt sample 2
.param MC_MM_SWITCH=1
.option seed=12 
.temp 27
.param vdd=1.8
