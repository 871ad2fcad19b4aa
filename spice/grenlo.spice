* Grenlo: the 2.45 GHz LNA macro above its leaf cells (hand-written).
* The leaf cells grenlo_bias and grenlo_lna are xschem schematics; sign-off supplies
* their netlists, so this file does not include them. The coils are the lumped
* model of spice/coil.spice (L in series with R = 2*pi*F0*L/Q, Q = 10 at 2.45 GHz).
.include spice/coil.spice

* grenlo_route: the estimated load of one route outside every drawn cell (design review R9),
* from the edge of the core to a coil or to the mixer: TopMetal2, W um wide and LEN um long,
* as a pi of its series resistance and its capacitance to the substrate, split half at each end.
* TopMetal2 figures from the kit's Magic extraction rules (ihp-sg13g2-extract.tech, typical):
* 11 mohm/sq; 3.233 aF/um2 of area and 31.175 aF/um of each edge to the substrate.
.subckt grenlo_route A B params: LEN=100 W=10
* R1: series resistance, 0.011 ohm/sq * LEN/W
R1 A B {0.011 * LEN / W}
* C1, C2: half the route's capacitance to the substrate at each end, (3.233 W + 2 * 31.175) aF/um * LEN
C1 A 0 {0.5 * (3.233e-18 * W + 2 * 31.175e-18) * LEN}
C2 B 0 {0.5 * (3.233e-18 * W + 2 * 31.175e-18) * LEN}
.ends grenlo_route

* grenlo_core: the LNA cell and its three coils, with the generator's outputs as
* ports, so that rf_fixed can hold VBIAS at a fixed value.
.subckt grenlo_core VDD VSS EN PCHG RFIN OUT VBIAS VCAS VBP
XLNA VDD VSS EN PCHG VBIAS VCAS VBP RFG SRC DRN OUTC grenlo_lna
* Routes from the core's edge to the coils and to the mixer (design review R9), estimated
* (the coils sit beside the core; the mixer's input pair is a coil's width away):
* XWG: RFG to the gate coil, 150 um x 10 um (0.17 ohm, 14 fF)
XWG RFG RFGL grenlo_route LEN=150 W=10
* XWS: SRC to the source coil, 100 um x 20 um (0.06 ohm, 13 fF): wide, it carries I(LNA)
* and its resistance adds to Ls's in the match
XWS SRC SRCL grenlo_route LEN=100 W=20
* XWD: DRN to the drain coil, 100 um x 10 um (0.11 ohm, 9.5 fF)
XWD DRN DRNL grenlo_route LEN=100 W=10
* XWO: OUT to the mixer's gate, 100 um x 2 um (0.55 ohm, 6.9 fF): the mixer's input pair sits
* against the core's OUT edge, away from the coils; narrow, since it carries no DC and every fF
* there divides the gain with Cout (200 um x 5 um, 16 fF, cost 0.6 dB at tt)
XWO OUTC OUT grenlo_route LEN=100 W=2
* XLG: gate coil 4.0 nH (6.2 ohm): with Ls, resonates Cin in series with
* Cgs,tot, M1's Miller capacitance and the drawn gate node's wiring at 2.45 GHz (input
* Q about 1); 4.43 nH, right for the schematic, put the extracted core's input resonance
* at 2.33 GHz (bench input_match at tt; doc/failures.md L13)
XLG RFIN RFGL grenlo_coil L=4.0n
* XLS: source coil 1.83 nH (2.8 ohm): wT,eff*Ls + R_Lg + R_Ls = 50 ohm
* (wT,eff = 22e9 rad/s: Cgd's Miller share and Cex lower it from gm/Cgs)
XLS SRCL LSB grenlo_coil L=1.83n
* VLNA: 0 V probe of the LNA current in series with Ls, positive in operation;
* I(LNA) = i(VLNA) survives extraction (design review F7)
VLNA LSB VSS 0
* XLD: drain coil 9.0 nH (13.9 ohm, Rp 1.39 kohm): resonates the 0.47 pF drain
* node at 2.45 GHz; Rsh in the cell brings the loaded Q to 3
XLD VDD DRNL grenlo_coil L=9.0n
.ends grenlo_core

* grenlo: the macro, bias generator and core.
.subckt grenlo VDD VSS EN PCHG RFIN OUT
XB VDD VSS EN VBIAS VCAS VBP grenlo_bias
XC VDD VSS EN PCHG RFIN OUT VBIAS VCAS VBP grenlo_core
.ends grenlo
