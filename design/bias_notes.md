# grenlo_bias sizing record (step 1)

The cell is `cells/grenlo_bias.sch` (ports VDD VSS EN VBIAS VCAS VBP). All figures
below are schematic simulations with the kit's sg13_lv models (ngspice 45, PSP 103,
one thread), the generator alone with EN = VDD and no load on its outputs. Targets
are the LNA's restoring voltages (gate voltage of M1, `sg13_lv_nmos w=300u l=0.2u
ng=60`, VDS 0.4 V, for gm = 38 mS).

## 1. What the kit allowed, and the topology it led to

| Check (tt, 27 C unless named) | Result | Consequence |
|---|---|---|
| Current density of a diode at VGS = 0.469 V, by L | 4.5 (L 0.13), 10.6 (0.2), 13.9 (0.3), 13.2 (0.5), 10.4 (1), 6.2 (2) uA/um | Long devices have a low VT (0.22-0.26 V at IC = 1 for L >= 1 um, 0.39 V at L = 0.2 um: halo) |
| IC of a long NMOS at VGS = 0.469 V | 13 (L 1 um), 15 (2 um), 17 (4 um) | **VBIAS = NM1's gate conflicts with NM1 at IC 1-3** |
| NM1 at IC 1-3 and VGS = 0.469 V | needs L <= 0.2 um; with W*L >= 10 um2, W >= 50 um and I(NM1) = 530 uA | conflicts with the 0.4 mA budget (NM2 doubles it) |
| Diode at M1's L and finger width (NM5 option): current that puts its VGS on the table | 136.8 / 159.5 / 186.9 uA at -40/27/85 C (15 um, 3 fingers); 164 (ss), 151 (ff), 162 (sf), 155 (fs) at 27 C | the output current must rise as T^0.73 and barely depend on corner |

So VBIAS is taken from an added output diode NM5 fed by k5 = 4 unit currents, and
NM1 is free to sit at IC ~1 with a long L. This is the architecture's NM5 option,
with one change argued in section 3: NM5's L is 0.6 um, not M1's 0.2 um.

## 2. The loop, and why its gain stays near 0.76

With NM1/NM2 in weak inversion and NM4 in strong inversion, the loop gain at the
crossing is approximately

    G = (1/g1' + beta*V_R) / (1/g2' + (1 + eps)*V_R),  beta = (dVGS4/dlnI4) / Vov3

(source-referred 1/g of NM1 and NM2, V_R = NM3's VDS, eps from NM3's VDS term).
An ideal resistor in place of NM3 gave G = 0.26 (beta = 0): the triode device's
gate, moving with the replica current, is what raises G. Measured beta was ~0.6.
Search over the sizes (1000 random points and two local searches, loop broken at
VBP, tt 27 C, `/tmp/bias/x`): with NM1 IC >= 1, NM4 IC >= 30, L3, L4 >= 1 um,
VDS3 < Vov3/3, W*L >= 10 um2 and NM4's gate below 0.72 V (room for its PMOS at
1.08 V, ss, -40 C), the lowest loop gain found was **0.64**; G <= 0.6 appeared only
with VG3 >= 0.8 V at tt (>= 0.9 V at ss cold: no headroom at 1.08 V) or NM1 at IC
0.3. Lowering beta needs VT(NM4) - VT(NM3) ~ 0.1 V; the kit gives 30-45 mV by
length (NM3 L = 8 um, NM4 L = 2.8 um) plus ~20 mV by narrow fingers (NM4 0.9 um
fingers), which is used. The NMOS cascode on NM2 (needed for supply, section 5)
adds ~0.06 (it removes NM2's channel-length modulation from the loop). **Result:
G = 0.727-0.781 over 5 corners x 3 T x 3 V, against the 0.6 of F1: not met.**
One crossing and one operating point hold everywhere.

The core's current is then nearly flat in temperature (I(NM1) 28.6 / 25.8 / 24.5 uA
at -40/27/85 C, about T^-0.35), not the T^0.73 that M1 needs: the triode resistor's
R ~ 1/(mu*Vov3) rises with T, and the TC knob that would fix it (VT(NM3) above
VT(NM4)) raises the loop gain. Temperature compensation and F1 pull in opposite
directions in this cell.

## 3. NM5 length: the temperature slope outside the loop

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

## 4. Final sizes

Unit branch: PMOS 20u/1u (ng=2) at gate VBP, 25.8 uA at tt 27 C 1.2 V (22.8-28.4 uA
over PVT), source-drain 0.24 V inside the cell (cascoded).

| Device | W / L / ng | Region, tt 27 C | Why |
|---|---|---|---|
| PM1, PM2 | 20u / 1u / 2 each, separate | IC ~6, 25.8 uA | unit mirror pair, W*L = 20 um2 |
| PM1C, PM2C | 20u / 0.5u / 2 | saturated, gate VPC | every mirror VSD fixed over VDD (F3) |
| NM1 | 30u / 1u / 3 | IC 1.1 (gm/Id 18.9), VGS 0.267 V | weak-moderate (F1), W*L = 30 um2 |
| NM2 | 480u / 1u / 48 (m = 16) | IC 0.07 | m*W; common centroid with NM1 in layout |
| NM2C | 40u / 0.5u / 4, gate VG3 | saturated, NM2 VDS 0.28 V | VBIAS moves <= 2.3 mV over 1.08-1.32 V at tt |
| NM3 | 12u / 8u / 2 | triode, VDS 99 mV, Vov 0.50 V (VDS/Vov 0.20) | long L: low VT, the source resistor (~3.9 kohm) |
| NM4 | 6.3u / 2.8u / 7 (0.9u fingers) | IC 46, 77 uA (k4 = 3) | strong inversion (F1); narrow fingers raise VT4 |
| PM3, PM3C | 60u / 1u, 60u / 0.5u | 3 units | replica current |
| NM5 | 8.6u / 0.6u / 2 | IC ~9, 103 uA | output diode: L sets slope, W sets 0.469 V |
| PM5, PM5C | 80u / 1u, 80u / 0.5u | 4 units | output current |
| PMB / NMB | 2u/4u / 5u/1u | 3.6 uA | cascode gate VPC = VDD - VSG(PMB) |
| PM6 | 10u / 1u | half a unit, no cascode (headroom) | VCAS current |
| NM6, NM7 | 3u / 1u each, stacked diodes | 13.2 uA | VCAS ~0.85 V at tt |
| MSP | 0.3u / 30u, gate ENB | 0.36 uA | start-up pull-up, off when EN low |
| MSN | 2u / 1u, gate VGN | NM1 mirror, 1/15 | X low above ~30-50 % of nominal |
| MSI, MSI2 | 0.5u / 1u, gate X | off when running | pull VBP and VPC down while X high |
| MSX, MND1-4, MPD1-2, MEP/MEN | minimum | switches | EN low: PMOS gates to VDD, NMOS gates, VBIAS, VCAS to VSS |

Device W*L: NM1 30, NM2 480, NM3 96, NM4 17.6, PMOS pairs 20 um2. Finger widths
<= 10 um everywhere (see failure 1).

## 5. Results (schematic, runs in /tmp/bias/b, decks benches/bias_op.sp, benches/bias_loop.sp)

tt, 27 C, 1.2 V: VBIAS 469.4 mV (target 468.9), VCAS 850 mV, VBP 674 mV,
I(NM1) 25.8 uA, I(NM5) 103 uA, generator 249 uA (limit 400).

Temperature at tt (VBIAS mV / VCAS mV / VBP mV / supply uA):

| T | 1.08 V | 1.2 V | 1.32 V | target |
|---|---|---|---|---|
| -40 C | 488.5 / 894 / 530 / 272 | 489.4 / 900 / 650 / 275 | 490.1 / 904 / 770 / 278 | 491.2 |
| 27 C | 468.4 / 845 / 554 / 246 | 469.4 / 850 / 674 / 249 | 470.1 / 853 / 794 / 251 | 468.9 |
| 85 C | 453.2 / 801 / 583 / 233 | 454.5 / 807 / 702 / 236 | 455.4 / 810 / 821 / 238 | 453.8 |

Spread at tt, 1.2 V: VBIAS - target = -1.8 / +0.5 / +0.7 mV at -40 / 27 / 85 C
(slope -0.279 mV/K against the table's -0.299).

Corners, VBIAS - target at 1.2 V: see the chosen column of section 3. Own points:
ss -40 C 1.08 V: -4.8 mV; ff 85 C 1.32 V: +8.7 mV. Max over all 45 points: 8.7 mV
(ff 85 C 1.32 V); budget 8 mV: step 2.

Supply, VBIAS(1.32 V) - VBIAS(1.08 V), mV (limit 2):

| | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt | 1.61 | 1.74 | 2.24 |
| ss | 2.09 | 2.26 | 3.38 |
| ff | 1.26 | 1.41 | 1.81 |
| sf | 1.69 | 1.84 | 2.55 |
| fs | 1.52 | 1.65 | 2.06 |

Most of it is at 1.08 V, where PM3's cascode runs out of room under VG3.

bias_loop (loop broken at VBP, 5 corners x 3 T x 3 V): crossings = 1 everywhere;
loop_gain 0.727-0.781 (tt 27 C 1.2 V: 0.764); ibranch_ua 24.0-27.6 (tt: 25.77,
equal to I(NM1) of the closed cell); vbias_op_diff_mv <= 2e-6.
`signoff sim signoff/grenlo.toml bias_loop --corner tt`: vbias_op_diff_mv = 2.5e-8,
crossings = 1, loop_gain = 0.764, ibranch_ua = 25.77.

Start-up, VDD 0 -> vdd in 10 us, EN tied to VDD, 5 corners x 3 T x 3 V: starts
everywhere; VBIAS is within 2 % of final 6.0-8.9 us after the ramp's start (it
follows the ramp). EN edge at fixed VDD (tt 27 C, ss -40 C 1.08 V, ff 85 C 1.32 V,
sf/fs -40 C 1.08 V): VBIAS inside +/-2 % 0.08-0.12 us after the edge (no load).
Start-up branch when running: 0.31-0.45 uA (MSP), X at 13-47 mV.

Power-down (EN = 0, mean of 20-30 us): 148 nA at ff 85 C 1.32 V, 80 nA fs 85 C,
50 nA tt 85 C, <= 18 nA at 27 C.

VCAS over PVT: 708-1002 mV (1002 mV at ss -40 C 1.32 V; 972 mV at ss -40 C 1.08 V,
where PM6 keeps 0.11 V).

## 6. Run log (scratch, /tmp/bias)

| Run | Corner, T, VDD | What it gave |
|---|---|---|
| char1-3: M1 and diode current density by L | tt; -40/27/85 C | table of section 1; M1 Id 3.03 mA at 0.4689 V |
| need.py: NM5 diode current at the table's voltages | 5 corners x 3 T | 136.8-193.3 uA, corner spread +/-4 % |
| char4: PMOS by L | tt; 3 T | VT ~0.39 V, Ispec 215 nA per square |
| first core (m 8, NM4 at IC 22) | tt; 3 T; 1.2 V | NM5 current 2.4 uA: 160 um single-finger PMOS mis-modelled (failure 1) |
| random search rs1-rs3 (1000 points), local searches | tt; 3 T; 1.2 V | loop gain >= 0.64 within the rules; TC vs G trade (section 2) |
| ideal resistor in place of NM3 | tt 27 C | G = 0.26: NM3's moving gate sets the loop gain |
| narrow-width check, W 0.15-10 um at L 1-2 um | tt 27 C | VT +15 to +34 mV at 1 um fingers |
| NM5 L scan 0.2-0.7 um | 5 corners x 3 T, 1.2 V | section 3; L = 0.6 um chosen |
| no NMOS cascode on NM2 | tt 27 C; 1.08/1.2/1.32 V | VBIAS 462.5/470.3/477.0 mV: 14.5 mV (failure 3) |
| NM2C, gate VG3 | tt 27 C; 3 V | 1.6 mV |
| ramp start-up, first start-up | 5 corners x 3 T x 3 V | stalls at -40 C (failure 4) |
| MSI2 added | same | starts everywhere |
| bias_op, bias_loop, ramp, EN edge, power-down on the final netlist | 5 corners x 3 T x 3 V | section 5 |

## 7. For the LNA and the mixer

- VBP: unit PMOS 20u/1u (ng=2), 25.8 uA at tt 27 C 1.2 V; inside the cell its VSD
  is 0.24 V (cascoded). An uncascoded copy at another VSD carries a few % more or
  less (channel-length modulation at L = 1 um).
- The pre-charge clamp must replicate the device whose VGS is VBIAS: that is NM5
  (w=8.6u l=0.6u ng=2 at 4 units = 103 uA, 12.0 uA/um), not NM1 (w=30u l=1u ng=3 at
  25.8 uA, VGS 0.267 V). An N x NM5 replica fed by 4N unit PMOS clamps at VBIAS.
- VCAS is not decoupled inside the cell; the LNA's cmim does it.

## 8. F1, attempt 2: a replica current that grows less than the loop current (PM3 degenerated)

Scratch in `/tmp/bias2` (`lg.py`: many variants in one ngspice run, loop broken at VBP as in
`benches/bias_loop.sp`, but I_f read by a 0 V meter in NM1's drain; `bd2.py`: this device list
with the options below). Loop gain of the present cell there: 0.7655 at tt 27 C 1.2 V (bench
0.764), 0.736-0.781 over the 45 points (worst ff -40 C 1.32 V), as in section 5.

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

## 9. F1, attempt 3: headroom for a higher VG3, without a resistor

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

## 10. State after attempts 2 and 3

The cell is unchanged (sections 4-5): loop gain 0.727-0.781 against 0.6. Within the architecture,
the loop gain falls below 0.6 only when the replica current is made sublinear (attempt 2), and the
only sublinear element found that is supply-independent is a resistor, whose corner spread then
moves VBIAS at ss_cold/ff_hot by 8-14 mV. Ways left to the lead: accept attempt 2 and move the
process tracking to step 2 (it would have to absorb -15 / +20 mV at ss_cold/ff_hot instead of
-6 / +9), compensate the resistor in the output path (a resistor of the same kind under NM5,
which changes the LNA's clamp replica too; not simulated), or judge F1's 0.6 out of reach for this
topology.

Run log (scratch `/tmp/bias2`, all sg13_lv PSP, one thread, at most two ngspice at once):

| Run | Corner, T, VDD | What it gave |
|---|---|---|
| op0, op1 | tt; 5 corners at 1.08 V; 3 T | node voltages, VG3 headroom (PM3C VSD 0.106 V at ss 85 C 1.08 V) |
| t1, t7 | tt; 5 corners x 3 T x 3 V | scratch method equals the bench (0.7655 vs 0.764; 0.736-0.781) |
| t2 | tt 27 C 1.2 V | ideal-resistor NM3: 0.384; fixed cascode gate: 0.721; no cascode: 0.708 |
| t3, t4, rs, rs2, rs3 | tt 27 C 1.2 V (rs2 also -40/85 C) | attempt 2 searches (section 8) |
| cand.py c1 | 5 corners x 3 T x 3 V | attempt 2 candidates (section 8) |
| t8, t9 | tt 3 T; ss, ff 27 C with res typ/wcs/bcs | resistor TC and corner sensitivity |
| rs4 | tt 3 T, ss 27 C, ff -40/27 C, 1.2 V | rsil + rppd mix: tracking at ss/ff -15 / +20 mV |
| t6, t11, rs5, t12 | tt 27 C; 5 corners x 3 T x 3 V | attempt 3 (section 9) |
