* Sukhet test-mode IF offset, gain setting, code 3, quad held in each polarity
.param en0=1 en1=1 en2=1 sel=0 code0=1 code1=1 code2=0 test=1 pol=0
.param rf_amp=0 rf2_amp=0 rf_ac=0 lo_amp=0.4
.include ../cells/sukhet.spice
.include fixture.spice

.control
* POLARITY 0, LOGP HELD HIGH
op
let offset_pol0 = 1000*(v(ifp)-v(ifn))
let high_error_pol0 = abs(v(xdut.logp) - v(xdut.vhold))
let low_error_pol0 = abs(v(xdut.logn))
let common_pol0 = (v(ifp)+v(ifn))/2
let supply = v(vdd)

* POLARITY 1, LOGN HELD HIGH
alter vpol dc = $&supply
op
let offset_pol1 = 1000*(v(ifp)-v(ifn))
let high_error_pol1 = abs(v(xdut.logn) - v(xdut.vhold))
let low_error_pol1 = abs(v(xdut.logp))
let common_pol1 = (v(ifp)+v(ifn))/2

* The signed offset of the larger polarity is the figure. A held-high gate
* more than 50 mV from the generator's hold level, a held-low gate more than
* 50 mV from VSS, or an IF common mode outside the follower's range adds
* 1000 mV to it, because such a sample measures nothing. The sample keeps
* its own part, so the samples still differ and the row reads a failure.
let offset = op1.offset_pol0
if abs(offset_pol1) > abs(op1.offset_pol0)
  let offset = offset_pol1
end
let hold_error = max(max(op1.high_error_pol0, high_error_pol1), max(op1.low_error_pol0, low_error_pol1))
let common_low = min(op1.common_pol0, common_pol1)
let common_high = max(op1.common_pol0, common_pol1)
let broken = 0
if hold_error > 0.05
  let broken = 1
end
if common_low < 0.25
  let broken = 1
end
if common_high > op1.supply - 0.5
  let broken = 1
end
if broken > 0
  let offset = offset + 1000
end
echo "offset_pol0_mv = $&op1.offset_pol0"
echo "offset_pol1_mv = $&offset_pol1"
echo "hold_error_v = $&hold_error"
echo "if_common_low_v = $&common_low"
echo "if_common_high_v = $&common_high"
echo "offset_mv = $&offset"
.endc
.end
