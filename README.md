# Grenlo

Grenlo is a 2.45 GHz low-noise amplifier hard macro for an IEEE 802.15.4 receiver on
IHP SG13G2 (sg13_lv devices, 1.2 V ± 10 %, -40 to 85 °C, untrimmed). It is an
inductively degenerated cascode whose gate bias comes from a constant-gm generator with
an NMOS in triode as its resistor, sized so that the gain holds within 3 dB over process,
supply and temperature. It powers down to leakage with one enable pin and wakes in well
under 2 µs with a pre-charge clamp on the gate node, timed by a small wake sequencer on
the radio's 16 MHz clock. It drives the mixer's input pair directly. A Verilog-A model
gives its gain, noise figure and supply current for system simulation.

The generator (`grenlo_bias`), the core (`grenlo_lna`) and the mixer load (`grenlo_mixload`,
a transistor copy of the mixer's input pair with its own tail) are drawn in Magic, and every
row of the specification is judged on their extracted netlists with the lumped coils and the
estimated route loads, at every corner of the limits file, by `signoff`.
The sequencer (`grenlo_seq`) is simulated in Icarus, hardened by the kit's stock OpenROAD
flow and co-simulated with the transistor macro; the model is fitted and judged against
the extracted macro at every corner.

## Block diagram

```
             EN ──────────────┬──────────────────────────────┐
   rx_on ─► grenlo_seq ─ PCHG ─┼──────────────┐               │
   clk 16 MHz  (RTL)     RDY   │              │               │
                               ▼              ▼               ▼
                        ┌────────────┐ VBIAS ┌──────────────────────────────┐
                        │ grenlo_bias├──────►│ grenlo_lna (core)            │
                        │ const-gm × │ VCAS  │ Rb rppd, pre-charge clamp    │
                        │ triode NM3 ├──────►│ M1 CS, M2 cascode (VCAS)     │
                        │ NM5 output ├─VBP──►│ Cin, Cout cap_cmim, Rsh rppd │
                        └────────────┘                                    │
                                             └──┬──────┬──────┬──────┬──────┘
   RFIN (50 Ω) ──[ Lg ]── RFG ──────────────────┘  SRC  │  DRN │  OUT │
                               VSS ──(VLNA)──[ Ls ]──┘   VDD─[ Ld ]┘     └──► grenlo_mixload
   coils: lumped, Q = 10 at 2.45 GHz, outside the drawn core             (mixer input pair)
```

| Block | File | What it is |
|---|---|---|
| `grenlo_bias` | `cells/grenlo_bias.sch`, `layout/grenlo_bias.tcl` | constant-gm generator: PMOS mirror over NM1 (diode) and NM2 (16 × W) with NM3, an NMOS in triode, as NM2's source resistor; NM3's gate is the replica diode NM4; VBIAS is the output diode NM5 at four unit currents; VCAS from a wide-swing pair (the diode NM6 over NM7, a replica of M1 at its current density), so that it follows VGS(M1) + VDSAT(M1); start-up; power-down. Sizes: `design/bias_notes.md` |
| `grenlo_lna` | `cells/grenlo_lna.sch`, `layout/grenlo_lna.tcl` | M1 (300/0.2 µm, 60 fingers) and cascode M2, Cin 7.57 pF, Cex, Rb 10 kΩ rppd, CDEC 15 pF on M2's gate, the pre-charge clamp, EN pull-down, Rsh and Ct for a loaded Q of 3, Cout. Gate buses in Metal4/Metal5 with a via stack at every finger, the VSS port beside SRC in TopMetal2, VDD in TopMetal2. Sizes: `design/lna_notes.md` |
| `grenlo_mixload` | `cells/grenlo_mixload.sch`, `layout/grenlo_mixload.tcl` | the load: a transistor copy of the mixer's input pair at its common mode of 0.9 V, with a 0.5 mA transistor tail mirrored from its own VGS/R reference, drawn (its own sign-off, `signoff/grenlo_mixload.toml`) |
| `grenlo_coil` | `spice/coil.spice` | lumped coil, L in series with R = 2π·F0·L/Q, Q = 10 |
| `grenlo` | `spice/grenlo.spice` | the macro: generator + core, Lg 4.0 nH, Ls 1.83 nH, Ld 9.0 nH, the 0 V probe VLNA in series with Ls, and the estimated TopMetal2 routes to the coils and the mixer |
| `grenlo_seq` | `rtl/grenlo_seq.sv`, `flow/` | wake sequencer: EN, PCHG for 8 clocks, RDY after 32; rx_on low clears it with no clock. `doc/grenlo_seq.md` |
| `grenlo_lna_model` | `model/grenlo_lna.va`, `model/grenlo_lna_corners.lib` | Verilog-A (OpenVAF): 50 Ω input, gain, input-referred noise from NF, supply current, each a polynomial in temperature and supply; the fitted cards, one a corner, from the sign-off run (`make model-cards`) |

## Results

From one run of `make test` on 2026-12-22 (`signoff run` of each configuration in `signoff/`;
the datasheet's section 3 names the runs by the digest of their inputs, run A e246033119db):
`signoff run signoff/grenlo.toml` ends SIGNOFF OPEN, with every row of the specification met at
every corner and point, and what is open on `signoff/pending` (below);
`signoff/grenlo_bias.toml`, `signoff/grenlo_lna.toml` and `signoff/grenlo_mixload.toml` end
SIGNOFF PASS. Min and max are over the five corners, and for the RF rows over -40/27/85 °C ×
1.08/1.2/1.32 V at each; typical is tt, 27 °C, 1.2 V. Sources: "extracted" is the three drawn
leaves (generator, core, mixer load) from their layouts, capacitance only; the wake benches
drive EN and PCHG through the kit's buffer cell from its transistor netlist; the model rows
compare the model with the extracted macro. `doc/datasheet.md` has every row of the run with
its source, run and worst point.

| Row | Limit | Min | Typical | Max | Source |
|---|---|---|---|---|---|
| Gain at 2.45 GHz, EMF to mixer gate | ≥ 10 dB | 17.04 | 17.71 | 18.22 | extracted |
| Gain spread, all corners, T and V | ≤ 3 dB (stretch 1.5) | | 1.19 over all | | extracted (5.01 with a constant gate bias) |
| Noise figure | ≤ 5 dB | 1.79 | 2.26 | 2.73 | extracted |
| S11 | ≤ -7 dB (stretch -10) | -19.6 | -19.3 | -18.1 | extracted |
| Wake-up, PWL enable edge | ≤ 2 µs | 0.320 | 0.460 | 0.481 | extracted |
| Wake-up, sequencer co-simulated, after 2.9 µs of sleep from the operating point (from a long sleep: the PWL row above) | ≤ 2 µs | 0.323 | 0.346 | 0.564 | RTL (d_cosim) driving extracted |
| RDY after EN, sequencer co-simulated | 2.0 µs ± 31.25 ns | 1.9996 | 1.9998 | 1.9999 | RTL (d_cosim) driving extracted |
| Power-down current at 85 °C | ≤ 1 µA | 0.018 | 0.110 (tt, 85 °C) | 0.464 | extracted |
| Active power, tt | ≤ 6 mW | | 3.31 | | extracted |
| Stability, smallest µ over 0.1-20 GHz | > 1 | 1.005 | 1.005 | 1.006 | extracted |
| Start-up from a 10 µs supply ramp | ≤ 12 µs | 8.57 | 8.84 | 9.32 | extracted |
| Model against transistors, gain | ≤ 0.5 dB | 0.0064 | 0.0087 | 0.0118 | model against extracted |
| Sequencer RTL bench, reset test | 0 failures, 0 unknown | | 0, 0 | | RTL (Icarus) |
| Sequencer flow: violations, worst slack (slow/fast, 5 % derate) | 0, ≥ 0 ns | | 0, 0.156 ns | | RTL through OpenROAD |
| Generator settling alone (grenlo_bias.toml) | ≤ 2 µs | 0.25 | 0.42 | 0.46 | extracted |
| Core gain alone (grenlo_lna.toml) | ≥ 10 dB | 13.56 | 18.06 | 18.83 | extracted core and load |
| Mixer load's tail current (grenlo_mixload.toml) | 0.45-0.55 mA | 0.481 (ss_cold) | 0.505 | 0.505 (tt) | extracted load |
| Mixer load's input capacitance (grenlo_mixload.toml) | ideal-tail load's ± 5 % a corner | 19.81 (ff_hot) | 19.91 | 20.07 (ss_cold) | extracted load |

The sign-off extracts capacitance only. The core's wiring resistance is kept as a record beside
it (`make rc`, `design/rc.csv`, the core extracted with R and C): gain 17.50 dB and NF 2.41 dB at
tt (17.70 and 2.26 dB capacitance only), 17.35 and 2.90 dB at ss_cold, 85 °C, 1.08 V (17.62 and
2.73 dB); 1.37 Ω from CIN to M1's 60 gates joined and 1.56 Ω from CDEC to M2's, every capacitor's
return to VSS at most 0.40 Ω. `make test` counts 60 fingers of 5 µm for M1 and for M2 in the
netlist that the sign-off simulated.

Beyond the rows (run A): input P1dB -13.81 / -12.59 / -11.51 dBm at ss_cold / tt / ff_hot;
σ(VBIAS) 3.65 mV over 30 mismatch seeds at tt, σ(gain) 0.119 dB over 30 transistor samples, and
the model, run once for each of 30 generators' mismatch draws, gives a gain spread (3σ) of
0.30 dB at tt (0.20-0.48 dB over the corners); the model's gain varies by 0.09-0.25 dB from -40
to 85 °C at each corner's supply. Open in `signoff/pending`, each with its best figure and
attempts: the generator's loop gain (0.80-0.82 against the review's 0.6) and the tracking of the
restoring voltage (10.5-17.1 mV against 8 mV, set by the supply), both judged out of reach; the
saturation margin of the generator's PMOS mirror (20.5 mV against 50 mV at ff_hot, 85 °C,
1.08 V); VBIAS over the supply (2.87 mV against 2 mV); the gain left to M2's gate impedance
(0.21-0.23 dB against 0.1 dB with CDEC at 15 pF); the gain change over supply at one temperature
(0.25-0.43 dB against a 0.3 dB budget line); the power-down budget (0.46 µA against 0.3 µA; the
1 µA limit is met); I(LNA) at tt (2.44 mA against the 2.5-3.5 mA budget); M2's peak VDS at
-20 dBm at ff_hot (1.48 V against the 1.32 V stretch row; the low-gain mode that answers it is
not built); the flow's chip-level density rules; the planted fault `triode_length_slip`, which
the model's temperature span no longer catches; and LVS's merging of parallel devices, a 'tool:'
row with the finger count beside it.

![Gain, S11 and NF at tt](doc/rf_tt.png)
![Gain over corners, generator and constant bias](doc/gain_corners.png)
![Wake-up with the sequencer at tt](doc/wake_seq_tt.png)

## Commands

    make          # netlists, layouts, every sign-off run (signoff/*.toml), the results table
    make test     # pytest beside every sign-off run; fails on either (SIGNOFF FAIL or ERROR); prints signoff/pending

`make netlists` writes the xschem netlists of the leaf cells into `build/netlists/`, `make
layout` the drawn leaves' GDS into `build/gds/`, `make model` the compiled model into
`build/model/`, and the sign-off targets the sequencer's co-simulation file into `build/rtl/`.
`make table`, `make datasheet`, `make plots`, `make layout-png` and `make model-cards` (the
model's fitted cards) read the last sign-off run (and make it first if there is none). `make seq-flow` runs the sequencer's flow alone and
`make seq-png` draws it; `make sweep` records the restoring-voltage sweep
(`design/vrestore.csv`), `make crossings` the passive crossings (`design/crossings.csv`) and
`make rc` the core extracted with R and C beside the sign-off's capacitance-only figures
(`design/rc.csv`); none of these runs in CI. CI runs `.ci/run`, which checks the tools, installs the Python
packages the project imports into a virtual environment under `build/`, and calls `make test`.
Each bench runs alone with `signoff sim signoff/grenlo.toml BENCH --corner tt`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.2 V ± 10 %; the macro's own supply (the mixer's load has its own) |
| VSS | supply | ground |
| EN | input, CMOS | high: generator and LNA on; low: everything off, M1's gate and VCAS at VSS |
| PCHG | input, CMOS | high for the first 500 ns after EN rises: clamps M1's gate to a replica of VBIAS |
| RFIN | RF input | 50 Ω, through the gate coil Lg (outside the drawn core) |
| OUT | RF output | to the mixer's input pair, through Cout |

The sequencer `grenlo_seq`: `clk` (16 MHz, may stop while `rx_on` is low), `rst_n`
(asynchronous, active low), `rx_on` (from a flop of the radio on the rising edge), `en` and
`pchg` (to EN and PCHG through buffer cells), `rdy` (high 32 clocks after `en`). Its registers
run on the falling edge, half a clock from every change of `rx_on`: `en` rises 2.5 clocks after
`rx_on`, and no pulse on `en`, `pchg` or `rdy` is shorter than half a clock.

## Tools

The project needs ngspice (with its Icarus co-simulation library), xschem, Magic, Netgen,
KLayout, Icarus Verilog, OpenVAF, OpenROAD-flow-scripts with Yosys under `$FLOW_HOME`, the
IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with numpy (pytest for the tests, matplotlib
for the plots), and `signoff`, the project's sign-off command. `signoff run
signoff/grenlo.toml` simulates every row of the specification at every corner and prints its
verdict on its last line; `signoff run signoff/grenlo_bias.toml`,
`signoff/grenlo_lna.toml` and `signoff/grenlo_mixload.toml` check each drawn leaf (DRC, LVS,
extraction and its own rows). Only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list `signoff/pending`; it is not a sign-off.

## Documents

- `doc/datasheet.md`: the datasheet, every figure with its source (model, schematic or
  extracted) and the run that made it.
- `doc/design_review.rst`: each design-review finding, its failing case, severity, fix or
  reason for none, and the test or run that covers it.
- `doc/failures.md`: each design failure met, its cause and its fix.
- `doc/grenlo_seq.md`: the wake sequencer, its bench and its flow.
- `design/bias_notes.md`, `design/lna_notes.md`: the sizing records.
