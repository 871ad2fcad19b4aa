# Design review table

Each finding of the design review of the plan (F1-F10, "Design review of the
architecture"), and each case of the second review of the plan, with the test or run
that covers it and its state. Figures are from the sign-off run `signoff run
signoff/grenlo.toml` (`make`) of this commit's sources, on the schematic netlists; the
per-corner supply figures are printed by `make table` from that run. "Met" means the
named run or test was run here in full and gave that result; "open" rows stand in
`signoff/pending`.

| # | Finding | Test or run that covers it | State |
|---|---|---|---|
| F1 | The generator's current is undefined (loop gain near 1) | Bench `bias_loop` (loop broken at VBP, current swept 1 nA-200 uA) at 5 corners x 3 T x 3 V, rows `bias_loop_crossings`, `bias_loop_gain`, `bias_op_agreement`; the `ramp` row `startup_ramp` at every corner | One non-zero crossing at all 45 points (met); `.op` from nodesets at zero and at twice the nominal current agree within 0.0021 mV (met); start-up from the supply ramp at every corner, 8.6-9.7 us from the ramp's start (shown). **Loop gain 0.727-0.781 against 0.6: missed, open**; three attempts recorded (`doc/failures.md` B6-B8): the one that met it (0.50-0.54) moved VBIAS by up to 20 mV at ss and ff and was not kept |
| F2 | sigma(VBIAS) needs matching-sized devices | Sizes in `design/bias_design.py`: NM1 30 um2, NM2 480 um2, NM3 96 um2, NM4 17.6 um2, unit PMOS 20 um2 at L 1 um, separate instances for matched devices; bench `bias_mc` (30 fixed seeds) | Sizes applied; **`bias_mc` not built: open** (pending `bias_mc`) |
| F3 | Supply neither compensated nor budgeted | VCAS from the generator's diode stack; cascodes on the generator's mirrors and on NM2; RF rows at 1.08/1.2/1.32 V at every corner; `make table` prints the gain change over supply at each corner | VBIAS moves 1.7 mV over 1.08-1.32 V at tt, 27 C (`design/bias_notes.md`, section 5). Gain spread 1.38 dB over everything (met, also the 1.5 dB stretch). **Gain change over supply at one temperature: tt 0.31, ss_cold 0.42, ff_hot 0.21, sf 0.31, fs 0.31 dB against the 0.3 dB budget line: missed at four corners, open** (pending `supply_spread`) |
| F4 | The input network and gain formula did not close | `cells/grenlo_lna.sch` (Cgs,tot, Cin), `spice/grenlo.spice` (Lg, Ls), bench `rf` at tt, bench `input_match` with row `input_resonance` | Cin 7.57 pF; Cgg(M1) 0.49 pF + Cex 0.30 pF = 0.79 pF (gate to source alone 0.55 pF: M1's Cgd lands gate to ground through the cascode node, `design/lna_notes.md` section 1); Lg 4.43 nH and Ls 1.83 nH, since that Miller share lowers wT,eff to 22e9 rad/s. rf at tt, 27 C, 1.2 V: gain 18.04 dB, NF 1.95 dB, S11 -23.2 dB; input network resonates at 2.479 GHz (met) |
| F5 | The pre-charge switch cannot pass VBIAS at 1.08 V | Rail-switched clamp in `cells/grenlo_lna.sch` (MPS at VDD, MPM copy of PM5 at gate VBP, MNR replica of the VBIAS diode NM5, MNS at VSS); benches `wake` and `wake_glitch` (EN dropped for one clock during PCHG) at every corner, rows `wake_budget` (1 us), `clamp_release` (20 mV), `wake_en_glitch`, `clamp_release_en_glitch` | Wake 0.776-0.789 us at every corner incl. ss_cold at 1.08 V (met); gate within 5.2 mV of VBIAS at the release of PCHG (met); the same with the EN glitch (met) |
| F6 | The macro cannot power down without a clock edge | `doc/grenlo_seq.md` (en = en_q & rx_on, pchg = pchg_q & rx_on, asynchronous clear); RTL bench cases "clock stops on rx_on fall", "clock stops inside pchg" | **Sequencer not built: open** (pending `grenlo_seq`); its rules and bench cases are written in `doc/grenlo_seq.md` |
| F7 | pd, power and wake could read wrong numbers | Own VDD source for the macro (`benches/fixture.spice`), 0 V probe VLNA in series with Ls (`spice/grenlo.spice`); `grenlo/settle.py` (last exit from the 2 % band, final = mean of the last 2 us of 8 us, drift over 0.5 % fails, short file fails); cases in `tests/cases/f7/` (overshoot, drift, reversed sign, truncated) read by `tests/test_f7_cases.py`; more cases in `tests/test_settle.py`, `tests/test_post.py`, `tests/test_rawfile.py` | Each case reads correctly or fails as it must (met, `make test`) |
| F8 | Signed figures against a lone max | `grenlo/corners.py` `abs_worst`; unit cases -15/-5/+5/+15 mV against 8 mV and +/-0.3, +/-0.7 dB against 0.5 dB in `tests/test_corners.py`; the `wake` post prints `clamp_error_mv` (judged) and `clamp_offset_mv` (signed); `track` and `model` benches | Unit cases pass (met); **`track` and `model` not built: open** (pending `sweep`, `model`) |
| F9 | RF benches would bias the macro powered down | EN and PCHG as DC sources in every bench but `wake` and `wake_glitch`; the rf post fails unless I(LNA) is 1-5 mA (`tests/test_rf.py`, I(LNA) = 0 fails); rf_fixed fails below 0.1 mA | rf at tt: I(LNA) 2.57 mA, gain 18.04 dB (met) |
| F10 | The model is fitted at 1.2 V but judged at 1.08 and 1.32 V | `model` bench with a supply term, held-out T and V | **Model not built: open** (pending `model`, `grenlo:spec:model_gain`) |

## Second review of the plan

Two cases, found by reading the plan; each was checked here by the shortest run that
shows it.

| Case | What it found | Test or run | State |
|---|---|---|---|
| 1 | The sequencer keeps stale state when the clock stops: after a stopped-clock sleep and a wake before the clock restarts, EN rises at once, PCHG gives no pulse and RDY reads ready while the generator starts | The sequencer is not built. Its description `doc/grenlo_seq.md` now makes rx_on low clear all its state asynchronously, with the release synchronised to clk, and names the stopped-clock sleep-and-wake case for its bench | **Not built yet: open** (pending `grenlo_seq`) |
| 2 | The wake row passes when the generator never starts: a flat, dead I(LNA) is "settled" in its own band at once, while the RF benches' `.op` finds the live solution | The `wake` and `ramp` decks solve their own operating point with EN high (as the RF benches bias the macro) and the post fails unless it lies within 1-5 mA; a run whose last 2 us are not within 2 % of it reads as not awake for the whole time observed; `power` fails unless I(LNA) is 1-5 mA. Planted fault `tests/faults/no_startup.patch` (start-up injectors disabled), `[[fault]]` on `spec:wake` | Without start-up, the sign-off run's fault reads wake 7.5 us at tt, ss_cold, sf and fs and 2.79 us at ff_hot, so the row fails; the clean design reads 0.78 us (fixed) |
