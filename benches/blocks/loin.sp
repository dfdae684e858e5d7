* sukhet_loin block bench: LO coupling, gate bias and test-mode hold
.include ../../cells/sukhet_loin.spice

.param flo=855e6
.param tlo={1/flo}
.param edge=100p
.param emf=0.4
.csparam tlo={tlo}

* SUPPLY
VDD vdd 0 {vdd}

* LO SOURCE
* The trapezoid starts mid-edge at 0 V, so the operating point charges the coupling capacitors to the mean level.
VEMFP emfp 0 PWL(0 0 {edge/2} {emf} {tlo/2-edge/2} {emf} {tlo/2+edge/2} {-emf} {tlo-edge/2} {-emf} {tlo} 0) r=0
VEMFN emfn 0 PWL(0 0 {edge/2} {-emf} {tlo/2-edge/2} {-emf} {tlo/2+edge/2} {emf} {tlo-edge/2} {emf} {tlo} 0) r=0
RSRCP emfp lop 50
RSRCN emfn lon 50

* GATE BIAS AND HOLD LINES
VCMLO vcmlo_src 0 1.30
RCMLO vcmlo_src vcmlo 5k
VHOLD vhold_src 0 1.58
RHOLD vhold_src vhold 9k

* CONTROLS
VTEST test_src 0 PWL(0 0 30n 0 {30n+edge} {vdd})
RTEST test_src test 1k
VPOL pol_src 0 PWL(0 0 50n 0 {50n+edge} {vdd})
RPOL pol_src pol 1k

* QUAD GATE LOAD
* Body on the source, as in the quad's isolated wells.
VQD quad_drain 0 1.3
VQS quad_source 0 0.72
XQ1 quad_drain logp quad_source quad_source sky130_fd_pr__nfet_01v8_lvt w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58
XQ2 quad_drain logp quad_source quad_source sky130_fd_pr__nfet_01v8_lvt w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58
XQ3 quad_drain logn quad_source quad_source sky130_fd_pr__nfet_01v8_lvt w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58
XQ4 quad_drain logn quad_source quad_source sky130_fd_pr__nfet_01v8_lvt w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58

XTOP lop lon logp logn vcmlo vhold test pol vdd 0 sukhet_loin

.control
set num_threads=1
tran 2p 70n 0 5p

* fundamental by a single-bin Fourier sum over whole LO periods
let phase = 2*pi*time/tlo
let gate_cos = v(logp)*cos(phase)
let gate_sin = v(logp)*sin(phase)
let emf_cos = v(emfp)*cos(phase)
let emf_sin = v(emfp)*sin(phase)
let normal_start = 5*tlo
let normal_stop = 25*tlo
meas tran gate_c integ gate_cos from=$&normal_start to=$&normal_stop
meas tran gate_s integ gate_sin from=$&normal_start to=$&normal_stop
meas tran emf_c integ emf_cos from=$&normal_start to=$&normal_stop
meas tran emf_s integ emf_sin from=$&normal_start to=$&normal_stop
let lo_gain = sqrt(gate_c^2 + gate_s^2)/sqrt(emf_c^2 + emf_s^2)
meas tran logp_dc avg v(logp) from=$&normal_start to=$&normal_stop
meas tran logn_dc avg v(logn) from=$&normal_start to=$&normal_stop

let pol0_start = 36n
let pol0_stop = 36n + 10*tlo
meas tran logp_pol0 avg v(logp) from=$&pol0_start to=$&pol0_stop
meas tran logn_pol0 avg v(logn) from=$&pol0_start to=$&pol0_stop
meas tran ivcmlo_pol0 avg i(VCMLO) from=$&pol0_start to=$&pol0_stop
meas tran logn_ripple_pol0 pp v(logn) from=$&pol0_start to=$&pol0_stop

let pol1_start = 56n
let pol1_stop = 56n + 10*tlo
meas tran logp_pol1 avg v(logp) from=$&pol1_start to=$&pol1_stop
meas tran logn_pol1 avg v(logn) from=$&pol1_start to=$&pol1_stop
meas tran ivcmlo_pol1 avg i(VCMLO) from=$&pol1_start to=$&pol1_stop
meas tran logp_ripple_pol1 pp v(logp) from=$&pol1_start to=$&pol1_stop

* the source current is negative when the cell draws from the line
let ivcmlo_test = -(ivcmlo_pol0 + ivcmlo_pol1)/2
let hold_ripple = max(logn_ripple_pol0, logp_ripple_pol1)

echo "lo_gain = $&lo_gain"
echo "logp_dc = $&logp_dc"
echo "logn_dc = $&logn_dc"
echo "logp_pol0 = $&logp_pol0"
echo "logn_pol0 = $&logn_pol0"
echo "logp_pol1 = $&logp_pol1"
echo "logn_pol1 = $&logn_pol1"
echo "ivcmlo_test = $&ivcmlo_test"
echo "hold_ripple_pp = $&hold_ripple"
.endc
.end
