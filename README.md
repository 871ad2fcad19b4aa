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

RESULTS_PLACEHOLDER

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
