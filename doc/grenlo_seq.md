# grenlo_seq: the wake sequencer (description; not built yet)

`grenlo_seq` is the SystemVerilog wake sequencer of the architecture (ports `clk rst_n
rx_on en pchg rdy`, the radio's 16 MHz clock). It is the third stage of the plan and is
not written yet; it stands in `signoff/pending` under the key `grenlo_seq`. Until it is
co-simulated through d_cosim, the `wake` bench drives EN and PCHG as PWL sources with the
timing below.

## Timing
- On a rising edge of `rx_on` (from a flop, glitch-free), registered `en_q` rises and
  `pchg_q` is high for PCHG_CYCLES = 8 clocks (500 ns), starting PCHG_START = 0 clocks
  after; `rdy` rises RDY_CYCLES = 32 clocks (2 us) after the edge.
- Outputs: `en = en_q & rx_on`, `pchg = pchg_q & rx_on`, so power-down never waits for a
  clock that the radio may have stopped (design review F6).
- `rst_n` clears every register asynchronously.

## PCHG's length
PCHG_CYCLES = 8 (500 ns) is set from the generator's slowest start: the generator alone settles
within 2 % in 0.25 / 0.30 / 0.19 us at tt / ss_cold / ff_hot after its EN edge (`signoff run
signoff/grenlo_bias.toml`, row `bias_settle`, extracted), so PCHG must last at least 5 clocks
(0.31 us) to hold the gate until VBIAS is there at ss_cold; 8 clocks leave 0.2 us of margin, and
the clamp's release then finds the generator settled (row `release_error`, at most 1.9 mV at
the five corners, `signoff run signoff/grenlo.toml`). A longer PCHG only delays the release: the
wake is counted to I(LNA)'s last exit from its 2 % band, which the release must not cause.

## Rules the RTL must keep
1. **rx_on low clears all state at once.** The radio may stop the clock in the same
   moment as it drops `rx_on`. `rx_on` low therefore clears `en_q`, `pchg_q`, `rdy`, the
   cycle counter and the edge detector asynchronously, exactly as `rst_n` does; the
   release of that clear is synchronised to `clk` (two flops), so that the first clock
   after a wake sees a clean rising edge. Without it, a stopped-clock sleep leaves
   `en_q = rdy = 1`: when a sleep timer raises `rx_on` again before the clock restarts,
   EN rises at once, no PCHG pulse is given, the 2 us count never runs, and RDY reads
   ready while the generator is still starting (second review of the plan, case 1).
2. RDY is low from any fall of `rx_on` until RDY_CYCLES clocks after the next rising
   edge that the sequencer samples, whatever the clock did in between.

## Cases its bench must hold (`seq`, command bench, no corners)
- clock stops on the fall of `rx_on`: EN and PCHG low within 1 ns (F6);
- clock stops inside PCHG: PCHG low within 1 ns (F6);
- stopped-clock sleep and wake: receiving (`rx_on = 1`, `rdy = 1`), `rx_on` falls and the
  clock stops before another edge, `rx_on` rises again before the clock restarts; RDY
  stays low throughout sleep and until 32 clocks after the restart, PCHG gives its full
  8-clock pulse after the restart (case 1);
- EN dropped for one clock during PCHG (F5).
