* Grenlo stability: the macro as a two-port from RFIN to OUT, the mixer load at OUT
* Two ac runs from 0.1 to 20 GHz: run 1 drives RFIN (V1 ac 1) with OUT held at ac ground by
* V2, run 2 drives OUT with RFIN at ac ground. V2, in series with VCM, holds OUT at the mixer's
* common mode (where the load's bias resistors already hold it), V1 holds RFIN at 0 V (its DC is
* set by nothing else: Cin blocks it). The post (python3 -m grenlo.post stab) forms Y, then S
* at 50 ohm, and prints the smallest mu-factor and its frequency (locked row stability, > 1).
* EN high and PCHG low as DC sources (design review F9); the macro and the mixer load on
* their own supplies at the same voltage.
.include spice/grenlo.spice
.param k1=1
VDD vdd 0 {vdd}
VDDM vddm 0 {vdd}
VEN en 0 {vdd}
VPCHG pchg 0 0
V1 rfin 0 dc 0 ac {k1}
V2 out vcm dc 0 ac {1 - k1}
XDUT vdd 0 en pchg rfin out grenlo
XLOAD out vcm vddm 0 grenlo_mixload
.include benches/mixer_cm.spice
.control
set num_threads=1
op
let ilna = i(v.xdut.xc.vlna)
write stab_op.raw ilna
ac dec 40 0.1g 20g
write stab1.raw v(rfin) v(out) i(v1) i(v2)
alterparam k1=0
reset
ac dec 40 0.1g 20g
write stab2.raw v(rfin) v(out) i(v1) i(v2)
.endc
.end
