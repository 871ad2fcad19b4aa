# grenlo_lna sizing record

The sizing runs of the LNA core (`cells/grenlo_lna.sch`), its coils (`spice/grenlo.spice`)
and its load (`cells/grenlo_mixload.sch`). Every figure is from ngspice-45 with the IHP
SG13G2 models (`mos_*`, `res_*`, `cap_*` as named), one thread a run. Gain is
20 log|V(mixg)/EMF| at 2.45 GHz, S11 from Zin = V(rfin)/((V(emf) - V(rfin))/50), NF from
`.noise` with the source counted at 290 K (architecture). "Stub" runs replace
`grenlo_bias` by a stand-in of the same ports (VBIAS ideal, VCAS 0.85 V behind 5 kohm, VBP
from a 10/1 um diode PMOS at 20 uA, all to their off rails with EN low); "generator" runs
use the generator's draft schematic through `signoff sim`.

## 1. M1 as fixed by the architecture (tt, 27 C, VGS 0.469 V, VDS 0.4 V)

| Quantity | Value | How |
|---|---|---|
| Id | 3.03 mA | .op |
| gm, gds | 38.0 mS, 2.4 mS | .op |
| Cgg | 0.49 pF | AC, Im(Ygg)/w, drain at AC ground |
| Cgs, Cgd, Cgb | 0.25, 0.13, 0.03 pF | AC, gate charge against each terminal |

Cgd is a quarter of Cgg: with M1's drain swinging about as much as its gate (cascode
node, gm1/gm2 about 1), its Miller share lands from the gate to ground, not gate to
source, and lowers wT,eff = (Rin - R_Lg - R_Ls)/Ls to 22e9 rad/s against
gm/(Cgs + Cex) = 70e9 (or gm/(Cgg + Cex) = 48e9). Ls therefore is 1.83 nH, not the
0.8 nH of the hand estimate.

## 2. Passives (tt, 27 C)

| Device | Geometry | Value |
|---|---|---|
| rppd | w 1 um, l 38.5 um | 9.96 kohm (Rb) |
| rppd | w 2 um, l 5.9 um | 797 ohm (Rsh) |
| rppd | w 1 um, l 76 um | 19.6 kohm (mixer load bias) |
| cap_cmim | 71 x 71 um | 7.57 pF (Cin) |
| cap_cmim | 50 x 50 um | 3.76 pF (Cdec) |
| cap_cmim | 14 x 14 um | 0.30 pF (Cex) |
| cap_cmim | 13 x 13 um | 0.26 pF (Ct) |
| cap_cmim | 12 x 12 um | 0.22 pF (Cout) |
| mixer load input | | 18.8 fF at 2.45 GHz |

rppd makes thermal noise in `.noise` (checked: 1 kohm noiseless in series with the 9.8 kohm
rppd gave 1.19 nV/rtHz at the divider, against 1.18 expected); replacing Rb by a noiseless
resistor lowers NF from 2.05 to 2.01 dB at tt.

## 3. Sizing runs (stub, tt, 27 C, 1.2 V, VBIAS 0.469 V unless named)

Each line: what changed, then Lg/Ls/Ld (nH), Rsh, gain, S11, NF, I(LNA). Lg, Ls set
Zin = 50 ohm, Ld sets Im(Z(DRN)) = 0 and Rsh sets Re(Z(DRN)) = 3 w0 Ld (loaded Q 3), found by a
4 x 4 Newton loop on those four conditions (a sizing script, not kept: sizing estimates).

| Run | Change | Lg/Ls/Ld | Rsh | Gain dB | S11 dB | NF dB | I(LNA) mA | Remark |
|---|---|---|---|---|---|---|---|---|
| 1 | first cut, M2 200 um, Ls 0.8 nH | 5.3/0.8/7 | 487 | 9.8 | -10.0 | 2.13 | 2.64 | Rin 28 ohm; drain tank resonates far above 2.45 GHz |
| 2 | M2 300, 400 um | 5.3/0.8/7 | 487 | 11.1, 12.3 | -10.2 | 2.10 | 2.71, 2.75 | M1 VDS only 0.32-0.34 V: M2's body effect |
| 3 | Ld swept to 14 nH (M2 300 um) | 5.3/0.8/14 | 487 | 17.7 | -9.7 | 2.06 | 2.70 | drain node alone is 0.30 pF: QL 3 would give 22 dB, over target |
| 4 | M2 500 um, Ct 11 um, tuned | 4.82/1.71/8.30 | 680 | 17.8 | < -50 | 2.07 | 2.64 | supply 1.08-1.32 V: 0.30 dB |
| 5 | M2 300 um, Ct 14 um, tuned | 4.73/1.77/8.35 | 660 | 17.4 | < -50 | 2.08 | 2.56 | supply 0.20 dB |
| 6 | M2 400 um, Ct 12 um, tuned | 4.74/1.73/8.70 | 700 | 18.0 | < -50 | 2.06 | 2.61 | supply 0.26 dB |
| 7 | Cex 18 um (0.47 pF), M2 500 um | 4.09/1.94/8.32 | 650 | 16.4 | < -50 | 2.38 | 2.60 | more Cgs,tot: -1.4 dB, +0.3 dB NF |
| 8 | M2 300 um, Ct 13 um, Cdec 36 um, tuned | 4.70/1.78/9.10 | 735 | 18.2 | -56 | 2.05 | 2.56 | chosen first |
| 9 | generator draft in place of the stub (run 8) | | | 17.2 | -22.5 | 2.07 | 2.57 | VCAS swings 0.51 V per V of EMF |
| 10 | stub VCAS behind 5 kohm (run 8) | | | 17.2 | -22.4 | 2.07 | 2.56 | reproduces run 9: Cdec 1.95 pF too small |
| 11 | Cdec 50, 63, 75 um (generator draft) | | | 17.7, 17.8, 17.9 | -28, -31, -34 | | | VCAS ripple 0.27, 0.19, 0.14 V/V |
| 12 | Cdec 50 um, retuned: **final** | 4.43/1.83/9.00 | 797 | 17.96 | -55 | 2.02 | 2.56 | |

Power-down leakage (section 6) chose M2 300 um over 400-500 um.

## 4. Final design at the corners (stub; netlist of the schematic)

| Corner | T C | V | VBIAS V | Gain dB | NF dB | S11 dB | I(LNA) mA |
|---|---|---|---|---|---|---|---|
| tt | 27 | 1.20 | 0.469 | 17.96 | 2.02 | -55 | 2.56 |
| tt | 27 | 1.08 | 0.469 | 17.85 | 2.01 | -42 | 2.54 |
| tt | 27 | 1.32 | 0.469 | 18.06 | 2.02 | -42 | 2.57 |
| tt | -40 | 1.20 | 0.469 | 16.94 | 1.90 | -26 | 1.53 |
| tt | 85 | 1.20 | 0.469 | 18.28 | 2.22 | -38 | 3.54 |
| ss, res/cap wcs | -40 | 1.08 | 0.543 (restoring) | 18.13 | 1.73 | -30 | 1.99 |
| ss, res/cap wcs | -40 | 1.08 | 0.469 (tt value) | 13.60 | 3.01 | -14 | 0.54 |
| ff, res/cap bcs | 85 | 1.32 | 0.398 (restoring) | 17.52 | 2.27 | -27 | 3.16 |
| ff, res/cap bcs | 85 | 1.32 | 0.469 (tt value) | 18.67 | 1.97 | -22 | 5.69 |
| sf | 27 | 1.20 | 0.469 | 17.10 | 2.26 | -26 | 1.79 |
| fs | 27 | 1.20 | 0.469 | 18.67 | 1.84 | -29 | 3.47 |
| tt, res wcs (Rsh +10 %) | 27 | 1.20 | 0.469 | 18.38 | 2.00 | -43 | 2.56 |
| tt, res bcs (Rsh -10 %) | 27 | 1.20 | 0.469 | 17.47 | 2.04 | -45 | 2.56 |
| tt, cap wcs | 27 | 1.20 | 0.469 | 17.84 | 2.07 | -31 | 2.56 |
| tt, cap bcs | 27 | 1.20 | 0.469 | 17.84 | 1.97 | -29 | 2.56 |

Budget lines (section "Budgets" of the architecture): Rsh +/-10 % moves the gain +0.42/-0.49 dB
(<= 0.7); cmim +/-10 % detunes by -0.12 dB (<= 0.3); supply 1.08-1.32 V moves it 0.21 dB at
tt 27 C (<= 0.3). Loaded Q of the drain: Re Z(DRN) 416 ohm / (w0 Ld = 138.5 ohm) = 3.0.
Drain node total capacitance 1/(w0^2 Ld) = 0.47 pF (0.3-0.8).

## 5. With the generator's draft (`signoff sim signoff/grenlo.toml rf`, schematic)

| Corner | Gain dB over 3 T x 3 V | NF dB, worst | S11 dB, worst | tt 27 C 1.2 V |
|---|---|---|---|---|
| tt | 17.73-18.10 | 2.35 | -34.6 | 17.97 dB, -52.8 dB, 2.01 dB, 2.57 mA |
| ss_cold | 18.00-18.56 | 2.39 | -29.5 | |
| ff_hot | 17.14-17.42 | 2.35 | -26.1 | |
| sf | 17.78-18.16 | 2.35 | -36.3 | |
| fs | 17.71-18.09 | 2.35 | -31.4 | |

Gain spread over all 45 runs: 17.14-18.56 dB = 1.42 dB (draft generator, not final).
`rf_fixed` at tt (VBIAS held at 0.469 V): 16.94-18.30 dB over 3 T x 3 V.
The power bench read 3.38 mW at tt (LNA 2.57 mA x 1.2 V = 3.08 mW).

NF breakdown at tt, 27 C, 1.2 V (generator draft, shares of the 290 K source's noise at the
output; NF 2.01 dB, F - 1 = 0.59): M1 0.227, Lg 0.141, M2 0.072, Rsh 0.061, Ld 0.035,
Ls 0.034, Rb 0.013, mixer load 0.004, generator 0.002.

## 6. Power-down (EN low, PCHG low, VBIAS = VCAS = 0, VBP = VDD; cell alone, 8 us transient)

| Corner | T C | V | I(VDD) of grenlo_lna |
|---|---|---|---|
| ff, res/cap bcs | 85 | 1.32 | 0.393 uA (M1/M2 stack 0.383 uA) |
| tt | 85 | 1.20 | 0.088 uA |
| ss, res/cap wcs | 85 | 1.08 | 0.011 uA |

M2 400 um read 0.442 uA at ff 85 C, 200 um 0.322 uA. The leak is M1 (VGS 0, VDS 36 mV)
in series with M2 (VGS -36 mV): sg13_lv_nmos leaks more per um at longer L (2.4 nA/um at
0.13 um, 7.9 nA/um at 0.2 um, VDS 1.28 V, ff 85 C: reverse short-channel effect), so
lengthening M2 makes it worse. The pd bench with the generator draft read 0.54 uA for the
macro at ff_hot.

## 7. Pre-charge clamp settling (EN and PCHG rise together at 10 ns, PCHG 500 ns)

Stub B: VBIAS is the gate of a diode sg13_lv_nmos 20/1 um fed by 20 uA (the placeholder
NM1), so that the replica (4 x 20/1 um at 4 x 20 uA) aims at the same voltage.

| Corner | T C | V | Gate - VBIAS at release | Within 20 mV after the edge |
|---|---|---|---|---|
| tt | 27 | 1.20 | -1.0 mV | 33 ns |
| ss, res/cap wcs | -40 | 1.08 | -1.9 mV | 43 ns |
| ff, res/cap bcs | 85 | 1.32 | +0.2 mV | 24 ns |

Stub A (VBIAS ideal 0.469 V) with the same placeholder: the replica sits at 0.26 V
(sg13_lv_nmos at L = 1 um has a low threshold), -199 mV at release at tt and ss -40 C; the
gate then settles through Rb (84 ns time constant) to 20 mV 192 ns after release. The
replica has to copy the device whose gate is VBIAS. With the generator draft, where VBIAS is
NM5 (8.6/0.6 um, 2 fingers) fed by PM5 (4 unit PMOS), the placeholder left -188 mV at release
(ss_cold); a trial with MNR = NM5's copy and MPM = PM5's copy (80/1 um, 8 fingers) left
-7.4 mV, with the gate within 20 mV 0.11 us after the edge (ss_cold). The schematic then took
the aligned replica (MNR = NM5's copy, MPM = PM5's copy); section 10 redesigns the clamp.

## 8. Input network alone (`benches/input_match.sp`, generator draft)

| Corner | f_res GHz | Rin at 2.45 GHz | Xin at 2.45 GHz |
|---|---|---|---|
| tt | 2.449 | 49.8 ohm | +0.05 ohm |
| ss_cold | 2.402 | 52.3 ohm | +2.5 ohm |
| ff_hot | 2.499 | 46.5 ohm | -3.3 ohm |

## 9. Names

I(LNA) in the rf deck: `i(v.xdut.xc.vlna)` (XDUT = grenlo, XC = grenlo_core, VLNA);
in rf_fixed, where grenlo_core is instantiated at the top as XC: `i(v.xc.vlna)`.
ngspice writes the `let` vector `ilna` (type current) into rf_op.raw as `i(ilna)`.

## 10. Redraw (design review R8)

`cells/grenlo_lna.sch` is drawn by hand by function: the signal path RFG - CIN - G - M1 - M2 -
DRN - COUT - OUT in wires across the middle, RB from VBIAS down to G, the pre-charge clamp
beside G (lower left), the gate pull-down and the three inverters apart, RSH, CT and COUT on the
DRN wire; labels only for far nets, a reason beside every device. Before any change of size or
topology the redrawn file netlisted equal to the first cut device for device:

    git show 21a5ca4:cells/grenlo_lna.sch > old/grenlo_lna.sch   # and the redraw in new/
    xschem -n -s -q -x --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc \
      --tcl 'set undo_type memory; set top_is_subckt 1' -o DIR -N grenlo_lna.spice grenlo_lna.sch
    diff <(grep -v '^\*\*' old/grenlo_lna.spice | sort) <(grep -v '^\*\*' new/grenlo_lna.spice | sort)

(no difference: same 18 device lines, same `.subckt` and `.PININFO` lines).

## 11. Pre-charge clamp repaired (design review R1, P3)

Failing case (first cut, `signoff sim signoff/grenlo.toml wake --corner tt`): MPM's gate was
the generator's VBP; when PCHG fell, MPS opened and MPM's turn-off charge pulled VBP down,
VBIAS rose 24 mV, I(LNA) overshot 12.8 % and the gate's error reached 18.7 mV in the 300 ns
after release; wake 0.78 us at every corner, slower than with PCHG held low (0.47-0.69 us).

The clamp now (section "Pre-charge clamp" of the schematic):

| Device | Size | Reason |
|---|---|---|
| MSHP, MSHN | 2/0.13 um each | VBPC tracks VBP while PCHG is high; open, they keep MPM's turn-off charge off VBP. A PMOS alone left VBPC 34 mV off at ss_cold (VBP 0.48 V at 1.08 V) |
| MRS | 8/0.13 um PMOS | VBPC to VDD while PCHG is low: MPM turns off at its gate, so no switch sits in its source and its VSG equals PM5's |
| MPM | 74.4/1 um, 8 x 9.3 um | PM5's copy less 7 %: its VSD (0.5-0.8 V) exceeds cascoded PM5's (0.2 V); channel-length modulation gave 5-8 % more current (5.0 % ff_hot, 6.0 % tt, 8.1 % ss_cold, .op with PCHG high) |
| MNR | 8.6/0.6 um, 2 fingers | NM5's twin, unchanged |
| MNS, MNSD | 40/0.13 um, 4 fingers each | 80 um drops 0.8 mV at 100 uA (20 um dropped 3 mV); MNSD opens one inverter (MDP/MDN) later, so MNR stops as MPM does at every corner |
| RC, CGC | rppd 1 x 38.5 um (10 kohm), cmim 26 x 26 um (1.0 pF) | the clamp drives GC; the switches' leftover charge lands on CGC and reaches G through RC in about 10 ns, not as a 1 ns spike that Lg keeps off CIN (G alone is about 1 pF at that speed) |
| CG | cmim 6.3 x 6.3 um (60 fF), G to VSS | the drain capacitance the clamp put on G before it moved behind RC; without it S11 fell from -22.5 to -18.6 dB at tt |

Attempts, in order (scratch copies of the netlist under `signoff sim` with a scratch copy of
`signoff/grenlo.toml`; figures at tt unless named):

| Attempt | Release error mV (max of 5 corners) | Overshoot % | Note |
|---|---|---|---|
| first cut | 19.1 | 14.6 | VBP kicked (R1) |
| MPM gate held by a PMOS switch | 34.5 (ss_cold) | 6.8 | VBPC does not track at ss_cold |
| TG hold, MPM gate to VDD, no MPS | 22.4 | 35.8 | static offset +9 to +13 mV (MPM's VSD) |
| + MNS 80 um, MPM 75.2 um | 12.1 | 18.8 | 1 ns spike at release |
| + RC 5 kohm, CGC 1 pF | 4.8 (ss_cold) | 7.3 | |
| + RC 10 kohm, CG 60 fF, MNS split | 1.4 | 1.2 | kept |

Kept design, `signoff sim signoff/grenlo.toml wake wake_glitch --corner tt,ss_cold,ff_hot,sf,fs`
(generator of the same tree):

| Corner | wake us | release error mV | overshoot % | clamp error at release mV | wake_glitch us |
|---|---|---|---|---|---|
| tt | 0.366 | 0.53 | 0.0 | 0.14 | 0.375 |
| ss_cold | 0.372 | 1.23 | 1.77 | 1.23 | 0.373 |
| ff_hot | 0.361 | 1.36 | 0.06 | 0.49 | 0.370 |
| sf | 0.375 | 0.65 | 0.0 | 0.13 | 0.383 |
| fs | 0.357 | 0.42 | 0.05 | 0.16 | 0.368 |

The same run with its 30 mismatch seeds at each corner: release error 0.32-3.46 mV (worst
ss_cold), overshoot up to 5.27 % (ss_cold; 3.1 % elsewhere), wake 0.32-0.59 us: MNR and NM5
mismatch as strangers (σ of the clamp offset 1.2-1.3 mV).

Wake with PCHG held low (the wake deck with `VPCHG pchg_in 0 0`, same netlists): tt 0.628,
ss_cold 0.780, ff_hot 0.515, sf 0.635, fs 0.622 us; ratios 0.583, 0.477, 0.701, 0.591, 0.575.
ff_hot misses the 0.7 line by 0.001: there the clamp holds G within 0.4 mV of VBIAS from 0.3 us on, and
what is left is VCAS, which the generator charges into CDEC (28 mV short 0.35 us after EN,
-2.5 % of I(LNA)).

RF cost, `signoff sim signoff/grenlo.toml rf --corner tt` at 27 C, 1.2 V against the first-cut
clamp with the same generator: gain 17.63 dB (17.69), NF 2.04 dB (1.99), S11 -24.2 dB (-23.1).

## 12. Power-down (design review R4)

`signoff sim signoff/grenlo.toml pd --corner ff_hot`: 0.462 uA for the macro (0.450 uA with the
first-cut clamp and the same generator); the 12 nA added is MPM's off current (74 um, VSG 0,
no stacked switch now). The M1/M2 stack's leak (section 6: 0.383 uA) is not cut: M1's gate is
already at VSS and M2's at VCAS = VSS, the two devices already stack (M2 at VGS -36 mV), and
sg13_lv_nmos leaks more per um at longer L (reverse short-channel effect), so a longer M1 or
M2, a stacked foot device or a header in the drain each cost gain, NF or the drain tank's Q;
a negative gate drive does not exist in this cell.

## 13. The core alone (`core_rf`, signoff/grenlo_lna.toml)

`benches/core_rf.sp`: grenlo_core (the cell with Lg, Ls, Ld and VLNA), the mixer load on its
own supply, VBIAS 469.4 mV, VCAS 849.8 mV, VBP 674.0 mV by sources (the tt wake run's final
values), EN high and PCHG low; the rf post with the fixed-bias current check
(`python3 -m grenlo.post rf_fixed`), since the gate voltage is held at its typical value.
`signoff sim signoff/grenlo_lna.toml core_rf --corner tt,ss_cold,ff_hot --schematic`:
gain 18.18, 13.70, 19.02 dB (I(LNA) 2.56, 0.54, 5.64 mA).

## 14. Layout (`layout/grenlo_lna.tcl`)

One Magic script (`make layout`) places the kit's generators and wires them by explicit
rectangles; `doc/grenlo_lna_layout.png` shows it (Metal5 and below).

Floorplan (x east, y north). West: CIN, 3 x 3 units, top plates (TopMetal1) joined along the
north to the RFG pad (TopMetal2, west edge), bottom plates joined between the columns and up a
1.3 um Metal5 bar on the east side, which is G. Beside the bar: CEX (top plate G, bottom plate SRC)
at M1's gate feed, CG, then RB and RC upright with their G ends on one Metal5 strip. Core, in a
ptap ring: M1 below M2, each two mirrored halves of 30 fingers side by side; D1 (Metal3) between
the rows, SRC (Metal3, strapped through every level to TopMetal2) under M1 and on to the SRC pad
at the south edge, DRN (Metal3, strapped to TopMetal1) over M2. North of the core: CDEC, fed from
M2's west gate bar in TopMetal1. East: CT and COUT on the DRN line, the OUT and DRN pads
(TopMetal2) at the east edge, RSH north of the DRN line. North-west: the clamp and the three
inverters in one NMOS and one PMOS row with Metal3 channels and Metal4 straps (the method of
`layout/grenlo_bias.tcl`), CGC beside them.

Matching and wiring choices:
- M1's halves are the same 30-finger cell with drains at both ends, so the east half is the west
  one mirrored about the core's centre line. Every M1 finger's gate is contacted at both ends (a
  Metal1 strip along each side of the row, the strips joined by Metal2 bars at the west end, the
  middle and the east end); G enters at the west bar. M2's gate is contacted at its D1 end only:
  CDEC holds it, and no DRN stub then crosses a VCAS strip.
- Each diffusion column leaves by Metal2 from its end nearest its bus only (0.6 um of Via1), so
  drain and source stubs never run side by side. With full-length straps the first cut had DRN-D1
  85 fF and SRC-D1 66 fF; now 45 and 35 fF, most of it the generator's Metal1 columns.
- MNR is drawn by the same generator call as the generator's NM5 (w 4.3, l 0.6, nf 2, unrotated,
  gates joined at the bottom). The delay inverter (MDN, MDP) sits beside MNSD and under MSHP.
  In the clamp's channels GC runs lowest, beside nets that are still at the release; its strap is
  the easternmost, beside VDD's, and G's sits between VBP's and VSS's.
- CIN and CDEC are arrays of equal units (the generator draws at most 30 um a side); the
  schematic says so with `m` (below).

Schematic changes, each to express a device as drawn, with the same value:
CIN 71 x 71 um to 9 x (23.67 x 23.67 um), CDEC 50 x 50 um to 4 x (25 x 25 um), and COUT turned
over (top plate OUT, bottom plate DRN: its bottom plate's 4 fF to the substrate now loads the tank,
not the mixer's gate: on OUT its 5.5 fF cost 0.25 dB, `core_rf` at tt rerun with plain ngspice
without the extracted OUT capacitors). RF at tt, 27 C, 1.2 V before and after
(`signoff sim signoff/grenlo.toml rf --corner tt`): gain 17.63 / 17.63 dB, NF 2.045 / 2.041 dB,
S11 -24.25 / -24.30 dB.

Sign-off (`signoff run signoff/grenlo_lna.toml`): DRC clean, LVS match, 177.5 x 134.9 um
(grenlo_lna.area_um2 23952), wiring 484 fF (grenlo_lna.wiring_fF). Largest extracted
capacitances (`signoff extract signoff/grenlo_lna.toml`, build/extracted/grenlo_lna.spice):
G-VSS 87 fF (CIN's bottom plate over the substrate, 6200 um2 of Metal5), DRN-D1 45, SRC-D1 35,
RFG-G 29, DRN-VSS 17, SRC-G 14, D1-G 9 fF.

`core_rf`, extracted against schematic (`signoff sim signoff/grenlo_lna.toml core_rf --corner
tt,ss_cold,ff_hot`, with `--schematic` for the second figure):

| Corner | Gain dB | NF dB | S11 dB |
|---|---|---|---|
| tt | 17.26 / 18.18 | 2.21 / 2.03 | -28.8 / -21.5 |
| ss_cold | 11.68 / 13.70 | 3.47 / 2.95 | -11.7 / -16.1 |
| ff_hot | 18.77 / 19.02 | 2.09 / 1.99 | -22.3 / -14.5 |

The macro with the extracted core (`signoff sim signoff/grenlo.toml rf wake stab --corner
tt,ss_cold,ff_hot` with grenlo_lna's layout key added to signoff/grenlo.toml, against the same run
without it; the generator extracted in both):

| | core extracted | core schematic |
|---|---|---|
| gain, NF, S11 at tt 27 C 1.2 V | 16.54 dB, 2.22 dB, -23.8 dB | 17.64 dB, 2.04 dB, -24.3 dB |
| worst gain of 27 points | 15.83 dB (ss_cold -40 C 1.08 V) | 16.83 dB (ff_hot -40 C 1.08 V) |
| worst NF | 2.63 dB (ss_cold 85 C 1.08 V) | 2.40 dB (ss_cold 85 C 1.08 V) |
| worst S11 | -21.7 dB (ss_cold -40 C 1.08 V) | -22.7 dB (ss_cold 27 C 1.2 V) |
| wake us (tt, ss_cold, ff_hot) | 0.581, 0.592, 0.537 | 0.427, 0.472, 0.369 |
| release error mV | 1.53, 1.61, 2.23 | 0.51, 1.10, 1.39 |
| overshoot % | 0.00, 0.06, 0.00 | 0.00, 0.10, 0.00 |
| mu_min (at 0.1 GHz) | 1.0051, 1.0047, 1.0056 | 1.0051, 1.0047, 1.0056 |
| mu at 2.45 GHz | 1.114, 1.101, 1.129 | 1.166, 1.146, 1.187 |

Where the 1.10 dB at tt goes (the rf deck at tt of the same comparison made with the schematic
generator, 16.53 against 17.63 dB, rerun with plain ngspice with the extracted capacitors of one
group removed): 0.51 dB is not wiring: with every extracted capacitor removed the gain is
17.12 dB. Magic extracts each finger as its own device (nf 1), and the kit's
model puts its outer fringe capacitance on each device (`cfrw = 2e-16 / ng`): M1 as 60 devices of
5 um has Cgg 495 fF against 377 fF as one device of 60 fingers (ngspice, mos_tt, VGS 0.469 V, VDS
0.35 V, AC at 1 GHz, both with the extracted junction areas, pre_layout 0). The wiring takes the
other 0.58 dB, largest shares G (0.25 dB, mostly CIN's bottom plate), DRN (0.20 dB) and VCAS
(0.14 dB, its 5.5 fF to DRN). The drain tank is then tuned low: CT at 12 um in place of 13 gives
17.17 dB on the extracted macro (17.58 dB on the schematic, which peaks at 12.5-13 um; same
method), so a retune of CT for the drawn DRN would leave 0.47 dB of the loss.

Wake slows at tt from 0.43 to 0.58 us: I(LNA) dips 2.4 % below its final value just after the
release (0.7 % on the schematic core) and leaves the 2 % band. The extracted capacitance of PCHGB
(11 fF; MPCP and MPCN, 1 and 0.5 um, drive it, against about 5 fF of gates) delays MNSD's
turn-off behind MNS's: without PCHGB's capacitors the dip is 1.35 %, without PCHGD's (12 fF)
2.1 %, without both 1.2 %, without NRS's (23 fF) 1.8 %, without any extracted capacitor 0.7 % (the
wake deck of the run with the schematic generator, at tt, rerun the same way). PCHGB's four
tracks lie in three channels between rows 10 um tall, joined by a Metal4 strap 39 um long.
`wake_pchg_ratio` (`signoff sim signoff/grenlo.toml wake_nopchg --corner tt,ss_cold,ff_hot
--samples 0`, with and without the layout key): 0.827, 0.662, 0.973 against 0.622, 0.539, 0.683;
the limit is 0.7.

## 15. Retune for the drawn core

Two changes follow from section 14, each in the schematic and the layout script:
- CT 13 to 12 um (0.26 to 0.22 pF): the drawn DRN adds its wiring to the tank, which then sat
  low; with 12 um it is centred again for the extracted core.
- MPCP/MPCN 1/0.13 and 0.5/0.13 um to 4/0.13 (2 fingers) and 2/0.13 um: the PCHG inverter now
  drives PCHGB's drawn load fast enough that MNSD opens as timed, and I(LNA) stays in its band
  after the release.

The macro with both leaves extracted (`signoff sim signoff/grenlo.toml rf wake_nopchg --corner
tt,ss_cold,ff_hot --samples 0`): gain at 27 C, 1.2 V 17.18 / 16.90 / 17.00 dB, S11 -21.1 /
-19.3 / -21.6 dB, NF 2.22 / 1.95 / 2.48 dB; wake with the pre-charge 0.43 / 0.47 / 0.37 us
against 0.70 / 0.89 / 0.55 us without it, ratio 0.61 / 0.53 / 0.67 (row `wake_pchg_ratio`, at
most 0.7). The full figures at every corner are in the sign-off run (`doc/datasheet.md`).

Lg then follows the drawn gate node: with 4.43 nH the extracted core's input network resonated
at 2.33 GHz at tt (2.29 ss_cold, 2.38 ff_hot; bench `input_match`, row `input_resonance`
2.4-2.5 GHz), since the drawn G carries CIN's bottom plate and its bar. Lg at 4.1, 3.8 and 3.5 nH
gave 2.41, 2.51 and 2.72 GHz at tt (scratch copies of spice/grenlo.spice, `signoff sim` of rf
and input_match at tt, ss_cold, ff_hot, 27 C, 1.2 V); 4.0 nH centres it. S11 at tt went from
-21.1 (4.43 nH) to -25.0 dB (4.1 nH), NF from 2.22 to 2.16 dB, gain from 17.18 to 17.25 dB.

## 16. M2's peak VDS at -20 dBm (design review R2, stretch row `large_signal_vds2`)

The row misses at ff_hot only: 1.438 V against 1.32 V (1.289 V at tt, 1.121 V at ss_cold;
`signoff sim signoff/grenlo.toml large_signal --corner tt,ss_cold,ff_hot`). DRN swings about its
DC at VDD by the whole gain, and M2's source D1 sits at VCAS - VGS2. Three attempts, each a
scratch copy of spice/grenlo.spice run through the large_signal deck at -40 and -20 dBm (sizing
estimates; `signoff sim` of a scratch configuration under build/, not committed):

| Attempt | ff_hot: M2 peak VDS | ff_hot: gain, I(LNA) | ss_cold: M2 VDS at -20 dBm | Kept |
|---|---|---|---|---|
| none (the design) | 1.438 V | 17.06 dB, 3.26 mA | 0.263-1.121 V, gain 16.92 dB | - |
| VCAS + 0.1 V (a source in series with the core's VCAS pin) | 1.363 V | 17.24 dB, 3.47 mA | - | no |
| VCAS + 0.2 V | 1.281 V | 17.33 dB, 3.66 mA | 0.101-0.951 V: M2 at the edge of triode on the swing's low peaks; 17.11 dB small-signal, 0.10 dB lost at -20 dBm; I(LNA) 2.11 against 1.86 mA | no |
| a 2 kohm shunt from DRN to VDD (less swing) | 1.358 V | 15.50 dB (1.56 dB lost) | - | no |

The stress moves, it does not go: a higher VCAS hands M2's swing room at ss_cold, 1.08 V, to M1
(M1's VDS rises from 0.21-0.34 to 0.37-0.51 V at ff_hot), takes M2 to the edge of triode at
ss_cold at -20 dBm, leaves the architecture's VCAS range (0.8-0.9 V), and moves I(LNA) by 12-13 %
at both corners, so that the generator's tracking (section E of design/bias_notes.md) would have
to be redone; a VCAS that follows VDD would hold M2's VDS but move M1's with the supply, against
design review F3. A lower drain swing costs the gain the rows hold. The review's own repair, a
low-gain mode for large inputs, is a feature beyond the specification and is not built.

## 17. Gate feeds, returns and CDEC (design review D1, D2, C2)

The core's wiring is judged on an extraction with R and C, kept beside the sign-off, which
extracts capacitance only. `make rc` extracts the core with `design/rc.toml` (the macro of
`signoff/grenlo.toml` with `parasitics = "rc"` on grenlo_lna), runs the rf bench on it and on
`signoff/grenlo.toml` at tt (27 C, 1.2 V) and at ss_cold, 85 C, 1.08 V (the worst NF point), and
writes `design/rc.csv`, each figure with the command that made it. The resistances come from the
RC netlist's resistor network by `python3 -m grenlo.rc wiring` (a Laplacian solve): from a
capacitor's plates to each finger's gate terminal, to all the gates joined, and from each return
plate to its port.

Wiring changes in `layout/grenlo_lna.tcl`:
- Every gate strip carries a Via1-Via3 stack at each column whose own Metal2 stub leaves at the
  other end (120 on M1, 60 on M2). M1's stacks land on a Metal4 and Metal5 bus over its row, which
  a 5 um Metal4 strap under CEX joins to the G bar by a Via4 array. M2's land on a 2 um band over
  its strip, up to TopMetal1, which runs north to CDEC as VCAS.
- The VSS port is a TopMetal2 pad on the south edge beside SRC, so that Ls's return lands next to
  SRC. CT's bottom plate drops into it, and a TopMetal2 strip runs north from it to a Metal5 apron
  under CDEC's south edge and west to CG, each joined by TopVia1 and TopVia2 arrays.
- VDD arrives on a TopMetal2 pad at the east edge beside DRN's, where Ld's supply end lands, and
  TopMetal1 takes it to RSH.
- A TopMetal2 strip from the RFG pad over CIN's middle row feeds each column's top plate.
- M1's source stubs carry Via1 along most of the column and two Via2 cuts.

The wiring record, before (the script of the previous commit, extracted the same way) and after
(`make rc`, design/rc.csv):

| Path | Before ohm | After ohm |
|---|---|---|
| CIN's plates to M1's gates joined | 20.75 | 1.37 |
| CIN's plates to each M1 gate, worst / mean | 31.18 / 29.40 | 9.58 / 9.17 |
| CDEC's plates to M2's gates joined | 20.31 | 1.56 |
| CDEC's plates to each M2 gate, worst / mean | 40.85 / 37.49 | 17.79 / 17.14 |
| CT's return to VSS | 10.22 | 0.20 |
| CG's return to VSS | 10.34 | 0.40 |
| CDEC's return to VSS | 2.96 | 0.23 |
| CGC's return to VSS | 3.03 | 0.29 |
| CEX's return to SRC (its bottom plate is SRC) | 0.89 | 0.94 |
| RFG port to CIN's top plates | 0.82 | 0.11 |
| SRC port to M1's sources joined | 0.94 | 0.69 |

The joined figure is the gate feed's own resistance, the one in series with Lg, and the one that
the design review's 21.4 and 21.5 ohm describe. The per-finger figure cannot reach 3 ohm with this
kit's gate contacts. Magic extracts 15 ohm per poly contact, and each finger has one contact at
each end (M1) or one at its D1 end (M2), so a single finger sees at least 7.5 or 15 ohm however
the metal above is drawn. For noise that resistance counts once per finger, with the 60 in
parallel (0.13 ohm for M1).

RF with the core extracted with R and C against capacitance only (`make rc`):

| Point | Gain dB, C / RC | NF dB, C / RC | S11 dB, C / RC | I(LNA) mA, C / RC |
|---|---|---|---|---|
| tt, 27 C, 1.2 V | 17.58 / 17.34 | 2.208 / 2.355 | -23.6 / -22.4 | 2.556 / 2.490 |
| ss_cold, 85 C, 1.08 V | 17.14 / 16.82 | 2.610 / 2.779 | -24.6 / -23.3 | 2.820 / 2.748 |

At tt the RC gain is 0.24 dB below and the NF 0.15 dB above the capacitance-only figures. With the
previous commit's core the same two runs read 15.94 against 17.29 dB and 3.03 against 2.15 dB. Most of what remains is SRC's 0.69 ohm, which degenerates M1 at DC (I(LNA) 2.6 % lower),
and the per-finger contacts.

CDEC grows from 4 to 16 units of 25 x 25 um (3.76 to 15.0 pF, 17 to 4.3 ohm at 2.45 GHz), in the
schematic and the layout. At ss_cold, -40 C, 1.08 V the extracted macro's gain moves from 17.01 to
17.16 dB and its NF from 1.88 to 1.95 dB (`signoff sim signoff/grenlo.toml rf --corner ss_cold
--samples 0 --at temp=-40 --at vdd=1.08`, the previous commit's core against this one), the new
wiring's added gate capacitance taking part of what CDEC returns. The generator's VCAS branch
(8-17 kohm) charges the larger CDEC at every wake. With the generator as it stands (`signoff sim
signoff/grenlo.toml wake wake_nopchg --corner tt`), the wake reads 1.314 us and 1.308 us without
the pre-charge (ratio 1.005, against at most 0.7 for row wake_pchg_ratio and 1 us for
wake_budget), against 0.429 and 0.702 us (ratio 0.612) with the previous commit's core (`--samples
0`). The pre-charge then buys nothing, since VCAS, not M1's gate, sets the wake, so the wake rows
need the stronger VCAS branch.

Extracted capacitance that the wiring adds, with capacitance only (`signoff extract
signoff/grenlo_lna.toml`, before and after): G-SRC 13.7 to 34.6 fF (M1's bus beside SRC's stack
and the strap under CEX), G-D1 9.1 to 19.2 fF (the gate stacks beside the drain stubs), DRN-VCAS
5.5 to 7.5 fF, DRN-VSS 16.9 to 19.0 fF. M2's bus first covered its whole row and coupled 13.7 fF
from DRN to VCAS, and the VCAS strap ran 16 um wide over the DRN bus. The band and a 3.3 um strap
took that back. The drain tank's resonance (phase of Z(DRN) through zero, a scratch deck driving
DRN with an AC current at tt) moves from 2.3614 to 2.3537 GHz (-7.7 MHz, CDEC included), within
the 10 MHz that leaves CT as it is. The input network resonates at 2.456 GHz at tt (`signoff sim
signoff/grenlo.toml input_match --corner tt`, row input_resonance 2.40-2.50 GHz), against
2.435 GHz before.

The core measures 206.2 x 176.3 um (grenlo_lna.area_um2 36344, was 23952), most of the growth
CDEC. `signoff run signoff/grenlo_lna.toml`: DRC clean, LVS match, core_gain 12.70-18.92 dB over
tt, ss_cold and ff_hot, wiring 627 fF (grenlo_lna.wiring_fF).

LVS merges parallel devices, so M1 drawn as 30 fingers of 10 um would match the schematic's 60 of
5 um. `make fingers` counts the fingers of M1 (gate G, channel D1-SRC) and M2 (gate VCAS, channel
DRN-D1) and their widths in the netlist that the sign-off simulated
(build/signoff/grenlo/netlists/grenlo_lna.spice) and fails on any count but 60 and 60 or any
finger but 5 um. The core as drawn reads 60 and 60 of 5 um (`python3 -m grenlo.rc fingers
build/signoff/grenlo_lna/netlists/grenlo_lna.spice`).
## 18. The drain tank at the mixer load's new common mode, M2's AC ground and the wake (design review C2)

The mixer load moved to VCM 0.9 V with a 0.5 mA transistor tail (`design/mixload_notes.md`
section 7), which changed the load's capacitance on OUT, and the gate buses of section 17 added
DRN-VCAS and DRN-VSS coupling. With CT at 12 um the drain tank sat at 2.353 GHz at tt (a scratch
deck driving DRN with an AC current, phase of Z(DRN) through zero). CT at 10.9 um puts it at
2.457 GHz (bench `drain_tank`, row `drain_tank_centre`, 2.40-2.50 GHz, tt, in `signoff run
signoff/grenlo.toml`); the input network resonates at 2.451 GHz (row `input_resonance`).

Run A (`signoff run signoff/grenlo.toml`, extracted leaves) with this core, the wide-swing VCAS and
the load at 0.9 V: gain 17.04-18.22 dB over 5 corners x 3 T x 3 V (17.71 dB at tt, 27 C, 1.2 V;
spread 1.19 dB), NF 1.79-2.73 dB (2.26 dB at tt), S11 -19.6 to -18.1 dB, power 3.31 mW at tt.

M2's AC ground is judged by the bench `rf_vcas` (row `vcas_ground`, at most 0.1 dB): the macro's
gain as built against the same macro with the core's VCAS pin held by an ideal source at the
generator's own DC (read from the operating point of the same deck), at every corner x 3 T x 3 V.
With CDEC at 3.76 pF the two were 0.47 dB apart at ss_cold (design review C2). Attempts, each on
the extracted leaves:

| Attempt | CDEC | vcas_ground dB | Run |
|---|---|---|---|
| 1, kept | 15.0 pF, 4 x 4 units of 25 x 25 um | 0.207-0.235 (45 points) | `signoff run signoff/grenlo.toml` |
| 2 | 23.5 pF, 5 x 5 units | 0.14-0.15 | scratch copy of the core, `signoff sim signoff/grenlo.toml rf_vcas --corner tt,ss_cold,ff_hot` at 27 C, 1.2 V |
| 3 | 33.8 pF, 6 x 6 units | 0.09-0.10 | as attempt 2 |

The schematic core reads 0.12 dB with 15 pF, so about 0.1 dB of what is left is the drawn
wiring: M2's Cgd and the VCAS strap's coupling to DRN return part of the drain's swing to M2's
gate through CDEC's 4.3 ohm at 2.45 GHz. The last 0.1 dB costs about 20,000 um2 of MIM, more than
half the core again, for 0.12 dB of gain, and was not drawn; the row stands in `signoff/pending`.

The wake with 15 pF on VCAS: the wide-swing VCAS branch (`design/bias_notes.md` section G) charges
CDEC inside the clamp's 500 ns, so M1's gate, not VCAS, sets the wake again. Run A: wake
0.320-0.481 us (rows `wake`, `wake_budget`), 0.323-0.564 us with the sequencer co-simulated
(`wake_seq`), the pre-charge ratio 0.473-0.659 (row `wake_pchg_ratio`, at most 0.7), the release
error at most 1.52 mV. The generator as it stood in section 17 woke in 1.31 us with this CDEC.
