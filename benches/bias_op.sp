* bias_op: grenlo_bias closed-loop operating point (design bench)
* The product cell alone, EN high, supply {vdd}. Prints VBIAS, VCAS, VBP, the
* generator's total supply current and the start-up node X (near 0 V when the
* injector is released). A failed operating point voids the run (ngspice error).
VDD vdd 0 {vdd}
VEN en 0 {vdd}
XB vdd 0 en vbias vcas vbp grenlo_bias
.control
set num_threads=1
op
let vbias_mv = 1000*v(vbias)
let vcas_mv = 1000*v(vcas)
let vbp_mv = 1000*v(vbp)
let igen_ua = -1e6*i(VDD)
let vx_mv = 1000*v(xb.x)
echo "vbias_mv = $&vbias_mv"
echo "vcas_mv = $&vcas_mv"
echo "vbp_mv = $&vbp_mv"
echo "igen_ua = $&igen_ua"
echo "vstartup_mv = $&vx_mv"
.endc
.end
