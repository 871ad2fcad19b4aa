# grenlo_bias sizing record

The cell is `cells/grenlo_bias.sch` (ports VDD VSS EN VBIAS VCAS VBP), drawn by hand; this file
keeps its sizing arithmetic and runs. Figures of the present cell name the command that made
them (run from the project's root after `make netlists`); figures from scratch decks that are not
kept are marked as sizing estimates. All are schematic simulations with the kit's sg13_lv models
(ngspice 45, PSP 103, one thread).

## Sizes for layout

Changed from the step-1 cell (the layout reads this list):

| Device | Step 1 | Now | Why |
|---|---|---|---|
| NM3 | w=12u l=8u ng=2 | **w=8.58u l=5.5u ng=2** (two fingers of 4.29u x 5.5u) | step 2 of the sizing (section E) |
| MFS (new) | - | **sg13_lv_nmos w=1u l=0.13u ng=1**: drain NF, gate EN, source and body VSS | power-down foot (section D) |
| NMB, MSI, MSI2 | source VSS | **source NF** (body VSS) | on the foot MFS (section D) |
| PMB | w=2u l=4u | **w=3.9u l=4u** | VPC reset (section G) |
| NMB | w=5u l=1u | **w=10u l=2u** | VPC reset (section G) |
| PM3 | 6 unit fingers under PM3C | **w=169.8u l=3u ng=12** (14.15u x 3u fingers), drain VG3; PM3C removed | long PM3 (section G) |
| NM2C | w=40u l=0.5u ng=4 | **w=6u l=0.5u ng=1** | NM2C's headroom (section G) |
| PM6 | 1 unit finger | **6 unit fingers** (w=60u l=1u) | VCAS current (section G) |
| NM6 | w=3u l=1u, diode over NM7 | **w=1u l=0.2u ng=2**, diode, source N6 | wide-swing VCAS (section G) |
| NM7 | w=3u l=1u, diode | **w=4.6u l=0.2u ng=2**, gate VCAS, drain N6 | wide-swing VCAS (section G) |

Unchanged: the NMOS unit finger 10u/1u (NM1 3 fingers, NM2 48, m = 16), the PMOS unit finger
10u/1u (PM1 2, PM2 2, PM5 8) and their 10u/0.5u cascodes (PM1C 2, PM2C 2, PM5C 8), NM4
6.3u/2.8u ng=7, NM5 8.6u/0.6u ng=2 (the LNA's clamp replica MNR stays its twin) and every switch.
Instance names are unchanged.

## A. The present cell

The cascode-bias leg, PM3, NM2C and the VCAS branch of this section were changed in section G.

| Device | W / L / ng | Region, tt 27 C | Why |
|---|---|---|---|
| PM1, PM2 | 20u / 1u / 2 each, separate | IC ~6, 25.8 uA | unit mirror pair, W*L = 20 um2 |
| PM1C, PM2C | 20u / 0.5u / 2 | saturated, gate VPC | every mirror VSD fixed over VDD (F3) |
| NM1 | 30u / 1u / 3 | IC 1.1 (gm/Id 18.9), VGS 0.267 V | weak-moderate (F1), W*L = 30 um2 |
| NM2 | 480u / 1u / 48 (m = 16) | IC 0.07 | m*W; common centroid with NM1 |
| NM2C | 40u / 0.5u / 4, gate VG3 | saturated | VBIAS nearly independent of VDD (F3) |
| NM3 | 8.58u / 5.5u / 2 | triode, VDS 99 mV, VG3 676 mV | the source resistor; L and W from step 2 |
| NM4 | 6.3u / 2.8u / 7 (0.9u fingers) | IC 46, 3 units | strong inversion (F1); narrow fingers raise VT4 |
| PM3, PM3C | 60u / 1u, 60u / 0.5u | 3 units | replica current |
| NM5 | 8.6u / 0.6u / 2 | IC ~9, 4 units | output diode: L sets the slope, W the level |
| PM5, PM5C | 80u / 1u, 80u / 0.5u | 4 units | output current |
| PMB / NMB | 2u/4u / 5u/1u | 3.6 uA | cascode gate VPC = VDD - VSG(PMB) |
| PM6 | 10u / 1u | half a unit, no cascode | VCAS current (section C) |
| NM6, NM7 | 3u / 1u each, stacked diodes | 13 uA | VCAS ~0.85 V at tt |
| MSP | 0.3u / 30u, gate ENB | 0.36 uA | start-up pull-up, off when EN low |
| MSN | 2u / 1u, gate VGN | NM1 mirror, 1/15 | X low above ~30-50 % of nominal |
| MSI, MSI2 | 0.5u / 1u, gate X, source NF | off when running | pull VBP and VPC down while X high |
| MFS | 1u / 0.13u, gate EN | on when running | foot of NMB, MSI, MSI2 (section D) |
| MSX, MND1-4, MPD1-2, MEP/MEN | minimum | switches | EN low: PMOS gates to VDD, NMOS gates, VBIAS, VCAS to VSS |

Device W*L: NM1 30, NM2 480, NM3 47, NM4 17.6, PMOS pairs 20 um2.

Operating point, `signoff sim signoff/grenlo.toml bias_op --corner tt,ss_cold,ff_hot,sf,fs --at
temp=-40,27,85 --at vdd=1.08,1.2,1.32` (bench bias_op, deck benches/bias_op.sp): at tt, 27 C,
1.2 V VBIAS 469.2 mV, VCAS 850 mV, VBP 674 mV, generator 248.6 uA (at most 267.9 uA over the 45
points, limit 400), start-up node X 22 mV; NM3's VDS at most 121 mV, VG3 at least 594 mV (a long
sg13_lv NMOS has VT ~0.2 V: VDS below a third of the overdrive, sizing estimate).

VBIAS(1.32 V) - VBIAS(1.08 V) in mV, same command (budget 2 mV; step 1 in brackets):

| | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt | 1.73 (1.6) | 1.88 (1.7) | 2.49 (2.2) |
| ss_cold | 2.29 (2.2) | 2.43 (2.3) | 3.69 (3.3) |
| ff_hot | 1.35 (1.3) | 1.53 (1.4) | 1.97 (1.8) |
| sf | 1.81 (1.7) | 1.98 (1.9) | 2.80 (2.5) |
| fs | 1.65 (1.5) | 1.80 (1.6) | 2.29 (2.0) |

Not met at 85 C and at ss (as in step 1): most of it is at 1.08 V, where PM3's cascode runs out
of room under VG3. The shorter NM3 adds 0.1-0.4 mV.

Loop, `signoff sim signoff/grenlo.toml bias_loop --corner ss_cold` and `--corner ff_hot`: one
crossing at every point; op agreement <= 6.5e-7 mV; loop gain 0.745-0.790 (ss_cold) and
0.773-0.796 (ff_hot), step 1 0.729-0.771 and 0.762-0.781: the shorter NM3 adds ~0.015 against
F1's 0.6 (still pending; section S7).

Start-up and wake, `signoff sim signoff/grenlo.toml bias_loop wake ramp --corner ss_cold` and
`--corner ff_hot`: wake 0.377 / 0.324 us, ramp start-up 9.68 / 8.67 us from the ramp's start
(the ramp is 10 us), overshoot 1.9 / 0.14 %.

## B. The redraw (design review R8)

The schematic was written by a script from a Python device list (a grid of devices with a net
label on every pin). It is now the source, drawn by function: the cascode-gate bias PMB/NMB at the
left; the PMOS mirror row (PM1, PM2, PM3, PM5, PM6) on the VDD rail with its gate bus VBP above it
and the cascode row with its gate bus VPC below it; NM1 (drawn mirrored, facing NM2) and the
NM2C/NM2/NM3 stack under PM1 and PM2, with the replica NM4 beside NM3 and VG3 wired to NM3's and
NM2C's gates; NM5 and the VCAS stack to the right; the enable inverter, the power-down switches and
the start-up circuit apart, below, joined by labels. Wires carry the loop path (VBP bus - PM1/PM2 -
NM1/NM2 - NM3 - NM2C - VBP) and the replica path (VBP - PM3 - NM4 - VG3 - NM3); bodies tied to
their source are drawn so, the others labelled VDD or VSS. Each device has its reason beside it.

Check before any change: the old file (`git show 21a5ca4:cells/grenlo_bias.sch`) and the redrawn
one were netlisted with the Makefile's xschem command (`make netlists`, and the same command on the
old file in a scratch folder); their device lines, sorted, were identical (32 devices, `diff`
empty). The writer and its device list were then deleted; their sizes are in section A.

## C. The VCAS source (design review R3): not fixed

PM6 (half a unit, gate VBP) feeds the VCAS stack NM6/NM7 without a cascode. At ss_cold, 1.08 V,
VDD - VCAS is 112 mV (`signoff sim signoff/grenlo.toml bias_op --corner ss_cold`, vsd6_mv),
against a VDSAT of ~166 mV: PM6 is in triode and VCAS moves 25 mV over supply there (tt 8-9 mV,
ff_hot 6 mV; same bias_op run). A cascode needs two VDSAT (~0.27 V) above VCAS and so can only
work with VCAS ~0.16 V lower at ss_cold. Runs (sizing estimates, scratch variants of the netlist,
with the LNA before the route loads and the clamp repair; gain from the rf bench at its 9 points):

| Variant | VCAS over supply, ss_cold -40 C | Gain spread over supply, ss_cold | Other corners |
|---|---|---|---|
| step 1 (PM6 plain) | 29 mV | 0.43 / 0.44 / 0.48 dB at -40/27/85 C | tt 0.33-0.39 dB |
| PM6 cascoded (PM6C 10u/0.5u, gate VPC) | 35 mV: both in triode | - | tt 7 mV instead of 8 |
| stack lowered 86 mV (NM6, NM7 10u/1u) | PM6 saturated | 0.41-0.68 dB | gain -0.4 dB at ss -40 C, -4.3 dB at ff 85 C: M1 leaves saturation |
| narrow NM7 (higher density, smaller TC) | worse at ss (VCAS higher) | - | process spread larger |
| PM6 from its own weak-inversion diode (PMW 40u/1u, NMW 10u/1u with a cascode) | 17 mV | - | tt 11 mV (PM6 uncascoded) |
| ideal 13 uA source in place of PM6 (bound) | 0 | 0.40 / 0.42 / 0.47 dB | tt 0.31-0.37 dB |

With an ideal source the spread falls by 0.02-0.03 dB only: the VCAS share of the supply line is
small, and the rest (0.31-0.47 dB) is the LNA's own (M2's drain at VDD and the mixer load). The
generator's VBIAS adds ~0.05 dB at tt (rf against rf_fixed, `signoff sim signoff/grenlo.toml rf
rf_fixed --corner tt`: 0.33 against 0.28 dB at 27 C). No variant was kept; the present cell gives
`signoff sim signoff/grenlo.toml rf --corner ss_cold`: 0.425 / 0.431 / 0.472 dB at -40/27/85 C
(step 1: 0.410 / 0.422 / 0.466 dB, same LNA).

## D. Power-down legs (design review R4)

In power-down MPD1 and MPD2 hold VBP and VPC at VDD; the NMOS legs under them leak. Long sg13_lv
NMOS have a low VT (~0.2 V at L >= 1 um), so at ff, 85 C a 5u/1u device with VGS = 0 leaks tens
of nA. Currents of the generator alone with EN low (sizing estimate, scratch deck, .op, ff 85 C
1.32 V): 148 nA in all, 89 nA through MPD2 (NMB and MSI2 under VPC), 41 nA through MPD1
(NM2C/NM2/NM3 and MSI under VBP).

| Variant | Generator, EN low | Effect when running |
|---|---|---|
| step 1 | 148 nA | - |
| foot MFS (1u/0.13u, gate EN) under NMB, MSI, MSI2 | 54 nA (VPC leg 1.5 nA) | VBIAS within 0.1 mV at 27 points |
| + foot under NM3 (20u/0.13u; 10u/0.13u) | 32 nA (20u) | VBIAS -6 to -9 mV (10u): the foot adds to NM3's resistance and lowers its VGS; not kept |
| + NM2C at L 0.13 | 49 nA | VBIAS -9 to -13 mV; not kept |

Kept: MFS. The short, high-VT foot cuts the VPC leg; the VBP leg (NM2C/NM2/NM3 stack) stays, since a
switch in the loop moves VBIAS. `signoff sim signoff/grenlo.toml pd --corner ff_hot`: 0.455 uA for
the macro (step-1 generator with the same LNA: 0.556 uA); the rest is the LNA's M1/M2 stack.
The generator alone with EN low: 47 nA (sizing estimate, the same scratch deck).

## E. Step 2: the restoring voltage and the resize (P1, F8)

`make sweep` (`python3 design/sweep_vrestore.py`) bisects, at each MOS corner x -40/27/85 C x
1.08/1.2/1.32 V with typical passives, the forced gate voltage that restores the gain at tt, 27 C,
1.2 V (with the generator's own VBIAS there), and reads the generator's VBIAS at the same point;
it writes design/vrestore.csv. The `track` command bench (`python3 -m grenlo.track`) redoes it at
its corner; both use grenlo/vrestore.py (one ngspice session per set of model sections, the gain
from grenlo.rf, a bracket of VBIAS +/- 50 mV, 11 halvings: 0.05 mV).

**The supply sets a floor.** The restoring voltage falls with VDD, because the LNA's gain rises
with it (the 0.3-0.47 dB supply line of section C): from 1.08 to 1.32 V it moves 9-11 mV at 27 C
and 13-19 mV at 85 C (design/vrestore.csv). VBIAS is held within ~2 mV over supply (F3), so
|VBIAS - Vrestore| at one corner and temperature is at least half that range: 10.6 mV at ff,
85 C, 9.9 (fs 85 C), 9.5 (tt 85 C), 8.7 (sf 85 C), 8.6 (ss 85 C), 5.8-6.3 at 27 C. **The 8 mV
budget cannot be met at 85 C with a supply-independent VBIAS**, whatever the sizes; a VBIAS that
falls by ~45 (27 C) to ~85 mV/V (85 C) with VDD would meet it, against F3's 2 mV.

Attempts (VBIAS from the bias_op deck on scratch netlists against the restoring voltages of
design/vrestore.csv, with VBIAS at tt, 27 C, 1.2 V held at its restoring voltage, since the target
gain is taken there: sizing estimates; the kept cell from `make sweep` and `track`):

| # | Sizes changed | max \|VBIAS - Vrestore\| | where |
|---|---|---|---|
| 0 | step 1 (NM3 12u/8u, m = 16) | 14.8 mV | ff 85 C 1.08 V (-) |
| 1 | m = 14 / 18 (NM2 42 / 54 fingers), NM3 as step 1 | level -12 / +11 mV at tt 27 C; at the same level, m = 18 lifts 85 C by 1 mV | - |
| 1b | NM5 L 0.65 / 0.7 um (W scaled) | slope change < 0.5 mV at 85 C; NM5 is MNR's twin | - |
| 2 | NM3 L 6u / 12u at W/L 1.5 | L shorter raises 85 C and lowers ss against tt (the directions needed); level -12 / +16 mV | - |
| 3 | NM3 9.27u/6u | 11.2 mV | ff 85 C 1.08 V (-) |
| 4 | NM3 10.65u/7u | 13.2 mV | ff 85 C 1.08 V (-) |
| 5 | NM3 7.88u/5u | 12.5 mV | ff 85 C 1.32 V (+) |
| 6 | **NM3 8.58u/5.5u (kept)** | **11.0 mV** | tt -40 C 1.08 V (-) |

A linear fit over these variants (scratch) puts the floor of this topology, with NM3's L, m and
NM5's L as knobs and the tt point held, at 10.7 mV, set by the supply ranges above. The level is
steep: 1 % of NM3's W/L moves VBIAS by ~4 mV (the loop gain ~0.78 multiplies the resistor's
share by 1/(1 - G) ~ 4.5).

Kept cell, `make sweep` (design/vrestore.csv, with the LNA as netlisted then): max |VBIAS -
Vrestore| 10.96 mV at ff 85 C 1.08 V; at 1.2 V every point within -6.2 / +2.6 mV.
`signoff sim <configuration with the track bench> track --corner tt,ss_cold,ff_hot,sf,fs`
(track_mv, track_offset_mv, passive_gain_db): tt 10.91 / -10.91 / 0; ss_cold 9.01 / -9.01 /
+0.145 dB; ff_hot 10.96 / -10.96 / -0.525 dB; sf 9.01 / +9.01 / 0; fs 10.67 / -10.67 / 0 (equal to
the sweep within 0.01 mV). The passives' own spread (wcs +0.15 dB, bcs -0.52 dB at the restoring
voltage) is not the generator's to follow (P1).

After the core was drawn and retuned (CT 12 um, Lg 4.0 nH, `design/lna_notes.md` section 15), on
the same generator: `make sweep` (schematic core, typical passives) gives at most 8.91 mV (tt,
-40 C, 1.08 V) and 1.4 mV across the five processes at 27 C, 1.2 V; the `track` bench of the
sign-off run (`signoff run signoff/grenlo.toml`, both leaves extracted) gives 13.84 / 13.60 /
12.72 / 12.48 / 12.38 mV at tt / ss_cold / ff_hot / sf / fs, worst at 85 C, 1.08 V: the extracted
core's restoring voltage falls 12 mV (27 C) to 19 mV (85 C) over the supply, more than the
schematic's.

## F. Step 1 record (sizing estimates)

Step 1's runs (sections S1-S7) were made with scratch decks that are not kept; their figures are
sizing estimates. They set every size but NM3's; targets there are the LNA's restoring voltages of
the time (M1 `sg13_lv_nmos w=300u l=0.2u ng=60`, VDS 0.4 V, gm = 38 mS), before the wire loads and
the clamp repair.

### S1. What the kit allowed, and the topology it led to

| Check (tt, 27 C unless named) | Result | Consequence |
|---|---|---|
| Current density of a diode at VGS = 0.469 V, by L | 4.5 (L 0.13), 10.6 (0.2), 13.9 (0.3), 13.2 (0.5), 10.4 (1), 6.2 (2) uA/um | Long devices have a low VT (0.22-0.26 V at IC = 1 for L >= 1 um, 0.39 V at L = 0.2 um: halo) |
| IC of a long NMOS at VGS = 0.469 V | 13 (L 1 um), 15 (2 um), 17 (4 um) | **VBIAS = NM1's gate conflicts with NM1 at IC 1-3** |
| NM1 at IC 1-3 and VGS = 0.469 V | needs L <= 0.2 um; with W*L >= 10 um2, W >= 50 um and I(NM1) = 530 uA | conflicts with the 0.4 mA budget (NM2 doubles it) |
| Diode at M1's L and finger width (NM5 option): current that puts its VGS on the table | 136.8 / 159.5 / 186.9 uA at -40/27/85 C (15 um, 3 fingers); 164 (ss), 151 (ff), 162 (sf), 155 (fs) at 27 C | the output current must rise as T^0.73 and barely depend on corner |

So VBIAS is taken from an added output diode NM5 fed by k5 = 4 unit currents, and
NM1 is free to sit at IC ~1 with a long L. This is the architecture's NM5 option,
with one change argued in S3: NM5's L is 0.6 um, not M1's 0.2 um.


### S2. The loop, and why its gain stays near 0.76

With NM1/NM2 in weak inversion and NM4 in strong inversion, the loop gain at the
crossing is approximately

    G = (1/g1' + beta*V_R) / (1/g2' + (1 + eps)*V_R),  beta = (dVGS4/dlnI4) / Vov3

(source-referred 1/g of NM1 and NM2, V_R = NM3's VDS, eps from NM3's VDS term).
An ideal resistor in place of NM3 gave G = 0.26 (beta = 0): the triode device's
gate, moving with the replica current, is what raises G. Measured beta was ~0.6.
Search over the sizes (1000 random points and two local searches, loop broken at
VBP, tt 27 C): with NM1 IC >= 1, NM4 IC >= 30, L3, L4 >= 1 um,
VDS3 < Vov3/3, W*L >= 10 um2 and NM4's gate below 0.72 V (room for its PMOS at
1.08 V, ss, -40 C), the lowest loop gain found was **0.64**; G <= 0.6 appeared only
with VG3 >= 0.8 V at tt (>= 0.9 V at ss cold: no headroom at 1.08 V) or NM1 at IC
0.3. Lowering beta needs VT(NM4) - VT(NM3) ~ 0.1 V; the kit gives 30-45 mV by
length (NM3 L = 8 um, NM4 L = 2.8 um) plus ~20 mV by narrow fingers (NM4 0.9 um
fingers), which is used. The NMOS cascode on NM2 (needed for supply, section A)
adds ~0.06 (it removes NM2's channel-length modulation from the loop). **Result:
G = 0.727-0.781 over 5 corners x 3 T x 3 V, against the 0.6 of F1: not met.**
One crossing and one operating point hold everywhere.

The core's current is then nearly flat in temperature (I(NM1) 28.6 / 25.8 / 24.5 uA
at -40/27/85 C, about T^-0.35), not the T^0.73 that M1 needs: the triode resistor's
R ~ 1/(mu*Vov3) rises with T, and the TC knob that would fix it (VT(NM3) above
VT(NM4)) raises the loop gain. Temperature compensation and F1 pull in opposite
directions in this cell.


### S3. NM5 length: the temperature slope outside the loop

VBIAS = VGS(NM5) at the cell's current. The slope of VGS at a fixed current
depends strongly on L in this kit (-0.52 mV/K at L = 0.2 um, -0.15 mV/K at 0.5 um,
0 at 1 um, at the density that gives 0.469 V). With the loop current falling as
T^-0.35, a 0.6 um diode gives the table's -0.30 mV/K. Same core, both options (1.2 V):

| VBIAS - target (mV) | NM5 w=9.7u l=0.2u ng=2 (M1's L) | NM5 w=8.6u l=0.6u ng=2 (chosen) |
|---|---|---|
| tt -40 / 27 / 85 C | +18.1 / +0.6 / -17.7 | -1.8 / +0.5 / +0.7 |
| ss -40 / 27 / 85 C | +18.0 / -0.8 / -20.4 | -3.6 / -4.1 / -5.7 |
| ff -40 / 27 / 85 C | +18.4 / +2.6 / -14.2 | +2.2 / +6.1 / +7.9 |
| sf -40 / 27 / 85 C | +18.4 / +0.2 / -18.8 | -2.3 / -1.4 / -2.1 |
| fs -40 / 27 / 85 C | +18.2 / +1.4 / -16.2 | +0.0 / +3.0 / +3.9 |
| max over the table | 20.4 | 7.9 |

M1's L tracks process best at 27 C (within 2.6 mV) but misses temperature by
+/-18 mV (about 1.5 dB of gain each way); L = 0.6 um holds tt within 1.8 mV over
temperature and leaves ss -6 / ff +8 mV for step 2 (resizing the NMOS pair and
NM3). The 0.2 um variant also falls short of W*L >= 2.5 um2 at this current
(2 fingers of 5 um = 2 um2). A loop that itself produced T^0.73 (G ~ 0.85-0.9
region) would allow M1's L again; it fails F1 further.


### S4. For the LNA and the mixer

- VBP: unit PMOS 20u/1u (ng=2), 25.8 uA at tt 27 C 1.2 V; inside the cell its VSD
  is 0.24 V (cascoded). An uncascoded copy at another VSD carries a few % more or
  less (channel-length modulation at L = 1 um).
- The pre-charge clamp must replicate the device whose VGS is VBIAS: that is NM5
  (w=8.6u l=0.6u ng=2 at 4 units = 103 uA, 12.0 uA/um), not NM1 (w=30u l=1u ng=3 at
  25.8 uA, VGS 0.267 V). An N x NM5 replica fed by 4N unit PMOS clamps at VBIAS.
- VCAS is not decoupled inside the cell; the LNA's cmim does it.


### S5. F1, attempt 2: a replica current that grows less than the loop current (PM3 degenerated)

Scratch decks, not kept (many variants in one ngspice run, loop broken at VBP as in
`benches/bias_loop.sp`, but I_f read by a 0 V meter in NM1's drain). Loop gain of the present cell there: 0.7655 at tt 27 C 1.2 V (bench
0.764), 0.736-0.781 over the 45 points (worst ff -40 C 1.32 V), as in section A.

**Where the 0.76 comes from (tt 27 C, 1.2 V).** NM3 replaced by an ideal resistor of the same
VR/I: G = 0.384 (the 1/g1' term, NM1 at IC 1.1); NM2C's gate at a fixed voltage instead of VG3:
G = 0.721 (VG3 on the cascode gate adds +0.045: NM2's VDS grows with the current). The rest,
~0.34, is the beta term: PSP gives VT(NM3) = 0.181 V, VT(NM4) = 0.223 V, VG3 = 0.676 V, so
dVGS4/dlnI4 / (Vov3 - VR) = 0.24 / 0.40 = 0.6 with a weight VR/(1/g2' + (1+eps)VR) ~ 0.75.
At IC4 >= 30, dVGS4/dlnI4 >= ~0.2 V, and VG3 is at its limit (PM3C's VSD 0.106 V at ss 85 C
1.08 V), so the beta term cannot fall below ~0.3 with NM4 as a plain diode: G >= ~0.7.

**Idea.** Make I4 a sublinear function of the loop current, I4 ~ I^p: the beta term scales with p.
PM3 (gate VBP) gets a source resistor R to VDD: p = v2 / (v3 + I4 R), v = I/gm of the unit PMOS
(0.10 V) and of PM3 (0.04-0.05 V when PM3 is wide). With R in PM3's source, PM3's own cascode
can go: the degeneration gives PM3 its output resistance (x (1 + gm R)), and VG3 gets PM3C's
headroom. NM1/NM2 (IC 1.1), NM3 (triode), NM4 (IC >= 30, L >= 1 um), the unit PMOS, VBP, PM5,
NM5 and every start-up and power-down device stay.

Runs (tt 27 C 1.2 V unless named; searches with fixed seeds, w3 interpolated to 25.8 uA):

| Run | What | Result |
|---|---|---|
| t3, t4 | ideal R 0.5-3 kohm, PM3 x1-x4, cascode kept | G 0.59-0.64 at 12-23 uA: the lever works |
| rs3 (480 points, seeds 21, 22) | rppd R 0.8-6 kohm, PM3 2-8 x k4 units, PM3C kept or removed, NM4 L 1.5-4 um, fingers 0.5-2 um, NM3 L 4-16 um | with IC4 >= 30 and VR < Vov3/3: G 0.51-0.55 without PM3C, 0.54-0.57 with it (PM3C then leaves PM3 below VDsat) |
| cand.py c1 | four rs3 points, 5 corners x 3 T x 3 V | one crossing everywhere; **G 0.502-0.535** (R 3.8 k, PM3 480u/1u, NM4 3.57u/2.8u ng 7, NM3 12.7u/8u), 0.534-0.563 (R 1.41 k, PM3 360u/1u, NM4 9.27u/4u, NM3 24u/16u), 0.540-0.570 (R 2.53 k, PM3 160u/1u), 0.542-0.575 (R 1.32 k, PM3 320u/1u); VBIAS(1.32 V) - VBIAS(1.08 V) 0.3-1.7 mV at every corner and T (now 1.3-3.4) |
| same | VBIAS - target, tt -40/27/85 C, R 3.8 k | -20.9 / -4.7 / +7.7 mV (now -1.8 / +0.5 / +0.7): the loop current now rises with T (23.2 / 24.6 / 25.8 uA) instead of falling (28.5 / 25.8 / 24.5) |
| t8 | same two points, ideal R with tc1 0-6e-3 /K | tc1 ~2.5e-3 (R 1.41 k) or ~3e-3 (R 3.8 k) restores the tt slope (e.g. -5.0 / +0.7 / +2.8 mV at 2e-3), G unchanged within 0.02: an rsil + rppd series pair (3100 and 170 ppm/K) would give it |
| t9 | ss and ff at 27 C with res typ / wcs / bcs | **rppd -/+10 % moves VBIAS by -8.0 / +9.1 mV** (R 3.8 k) and -7.0 / +8.0 mV (R 2.53 k); wcs goes with ss_cold and bcs with ff_hot, the directions in which the cell already falls short (ss -4.1, ff +6.1 mV at 27 C) |
| rs4 (180 points, seeds 31, 32) | rsil + rppd mix, PM3 uncascoded, tracked to 469.4 mV at tt 27 C | best: G <= 0.55 (tt, ss 27 C, ff -40/27 C), tt -6.8 / +0.5 / +3.1 mV, **ss 27 C -15.4 mV, ff -40/27 C +10.3 / +19.8 mV** (rsil is +/-14 %) |

**What it gave.** F1 is met with margin (0.50-0.575 at all 45 points, one crossing, one operating
point) and the supply row improves, at no headroom cost (PM3's VSD 0.3-0.5 V without its
cascode). It costs the tracking of VBIAS: the degenerated replica current follows R, and
d ln I / d ln R ~ -0.6 through the loop, so the resistor corners that go with ss_cold and
ff_hot move VBIAS by 8-9 mV (rppd) to 12-14 mV (rsil) in the wrong direction, and the
temperature slope needs a resistor TC of ~2.5-3e-3 /K. The sensitivity is tied to the lever:
the part of PM3's VSG taken by I4 R, I4 R / (v3 + I4 R) ~ 0.6-0.8, is what lowers p. Not kept.
PM3 of 160-480 um is also 8-24 unit widths.


### S6. F1, attempt 3: headroom for a higher VG3, without a resistor

**Idea.** Keep the replica a plain mirror, but use PM3C's headroom (PM3 uncascoded) for a higher
VG3 with NM4's VT raised (L 1-2.8 um, 0.3-0.9 um fingers) at IC4 >= 30, so that Vov3 - VR grows
faster than dVGS4/dlnI4; move NM2C's gate to VCAS (NM2C 4u/1u: NM2's VDS then stays flat with the
current, t6: -0.02); raise m to 24-32 (larger VR share, VR < Vov3/3 kept).

| Run | What | Result |
|---|---|---|
| t6 | NM2C gate at VCAS, 40u/0.5u to 1u/2u | G 0.745 (4u/1u, NM2 still saturated); smaller devices push NM2 into triode |
| t11 | PM3 at L 0.3-4 um (a VT step between PM2 and PM3 as the sublinear ratio) | G 0.747-0.787 at comparable current: the PMOS VT moves too little with L |
| rs5 (336 points, seeds 41, 42) | m 16/24/32, PM3 cascoded or not, k4 2-4, NM4 L 1-2.8 um, fingers 0.3-0.9 um, NM3 L 8/16 um, NM2C gate VCAS or VG3 | best with IC4 >= 30, VR < Vov3/3: G 0.626 at tt 27 C (VG3 0.72-0.75 V) |
| t12 | the two best, 5 corners x 3 T x 3 V | **G 0.643-0.728** and 0.671-0.740; VBIAS supply 2.7-8.1 mV (uncascoded PM3); VG3 0.78-0.81 V at ss 1.08 V |

**What it gave.** 0.64-0.74: a raised NM4 VT buys less than its slope costs (dVGS4/dlnI4 grows
with NM4's overdrive), and without the cascode the replica current follows VDD. Not kept.


### S7. State after attempts 2 and 3

The cell is unchanged (section A): loop gain 0.727-0.781 against 0.6. Within the architecture,
the loop gain falls below 0.6 only when the replica current is made sublinear (attempt 2), and the
only sublinear element found that is supply-independent is a resistor, whose corner spread then
moves VBIAS at ss_cold/ff_hot by 8-14 mV. Ways left: accept attempt 2 and move the
process tracking to step 2 (it would have to absorb -15 / +20 mV at ss_cold/ff_hot instead of
-6 / +9), compensate the resistor in the output path (a resistor of the same kind under NM5,
which changes the LNA's clamp replica too; not simulated), or judge F1's 0.6 out of reach for this
topology.

## G. Cascode headroom and the wide-swing VCAS (design review C1, C2)

The two-diode VCAS stack rose as VT rose: 968 mV at ss, -40 C, 1.08 V, which put PM6 51 mV into
triode, and 716 mV at ff, 85 C, 1.08 V. The PMOS mirror sat within 4 mV of its VDSAT at ss_cold,
PM3C went 4 mV into triode at ff, 85 C, 1.08 V, and NM2C went 37 mV into triode at ss, 85 C,
1.08 V. Four changes were made, each device's margin taken as PSP's vds - vdss.

**VCAS.** PM6 (three units, 78 uA at tt) feeds the diode NM6 (1u/0.2u, two fingers) whose source
sits on NM7 (4.6u/0.2u, two fingers, gate VCAS). NM7 is M1's replica at M1's current density
(about 8 uA/um at tt) and runs in triode under the diode, standing for M1's VDS. NM6's W/L is a
little under a quarter of NM7's, so the pair behaves as one diode of a fifth of NM7's W/L: VCAS
tracks VGS(M2) + VDSAT(M1) plus a margin. The current also charges CDEC on wake, which is why
it is three units rather than one.

**VPC.** PMB 3.9u/4u over NMB 10u/2u. The longer NMB holds PMB's current, and with it every
mirror VSD, over the supply. The width of PMB only trades PM2's margin against its cascode
PM2C's, because the diode side must hold VSG(PM2) >= VDSAT(PM2) + VDSAT(PM2C) + 100 mV for
50 mV each, and at ff, 85 C VSG(PM2) is 449 mV against VDSATs of 205 and 179 mV. That leaves
65 mV for both, so the 60 mV target on PM1-PM5 cannot be met with this mirror.

**PM3.** PM3C is gone. PM3 is 169.8u/3u (12 fingers), its drain on VG3, its width chosen for
VBIAS = 469.4 mV at tt, 27 C, 1.2 V.

**NM2C.** 6u/0.5u in place of 40u/0.5u, so its higher VGS puts N2 low enough for its own VDS at
ss, 85 C, 1.08 V.

Attempts (scratch decks on copies of the netlist, sizing estimates):

| Change | Result |
|---|---|
| NM7's gate at VBIAS, NM6 at L 0.13 or 0.2 um | M1's margin at ff, 85 C, 1.08 V plus PM6's at ss, -40 C, 1.08 V at most 97 mV, 100 needed; not kept |
| NM7's gate at VCAS | that sum 110-190 mV; kept |
| PMB at L 0.5, 1, 2, 8 um; PM1C/PM2C at 80u; NMB 5u/1u to 40u/8u | PM2 and PM2C at most about 25 mV each, as the headroom above allows |
| PMB 3.4u, 3.8u, 4.2u (NMB 10u/2u) | smallest margin 3 (PM2C), 22 (PM2C), 9 mV (PM2); 3.9u kept |
| PM3 240u/4u | 960 um2 of gate on VBP: at ff_hot the wake is 0.70 us with and without PCHG (ratio 1.00, limit 0.7) |
| PM3 120u/2u, 150u/3u | VBIAS over supply up to 2.8 and 2.2 mV; 3 um kept |
| PM3 kept cascoded, NM2C 40u (a check) | VBIAS at -40/27/85 C as before within 0.1 mV: the steeper slope below comes from these two |

The smallest margins over the five corners x -40/27/85 C x 1.08/1.2/1.32 V (`signoff sim
signoff/grenlo.toml bias_op --corner tt,ss_cold,ff_hot,sf,fs --at temp=-40,27,85 --at
vdd=1.08,1.2,1.32 --schematic`), each device's worst point:

| Device | Margin (mV) | Device | Margin (mV) |
|---|---|---|---|
| PM2 | 20.5 (ff_hot, 85 C, 1.08 V) | PM6 | 52.8 |
| PM5 | 22.4 | M1 | 67.0 |
| PM1 | 24.4 | NM2 | 71.0 |
| PM2C | 26.7 (ff_hot, 85 C, 1.32 V) | PM3 | 123.8 |
| NM2C | 43.4 | NMB, PM5C, PM1C, M2 | 157 and more |

The same run against the old deck at 9ad77ff (`signoff sim signoff/grenlo.toml bias_op` with the
same corners and points, in a copy of that commit) gives VBIAS at 1.2 V (mV, old / new):

| | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt | 485.4 / 490.6 | 469.2 / 469.4 | 457.4 / 453.1 |
| ss_cold | 533.5 / 536.4 | 517.2 / 515.3 | 505.2 / 498.8 |
| ff_hot | 436.6 / 444.2 | 421.3 / 423.6 | 410.4 / 407.8 |
| sf | 509.9 / 514.3 | 493.7 / 493.1 | 481.9 / 476.6 |
| fs | 460.7 / 466.7 | 444.9 / 445.9 | 433.4 / 429.8 |

The level at tt, 27 C holds and the process spread at 27 C is unchanged within 2.3 mV, but the
temperature slope is steeper by 3-8 mV at each end. VCAS at 1.08 V falls from 968 to 864 mV at
ss_cold, -40 C, and from 716 to 702 mV at ff_hot, 85 C. The generator draws 323 uA at tt, 27 C,
1.2 V and at most 370 uA over the 45 points (budget 400 uA).

VBIAS's span over a supply sweep of 1.08-1.32 V (mV, old 1.32 V less 1.08 V / new span):

| | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt | 1.73 / 1.61 | 1.88 / 1.93 | 2.49 / 2.37 |
| ss_cold | 2.29 / 1.97 | 2.43 / 2.33 | 3.69 / 2.87 |
| ff_hot | 1.35 / 1.31 | 1.53 / 1.60 | 1.97 / 2.02 |
| sf | 1.81 / 1.81 | 1.98 / 2.15 | 2.80 / 2.61 |
| fs | 1.65 / 1.41 | 1.80 / 1.72 | 2.29 / 2.14 |

The rows sat_margin (at least 50 mV) and vbias_supply (at most 2 mV) are therefore not met: the
first by the PMOS mirror's headroom above, the second at 27 C and 85 C, where PM3 without its
cascode and the mirror's VSD still move with VDD.

**Wake with CDEC at 15 pF.** The core's CDEC was set to 16 x 25 um in a local copy of its
schematic, not kept. `signoff sim signoff/grenlo.toml wake wake_nopchg wake_glitch ramp --corner
tt,ss_cold,ff_hot,sf,fs --schematic --samples 0` gives wake 0.288-0.397 us, wake_nopchg ratio
0.447-0.606 (worst ff_hot), release error at most 1.24 mV, overshoot at most 0.91 %, EN glitch
wake 0.308-0.402 us, start-up 8.67-9.36 us. The generator's branch is strong enough, so VCAS
needs no pre-charge in the core. `signoff run signoff/grenlo_bias.toml` gives bias_settle 0.253 /
0.456 us at tt / ss_cold with the VCAS load of benches/bias_wake.sp raised to 15.2 pF.

**Other benches** (extracted leaves, core with its drawn CDEC): `signoff sim signoff/grenlo.toml
bias_loop pd rf ramp --corner tt,ss_cold,ff_hot --samples 0` gives one crossing and op agreement
within 4.3e-6 mV at every point, loop gain 0.798-0.820 (was 0.745-0.796), power-down 0.464 uA at
ff_hot, start-up 8.56-9.31 us, gain 16.68-17.41 dB over the 27 points (17.19 dB at tt, 27 C,
1.2 V), NF at most 2.66 dB. `make crossings` gives gain 16.41-17.76 dB (spread 1.348 dB over the
crossings), wake at most 0.702 us (ff_hot_low), power-down at most 0.464 uA, smallest saturation
margin 20.5 mV (ff_hot_low, 85 C, 1.08 V) and VBIAS's supply span at most 2.87 mV (ss_bcs, 85 C).
`signoff sim signoff/grenlo.toml bias_mc --corner tt --samples 30` gives sigma(VBIAS) 3.65 mV
(3.48 mV before). The co-simulated wake (`signoff sim signoff/grenlo.toml wake_seq --corner
tt,ss_cold,ff_hot,sf,fs --schematic`, CDEC at 15 pF as above) meets every wake_seq row: wake
0.297-0.413 us, release error at most 1.14 mV, overshoot at most 0.69 %, RDY 1.586 us or more
after the wake, 0 sequence errors.

**Tracking and the model.** `signoff sim signoff/grenlo.toml track --corner tt,ss_cold` gives
track_mv 19.46 / 22.68 mV (14.23 / 14.43 mV before), worst at 85 C, 1.08 V, where VBIAS lies
19.5 / 22.7 mV below the restoring voltage. Part of it is the steeper temperature slope above
(4.4 / 6.4 mV at 85 C, 1.2 V); the rest is the restoring voltage's rise at 85 C and 1.08 V with M1's
lower VDS. `signoff sim signoff/grenlo.toml model --corner tt,ss_cold` gives temp_span_db 0.137 /
0.248 dB (limit 0.4 dB). Regaining the slope needs PM3's cascode or a wide NM2C back, which the
headroom rows above forbid, or a retune of NM3's length (step 2, section E); it is left open.

**Planted slips**, each on a copy of the committed tree with the patch applied: no_startup fails
wake (7.50 us) and startup (no value, I(LNA) still drifting) at tt; pd_pullup_stuck_off fails
pd_current at every corner (1150 uA at ff_hot); triode_length_slip gives no model_temp_span at
ss_cold, where the model bench finds I(LNA) at 0.99 mA at -40 C, 1.08 V and stops on its own check
(at tt and ff_hot the span reads 0.246 and 0.213 dB, under the limit). `signoff run
signoff/grenlo.toml` counts a run with no figure as an error, not as a catch, so that fault is not
caught (pending `grenlo:faults:triode_length_slip`, `doc/failures.md` B25); bias_layout_slip fails
LVS in `signoff run signoff/grenlo_bias.toml`.

### G2. Open targets after the cascode-bias change

The targets below were worked on the committed cell. Each attempt is a scratch edit of the
generator's schematic netlist (build/netlists/grenlo_bias.spice, not kept) judged with `signoff sim
signoff/grenlo.toml bias_op --corner tt,ss_cold,ff_hot --at temp=-40,27,85 --at vdd=1.08,1.2
--schematic --samples 0`, with sf, fs and 1.32 V added for the VCAS and mirror attempts, so its
figures are sizing estimates. bias_op now also prints I(LNA) (ilna_ma). On the committed cell the
run at five corners x -40/27/85 C x 1.08/1.2/1.32 V gives I(LNA) 2.438 mA at tt, 27 C, 1.2 V
(1.804-3.154 mA over the 45 points) and the margins, VBIAS and supply spans of section G unchanged.

**VBIAS's temperature slope (missed).** The target is VBIAS within about 1 mV of the 9ad77ff
values at tt, ss_cold and ff_hot, -40/27/85 C, 1.2 V, with track_mv at most about 14.5 mV. The cell
gives 490.6 / 469.4 / 453.1 mV at tt and track_mv 19.46 / 22.68 mV at tt / ss_cold (`signoff sim
signoff/grenlo.toml track --corner tt,ss_cold --samples 0`). Every loop knob moves the slope and the
level together, and at a fixed level it also moves the process spread or a headroom row. The
attempts give VBIAS at tt, 1.2 V, -40 / 27 / 85 C (mV):

| Attempt | tt VBIAS | What else moved |
|---|---|---|
| NM4 8u/4u (7 fingers), longer at nearly the same W/L | 503.2 / 487.1 / 475.7 | span 27.5 mV but the level 18 mV high; ss above tt by 42.3 mV at 27 C (48.0 before) |
| NM4 7.3u/3.5u | 498.5 / 480.6 / 467.4 | NM2C 6 mV at ss_cold, 85 C, 1.08 V, because VG3 rises |
| NM2C 12u/0.5u, half way back to 40u | 496.3 / 475.7 / 460.1 | span 36.2 mV at a level 6 mV high; NM2C has 43.4 mV at 6u and less when wider |
| NM3 7.4u/4.5u, shorter | 500.4 / 482.2 / 469.0 | NM2C 11 mV at ss_cold, 85 C, 1.08 V; supply span 3.64 mV |
| NM3 7u/4.5u | 480.3 / 460.4 / 444.4 | span 35.9 mV at a level 9 mV low, no better at 469 mV |
| PM3 60u/1u, six mirror units without a cascode | 487.1 / 468.2 / 453.9 | supply span up to 5.86 mV (ss_cold, 85 C) |
| PM5 10 fingers, NM3 L 6u to hold the level | 486.0 / 464.6 / 447.3 | span 38.8 mV |
| NM2C 4.5u with NM4 7.75u/3.5u | 483.4 / 463.9 / 448.5 | NM2 36 mV at ss_cold, -40 C, 1.08 V |

The spans were 37.5 mV on the cell and 28.0 mV at 9ad77ff. A slope within 1 mV needs the replica
current to follow the loop's as PM3C made it, which the headroom at ff_hot, 85 C, 1.08 V forbids.

**I(LNA) at tt (missed).** I(LNA) needs VCAS about 40 mV higher for 2.5 mA at tt, 27 C, 1.2 V. PM6
has 52.8 mV above its VDSAT at ss_cold, 85 C, 1.08 V, where VCAS is highest against the supply,
so a VCAS that high puts PM6 near triode there:

| Attempt | I(LNA) at tt (mA) | PM6 worst (mV) | M1 worst (mV) |
|---|---|---|---|
| NM6 0.8u/0.2u | 2.511 | 9.8 | 97.4 |
| NM6 0.7u/0.2u | 2.556 | -16 | 116 |
| NM6 0.8u/0.2u, PM6 120u/2u | 2.485 | 26.2 | 85.8 |
| NM6 1.4u/0.4u (flatter VCAS, 750 / 738 / 738 mV) | 2.355 | 86.7 | 48.3 |

NM6 0.8u was drawn and run. The wake rows held with CDEC at 15 pF (`signoff sim signoff/grenlo.toml
wake wake_nopchg wake_glitch ramp --corner tt,ss_cold,ff_hot --schematic --samples 0`: wake
0.294-0.400 us, ratio at most 0.615, release error at most 1.24 mV), and track_mv fell to 16.82 /
20.58 mV at tt / ss_cold. It was withdrawn because the planted triode_length_slip then passes.
`signoff sim signoff/grenlo.toml model --corner tt,ss_cold,ff_hot,sf,fs --samples 0` on a copy
with the patch applied gives temp_span_db 0.159-0.248 dB, under the 0.4 dB limit. That slip fails
on this cell only because I(LNA) at ss_cold, -40 C, 1.08 V falls just under 1 mA (0.99 mA), so any
VCAS rise of a few percent makes it pass.

**PMOS mirror margin (missed, one attempt).** Every PMOS mirror and cascode finger 15u wide in
place of 10u, with PM3 169.8u/2u to hold the level, lowers the mirror's overdrive. PM2 rises to
64.0 mV (ff_hot, 85 C, 1.08 V), PM6 to 73.2 mV and NM2C to 79.8 mV, but PM2C goes 22.2 mV into
triode at ff_hot, 85 C, 1.32 V and the supply span reaches 4.15 mV. PMB 5.5u/4u (with PM3
212u/2.5u and NM6 0.8u) moves VPC the other way and gives PM2 14.7 mV and PM2C 32.2 mV. The two
worst points lie at opposite ends of the supply, because VPC follows VDD more than VBP does. The
sum of the two margins therefore stays at 42-47 mV, and a wider mirror alone cannot give 50 mV
each.

**VBIAS over supply (recorded).** At most 2.87 mV at ss_cold, 85 C, unchanged.

## Run log (this stage)

| Run | Command | Result |
|---|---|---|
| redraw check | `make netlists`; the same xschem command on `git show 21a5ca4:cells/grenlo_bias.sch`; sorted device lines, `diff` | identical (32 devices) |
| R3 variants | scratch netlists, `signoff sim` of the bias_op deck and of rf at 5 corners | section C |
| R4 variants | scratch deck (generator alone, EN low, .op), `signoff sim signoff/grenlo.toml pd --corner ff_hot` | section D |
| step 2 sweep | `make sweep` | design/vrestore.csv, 10.96 mV at ff 85 C 1.08 V |
| resize attempts | scratch netlists, bias_op deck at 5 corners x 3 T x 3 V | section E |
| track | `signoff sim` of a copy of signoff/grenlo.toml with the track bench, 5 corners | section E |
| loop, wake, ramp | `signoff sim signoff/grenlo.toml bias_loop wake ramp --corner ss_cold` and `ff_hot` | section A |
| supply line | `signoff sim signoff/grenlo.toml rf --corner ss_cold` | section C |
| C1, C2 variants | scratch netlists, macro operating point at 5 corners x 3 T x 2 V | section G |
| margins, supply span | `signoff sim signoff/grenlo.toml bias_op --corner tt,ss_cold,ff_hot,sf,fs --at temp=-40,27,85 --at vdd=1.08,1.2,1.32 --schematic` | section G, 20.5 mV (PM2) |
| wake, CDEC 15 pF | `signoff sim signoff/grenlo.toml wake wake_nopchg wake_glitch ramp --corner tt,ss_cold,ff_hot,sf,fs --schematic --samples 0`; `wake_seq` likewise | section G, every row met |
| generator sign-off | `signoff run signoff/grenlo_bias.toml` | DRC, LVS, fault met; bias_settle 0.456 us |
| other benches | `signoff sim signoff/grenlo.toml bias_loop pd rf ramp --corner tt,ss_cold,ff_hot --samples 0`; `bias_mc --samples 30`; `make crossings` | section G |
| open targets | scratch netlists, `signoff sim signoff/grenlo.toml bias_op --corner tt,ss_cold,ff_hot,sf,fs --at temp=-40,27,85 --at vdd=1.08,1.2,1.32 --schematic --samples 0` | section G2 |
| NM6 0.8u | `signoff sim signoff/grenlo.toml track --corner tt,ss_cold --samples 0`; wake benches as above; model on a patched copy | section G2, withdrawn |
