Grenlo design review table
==========================

Each finding of the design reviews of Grenlo, with its failing case, its severity, the fix or
the reason for none, the test or run that covers it, and its state. The findings are those of
the review of the architecture (F1-F10), the second review of the plan (cases 1 and 2), the
review of the first cut (R1-R12), the review of the stage 2 and 3 plan (P1-P3), those found in
the runs of the drawn and the whole macro (E1-E6), the review of the whole macro (W1-W13), and
the review of the drawn macro (D1-D4, C1, C2).

Figures are from the sign-off run ``signoff run signoff/grenlo.toml`` (``make``) of this
commit's sources, on the extracted netlists of the three drawn leaves (generator, core, mixer
load) with the coils and route loads, unless a row names another run; ``make table`` prints the
per-corner supply figures from that run. "Met" means that the named run or test was run in full
and gave that result; "open" rows stand in ``signoff/pending`` with their best figure.

Severity: **high**, a limit of the specification can be missed or read wrongly; **medium**, a
design budget, a project row or a check that guards one is missing or wrong; **low**, the record
or the documents.

.. list-table:: Review of the architecture
   :header-rows: 1
   :widths: 4 16 20 6 22 18 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - State
   * - F1
     - The generator's current is undefined
     - With NM4 at NM1's current density the balance holds at any current (loop gain near 1)
     - high
     - NM1/NM2 at IC 1-3, NM4 at IC >= 30, NM3 and NM4 L >= 1 um; start-up released on sensed
       current. The loop gain stays above 0.6: three attempts recorded (``doc/failures.md``
       B6-B8); the one that met it moved VBIAS by up to 20 mV and was not kept
     - bench ``bias_loop`` (loop broken at VBP, 1 nA-200 uA) at 5 corners x 3 T x 3 V, rows
       ``bias_loop_crossings``, ``bias_loop_gain``, ``bias_op_agreement``; ``ramp`` and the
       ``startup`` row at every corner
     - one crossing and one operating point at all 45 points (met); **loop gain 0.798-0.820
       against 0.6: out of reach**, judged so at the review of the drawn macro (``out_of_reach``
       with three attempts' records in ``design/attempts/``; pending ``bias_loop_gain``)
   * - F2
     - sigma(VBIAS) needs matching-sized devices
     - NM1 as a 1:100 copy of M1 gives sigma 12-30 mV
     - high
     - NM1-NM4 and PMOS pairs W*L >= 10 um2, separate instances; common-centroid NM1:NM2 with end
       dummies and interdigitated PMOS units in ``layout/grenlo_bias.tcl``
     - bench ``bias_mc``, 30 fixed seeds at tt, row ``bias_mc_sigma`` (0.5-5 mV)
     - met: sigma(VBIAS) 3.65 mV on the extracted generator
   * - F3
     - Supply neither compensated nor budgeted
     - M2's gate at VDD moves M1's VDS; VBIAS moves with supply
     - high
     - VCAS from the generator; cascodes on the generator's mirrors and on NM2 (VBIAS moves
       1.3-2.9 mV over 1.08-1.32 V, extracted, row ``vbias_supply``). The 0.3 dB supply line is not met: the change
       is the LNA's own (I(LNA) rises about 4 % over the supply through M2's drain), see R3
     - ``rf`` at 1.08/1.2/1.32 V at every corner; ``make table`` prints the change per corner
     - whole spread met (1.19 dB, goal ``gain_spread_db``); **supply line 0.25-0.43 dB against
       0.3: open** (pending ``supply_spread``)
   * - F4
     - The input network and gain formula did not close
     - Cin at 6 Cgs,tot needs Lg about 7.4 nH; the gain target is not reached
     - high
     - Cin 7.57 pF, Cgs,tot with Cex; Lg 4.43 nH and Ls 1.83 nH (M1's Cgd lowers wT,eff,
       ``design/lna_notes.md`` section 1)
     - ``rf`` at tt; bench ``input_match``, row ``input_resonance``
     - met (figures in the datasheet)
   * - F5
     - The pre-charge switch cannot pass VBIAS at 1.08 V
     - a mid-rail NMOS switch stops 0.15-0.25 V short at ss_cold
     - high
     - rail-switched clamp: a PMOS mirror copy of PM5 into MNR, a copy of NM5, with the NMOS
       switches MNS/MNSD at VSS; repaired again by R1
     - ``wake`` and ``wake_glitch`` at every corner, rows ``wake_budget``, ``clamp_release``,
       ``wake_en_glitch``, ``clamp_release_en_glitch``; the sequencer's bench ``seq`` drops EN for
       one clock during PCHG (rx_on low for a period: a full sequence follows); ``wake_seq`` at
       every corner with the sequencer's own drive (rows ``wake_seq``, ``wake_seq_release``)
     - met
   * - F6
     - The macro cannot power down without a clock edge
     - registered EN stays high when the clock stops on rx_on's fall
     - high
     - ``en = en_q & rx_on``, ``pchg = pchg_q & rx_on``, and rx_on low clears every register
       asynchronously, as rst_n does (``rtl/grenlo_seq.sv``, ``doc/grenlo_seq.md``)
     - bench ``seq`` (rows ``seq_bench``, ``seq_reset``): "clock stops on rx_on's fall" at a high and
       a low clock level, "clock stops inside pchg", en and pchg low 1 ns after every fall of rx_on;
       bench ``wake_seq``: a clock stopped during receive powers the macro down; planted fault
       ``tests/faults/seq_no_async_clear.patch`` fails ``seq_bench``
     - met (``seq``: 0 failures; the fault reads 146 on the falling-edge sequencer of W11)
   * - F7
     - pd, power and wake could read wrong numbers
     - a failed operating point, a short mean, a reversed sign, a shared supply, no I(M1) in an
       extracted netlist, an unsettled final value
     - high
     - own VDD source for the macro; 0 V probe VLNA in series with Ls; last exit from the 2 %
       band; final value the mean of the last 2 us; drift and short files fail
     - ``tests/cases/f7/`` read by ``tests/test_f7_cases.py``; ``tests/test_settle.py``,
       ``tests/test_post.py``, ``tests/test_rawfile.py``
     - met (``make test``)
   * - F8
     - Signed figures against a lone max
     - a -40 mV or -0.7 dB error reads as met
     - medium
     - judge max \|x\|, print the signed value under another name (``clamp_offset_mv``,
       ``track_offset_mv``)
     - unit cases in ``tests/test_corners.py`` and ``tests/test_track.py`` (-15/-5/+5/+15 mV) and in
       ``tests/test_model.py`` (+-0.3 dB pass, +-0.7 dB fail); ``track`` at every corner x 3 T x 3 V;
       ``model`` prints ``gain_error_signed_db`` beside ``gain_error_db``
     - cases met; ``track`` runs (see P1); ``model`` met
   * - F9
     - RF benches would bias the macro powered down
     - ``.op`` takes PWL sources at t = 0, where EN = 0
     - high
     - EN and PCHG as DC sources in every bench but the wake benches; the rf post fails unless
       I(LNA) is 1-5 mA
     - ``tests/test_rf.py`` (0 mA and 6 mA fail)
     - met
   * - F10
     - The model is fitted at 1.2 V but judged at 1.08 and 1.32 V
     - error 0.8-1.4 dB at ss_cold and ff_hot
     - high
     - supply term in the model (each figure first order in supply, second in temperature, one
       parameter set a corner, ``model/grenlo_lna.va``); fitted at 3 T x 3 V at each corner on the
       extracted leaves and judged at held-out -10/55 C x 1.14/1.26 V and the corner's own point
     - ``model`` bench at every corner, row ``model_gain`` (0.5 dB; target 0.3); fit tests in
       ``tests/test_model.py``; planted fault ``tests/faults/triode_length_slip.patch`` on the
       model's row ``model_temp_span``
     - met: largest error 0.016 dB (ss_cold), every corner's worst at 55 C, 1.14 V

.. list-table:: Second review of the plan
   :header-rows: 1
   :widths: 4 16 20 6 22 18 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - State
   * - 1
     - The sequencer keeps stale state when the clock stops
     - after a stopped-clock sleep and a wake before the clock restarts, EN rises at once and
       RDY reads ready
     - high
     - rx_on low clears all state asynchronously, the release synchronised to clk by two flops
       (``rtl/grenlo_seq.sv``, ``doc/grenlo_seq.md``)
     - bench ``seq``: the stopped-clock sleep-and-wake case at two clock phases (RDY low until 32
       clocks after the restart, a full 8-clock PCHG after it); planted fault
       ``tests/faults/seq_no_async_clear.patch`` (row ``seq_bench`` must fail)
     - met; the fault is caught
   * - 2
     - The wake row passes when the generator never starts
     - a flat, dead I(LNA) is "settled" at once while ``.op`` finds the live solution
     - high
     - the wake and ramp decks solve their own operating point with EN high; a run that never
       reaches it reads as not awake for the whole time observed
     - planted fault ``tests/faults/no_startup.patch`` on rows ``wake`` and ``startup``
     - fixed; both faults caught

.. list-table:: Review of the first cut
   :header-rows: 1
   :widths: 4 16 20 6 22 18 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - State
   * - R1
     - Releasing the pre-charge clamp kicks the generator
     - VBP drops 674 to 650 mV at PCHG's fall, VBIAS jumps 19 mV, I(LNA) overshoots 13 %
     - high
     - the clamp's mirror MPM takes its gate from its own node VBPC, joined to VBP by a
       transmission gate only while PCHG is high and pulled to VDD by MRS otherwise, so its
       turn-off charge never reaches VBP; the clamp drives GC (CGC 1 pF) joined to the gate by
       RC (10 kohm), and half of MNS (MNSD) opens one inverter later, which keeps the switches'
       charge off the gate (``design/lna_notes.md`` sections 10-13)
     - rows ``release_error`` (largest gate error in the 300 ns after release, <= 20 mV),
       ``wake_overshoot`` (<= 5 %), ``release_error_en_glitch``, ``release_error_mc`` (30
       seeds); post tests ``test_release_error_finds_a_kick_after_the_edge``,
       ``test_overshoot_reads_the_peak_above_final``
     - met at every corner (figures in the datasheet)
   * - R2
     - The drain swings above the supply at -20 dBm
     - DRN peaks at 1.72 V; M2's VDS reaches 1.33 V
     - medium
     - beyond the specification: a low-gain mode, not built; the large-signal bench measures what
       the macro does (single tone, fundamental by a DFT over whole periods, trapezoidal
       integration: ``doc/failures.md`` M7)
     - ``large_signal`` bench at tt, ss_cold and ff_hot, stretch rows ``large_signal_p1db`` (above
       -20 dBm), ``large_signal_vds2`` (1.32 V), ``large_signal_mixg_swing``,
       ``large_signal_gain_drop``; its measurement tested on a cubic of analytic compression point
       (``tests/test_largesignal.py``)
     - measured (figures in the datasheet): input P1dB -13.81 / -12.59 / -11.51 dBm at ss_cold /
       tt / ff_hot, the mixer gate's swing 0.93-0.99 Vpp at -20 dBm; **M2's peak VDS 1.48 V at
       ff_hot (1.39 V at tt) against the 1.32 V stretch row: open** (pending ``large_signal_vds2``; three
       attempts in ``design/lna_notes.md`` section 16 move the stress to M1 or cost gain); the
       low-gain mode is not built
   * - R3
     - The VCAS source leaves saturation at ss_cold, 1.08 V
     - PM6 at VSD 108 mV; VCAS moves 29 mV over supply at ss_cold
     - medium
     - not fixed: a cascode needs about 0.27 V above VCAS and there are 0.11 V at ss_cold,
       1.08 V; a lower VCAS stack takes M1 out of saturation at ff, 85 C (-4.3 dB); with an ideal
       source in PM6's place the supply line falls by 0.02-0.03 dB only, so VCAS is not what
       sets it (``design/bias_notes.md`` section C)
     - supply line per corner (``make table``); bench ``bias_op`` at every corner x 3 T x 3 V
       names each device's VDS - VDSAT (row ``sat_margin``)
     - PM6 in saturation: met by the wide-swing VCAS of C1 (PM6 at least 52.8 mV above its
       VDSAT at every point); **supply line 0.25-0.43 dB against 0.3: open** (pending
       ``supply_spread``)
   * - R4
     - Power-down holds the full supply across leaky NMOS legs
     - 130 nA of 545 nA at ff_hot, 85 C through the generator's legs; the M1/M2 stack 383 nA
     - low
     - foot switch MFS (gate EN) under NMB, MSI and MSI2; a switch inside the loop (under NM3)
       moved VBIAS 6-9 mV and was not kept; the M1/M2 stack is not cut, since every series
       device costs gain, noise or the tank's Q (``design/lna_notes.md``)
     - row ``pd_current`` at every corner, 85 C; budget 0.3 uA at ff_hot
     - limit met; **budget 0.46 uA against 0.3: open** (pending ``pd_budget``)
   * - R5
     - Measurement slips that no test catches
     - NF with the temperature in kelvin reads -2 dB and passes; the clamp read at the wrong
       edge; an I(LNA) bound of 10 mA; a supply spread taken as the smallest; RLC expectations
       taken from the code under test
     - medium
     - a noise factor below 1 fails; a test for each slip; expected values typed from the
       analytic answer
     - ``tests/test_rf.py`` (``test_temperature_in_kelvin_fails``,
       ``test_lna_current_upper_bound``, ``test_rlc_gain_s11_nf``), ``tests/test_post.py``
       (``test_clamp_is_read_at_the_fall_of_pchg_not_its_rise``), ``tests/test_table.py``
       (``test_supply_spread_is_the_largest_over_temperature``)
     - met (``make test``)
   * - R6
     - An exact 50 ohm match crashes S11
     - ``s11_db`` takes the log of zero
     - low
     - an exact match reads as the -100 dB floor
     - ``tests/test_rf.py`` (``test_exact_match_reads_the_floor``)
     - met
   * - R7
     - A fresh machine trips
     - the system Python refuses installs; ``make datasheet`` empties the datasheet without a
       run; ``make plots`` needs matplotlib and starts a simulation
     - medium
     - ``.ci/run`` checks Python 3.11 and installs numpy, pytest and matplotlib into
       ``build/venv``; ``make table``, ``datasheet`` and ``plots`` depend on the run they read
       and write through a temporary file
     - ``.ci/run`` on a clean clone with an empty HOME
     - met
   * - R8
     - The schematics do not read as circuits
     - grids of devices with labels; ``grenlo_bias.sch`` written by a script
     - medium
     - both leaf schematics redrawn by hand by function, wires on the signal and loop paths, a
       reason beside every device; the writer and its device list are deleted
     - netlist of the redraw against the first cut's, device lines sorted and compared: identical
       for both cells before any change (``design/bias_notes.md`` section B,
       ``design/lna_notes.md`` section 10)
     - met
   * - R9
     - No estimated wire loads
     - the routes from RFG, SRC, DRN and OUT to the coils and the load are never extracted
     - medium
     - ``grenlo_route`` in ``spice/grenlo.spice``: series R and the capacitance to substrate of
       each TopMetal2 route from the kit's extraction rules, length and width beside each (RFG
       150 um, SRC 100 um, DRN 100 um, OUT 100 um x 2 um); the OUT route costs 0.3 dB at tt
       (a 200 um x 5 um route cost 0.6 dB, ``doc/failures.md`` M5)
     - ``rf`` at every corner
     - met (the routes are in every run)
   * - R10
     - Figures with no reproducible run
     - notes cite scratch folders; files mention who did the work
     - low
     - every figure names its command or is marked a sizing estimate; no machine path; no file
       names a person, an issue or a brief
     - reading of ``design/*.md``, ``doc/*``, ``README.md``
     - met for the files this stage wrote or rewrote
   * - R11
     - Start-up gates nothing
     - the ramp row was a stretch row; a dead macro read 20 us and passed
     - high
     - the locked row ``startup`` (I(LNA) within 2 % of its operating point by 12 us from the
       start of a 10 us ramp) at every corner; the no-start-up fault fails it
     - ``ramp`` at every corner; ``[[fault]] no_startup_ramp``; recorded 100 ns and 1 ms ramps
       at ss_cold and ff_hot (``signoff sim signoff/grenlo.toml ramp --corner ss_cold,ff_hot
       --at tramp=100n,1m``)
     - met (row ``startup`` 8.6-9.7 us at the five corners); the recorded ramps are in
       ``README.md``
   * - R12
     - The review table is not where the specification puts it
     - ``docs/review.md``
     - low
     - the documents moved to ``doc/``; this table is ``doc/design_review.rst``
     - reading
     - met

.. list-table:: Review of the stage 2 and 3 plan
   :header-rows: 1
   :widths: 4 16 20 6 22 18 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - State
   * - P1
     - Step 2 would chase the passives
     - resizing toward ss_cold and ff_hot would push sf and fs off by 0.5-0.7 dB
     - high
     - the restoring voltage is bisected at each MOS corner with typical passives; the passives
       are their own line (``passive_gain_db`` of ``track``; ``make crossings``)
     - ``make sweep`` (``design/vrestore.csv``), bench ``track`` and row ``track_mv`` at every
       corner x 3 T x 3 V; ``make crossings`` (``design/crossings.csv``)
     - process tracked within 5.7 mV at 27 C, 1.2 V (``make sweep``); **track_mv 10.5-17.1 mV
       against 8 on the extracted leaves (6.5 mV on the schematic core, ``make sweep``): out
       of reach**, set by the supply, judged so at the review of the drawn macro (pending
       ``track_mv``)
   * - P2
     - Mismatch could be silently off
     - a kit update could turn ``mm_ok`` off unseen
     - medium
     - ``bias_mc`` gives sigma(VBIAS) a lower bound of 0.5 mV as well
     - row ``bias_mc_sigma`` (0.5-5 mV, 30 seeds)
     - met
   * - P3
     - No row tells a working pre-charge from none
     - with PCHG stuck low, wake reads the same as with it
     - medium
     - the R1 repair makes the pre-charge buy a real speed-up
     - bench ``wake_nopchg`` (one deck runs the wake with and without PCHG), row
       ``wake_pchg_ratio`` (<= 0.7 at every corner); the sequencer's bench ``seq`` checks PCHG's
       length (8 clocks) and its release on the outputs alone, and ``wake_seq`` at the macro's pin
       (row ``wake_seq_pchg``, 480-520 ns)
     - met (figures in the datasheet)

.. list-table:: Found in the runs of the drawn and the whole macro
   :header-rows: 1
   :widths: 4 16 20 6 22 18 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - State
   * - E1
     - The drawn core loses gain, slows the wake and moves the input resonance
     - with both leaves extracted: gain 16.54 against 17.64 dB at tt, ``wake_pchg_ratio`` 0.83 at
       tt and 0.97 at ff_hot, input resonance 2.33 GHz (``design/lna_notes.md`` section 14)
     - high
     - CT 13 to 12 um for the drawn DRN, the PCHG inverter 4/2 um for PCHGB's wiring, Lg 4.43 to
       4.0 nH for the drawn gate node (``doc/failures.md`` L15-L17)
     - every row of ``signoff run signoff/grenlo.toml`` on the extracted leaves
     - met (figures in the datasheet)
   * - E2
     - A false operating point passes as a result
     - 4 of 30 mismatch samples at tt, 85 C converged with the mixer load's gates at -1e14 V
       and read NF 5.5 dB
     - high
     - ``rshunt=1e12`` in the sign-off options; the rf posts fail any operating point that puts
       the mixer gate more than 20 mV off its common mode (``doc/failures.md`` M4)
     - ``tests/test_rf.py`` (``test_garbage_operating_point_fails``); rows ``gain_mc``,
       ``gain_mc_sigma``
     - met
   * - E3
     - A schematic-only fault stops reaching the judged netlist once its cell is drawn
     - ``generator_ignores_en`` patches ``cells/grenlo_bias.sch`` only
     - medium
     - ``no_startup`` patches the layout script with the schematic and is caught on the
       extracted generator; ``generator_ignores_en`` has no layout version yet (the EN port then
       reaches no track)
     - ``[[fault]]`` entries of ``signoff/grenlo.toml``
     - ``no_startup`` caught; ``generator_ignores_en`` removed and replaced by a slip in both
       (W9)
   * - E4
     - The core's own row reads "on the schematic"
     - the bench's mixer load, never drawn, has no layout, so signoff reads ``core_gain`` as met
       on the schematic although grenlo_lna is simulated extracted
     - low
     - first none (a 'tool:' row); then the load drawn (W6), so the row is judged with both the
       core and the load extracted
     - ``signoff run signoff/grenlo_lna.toml``, bench ``core_rf``
     - met (W6); the 'tool:' row left ``signoff/pending``
   * - E5
     - A planted logic fault read as a crash of the co-simulated wake, not as a failed row
     - with ``tests/faults/seq_no_async_clear.patch`` the ``wake_seq`` post stopped at RDY still
       high after rx_on's fall, and signoff counts a post that exits non-zero as no catch
     - medium
     - the post counts each misbehaviour of the sequence in ``sequence_errors`` and reads a fall
       that never comes as the whole sleep; only an unreadable run fails it (``doc/failures.md`` S5)
     - row ``wake_seq_sequence`` (0); ``[[fault]]`` ``seq_no_async_clear_cosim``;
       ``tests/test_wakeseq.py``
     - met; on the falling-edge sequencer of W11, with the deck's stopped clock held high, the
       fault reads 4 sequence errors and RDY's fall as the whole 2 us sleep (``wake_seq`` at tt on
       a copy with the patch)
   * - E6
     - The flow's KLayout DRC reports chip-level density rules on the block alone
     - 15 items of the kit deck's density and fill-coverage rules (Activ, GatPoly, Metal1-5,
       TopMetal1-2 over 800 um tiles) on the 115 um sequencer block; the flow cannot fill Activ or
       GatPoly
     - low
     - none in the block: the chip that places it judges them after its fill. They are printed as
       ``seq_flow.density_rules`` and not counted in ``violations``
     - bench ``seq_flow``
     - **left out: open** (pending ``seq_flow_density``)

.. list-table:: Review of the whole macro
   :header-rows: 1
   :widths: 4 16 20 6 22 18 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - State
   * - W1
     - A NaN S11 reads as a perfect match
     - NaN in v(rfin) or v(emf): ``s11_db`` fell into the floor branch and the rf post printed
       -100 dB, exit 0
     - high
     - every vector a post reads goes through ``rawfile.Plot.finite``, which fails naming the
       vector, the raw file and the first bad point; ``rf.at_f0``, ``s11_db``, ``gain_db`` and
       ``nf_db`` refuse values that are not finite; the command benches (``track``, ``model``)
       read their ac vectors the same way (``doc/failures.md`` Q1)
     - ``tests/test_rf.py`` (``test_nan_in_each_rf_vector_fails``), ``tests/test_post.py``
       (``test_nan_in_each_stab_vector_fails``, ``test_nan_in_each_supply_vector_fails``)
     - met (``make test``)
   * - W2
     - The wake posts ignore NaN
     - NaN in I(LNA), EN, RDY, PCHG or the gate inside a window left ``ilna_off_ua``,
       ``release_error_mv`` and ``sequence_errors`` clean
     - high
     - as W1, in ``post`` (wake, wake_glitch, wake_nopchg, ramp, pd, power, bias_wake,
       large_signal) and in ``wakeseq`` (``doc/failures.md`` Q2)
     - ``tests/test_post.py`` (``test_nan_in_each_wake_vector_fails`` and the ramp, wake_nopchg
       and bias_wake cases), ``tests/test_largesignal.py``
       (``test_nan_in_each_vector_read_fails``), ``tests/test_wakeseq.py`` (``test_nan_in_any_vector_fails_with_its_name``, each of its 8 vectors inside and outside
       the windows)
     - met (``make test``)
   * - W3
     - The model does not run the mismatch spread
     - ``model_mismatch_3sigma`` was 3 |dG/dVBIAS| sigma(VBIAS) from the transistor core,
       credited to the model; the corner's own point was called held out but is a fitted one
     - medium
     - the model takes a gate-bias offset ``dvb`` (an instance parameter) through ``gb1``,
       ``gb2``, fitted at the corner's point from the core with its gate forced 4 and 8 mV either
       side of VBIAS; the bench runs one model instance for each of its 30 generators' draws and
       prints 3 sigma of their gains (``mismatch_gain_3sigma_db``); it prints the held-out points'
       error apart (``held_gain_error_db``), and its docstring, the configuration and the
       datasheet say which judged point is fitted
     - ``model`` bench at every corner, row ``model_mismatch_3sigma`` (printed, beside
       ``gain_mc_sigma`` in the datasheet); ``tests/test_model.py``
       (``test_the_model_runs_each_draw_and_a_slope_that_moves_moves_the_spread``: gb1 doubled
       doubles the spread through the compiled model)
     - met
   * - W4
     - The simulating paths of track, vrestore and model are untested
     - 21 slips there passed pytest: the fit using the held-out points, the sign of
       ``track_offset_mv``, the temperature sent in kelvin, dG/dVBIAS x2 or with its sides swapped
     - medium
     - ``tests/cases/vrestore/``: stand-in cells of resistors with temperature coefficients and
       controlled sources whose gain against the forced gate, temperature and supply is known in
       closed form, run through ``vrestore.Session``, its bisection and ``track.run`` in a
       made-up signoff environment; the model bench's steps split into ``transistor_fit``,
       ``bias_slope`` and ``model_gains``, run on stand-ins with analytic answers and through the
       compiled model
     - ``tests/test_vrestore.py``, ``tests/test_track.py``
       (``test_track_run_reads_the_closed_form``), ``tests/test_model.py``
       (``test_the_fit_takes_the_grid_alone_and_the_held_out_points_are_run``,
       ``test_the_gate_bias_slope_is_fitted_about_the_generators_vbias``); slips planted on
       scratch copies: 29 of 29 in track and vrestore caught, and in the model bench the fit
       over the judged points, gb1 x2, the sides swapped, the offsets' sign and the temperature
       in kelvin (6 of 6) caught
     - met
   * - W5
     - An empty router report reads as clean
     - ``parse_route_drc`` returned 0 for an empty ``5_route_drc.rpt``; the route JSON's own
       error count was never read
     - medium
     - ``seqflow`` reads the router's report and the route JSON's
       ``detailedroute__route__drc_errors``; a missing count or a disagreement fails
     - ``tests/test_seqflow.py`` (``test_empty_router_report_against_errors_counted_fails``,
       ``test_router_report_against_no_errors_counted_fails``, ``test_missing_router_count_fails``)
     - met (``make test``)
   * - W6
     - The core's 'tool:' row is not a tool fault
     - ``grenlo_mixload`` was undrawn, with an ideal 0.5 mA tail
     - medium
     - ``grenlo_mixload`` drawn (``layout/grenlo_mixload.tcl``): MA and MB a common-centroid pair
       (D B A A B D) with dummies, the tail MT mirrored 3:1 from its own bias branch (RR into the
       diode MD, matched units side by side), a ptap guard ring; RA and RB narrowed to the kit's
       least rppd width at the same resistance and IN's wiring shortened, so the drawn load's Cin
       is 19.42 / 19.87 / 19.25 fF at tt / ss_cold / ff_hot against the ideal-tail load's 18.84 /
       19.08 / 18.73 fF, within 5 % (three attempts, ``doc/failures.md`` X2), and IN's DC stays
       600.0 mV. The tail carries 116 uA at tt, not 0.5 mA: with VCM at 0.6 V the pair's common
       source sits at 49 mV under an ideal 0.5 mA, where no transistor tail is in saturation
       (``doc/failures.md`` X1, ``design/mixload_notes.md``)
     - ``signoff run signoff/grenlo_mixload.toml`` (DRC, LVS, extraction, rows ``cin``,
       ``vin_dc``); ``signoff run signoff/grenlo_lna.toml`` (``core_gain`` extracted); every row
       of ``signoff/grenlo.toml`` with the load extracted
     - met: Cin and the common mode within 5 %, ``core_gain`` judged extracted (the 'tool:' row
       left ``signoff/pending``); the 0.5 mA tail met since the review of the drawn macro moved VCM
       to 0.9 V: 504.9 / 481.4 / 504.4 uA at tt / ss_cold / ff_hot (row ``tail_current`` of the
       locked ``grenlo_mixload.limits.toml``, 0.45-0.55 mA, ``signoff run
       signoff/grenlo_mixload.toml``)
   * - W7
     - The compression test cannot see an expanding gain
     - the test cubic only compressed, so compression measured from the highest gain passed
     - medium
     - ``tests/cases/expand.sp``, a gain a1 x + a3 x^3 - a5 x^5 that rises before it falls (0.29 dB,
       and 0.04 dB at -20 dBm as the macro's), with its analytic 1 dB point; the post's
       interpolation between levels was a line in power, exact for a cubic only, and read such a
       gain up to 0.15 dB off: it is now a quadratic in power through three levels, exact to the
       fifth order (``doc/failures.md`` Q3)
     - ``tests/test_largesignal.py``
       (``test_compression_is_measured_from_the_small_signal_gain_not_the_highest``,
       ``test_expanding_gain_through_ngspice_reads_its_analytic_compression_point``,
       ``test_expanding_gain_written_samples_read_the_same``)
     - met
   * - W8
     - M2 above its rating at the largest input
     - M2's peak VDS 1.44 V at ff_hot at -20 dBm (R2)
     - high
     - a low-gain mode for the radio's gain control: the issue that follows this one
     - ``large_signal`` in both modes (to come)
     - **open** (pending ``large_signal_vds2``)
   * - W9
     - One circuit fault no longer reaches what is simulated
     - ``generator_ignores_en`` patched the schematic alone
     - medium
     - the entry and its patch are gone (``doc/failures.md`` B17);
       ``tests/faults/pd_pullup_stuck_off.patch`` ties the gate of MPD1, VBP's pull-up in
       power-down, to VDD in ``cells/grenlo_bias.sch`` and ``layout/grenlo_bias.tcl`` alike
     - ``[[fault]]`` ``pd_pullup_stuck_off`` (fails ``pd_current``: 105 uA at ff_hot, 131 uA at tt,
       85 C, on a scratch copy with the patch)
     - met

A second reviewer read the sequencer, its bench, its flow and the co-simulation.

.. list-table:: Review of the whole macro: the sequencer
   :header-rows: 1
   :widths: 4 16 20 6 22 18 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - State
   * - W10
     - The bench checks its own parameters, not the RTL's
     - the bench set PCHG_CYCLES and RDY_CYCLES on the instance; RDY_CYCLES 8 in the defaults
       passed ``seq`` and every ``wake_seq`` row
     - high
     - the bench instances ``grenlo_seq`` with no overrides and keeps 8 and 32 clocks as its own
       expected values; ``wake_seq`` prints RDY's time from EN's rise at the pins, ``rdy_us``, and
       the row ``wake_seq_rdy_time`` holds it at 2.0 us within half a clock (``doc/failures.md`` S7)
     - ``seq``; ``wake_seq`` (1.9997 us at tt); ``[[fault]]`` ``seq_rdy_default_slip`` (RDY_CYCLES
       32 -> 31 in the RTL's default: 136 failures in ``seq``) and ``seq_rdy_default_slip_cosim``
       (``rdy_us`` 1.937 us)
     - met
   * - W11
     - EN and PCHG can glitch at the pins
     - rx_on high for exactly three edges from the radio's flop: 50 ps pulses on EN and PCHG
     - high
     - every register of the sequencer runs on the falling clock edge, half a clock from the
       rising edge on which the radio's flop changes rx_on, so no output changes near an rx_on
       change and the shortest EN, PCHG or RDY pulse is half a clock. EN now rises 2.5 clocks after
       rx_on (was 3); setup slack falls to 17.4 ns (``doc/failures.md`` S6)
     - ``seq``: windows of rx_on high for exactly 2, 3, 4, 10, 11, 34 and 35 rising edges at six
       phases after the edge, and a minimum pulse width of half a clock (31.25 ns) on every high
       pulse of en, pchg and rdy (shortest 31.30 ns); ``wake_seq`` (wake 0.431 us, PCHG 500 ns at
       tt, as before)
     - met
   * - W12
     - The removal check cannot fail
     - one input delay, 12.5 ns, as both minimum and maximum on rst_n and rx_on
     - medium
     - ``flow/grenlo_seq.sdc``: minimum 0.1 ns (the kit's fastest flop's clock-to-Q at the fast
       corner, no route, no skew), maximum 12.5 ns; with the registers on the falling edge removal
       holds with no false path (``doc/failures.md`` S8)
     - ``seq_flow``: removal slack 31.09 / 30.93 ns at slow / fast, 0 violations
     - met
   * - W13
     - A garbled timing section passes
     - with the clk line of the hold section removed, hold read 12.1 ns instead of 0.156 ns
     - medium
     - ``parse_sta`` takes exactly a header, a rule and one line each for the clk and the
       asynchronous group in each section, and fails on anything else
     - ``tests/test_seqflow.py`` (``test_removed_or_garbled_group_line_fails``)
     - met

.. list-table:: Review of the drawn macro
   :header-rows: 1
   :widths: 4 16 20 6 22 18 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - State
   * - D1
     - M1's and M2's gates are fed through minimum vias
     - 21.4 ohm from CIN to M1's 60 gates and 21.5 ohm from CDEC to M2's (one Via1 a strip, a
       Metal1 feed from one end); with that resistance alone NF 2.15 to 2.79 dB at tt
     - high
     - a Via1-Via3 stack at every gate strip's column, M1's stacks on a Metal4/Metal5 bus over its
       row joined to the G bar by a Via4 array, M2's on a 2 um band up to TopMetal1 and CDEC
       (``layout/grenlo_lna.tcl``, ``design/lna_notes.md`` section 17). All gates joined: CIN to
       M1 1.37 ohm, CDEC to M2 1.56 ohm. Per finger 9.58 and 17.79 ohm: Magic extracts 15 ohm a
       poly contact, one at each end of an M1 finger and one at M2's, which no metal above can
       lower (``doc/failures.md`` L25); the 3 ohm target is judged on the joined feed
     - ``make rc`` (``design/rc.csv``: ``cin_gate_joined``, ``cdec_gate_joined``, the per-finger
       worst and mean)
     - met on the joined feed; per finger **not met** (kit contact, recorded)
   * - D2
     - Capacitor returns and the VSS port
     - CT's and CG's bottom plates 10 ohm from VSS (-0.5 dB at tt); the VSS label under SRC's pad
     - high
     - the VSS port a TopMetal2 pad on the south edge beside SRC; CT's plate drops into it, a
       TopMetal2 strip runs to a Metal5 apron under CDEC and to CG, with TopVia1/TopVia2 arrays
       (CG's pad ten cuts, ``doc/failures.md`` L20); VDD on a TopMetal2 pad beside DRN
     - ``make rc``: CT 0.20, CG 0.40, CDEC 0.23, CGC 0.29 ohm to VSS; CEX 0.94 ohm to SRC (its
       bottom plate is SRC)
     - met
   * - D3
     - The sign-off cannot see series resistance or finger count
     - the same GDS extracted with R read gain 15.94 dB and NF 3.03 dB at tt (17.29 and 2.15
       signed); M1 drawn as 30 x 10 um would match the schematic's 60 x 5 um in LVS
     - high
     - the sign-off stays capacitance only; ``make rc`` records the core extracted with R and C
       (``design/rc.toml``, outside ``signoff/``) at tt and at ss_cold, 85 C, 1.08 V, and the
       datasheet prints it beside run A's signed figures, labelled as a record. LVS's merging
       stands as the 'tool:' row ``lvs_merged_fingers``; ``make fingers`` counts M1's and M2's
       fingers and widths in the core netlist that the sign-off simulated and fails on any count
       but 60 and 60 or any finger but 5 um
     - ``make rc`` (``design/rc.csv``): at tt, 27 C, 1.2 V gain 17.50 dB RC against 17.70 C (-0.20 dB, target 0.3) and NF 2.406 against 2.257 dB (+0.149, target 0.2); at ss_cold, 85 C, 1.08 V 17.35 against 17.62 dB and 2.898 against 2.728 dB; M1 and M2 60 fingers of 5 um each; ``make fingers`` in ``make test``;
       ``tests/test_rc.py``
     - met (targets 0.3 dB and 0.2 dB at tt); LVS merging **open as a 'tool:' row**
   * - D4
     - No room in the core for stage 4 as first planned
     - the ring's inside 41.2 um, M2's row 34.9 um; VDD on a 1 um Metal5 line
     - medium
     - stage 4 is a switched shunt beside Rsh (the next issue, low-gain mode); VDD arrives on a
       TopMetal2 pad and TopMetal1 to RSH
     - ``signoff run signoff/grenlo_lna.toml`` (DRC, LVS); the low-gain mode's layout (to come)
     - VDD met; stage 4 not yet drawn (the low-gain mode, the next issue)
   * - C1
     - The cascode bias has no headroom at 1.08 V, and VCAS follows VT the wrong way
     - ss_cold: PM6 51 mV into triode, PM1/PM2/PM3/PM5 within 4 mV of the edge; ff, 85 C, 1.08 V:
       PM3C 4 mV into triode; VBIAS moves 2.3 mV over the supply at ss_cold
     - high
     - VCAS from a wide-swing pair (NM6 1/0.2 um over NM7 4.6/0.2 um, a replica of M1 at its
       current density), PMB/NMB reset for VPC, a long PM3 (169.8/3 um) for PM3C, NM2C 6/0.5 um
       (``design/bias_notes.md`` sections G and G2). M1 and M2 and the generator's NMOS keep their
       margin; the PMOS mirror's does not: PM2 and its cascode PM2C share VSG(PM2), and moving VPC
       trades one margin against the other (three attempts, ``doc/failures.md`` B21). VBIAS over
       the supply: three attempts (B22)
     - bench ``bias_op`` at every corner x 3 T x 3 V, rows ``sat_margin`` (>= 50 mV, names the
       device) and ``vbias_supply`` (<= 2 mV); both once at the passive crossings (``make
       crossings``)
     - **open** (the passive crossings read the same, ``design/crossings.csv``): ``sat_margin`` 20.46 mV at ff_hot, 85 C, 1.08 V (PM2), 36 of 45 points under 50 mV, all at the PMOS mirror; M1 at least 67.0 mV, the generator's NMOS 71.0 mV, PM6 52.8 mV; ``vbias_supply`` 1.31-2.87 mV, 7 of 15 above 2 mV (three attempts, B22) (pending ``grenlo:spec:sat_margin``,
       ``grenlo:spec:vbias_supply``)
   * - C2
     - CDEC is a poor AC ground
     - ss_cold: gain 18.04 dB with the generator's VCAS, 18.51 dB with an ideal source at the same
       DC; a larger CDEC alone slowed the wake (11.3 pF: 0.94 us with or without PCHG)
     - high
     - CDEC 15 pF (16 units of 25 x 25 um) in the schematic and layout; the wide-swing VCAS
       branch (C1) charges it within the wake: wake 0.320-0.481 us, pre-charge ratio at most 0.659 (run A). The last 0.1 dB needs about 34 pF
       (``doc/failures.md`` L26: 23.5 pF 0.14-0.15 dB, 33.8 pF 0.09-0.10 dB), about 20,000 um2 of
       MIM for 0.12 dB of gain, not drawn
     - bench ``rf_vcas`` (the macro against itself with VCAS held by an ideal source at the
       generator's DC), row ``vcas_ground`` (<= 0.1 dB); wake rows ``wake``, ``wake_budget``,
       ``wake_pchg_ratio``, ``wake_seq``
     - wake rows met; **gain 0.1 dB not met: open** (0.207-0.235 dB, run A) (pending ``grenlo:spec:vcas_ground``)
