* Test root of grenlo.vrestore and grenlo.track (design review W4), written by hand: grenlo_core
* as the project's spice/grenlo.spice names it, around the stub grenlo_lna of ../cells.spice,
* with the 0 V probe VLNA whose current the session reads as I(LNA). No coils, no routes: the
* stub's gain is closed-form (see ../cells.spice).
.subckt grenlo_core VDD VSS EN PCHG RFIN OUT VBIAS VCAS VBP
XLNA VDD VSS EN PCHG VBIAS VCAS VBP RFIN SRC VDD OUT grenlo_lna
* VLNA: the probe, positive in operation
VLNA SRC VSS 0
.ends grenlo_core
