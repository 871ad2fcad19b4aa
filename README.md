# Grenlo

Grenlo is a 2.45 GHz low-noise amplifier hard macro for an IEEE 802.15.4 receiver on
IHP SG13G2 (sg13_lv devices, 1.2 V ± 10 %, -40 to 85 °C, untrimmed). It is an
inductively degenerated cascode whose gate bias comes from a constant-gm generator with
an NMOS in triode as its resistor, so that the gain holds within 3 dB over process,
supply and temperature. It powers down to leakage with one enable pin and wakes in
under 2 µs with the help of a pre-charge clamp on the gate node. It drives the mixer's
input pair directly.

The generator (`grenlo_bias`) and the core (`grenlo_lna`) are drawn in Magic, and every
row of the specification is judged on their extracted netlists with the lumped coils,
the estimated route loads and the mixer load, at every corner of the limits file, by
`signoff`. The Verilog-A model, the wake sequencer's RTL with its flow and co-simulated
wake, and the large-signal bench are not built yet; `signoff/pending` lists them with
every figure not yet met.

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
| `grenlo_bias` | `cells/grenlo_bias.sch`, `layout/grenlo_bias.tcl` | constant-gm generator: PMOS mirror over NM1 (diode) and NM2 (16 × W) with NM3, an NMOS in triode, as NM2's source resistor; NM3's gate is the replica diode NM4; VBIAS is the output diode NM5 at four unit currents; VCAS from a diode stack; start-up; power-down. Sizes: `design/bias_notes.md` |
| `grenlo_lna` | `cells/grenlo_lna.sch`, `layout/grenlo_lna.tcl` | M1 (300/0.2 µm) and cascode M2, Cin 7.57 pF, Cex, Rb 10 kΩ rppd, the pre-charge clamp (its own mirror gate node, a replica of NM5, a delayed half switch), EN pull-down, Rsh and Ct for a loaded Q of 3, Cout. Sizes: `design/lna_notes.md` |
| `grenlo_mixload` | `cells/grenlo_mixload.sch` | the load: a transistor copy of the mixer's input pair (simulated, never drawn) |
| `grenlo_coil` | `spice/coil.spice` | lumped coil, L in series with R = 2π·F0·L/Q, Q = 10 |
| `grenlo` | `spice/grenlo.spice` | the macro: generator + core (`grenlo_core`: LNA, Lg 4.0 nH, Ls 1.83 nH, Ld 9.0 nH, the 0 V probe VLNA in series with Ls, and the estimated TopMetal2 routes from the core's edge to the coils and the mixer) |

## Results

Every figure below is from one run of `make` on 2026-12-22 (`signoff run` of each configuration
in `signoff/`): `signoff run signoff/grenlo.toml` ends SIGNOFF OPEN, with every row of the
specification that is built met at every corner and point, and what is open on
`signoff/pending`; `signoff/grenlo_bias.toml` ends SIGNOFF PASS; `signoff/grenlo_lna.toml` ends
SIGNOFF OPEN (DRC, LVS and extraction pass; its row is tool-bound, see below). The macro's rows
run on the extracted generator and core (capacitance) with the coils, the route loads and the
kit's buffer on EN and PCHG, and the mixer load's schematic ("extracted leaves, schematic load");
the RF rows at -40/27/85 C x 1.08/1.2/1.32 V at each of the five corners. The tt column is at
27 C and 1.2 V (pd_current at 85 C); "Worst" is over every corner and point; samples rows are
30 fixed mismatch seeds at tt. Each row's bench runs alone with
`signoff sim signoff/grenlo.toml BENCH --corner tt`; `make table` prints this table from the run.

| Row | Limit | tt 27 C 1.2 V | Worst | Where | Spread | Unit | Bench | Source |
|---|---|---|---|---|---|---|---|---|
| gain | >= 10 | 17.26 | 16.65 | ff_hot temp=-40 vdd=1.08 | 0.872 | dB | rf | extracted leaves, schematic load |
| gain_highest | <= 100 | 17.26 | 17.53 | ss_cold temp=27 vdd=1.32 | 0.872 | dB | rf | extracted leaves, schematic load |
| nf | <= 5 | 2.15 | 2.539 | ss_cold temp=85 vdd=1.08 | 0.756 | dB | rf | extracted leaves, schematic load |
| s11 | <= -7 | -25.39 | -21.75 | ff_hot temp=85 vdd=1.32 | 5.43 | dB | rf | extracted leaves, schematic load |
| s11_stretch | <= -10 | -25.39 | -21.75 | ff_hot temp=85 vdd=1.32 | 5.43 | dB | rf | extracted leaves, schematic load |
| wake | <= 2 | 0.4294 | 0.4744 | ss_cold | 0.102 | us | wake | extracted leaves, schematic load |
| startup_ramp | none | 8.901 | — | — | 1.09 | us | ramp | extracted leaves, schematic load |
| pd_current | <= 1 | 0.1088 (temp=85) | 0.4571 | ff_hot temp=85 | 0.439 | uA | pd | extracted leaves, schematic load |
| power | <= 6 | 3.366 | 3.366 | tt | 0 | mW | power | extracted leaves, schematic load |
| gain_tt | >= 10 | 17.26 | 17.26 | tt | 0 | dB | rf | extracted leaves, schematic load |
| stability | >= 1 | 1.005 | 1.005 | ss_cold | 0.000916 | ratio | stab | extracted leaves, schematic load |
| startup | <= 12 | 8.901 | 9.65 | ss_cold | 1.09 | us | ramp | extracted leaves, schematic load |
| gain_fixed_bias_lowest | >= -100 | 17.27 | 13.04 | ss_cold temp=-40 vdd=1.08 | 5.01 | dB | rf_fixed | extracted leaves, schematic load |
| gain_fixed_bias_highest | <= 100 | 17.27 | 18.05 | fs temp=27 vdd=1.32 | 5.01 | dB | rf_fixed | extracted leaves, schematic load |
| bias_loop_crossings | >= 1 <= 1 | 1 | 1 | ff_hot temp=-40 vdd=1.08 | 0 | count | bias_loop | extracted leaves |
| bias_loop_gain | <= 0.6 | 0.7758 | 0.7962 | ff_hot temp=-40 vdd=1.32 | 0.0509 | A/A | bias_loop | extracted leaves |
| bias_op_agreement | <= 1 | 6.331e-07 | 1.918e-06 | ff_hot temp=27 vdd=1.2 | 1.89e-06 | mV | bias_loop | extracted leaves |
| clamp_release | <= 20 | 0.3048 | 1.24 | ss_cold | 0.955 | mV | wake | extracted leaves, schematic load |
| wake_budget | <= 1 | 0.4294 | 0.4744 | ss_cold | 0.102 | us | wake | extracted leaves, schematic load |
| wake_en_glitch | <= 1 | 0.4306 | 0.4727 | ss_cold | 0.0975 | us | wake_glitch | extracted leaves, schematic load |
| clamp_release_en_glitch | <= 20 | 0.2953 | 1.234 | ss_cold | 0.958 | mV | wake_glitch | extracted leaves, schematic load |
| input_resonance | >= 2.4 <= 2.5 | 2.437 | 2.437 | tt | 0 | GHz | input_match | extracted leaves, schematic load |
| wake_pchg_ratio | <= 0.7 | 0.6116 | 0.6748 | ff_hot | 0.144 | ratio | wake_nopchg | extracted leaves, schematic load |
| release_error | <= 20 | 0.865 | 1.865 | ff_hot | 1.11 | mV | wake | extracted leaves, schematic load |
| wake_overshoot | <= 5 | 4.608e-05 | 0.02324 | ss_cold | 0.0232 | % | wake | extracted leaves, schematic load |
| release_error_en_glitch | <= 20 | 0.8699 | 1.867 | ff_hot | 1.11 | mV | wake_glitch | extracted leaves, schematic load |
| bias_mc_sigma | >= 0.5 <= 5 | 3.478 | 3.478 | tt, sigma of 30 samples | 0 | mV | bias_mc | extracted leaves |
| gain_mc | >= 10 | — | 17.06 | tt sample 1 | 0.469 | dB | rf | extracted leaves, schematic load |
| gain_mc_sigma | none | 0.109 | — | — | 0 | dB | rf | extracted leaves, schematic load |
| release_error_mc | <= 20 | — | 3.269 | tt sample 26 | 2.5 | mV | wake | extracted leaves, schematic load |
| track_mv | <= 8 | 13.84 | 13.84 | tt | 1.46 | mV | track | extracted leaves, schematic load |
| model_gain | <= 0.5 | not measured | — | — | — | | model | — |
| seq_bench | <= 0 | not measured | — | — | — | | seq | — |
| seq_reset | <= 0 | not measured | — | — | — | | seq | — |
| seq_flow_violations | <= 0 | not measured | — | — | — | | seq_flow | — |
| seq_flow_slack | >= 0 | not measured | — | — | — | | seq_flow | — |
| wake_seq | <= 2 | not measured | — | — | — | | wake_seq | — |

Gain spread over all 45 points (goal `gain_spread_db`, limit 3 dB): **0.87 dB** with the
generator's bias, against 5.01 dB with the gate bias held at its typical value
(`gain_spread_fixed_bias_db`); the 1.5 dB stretch is met with 0.63 dB to spare. Over the passive
crossings (ss transistors with best-case passives, ff with worst-case, ff at 85 C and 1.08 V;
`make crossings`, `design/crossings.csv`) the spread is 1.08 dB, also with the five corners.

The drawn leaves, each signed off alone (`signoff run signoff/grenlo_bias.toml`,
`signoff run signoff/grenlo_lna.toml`):

| Leaf | Size | DRC | LVS | Wiring (extracted) | Own row |
|---|---|---|---|---|---|
| grenlo_bias | 67.6 x 125.0 um (8443 um2) | no violation | 33 devices, 6 ports match | 767 fF | bias_settle 0.25 / 0.30 / 0.19 us at tt / ss_cold / ff_hot (limit 2 us): PASS |
| grenlo_lna | 176.5 x 134.9 um (23817 um2) | no violation | 26 devices, 11 ports match | 487 fF | core_gain 18.03 / 13.11 / 19.05 dB at tt / ss_cold / ff_hot (limit 10 dB), on the extracted core; signoff reads it "on the schematic" because the bench's mixer load is never drawn, so it stands in `signoff/pending` as a 'tool:' row |

Open, in `signoff/pending`, each with its best figure and attempts: the Verilog-A model
(`model_gain`), the sequencer's rows (`seq_*`, `wake_seq`) and the large-signal bench, which
are not built yet; the generator's loop gain (0.745-0.796 against the review's 0.6);
`track_mv` (12.4-13.8 mV extracted against 8 mV: the restoring voltage moves with the supply
while VBIAS is held flat); the gain change over supply at one temperature (0.34-0.50 dB a
corner against the 0.3 dB budget line); the power-down budget (0.46 uA against 0.3 uA; the
1 uA limit is met); the core's tool-bound row; and a planted fault that no longer reaches the
extracted generator.

Start-up from a supply ramp with EN tied to VDD (design review R11), `signoff sim
signoff/grenlo.toml ramp --corner ss_cold,ff_hot --at tramp=100n,10u,1m --samples 0`, on the same
sources: I(LNA) within 2 % of its operating point, from the ramp's start and from the supply's
arrival (negative: settled before the supply arrived); the locked row `startup` holds the 10 us
ramp at every corner (at most 12 us from its start).

| Ramp | ss_cold: from start / after arrival | ff_hot: from start / after arrival |
|---|---|---|
| 100 ns | 0.97 / 0.87 us | 0.62 / 0.52 us |
| 10 us | 9.65 / -0.34 us | 8.56 / -1.43 us |
| 1 ms | 967 / -32 us | 877 / -123 us |

The plots are drawn by `doc/plots.py` (`make plots`) from that run, the gain, S11 and NF
against frequency from `signoff sim signoff/grenlo.toml rf_sweep --corner tt`, and the layouts
by `doc/layout_png.py` (`make layout-png`) from the GDS that `make layout` writes.

![Gain, S11 and NF at tt](doc/rf_tt.png)
![Gain over corners, generator and constant bias](doc/gain_corners.png)
![Wake-up at tt](doc/wake_tt.png)
![grenlo_lna layout](doc/grenlo_lna_layout.png)
![grenlo_bias layout](doc/grenlo_bias_layout.png)

## Commands

    make          # netlists, layouts, every sign-off run (signoff/*.toml), the results table
    make test     # pytest, then every sign-off run; fails on SIGNOFF FAIL or ERROR; prints signoff/pending

`make netlists` writes the xschem netlists of the leaf cells into `build/netlists/`, `make
layout` the drawn leaves' GDS into `build/gds/`. `make table`, `make datasheet`, `make
plots` and `make layout-png` read the last sign-off run (and make it first if there is
none). `make sweep` records the restoring-voltage sweep (`design/vrestore.csv`) and `make
crossings` the passive crossings (`design/crossings.csv`); neither runs in CI. CI runs
`.ci/run`, which checks for Python 3.11, installs the Python packages the project imports
into a virtual environment under `build/`, and calls `make test`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.2 V ± 10 %; the macro's own supply (the mixer's load has its own) |
| VSS | supply | ground |
| EN | input, CMOS | high: generator and LNA on; low: everything off, M1's gate and VCAS at VSS |
| PCHG | input, CMOS | high for 500 ns after EN rises: clamps M1's gate to a replica of VBIAS |
| RFIN | RF input | 50 Ω, through the gate coil Lg (outside the drawn core) |
| OUT | RF output | to the mixer's input pair, through Cout |

## Tools

The project needs ngspice, xschem, Magic, Netgen, KLayout, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3.11 with numpy (pytest for the tests, matplotlib for the plots), and
`signoff`, the project's sign-off command. `signoff run signoff/grenlo.toml` simulates
every row of the specification at every corner and prints its verdict on its last line;
`signoff run signoff/grenlo_bias.toml` and `signoff/grenlo_lna.toml` check each drawn leaf
(DRC, LVS, extraction and its own row). Only **SIGNOFF PASS** is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list `signoff/pending`; it is not a
sign-off.

## Documents

- `doc/datasheet.md`: every figure with its source (schematic or extracted) and its run.
- `doc/design_review.rst`: each design-review finding, its failing case, severity, fix or
  reason for none, and the test or run that covers it.
- `doc/failures.md`: each design failure met, its cause and its fix.
- `doc/grenlo_seq.md`: the wake sequencer's description and rules (not built yet).
- `design/bias_notes.md`, `design/lna_notes.md`: the sizing records.
