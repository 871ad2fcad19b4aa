"""Post-processing of one bench run: python3 -m grenlo.post BENCH.

Reads the raw files that the bench's deck wrote in $SIGNOFF_DIR and prints its figures as
`name = number`. Any failure (a missing, short or malformed raw file, a missing vector, a failed
check) prints a message naming it on stderr, no figure, and exits 1.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import CheckError, GrenloError, rf, settle
from .rawfile import read_plot

ILNA_MIN, ILNA_MAX = 1e-3, 5e-3  # A: an LNA current outside this is not a biased macro (F9)
OP_AGREEMENT = 0.02  # the transient's final I(LNA) against the operating point's
# rf_fixed holds VBIAS at its typical value at every corner: its current moves with process
# and temperature by design (0.6 mA at ss, -40 C, 1.08 V), which is what that bench shows. Its
# check is only that the macro is powered up: a macro biased powered down reads nanoamperes.
ILNA_POWERED = 0.1e-3  # A


def check_ilna(ilna, where):
    """The LNA drain current lies within 1-5 mA."""
    if not ILNA_MIN <= ilna <= ILNA_MAX:
        raise CheckError("ilna_range", f"{where}: I(LNA) = {ilna * 1e3:.4g} mA is outside "
                                       f"{ILNA_MIN * 1e3:g}-{ILNA_MAX * 1e3:g} mA (a macro powered down or unbiased)")


def op_value(path, name):
    """The one value of vector name in the operating-point plot of path."""
    data = read_plot(path, "op")[name]
    if len(data) != 1 or not math.isfinite(data[0]):
        raise GrenloError(f"{path}: {name} holds {len(data)} values, or is not finite; an operating point has one")
    return float(data[0])


def settled_ilna(tran, op_path, stop, start):
    """(settling time from start, final I(LNA)) of a transient that must reach the operating
    point that the same deck solves with EN held high, as the RF benches bias the macro.

    That operating point must lie within 1-5 mA. If the mean of the run's last 2 us is not within
    2 % of it, the macro had not woken by the end of the run (a generator that stayed at zero
    current, second review of the plan, case 2): the settling time then reads as the whole time
    observed after start, a lower bound that fails any limit shorter than the run, and not as the
    short time in which a flat, dead waveform enters its own band. Otherwise the final value (mean
    of the last 2 us, drift-checked, within 1-5 mA) is used, and the settling time is the later of
    the last exits from the 2 % bands around the final value and around the operating point."""
    t, ilna = tran["time"], tran["ilna"]
    settle.check_run(t, stop)
    t0 = start(tran)
    ilna_op = op_value(op_path, "ilna")
    check_ilna(ilna_op, op_path.name)
    end = float(t[-1])
    last = settle.mean_between(t, ilna, end - settle.WINDOW, end)
    if not abs(last - ilna_op) <= OP_AGREEMENT * abs(ilna_op):
        print(f"note: I(LNA) ends at {last * 1e3:.4g} mA, not within {OP_AGREEMENT * 100:g} % of the operating "
              f"point's {ilna_op * 1e3:.4g} mA: not awake by the end of the run; the settling time reads as the "
              f"{(end - t0) * 1e6:.4g} us observed", file=sys.stderr)
        return end - t0, last
    final = settle.final_value(t, ilna, stop, name="I(LNA)")
    check_ilna(final, "final")
    return max(settle.settling_time(t, ilna, t0, final), settle.settling_time(t, ilna, t0, ilna_op)), final


def bench_rf(folder, env, fixed_bias=False):
    """gain_db, s11_db, nf_db at 2.45 GHz and the operating point's ilna_ma. The rf bench fails
    unless I(LNA) is 1-5 mA (F9); rf_fixed, whose gate bias is held constant, unless it is at
    least 0.1 mA (powered up)."""
    ilna = op_value(folder / "rf_op.raw", "ilna")
    if not fixed_bias:
        check_ilna(ilna, "rf_op.raw")
    elif not ilna >= ILNA_POWERED:
        raise CheckError("ilna_powered", f"rf_op.raw: I(LNA) = {ilna * 1e3:.4g} mA is below "
                                         f"{ILNA_POWERED * 1e3:g} mA: the macro is powered down (F9)")
    temp_c = env_number(env, "SIGNOFF_TEMP")
    found = rf.figures(read_plot(folder / "rf_ac.raw", "ac"), read_plot(folder / "rf_noise.raw", "noise"), temp_c)
    return found | {"ilna_ma": ilna * 1e3}


def bench_wake(folder, env, last_edge=False):
    """wake_us from the EN edge (its rise through half its final value: the first such rise, or
    with last_edge the last) to the last exit of I(LNA) from the 2 % bands (settled_ilna);
    ilna_ma, the final I(LNA); clamp_error_mv, |V(gate) - VBIAS| at the last fall of PCHG through
    half its high level (design review F5), and clamp_offset_mv, the same signed (F8)."""

    def edges(tran, name):
        t, y = tran["time"], tran[name]
        high = float(np.max(y))
        if not high > 0:
            raise CheckError("edge", f"{name.upper()} never goes high")
        return t, y, high / 2

    def en_edge(tran):
        t, en, half = edges(tran, "en")
        return (settle.last_crossing if last_edge else settle.rising_edge)(t, en, half)

    tran = read_plot(folder / "wake.raw", "tran")
    wake, final = settled_ilna(tran, folder / "wake_op.raw", settle.STOP, en_edge)
    t, pchg, half = edges(tran, "pchg")
    release = settle.last_crossing(t, pchg, half, rising=False)
    offset = float(np.interp(release, t, tran["vgate"] - tran["vbias"]))
    return {"wake_us": wake * 1e6, "ilna_ma": final * 1e3, "clamp_error_mv": abs(offset) * 1e3,
            "clamp_offset_mv": offset * 1e3}


def bench_ramp(folder, env):
    """startup_us from t = 0 (the start of the supply ramp) to the last exit of I(LNA) from the
    2 % bands (settled_ilna) of a 20 us run; ilna_ma, the final I(LNA)."""
    startup, final = settled_ilna(read_plot(folder / "ramp.raw", "tran"), folder / "ramp_op.raw", 20e-6, lambda tran: 0.0)
    return {"startup_us": startup * 1e6, "ilna_ma": final * 1e3}


def bench_pd(folder, env):
    """ipd_ua, the mean current that VDD delivers over the last 2 us of an 8 us run."""
    tran = read_plot(folder / "pd.raw", "tran")
    ipd = settle.final_value(tran["time"], -tran["i(vdd)"], settle.STOP, name="-I(VDD)")
    if ipd < 0:
        raise CheckError("sign", f"the supply takes in {-ipd * 1e6:.4g} uA: -i(vdd) must be positive (reversed sign, F7)")
    return {"ipd_ua": ipd * 1e6}


def bench_power(folder, env):
    """pdc_mw, the mean of V(VDD) * -I(VDD) over the last 2 us of an 8 us run; ilna_ma there."""
    tran = read_plot(folder / "power.raw", "tran")
    t = tran["time"]
    power = settle.final_value(t, tran["v(vdd)"] * -tran["i(vdd)"], settle.STOP, name="P(VDD)")
    if power < 0:
        raise CheckError("sign", f"the supply takes in {-power * 1e3:.4g} mW: V(VDD) * -i(vdd) must be positive (reversed sign, F7)")
    ilna = settle.final_value(t, tran["ilna"], settle.STOP, name="I(LNA)")
    check_ilna(ilna, "power.raw, final")
    return {"pdc_mw": power * 1e3, "ilna_ma": ilna * 1e3}


BENCHES = {"rf": bench_rf, "rf_fixed": lambda folder, env: bench_rf(folder, env, fixed_bias=True), "wake": bench_wake,
           "wake_glitch": lambda folder, env: bench_wake(folder, env, last_edge=True), "ramp": bench_ramp,
           "pd": bench_pd, "power": bench_power}


def env_number(env, name):
    try:
        return float(env[name])
    except KeyError:
        raise GrenloError(f"${name} is not set") from None
    except ValueError:
        raise GrenloError(f"${name} = {env[name]!r} is not a number") from None


def main(argv=None, env=None):
    """Run the post of one bench; 0 with the figures on stdout, or 1 with the failure on stderr."""
    argv = sys.argv[1:] if argv is None else argv
    env = os.environ if env is None else env
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m grenlo.post BENCH, BENCH one of {', '.join(BENCHES)}", file=sys.stderr)
        return 2
    bench = argv[0]
    try:
        if not env.get("SIGNOFF_DIR"):
            raise GrenloError("$SIGNOFF_DIR is not set")
        figures = BENCHES[bench](Path(env["SIGNOFF_DIR"]), env)
        if bad := [name for name, value in figures.items() if not math.isfinite(value)]:
            raise GrenloError(f"figures that are not finite: {', '.join(bad)}")
    except GrenloError as error:
        corner = f" at {env['SIGNOFF_CORNER']}" if env.get("SIGNOFF_CORNER") else ""
        print(f"grenlo.post {bench}{corner}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
