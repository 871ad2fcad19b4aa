# Grenlo

Grenlo is a 2.45 GHz low-noise amplifier hard macro for an IEEE 802.15.4 receiver on
IHP SG13G2 (sg13_lv devices, 1.2 V ± 10 %, -40 to 85 °C, untrimmed). It is an
inductively degenerated cascode whose gate bias comes from a constant-gm generator with
an NMOS in triode as its resistor, so that the gain holds within 3 dB over process,
supply and temperature. It powers down to leakage with one enable pin and wakes in
under 2 µs with the help of a pre-charge clamp on the gate node. It drives the mixer's
input pair directly.

This is the first cut: schematics (xschem leaf cells, SPICE above them), simulated at
every corner of the specification by `signoff`. Layout, the Verilog-A model, the wake
sequencer RTL, the recorded restoring-voltage sweep and the mismatch run are not built
yet; `signoff/pending` lists them.

## Block diagram

```
             EN ──────────────┬──────────────────────────────┐
   rx_on ─► grenlo_seq ─ PCHG ─┼──────────────┐               │      (grenlo_seq: not built yet)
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
| `grenlo_bias` | `cells/grenlo_bias.sch` (written by `design/gen_bias_sch.py` from `design/bias_design.py`) | constant-gm generator: PMOS mirror over NM1 (diode) and NM2 (16 × W) with NM3, an NMOS in triode, as NM2's source resistor; NM3's gate is the replica diode NM4; VBIAS is the output diode NM5 at four unit currents; VCAS from a diode stack; start-up; power-down |
| `grenlo_lna` | `cells/grenlo_lna.sch` | M1 (300/0.2 µm) and cascode M2, Cin 7.57 pF, Cex, Rb 10 kΩ rppd, pre-charge clamp, EN pull-down, Rsh and Ct for a loaded Q of 3, Cout |
| `grenlo_mixload` | `cells/grenlo_mixload.sch` | the load: a transistor copy of the mixer's input pair (simulated, never drawn) |
| `grenlo_coil` | `spice/coil.spice` | lumped coil, L in series with R = 2π·F0·L/Q, Q = 10 |
| `grenlo` | `spice/grenlo.spice` | the macro: generator + core (`grenlo_core`: LNA, Lg 4.43 nH, Ls 1.83 nH, Ld 9.0 nH, and the 0 V probe VLNA in series with Ls) |

## Results

Every figure below is from one sign-off run, `make` (`signoff run signoff/grenlo.toml`,
verdict SIGNOFF OPEN) of this commit's sources on 2026-12-21, simulated on the schematic
netlists at the five corners of the limits file (RF rows at -40/27/85 C x 1.08/1.2/1.32 V
at each). The tt column is at 27 C and 1.2 V (pd_current at 85 C); "Worst" is over every
corner and point. Each row's bench runs alone with
`signoff sim signoff/grenlo.toml BENCH --corner tt`. The first table holds the
specification's rows, the second the project's (design review F1, F4, F5).

| Row | Limit | tt 27 C 1.2 V | Worst | Where | Spread | Unit | Bench |
|---|---|---|---|---|---|---|---|
| gain | >= 10 | 18.04 | 17.23 | ff_hot temp=-40 vdd=1.08 | 1.38 | dB | rf |
| gain_highest | <= 100 | 18.04 | 18.61 | ss_cold temp=-40 vdd=1.32 | 1.38 | dB | rf |
| nf | <= 5 | 1.954 | 2.309 | ss_cold temp=85 vdd=1.08 | 0.702 | dB | rf |
| s11 | <= -7 | -23.19 | -20.6 | ss_cold temp=-40 vdd=1.32 | 5.47 | dB | rf |
| s11_stretch | <= -10 | -23.19 | -20.6 | ss_cold temp=-40 vdd=1.32 | 5.47 | dB | rf |
| wake | <= 2 | 0.7841 | 0.7891 | ss_cold | 0.0132 | us | wake |
| startup_ramp | none | 8.899 | — | — | 1.06 | us | ramp |
| pd_current | <= 1 | 0.1384 (temp=85) | 0.5447 | ff_hot temp=85 | 0.518 | uA | pd |
| power | <= 6 | 3.378 | 3.378 | tt | 0 | mW | power |
| gain_fixed_bias_lowest | >= -100 | 18.04 | 14.36 | ss_cold temp=-40 vdd=1.08 | 4.35 | dB | rf_fixed |
| gain_fixed_bias_highest | <= 100 | 18.04 | 18.71 | fs temp=27 vdd=1.32 | 4.35 | dB | rf_fixed |
| model_gain | <= 0.5 | not measured | — | — | — | | model |

| Row | Limit | tt 27 C 1.2 V | Worst | Where | Spread | Unit | Bench |
|---|---|---|---|---|---|---|---|
| bias_loop_crossings | >= 1 <= 1 | 1 | 1 | ff_hot temp=-40 vdd=1.08 | 0 | count | bias_loop |
| bias_loop_gain | <= 0.6 | 0.7638 | 0.7806 | ff_hot temp=-40 vdd=1.32 | 0.0538 | A/A | bias_loop |
| bias_op_agreement | <= 1 | 2.456e-08 | 0.002107 | fs temp=85 vdd=1.08 | 0.00211 | mV | bias_loop |
| clamp_release | <= 20 | 4.364 | 5.121 | fs | 2.79 | mV | wake |
| wake_budget | <= 1 | 0.7841 | 0.7891 | ss_cold | 0.0132 | us | wake |
| wake_en_glitch | <= 1 | 0.7841 | 0.7891 | ss_cold | 0.0133 | us | wake_glitch |
| clamp_release_en_glitch | <= 20 | 4.366 | 5.118 | fs | 2.78 | mV | wake_glitch |
| input_resonance | >= 2.4 <= 2.5 | 2.479 | 2.479 | tt | 0 | GHz | input_match |

Gain spread over all 45 points (goal `gain_spread_db`, limit 3 dB): **1.38 dB** with the
generator's bias, against 4.35 dB with the gate bias held at its typical value
(`gain_spread_fixed_bias_db`); the 1.5 dB stretch is met with 0.12 dB to spare. The
gain's change over supply at one temperature is 0.21-0.42 dB a corner (`make table`),
over the 0.3 dB budget line of design review F3 at four corners (pending). What is not
met or not built stands in `signoff/pending`: the Verilog-A model (`model_gain`), the
generator's loop gain (0.73-0.78 against the review's 0.6), the layouts, the sequencer,
the recorded sweep and the mismatch run.

The plots are drawn by `doc/plots.py` (`make plots`) from that run, and the gain, S11
and NF against frequency from `signoff sim signoff/grenlo.toml rf_sweep --corner tt`.

![Gain, S11 and NF at tt](doc/rf_tt.png)
![Gain over corners, generator and constant bias](doc/gain_corners.png)
![Wake-up at tt](doc/wake_tt.png)

## Commands

    make          # netlists, the sign-off run (signoff run signoff/grenlo.toml), the results table
    make test     # pytest, then the sign-off run; fails on SIGNOFF FAIL or ERROR; prints signoff/pending

`make plots` redraws the datasheet's plots (`doc/*.png`) from the last sign-off run.
`make netlists` writes the xschem netlists of the leaf cells into `build/netlists/`.
CI runs `.ci/run`, which installs the Python packages the project imports and calls
`make test`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.2 V ± 10 %; the macro's own supply (the mixer's load has its own) |
| VSS | supply | ground |
| EN | input, CMOS | high: generator and LNA on; low: everything off, M1's gate and VCAS at VSS |
| PCHG | input, CMOS | high for 500 ns after EN rises: clamps M1's gate to VBIAS through a replica of the generator's output diode |
| RFIN | RF input | 50 Ω, through the gate coil Lg (outside the drawn core) |
| OUT | RF output | to the mixer's input pair, through Cout |

## Tools

The project needs ngspice, xschem, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11
with numpy (pytest for the tests, matplotlib for the plots), and `signoff`, the
project's sign-off command. `signoff run signoff/grenlo.toml` simulates every row of
the specification at every corner and prints its verdict on its last line: only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list `signoff/pending`; it is not a sign-off.

## Documents

- `doc/datasheet.md`: every figure with its source.
- `doc/review.md`: each design-review finding, the test or run that covers it, its state.
- `doc/failures.md`: each design failure met, its cause and its fix.
- `doc/grenlo_seq.md`: the wake sequencer's description and rules (not built yet).
- `design/bias_notes.md`, `design/lna_notes.md`: the sizing records.
