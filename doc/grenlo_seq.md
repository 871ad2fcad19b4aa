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

The flow and the co-simulation take these defaults, so the benches judge the defaults too: `seq`
instances the design with no overrides and holds 8 and 32 as its own expected values, and
`wake_seq` reads RDY's time from EN's rise at the pins (`rdy_us`, design review W10).

## Timing
Every register runs on the clock's falling edge (below). Counting the falling clock edges after
`rx_on` rises (with `rst_n` high) as 1, 2, 3, ...:

- edges 1 and 2 release the clear through a two-flop synchroniser; on edge 3 `en_q` rises
  and `pchg_q` with it;
- `pchg` is high from edge 3 to edge 11: PCHG_CYCLES = 8 clocks, PCHG_START = 0;
- `rdy` rises on edge 35, RDY_CYCLES = 32 clocks after `en`, and stays high;
- `en = en_q & rx_on` and `pchg = pchg_q & rx_on`: a fall of `rx_on` takes both low at once,
  with no clock (design review F6).

With `rx_on` from the radio's flop, just after a rising edge, `en` rises 2.5 clocks after it
(156 ns; 3 clocks with the rising-edge launch before). A rise of `rx_on` on a falling clock edge
may count that edge or not (the synchroniser's first flop resolves it): the whole sequence then
comes one clock later or not, never in part.

## The launch edge (design review W11, W12)
The radio's flops change `rx_on` (and `rst_n`) just after a rising edge: 0.1 to 12.5 ns after
it, as `flow/grenlo_seq.sdc` bounds them. With every register on the rising edge, as first
built, `rx_on` high for exactly three rising edges let `en_q` rise on the third while the
radio's flop dropped `rx_on` on the same edge, and the pins saw a pulse as long as the two
flops' difference: 50 ps on EN and PCHG (W11), and the same race cut RDY after 35 edges. On the
falling edge, `en_q`, `pchg_q` and `rdy` change half a clock away from every change of `rx_on`:
the shortest high pulse of EN, PCHG or RDY is half a clock plus the radio flop's delay, at least
31.25 ns. The same half clock puts the release of the clears (`rx_on` or `rst_n` rising) at
least 18.75 ns before the next falling edge and 31.35 ns after the last, so recovery and removal
hold with no repair and no false path (W12; the removal check had read 12.1 ns only because the
SDC gave the inputs one delay, 12.5 ns, for both bounds; with a 0.2 ns minimum it read -0.199 ns
on the rising-edge design, as the review found).

Its costs: the outputs have half a clock less to reach the macro and the radio (31.25 - 12.5 =
18.75 ns against the SDC's 12.5 ns output budget; worst setup slack 17.4 ns), and the flow puts
one clock inverter at each of the 11 flops (the kit has no falling-edge flop). RDY goes to the
radio on the falling edge too: the radio's rising edge samples it half a clock later.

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
   falling edge that the sequencer samples, whatever the clock did in between.
3. Only the synchroniser's first flop can see the release near a clock edge: every other
   register holds its cleared value until `sync[1]` is high, so none of them can go
   metastable on the release.

With the clear on `rx_on`, the AND gates on `en` and `pchg` are redundant in logic (a bench
run with either gate removed passes; with the falling-edge RTL and bench, the `en` gate removed
in a copy under build/h2/noand gave `failures = 0`); they stay, as the architecture states them,
so that power-down does not rest on the flops' clear alone.

## PCHG's length
PCHG_CYCLES = 8 (500 ns) is set from the generator's slowest start: the generator alone settles
within 2 % in 0.25 / 0.30 / 0.19 us at tt / ss_cold / ff_hot after its EN edge (`signoff run
signoff/grenlo_bias.toml`, row `bias_settle`, extracted), so PCHG must last at least 5 clocks
(0.31 us) to hold the gate until VBIAS is there at ss_cold; 8 clocks leave 0.2 us of margin, and
the clamp's release then finds the generator settled (row `release_error`, at most 1.9 mV at
the five corners, `signoff run signoff/grenlo.toml`). A longer PCHG only delays the release: the
wake is counted to I(LNA)'s last exit from its 2 % band, which the release must not cause.

## The bench (`seq`: command bench, no corners; rows seq_bench, seq_reset)
`rtl/grenlo_seq_tb.sv`, compiled and run by `grenlo/seq.py` (iverilog -g2012, vvp). It instances
`grenlo_seq` with no parameter overrides and holds its own expected values, EXPECT_PCHG_CYCLES = 8
and EXPECT_RDY_CYCLES = 32 (W10): a slip in the RTL's defaults fails it. Its reference model is
written from the timing above, not from the RTL: released while `rst_n` and `rx_on` are high,
outputs as functions of the count of falling clock edges since the release, all low out of
release. A sampler compares the outputs with it every 0.5 ns (allowing each output 1 ns after a
stimulus or clock edge); en, pchg and rdy must be low 1 ns after every fall of `rx_on` or
`rst_n`; and, measured on the outputs alone, pchg rises with en and lasts exactly 8 clock edges
unless cut, and rdy rises 32 edges after en. Every high pulse of en, pchg and rdy over the whole
run must last at least half a clock, 31.25 ns (W11): the design changes its outputs only on the
falling edge and the radio changes `rx_on` only just after the rising edge, so a shorter pulse
can only be a race between the two, which reaches the macro's EN and PCHG through the buffers as
a partial pulse (a generator or a clamp neither on nor off). Each case also checks its count of
en rises, full pchg pulses and rdy rises. Cases:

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
  two clocks (EN never rises), and a 10 ns low while receiving at each phase;
- windows from the radio's flop (W11): `rx_on` rises and falls d = 0.05, 1, 5, 12.5, 20 and 30 ns
  after a rising edge and stays high for exactly 2, 3, 4, 10, 11, 34 and 35 rising edges: each
  window cuts en (3, 4), pchg (10) or rdy (35) half a clock plus d after it rose, or ends just
  before one could rise (2, 34), or lets pchg end by itself (11).

The bench ends a hung run with `$fatal` by a limit of simulated time (1 ms; it needs 215 us)
and of output events within one time step (1000); `grenlo/seq.py` then fails with no figure,
as on a compile error, a missing or unparsed line.

Results (`signoff sim signoff/grenlo.toml seq --out build/h2/seq -j 1`): `failures = 0`,
`unknown_outputs = 0`, shortest high pulse 31.30 ns (d = 0.05 ns). Planted faults, each applied
with `patch -p1` to a copy of the RTL and run by `grenlo.seq.main` there:

- `tests/faults/seq_no_async_clear.patch` (build/h2/nacopy): `failures = 146`, in every
  stopped-clock case and in every case where `rdy` must fall with `rx_on` (133 on the rising-edge
  RTL, this page's earlier figure). The patch now applies with fuzz 1: its context names the rising-edge `always_ff` line;
- `tests/faults/seq_rdy_default_slip.patch`, RDY_CYCLES' default 32 -> 31 (W10; build/h2/slipcopy):
  `failures = 136`, "rdy rose 31 clock edges after en" in every case with a full wake;
- the new bench on the rising-edge RTL of before (build/h2/old_rtl): 236 failures, of which 18 are
  pulses under half a clock on en, pchg and rdy in the windows from the radio's flop, the shortest
  0.05 ns (the others are the half clock by which its sequence precedes the falling-edge model).
  `tests/test_seq.py` keeps that case as a deliberate test bug on a copy.

## The co-simulated wake (`wake_seq`)
`grenlo/wakeseq.py` reads EN's rise just after the third *falling* clock edge after `rx_on`'s rise
(the launch edge), and checks each power-down on the sequencer's own VCD: EN, PCHG and RDY must
fall before any clock edge of either sense reaches the sequencer after `rx_on`'s fall there, less
d_cosim's 1 ns delay. The deck's clock gate shuts 1 ns after `rx_on` falls, while the clock is
high, and holds the clock high while it is stopped, so the sequencer sees no edge at all until the
restart, not even a falling one: a sequencer that rx_on clears only on an edge keeps RDY high
through the sleep and raises EN at once in the next wake, 4 sequence errors at tt (`signoff sim
signoff/grenlo.toml wake_seq --corner tt` on a copy with tests/faults/seq_no_async_clear.patch).
A gate that let the clock fall as it shut (an AND gate, the deck's first) gave the sequencer one
falling edge 1 ns after `rx_on`'s fall, on which such a sequencer cleared: the post still reads
that edge as a sequence error (`tests/test_wakeseq.py`), but the stopped clock is the deck's case. RDY's time from EN's
rise is `rdy_us` (32 clocks, 2.0 us; `rdy_error_ns` its departure), for a row of 2.0 us within half
a clock (W10). Every vector of the raw file is checked finite at every point before use (W2).

At tt (`signoff sim signoff/grenlo.toml wake_seq --corner tt --out build/h2/ws -j 1`; before the
repairs, build/h2/ws_before, with the rising-edge RTL and the post of before):

| Figure | Before | After |
|---|---|---|
| wake_us | 0.4313 | 0.4313 |
| pchg_ns | 499.98 | 499.98 |
| rdy_us (rdy_error_ns) | 1.9997 | 1.9997 (0.26) |
| rdy_margin_us | 1.568 | 1.568 |
| en_fall_ns / pchg_fall_ns / rdy_fall_ns | 2.95 / 3.05 / 2.70 | 2.95 / 3.05 / 2.70 |
| release_error_mv | 0.861 | 0.861 |
| ilna_off_ua / ilna_end_ua | 0.0117 / 0.0056 | 0.0117 / 0.0049 |
| sequence_errors | 0 | 0 |

With the planted faults in a copy of the project (build/h2/copy_*, `make
build/rtl/grenlo_seq_cosim.vvp` there): `seq_rdy_default_slip` reads `rdy_us = 1.9372`
(`rdy_error_ns = 62.8`), outside 2.0 us within half a clock; `seq_no_async_clear` reads
`sequence_errors = 1` ("first power-down: a clock edge reaches the sequencer at 11.0077 us before
its rdy fell") and `rdy_fall_ns = 3.7`: the gate's falling edge clears the faulty sequencer, so the
second wake no longer shows it (4 errors on the rising-edge RTL, as doc/design_review.rst records).

## The flow (`seq_flow`: command bench, no corners; rows seq_flow_violations, seq_flow_slack)
`flow/run.sh WORK` runs the kit's stock OpenROAD-flow-scripts (`$FLOW_HOME`, platform
ihp-sg13g2, Yosys with `read_slang`) on `flow/config.mk` and `flow/grenlo_seq.sdc` into WORK,
then the KLayout DRC of the final GDS with the kit's `sg13g2_minimal` deck (the flow's `drc`
target), and `flow/report.tcl`, which reads the routed block with its RCX parasitics at both
Liberty corners. `grenlo/seqflow.py` runs it into `$SIGNOFF_DIR/flow` (`build/seq/flow` alone)
and reads the reports.

- Constraints: a 62.5 ns clock with 0.5 ns uncertainty; `rx_on` and `rst_n` arrive from the
  radio's flops between 0.1 ns (the kit's fastest flop, `sg13g2_dfrbpq_1`, clock to Q at the fast
  corner into 1 fF: 0.106 ns) and 12.5 ns (a fifth of the period) after the rising edge (W12),
  `en pchg rdy` leave 12.5 ns before it, driven by `sg13g2_buf_1` and loading 10 fF (sizing
  estimate); `set_timing_derate -early 0.95 -late 1.05`.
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
  recovery and removal), setup and hold, at slow and fast. Each timing section must hold exactly
  its header and one slack for each of the two groups; any other line fails (W13).
- The router's DRC count is read twice, from `5_route_drc.rpt` and from `5_2_route.json`'s own
  `detailedroute__route__drc_errors`; a missing count or the two apart fails (W5).

Results (`signoff sim signoff/grenlo.toml seq_flow --out build/h2/sf -j 2`; in brackets the
rising-edge design of before, from this page's earlier table, run build/seq/flow1, and its log
excerpt `tests/cases/seq_flow/grenlo_seq_signoff.log`; the worst hold path is named from the
flow's own `6_finish.rpt`):

| Figure | Value |
|---|---|
| violations (router DRC, antenna, KLayout local rules, electrical) | 0 (0, 0, 0, 0) [0] |
| chip density rules read on the block alone, not counted | 15 [15] |
| worst setup slack, slow / fast, group clk | 17.38 / 17.89 ns (outputs launched on the falling edge through the 12.5 ns budget) [36.57 / 36.82] |
| recovery slack (setup, group asynchronous), slow / fast | 17.42 / 17.94 ns [48.66 / 49.18] |
| worst hold slack, slow / fast, group clk | 1.046 / 0.156 ns (the counter's own flop, count[4] to count[4]) [1.045 / 0.156] |
| removal slack (hold, group asynchronous), slow / fast | 31.09 / 30.93 ns, minimum input delay 0.1 ns [12.29 / 12.10, minimum 12.5 ns] |
| slack_ns | 0.156 ns [0.156] |
| standard cells (fill excluded) | 79, 1341 um2: 11 flops, 12 inverters (one at each flop's clock, from synthesis's one), 23 hold-delay cells added at the fast corner [68, 1281 um2] |
| die | 115 x 115 um (13225 um2) |

![grenlo_seq routed](grenlo_seq_layout.png)

`doc/grenlo_seq_layout.png`: the routed block (`$PYTHON_EXE doc/layout_png.py` on the
`6_final.gds` of the run build/h2/sf above, the command of `make seq-png`; TopMetal power ring
and fill layers hidden).
