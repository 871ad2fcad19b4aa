* Test network whose gain rises before it falls, for the large_signal post (grenlo.largesignal,
* design review W7): as cubic.sp, a 50 ohm source into a 50 ohm input (v(rfin) = EMF/2), and an
* output that is an odd quintic of the input, v(mixg) = a1 x + a3 x^3 - a5 x^5 with x = v(rfin)
* (behavioural source). For a tone of amplitude A at rfin the fundamental gain is
* a1 + (3/4) a3 A^2 - (5/8) a5 A^4: it rises by (3/4 a3)^2 / (4 * 5/8 a5 * a1) at
* A^2 = (3/4 a3) / (2 * 5/8 a5), then falls; the test solves the same quadratic in A^2 for the input
* P1dB, 1 dB below the gain at the lowest level, with P = E^2 / (8 * 50 ohm) and E = 2 A. With the
* values below the gain rises 0.29 dB (0.20 dB at -20 dBm) and falls 1 dB at -11.65 dBm; one
* measured from the highest gain would read -11.98 dBm. The fundamental turns over past
* -8.3 dBm (the quintic folds), so the levels stop at -9 dBm, one 2 dB step beyond the point.
* The test reads a1, a3 and a5 from the .param line below (keep them on it) and runs a second
* set in place of them. The rest is as benches/large_signal.sp runs the macro.
.param a1=14 a3=560 a5=1.5e5
.temp 27
VSRC emf 0 dc 0 sin(0 1m 2.45g)
RSRC emf rfin 50
RIN rfin 0 50
BOUT mixg 0 V = {a1} * v(rfin) + {a3} * v(rfin) * v(rfin) * v(rfin) - {a5} * v(rfin) * v(rfin) * v(rfin) * v(rfin) * v(rfin)
* M2's VDS stands in as 1 V plus the output
BVDS vds 0 V = 1 + v(mixg)
Vsup sup 0 1.2
Vlna sup b 0
Rbias b 0 400
.control
set num_threads=1
op
let ilna = i(vlna)
let vmixg_dc = v(mixg)
write ls_op.raw ilna vmixg_dc
foreach p -40 -20 -17 -15 -13 -11 -9
  let amp = sqrt(8 * 50 * 1e-3 * 10^($p / 10))
  alter @vsrc[sin] = [ 0 $&amp 2.45g ]
  tran 2p 109.796n 90.204n 12.5p
  let vds2 = v(vds)
  let ilna = i(vlna)
  write ls_{$p}.raw v(emf) v(mixg) vds2 ilna
  destroy all
end
.endc
.end
