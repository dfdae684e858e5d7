* Sukhet conversion gain, gain setting, code 3, 900 MHz RF and 855 MHz LO to 45 MHz IF
.param en0=1 en1=1 en2=1 sel=0 code0=1 code1=1 code2=0 test=0 pol=0
.param rf_amp=28.284m rf2_amp=0 rf_ac=0 lo_amp=0.4
.include ../cells/sukhet.spice
.include fixture.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* TWO IF PERIODS, THE SECOND MEASURED
* 20 ps is the mixer's conversion step (doc/mixer_step.rst).
save v(ifp) v(ifn) v(rfp) v(rfn) v(vdd) v(xdut.logp) v(xdut.logn)
tran 20p 44.5n 0 20p
wrdata conversion.dat v(ifp) v(ifn) v(rfp) v(rfn)

* LO GATE PEAK
* At the conversion step the peak reads a few mV off. The gatepeak bench
* takes the headroom row's at 5 ps.
meas tran supply_voltage avg v(vdd) from=22.2222222n to=44.4444444n
meas tran logp_peak max v(xdut.logp) from=22.2222222n to=44.4444444n
meas tran logn_peak max v(xdut.logn) from=22.2222222n to=44.4444444n
let lo_headroom = supply_voltage - max(logp_peak, logn_peak)
echo "lo_headroom_v = $&lo_headroom"
.endc
.end
