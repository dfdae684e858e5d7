* sukhet_bias block bench: common-mode levels in both settings
.include ../../cells/sukhet_tail.spice
.include ../../cells/sukhet_bias.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF 0 iref 100u

* SETTINGS
* Six states of 5 us each: gain at codes 0, 3 and 7, then linearity at codes 0, 3 and 7.
.param step=5u edge=10n
VCODE0 code0_drive 0 PWL(0 0 {step} 0 {step+edge} {vdd} {3*step} {vdd} {3*step+edge} 0 {4*step} 0 {4*step+edge} {vdd})
VCODE1 code1_drive 0 PWL(0 0 {step} 0 {step+edge} {vdd} {3*step} {vdd} {3*step+edge} 0 {4*step} 0 {4*step+edge} {vdd})
VCODE2 code2_drive 0 PWL(0 0 {2*step} 0 {2*step+edge} {vdd} {3*step} {vdd} {3*step+edge} 0 {5*step} 0 {5*step+edge} {vdd})
VEN0 en0_drive 0 {vdd}
VEN12 en12_drive 0 PWL(0 {vdd} {3*step} {vdd} {3*step+edge} 0)
VSEL sel_lin_drive 0 PWL(0 0 {3*step} 0 {3*step+edge} {vdd})
RCODE0 code0_drive code0 1k
RCODE1 code1_drive code1 1k
RCODE2 code2_drive code2 1k
REN0 en0_drive en0 1k
REN1 en12_drive en1 1k
REN2 en12_drive en2 1k
RSEL sel_lin_drive sel_lin 1k

* TAIL DAC ON THE SAME REFERENCE LINE
* The tail cell holds the reference diode. Its tail is fixed at 0.30 V.
VTAIL 0 tail -0.30
XTAIL iref tail code0 code1 code2 vdd 0 sukhet_tail

XBIAS iref code0 code1 code2 en0 en1 en2 sel_lin vcmrf vcmlo vhold vdd 0 sukhet_bias

.control
set num_threads=1
option interp
save v(vdd) v(vcmrf) v(vcmlo) v(xbias.srep) i(vdd)
tran 10n 30u

* Output is interpolated onto the 10 ns grid, so a time is read by its index.
let vdd_minus_vcmlo = v(vdd) - v(vcmlo)
let srep = v(xbias.srep)
let isupply_ua = -1e6*i(vdd)
let headroom = vecmax(vdd_minus_vcmlo)

let index = 0
foreach state gain_c0 gain_c3 gain_c7 lin_c0 lin_c3 lin_c7
  let index = index + 500
  let sample = index - 10
  let vcmrf_$state = v(vcmrf)[sample]
  let vcmlo_$state = v(vcmlo)[sample]
  let srep_$state = srep[sample]
  let isupply_ua_$state = isupply_ua[sample]
  let vdd_minus_vcmlo_$state = vdd_minus_vcmlo[sample]
  let headroom = min(headroom, vdd_minus_vcmlo_$state)
  print vcmrf_$state vcmlo_$state srep_$state isupply_ua_$state vdd_minus_vcmlo_$state
end
let vcmlo_headroom_min = headroom
print vcmlo_headroom_min
.endc
.end
