* Sukhet test-mode IF offset, gain setting, code 3, quad held at polarity 0
.param en0=1 en1=1 en2=1 sel=0 code0=1 code1=1 code2=0 test=1 pol=0
.param rf_amp=0 rf2_amp=0 rf_ac=0 lo_amp=0.4
.include ../cells/sukhet.spice
.include fixture.spice

.control
op
let offset = 1000*(v(ifp)-v(ifn))
echo "offset_mv = $&offset"
.endc
.end
