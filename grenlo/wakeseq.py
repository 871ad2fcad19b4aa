"""Post of the wake_seq bench (benches/wake_seq.sp): python3 -m grenlo.wakeseq.

The wake sequencer rtl/grenlo_seq.sv, co-simulated in ngspice (d_cosim, Icarus), drives the
transistor macro's EN and PCHG through the kit's buffer cells. Its registers run on the clock's
falling edge (design review W11): EN rises just after the third falling edge after rx_on's rise.
The deck writes wake_seq.raw (the transient) and wake_seq.vcd (the sequencer's digital inputs and
outputs as it saw them) in $SIGNOFF_DIR. Its timeline: the transient's initial operating point with
EN held high, a power-down, a wake from rx_on's rise, rx_on's fall with the clock stopped in the
same instant, and a second wake whose rx_on rises before the clock restarts and falls, with the
clock stopped again, while PCHG is high.

Figures (edges at the macro's pins, through half the supply):
  wake_us          from EN's rise to the last exit of I(LNA) from its 2 % bands, as the wake bench
                   reads it (the final value the mean of the last 2 us before rx_on falls, drift
                   checked, and the operating point with EN held high)
  ilna_ma          that final I(LNA); overshoot_pct, its peak above it after EN's rise (R1)
  pchg_ns          PCHG's length in the first wake (8 clocks of 16 MHz: 500 ns)
  clamp_error_mv, clamp_offset_mv, release_error_mv   the clamp's release (F5, R1), as wake
  rdy_us           from EN's rise to RDY's (32 clocks of 16 MHz, 2.0 us, design review W10: the RTL's
                   default RDY_CYCLES, which the seq bench judges too); rdy_error_ns, |rdy_us - 2.0 us|,
                   the departure from 32 clocks; rdy_margin_us, rdy_us - wake_us (RDY must not come first)
  en_fall_ns       from rx_on's fall until EN is low and stays low, the larger of the two
                   power-downs (F6); the whole sleep if EN never falls
  rdy_fall_ns      the same for RDY after rx_on's first fall (the clock stopped with it)
  pchg_fall_ns     the same for PCHG after rx_on's second fall, the clock stopped inside PCHG (F6)
  ilna_off_ua      |mean I(LNA)| over the 1 us before each wake, the larger; ilna_end_ua, over the
                   last 1 us of the run (powered down by rx_on with the clock stopped)
  sequence_errors  how many of the sequence's checks failed, each named in a note on stderr: an
                   unknown level out of the sequencer; EN rising other than just after the third
                   falling clock edge after rx_on's rise (a sequencer that kept its state through a
                   stopped clock raises it at once); EN or RDY still high when rx_on rises again; a
                   clock edge of either sense reaching the sequencer after rx_on's fall before its EN,
                   PCHG and RDY fell (F6; read on the sequencer's own VCD, less d_cosim's delay); a
                   rising clock edge after rx_on's second fall (the clock must stay stopped); no EN or
                   no PCHG in the second wake, or RDY high in it (second review, case 1)
A run that cannot be read prints what failed on stderr, no figure, and exits 1: a missing file or
vector, a vector that is not finite anywhere in it (NaN or infinity: design review W2; named with
the raw file), a short run, rx_on's timeline not the deck's (at the pins or in the VCD), no clock
before rx_on's fall, the first wake with no EN rise, no single PCHG pulse or no RDY, an operating
point that is not EN high.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import CheckError, GrenloError, settle
from .post import check_ilna, emit, env_number, overshoot_pct, pchg_figures, settled_to_op
from .rawfile import read_plot

STOP = 16e-6  # s, the deck's transient stop time
OFF_WINDOW = 1e-6  # s, the power-down means are taken over this long
CLOCK_PERIOD = 62.5e-9  # s, the sequencer's 16 MHz clock
RDY_TIME = 32 * CLOCK_PERIOD  # s, RDY after EN: the architecture's RDY_CYCLES = 32 (design review W10)
# s: d_cosim passes a change of the sequencer's inputs to its outputs this much later (the deck's VCD:
# EN 1 ns after its clock edge, EN and RDY 1 ns after rx_on's fall); an output change is caused by
# an input change at least this long before it
COSIM_DELAY = 1e-9
# the raw file's vectors, each checked finite at every point before use (design review W2)
VECTORS = ("time", "ilna", "en", "pchg", "rx_on", "rdy", "vgate", "vbias")
OP_EN_HIGH, OP_PCHG_LOW = 0.9, 0.1  # of VDD: EN and PCHG at the pins in the initial operating point
VCD_NODES = ("d_clk", "d_rx_on", "d_rst_n", "d_en", "d_pchg", "d_rdy")
VCD_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read_vcd(path):
    """{name: [(time in s, '0' | '1' | 'x' | 'z'), ...]} of the one-bit wires of a VCD file as
    ngspice's eprvcd writes it. A missing file, an unfinished header, a line that is not a time or a
    one-bit change, or a last line with no newline (a file cut short) raises GrenloError."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise GrenloError(f"{path}: {error.strerror}") from None
    if not text.endswith("\n"):
        raise GrenloError(f"{path}: the last line is not complete (a file cut short)")
    head, sep, body = text.partition("$enddefinitions")
    if not sep:
        raise GrenloError(f"{path}: no $enddefinitions: the header is not complete")
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", head)
    if not scale:
        raise GrenloError(f"{path}: no $timescale")
    tick = int(scale[1]) * VCD_UNITS[scale[2]]
    names = {code: name for code, name in re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", head)}
    changes = {name: [] for name in names.values()}
    now = 0.0
    for line in body.split("\n")[1:]:
        line = line.strip()
        if line in ("", "$dumpvars", "$end"):
            continue
        if line.startswith("#") and line[1:].isdigit():
            now = int(line[1:]) * tick
        elif len(line) >= 2 and line[0] in "01xXzZ" and line[1:] in names:
            changes[names[line[1:]]].append((now, line[0].lower()))
        else:
            raise GrenloError(f"{path}: unexpected line {line[:40]!r}")
    return changes


def vcd_wire(changes, name):
    try:
        return changes[name]
    except KeyError:
        raise GrenloError(f"the VCD file has no wire {name}; it has: {', '.join(changes)}") from None


def edges(t, y, level, rising):
    """Times of every rising (or falling) crossing of level by y, linear between samples."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    found = np.flatnonzero((y[:-1] < level) & (y[1:] >= level) if rising else (y[:-1] > level) & (y[1:] <= level))
    return [float(t[i] + (level - y[i]) / (y[i + 1] - y[i]) * (t[i + 1] - t[i])) for i in found]


def first_after(times, start, what, before=np.inf):
    """The first of times after start (and before before)."""
    later = [time for time in times if start < time < before]
    if not later:
        until = f"{before * 1e6:.4g} us" if np.isfinite(before) else "the end of the run"
        raise CheckError("edge", f"{what} does not come between {start * 1e6:.4g} us and {until}")
    return later[0]


def cut(tran, end):
    """The transient up to time end, with a last sample interpolated at end."""
    t = tran["time"]
    keep = t < end
    names = ("ilna", "en", "pchg", "rx_on", "rdy", "vgate", "vbias")
    part = {name: np.append(tran[name][keep], np.interp(end, t, tran[name])) for name in names}
    part["time"] = np.append(t[keep], end)
    return part


def clock_edges_in(clock_rises, start, end):
    """The rising clock edges that reach the sequencer in [start, end]."""
    return [time for time in clock_rises if start <= time <= end]


def changes_to(wire, level):
    """Times at which a VCD wire goes to level from the other logic level ('0' to '1' or back)."""
    other = {"0": "1", "1": "0"}[level]
    return [time for (time, value), (_, before) in zip(wire[1:], wire[:-1]) if value == level and before == other]


def vcd_low_from(wire, start, end):
    """When a VCD wire goes to '0' for good in [start, end]: start if it is '0' there throughout,
    None if it is not '0' at end."""
    level = "x"
    for time, value in wire:
        if time > end:
            break
        level = value
    if level != "0":
        return None
    inside = [time for time, _ in wire if start < time <= end]
    return inside[-1] if inside else start


def third_clock_edge(clock_falls, on, t_en):
    """'' if EN rises just after the third falling clock edge after rx_on's rise (two to release the
    clear, one for en_q; the sequencer's launch edge, design review W11), else what is wrong: a
    sequencer that kept its state through a stopped clock raises EN at once."""
    before = [time for time in clock_falls if on < time < t_en]
    if len(before) != 3 or not t_en - before[-1] < CLOCK_PERIOD / 2:
        return (f"EN rises {(t_en - on) * 1e9:.4g} ns after rx_on, after {len(before)} falling clock edges, "
                f"not just after the third")
    return ""


def edge_before_fall(changes, clock_edges, t_rx, end, names):
    """The first clock edge (either sense) that reached the sequencer after rx_on's fall there at
    t_rx and before one of the outputs in names fell for good (F6), and that output: (time, name),
    or None. An output's fall in the VCD is caused by an input change at least COSIM_DELAY before
    it, so an edge in [t_rx, fall - COSIM_DELAY / 2] came before the cause of the fall. An output
    still high at end is left to the checks at the pins."""
    found = []
    for name in names:
        fell = vcd_low_from(vcd_wire(changes, name), t_rx, end)
        if fell is not None:
            found += [(edge, name[2:]) for edge in clock_edges if t_rx <= edge <= fell - COSIM_DELAY / 2]
    return min(found) if found else None


def low_from(t, y, level, start, end):
    """How long after start y falls below level to stay there up to end: 0 if it is already below
    at start and stays so; the whole span end - start if it is above level at end (it never fell)."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    inside = (t > start) & (t < end)
    ts = np.concatenate([[start], t[inside], [end]])
    ys = np.concatenate([[np.interp(start, t, y)], y[inside], [np.interp(end, t, y)]])
    above = np.flatnonzero(ys > level)
    if len(above) == 0:
        return 0.0
    i = above[-1]
    if i == len(ys) - 1:
        return end - start
    return float(ts[i] + (level - ys[i]) / (ys[i + 1] - ys[i]) * (ts[i + 1] - ts[i])) - start


def read_tran(path):
    """{name: data} of the transient's vectors in VECTORS, each checked finite at every point, inside
    and outside the windows that the figures use (Plot.finite: a NaN or an infinity raises an error
    that names the vector and the raw file, design review W2)."""
    return read_plot(path, "tran").finite(*VECTORS)


def figures(tran, changes, vdd):
    """The figures of one run (the module's docstring), from the transient and the VCD changes."""
    t = tran["time"]
    settle.check_run(t, STOP)
    half = vdd / 2
    if not (tran["en"][0] >= OP_EN_HIGH * vdd and tran["pchg"][0] <= OP_PCHG_LOW * vdd):
        raise CheckError("op", f"the initial operating point has EN = {tran['en'][0]:.4g} V and PCHG = {tran['pchg'][0]:.4g} V: "
                               f"not EN held high with PCHG low")
    ilna_op = float(tran["ilna"][0])
    check_ilna(ilna_op, "the initial operating point (EN held high)")
    errors = []

    def wrong(text):
        errors.append(text)
        print(f"note: sequence error: {text}", file=sys.stderr)

    ons, offs = edges(t, tran["rx_on"], half, True), edges(t, tran["rx_on"], half, False)
    if len(ons) != 2 or len(offs) != 2 or not ons[0] < offs[0] < ons[1] < offs[1]:
        raise CheckError("timeline", f"rx_on rises at {ons} s and falls at {offs} s: the deck's two wakes are not there")
    on1, off1, on2, off2 = ons[0], offs[0], ons[1], offs[1]
    end = float(t[-1])
    en_rises = edges(t, tran["en"], half, True)
    pchg_rises, pchg_falls = edges(t, tran["pchg"], half, True), edges(t, tran["pchg"], half, False)

    # The sequencer's clock and rx_on, as it saw them; its outputs never unknown.
    clock = vcd_wire(changes, "d_clk")
    clock_rises, clock_falls = changes_to(clock, "1"), changes_to(clock, "0")
    clock_edges = sorted(clock_rises + clock_falls)
    seq_offs = changes_to(vcd_wire(changes, "d_rx_on"), "0")

    def seq_fall(pin):
        """rx_on's fall at the sequencer that follows its fall at the pins at time pin."""
        near = [time for time in seq_offs if pin - CLOCK_PERIOD / 2 < time < pin + CLOCK_PERIOD / 2]
        if len(near) != 1:
            raise CheckError("timeline", f"the sequencer's VCD has {len(near)} falls of rx_on within half a clock of "
                                         f"its fall at {pin * 1e6:.6g} us at the pins, not one")
        return near[0]
    for name in ("d_en", "d_pchg", "d_rdy"):
        if bad := [(time, value) for time, value in vcd_wire(changes, name) if value not in "01"]:
            wrong(f"the sequencer's {name[2:]} is {bad[0][1]} at {bad[0][0] * 1e6:.6g} us")
    if not clock_edges_in(clock_rises, off1 - CLOCK_PERIOD, off1):
        raise CheckError("clock_running", "no clock edge in the clock period before rx_on's first fall: the clock was not running")

    # The first wake, read on the transient up to rx_on's fall, from a macro powered down.
    found = {}
    before_wake = abs(settle.mean_between(t, tran["ilna"], on1 - OFF_WINDOW, on1))
    awake = cut(tran, off1)
    t_en = first_after(en_rises, on1, "EN's rise after rx_on's", off1)
    if problem := third_clock_edge(clock_falls, on1, t_en):
        wrong(f"first wake: {problem}")
    wake, final = settled_to_op(awake, ilna_op, off1, t_en)
    found |= {"wake_us": wake * 1e6, "ilna_ma": final * 1e3,
              "overshoot_pct": overshoot_pct(awake["time"], awake["ilna"], t_en, final)}
    rises, falls = [x for x in pchg_rises if on1 < x < off1], [x for x in pchg_falls if on1 < x < off1]
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise CheckError("pchg", f"PCHG rises at {rises} s and falls at {falls} s in the first wake: not one pulse")
    found["pchg_ns"] = (falls[0] - rises[0]) * 1e9
    found |= pchg_figures(awake)
    rdy = first_after(edges(t, tran["rdy"], half, True), t_en, "RDY's rise", off1) - t_en
    found["rdy_us"], found["rdy_error_ns"] = rdy * 1e6, abs(rdy - RDY_TIME) * 1e9
    found["rdy_margin_us"] = found["rdy_us"] - found["wake_us"]

    # rx_on falls with the clock stopped: EN (PCHG already low) and RDY must fall with no clock edge.
    en_fall1 = low_from(t, tran["en"], half, off1, on2)
    rdy_fall1 = low_from(t, tran["rdy"], half, off1, on2)
    if en_fall1 >= on2 - off1 or rdy_fall1 >= on2 - off1:
        wrong(f"after rx_on's first fall EN or RDY is still high at rx_on's next rise")
    if late := edge_before_fall(changes, clock_edges, seq_fall(off1), on2, ("d_en", "d_pchg", "d_rdy")):
        wrong(f"first power-down: a clock edge reaches the sequencer at {late[0] * 1e6:.6g} us before its {late[1]} fell")
    found["rdy_fall_ns"] = rdy_fall1 * 1e9
    sleeping = abs(settle.mean_between(t, tran["ilna"], on2 - OFF_WINDOW, on2))
    found["ilna_off_ua"] = max(before_wake, sleeping) * 1e6

    # The second wake: rx_on rises before the clock restarts, and the wake starts from the idle state
    # (EN on the third clock edge, PCHG with it, no RDY); rx_on falls inside PCHG and the clock stops,
    # and both pins fall with no clock edge.
    second = [x for x in en_rises if on2 < x < off2]
    if not second:
        wrong("EN does not rise in the second wake")
    elif problem := third_clock_edge(clock_falls, on2, second[0]):
        wrong(f"second wake: {problem}")
    if not np.interp(off2, t, tran["pchg"]) > half:
        wrong("PCHG is not high when rx_on falls in the second wake (no PCHG pulse after a stopped-clock sleep)")
    if float(np.max(tran["rdy"][t > on2])) > half:
        wrong("RDY is high in the second wake, which ends inside PCHG")
    en_fall2 = low_from(t, tran["en"], half, off2, end)
    pchg_fall2 = low_from(t, tran["pchg"], half, off2, end)
    if late := edge_before_fall(changes, clock_edges, seq_fall(off2), end, ("d_en", "d_pchg", "d_rdy")):
        wrong(f"second power-down (clock stopped inside PCHG): a clock edge reaches the sequencer at "
              f"{late[0] * 1e6:.6g} us before its {late[1]} fell")
    if late := clock_edges_in(clock_rises, off2, end):
        wrong(f"second power-down (clock stopped inside PCHG): a rising clock edge reaches the sequencer at "
              f"{late[0] * 1e6:.6g} us: the clock did not stay stopped")
    found["en_fall_ns"] = max(en_fall1, en_fall2) * 1e9
    found["pchg_fall_ns"] = pchg_fall2 * 1e9
    found["ilna_end_ua"] = abs(settle.mean_between(t, tran["ilna"], end - OFF_WINDOW, end)) * 1e6
    found["sequence_errors"] = float(len(errors))
    return found


def main(argv=None, env=None):
    """Read wake_seq.raw and wake_seq.vcd in $SIGNOFF_DIR; 0 with the figures, or 1 with the failure."""
    env = os.environ if env is None else env

    def compute():
        if not env.get("SIGNOFF_DIR"):
            raise GrenloError("$SIGNOFF_DIR is not set")
        folder = Path(env["SIGNOFF_DIR"])
        tran = read_tran(folder / "wake_seq.raw")
        return figures(tran, read_vcd(folder / "wake_seq.vcd"), env_number(env, "SIGNOFF_VDD"))

    return emit("grenlo.wakeseq", env, compute)


if __name__ == "__main__":
    sys.exit(main())
