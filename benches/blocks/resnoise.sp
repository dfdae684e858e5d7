* res_high_po noise check: a poly resistor against 4kTR

* A resistor that is silent in .noise would hide the bias and load noise.
VBIAS top 0 dc 0 ac 1
XR top out 0 sky130_fd_pr__res_high_po w=1 l=30
RLOAD out 0 1e12 noisy=0

* SAME RESISTOR FOR ITS VALUE
VSENSE sense 0 dc 1
XRCOPY sense 0 0 sky130_fd_pr__res_high_po w=1 l=30

.control
set num_threads=1
op
let resistance = 1/abs(i(vsense))
echo "poly_resistance = $&resistance"
* keep the value across the change of plot
set resistance = "$&resistance"
noise v(out) vbias lin 1 1meg 1meg
let density = mag(onoise_spectrum)
let ratio = density/sqrt(4*1.380649e-23*300.15*$resistance)
echo "poly_noise_nv = $&density"
echo "ratio_to_4ktr = $&ratio"
.endc
.end
