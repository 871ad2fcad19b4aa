* Stub cells of known behaviour for the tests of grenlo.vrestore and grenlo.track (design review
* W4), written by hand: grenlo_bias, grenlo_lna and grenlo_mixload with the ports of the project's
* cells, made of resistors with temperature coefficients, current sources and controlled sources.
* They stand in for $SIGNOFF_NETLIST; the test root's spice/grenlo.spice wraps grenlo_lna as
* grenlo_core with its 0 V probe VLNA. Each quantity is closed-form in the temperature T (deg C),
* the supply VDD, the forced gate voltage Vg and three parameters of the kit's model sections, so
* that a section the deck does not ask for shows in the figures:
*   ctl  = sg13g2_lv_nmos_ctl of cornerMOSlv.lib (mos_tt 1.2080, mos_ss 0.4939, mos_ff 1.4310)
*   rppd = rsh_rppd of cornerRES.lib (res_typ 260, res_bcs 234, res_wcs 286 ohm)
*   cpara = cap_cpara of cornerCAP.lib (cap_typ 1.0, cap_bcs 0.9, cap_wcs 1.1)
* With dT = T - 27, dV = VDD - 1.2, dP = ctl - 1.208:
*   generator   VBIAS = st_vb0 + st_vbt * (1 + st_tcb * dT) + st_kvb * dV + st_kpb * dP
*   threshold   VT    = st_vt0 * (1 + st_tct * dT) - st_kvt * dV + st_kpt * dP
*   stage       I(out) = st_k * (Vg - VT) * V(RFG), V(RFG) = EMF / 2 (50 ohm input behind 50 ohm)
*   load        RL = st_rl * (1 + st_tcl * dT) * rppd / 260 from IN to VCM, in parallel with a
*               conductance GV = st_gv * (VDDM - 1.2) driven by the load's own supply VDDM, and
*               CL = st_cl * cpara to VSS: Y = 1 / RL + GV + j w CL, w = 2 pi 2.45 GHz
*   gain        |V(mixg) / EMF| = st_k * (Vg - VT) / |Y| / 2
*   I(LNA)      = V(EN) / st_rq, through the core's probe: VDD / st_rq with EN at the supply
* The mixer gate carries no DC current (V(RFG) is 0 V at DC), so it sits at VCM. VBIAS at tt,
* 27 C, 1.2 V is 462 mV, not the 450 mV at which grenlo.vrestore reads the generator (a reference
* gain taken at that fixed gate instead of the generator's VBIAS shows). The test reads the values
* from the .param line below (keep them on it).
.param st_vb0=0.362 st_vbt=0.1 st_tcb=-6.5e-3 st_kvb=0.03 st_kpb=0.045 st_vt0=0.3 st_tct=-2e-3 st_kvt=0.04 st_kpt=0.05 st_k=0.1 st_rl=1000 st_tcl=1e-3 st_cl=50f st_gv=1e-3 st_rq=400

.subckt grenlo_bias VDD VSS EN VBIAS VCAS VBP
* ITB, RTB: st_vbt (1 + st_tcb dT) from 1 mA through a resistor with that temperature coefficient
ITB VSS TB 1m
RTB TB VSS {st_vbt / 1m} tc1={st_tcb}
* BB: the generator's VBIAS, with its supply and process terms
BB VBIAS VSS V = {st_vb0} + v(TB, VSS) + {st_kvb} * (v(VDD, VSS) - 1.2) + {st_kpb * (sg13g2_lv_nmos_ctl - 1.208)}
* VCAS and VBP are read by no stub: fixed levels from a divider on the supply
RC1 VDD VCAS 10k
RC2 VCAS VSS 20k
RP1 VDD VBP 10k
RP2 VBP VSS 10k
.ends grenlo_bias

.subckt grenlo_lna VDD VSS EN PCHG VBIAS VCAS VBP RFG SRC DRN OUT
* RIN: the 50 ohm input
RIN RFG VSS 50
* ITT, RTT: st_vt0 (1 + st_tct dT); BT: the threshold with its supply and process terms
ITT VSS TT 1m
RTT TT VSS {st_vt0 / 1m} tc1={st_tct}
BT VT VSS V = v(TT, VSS) - {st_kvt} * (v(VDD, VSS) - 1.2) + {st_kpt * (sg13g2_lv_nmos_ctl - 1.208)}
* BG: the stage, its transconductance st_k (Vg - VT) at the gate forced on VBIAS
BG OUT VSS I = {st_k} * (v(VBIAS, VSS) - v(VT, VSS)) * v(RFG, VSS)
* BQ: the drain current, DRN to SRC (the core puts DRN at VDD and SRC on its probe), set by EN
BQ DRN SRC I = v(EN, VSS) / {st_rq}
.ends grenlo_lna

.subckt grenlo_mixload IN VCM VDD VSS
* RL, CL: the load, from the kit's resistor and capacitor sections
RL IN VCM {st_rl * rsh_rppd / 260} tc1={st_tcl}
CL IN VSS {st_cl * cap_cpara}
* BV: a conductance set by the load's own supply, zero at 1.2 V
BV IN VCM I = {st_gv} * (v(VDD, VSS) - 1.2) * v(IN, VCM)
.ends grenlo_mixload
