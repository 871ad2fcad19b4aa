* Bench fixture of the transient benches (wake, wake_glitch, ramp, pd, power): the macro
* under test with its 50 ohm source undriven, and the mixer load on its own supply at the
* same voltage, so that the macro's supply VDD carries the macro's current alone (design
* review F7). Each deck gives VDD and the nodes en and pchg.
.include spice/grenlo.spice
VDDM vddm 0 {vdd}
VSRC emf 0 0
RSRC emf rfin 50
XDUT vdd 0 en pchg rfin mixg grenlo
XLOAD mixg vcm vddm 0 grenlo_mixload
.include benches/mixer_cm.spice
