* sukhet_load block bench: gain and linearity resistors at the code-3 side current
.include ../../cells/sukhet_load.spice

* SUPPLY
VDD vdd 0 {vdd}

* SETTINGS
* One copy in each setting. The switched-off resistors are left open at their
* switch ends, as the off PMOS leaves them.
XGAIN vdd vdd rl_gain_p rl_gain_n outp_gain outn_gain 0 sukhet_load
XLIN rg_lin_p rg_lin_n vdd vdd outp_lin outn_lin 0 sukhet_load

* SIDE CURRENT
* 0.95 mA is half the 1.9 mA tail at code 3.
.param iside=0.95m
IGP outp_gain 0 {iside}
IGN outn_gain 0 {iside}
ILP outp_lin 0 {iside}
ILN outn_lin 0 {iside}

.control
set num_threads=1
op
let rgp = (v(vdd) - v(outp_gain))/0.95m
let rgn = (v(vdd) - v(outn_gain))/0.95m
let rlp = (v(vdd) - v(outp_lin))/0.95m
let rln = (v(vdd) - v(outn_lin))/0.95m
let rg_ohm = (rgp + rgn)/2
let rl_ohm = (rlp + rln)/2
let rl_rg_ratio = rl_ohm/rg_ohm
print rg_ohm rl_ohm rl_rg_ratio
.endc
.end
