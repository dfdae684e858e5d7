* Sukhet I/Q pair supply power, linearity setting, code 7, LO2 and RF running
.param en0=1 en1=0 en2=0 sel=1 code0=1 code1=1 code2=1 test=0 pol=0
.param rf_amp=28.284m rf2_amp=0 rf_ac=0 lo2_amp=0.3 lo2_freq=1.71g lo2_h2=0 kick=100u
.include ../cells/sukhet.spice
.include ../cells/sukhet_iq.spice
.include iq_fixture.spice

.control
* ONE IF PERIOD AFTER START-UP
tran 5p 44.5n 0 5p
meas tran mixer_current avg i(VDD) from=22.2222222n to=44.4444444n
meas tran divider_current avg i(VDDLO) from=22.2222222n to=44.4444444n
meas tran supply_voltage avg v(vdd) from=22.2222222n to=44.4444444n
let power = -1000*supply_voltage*(mixer_current + divider_current)
let divider_power = -1000*supply_voltage*divider_current
echo "power_mw = $&power"
echo "divider_power_mw = $&divider_power"
.endc
.end
