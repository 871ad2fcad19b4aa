* Test network of known gain and reflection for grenlo.rf and the rf post: a 1 V EMF behind
* 50 ohm into a series R-L-C to ground; mixg is the node across R. A separate DC branch sets
* the operating point's ilna (A) through a 0 V probe, as the macro's top level does.
* The test reads the .param line below for its analytic values; keep them on one line.
.param rser=30 lser=3n cser=1.5p vsup=1.2 rbias=400
.temp 27
Vemf emf 0 dc 0 ac 1
Rs emf rfin 50
L1 rfin a {lser}
C1 a mixg {cser}
R1 mixg 0 {rser}
Vsup sup 0 {vsup}
Vlna sup b 0
Rbias b 0 {rbias}
.control
set num_threads=1
op
let ilna = i(vlna)
* mixg reaches ground through R1: its DC offset from the load's common mode (0 V here) is zero
let vmixg_dc = v(mixg)
write rf_op.raw ilna vmixg_dc
ac lin 5 2.35e9 2.55e9
write rf_ac.raw frequency v(emf) v(rfin) v(mixg)
noise v(mixg) vemf lin 5 2.35e9 2.55e9
setplot noise1
write rf_noise.raw frequency onoise_spectrum
.endc
.end
