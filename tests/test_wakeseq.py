"""The wake_seq post (grenlo.wakeseq) on written raw and VCD files shaped as the deck's timeline:
EN held high for the operating point until 0.1 us; rx_on rises at 3.0055 us, EN and PCHG just after
the third falling clock edge (the sequencer's launch edge, design review W11), at 3.159 us; rx_on
falls at 11.0055 us with the clock stopped; rx_on rises again at 13.0055 us, the clock restarts at
13.1 us, EN and PCHG rise just after its third falling edge, and rx_on falls at 13.5055 us, inside
PCHG, with the clock stopped to the end at 16 us. The VCD is the sequencer's view, as in the deck's
run: rx_on 1 ns after its pin, the clock's gate shutting 1 ns after that (a falling edge, the clock
being high), the sequencer's outputs 1 ns after their cause (d_cosim), EN and PCHG at the pins 1 ns
after the sequencer's."""

import numpy as np
import pytest

from grenlo import wakeseq
from grenlo.rawfile import read_plot
from rawwrite import place_nan, write_raw

VDD = 1.2
TAU = 0.1e-6  # s, time constant of the synthetic wake
STOP = 16e-6
ON1, OFF1, ON2, OFF2 = 3.0055e-6, 11.0055e-6, 13.0055e-6, 13.5055e-6  # rx_on's 50 % crossings
# EN and PCHG start to rise at the pins (1 ns edges: 50 % at +0.5 ns) 2 ns after the third falling
# clock edge at the sequencer (n * 62.5 ns + 32.25 ns): 3157.25 ns and, after the restart, 13282.25 ns
EN1, EN2 = 3.15925e-6, 13.28425e-6
RESTART = 13.1e-6  # the clock gate opens again
CLOCK = 62.5e-9


def ramp(t, changes, low=0.0, high=VDD, start_high=False):
    """A logic waveform with 1 ns edges starting at each time of changes, alternately up and down."""
    points, level = [(0.0, high if start_high else low)], start_high
    for time in changes:
        points += [(time, high if level else low), (time + 1e-9, low if level else high)]
        level = not level
    points.append((STOP, high if level else low))
    x, y = zip(*points)
    return np.interp(t, x, y)


def times():
    fine = [np.linspace(edge - 20e-9, edge + 20e-9, 401) for edge in (0.1e-6, ON1, EN1, EN1 + 2e-6, OFF1, ON2, RESTART, EN2, OFF2)]
    return np.unique(np.concatenate([np.linspace(0, STOP, 3201), np.linspace(EN1, EN1 + 2e-6, 4001), *fine]))


def write_run(folder, pchg_ns=500, power_down=True, ilna_off=10e-9, final=3e-3, started=True, stuck=0.0,
              en_waits_for_clock=False, kept_state=False, rdy_waits_for_gate=False, rdy_us=2.0,
              cut_raw=False, cut_vcd=False):
    """Write wake_seq.raw and wake_seq.vcd. Without power_down, EN stays high after rx_on's first
    fall; if not started, I(LNA) stays at ilna_off after the operating point; stuck is added to
    I(LNA) from rx_on's first fall on (a current that EN's fall does not cut). With
    en_waits_for_clock, EN falls only on the falling clock edge after rx_on's first fall, and the
    clock keeps running there (a registered EN, design review F6). With kept_state, the sequencer
    kept its state through the stopped clock: RDY stays high after rx_on's first fall, and EN rises
    at once with rx_on's second rise, with no PCHG. With rdy_waits_for_gate, the sequencer's RDY
    falls only on the falling clock edge that the gate makes as it shuts, 1 ns after rx_on's fall
    there (a falling-edge sequencer that rx_on clears only on an edge). rdy_us: RDY's rise after
    EN's."""
    t = times()
    fall1 = OFF1 + 3e-9  # EN's fall at the pin: the sequencer's 1 ns after rx_on's there
    if en_waits_for_clock:
        fall1 = (np.floor((OFF1 - 32.25e-9) / CLOCK) + 1) * CLOCK + 32.25e-9 + 2e-9
    en2 = ON2 + 3e-9 if kept_state else EN2
    rdy_up = EN1 + rdy_us * 1e-6
    rdy_down = OFF1 + (3e-9 if rdy_waits_for_gate else 2e-9)
    en_changes = [0.1e-6, EN1] + ([fall1] if power_down else []) + [en2, OFF2 + 3e-9]
    if not power_down:
        en_changes = [0.1e-6, EN1]
    en = ramp(t, en_changes, start_high=True)
    pchg = ramp(t, [EN1, EN1 + pchg_ns * 1e-9] + ([] if kept_state else [EN2, OFF2 + 3e-9]))
    rx_on = ramp(t, [ON1 - 0.5e-9, OFF1 - 0.5e-9, ON2 - 0.5e-9, OFF2 - 0.5e-9])
    rdy = ramp(t, [rdy_up] + ([] if kept_state else [rdy_down]))
    awake = (t >= EN1) & (t < (OFF1 + 3e-9 if power_down else STOP))
    ilna = np.where(t < 0.1e-6, final, ilna_off)
    ilna = np.where(awake, ilna_off + (final - ilna_off) * (1 - np.exp(-(t - EN1) / TAU)), ilna)
    after = t >= OFF1 + 3e-9
    if power_down:
        ilna = np.where(after, ilna_off + (final - ilna_off) * np.exp(-(t - OFF1 - 3e-9) / 20e-9), ilna)
    second = (t >= EN2) & (t < OFF2 + 3e-9)
    ilna = np.where(second, ilna_off + 1e-3 * (t - EN2) / 0.2e-6, ilna)
    vbias = np.full(t.shape, 0.469)
    vgate = np.where(t < EN1 + pchg_ns * 1e-9 + 50e-9, 0.467, 0.469)  # 2 mV low for 50 ns after the release
    ilna = np.where(after, ilna + stuck, ilna)
    if not started:
        ilna = np.full(t.shape, ilna_off)
    ilna[0] = final  # the operating point with EN held high
    raw = write_raw(folder / "wake_seq.raw", "tran", {"time": t, "i(ilna)": ilna, "v(en)": en, "v(pchg)": pchg,
                                                      "v(rx_on)": rx_on, "v(rdy)": rdy, "vgate": vgate, "vbias": vbias})
    if cut_raw:
        raw.write_bytes(raw.read_bytes()[: len(raw.read_bytes()) * 2 // 3])
    # The clock as the sequencer sees it: the free clock (rising 1 ns after n * 62.5 ns, falling
    # 32.25 ns after it) and the gate, which shuts 1 ns after rx_on falls at the sequencer.
    gate = [OFF2 + 2e-9] if en_waits_for_clock else [OFF1 + 2e-9, RESTART, OFF2 + 2e-9]  # shuts, opens, shuts
    shut = lambda x: sum(x >= g for g in gate) % 2 == 1
    free = lambda x: ((x - 1e-9) % CLOCK) < CLOCK / 2
    events, level = [], "1"
    for x in sorted([n * CLOCK / 2 + 1e-9 for n in range(int(2 * STOP / CLOCK))] + gate):
        value = "1" if free(x + 1e-12) and not shut(x + 1e-12) else "0"
        if value != level:
            events.append((x, "!", value))
            level = value
    events += [(edge + 1e-9, '"', value) for edge, value in ((ON1, "1"), (OFF1, "0"), (ON2, "1"), (OFF2, "0"))]
    events += [(EN1 - 1e-9, "$", "1")] + ([(fall1 - 1e-9, "$", "0"), (en2 - 1e-9, "$", "1"), (OFF2 + 2e-9, "$", "0")]
                                          if power_down else [])
    events += [(EN1 - 1e-9, "%", "1"), (EN1 + pchg_ns * 1e-9 - 1e-9, "%", "0")]
    events += [] if kept_state else [(EN2 - 1e-9, "%", "1"), (OFF2 + 2e-9, "%", "0")]
    events += [(rdy_up - 1e-9, "&", "1")] + ([] if kept_state else [(rdy_down, "&", "0")])
    lines = ["$timescale 1 ps $end"] + [f"$var wire 1 {code} {name} $end" for code, name in
                                         (("!", "d_clk"), ('"', "d_rx_on"), ("#", "d_rst_n"), ("$", "d_en"), ("%", "d_pchg"), ("&", "d_rdy"))]
    lines += ["$enddefinitions $end", "$dumpvars", "1!", '0"', "0#", "0$", "0%", "0&", "$end"]
    for edge, code, value in sorted(events):
        lines += [f"#{round(edge * 1e12)}", f"{value}{code}"]
    text = "\n".join(lines) + "\n"
    (folder / "wake_seq.vcd").write_text(text[:-30] if cut_vcd else text)
    return folder


def run(folder, capsys):
    code = wakeseq.main(env={"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "SIGNOFF_CORNER": "tt"})
    out = capsys.readouterr()
    return code, dict(line.split(" = ") for line in out.out.splitlines()), out.err


def test_good_wake_reads_right(tmp_path, capsys):
    code, printed, err = run(write_run(tmp_path), capsys)
    assert code == 0, err
    # From EN's 50 % crossing (0.5 ns into its edge) to 98 % of 3 mA: tau ln(50) after the edge's start.
    assert float(printed["wake_us"]) == pytest.approx((TAU * np.log(50) - 0.5e-9) * 1e6, abs=0.002)
    assert float(printed["ilna_ma"]) == pytest.approx(3.0, rel=1e-4)
    assert float(printed["pchg_ns"]) == pytest.approx(500, abs=0.01)
    assert float(printed["clamp_error_mv"]) == pytest.approx(2.0, abs=0.01)
    assert float(printed["release_error_mv"]) == pytest.approx(2.0, abs=0.01)
    assert float(printed["rdy_us"]) == pytest.approx(2.0, abs=1e-6)
    assert float(printed["rdy_error_ns"]) == pytest.approx(0.0, abs=1e-3)
    assert float(printed["en_fall_ns"]) == pytest.approx(3.5, abs=0.01)  # edges start 3 ns after rx_on crosses 50 %
    assert float(printed["pchg_fall_ns"]) == pytest.approx(3.5, abs=0.01)
    assert float(printed["ilna_off_ua"]) == pytest.approx(0.01, rel=1e-3)
    assert float(printed["ilna_end_ua"]) == pytest.approx(0.01, rel=1e-3)
    assert float(printed["rdy_fall_ns"]) == pytest.approx(2.5, abs=0.01)
    assert float(printed["sequence_errors"]) == 0


def test_pchg_of_the_wrong_length_reads_its_length(tmp_path, capsys):
    code, printed, err = run(write_run(tmp_path, pchg_ns=250), capsys)
    assert code == 0, err
    assert float(printed["pchg_ns"]) == pytest.approx(250, abs=0.01)


def test_en_that_never_falls_reads_the_whole_sleep(tmp_path, capsys):
    """rx_on falls and EN stays high (a macro never powered down): EN's fall reads as the whole
    sleep, the current as the awake one, and the sequence errors count it."""
    code, printed, err = run(write_run(tmp_path, power_down=False), capsys)
    assert code == 0, err
    assert float(printed["en_fall_ns"]) > 1000 and float(printed["ilna_off_ua"]) > 1000
    assert float(printed["sequence_errors"]) >= 1 and "EN or RDY is still high" in err


def test_current_that_stays_up_reads_above_the_power_down_limit(tmp_path, capsys):
    """EN falls at the pin but I(LNA) stays 2 uA up after it: the figures read it (row limit 1 uA)."""
    code, printed, err = run(write_run(tmp_path, stuck=2e-6), capsys)
    assert code == 0, err
    assert float(printed["ilna_off_ua"]) == pytest.approx(2.01, rel=1e-3)
    assert float(printed["ilna_end_ua"]) == pytest.approx(2.01, rel=1e-3)
    assert float(printed["sequence_errors"]) == 0


def test_en_that_waits_for_a_clock_edge_is_a_sequence_error(tmp_path, capsys):
    """A registered EN falls on the first clock edge after rx_on's fall, with the clock still
    running: not a power-down with no clock (design review F6)."""
    code, printed, err = run(write_run(tmp_path, en_waits_for_clock=True), capsys)
    assert code == 0, err
    assert float(printed["sequence_errors"]) >= 1 and "first power-down: a clock edge reaches the sequencer" in err


def test_state_kept_through_a_stopped_clock_is_caught(tmp_path, capsys):
    """rx_on no longer clears the sequencer at once: RDY stays high while the macro sleeps, and EN
    rises at once on the next rx_on, with no PCHG (second review of the plan, case 1)."""
    code, printed, err = run(write_run(tmp_path, kept_state=True), capsys)
    assert code == 0, err
    assert float(printed["rdy_fall_ns"]) == pytest.approx((ON2 - OFF1) * 1e9, abs=1)
    assert float(printed["sequence_errors"]) == 4
    for text in ("EN or RDY is still high", "second wake: EN rises", "PCHG is not high", "RDY is high in the second wake"):
        assert text in err


def test_en_before_the_third_clock_edge_is_a_sequence_error(tmp_path, capsys):
    """EN rises with rx_on's second rise while the clock is still stopped."""
    folder = write_run(tmp_path)
    tran = read_plot(folder / "wake_seq.raw", "tran")
    changes = wakeseq.read_vcd(folder / "wake_seq.vcd")
    t = tran["time"]
    early = {name: tran[name] for name in ("ilna", "pchg", "rx_on", "rdy", "vgate", "vbias")} | {"time": t}
    early["en"] = np.where((t > ON2 + 3e-9) & (t < EN2), VDD, tran["en"])
    assert wakeseq.figures(early, changes, VDD)["sequence_errors"] == 1
    assert "second wake: EN rises" in capsys.readouterr().err


def test_rdy_one_clock_early_reads_its_time(tmp_path, capsys):
    """RDY 31 clocks after EN (the planted default slip, tests/faults/seq_rdy_default_slip.patch):
    rdy_us reads 1.9375 us, 62.5 ns from 2.0 us, outside the row's half a clock (design review W10)."""
    code, printed, err = run(write_run(tmp_path, rdy_us=31 * CLOCK * 1e6), capsys)
    assert code == 0, err
    assert float(printed["rdy_us"]) == pytest.approx(1.9375, abs=1e-6)
    assert float(printed["rdy_error_ns"]) == pytest.approx(62.5, abs=1e-3)


def test_rdy_that_waits_for_the_gates_edge_is_a_sequence_error(tmp_path, capsys):
    """A falling-edge sequencer that rx_on clears only on a clock edge, behind a clock gate that lets
    the clock fall as it shuts while the clock is high (an AND gate; the deck's gate holds a stopped
    clock high instead): one falling edge 1 ns after rx_on's fall, and RDY falls on it.
    At the pin RDY still falls within 4 ns; the sequencer's VCD shows the edge came first (F6)."""
    code, printed, err = run(write_run(tmp_path, rdy_waits_for_gate=True), capsys)
    assert code == 0, err
    assert float(printed["rdy_fall_ns"]) < 5
    assert float(printed["sequence_errors"]) == 1
    assert "first power-down: a clock edge reaches the sequencer at" in err and "before its rdy fell" in err


def test_en_after_the_third_rising_edge_is_a_sequence_error(tmp_path, capsys):
    """EN just after the third rising edge, as a rising-edge launch gave it (before design review
    W11): half a clock after the sequencer's own edge, which the post reads as wrong."""
    folder = write_run(tmp_path)
    tran = read_plot(folder / "wake_seq.raw", "tran")
    changes = wakeseq.read_vcd(folder / "wake_seq.vcd")
    t = tran["time"]
    late = {name: tran[name] for name in ("ilna", "pchg", "rx_on", "rdy", "vgate", "vbias")} | {"time": t}
    late["en"] = np.where((t > EN1) & (t < EN1 + CLOCK / 2), 0.0, tran["en"])
    assert wakeseq.figures(late, changes, VDD)["sequence_errors"] == 1
    assert "first wake: EN rises" in capsys.readouterr().err


# The raw file's vectors as the deck writes them, and times inside a window the post reads (the
# first wake's settling) and outside every window (the sleep before the first wake's 1 us mean).
RAW_VECTORS = ["time", "ilna", "en", "pchg", "rx_on", "rdy", "vgate", "vbias"]


@pytest.mark.parametrize("where", [EN1 + 0.2e-6, 1.5e-6], ids=["inside", "outside"])
@pytest.mark.parametrize("name", RAW_VECTORS)
def test_nan_in_any_vector_fails_with_its_name(tmp_path, capsys, name, where):
    """A NaN in any vector the post reads, inside or outside the windows it uses, fails the run with
    no figure, naming the vector and the raw file (design review W2)."""
    folder = write_run(tmp_path)
    spelt = place_nan(folder / "wake_seq.raw", name, at=where)
    code, printed, err = run(folder, capsys)
    assert code == 1 and printed == {}
    assert "not finite" in err and spelt in err and "wake_seq.raw" in err


def test_every_vector_read_is_checked():
    """The list checked finite is the list the figures read."""
    assert list(wakeseq.VECTORS) == RAW_VECTORS


def test_low_from_reads_falls_and_their_absence():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert wakeseq.low_from(t, np.array([1.0, 1.0, 0.0, 0.0, 0.0]), 0.5, 0.5, 4.0) == pytest.approx(1.0)
    assert wakeseq.low_from(t, np.zeros(5), 0.5, 0.5, 4.0) == 0.0
    assert wakeseq.low_from(t, np.ones(5), 0.5, 0.5, 4.0) == pytest.approx(3.5)
    # high again after a first fall: the last fall counts
    assert wakeseq.low_from(t, np.array([1.0, 0.0, 1.0, 0.0, 0.0]), 0.5, 0.0, 4.0) == pytest.approx(2.5)


def test_generator_never_started_reads_as_not_awake(tmp_path, capsys):
    """I(LNA) stays at leakage after EN's rise, against a 3 mA operating point: the wake reads as all
    that was observed up to rx_on's fall, which fails the 2 us row."""
    code, printed, err = run(write_run(tmp_path, started=False), capsys)
    assert code == 0, err
    assert float(printed["wake_us"]) == pytest.approx((OFF1 - EN1 - 0.5e-9) * 1e6, abs=1e-4)
    assert float(printed["wake_us"]) > 2 and "not awake" in err


@pytest.mark.parametrize("which", ["cut_raw", "cut_vcd"])
def test_truncated_file_fails(tmp_path, capsys, which):
    code, printed, err = run(write_run(tmp_path, **{which: True}), capsys)
    assert code == 1 and printed == {} and ("truncated" in err or "cut short" in err)


def test_missing_files_fail(tmp_path, capsys):
    code, printed, err = run(tmp_path, capsys)
    assert code == 1 and printed == {}


WRAPPER_DECK = """* grenlo_seq_cosim's port packing, co-simulated alone (d_cosim, Icarus)
AOSC 0 d_clk clock_16m
.model clock_16m d_osc cntl_array=[-1 1] freq_array=[16meg 16meg] init_phase=180
VRSTN rst_n 0 PWL(0 0 0.2u 0 0.201u 1.2)
VRXON rx_on 0 PWL(0 0 0.505u 0 0.506u 1.2 3.505u 1.2 3.506u 0)
AIN [rst_n rx_on] [d_rst_n d_rx_on] to_logic
.model to_logic adc_bridge in_low=0.6 in_high=0.6
ASEQ [d_clk d_rst_n d_rx_on] [d_en d_pchg d_rdy] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["seq.vvp"]
AOUT [d_en d_pchg d_rdy] [en pchg rdy] to_volts
.model to_volts dac_bridge out_low=0 out_high=1.2 t_rise=1n t_fall=1n
.control
tran 1n 4u 0 1n
write seq.raw v(rx_on) v(en) v(pchg) v(rdy)
.endc
.end
"""


def test_cosim_wrapper_packs_the_ports_in_order(tmp_path, ngspice):
    """rtl/grenlo_seq_cosim.sv in ngspice as the bench uses it: EN rises on the third falling clock
    edge after rx_on (at 0.5 us, just after a rising edge; the sequencer's launch edge, design review
    W11), PCHG with it for 8 clocks, RDY 32 clocks after EN; all fall with rx_on (at 3.5 us, a clock
    running). A swapped bit in the packing moves or loses one of them."""
    import shutil
    import subprocess
    from pathlib import Path

    rtl = Path(__file__).parents[1] / "rtl"
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    subprocess.run([iverilog, "-g2012", "-Wall", "-Wno-timescale", "-s", "grenlo_seq_cosim", "-o", str(tmp_path / "seq.vvp"),
                    str(rtl / "grenlo_seq_cosim.sv"), str(rtl / "grenlo_seq.sv")], check=True)
    tran = read_plot(ngspice(WRAPPER_DECK) / "seq.raw", "tran")
    t = tran["time"]
    rise = {name: wakeseq.edges(t, tran[name], 0.6, True) for name in ("en", "pchg", "rdy")}
    fall = {name: wakeseq.edges(t, tran[name], 0.6, False) for name in ("en", "pchg", "rdy")}
    edge = 0.5e-6 + 1e-9  # the rising clock edge before rx_on's rise, as the sequencer sees it (1 ns after the source's)
    assert len(rise["en"]) == 1 and rise["en"][0] == pytest.approx(edge + 2.5 * CLOCK, abs=3e-9)
    assert rise["pchg"] == pytest.approx(rise["en"], abs=1e-12)
    assert len(fall["pchg"]) == 1 and fall["pchg"][0] - rise["pchg"][0] == pytest.approx(8 * CLOCK, abs=1e-12)
    assert len(rise["rdy"]) == 1 and rise["rdy"][0] - rise["en"][0] == pytest.approx(32 * CLOCK, abs=1e-12)
    rx_fall = wakeseq.edges(t, tran["rx_on"], 0.6, False)[0]
    assert fall["en"][0] - rx_fall == pytest.approx(2e-9, abs=1e-9)  # the bridges' delays, no clock edge
