* Two-port of known mu-factor for grenlo.twoport and the stab post: a matched 50 ohm T pad of
* 6.0 dB loss between rfin and out, driven as benches/stab.sp drives the macro (two ac runs,
* each port in turn, the other at ac ground). S11 = S22 = 0 and S21 = S12 = K^-1 = 10^(-6/20),
* so mu = 1 / |S21|^2 = 10^(6/10) = 3.981 at every frequency. A separate DC branch sets the
* operating point's ilna (3 mA) through a 0 V probe, as the macro's top level does.
.param k=1.9952623149688795 k1=1
.param rarm={50*(k-1)/(k+1)} rshunt={2*50*k/(k*k-1)}
V1 rfin 0 dc 0 ac {k1}
V2 out 0 dc 0 ac {1 - k1}
R1 rfin m {rarm}
R3 m 0 {rshunt}
R2 m out {rarm}
Vsup sup 0 1.2
Vlna sup b 0
Rbias b 0 400
.control
set num_threads=1
op
let ilna = i(vlna)
write stab_op.raw ilna
ac dec 10 0.1g 20g
write stab1.raw v(rfin) v(out) i(v1) i(v2)
alterparam k1=0
reset
ac dec 10 0.1g 20g
write stab2.raw v(rfin) v(out) i(v1) i(v2)
.endc
.end
