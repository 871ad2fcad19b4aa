* Grenlo rf bench: gain, S11 and NF at 2.45 GHz, the macro with its generator
* Sign-off supplies the models, .param vdd, .temp and the cell netlists
* (grenlo_bias, grenlo_lna, grenlo_mixload). The measurement package reads the
* raw files: python3 -m grenlo.post rf (gain_db, s11_db, nf_db, ilna_ma).
.include spice/grenlo.spice

* the macro's own supply, and the mixer load's (same rail, not the macro's current)
VDD vdd 0 {vdd}
VDDM vddm 0 {vdd}
* enable high and pre-charge low as DC sources, so .op biases the macro on (F9)
VEN en 0 {vdd}
VPCHG pchg 0 0
* the source: 1 V AC EMF behind 50 ohm
VSRC emf 0 dc 0 ac 1
RSRC emf rfin 50
XDUT vdd 0 en pchg rfin mixg grenlo
* the load: a transistor copy of the mixer's input pair, gates at the mixer's common mode (benches/mixer_cm.spice)
XLOAD mixg vcm vddm 0 grenlo_mixload
.include benches/mixer_cm.spice

.control
set num_threads=1
op
let ilna = i(v.xdut.xc.vlna)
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
