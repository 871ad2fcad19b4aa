* Test network of known compression for the large_signal post (grenlo.largesignal): a 50 ohm
* source into a 50 ohm input (v(rfin) = EMF/2), and an output that is a cubic of the input,
* v(mixg) = a1 * v(rfin) - a3 * v(rfin)^3 (behavioural source). For a tone of EMF amplitude E
* the fundamental at mixg is a1 * E/2 - (3/4) a3 * (E/2)^3, so the gain falls 1 dB where
* (E/2)^2 = (4/3) (a1/a3) (1 - 10^(-1/20)); with P = E^2 / (8 * 50 ohm) the test derives the
* input P1dB from the .param line below (keep a1 and a3 on it). A DC branch gives the operating
* point's ilna and vmixg_dc as the macro's deck does. The levels and the transients are those of
* benches/large_signal.sp.
.param a1=14 a3=800
.temp 27
VSRC emf 0 dc 0 sin(0 1m 2.45g)
RSRC emf rfin 50
RIN rfin 0 50
BOUT mixg 0 V = {a1} * v(rfin) - {a3} * v(rfin) * v(rfin) * v(rfin)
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
foreach p -40 -20 -17 -15 -13 -11 -9 -7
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
