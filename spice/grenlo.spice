* Grenlo: the 2.45 GHz LNA macro above its leaf cells (hand-written).
* The leaf cells grenlo_bias and grenlo_lna are xschem schematics; sign-off supplies
* their netlists, so this file does not include them. The coils are the lumped
* model of spice/coil.spice (L in series with R = 2*pi*F0*L/Q, Q = 10 at 2.45 GHz).
.include spice/coil.spice

* grenlo_core: the LNA cell and its three coils, with the generator's outputs as
* ports, so that rf_fixed can hold VBIAS at a fixed value.
.subckt grenlo_core VDD VSS EN PCHG RFIN OUT VBIAS VCAS VBP
XLNA VDD VSS EN PCHG VBIAS VCAS VBP RFG SRC DRN OUT grenlo_lna
* XLG: gate coil 4.43 nH (6.8 ohm): with Ls, resonates Cin in series with
* Cgs,tot and M1's Miller capacitance at 2.45 GHz (input Q about 1)
XLG RFIN RFG grenlo_coil L=4.43n
* XLS: source coil 1.83 nH (2.8 ohm): wT,eff*Ls + R_Lg + R_Ls = 50 ohm
* (wT,eff = 22e9 rad/s: Cgd's Miller share and Cex lower it from gm/Cgs)
XLS SRC LSB grenlo_coil L=1.83n
* VLNA: 0 V probe of the LNA current in series with Ls, positive in operation;
* I(LNA) = i(VLNA) survives extraction (design review F7)
VLNA LSB VSS 0
* XLD: drain coil 9.0 nH (13.9 ohm, Rp 1.39 kohm): resonates the 0.47 pF drain
* node at 2.45 GHz; Rsh in the cell brings the loaded Q to 3
XLD VDD DRN grenlo_coil L=9.0n
.ends grenlo_core

* grenlo: the macro, bias generator and core.
.subckt grenlo VDD VSS EN PCHG RFIN OUT
XB VDD VSS EN VBIAS VCAS VBP grenlo_bias
XC VDD VSS EN PCHG RFIN OUT VBIAS VCAS VBP grenlo_core
.ends grenlo
