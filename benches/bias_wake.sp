* bias_wake: grenlo_bias alone wakes: its supply current within 2 % of final after a 1 ns EN edge
* The generator is loaded on each output by kit capacitors of the LNA's capacitance on that pin:
*   VBIAS: Rb (rppd, 38.5 squares, about 10 kohm) into the M1 gate node, 8.4 pF: Cin 7.5-8 pF
*          plus Cgs,tot of about 0.8 pF (architecture), one cap_cmim of 74.8 um square
*   VCAS:  CDEC, 16 cap_cmim of 25 um square in the core (15 pF), as one cap_cmim of the same
*          area, 100 um square, plus M2's gate, 0.2 pF (cap_cmim 11.5 um square; a sizing
*          estimate between M2's cgg at 2.8 mA, 0.09 pF, and 2/3 Cox W L, 0.3 pF)
*   VBP:   the clamp mirror's gate, 80u/1u PMOS: 0.64 pF (cap_cmim 20.6 um square; a sizing
*          estimate: its cgg at VSG 0.674 V, tt)
* EN rises in 1 ns at 0.5 us, straight from its source; the supply current is that of VDD.
* The post script (python3 -m grenlo.post bias_wake) prints settle_us: the last exit of I(VDD) from
* the 2 % band around its final value (the mean of the last 2 us of the 8 us run), from the EN
* edge; a drifting final value or a short run fails (grenlo.settle).
VDD vdd 0 {vdd}
VEN en 0 PWL(0 0 0.5u 0 0.501u {vdd})
XB vdd 0 en vbias vcas vbp grenlo_bias
XRB vbias g 0 rppd w=1e-6 l=38.5e-6 b=0
XCG g 0 cap_cmim w=74.8e-6 l=74.8e-6
XCDEC vcas 0 cap_cmim w=100e-6 l=100e-6
XCM2 vcas 0 cap_cmim w=11.5e-6 l=11.5e-6
XCBP vbp 0 cap_cmim w=20.6e-6 l=20.6e-6
.control
set num_threads=1
save v(en) i(VDD) v(vbias) v(vcas) v(vbp) v(g)
tran 1n 8u 0 5n
let igen = -i(VDD)
write bias_wake.raw igen v(en) v(vbias) v(vcas) v(vbp) v(g)
.endc
.end
