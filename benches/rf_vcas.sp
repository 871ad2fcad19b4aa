* Grenlo rf_vcas bench: gain with the generator's VCAS against an ideal VCAS at the same DC
* ---------------------------------------------------------------------------------------------
.include spice/grenlo.spice

* supplies, enable and pre-charge as in the rf bench
VDD  vdd  0 {vdd}
VDDM vddm 0 {vdd}
VEN  en   0 {vdd}
VPCHG pchg 0 0
.include benches/mixer_cm.spice

* macro as built
VSRCA emfa 0 dc 0 ac 1
RSRCA emfa rfina 50
XBA   vdd 0 en vbiasa vcasa vbpa grenlo_bias
XCA   vdd 0 en pchg rfina mixga vbiasa vcasa vbpa grenlo_core
XLOADA mixga vcm vddm 0 grenlo_mixload

* reference: M2's gate held at AC ground
* LREF passes the generator's own VCAS at DC and blocks RF; CREF grounds the core's VCAS pin
* at RF. Bench elements only: they stand for an ideal source at exactly the operating point.
VSRCB emfb 0 dc 0 ac 1
RSRCB emfb rfinb 50
XBB   vdd 0 en vbiasb vcasb vbpb grenlo_bias
LREF  vcasb vcasref 1
CREF  vcasref 0 1
XCB   vdd 0 en pchg rfinb mixgb vbiasb vcasref vbpb grenlo_core
XLOADB mixgb vcm vddm 0 grenlo_mixload

.control
set num_threads=1
op
let ilna_ma = i(v.xca.vlna) * 1000
let ilna_ref_ma = i(v.xcb.vlna) * 1000
let vcas_mv = v(vcasa) * 1000
print ilna_ma ilna_ref_ma vcas_mv
ac lin 1 2.45g 2.45g
let gain_db = db(v(mixga) / v(emfa))
let gain_ideal_vcas_db = db(v(mixgb) / v(emfb))
let vcas_loss_db = gain_ideal_vcas_db - gain_db
print gain_db gain_ideal_vcas_db vcas_loss_db
.endc
.end
