# grenlo_seq: the wake sequencer

`grenlo_seq` (`rtl/grenlo_seq.sv`, synthesisable SystemVerilog) wakes the Grenlo macro on the
radio's 16 MHz clock: it drives the macro's EN and PCHG pins and tells the radio when the LNA is
ready. It is checked by a self-checking Icarus bench (`seq`) and hardened by the kit's stock
OpenROAD flow (`seq_flow`); the `wake_seq` bench co-simulates it with the transistor macro.

## Ports and parameters

| Port | Dir | Function |
|---|---|---|
| `clk` | in | the radio's 16 MHz clock; it may stop at any time while `rx_on` is low, and also as `rx_on` falls |
| `rst_n` | in | asynchronous reset, active low |
| `rx_on` | in | receive window, from a flop of the radio (glitch-free) |
| `en` | out | to the macro's EN pin |
| `pchg` | out | to the macro's PCHG pin (gate pre-charge, design review F5) |
| `rdy` | out | the LNA has reached its operating point |

| Parameter | Value | Reason |
|---|---|---|
| `PCHG_CYCLES` | 8 (500 ns) | the generator's slowest start, below |
| `RDY_CYCLES` | 32 (2 us) | the specification's wake-up limit |

## Timing
Counting the rising clock edges after `rx_on` rises (with `rst_n` high) as 1, 2, 3, ...:

- edges 1 and 2 release the clear through a two-flop synchroniser; on edge 3 `en_q` rises
  and `pchg_q` with it;
- `pchg` is high from edge 3 to edge 11: PCHG_CYCLES = 8 clocks, PCHG_START = 0;
- `rdy` rises on edge 35, RDY_CYCLES = 32 clocks after `en`, and stays high;
- `en = en_q & rx_on` and `pchg = pchg_q & rx_on`: a fall of `rx_on` takes both low at once,
  with no clock (design review F6).

A rise of `rx_on` on a clock edge may count that edge or not (the synchroniser's first flop
resolves it): the whole sequence then comes one clock later or not, never in part.

## Rules the RTL keeps
1. **rx_on low clears all state at once.** The radio may stop the clock in the same moment as
   it drops `rx_on`. `rx_on` low therefore clears `en_q`, `pchg_q`, `rdy`, the cycle counter and
   the synchroniser asynchronously, exactly as `rst_n` does (`clr_n = rst_n & rx_on` on every
   register's clear); the release of that clear is synchronised to `clk` by two flops. Without
   it, a stopped-clock sleep leaves `en_q = rdy = 1`: when a sleep timer raises `rx_on` again
   before the clock restarts, EN rises at once, no PCHG pulse is given, the 2 us count never
   runs, and RDY reads ready while the generator is still starting (second review of the plan,
   case 1). The planted fault `tests/faults/seq_no_async_clear.patch` makes exactly this slip.
2. RDY is low from any fall of `rx_on` (or `rst_n`) until RDY_CYCLES clocks after the next
   rising edge that the sequencer samples, whatever the clock did in between.
3. Only the synchroniser's first flop can see the release near a clock edge: every other
   register holds its cleared value until `sync[1]` is high, so none of them can go
   metastable on the release.

With the clear on `rx_on`, the AND gates on `en` and `pchg` are redundant in logic (a bench
run with either gate removed passes); they stay, as the architecture states them, so that
power-down does not rest on the flops' clear alone.

## PCHG's length
PCHG_CYCLES = 8 (500 ns) is set from the generator's slowest start: the generator alone settles
within 2 % in 0.25 / 0.30 / 0.19 us at tt / ss_cold / ff_hot after its EN edge (`signoff run
signoff/grenlo_bias.toml`, row `bias_settle`, extracted), so PCHG must last at least 5 clocks
(0.31 us) to hold the gate until VBIAS is there at ss_cold; 8 clocks leave 0.2 us of margin, and
the clamp's release then finds the generator settled (row `release_error`, at most 1.9 mV at
the five corners, `signoff run signoff/grenlo.toml`). A longer PCHG only delays the release: the
wake is counted to I(LNA)'s last exit from its 2 % band, which the release must not cause.

## The bench (`seq`: command bench, no corners; rows seq_bench, seq_reset)
`rtl/grenlo_seq_tb.sv`, compiled and run by `grenlo/seq.py` (iverilog -g2012, vvp). Its
reference model is written from the timing above, not from the RTL: released while `rst_n` and
`rx_on` are high, outputs as functions of the count of clock edges since the release, all low
out of release. A sampler compares the outputs with it every 0.5 ns (allowing each output 1 ns
after a stimulus or clock edge); en, pchg and rdy must be low 1 ns after every fall of `rx_on`
or `rst_n`; and, measured on the outputs alone, pchg rises with en and lasts exactly 8 clock
edges unless cut, and rdy rises 32 edges after en. Each case also checks its count of en rises,
full pchg pulses and rdy rises. Cases:

- reset, with `rx_on` unknown at first: `unknown_outputs` counts every sample of an output at X
  or Z from 1 ns after the reset on;
- normal wake;
- `rx_on` dropped during PCHG for 5 clocks, then a full wake;
- EN dropped for one clock during PCHG (`rx_on` low for one period; F5): a full sequence again;
- the clock stops on `rx_on`'s fall, once at a high and once at a low clock level (F6);
- the clock stops inside PCHG, `rx_on` falls, then rises while the clock is still stopped
  (nothing may rise), the clock restarts: a full sequence;
- the stopped-clock sleep and wake of case 1, at two clock phases: receiving, `rx_on` falls and
  the clock stops, `rx_on` rises 3 us later, the clock restarts 1 us after that: RDY low
  throughout and until 32 clocks after the restart, a full 8-clock PCHG after the restart;
- `rst_n` pulsed during PCHG;
- `rx_on` rising and falling at 14 clock phases (0, 0.05, 1, 7.8, 15.6, 23.45, 31.2, 31.25,
  31.3, 39.05, 46.9, 54.7, 62, 62.45 ns after a rising edge), short highs of 10 ns, one and
  two clocks (EN never rises), and a 10 ns low while receiving at each phase.

The bench ends a hung run with `$fatal` by a limit of simulated time (1 ms; it needs 167 us)
and of output events within one time step (1000); `grenlo/seq.py` then fails with no figure,
as on a compile error, a missing or unparsed line.

Results (`signoff sim signoff/grenlo.toml seq --out build/seq/run1 -j 1`): `failures = 0`,
`unknown_outputs = 0`. With `tests/faults/seq_no_async_clear.patch` applied to a copy of the
tree (`python3 -m grenlo.seq`): `failures = 133`, in every stopped-clock case and in every case
where `rdy` must fall with `rx_on`.

## The flow (`seq_flow`: command bench, no corners; rows seq_flow_violations, seq_flow_slack)
`flow/run.sh WORK` runs the kit's stock OpenROAD-flow-scripts (`$FLOW_HOME`, platform
ihp-sg13g2, Yosys with `read_slang`) on `flow/config.mk` and `flow/grenlo_seq.sdc` into WORK,
then the KLayout DRC of the final GDS with the kit's `sg13g2_minimal` deck (the flow's `drc`
target), and `flow/report.tcl`, which reads the routed block with its RCX parasitics at both
Liberty corners. `grenlo/seqflow.py` runs it into `$SIGNOFF_DIR/flow` (`build/seq/flow` alone)
and reads the reports.

- Constraints: a 62.5 ns clock with 0.5 ns uncertainty; `rx_on` and `rst_n` arrive 12.5 ns
  after the clock edge (a fifth of the period, from the radio's flop), `en pchg rdy` leave
  12.5 ns before it, driven by `sg13g2_buf_1` and loading 10 fF (sizing estimate);
  `set_timing_derate -early 0.95 -late 1.05`.
- Corners: CORNERS = slow fast (sg13g2_stdcell slow 1.08 V 125 C, fast 1.32 V -40 C), repaired
  with 0.1 ns setup and hold margins.
- IHP settings: CTS_CLUSTER_SIZE = 8 and CTS_BUF_DISTANCE = 100 (Liberty's fanout limit of 8);
  tracks at 0.48 / 0.42 um on Metal1-Metal5 (`flow/make_tracks.tcl`) and a routing layer
  adjustment of 0.3 (`flow/fastroute.tcl`); FILL_CELLS without decap cells.
- Floorplan: die 115 x 115 um, core 80 x 80 um at 21 % utilisation: the stock power grid's
  TopMetal straps (offset 13.6 um, pitch 75.6 um) did not fit a 45 um core (PDN-0185).
- `violations` counts the router's DRC items, antenna nets and pins, KLayout's DRC items and
  max slew, capacitance and fanout violators. The deck's global density rules (Activ, GatPoly,
  Metal1-5, TopMetal1-2 density and fill coverage over 800 um tiles, its `densityRules` group)
  judge a whole chip after its fill; on the block alone they read its own density, which the
  flow cannot fill for Activ and GatPoly. They are printed as `density_rules`, not counted.
- `slack_ns` is the worst slack over every path group (clk and the asynchronous clears'
  recovery and removal), setup and hold, at slow and fast.

Results (`signoff sim signoff/grenlo.toml seq_flow --out build/seq/flow1 -j 2`):

| Figure | Value |
|---|---|
| violations (router DRC, antenna, KLayout local rules, electrical) | 0 (0, 0, 0, 0) |
| chip density rules read on the block alone, not counted | 15 |
| worst setup slack, slow / fast | 36.57 / 36.82 ns (output `en`, `pchg` through the 12.5 ns budget) |
| worst hold slack, slow / fast | 1.045 / 0.156 ns |
| slack_ns | 0.156 ns |
| standard cells (fill excluded) | 68, 1281 um2 (11 flops; 23 hold-delay cells added at the fast corner) |
| die | 115 x 115 um (13225 um2) |

![grenlo_seq routed](grenlo_seq_layout.png)

`doc/grenlo_seq_layout.png`: the routed block (`$PYTHON_EXE doc/layout_png.py` on the
flow's `6_final.gds`; TopMetal power ring and fill layers hidden).
