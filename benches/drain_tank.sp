* Grenlo drain_tank bench: centre of the drain tank, seen from DRN
* ---------------------------------------------------------------------------------------------
.include spice/grenlo.spice

* supplies, enable and pre-charge as in the rf bench
VDD  vdd  0 {vdd}
VDDM vddm 0 {vdd}
VEN  en   0 {vdd}
VPCHG pchg 0 0
.include benches/mixer_cm.spice

* grenlo_core's netlist, opened at DRN
* The core's drain is not a port of grenlo_core, so its coils and routes are repeated here with
* spice/grenlo.spice's values. RFIN sees the 50 ohm source with its EMF shorted.
XB    vdd 0 en vbias vcas vbp grenlo_bias
RSRC  rfin 0 50
XLNA  vdd 0 en pchg vbias vcas vbp rfg src drn outc grenlo_lna
XWG   rfg  rfgl grenlo_route LEN=150 W=10
XWS   src  srcl grenlo_route LEN=100 W=20
XWD   drn  drnl grenlo_route LEN=100 W=10
XWO   outc mixg grenlo_route LEN=100 W=2
XLG   rfin rfgl grenlo_coil L=4.0n
XLS   srcl 0    grenlo_coil L=1.83n
XLD   vdd  drnl grenlo_coil L=9.0n
XLOAD mixg vcm vddm 0 grenlo_mixload

* test current into DRN
IINJ 0 drn dc 0 ac 1

.control
set num_threads=1
op
ac lin 401 2.0g 2.8g
let zdrn_phase = ph(v(drn))
meas ac f_tank_hz when zdrn_phase=0 cross=1
let f_tank_ghz = f_tank_hz / 1e9
let zdrn_mag = mag(v(drn))
meas ac zdrn_peak_ohm max zdrn_mag
print f_tank_ghz zdrn_peak_ohm
.endc
.end
