* sukhet_ifbuf block bench: follower gain, levels and sink headroom
.include ../../cells/sukhet_ifbuf.spice

.param vin_mv=1270
.param vin_dc={vin_mv/1000}
.param fif=45e6
.csparam tif={1/fif}

* SUPPLY
VDD vdd 0 {vdd}

* BIAS
IREF 0 iref 100u
XDIODE iref iref 0 0 sky130_fd_pr__nfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; the tail's reference diode, so each sink carries its 133 uA

* CORE OUTPUT
VOUTP outp 0 SIN({vin_dc} 5m {fif})
VOUTN outn 0 SIN({vin_dc} -5m {fif})

* LOAD
RLOADP ifp 0 1k
CLOADP ifp 0 1p
RLOADN ifn 0 1k
CLOADN ifn 0 1p

XBUF outp outn ifp ifn iref vdd 0 sukhet_ifbuf

.control
set num_threads=1
foreach mv 950 1270 1500
  alterparam vin_mv = $mv
  reset
  save v(outp) v(outn) v(ifp) v(ifn) i(VDD)
  let start = tif
  let stop = 5*tif
  tran 20p $&stop
  let phase = 2*pi*time/tif
  let in_diff = v(outp) - v(outn)
  let out_diff = v(ifp) - v(ifn)
  let in_cos = in_diff*cos(phase)
  let in_sin = in_diff*sin(phase)
  let out_cos = out_diff*cos(phase)
  let out_sin = out_diff*sin(phase)
  meas tran in_c integ in_cos from=$&start to=$&stop
  meas tran in_s integ in_sin from=$&start to=$&stop
  meas tran out_c integ out_cos from=$&start to=$&stop
  meas tran out_s integ out_sin from=$&start to=$&stop
  meas tran ifp_dc avg v(ifp) from=$&start to=$&stop
  meas tran supply avg i(VDD) from=$&start to=$&stop
  let if_gain_db = 20*log10(sqrt(out_c^2 + out_s^2)/sqrt(in_c^2 + in_s^2))
  let isupply_side = -supply/2
  * The sink's VDSAT is taken as 0.18 V, its largest over the corners on the schematic,
  * because the extracted sink has no device name to read it by.
  let sink_margin = ifp_dc - 0.18
  echo "if_gain_db_vin$mv = $&if_gain_db"
  echo "ifp_dc_vin$mv = $&ifp_dc"
  echo "isupply_side_vin$mv = $&isupply_side"
  echo "sink_margin_vin$mv = $&sink_margin"
  destroy all
end
.endc
.end
