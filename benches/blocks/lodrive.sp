* sukhet_lodrive block bench: self-biased first stage, its loop and its trip level
.include ../../cells/sukhet_lodiv.spice

* SUPPLY AND STOP
VDD vdd 0 {vdd}
VSTOP stop 0 0

* LATCH OUTPUT
* The driver's input sits at a CML output, about 1.5 kOhm at 1.5 V.
VIN insrc 0 1.5
RIN insrc in 1.5k

* PIN LOAD
* The mixer's LO pin and its route
CPIN pin 0 200f

* CURRENT INTO THE FIRST GATE
* The transimpedance from the first gate to the first stage's output is
* flat at the feedback resistor while the loop gain is high, and peaks
* above it where the loop's phase margin runs short.
IINJ 0 x1.a dc 0 ac 1

X1 in pin stop vdd 0 sukhet_lodrive

.control
set num_threads=1
op
let trip_v = v(x1.a)
let spread_mv = 1000*max(abs(v(x1.d) - v(x1.a)), abs(v(x1.c) - v(x1.a)))
ac dec 20 1meg 20g
meas ac plateau_db find vdb(x1.b) at=1meg
meas ac highest_db max vdb(x1.b)
meas ac corner_hz when vdb(x1.b)=plateau_db-3 fall=1
let peaking_db = highest_db - plateau_db
echo "trip_v = $&op1.trip_v"
echo "stage_spread_mv = $&op1.spread_mv"
let plateau_kohm = 10^(plateau_db/20)/1000
echo "plateau_kohm = $&plateau_kohm"
echo "peaking_db = $&peaking_db"
echo "closed_loop_corner_hz = $&corner_hz"
.endc
.end
