# Design failures

Each failure met while designing Grenlo: what failed, its cause, its fix. Runs are named
by bench, corner, temperature and supply; scratch sweeps behind the generator's sizes
are summarised in `design/bias_notes.md`, the LNA's in `design/lna_notes.md`.

## grenlo_bias

| # | What failed | Cause | Fix |
|---|---|---|---|
| B1 | A 160 um single-finger PMOS carried 2.7 uA instead of about 270 uA (plain ngspice, tt, 27 C) | the device was far outside the width range of the kit's model | every finger is at most 10 um wide (`ng` set from W) |
| B2 | VBIAS taken at NM1's gate could not sit at M1's restoring voltage (0.469 V at tt, 27 C) with NM1 at IC 1-3 | long sg13_lv NMOS have a low VT (0.22-0.26 V at L >= 1 um): a long NM1 at 0.469 V is at IC 13-17; IC 1-3 needs L <= 0.2 um and then W*L >= 10 um2 costs 530 uA | VBIAS comes from an output diode NM5 fed by four unit currents (the architecture's NM5 option); NM1 stays long at IC 1.1 |
| B3 | VBIAS moved 14.5 mV from 1.08 to 1.32 V (tt, 27 C) | NM2's drain followed VDD through the PMOS diode, and its channel-length modulation moved the loop's current | NMOS cascode NM2C (gate VG3) on NM2 and PMOS cascodes on every mirror: 1.7 mV |
| B4 | Cold start-up stalled: VBIAS 0.11-0.25 V after 30 us at -40 C | with no current the cascode gate VPC floated high and the PMOS cascodes stayed off, so the injector's current went nowhere | a second injector MSI2 pulls VPC down while the start-up is active |
| B5 | `bias_loop` read the branch current 5 % low | the first deck subtracted an offset from the supply current | I_f = i(VDD) / 9.667, the sum of the branch ratios; it matches the cell's own 25.77 uA |
| B6 | Loop gain 0.727-0.781 at the crossing, against 0.6 (design review F1), plain ngspice at 5 corners x 3 T x 3 V; attempt 1 of 3 | with NM3 in triode and its gate on the replica diode NM4, NM3's resistance follows the loop current (an ideal resistor gives 0.26); the kit gives VT(NM4) - VT(NM3) of only 30-45 mV by length plus about 20 mV by narrow fingers, and the NM2 cascode adds 0.06 | not fixed: one crossing and one operating point hold everywhere; the row `bias_loop_gain` stays in `signoff/pending`. Attempt 1 was a 1000-point sizing search plus two local searches (lowest 0.64 before the cascode) |
| B7 | F1 attempt 2 of 3: a replica current that grows less than the loop current (an rppd in PM3's source, PM3's cascode removed) met the loop gain, 0.502-0.535 at all 45 points, but moved VBIAS against its targets: -20.9/-4.7/+7.7 mV at tt -40/27/85 C, and with an rsil + rppd mix that restores the slope, -15.4 mV at ss 27 C and +19.8 mV at ff 27 C (plain ngspice, `design/bias_notes.md` section 8) | the share of PM3's gate voltage that the resistor takes is both what slows the replica current and what makes VBIAS follow the resistor's corner spread (+/-10 % rppd, +/-14 % rsil), which goes with ss_cold and ff_hot in the directions the cell already falls short | not kept: the gain spread, a limit of the specification, depends on that tracking; the cell stays as it was |
| B8 | F1 attempt 3 of 3: PM3's cascode headroom spent on a higher VG3 with a raised VT of NM4, NM2C's gate on VCAS, m 24-32: loop gain 0.643-0.728 over the 45 points, and VBIAS moved 2.7-8.1 mV over supply (`design/bias_notes.md` section 9) | NM4's dVGS/dlnI grows with its overdrive and eats what a higher VG3 buys; without its cascode the replica current follows VDD | not kept; the loop gain row stays open with attempts 1-3 recorded |

| B9 | Design review R3: a cascode on PM6, the VCAS source, left both devices in triode at ss_cold, 1.08 V (VCAS moved 35 mV over supply there, 29 mV without it) | VDD - VCAS is 0.11 V at ss_cold, 1.08 V, and a cascoded source needs about 0.27 V; lowering the VCAS stack by 86 mV takes M1 out of saturation at ff, 85 C (-4.3 dB) | not fixed: with an ideal source in PM6's place the supply line falls by 0.02-0.03 dB only, so VCAS is not what sets it (`design/bias_notes.md` section C); the supply line stays on the pending list |
| B10 | Design review R4: a power-down foot switch under NM3 moved VBIAS by -6 to -9 mV (10u/0.13u) | the switch sits inside the loop, in series with the triode resistor NM3, and adds to its resistance | only the legs outside the loop get a foot switch (MFS, gate EN, under NMB, MSI and MSI2): the generator alone draws 47 nA powered down instead of 148 nA (sizing estimate), the macro 0.46 uA at ff_hot, 85 C |
| B11 | The restoring-voltage bisection found no bracket at tt, 85 C, 1.08 V | a fixed 0.35-0.65 V bracket crossed the gain's peak: near 0.55 V M1 leaves saturation and the gain falls again | the bracket is the generator's VBIAS +/- 50 mV, 11 halvings (`grenlo/vrestore.py`) |
| B12 | Step 2 could not bring \|VBIAS - restoring voltage\| under 8 mV: best 10.96 mV (ff, 85 C, 1.08 V; `make sweep`, bench `track`), after attempts on m, NM5's L and NM3's L (`design/bias_notes.md` section E) | the restoring voltage falls 13-19 mV from 1.08 to 1.32 V at 85 C, because the LNA's gain rises with its supply, while VBIAS is held within 2 mV over supply (F3): the error at one corner and temperature cannot fall below half that range, 10.6 mV | kept NM3 8.58u/5.5u (11.0 mV before, 14.8 mV with the step-1 NM3); the row `track_mv` stays on the pending list. Meeting it needs the LNA's own supply sensitivity cut (M2's drain) or a VBIAS that falls with VDD |
| B13 | Drawn generator: LVS found 19 NMOS in the layout against 18 | the kit's `sg13_lv_nmos_defaults` sets `conn_gates 0`, so NM5's second gate was open | `conn_gates 1` for multi-finger cells |
| B14 | Drawn generator: DRC M1.b/M2.b on short, narrow and two-finger devices | the generator's gate-contact via sat 0.12 um corner to corner from its drain and source vias | those cells are drawn without the generator's vias and wired in Metal1 to vias beyond the device |
| B15 | Drawn generator: DRC LU.a/LU.b | stacked 10 um rows put devices more than 20 um from a tap | a tap strip in every routing channel |
| B16 | Drawn generator: the start-up was slower extracted (0.29 against 0.19 us at tt, bench bias_wake) | the start-up node X carried 36 fF of strap to the east edge, charged by MSP's 0.36 uA | inner straps run over their own devices: X 25 fF, settle 0.25 us at tt (`signoff run signoff/grenlo_bias.toml`) |
| B17 | The planted fault `generator_ignores_en` was no longer caught once the generator was judged extracted | its patch changes the schematic only; as a layout slip, with every EN gate tied to VDD, the EN port reaches no track and the layout script refuses the cell, and a variant that keeps MEN on EN is held off by MFS, MPD1 and MPD2 all the same | replaced (design review W9): the schematic-only entry and its patch are gone, since a fault that never reaches the simulated netlist tests nothing; `tests/faults/pd_pullup_stuck_off.patch` ties the gate of MPD1, the pull-up of VBP in power-down, to VDD in the schematic and the layout script alike, and fails `pd_current` with 105 uA at ff_hot and 131 uA at tt, 85 C against 1 uA (`signoff sim signoff/grenlo.toml pd --corner ff_hot,tt` on a copy of the tree with the patch applied) |
| B18 | The wide-swing VCAS with PM3 at 240/4 um: at ff_hot the wake read 0.70 us with or without PCHG (ratio 1.00 against 0.7), with CDEC at 15 pF (`signoff sim signoff/grenlo.toml wake wake_nopchg --corner ff_hot --schematic`) | PM3's 960 um2 of gate on VBP slowed the generator's own start, which then set the wake | PM3 169.8/3 um: wake 0.288-0.397 us and ratio at most 0.606 over the five corners on the schematic (`design/bias_notes.md` section G) |
| B19 | Drawn generator: DRC M1.b at the replica pair NM6/NM7 | the kit's generator puts the gate-contact pad of an L 0.2 um, W 0.35 um finger 0.17 um from its source and drain Metal1 | NM6 and NM7 drawn with fingers of at least 0.5 um |
| B20 | Drawn generator: DRC M2.d at the dummies' gate stubs | the short Metal2 stubs were under the minimum area | stubs at least 0.75 um long |
| B21 | Saturation margin of the PMOS mirror 20.5 mV (PM2) at ff, 85 C, 1.08 V against the 50 mV row `sat_margin` (bench `bias_op`, every corner x 3 T x 3 V) | PM2 and its cascode PM2C share VSG(PM2), 449 mV there, against VDSATs of 205 and 179 mV: 65 mV is left for both margins, and moving VPC only trades one against the other (PMB 3.4 / 3.8 / 3.9 / 4.2 um: 3 / 22 / 20.5 / 9 mV) | not met after three attempts (`design/bias_notes.md` sections G and G2): PMB's width, wider cascodes with PMB's L 0.5-8 um and NMB up to 40/8 um (at most 25 mV), every PMOS finger at 15 um (PM2 64 mV but PM2C -22 mV at 1.32 V). Pending `sat_margin`; a mirror whose VPC does not follow VDD is the next step |
| B22 | VBIAS moved up to 2.87 mV over 1.08-1.32 V (ss_cold, 85 C) against the 2 mV row `vbias_supply` (3.69 mV before the cascode bias was redone) | PM3 without its cascode, and the mirror's VSD, follow VDD | not met: PM3 at L 2 um gave 2.8 mV, at 3 um 2.87 mV, PM3 as six 10/1 um units 5.86 mV (`design/bias_notes.md` section G2). Pending `vbias_supply` |
| B23 | The tracking of the restoring voltage went from 14.2 / 14.4 mV to 19.5 / 22.7 mV at tt / ss_cold (bench `track`), and VBIAS's temperature slope steepened by 3-8 mV at each end | about 3 mV each from the narrower NM2C (6 um, for its own margin) and from PM3 without its cascode; a copy with both restored matched the old VBIAS within 0.1 mV, but PM3C then sits in triode at ff, 85 C, 1.08 V | kept, since the row is out of reach and the gain spread stays met (1.19 dB over all corners, goal `gain_spread_db`); eight retunes of the loop (NM4's and NM3's lengths, NM2C's width, PM3 as units) moved the level or a margin with the slope (`design/bias_notes.md` section G2) |
| B24 | I(LNA) fell to 2.44 mA at tt, 27 C, 1.2 V (budget 2.5-3.5 mA) | the wide-swing VCAS sits at 781 mV against the diode stack's 850 mV, which lowers M1's VDS | not fixed: NM6 at 0.8 um gave 2.51 mA but took PM6 to 9.8 mV of margin and let the planted `triode_length_slip` pass; the gain, noise and match rows hold at 2.44 mA |
| B25 | The planted fault `triode_length_slip` (NM3 5.5 to 6.25 um) is no longer caught (`signoff run signoff/grenlo.toml`, faults) | with the wide-swing VCAS, the slipped generator's model spans 0.19-0.27 dB over temperature at tt, ff_hot, sf and fs, under the 0.4 dB of model_temp_span; at ss_cold the model bench stops on its I(LNA) check (0.99 mA at -40 C, 1.08 V), which signoff counts as an error and not as a catch | not fixed: no row is eased and no bench check loosened for it; the case stays in as a listed miss (pending `grenlo:faults:triode_length_slip`). |

## grenlo_lna and the top level

| # | What failed | Cause | Fix |
|---|---|---|---|
| L1 | The first cut gave 9.8 dB of gain and Rin 28 ohm (stub generator, tt, 27 C, 1.2 V) | M1's Cgd reaches ground through the cascode node, so wT,eff is 22e9 rad/s rather than gm/Cgs,tot; and the drain node alone (0.30 pF) resonated far above 2.45 GHz with the first Ld | Ct (0.26 pF) on the drain node, Ls raised to 1.83 nH, Lg, Ld and Rsh set together for Zin = 50 ohm and a loaded Q of 3 at 2.45 GHz (`design/lna_notes.md` section 3) |
| L2 | With the real generator the gain fell 1 dB and S11 rose to -22 dB against the stub's figures | M2's Cgd couples the drain swing onto VCAS, which the ideal VCAS of the stub hid | the VCAS decoupling cap raised from 1.95 to 3.76 pF, the stub's VCAS put behind 5 kohm, and the coils retuned |
| L3 | M1 runs at VDS 0.33 V and 2.56 mA, not the planned 0.4 V and 3.0 mA (tt, 27 C) | M2's body effect at VCAS 0.85 V; a wider M2 buys 17 mV and leaks more when powered down | not changed in this cut: gain, NF and S11 meet their targets at 2.57 mA; a VCAS of 0.9-0.95 V would restore the VDS |
| L4 | The pre-charge clamp left the gate 199 mV below VBIAS at the release (stub, tt and ss, -40 C, 1.08 V) | its replica was a placeholder of NM1 (20/1 um), while VBIAS is set by the generator's output diode NM5 | the replica is now a copy of NM5 (8.6/0.6 um) fed by a copy of PM5 (four unit PMOS): the gate is within 5.2 mV of VBIAS at the release at every corner (sign-off run, rows `clamp_release`) |
| L5 | Power-down leakage of the core 0.44 uA at ff, 85 C, 1.32 V with M2 at 400 um | M1 and M2 leak in proportion to width | M2 at 300 um: 0.39 uA for the core, 0.54 uA for the macro (sign-off run, row `pd_current`) |
| L6 | The first redraw of `grenlo_lna.sch` opened every net (it netlisted as net1, net2, ...) | the devices were moved by scaling their coordinates, and a symbol's pin offsets do not scale with them | each device drawn at pin coordinates and each wire ending on a pin; the redraw's netlist compared with the first cut's, device lines sorted: identical |
| L7 | Design review R1, first repair: a PMOS-only switch between VBP and the clamp mirror's own gate node left it 34 mV off VBP at ss_cold | VBP is 0.48 V at 1.08 V there, and a PMOS switch passes a low level poorly | a transmission gate (MSHP/MSHN) |
| L8 | The clamp held the gate 6-10 mV high | the charge of the source switch's node NPS drained through MPM into the gate | the source switch MPS removed; MPM is turned off at its gate (MRS pulls VBPC to VDD) |
| L9 | The clamp's replica sat 8-13 mV above VBIAS | MPM's VSD (0.5-0.8 V) is far above the cascoded PM5's (0.2 V), so it carried 5-8 % more current, and the drop on MNS added to it | MPM 7 % narrower (74.4 um), MNS 2 x 40 um |
| L10 | I(LNA) overshot 8-18 % at the release of PCHG | 10-20 fC within 1 ns on the gate node, where Lg hides Cin from the source | the clamp drives GC (1 pF to VSS) joined to the gate through RC (10 kohm), and half of MNS (MNSD) opens one inverter later: overshoot 0-2 % at the five corners (`signoff sim signoff/grenlo.toml wake`) |
| L11 | With the clamp's drains moved off the gate, S11 rose from -22.5 to -18.6 dB at tt | the gate lost the clamp devices' drain capacitance, which the match had counted | CG, 60 fF from the gate to VSS |
| L12 | Drawn core: LVS did not see the rppd resistors | Magic writes rppd without the EXTBlock layer (111/0) | the layout script adds a 111/0 box, the resistor body grown by 0.18 um, to the resistor cells in the GDS |
| L13 | Drawn core: LVS found the 8-finger MPM as fingers in series (11 PMOS against 6) | the finger pitch was taken from a PMOS cell's box, which includes its NWell | the well margin is taken off first |
| L14 | Drawn core: DRC on TopMetal1 notches beside the plate feeds, and on Metal2, Metal4 and Metal5 minimum area and spacing | wiring drawn without those rules | each mended in the script |
| L15 | Drawn core: 1.10 dB of gain lost at tt against the schematic (16.54 against 17.64 dB, the macro with both leaves extracted) | 0.51 dB is the kit model's outer fringe capacitance counted once per extracted finger (M1's Cgg 495 against 377 fF); 0.58 dB is wiring, the largest shares on G (CIN's bottom plate), DRN and VCAS; the drawn DRN then tuned the drain tank low | stubs leave each column at its bus end, M2's gate contacted at one end, COUT turned over (top plate OUT); CT 13 to 12 um retunes the tank: 17.18 dB at tt (`design/lna_notes.md` sections 14, 15) |
| L16 | Drawn core: `wake_pchg_ratio` 0.83 at tt and 0.97 at ff_hot against 0.7; I(LNA) dipped 2.4 % after the release | PCHGB's 11 fF of wiring, driven by the 1/0.5 um PCHG inverter, delayed MNSD's opening behind MNS's | MPCP/MPCN 4/2 um: 0.61 / 0.53 / 0.67 at tt / ss_cold / ff_hot |
| L17 | Drawn core: the input network resonated at 2.33 GHz at tt (row `input_resonance`, 2.4-2.5 GHz) | the drawn gate node carries CIN's bottom plate and its bar; Lg was sized on the schematic | Lg 4.43 to 4.0 nH: 2.44 GHz at tt, S11 -25.4 dB, NF 2.15 dB |
| L18 | M2's peak drain-source voltage at -20 dBm reads 1.438 V at ff_hot against the 1.32 V stretch row of design review R2 (`signoff sim signoff/grenlo.toml large_signal --corner ff_hot`) | DRN swings about its DC at VDD by the whole gain while M2's source sits at VCAS - VGS2, and ff_hot has the highest supply | not fixed: a higher VCAS moves the stress to M1 and takes M2 to the edge of triode at ss_cold, a drain shunt costs gain (three attempts, `design/lna_notes.md` section 16); the review's low-gain mode is beyond the specification. Pending `large_signal_vds2` |
| L19 | Drawn core: RSH lost its VDD after the VDD port moved to a TopMetal2 pad (LVS: VDD split) | a 0.6 um TopVia1 region is under the 0.62 um minimum, so Magic drew no cut | a 0.8 um region |
| L20 | CG's return stayed at 1.25 ohm against 1 ohm (`make rc`) | TopVia2 cuts stand 1.96 um apart, so CG's pad held one cut | a TopMetal1 pad across CG's width with ten cuts: 0.40 ohm |
| L21 | Drawn core: the clamp's VSS floated once CDEC grew (LVS: a device reaches its net only through the substrate) | CGC moved north with CDEC, and the clamp's VSS exit no longer met a plate | the exit runs to CDEC's bottom plate |
| L22 | Drawn core: TM1.b between CDEC and the VSS apron | CDEC's unit TopMetal1 reaches 0.3 um below its bottom plate | the apron stops 2 um below CDEC |
| L23 | M2's gate bus over its whole row lowered the drain tank | DRN-VCAS coupling went from 5.5 to 13.7 fF | a 2 um band and a narrow VCAS strap: 7.5 fF |
| L24 | Drawn core: SRC's pad split after SRC's via stack was trimmed clear of M1's gate bus | a 1.5 um bus leaves no room for TopVia2 (1.9 um) | a separate TopVia2 array over the pad |
| L25 | Per-finger gate resistance 9.6 ohm (M1) and 17.8 ohm (M2) against 3 ohm (`make rc`) | Magic extracts 15 ohm per poly contact, one at each end of an M1 finger and one at M2's D1 end | not a wiring fault: the feed's own resistance, all gates joined, is 1.37 and 1.56 ohm, and for noise the 60 fingers count in parallel (0.13 ohm on M1) |
| L26 | With CDEC at 15 pF the extracted macro's gain is still 0.21-0.23 dB below that with an ideal VCAS at the same DC (row `vcas_ground`, 0.1 dB) | the remaining gate impedance of M2 (4.3 ohm of CDEC at 2.45 GHz) with M2's Cgd and the VCAS strap's coupling to DRN | not met: 23.5 pF reads 0.14-0.15 dB and 33.8 pF 0.09-0.10 dB at tt, ss_cold and ff_hot, 27 C, 1.2 V (scratch copies of the core with 5 x 5 and 6 x 6 units); the last 0.1 dB costs about 20,000 um2 of MIM for 0.12 dB of gain. Pending `vcas_ground` |
| L27 | With the mixer load at VCM 0.9 V the drain tank sat at 2.353 GHz at tt (Z(DRN) real) | the tank was centred before the load and the wiring changed, and CT was kept | CT 12 to 10.9 um: 2.450 GHz (bench `drain_tank`, row `drain_tank_centre`), gain +0.29 dB at tt |
| L28 | `wake_seq` stopped at ss_cold on a time reversal in Icarus's shim (3.657 us) after the core and generator changed | with a 5 ns step ceiling a rejected step fell back behind the time the co-simulation had already reached | a 4 ns ceiling in `benches/wake_seq.sp`: every corner runs, and 2 ns gives the same figures within 0.7 ns of wake (`signoff sim signoff/grenlo.toml wake_seq --corner tt,ss_cold,ff_hot,sf,fs`, each ceiling) |

## Benches and measurement

| # | What failed | Cause | Fix |
|---|---|---|---|
| M1 | rf_fixed gave no value at ss_cold, -40 C, 1.08 V, so the fixed-bias spread goal could not be computed (sign-off run) | the rf post's 1-5 mA check (design review F9) also ran on rf_fixed, where the gate bias is held at its typical value and 0.61 mA there is the result the bench exists to show | rf_fixed checks only that the macro is powered (I(LNA) at least 0.1 mA); the rf bench keeps its 1-5 mA check |
| M2 | The planted no-start-up fault was not caught: signoff counts a post that exits non-zero as a crash, not a failed row | the wake post stopped with an error when I(LNA) never reached the operating point | a wake or ramp run whose last 2 us are not within 2 % of the deck's own operating point now reads as not awake for the whole time observed (7.5 us after the edge), which fails the row by its value |
| M3 | `bias_op_agreement` failed as "seems not to be printed in mV" | the two closed copies agree to microvolts, a value signoff takes for a missing unit prefix | the bench entry lists the figure under `as_printed` |
| M4 | 4 of 30 mismatch samples read NF 5.4-5.6 dB instead of 2.3 dB at tt, 85 C (`signoff sim signoff/grenlo.toml rf --corner tt --at temp=85 --samples 30`) | ngspice converged to a false operating point with the mixer load's gates at -1e14 V (the rppd bias resistors past their model's vmax), and the small-signal figures around it looked plausible | `rshunt=1e12` in the sign-off options (1 Tohm to ground from every node: 1.2 pA, no figure moves) keeps the solver off it; the rf posts now fail any operating point that puts the mixer gate more than 20 mV off its common mode (`tests/test_rf.py`, `test_garbage_operating_point_fails`) |
| M5 | The estimated route from OUT to the mixer's gate cost 0.6 dB of gain at tt (200 um x 5 um of TopMetal2, 16 fF) | every fF at the mixer gate divides the gain with Cout | the mixer's input pair abuts the core's OUT edge: 100 um x 2 um, 6.9 fF, 0.3 dB (`spice/grenlo.spice`) |
| M6 | Design review P3: the first cut's wake with PCHG (0.78 us) was slower than without it (0.55 us) at tt | the clamp's release kicked the generator (R1), and the gate then settled through Rb | the R1 repair: 0.36 against 0.62 us at tt (bench `wake_nopchg`, row `wake_pchg_ratio`) |

| M7 | The large-signal bench's small-signal gain read 17.09 dB at -40 dBm against the ac analysis's 17.26 dB at tt, 27 C, 1.2 V | the sign-off's gear integration damps a 2.45 GHz tone numerically at 10 ps steps (about 40 a period) | the large_signal deck integrates by the trapezoidal rule: 17.22 dB at 12.5 ps steps (`signoff sim signoff/grenlo.toml large_signal --corner tt`); the compression point is read against the bench's own small-signal gain, so an offset common to every level drops out |
| M8 | `signoff run signoff/grenlo.toml` took 37 min (spec 30 min, faults 7.5 min) against the 22 min that CI has for all of `make test` | large_signal ran each of 8 levels for 110 ns at 12.5 ps steps (17-20 min a corner) and was started last, as its rows came last; wake_seq's 2 ns step ceiling (L28) made each co-simulation 125 s, and each planted sequencer fault runs it at five corners | the levels settle 15 ns (the tanks settle in about 4 ns, the gate's DC does not move: P1dB within 0.01 dB and M2's peak VDS within 0.05 mV of the 90 ns runs at tt, ss_cold and ff_hot), the large_signal and track rows come first in `signoff/grenlo.toml`, a 4 ns ceiling in wake_seq (L28), and `make test` runs the four configurations and pytest at once: 21 min for the macro's run with the 30 ns settling of an intermediate step (spec 15 min, faults 6 min) |

## grenlo_seq and its flow

| # | What failed | Cause | Fix |
|---|---|---|---|
| S1 | The first run of the stock flow stopped with PDN-0185 | a 45 um core is too narrow for the stock power grid's TopMetal1 and TopMetal2 straps (offset 13.6 um, pitch 75.6 um) | an 80 um core in a 115 um die (`flow/config.mk`), 21 % utilised |
| S2 | The co-simulated wake stopped with "This VVP simulation has already run and can not be reused" and "mismatched XSPICE/co-simulator input counts: 3/0" | d_cosim starts libvvp once per ngspice run: an `op` after the `tran`, as the PWL wake deck solves its operating point, instantiates the sequencer a second time | the operating point with EN held high is the transient's own initial point, EN held by the source HOLD until 0.1 us (`benches/wake_seq.sp`); the post checks EN high and PCHG low in that first sample |
| S3 | The co-simulated wake took 96 s instead of 38 s at tt | an analog 16 MHz PULSE clock sets a breakpoint at every edge (11848 time points against 5553) | a digital `d_osc` clock through a `d_and` gate; the no-clock-edge checks read the sequencer's own VCD file |
| S4 | The first timeline did not see the planted fault `tests/faults/seq_no_async_clear.patch` | the clock restarted 15 ns before rx_on rose again, so the faulty sequencer cleared itself on that edge | rx_on rises 95 ns before the clock restarts; the post requires RDY to fall with rx_on with no clock edge, and EN to rise just after the third clock edge of the second wake |
| S5 | The planted logic fault made the wake_seq post exit with an error, which signoff counts as a crash, not a catch | the post stopped at the first misbehaviour (RDY high through the sleep) | each misbehaviour of the sequence is counted in `sequence_errors` (row `wake_seq_sequence`, 0) and named in a note, and the fall times read the whole sleep when a pin never falls; only an unreadable run fails the post (`tests/test_wakeseq.py`) |

## grenlo_lna_model and its bench

| # | What failed | Cause | Fix |
|---|---|---|---|
| D1 | The first slips of the triode device NM3 planted for the model's fault (L 2.5, 4.5, 6.5 and 7 um against 5.5) made the model bench exit with no figure: I(LNA) at -40 C, 1.08 V read 13.9, 5.4, 0.86 and 0.61 mA at tt, outside 1-5 mA | the generator's loop gain (about 0.78) multiplies NM3's W/L into the bias current, most of all when cold; signoff counts a crash as no catch | a slip to 6.25 um: every point stays in range, and the temperature span is what moves (0.51 / 0.46 / 0.54 dB at tt / ss_cold / fs against the row's 0.4 dB; 0.17 / 0.09 / 0.17 dB without it: `signoff sim signoff/grenlo.toml model` at each corner, on a copy of the tree with the patch applied) |
| D2 | A slip to 6 um moved the span to only 0.39-0.52 dB on the schematic | the gain's temperature curve bends slowly while the current collapses at the cold end | 6.25 um (D1); the row's limit comes from the budget's temperature line, not from the fault |
| D3 | A test of the fit claimed that the leave-one-out residual isolates a point that is off at the middle supply | on the 3 x 3 grid the fit is a line in supply at each temperature, so the two end points then read 2 dB | the test and `grenlo/fit.py` say that the check finds the temperature, and that an end point that is off reads its own error exactly |

## Mixer load

| # | What failed | Cause | Fix |
|---|---|---|---|
| X1 | Design review W6: no transistor tail gives 0.5 mA in saturation with TAIL within 5 % of the ideal tail's 49 mV at tt (-37 mV at ss_cold); scratch tails near 0.5 mA sat in triode and raised Cin 7-17 % (20.1-22.0 fF against 18.84 at tt) | VCM is 0.6 V in every bench and the 16/0.13 um pair needs VGS 0.55 V at 0.25 mA each (0.64 V at ss_cold): the common source is left below any tail's VDS,sat, and a triode tail's conductance shunts it | the tail carries 116 uA at tt (MT:MD = 24:8 units of 5/0.5 um, RR 19.6 kohm): TAIL 143 mV against VDS,sat 124 mV, Cin 18.81 fF on the schematic (design/mixload_notes.md sections 2-4). Not met: 0.5 mA, TAIL's 49 mV, and saturation at ss_cold (TAIL 72 mV, 98 uA; the current falls 5 % for 23 mV less VCM). A 0.5 mA tail needs a higher VCM in the benches |
| X2 | Drawn load: Cin 24.63-25.26 fF extracted against the ideal-tail load's 18.84 fF +-5 % (first layout 27.14-27.77 fF; `signoff run signoff/grenlo_mixload.toml`) | RA's and RB's bodies (rppd 1 x 76 um: 3.5 fF of Cin on the schematic) and IN's wiring: its Metal3 track across the pair and a 12 um Metal4 strap to RA, 4.7 fF of coupling capacitors on IN (7.3 fF in the first layout, its strap 0.9 um from INB's) | three attempts, each a full `signoff run` (design/mixload_notes.md section 6), Cin at tt / ss_cold / ff_hot: 1. RA, RB rppd 0.5 x 38.31 um (the kit's least width, same 19.6 kohm): 21.20 / 21.65 / 21.02 fF; 2. the pair drawn B A A B, IN's track one unit pitch long and its strap straight from the pair's centre to RA: 19.57 / 20.02 / 19.39; 3. the pair's row at the bottom and RA south of the ring, IN's strap about 5 um: 19.42 / 19.87 / 19.25 fF, kept; all three within today's +-5 % (rows `cin`, `cin_ss_cold`, `cin_ff_hot`, one band a corner). Left: 2.9 fF on IN, 1.5 fF of it inside MA's generator cells; the ss_cold margin is 0.16 fF |
| X3 | `mixload_cin` read Cin in steps of 0.12-0.25 fF | a 1 F coupling capacitor: its admittance (1.5e10 S) left the branch current to the last digits of V(src) - V(IN) | 1 nF; Y_in is I / V(IN), so the coupling capacitor drops out |
| X4 | The mixer load's reference loop collapsed to 9 uA at ss_cold (VCM 0.9 V, a VGS/R reference) | MP1's VSG, MF's VDS and MR's VGS did not fit under 1.08 V with a small follower and small PMOS | MF 80/0.5 um, MP1-MP3 60/0.5 um and a 36 uA reference with MT at 14:1 (`design/mixload_notes.md` section 7) |
| X5 | Drawn load: LVS found 12 PMOS against 3 and the tail carried almost nothing | the kit's PMOS cell box includes its NWell, so multi-finger contact columns were placed from the wrong edges | single-finger PMOS units |
| X6 | Drawn load: DRC M2.d and M3.d at the new VSS and VDD strap ties | minimum vias with too little metal area | 0.44 um pads |
| X7 | The tail-current post failed on the operating-point table | resistor columns of ngspice's `show` table print question marks | only the tail fingers' values are read |

## Measurement repairs

Met while writing the tests of design review W1, W2, W4 and W7: each figure below is what the
committed code (07aea01) read when the new test's files were given to it, in a scratch copy.

| # | What failed | Cause | Fix |
|---|---|---|---|
| Q1 | Design review W1: the rf post, given `tests/test_rf.py`'s written run (S11 -13.98 dB) with a NaN in v(rfin) at 2.45 GHz, printed `s11_db = -100` and exited 0; a NaN in v(emf) or v(mixg) there failed as "noise factor nan is below 1 (a temperature in the wrong unit)"; a NaN in v(emf), v(rfin), v(mixg) or onoise_spectrum away from 2.45 GHz, or in either frequency vector at 2.45 GHz, passed unseen | the post read its vectors unchecked: `gamma > 0` is false for a NaN and fell into the exact-match floor, and `not f >= 1` named a NaN as a unit error | every vector a post reads goes through `rawfile.Plot.finite`, which fails with the vector's name, the raw file and the first bad point; `rf.at_f0`, `s11_db`, `gain_db` and `nf_db` refuse values that are not finite (`test_nan_in_each_rf_vector_fails`, 32 cases) |
| Q2 | Design review W2: the wake post, given `tests/test_post.py`'s written wake with a NaN in V(gate) or VBIAS at 1.6 us, inside the 300 ns release window, printed `release_error_mv = 5` and exited 0; a NaN in I(LNA) failed without naming its file, one in EN or PCHG as "never goes high" | `max()` and `np.interp` carry or drop a NaN without a word | as Q1, for wake, wake_glitch, wake_nopchg, ramp, pd, power, stab, bias_wake and large_signal (`tests/test_post.py`, `tests/test_largesignal.py`: a NaN in each vector read fails with its name and file). `grenlo/wakeseq.py`, another helper's, is not covered here |
| Q3 | Design review W7: the large-signal post read a gain that rises 0.29 dB before it falls (`tests/cases/expand.sp`) at -11.80 dBm against its analytic P1dB of -11.65 dBm, and one that rises 0.04 dB at -20 dBm, as the macro's, at -11.83 against -11.70 dBm | the 1 dB crossing was interpolated as a line in the input power between the two enclosing levels, exact for a cubic only; an expansion adds a fifth-order term, which bends the gain ratio against the power | a quadratic in the power through the two enclosing levels and the one below them, exact to the fifth order: -11.6453 and -11.7036 dBm against -11.6455 and -11.7038 (`test_expanding_gain_through_ngspice_reads_its_analytic_compression_point`); the compression is taken from the lowest level's gain, and one taken from the highest gain fails that test by 0.33 and 0.06 dB. The large_signal figures of the macro move with it; they were not rerun here |

## Sequencer repairs

| # | What failed | Cause | Fix |
|---|---|---|---|
| S6 | EN, PCHG and RDY could leave runts at the pins (design review W11): `rx_on` high for exactly 3 (or 35) rising edges from the radio's flop cut `en_q` (or `rdy`) on the edge that raised it. The bench's new windows on the rising-edge RTL (build/h2/old_rtl): 18 pulses under half a clock, the shortest 0.05 ns | every register ran on the rising edge, the edge on which the radio's flop changes `rx_on`, so `en_q`, `pchg_q` and `rdy` raced the clear from `rx_on` | every register on the falling edge (`rtl/grenlo_seq.sv`): outputs change half a clock from any change of `rx_on`; the bench checks every high pulse of en, pchg and rdy at least 31.25 ns, with windows of 2-35 edges at 6 flop delays (`seq`: 0 failures, shortest 31.30 ns, build/h2/seq) |
| S7 | The bench judged its own parameters, not the RTL's (W10): a slip in the RTL's defaults passed `seq` | `grenlo_seq_tb.sv` set PCHG_CYCLES and RDY_CYCLES on the instance, while the flow and the co-simulation take the defaults | the bench instances the design with no overrides and keeps EXPECT_PCHG_CYCLES = 8 and EXPECT_RDY_CYCLES = 32 as its own; planted slip `tests/faults/seq_rdy_default_slip.patch` (32 -> 31): `failures = 136` (build/h2/slipcopy), and `wake_seq` reads `rdy_us = 1.9372` (build/h2/copy_seq_rdy_default_slip) |
| S8 | The removal check could not fail (W12): `rst_n` and `rx_on` had one input delay, 12.5 ns, as both minimum and maximum; the review read -0.199 ns of removal slack at fast with a 0.2 ns minimum | a release of the clears just after the rising edge met rising-edge registers 0.2 ns later, closer than their removal time | with the registers on the falling edge and a minimum input delay of 0.1 ns (the kit's fastest flop's clock to Q at fast), removal reads 30.93 ns and recovery 17.42 ns at the worst corner (`seq_flow`, build/h2/sf); no repair and no false path |
| S9 | With the falling-edge RTL, the `wake_seq` post of before read the clean run and the run with `tests/faults/seq_no_async_clear.patch` alike: 2 sequence errors each, both "EN rises ... not just after the third" (build/h2/oldpost on build/h2/ws and build/h2/copy_seq_no_async_clear) | the post counted rising clock edges only, and the deck's clock gate, shutting 1 ns after `rx_on` falls while the clock is high, gives the sequencer one falling edge, on which the faulty sequencer clears its RDY | the post counts falling edges for EN's rise and checks each power-down on the sequencer's VCD against clock edges of either sense, less d_cosim's 1 ns delay: the fault reads 1 sequence error, "a clock edge reaches the sequencer at 11.0077 us before its rdy fell", the clean run 0 (`tests/test_wakeseq.py`); then the deck's gate was made to hold the stopped clock high (an OR gate), so that no edge at all reaches the sequencer: the fault reads 4 sequence errors and RDY's fall as the whole 2 us sleep, the clean run 0 (`signoff sim signoff/grenlo.toml wake_seq --corner tt`, on a copy with the patch and on the tree) |
