* bias_op: grenlo_bias closed-loop operating point (design bench)
* The product cell alone, EN high, supply {vdd}. Prints VBIAS, VCAS, VBP, the
* generator's total supply current, the start-up node X (near 0 V when the
* injector is released), NM3's drain (VR, its VDS) and gate (VG3), and PM6's
* source-drain voltage (VDD - VCAS, design review R3). A failed operating point
* voids the run (ngspice error).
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
let vr_mv = 1000*v(xb.vr)
let vg3_mv = 1000*v(xb.vg3)
let vsd6_mv = 1000*(v(vdd) - v(vcas))
echo "vbias_mv = $&vbias_mv"
echo "vcas_mv = $&vcas_mv"
echo "vbp_mv = $&vbp_mv"
echo "igen_ua = $&igen_ua"
echo "vstartup_mv = $&vx_mv"
echo "vr_mv = $&vr_mv"
echo "vg3_mv = $&vg3_mv"
echo "vsd6_mv = $&vsd6_mv"
.endc
.end
