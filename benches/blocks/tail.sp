* sukhet_tail block bench: tail current at every code
.include ../../cells/sukhet_tail.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF 0 iref 100u

* CODE COUNT
* Each code is held for 2 us. Code 7 is held once more with the tail at 0.25 V.
.param step=2u edge=10n
VCODE0 code0_drive 0 PWL(0 0 {1*step} 0 {1*step+edge} {vdd} {2*step} {vdd} {2*step+edge} 0 {3*step} 0 {3*step+edge} {vdd}
+ {4*step} {vdd} {4*step+edge} 0 {5*step} 0 {5*step+edge} {vdd} {6*step} {vdd} {6*step+edge} 0 {7*step} 0 {7*step+edge} {vdd})
VCODE1 code1_drive 0 PWL(0 0 {2*step} 0 {2*step+edge} {vdd} {4*step} {vdd} {4*step+edge} 0 {6*step} 0 {6*step+edge} {vdd})
VCODE2 code2_drive 0 PWL(0 0 {4*step} 0 {4*step+edge} {vdd})
RCODE0 code0_drive code0 1k
RCODE1 code1_drive code1 1k
RCODE2 code2_drive code2 1k

* TAIL FIXTURE
* The source is reversed so that i(vtail) reads the sunk current as positive.
VTAIL 0 tail PWL(0 -0.30 {8*step} -0.30 {8*step+edge} -0.25)

XTAIL iref tail code0 code1 code2 vdd 0 sukhet_tail

.control
set num_threads=1
tran 10n 18u

meas tran itail_c0 find i(vtail) at=1.9u
meas tran itail_c1 find i(vtail) at=3.9u
meas tran itail_c2 find i(vtail) at=5.9u
meas tran itail_c3 find i(vtail) at=7.9u
meas tran itail_c4 find i(vtail) at=9.9u
meas tran itail_c5 find i(vtail) at=11.9u
meas tran itail_c6 find i(vtail) at=13.9u
meas tran itail_c7 find i(vtail) at=15.9u
meas tran itail_c7_low find i(vtail) at=17.9u

let currents = vector(8)
let currents[0] = itail_c0
let currents[1] = itail_c1
let currents[2] = itail_c2
let currents[3] = itail_c3
let currents[4] = itail_c4
let currents[5] = itail_c5
let currents[6] = itail_c6
let currents[7] = itail_c7
let r_measured = (itail_c7 - itail_c0)/(7*itail_c0)
let max_step_ratio = vecmax(currents[1,7]/currents[0,6])
let min_step_ratio = vecmin(currents[1,7]/currents[0,6])
let low_tail_loss_pct = 100*(1 - itail_c7_low/itail_c7)
print r_measured max_step_ratio min_step_ratio low_tail_loss_pct
.endc
.end
