# grenlo_mixload sizing record

The mixer load (`cells/grenlo_mixload.sch`, drawn by `layout/grenlo_mixload.tcl`): the copy of
the mixer's input pair (MA, MB 16/0.13 um in 8 fingers, CB 20 x 20 um cap_cmim, as before; RA and
RB rppd 1 x 76 um before, 0.5 x 38.31 um since section 6) with a transistor tail in place of the ideal 0.5 mA source I0 (design review
W6). Figures are from ngspice with the IHP SG13G2 models at tt (27 C, 1.2 V), ss_cold (ss, -40 C,
1.08 V, wcs passives) and ff_hot (ff, 85 C, 1.32 V, bcs passives). VCM is the same at every corner,
0.6 V in sections 1-6 and 0.9 V from section 7 on, where every bench takes it from
`benches/mixer_cm.spice`. "Bench" figures are from `benches/mixload_cin.sp`; the scratch sweeps behind the
sizes were plain ngspice decks in build/h1/scratch (not kept).

## 1. The ideal-tail load (before the change)

`signoff sim build/h1/before.toml mixload_cin --corner tt,ss_cold,ff_hot` (the bench on the old
netlist, kept as build/h1/mixload_before.spice; the headroom measure finds nothing there, since an
ideal source never leaves saturation):

| Corner | Cin (fF) | TAIL (mV) | IN (mV) | Supply (uA) |
|---|---|---|---|---|
| tt | 18.84 | 49.1 | 600.0 | 500 |
| ss_cold | 19.08 | -37.2 | 600.0 | 500 |
| ff_hot | 18.73 | 135.5 | 600.0 | 500 |

The pair's common source sits 49 mV above VSS at tt and 37 mV below it at ss_cold: only an ideal
source can hold 0.5 mA there. With the ideal source swept (scratch), TAIL is 150 / 114 / 87 / 67 /
49 mV at 0.1 / 0.2 / 0.3 / 0.4 / 0.5 mA at tt, and 55 mV at 0.1 mA at ss_cold.

## 2. Why the tail carries 0.12 mA, not 0.5 mA (doc/failures.md X1)

- A transistor tail near 0.5 mA sits at VDS = 49 mV at tt: in triode, its conductance shunts the
  common source, so the pair's source no longer follows half the input and Cin rises (scratch,
  rppd 1 x 76 um into the diode: tails of 20-40 fingers of 4-10 um at L 0.5-2 um carried 0.30-0.45
  mA at tt with 1.4-5.8 mS of output conductance, and Cin read 20.1-22.0 fF against 18.84).
- Cin hardly depends on the current itself (ideal source: 18.06 fF at 0.2 mA, 18.84 at 0.5 mA), so
  the current is given up rather than Cin: a tail that stays near saturation needs TAIL >= its
  VDS,sat, about 0.12 V in weak inversion at tt, which the pair leaves at <= 0.2 mA.
- No size meets saturation at ss_cold: TAIL is 55 mV there even at 0.1 mA, against 3-5 U_T
  (60-100 mV at -40 C). Only a higher VCM (a bench change) gives a 0.5 mA tail headroom: at 0.8 V,
  TAIL would rise by about 0.2 V less the body effect (estimate, not simulated).

## 3. The tail's sizing

- Unit 5/0.5 um: L 0.5 um for output resistance and matching (W.L 2.5 um2 a finger); wide for weak
  inversion, so VDS,sat is about 4 U_T (0.12 V at tt), no wider since its drain capacitance at TAIL
  raises Cin as its conductance does.
- MT 24 units (120/0.5 um), MD 8 units (40/0.5 um): ratio 3, drawn as 4-finger units T T M T T M T T
  in one row, the same orientation, dummies at both ends.
- RR: RA's unit, rppd 1 x 76 um (19.6 kohm), from VDD into MD: I(MD) = (VDD - VGS(MD)) / RR =
  (1.2 - 0.30) / 19.6k = 46 uA at tt (bench: supply 162 uA = 46 + 116). At ss_cold VDD is lower, VGS
  higher and RR 10 % higher: 33 uA, so the tail falls (98 uA in all) where TAIL falls.
- Ratios tried (scratch, RR 1 x 76 um): 16:4 gave 145 uA at TAIL 132 mV (VDS,sat 134 mV, no margin);
  20:5 147 uA at 131 mV; 24:8 116 uA at 143 mV (VDS,sat 124 mV, 19 mV of margin): kept.

## 4. Figures of the first drawn load (bench `mixload_cin`; superseded by section 6)

| Corner | Cin schematic (fF) | Cin drawn (fF) | TAIL (mV) | Supply (uA) | VCM fall to -5 % current (mV) |
|---|---|---|---|---|---|
| tt | 18.81 | 24.81 | 143.2 | 161.6 | 52.0 |
| ss_cold | 19.19 | 25.26 | 72.4 | 97.9 | 23.3 |
| ff_hot | 18.83 | 24.63 | 209.9 | 241.2 | 72.8 |

Schematic: `signoff sim signoff/grenlo_mixload.toml mixload_cin --corner tt,ss_cold,ff_hot
--schematic`; drawn: `signoff run signoff/grenlo_mixload.toml` (extracted, capacitance). IN's DC is
600.0 mV at every corner in both. On the schematic Cin is within 0.6 % of the ideal-tail load's
at every corner; drawn, it is 32 % above it (doc/failures.md X2): of the 6.0 fF, the extracted netlist's coupling
capacitors on IN hold 4.7 fF (3.1 to VSS, 0.65 to INB, 0.55 to VDD, 0.34 to TAIL). The other 1.3 fF
were not itemised; the TAIL node's 47 fF of wiring (to VSS 25, VDD 11.5, NB 10.7 fF) is one
candidate, since a load on TAIL raises Cin. A first layout had 7.3 fF (27.1-27.8 fF in all), with
IN's strap and track beside INB's; in section 4's layout IN's strap ran westmost with 1.3 um of space, and its track
has an empty slot on each side.

An RA of rppd 0.5 x 38 um (the same 19.6 kohm with a quarter of the body) would take 3.5 fF off Cin
(schematic, scratch: 15.27 fF at tt); done in section 6.

## 5. The macro with the first drawn load (tt, 27 C, 1.2 V)

Before: the last commit's configurations with the ideal-tail netlist (build/h1/grenlo_before.toml,
build/h1/grenlo_lna_before.toml); after: `signoff/grenlo.toml` and `signoff/grenlo_lna.toml` with
the drawn load. Both through `signoff sim`, run the same hour with the same post scripts.

| Figure | Before | After |
|---|---|---|
| input_match f_res_ghz | 2.4367 | 2.4356 |
| input_match rin_ohm | 44.935 | 45.339 |
| rf gain_db | 17.261 | 17.056 |
| rf s11_db | -25.387 | -26.128 |
| rf nf_db | 2.150 | 2.150 |
| core_rf gain_db tt / ss_cold / ff_hot | 18.028 / 13.114 / 19.047 | 17.822 / 12.846 / 18.869 |

The 0.2 dB of gain is the drawn load's 6 fF more at the mixer gate (about 0.035 dB a fF, as
doc/failures.md M5 found for the route).

## 6. Cin brought back to today's (design review W6, doc/failures.md X2)

Target: the ideal-tail load's Cin (section 1) +-5 % at each corner: 17.90-19.78 fF at tt,
18.13-20.03 at ss_cold, 17.80-19.66 at ff_hot. Each attempt: `make netlists
build/gds/grenlo_mixload.gds` and `signoff run signoff/grenlo_mixload.toml` (extracted,
capacitance); the figures were copied to build/h4/a1, a2, a3 (not kept in the project). TAIL's DC
and the supply current did not move in any attempt: TAIL 143.2 / 72.4 / 209.9 mV, supply 161.6 /
97.9 / 241.2 uA at tt / ss_cold / ff_hot, headroom 52.0 / 23.3 / 72.8 mV, IN 600.0 mV.

RA and RB: rppd 0.5 um wide, the kit's least (Rppd.a in the kit's KLayout deck). l = 38.31 um gives
1 x 76 um's resistance: a plain ngspice deck on the kit's rppd (scratch, build/h4/scratch) read
19.596 / 21.548 / 17.643 kohm for 1 x 76 um at res_typ / wcs / bcs, and 19.437 / 21.367 / 17.507
kohm for 0.5 x 38 um at 508 / 559 / 457 ohm a um more, so 38.31 um is within 0.05 % at all three.
RR stays 1 x 76 um: it is off the signal path.

| Attempt | Change | Cin tt (fF) | ss_cold | ff_hot | Coupling on IN in the extracted netlist (fF) |
|---|---|---|---|---|---|
| before | section 4 | 24.81 | 25.26 | 24.63 | 4.65: VSS 3.08, INB 0.65, VDD 0.55, TAIL 0.34 |
| 1 | RA, RB 0.5 x 38.31 um, layout otherwise as before | 21.20 | 21.65 | 21.02 | 4.65: VSS 3.04, INB 0.65, VDD 0.55, TAIL 0.34 |
| 2 | the pair drawn B A A B, MA's units at the centre: IN's gate track one unit pitch long, nearest the row, with no track crossed by its stubs; IN's Metal4 strap straight north from the row's centre line to RA, whose heads moved beside it; RA 1.3 um from the ring (was 2.5), the jog to RA's head 0.5 um | 19.57 | 20.02 | 19.39 | 3.04: VSS 1.68, VDD 0.45, TAIL 0.45, INB 0.40 |
| 3 | rows swapped (the pair at the bottom, its gate channel the ring's south one); RA and RB south of the ring, RR north; IN's strap about 5 um, south; CB's feed along the ring's south side | 19.42 | 19.87 | 19.25 | 2.87: VSS 1.71, INB 0.42, VDD 0.34, TAIL 0.34 |

Attempt 3 is kept: it meets today's +-5 % at all three corners (margins 0.36 / 0.16 / 0.41 fF to
the upper limits). Between attempts 1 and 2 one run had a drawing slip (RB's Metal3 jog, drawn
east of its strap for the first time, was cut short: M3.b, M3.d and LVS failed, and two corners'
runs gave no value); it was mended before attempt 2's run and is not counted.

What is left on IN: the generator's 4-finger unit of 2/0.13 um, extracted alone by Magic with the
kit's tech file (scratch, build/h4/scratch), holds 0.45 fF from its gate poly to the substrate and
0.30 fF to its own drain and source, so MA's two units hold 1.5 fF of attempt 3's 2.9 fF; IN's
strap, RA's head and the short track hold the rest. The
wiring on TAIL (47 fF) was not shortened: with all of it removed from attempt 1's extracted netlist
(scratch), Cin fell by only 0.74 fF at tt. The schematic's Cin is now 15.29 / 15.66 / 15.30 fF
(`signoff sim signoff/grenlo_mixload.toml mixload_cin --corner tt,ss_cold,ff_hot --schematic --out
build/h4/sch`): the drawn load holds 4.1-4.2 fF more, which is why the schematic misses its rows.

The macro with attempt 3's load (tt, 27 C, 1.2 V), run after the change:
`signoff sim signoff/grenlo.toml input_match --corner tt --out build/h4/im`, `... rf --corner tt
--out build/h4/rf`, `signoff sim signoff/grenlo_lna.toml core_rf --corner tt,ss_cold,ff_hot --out
build/h4/core`. The first two columns are section 5's, run by an earlier session; the rest of the
working tree may have changed since, so the columns need not differ by the load alone.

| Figure | Before (ideal tail) | First drawn load | Attempt 3 |
|---|---|---|---|
| input_match f_res_ghz | 2.4367 | 2.4356 | 2.4350 |
| input_match rin_ohm | 44.935 | 45.339 | 44.984 |
| rf gain_db | 17.261 | 17.056 | 17.291 |
| rf s11_db | -25.387 | -26.128 | -25.457 |
| rf nf_db | 2.150 | 2.150 | 2.150 |
| core_rf gain_db tt / ss_cold / ff_hot | 18.028 / 13.114 / 19.047 | 17.822 / 12.846 / 18.869 | 18.062 / 13.132 / 19.081 |

## 7. VCM 0.9 V and a 0.5 mA tail with its own reference

The tail now carries the architecture's 0.5 mA from a transistor. The common mode was raised until
that tail has headroom at ss_cold, and the bias branch was replaced by a reference that holds its
current over the corners. Every deck, and the deck writers `grenlo/model.py` and `grenlo/vrestore.py`,
take VCM from the one line in `benches/mixer_cm.spice`. In `benches/stab.sp` the port source V2 sits
on top of VCM, so OUT's DC follows it.

### 7.1 Common mode

The final load's schematic at ss_cold, with VCM stepped (scratch decks, the tail's VDS less its
VDS,sat from the model's operating point):

| VCM (V) | Tail (uA) | Margin (mV) |
|---|---|---|
| 0.80 | 444 | 26 |
| 0.85 | 463 | 67 |
| 0.90 | 481 | 108 |

VCM is 0.9 V. At 0.85 V the margin is met, but the tail's own current falls with its VDS and leaves
13 uA above the row's 450 uA. The bench prints the extracted tail's margin as `tail_margin_mv`, the
least VDS - VDS,sat over its fingers.

### 7.2 Reference and mirror

The reference is a threshold-referenced loop. The follower MF holds RR at VGS(MR), and MP1/MP2 return
RR's current into MR, so I = VGS(MR) / RR and the supply drops out. MP3 copies it into the diode MD,
and MT mirrors MD at 14:1. MS, a long NMOS from VDD, lifts X out of the zero-current state and is
off once the loop runs.

The current holds over the sign-off corners because VGS(MR) and rppd's sheet resistance move the
same way there: the corners pair slow MOS with high resistance (wcs) and fast MOS with low (bcs).
What is left is taken back by the mirror, since MT's VDS (TAIL) sits below MD's at ss_cold and
above it at ff_hot. Operating points of the schematic (`signoff sim signoff/grenlo_mixload.toml
mixload_cin --corner tt,ss_cold,ff_hot --schematic`, the deck's `show` table, and a scratch
operating point for the node voltages):

| Corner | VGS(MR) (mV) | I(RR) (uA) | I(MD) (uA) | VGS(MD) (mV) | TAIL (mV) | Tail (uA) |
|---|---|---|---|---|---|---|
| tt | 349 | 35.5 | 37.4 | 362 | 310 | 505 |
| ss_cold | 425 | 39.7 | 40.6 | 444 | 229 | 481 |
| ff_hot | 277 | 31.0 | 33.3 | 280 | 396 | 504 |

The RR from VDD of the first drawn load gave 46 / 33 / 61 uA in its branch, because VDD and
VGS(MD) both moved against it. Note that the tracking rests on the pairing of corners. At the
crossings (scratch, schematic) the tail carries 596 uA at ss with bcs passives, -40 C, 1.08 V and
404 uA at ff with wcs passives, 85 C, 1.32 V, so the mixer itself must not take this branch as its
bias. Other points read 449 uA (ss, wcs, 85 C, 1.08 V), 581 uA (ff, bcs, -40 C, 1.32 V), 528 uA
(tt, -40 C) and 476 uA (tt, 85 C).

Every saturated device keeps at least 59 mV above its VDS,sat at the three corners (schematic): MF
59 mV and MT 108 mV at ss_cold are the least, MD 111 mV at ff_hot.

A 10 us supply ramp from zero with every node at 0 V (transient with uic, schematic, VCM ramped with
the supply) brings the load's supply current to 615 / 599 / 605 uA at tt / ss_cold / ff_hot, the
operating point's values. The same ramp also starts a copy without MS, through the devices' own
capacitances, so it shows start-up but not that MS is needed. MS is kept for a supply that rises
more slowly than the loop's nodes leak.

### 7.3 Sizes

The devices are listed below with the reason for each size.

| Device | Size | Reason |
|---|---|---|
| MT | 140/0.5 um, 28 fingers of 5 um | 0.5 mA with VDS,sat 0.12 V at ss_cold; L 0.5 um keeps TAIL's capacitance, which raises Cin, down |
| MD | 10/0.5 um, 2 fingers | MT's finger, ratio 14, at the centre of MT's row |
| MR | 10/0.5 um, 2 fingers | MD's density, where VGS tracks rppd over the corners |
| MF | 80/0.5 um, 16 fingers | low VGS, so that MP1, MF and RR fit under 1.08 V at ss_cold |
| MP1-MP3 | 60/0.5 um each, 12 fingers | low VSG for the same stack, and MP2 saturated over X at ss_cold |
| MS | 0.5/10 um | 0.7 uA at tt into X once running, nothing at ss_cold |
| RR | rppd 1 x 38 um, 9.9 kohm | 36 uA from VGS(MR) of 0.35 V at tt |

The reference current was lowered in steps, each a scratch run of the schematic at the three
corners, because the loop ran out of room at ss_cold:

| Attempt | MF, MP1-MP3, RR, MT | Tail tt / ss_cold / ff_hot (uA) | MF and MP2 at ss_cold |
|---|---|---|---|
| 1 | MF 10/1 um, MP 10/1 um, MR and MT at L 1 um | 474 / 359 / 479 | the loop collapsed to 9 uA |
| 2 | MF 40 um, MP 20 um, RR 27.5 um, MT 100 um | 511 / 483 / 515 | MF 76 mV into triode, MP2 at its edge |
| 3 | MF 80 um, MP 60 um, RR 28.5 um, MT 100 um | 503 / 476 / 508 | MF 20 mV, MP2 91 mV above VDS,sat |
| 4 | as 3, RR 38 um (36 uA), MT 140 um at 14:1 | 505 / 481 / 504 | MF 59 mV, MP2 133 mV above VDS,sat |

Attempts 2 and 3 were drawn and signed off on the way; attempt 4 is kept. A wider MR lowers VGS(MR)
and gives room too, but at 40 um the current swung from 414 uA at ss_cold to 317 uA at ff_hot,
since VGS at low density follows temperature more than rppd does.

The layout adds a row for MF, MR and MS (D F F F F R F F F F S D) and two PMOS rows in an NWell with
an ntap ring, single fingers D 3 3 3 2 2 2 1 1 1 1 1 1 2 2 2 3 3 3 D each (MP1 at the centre). The
mirror row is D, seven MT units, MD, seven MT units, D in 2-finger units. RR lies north of the
NWell, its VSS head reached by a Metal4 strap over the rings' west side.

### 7.4 Results

`signoff run signoff/grenlo_mixload.toml` (extracted, capacitance) ends SIGNOFF PASS. The reference
for Cin is the ideal-tail load of section 1 (RA and RB 1 x 76 um, an ideal 0.5 mA source) at VCM
0.9 V, from `signoff sim` of this bench on that netlist with `--schematic` (a scratch configuration
whose deck leaves out the headroom sweep, which finds nothing on an ideal source).

| Corner | Tail (uA) | TAIL (mV) | Margin (mV) | Cin drawn (fF) | Cin ideal tail (fF) | Difference |
|---|---|---|---|---|---|---|
| tt | 504.9 | 310.1 | 163.4 | 19.91 | 19.26 | +3.4 % |
| ss_cold | 481.4 | 229.3 | 108.4 | 20.07 | 19.47 | +3.1 % |
| ff_hot | 504.4 | 396.3 | 228.0 | 19.81 | 19.16 | +3.4 % |

The post found 28 tail fingers at every corner, MT's count in the schematic. IN's DC is 900.0 mV and
the load's supply current 615 / 599 / 605 uA. Before this change the drawn load read 19.42 / 19.87 /
19.25 fF at VCM 0.6 V (`signoff sim signoff/grenlo_mixload.toml mixload_cin --corner
tt,ss_cold,ff_hot`, extracted).

The macro at tt, 27 C, 1.2 V before and after, from `signoff sim signoff/grenlo.toml rf --corner tt`
and `signoff sim signoff/grenlo.toml rf_sweep --corner tt` (peak of |V(mixg) / EMF| over 1.5-3.5 GHz
at 10 MHz steps, refined by a parabola), both on the extracted leaves:

| Figure | Before (VCM 0.6 V) | After (VCM 0.9 V) |
|---|---|---|
| rf gain_db | 17.291 | 17.259 |
| rf s11_db | -25.457 | -25.517 |
| rf nf_db | 2.1501 | 2.1502 |
| rf_sweep gain peak (GHz) | 2.3535 | 2.3528 |
| rf_sweep gain at the peak (dB) | 17.563 | 17.534 |
| rf_sweep -3 dB band (GHz) | 1.98-2.72 | 1.98-2.72 |

The drain tank moves by 0.7 MHz. Its peak sits about 100 MHz below 2.45 GHz with either load, which
is the core's to re-centre.
