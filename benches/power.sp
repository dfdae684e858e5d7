* Sukhet supply power, linearity setting, code 7, LO and RF running
.param en0=1 en1=0 en2=0 sel=1 code0=1 code1=1 code2=1 test=0 pol=0
.param rf_amp=28.284m rf2_amp=0 rf_ac=0 lo_amp=0.4
.include ../cells/sukhet.spice
.include fixture.spice

.control
* REPLICA MIRROR
op
let replica_margin = @m.xdut.xbias.xmirrorout.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xbias.xmirrorout.msky130_fd_pr__pfet_01v8[vdsat]

* SECOND OF TWO IF PERIODS
tran 5p 44.5n 0 5p
meas tran supply_current avg i(VDD) from=22.2222222n to=44.4444444n
meas tran supply_voltage avg v(vdd) from=22.2222222n to=44.4444444n
let power = -1000*supply_voltage*supply_current

* LO GATE PEAK
meas tran logp_peak max v(xdut.logp) from=22.2222222n to=44.4444444n
meas tran logn_peak max v(xdut.logn) from=22.2222222n to=44.4444444n
let lo_headroom = supply_voltage - max(logp_peak, logn_peak)

echo "power_mw = $&power"
echo "lo_headroom_v = $&lo_headroom"
echo "replica_margin_v = $&op1.replica_margin"
.endc
.end
