* Grenlo large-signal bench (design review R2): single-tone transients at 2.45 GHz
* The macro is biased as in the rf bench (EN and PCHG DC sources, F9) and driven by a sine EMF
* behind 50 ohm at available input powers from -40 dBm (the small-signal reference) to -7 dBm.
* Each level is one transient from the operating point: 15 ns for the tanks to settle, then 48
* whole periods kept. The gate feed's Rb*(Cin + Cgs,tot) = 85 ns does not set the settling: the
* gate draws no DC current, so the drive does not move its DC, and the tanks' envelopes (loaded Q
* 3-10 at 2.45 GHz) settle within about 4 ns; the figures with 15 and with 90 ns of settling agree
* within 0.01 dB of P1dB and 0.05 mV of M2's peak VDS at tt, ss_cold and ff_hot; the
* post (python3 -m grenlo.largesignal) takes the fundamental by a DFT over whole periods in
* the last 24 of them, and checks it against the first 12 (which must agree: a settled run),
* and prints the input P1dB, M2's peak VDS and the mixer gate's swing at -20 dBm (the largest
* 802.15.4 input), and the gain drop there.
* EMF amplitude for an available power P: P = Vpk^2 / (8 * 50 ohm).
.include spice/grenlo.spice

VDD vdd 0 {vdd}
VDDM vddm 0 {vdd}
VEN en 0 {vdd}
VPCHG pchg 0 0
VSRC emf 0 dc 0 sin(0 1m 2.45g)
RSRC emf rfin 50
XDUT vdd 0 en pchg rfin mixg grenlo
XLOAD mixg vcm vddm 0 grenlo_mixload
.include benches/mixer_cm.spice

.control
set num_threads=1
* trapezoidal integration here: gear's numerical damping read the -40 dBm gain 0.17 dB under the
* ac analysis's at 10 ps steps; trap at 12.5 ps reads 0.04 dB under it (tt, 27 C, 1.2 V:
* signoff sim signoff/grenlo.toml large_signal --corner tt)
option method=trap
op
let ilna = i(v.xdut.xc.vlna)
let vmixg_dc = v(mixg) - v(vcm)
write ls_op.raw ilna vmixg_dc
* 48 whole periods of 2.45 GHz kept, from 15.204 to 34.796 ns; at most 12.5 ps a step (33 a period)
save v(emf) v(mixg) v(xdut.xc.drn) v(xdut.xc.xlna.d1) i(v.xdut.xc.vlna)
foreach p -40 -20 -17 -15 -13 -11 -9 -7
  let amp = sqrt(8 * 50 * 1e-3 * 10^($p / 10))
  alter @vsrc[sin] = [ 0 $&amp 2.45g ]
  tran 2p 34.796n 15.204n 12.5p
  let vds2 = v(xdut.xc.drn) - v(xdut.xc.xlna.d1)
  let ilna = i(v.xdut.xc.vlna)
  write ls_{$p}.raw v(emf) v(mixg) vds2 ilna
  destroy all
end
.endc
.end
