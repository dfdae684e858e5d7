* Sukhet supply power, linearity setting, code 7, LO and RF running
.param en0=1 en1=0 en2=0 sel=1 code0=1 code1=1 code2=1 test=0 pol=0
.param rf_amp=28.284m rf2_amp=0 rf_ac=0 lo_amp=0.4
.include ../cells/sukhet.spice
.include fixture.spice

.control
* REPLICA MIRROR
op
let replica_margin = @m.xdut.xbias.xmirrorout.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xbias.xmirrorout.msky130_fd_pr__pfet_01v8[vdsat]

* ONE IF PERIOD AFTER THE LO GATE BIAS SETTLES
* Up to 80 ns the gate bias resistors are 20 kOhm, far above the gate node's
* 0.3 kOhm at 855 MHz, so the coupling capacitors take their settled charge
* in a few tens of ns, where 1 MOhm takes about 3 us. The run then goes on
* with the resistors as drawn.
let bias_resistance = @r.xdut.xloin.xrbp.rbody[resistance]
alter r.xdut.xloin.xrbp.rbody resistance = 20k
alter r.xdut.xloin.xrbn.rbody resistance = 20k
stop when time > 80n
tran 5p 124.5n 0 5p
alter r.xdut.xloin.xrbp.rbody resistance = $&op1.bias_resistance
alter r.xdut.xloin.xrbn.rbody resistance = $&op1.bias_resistance
delete all
resume
meas tran supply_current avg i(VDD) from=102.2222222n to=124.4444444n
meas tran supply_voltage avg v(vdd) from=102.2222222n to=124.4444444n
let power = -1000*supply_voltage*supply_current

* LO GATE PEAK
meas tran logp_peak max v(xdut.logp) from=102.2222222n to=124.4444444n
meas tran logn_peak max v(xdut.logn) from=102.2222222n to=124.4444444n
let lo_headroom = supply_voltage - max(logp_peak, logn_peak)

* STACK AT THE LO CROSSING
* V1 is lowest where the two gates of a side cross at VCMLO, so the quad's
* VGS there is VCMLO less that V1.
meas tran tail_level avg v(xdut.tail) from=102.2222222n to=124.4444444n
meas tran source_level avg v(xdut.xcore.s1p) from=102.2222222n to=124.4444444n
meas tran gate_level avg v(xdut.g1p) from=102.2222222n to=124.4444444n
meas tran v1_crossing min v(xdut.xcore.v1p) from=102.2222222n to=124.4444444n
meas tran vcmlo_level avg v(xdut.vcmlo) from=102.2222222n to=124.4444444n
meas tran vhold_level avg v(xdut.vhold) from=102.2222222n to=124.4444444n
let degeneration = source_level - tail_level
let pair1_vgs = gate_level - source_level
let quad_vgs_crossing = vcmlo_level - v1_crossing
let lo_amplitude = max(logp_peak, logn_peak) - vcmlo_level

echo "power_mw = $&power"
echo "lo_headroom_v = $&lo_headroom"
echo "replica_margin_v = $&op1.replica_margin"
let supply_ma = -1000*supply_current
echo "supply_ma = $&supply_ma"
echo "tail_v = $&tail_level"
echo "degeneration_v = $&degeneration"
echo "pair1_vgs_v = $&pair1_vgs"
echo "v1_crossing_v = $&v1_crossing"
echo "quad_vgs_crossing_v = $&quad_vgs_crossing"
echo "vcmlo_v = $&vcmlo_level"
echo "vhold_v = $&vhold_level"
echo "lo_amplitude_v = $&lo_amplitude"
.endc
.end
