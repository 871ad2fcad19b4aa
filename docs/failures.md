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
