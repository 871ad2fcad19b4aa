* Grenlo rf bench: gain, S11 and NF from 1.5 to 3.5 GHz for the datasheet plots (no sign-off row)
* Sign-off supplies the models, .param vdd, .temp and the cell netlists
* (grenlo_bias, grenlo_lna, grenlo_mixload). The measurement package reads the
* raw files: doc/plots.py draws them.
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
write rf_sweep_op.raw ilna
ac lin 201 1.5g 3.5g
write rf_sweep_ac.raw v(emf) v(rfin) v(mixg)
noise v(mixg) vsrc lin 41 1.5g 3.5g
setplot noise1
write rf_sweep_noise.raw onoise_spectrum
.endc
.end
