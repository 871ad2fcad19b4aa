* Grenlo input_match bench: the input network (Lg, Cin, Cgs,tot of the biased M1, Ls) alone
* Design review F4: prints f_res_ghz, where Im(Zin) at RFIN crosses zero, and rin_ohm,
* Re(Zin) at 2.45 GHz. The macro is biased on by its generator (EN high, PCHG low, DC
* sources); RFIN is driven by a 0 V DC, 1 V AC source, so Zin = V(rfin)/I(rfin) with no
* 50 ohm in series. The mixer load sits at OUT, since M1's Miller capacitance (through
* the cascode) is part of the input network.
* Sign-off supplies the models, .param vdd, .temp and the cell netlists.
.include spice/grenlo.spice

VDD vdd 0 {vdd}
VDDM vddm 0 {vdd}
VEN en 0 {vdd}
VPCHG pchg 0 0
VIN rfin 0 dc 0 ac 1
XDUT vdd 0 en pchg rfin mixg grenlo
XLOAD mixg vcm vddm 0 grenlo_mixload
.include benches/mixer_cm.spice

.control
set num_threads=1
op
ac lin 201 1.45g 3.45g
let zin = v(rfin)/(-i(vin))
let xin = imag(zin)
let rin = real(zin)
meas ac f_res_hz when xin=0 cross=1
meas ac rin_ohm find rin at=2.45e9
meas ac xin_ohm find xin at=2.45e9
let f_res_ghz = f_res_hz/1e9
print f_res_ghz
.endc
.end
