* Grenlo core_rf bench: the LNA core alone (grenlo_core: grenlo_lna with its coils Lg, Ls, Ld
* and the 0 V probe VLNA), its bias pins held by sources at the generator's typical values,
* gain at 2.45 GHz from the 50 ohm source's EMF to the mixer gate.
* Sign-off supplies the models, .param vdd, .temp and the netlists (grenlo_lna and the mixer load
* grenlo_mixload, both extracted from their layouts); python3 -m grenlo.post rf_fixed reads the raw files: the
* rf post with its I(LNA) check for a fixed gate bias (powered, >= 0.1 mA), since the gate
* voltage is held at its typical value at every corner by design.
.include spice/grenlo.spice

* the core's own supply, and the mixer load's (same rail, not the core's current)
VDD vdd 0 {vdd}
VDDM vddm 0 {vdd}
* enable high and pre-charge low as DC sources, so .op biases the core on (F9)
VEN en 0 {vdd}
VPCHG pchg 0 0
* bias pins at the generator's outputs at tt, 27 C, 1.2 V, the same at every corner
* (the final values of signoff sim signoff/grenlo.toml wake --corner tt: VBIAS 469.4 mV,
* VCAS 849.8 mV, VBP 674.0 mV)
VBIAS vbias 0 {0.4694 + 0}
VCAS vcas 0 {0.8498 + 0}
VBP vbp 0 {0.6740 + 0}
* the source: 1 V AC EMF behind 50 ohm
VSRC emf 0 dc 0 ac 1
RSRC emf rfin 50
XC vdd 0 en pchg rfin mixg vbias vcas vbp grenlo_core
* the load: a transistor copy of the mixer's input pair, gates at the mixer's common mode (benches/mixer_cm.spice)
XLOAD mixg vcm vddm 0 grenlo_mixload
.include benches/mixer_cm.spice

.control
set num_threads=1
op
let ilna = i(v.xc.vlna)
* the mixer gate's DC against its common mode (the rf post's check of the operating point)
let vmixg_dc = v(mixg) - v(vcm)
write rf_op.raw ilna vmixg_dc
ac lin 1 2.45g 2.45g
write rf_ac.raw v(emf) v(rfin) v(mixg)
noise v(mixg) vsrc lin 3 2.44g 2.46g
setplot noise1
write rf_noise.raw onoise_spectrum
.endc
.end
