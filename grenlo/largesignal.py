"""Post of the large_signal bench (design review R2): python3 -m grenlo.largesignal.

The deck (benches/large_signal.sp) writes one transient a level, ls_<P>.raw with P the available
input power in dBm, each holding 48 whole periods of 2.45 GHz after 15 ns of settling: the EMF
v(emf), the mixer gate v(mixg), M2's drain-source voltage vds2 and I(LNA); and ls_op.raw, the
operating point. For each level the fundamental of v(emf) and v(mixg) is taken by a DFT over the
last 24 whole periods (the samples, on ngspice's own time steps, interpolated onto 64 points a
period); the gain is 20 log10 |Vmixg,1 / Vemf,1|, and the same over the first 12 periods must agree
within SETTLED_DB (a run whose RF envelope still moves is not measured). Prints:

    p1db_dbm        input 1 dB compression point: the lowest available power at which the gain
                    has fallen 1 dB below the small-signal gain (the lowest level's, not the highest
                    gain: the macro's gain rises before it falls, design review W7), interpolated
                    between the two levels that enclose it (compression_point)
    gain_ss_db      the small-signal gain, at the lowest level
    gain_drop_db    small-signal gain less the gain at -20 dBm (the largest 802.15.4 input)
    vds2_peak_v     M2's largest drain-source voltage at -20 dBm
    mixg_swing_vpp  the mixer gate's peak-to-peak swing at -20 dBm

and exits 1, with no figure, if a file or vector is missing, a vector it reads is not finite at
some point (rawfile.Plot.finite, design review W1), a run is short or unsettled, the EMF
is not the level its file names, the operating point is not the macro's (I(LNA) outside 1-5 mA, the
mixer gate off its common mode), or the gain never falls 1 dB within the levels run.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import CheckError, GrenloError
from .post import check_ilna, check_mixg_dc, emit, op_value
from .rawfile import read_plot

F0 = 2.45e9  # Hz
RS = 50.0  # ohm: the source resistance, for the available power
SAMPLES = 64  # points a period on the uniform grid of the DFT
PERIODS = 24  # the last whole periods of a run: the measured stretch
CHECK_PERIODS = 12  # the first whole periods of the kept stretch: the settling check
SETTLED_DB = 0.05  # dB: the gain of the two stretches must agree this closely
# relative: the EMF's fundamental against the amplitude its file's level gives. Linear interpolation
# between steps of up to 10 ps reads a 2.45 GHz amplitude about 0.2 % low, alike at the EMF and the
# mixer gate (so the gain keeps it out); 1 % is far inside the 26 % between levels 2 dB apart.
AMPLITUDE_TOL = 1e-2
COMPRESSION_DB = 1.0
PROBE_DBM = -20.0  # the largest 802.15.4 input
NAME = re.compile(r"^ls_(-?\d+(?:\.\d+)?)\.raw$")


def emf_amplitude(p_dbm, rs=RS):
    """Peak EMF (V) of a source of resistance rs whose available power is p_dbm: P = Vpk^2 / (8 rs)."""
    return math.sqrt(8.0 * rs * 1e-3 * 10.0 ** (p_dbm / 10.0))


def fundamental(t, x, start, periods, f0=F0, samples=SAMPLES):
    """Complex peak amplitude of x's component at f0 over `periods` whole periods from `start`,
    by a DFT on a uniform grid of `samples` points a period interpolated from (t, x)."""
    t, x = np.real(np.asarray(t)), np.real(np.asarray(x))
    n = periods * samples
    grid = start + np.arange(n) / (samples * f0)
    stop = start + periods / f0
    slack = 1e-3 / f0
    if start < t[0] - slack or stop > t[-1] + slack:
        raise CheckError("stop_time", f"the run holds {t[0] * 1e9:.4f}-{t[-1] * 1e9:.4f} ns, not the "
                                      f"{periods} periods from {start * 1e9:.4f} ns")
    values = np.interp(grid, t, x)
    return 2.0 / n * np.sum(values * np.exp(-2j * np.pi * f0 * (grid - start)))


def level_gain(tran, p_dbm):
    """(gain in dB over the last PERIODS, gain over the first CHECK_PERIODS) of one level's run."""
    t = np.real(tran["time"])
    end = float(t[-1])
    last = end - PERIODS / F0
    first = float(t[0])
    if first + CHECK_PERIODS / F0 > last + 1e-3 / F0:
        raise CheckError("stop_time", f"{p_dbm:g} dBm: the run keeps {(end - first) * F0:.2f} periods, "
                                      f"fewer than {PERIODS + CHECK_PERIODS}")
    emf = fundamental(t, tran["v(emf)"], last, PERIODS)
    expected = emf_amplitude(p_dbm)
    if not abs(abs(emf) - expected) <= AMPLITUDE_TOL * expected:
        raise CheckError("level", f"{p_dbm:g} dBm: the EMF's amplitude is {abs(emf) * 1e3:.5g} mV, not "
                                  f"{expected * 1e3:.5g} mV")
    gain = 20 * math.log10(abs(fundamental(t, tran["v(mixg)"], last, PERIODS)) / abs(emf))
    early = 20 * math.log10(abs(fundamental(t, tran["v(mixg)"], first, CHECK_PERIODS))
                            / abs(fundamental(t, tran["v(emf)"], first, CHECK_PERIODS)))
    return gain, early


def compression_point(levels, gains, drop=COMPRESSION_DB):
    """The lowest input level (dBm) at which the gain has fallen `drop` dB below the gain at the
    lowest level (the small-signal gain; never the highest gain, which lies above it when the gain
    expands first, design review W7). levels must rise; raises CheckError when the gain never falls
    that far.

    Between the two levels that enclose it, the gain as a ratio is taken as a quadratic in the
    input power in mW through three levels: those two and the one below them (or, when the lower
    of the two is the lowest level, the one above them). That is exact for an odd nonlinearity up
    to the fifth order, whose fundamental gain a1 + (3/4) a3 A^2 - (5/8) a5 A^4 is a quadratic in
    the power A^2, and so for a gain that rises before it falls; a line through the two levels, as
    first written, is exact only for a cubic and read such a gain up to 0.15 dB off at 2 dB steps
    (doc/failures.md Q3). With only two levels run, the line is all there is."""
    levels, gains = np.asarray(levels, dtype=float), np.asarray(gains, dtype=float)
    if len(levels) < 2 or np.any(np.diff(levels) <= 0):
        raise GrenloError("the levels must be at least two, rising")
    if not np.all(np.isfinite(gains)):
        raise GrenloError("a gain that is not finite")
    compression = gains[0] - gains
    ratio = 10 ** (-compression / 20)
    power = 10 ** (levels / 10)  # mW
    target = 10 ** (-drop / 20)
    for i in range(1, len(levels)):
        if compression[i] >= drop:
            lo, hi = power[i - 1], power[i]
            if len(levels) == 2:
                return float(10 * math.log10(lo + (target - ratio[0]) / (ratio[1] - ratio[0]) * (hi - lo)))
            near = [i - 2, i - 1, i] if i >= 2 else [0, 1, 2]
            # the quadratic in the power, scaled to the enclosing interval for its conditioning
            x = (power[near] - lo) / (hi - lo)
            a, b, c = np.polyfit(x, ratio[near] - target, 2)
            # its value is >= 0 at x = 0 and <= 0 at x = 1, so one root lies in [0, 1]; the stable
            # form of the roots, q / a and c / q, keeps the one that matters exact when a is tiny
            # (a cubic, whose ratio is a line in the power)
            q = -0.5 * (b + math.copysign(math.sqrt(max(b * b - 4 * a * c, 0.0)), b))
            roots = [c / q] if q != 0 else []
            if a != 0:
                roots.append(q / a)
            inside = sorted(r for r in roots if -1e-9 <= r <= 1 + 1e-9)
            if not inside:
                raise GrenloError(f"no crossing of the quadratic between {levels[i - 1]:g} and {levels[i]:g} dBm")
            return float(10 * math.log10(lo + min(max(inside[0], 0.0), 1.0) * (hi - lo)))
    raise CheckError("p1db", f"the gain falls only {compression.max():.3g} dB up to {levels[-1]:g} dBm: "
                             f"no {drop:g} dB compression point within the levels run")


def levels_in(folder):
    """{level in dBm: path} of the ls_<P>.raw files in folder."""
    found = {}
    for path in Path(folder).iterdir():
        if match := NAME.match(path.name):
            found[float(match.group(1))] = path
    return dict(sorted(found.items()))


def figures(folder):
    folder = Path(folder)
    check_ilna(op_value(folder / "ls_op.raw", "ilna"), "ls_op.raw")
    check_mixg_dc(op_value(folder / "ls_op.raw", "vmixg_dc"), "ls_op.raw")
    files = levels_in(folder)
    if len(files) < 2 or PROBE_DBM not in files:
        raise GrenloError(f"{folder}: levels {sorted(files)} run; at least two, {PROBE_DBM:g} dBm among them, are needed")
    gains = {}
    for level, path in files.items():
        gain, early = level_gain(read_plot(path, "tran").finite("time", "v(emf)", "v(mixg)"), level)
        if not abs(gain - early) <= SETTLED_DB:
            raise CheckError("settled", f"{level:g} dBm: the gain reads {early:.4f} dB early and {gain:.4f} dB "
                                        f"late in the kept stretch: not settled")
        gains[level] = gain
        print(f"note: {level:g} dBm: gain {gain:.3f} dB", file=sys.stderr)
    levels = list(gains)
    probe = read_plot(files[PROBE_DBM], "tran").finite("time", "v(mixg)", "vds2")
    t = np.real(probe["time"])
    kept = t >= t[-1] - PERIODS / F0
    mixg = np.real(probe["v(mixg)"])[kept]
    return {"p1db_dbm": compression_point(levels, [gains[level] for level in levels]),
            "gain_ss_db": gains[levels[0]], "gain_drop_db": gains[levels[0]] - gains[PROBE_DBM],
            "vds2_peak_v": float(np.max(np.real(probe["vds2"])[kept])),
            "mixg_swing_vpp": float(np.max(mixg) - np.min(mixg))}


def main(env=None):
    env = os.environ if env is None else env

    def compute():
        if not env.get("SIGNOFF_DIR"):
            raise GrenloError("$SIGNOFF_DIR is not set")
        return figures(env["SIGNOFF_DIR"])

    return emit("grenlo.largesignal", env, compute, errors=(GrenloError, OSError))


if __name__ == "__main__":
    sys.exit(main())
