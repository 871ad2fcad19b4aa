* Grenlo rf_fixed bench: gain at 2.45 GHz with VBIAS held at its tt, 27 C, 1.2 V value
* The macro is built here from grenlo_bias (for VCAS and VBP) and grenlo_core, whose
* VBIAS input is a fixed source, so the gain spread shows the bias compensation's share.
* Sign-off supplies the models, .param vdd, .temp and the cell netlists;
* python3 -m grenlo.post rf_fixed reads the raw files.
.include spice/grenlo.spice

VDD vdd 0 {vdd}
VDDM vddm 0 {vdd}
VEN en 0 {vdd}
VPCHG pchg 0 0
VSRC emf 0 dc 0 ac 1
RSRC emf rfin 50
* generator for VCAS and VBP; its VBIAS output is left unused (vbias_gen)
XB vdd 0 en vbias_gen vcas vbp grenlo_bias
* VBIAS at the generator's tt, 27 C, 1.2 V value, the same at every corner
* (469.4 mV: the closed cell's .op at tt, 27 C, 1.2 V in
* signoff sim signoff/grenlo.toml bias_loop --corner tt)
VFIX vbias 0 {0.4694 + 0}
XC vdd 0 en pchg rfin mixg vbias vcas vbp grenlo_core
XLOAD mixg vcm vddm 0 grenlo_mixload
.include benches/mixer_cm.spice

.control
set num_threads=1
op
let ilna = i(v.xc.vlna)
* the mixer gate's DC against the common mode its bias resistors give it: a garbage
* operating point (a node at -1e14 V) shows here first
let vmixg_dc = v(mixg) - v(vcm)
write rf_op.raw ilna vmixg_dc
ac lin 1 2.45g 2.45g
write rf_ac.raw v(emf) v(rfin) v(mixg)
noise v(mixg) vsrc lin 3 2.44g 2.46g
setplot noise1
write rf_noise.raw onoise_spectrum
.endc
.end
