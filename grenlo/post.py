"""Post-processing of one bench run: python3 -m grenlo.post BENCH.

Reads the raw files that the bench's deck wrote in $SIGNOFF_DIR and prints its figures as
`name = number`. Any failure (a missing, short or malformed raw file, a missing vector, a vector
that is not finite, a failed check) prints a message naming it on stderr, no figure, and exits 1.
Every vector a post reads is taken through Plot.finite first (design review W1, W2): a NaN
anywhere in it fails with the vector's name and its raw file, before any comparison sees it.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import CheckError, GrenloError, rf, settle, twoport
from .rawfile import read_plot

ILNA_MIN, ILNA_MAX = 1e-3, 5e-3  # A: an LNA current outside this is not a biased macro (F9)
OP_AGREEMENT = 0.02  # the transient's final I(LNA) against the operating point's
# rf_fixed holds VBIAS at its typical value at every corner: its current moves with process
# and temperature by design (0.6 mA at ss, -40 C, 1.08 V), which is what that bench shows. Its
# check is only that the macro is powered up: a macro biased powered down reads nanoamperes.
ILNA_POWERED = 0.1e-3  # A
# The mixer gate sits at the common mode its bias resistors give it: an operating point that puts
# it elsewhere is not the circuit's (ngspice can converge to nodes at -1e14 V), whatever the gain.
VMIXG_DC_TOL = 0.02  # V


def check_ilna(ilna, where):
    """The LNA drain current lies within 1-5 mA."""
    if not ILNA_MIN <= ilna <= ILNA_MAX:
        raise CheckError("ilna_range", f"{where}: I(LNA) = {ilna * 1e3:.4g} mA is outside "
                                       f"{ILNA_MIN * 1e3:g}-{ILNA_MAX * 1e3:g} mA (a macro powered down or unbiased)")


def check_mixg_dc(offset, where):
    """The mixer gate's DC, V(mixg) - V(vcm), lies within VMIXG_DC_TOL of its common mode."""
    if not abs(offset) <= VMIXG_DC_TOL:
        raise CheckError("op", f"{where}: the mixer gate sits {offset:.4g} V from its common mode (more than "
                               f"{VMIXG_DC_TOL * 1e3:g} mV): the operating point is not the circuit's")


def op_value(path, name):
    """The one value of vector name in the operating-point plot of path (finite, Plot.finite)."""
    data = read_plot(path, "op").finite(name)[name]
    if len(data) != 1:
        raise GrenloError(f"{path}: {name} holds {len(data)} values; an operating point has one")
    return float(data[0])


def settled_ilna(tran, op_path, stop, t0):
    """(settling time from t0, final I(LNA)) of a transient that must reach the operating point
    that the same deck solves with EN held high, as the RF benches bias the macro: that operating
    point's I(LNA) from op_path, which must lie within 1-5 mA, and settled_to_op."""
    ilna_op = op_value(op_path, "ilna")
    check_ilna(ilna_op, op_path.name)
    return settled_to_op(tran, ilna_op, stop, t0)


def settled_to_op(tran, ilna_op, stop, t0):
    """(settling time from t0, final I(LNA)) of a transient whose I(LNA) must reach ilna_op, the
    operating point with EN held high.

    If the mean of the run's last 2 us is not within 2 % of it, the macro had not woken by the end
    of the run (a generator that stayed at zero current, second review of the plan, case 2): the
    settling time then reads as the whole time observed after t0, a lower bound that fails any limit
    shorter than the run, and not as the short time in which a flat, dead waveform enters its own
    band. Otherwise the final value (mean of the last 2 us, drift-checked, within 1-5 mA) is used,
    and the settling time is the later of the last exits from the 2 % bands around the final value
    and around the operating point."""
    t, ilna = tran["time"], tran["ilna"]
    settle.check_run(t, stop)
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
    least 0.1 mA (powered up). Both fail when the operating point puts the mixer gate more than
    VMIXG_DC_TOL from its common mode (vmixg_dc)."""
    ilna = op_value(folder / "rf_op.raw", "ilna")
    if not fixed_bias:
        check_ilna(ilna, "rf_op.raw")
    elif not ilna >= ILNA_POWERED:
        raise CheckError("ilna_powered", f"rf_op.raw: I(LNA) = {ilna * 1e3:.4g} mA is below "
                                         f"{ILNA_POWERED * 1e3:g} mA: the macro is powered down (F9)")
    check_mixg_dc(op_value(folder / "rf_op.raw", "vmixg_dc"), "rf_op.raw")
    temp_c = env_number(env, "SIGNOFF_TEMP")
    found = rf.figures(read_plot(folder / "rf_ac.raw", "ac"), read_plot(folder / "rf_noise.raw", "noise"), temp_c)
    return found | {"ilna_ma": ilna * 1e3}


RELEASE_WINDOW = 300e-9  # s: the gate's error is judged over this time after PCHG falls (design review R1)


def pchg_figures(tran):
    """The pre-charge clamp's release (design review F5, R1): clamp_error_mv, |V(gate) - VBIAS| at
    the last fall of PCHG through half its high level, and clamp_offset_mv, the same signed (F8);
    release_error_mv, the largest |V(gate) - VBIAS| over the RELEASE_WINDOW after that fall."""
    t, pchg = tran["time"], tran["pchg"]
    high = float(np.max(pchg))
    if not high > 0:
        raise CheckError("edge", "PCHG never goes high")
    release = settle.last_crossing(t, pchg, high / 2, rising=False)
    error = tran["vgate"] - tran["vbias"]
    offset = float(np.interp(release, t, error))
    end = release + RELEASE_WINDOW
    if t[-1] < end:
        raise CheckError("stop_time", f"the run ends {(end - t[-1]) * 1e9:.4g} ns before the release window does")
    inside = (t > release) & (t < end)
    largest = max(abs(offset), abs(float(np.interp(end, t, error))), float(np.max(np.abs(error[inside]), initial=0.0)))
    return {"clamp_error_mv": abs(offset) * 1e3, "clamp_offset_mv": offset * 1e3, "release_error_mv": largest * 1e3}


def overshoot_pct(t, ilna, start, final):
    """How far I(LNA) rises above its final value after start, in % of the final value; zero
    when it never rises above it (design review R1)."""
    after = np.asarray(ilna)[np.asarray(t) >= start]
    if len(after) == 0:
        raise CheckError("edge", "no sample after the EN edge")
    return max(0.0, (float(np.max(after)) - final) / final * 100)


def wake_figures(tran, op_path, last_edge=False):
    """wake_us from the EN edge (its rise through half its final value: the first such rise, or
    with last_edge the last) to the last exit of I(LNA) from the 2 % bands (settled_ilna);
    ilna_ma, the final I(LNA); overshoot_pct, I(LNA)'s peak above its final value after the edge."""

    def en_edge(tran):
        t, en = tran["time"], tran["en"]
        high = float(np.max(en))
        if not high > 0:
            raise CheckError("edge", "EN never goes high")
        return (settle.last_crossing if last_edge else settle.rising_edge)(t, en, high / 2)

    t0 = en_edge(tran)
    wake, final = settled_ilna(tran, op_path, settle.STOP, t0)
    return {"wake_us": wake * 1e6, "ilna_ma": final * 1e3,
            "overshoot_pct": overshoot_pct(tran["time"], tran["ilna"], t0, final)}


def bench_wake(folder, env, last_edge=False):
    """The wake figures (wake_figures) and the clamp's release (pchg_figures) of wake.raw."""
    tran = read_plot(folder / "wake.raw", "tran").finite("time", "ilna", "en", "pchg", "vgate", "vbias")
    return wake_figures(tran, folder / "wake_op.raw", last_edge) | pchg_figures(tran)


def bench_wake_nopchg(folder, env):
    """Design review P3, from one deck's two transients: wake_us with PCHG held low
    (wake_nopchg.raw), wake_pchg_us with the pre-charge pulse (wake.raw), and ratio, their
    quotient, which the project row wake_pchg_ratio bounds (0.7 at every corner)."""
    op = folder / "wake_op.raw"
    without = read_plot(folder / "wake_nopchg.raw", "tran").finite("time", "ilna", "en", "pchg")
    if float(np.max(np.abs(without["pchg"]))) > 0.1:
        raise CheckError("pchg_low", "wake_nopchg.raw: PCHG is not held low")
    slow = wake_figures(without, op)["wake_us"]
    fast = wake_figures(read_plot(folder / "wake.raw", "tran").finite("time", "ilna", "en"), op)["wake_us"]
    if not slow > 0:
        raise CheckError("wake", "the wake without pre-charge reads zero: no ratio")
    return {"wake_us": slow, "wake_pchg_us": fast, "ratio": fast / slow}


RAMP_SETTLE = 10e-6  # s: each ramp run goes on this long after the supply reaches its final value


def bench_ramp(folder, env):
    """startup_us from t = 0 (the start of the supply ramp) to the last exit of I(LNA) from the
    2 % bands (settled_ilna); startup_after_ramp_us, the same from the moment V(VDD) reaches its
    final value (design review R11: at most 2 us); ramp_us, that moment; ilna_ma, the final I(LNA).
    The run must last RAMP_SETTLE beyond the ramp's end."""
    tran = read_plot(folder / "ramp.raw", "tran").finite("time", "v(vdd)", "ilna")
    vdd = env_number(env, "SIGNOFF_VDD")
    t = tran["time"]
    try:
        ramp_end = settle.rising_edge(t, tran["v(vdd)"], vdd - 1e-3)
    except CheckError:
        raise CheckError("ramp", f"V(VDD) never reaches {vdd:g} V - 1 mV (short file, or a wrong supply)") from None
    startup, final = settled_ilna(tran, folder / "ramp_op.raw", ramp_end + RAMP_SETTLE, 0.0)
    return {"startup_us": startup * 1e6, "startup_after_ramp_us": (startup - ramp_end) * 1e6,
            "ramp_us": ramp_end * 1e6, "ilna_ma": final * 1e3}


def bench_stab(folder, env):
    """mu_min, the smallest mu-factor of the macro as a two-port over the ac runs' range (0.1 to
    20 GHz), and mu_min_ghz, where; mu_2g45, the mu-factor at F0. The operating point's I(LNA)
    must lie within 1-5 mA (a macro biased powered down is no test of stability, F9)."""
    check_ilna(op_value(folder / "stab_op.raw", "ilna"), "stab_op.raw")
    one = read_plot(folder / "stab1.raw", "ac").finite("frequency", "v(rfin)", "i(v1)", "i(v2)")
    two = read_plot(folder / "stab2.raw", "ac").finite("frequency", "v(out)", "i(v1)", "i(v2)")
    f = np.real(one["frequency"])
    if len(f) != len(two["frequency"]) or np.any(np.real(two["frequency"]) != f):
        raise GrenloError("stab1.raw and stab2.raw are not on the same frequencies")
    if not (f[0] <= 0.1e9 * 1.001 and f[-1] >= 20e9 * 0.999):
        raise CheckError("range", f"the ac runs span {f[0] / 1e9:g}-{f[-1] / 1e9:g} GHz, not 0.1-20 GHz")
    # ngspice's source current flows into the source's + node: the current into the two-port is -i(v)
    y = twoport.y_from_runs(one["v(rfin)"], -one["i(v1)"], -one["i(v2)"], two["v(out)"], -two["i(v1)"], -two["i(v2)"])
    mu = twoport.mu(twoport.s_from_y(y))
    if not np.all(np.isfinite(mu)):
        raise GrenloError("the mu-factor is not finite at some frequency")
    i = int(np.argmin(mu))
    return {"mu_min": float(mu[i]), "mu_min_ghz": f[i] / 1e9, "mu_2g45": rf.at_f0(f, mu)}


IGEN_MIN = 1e-6  # A: a generator whose final supply current is below this never started


def bench_bias_wake(folder, env):
    """The generator alone (signoff/grenlo_bias.toml, bench bias_wake), from bias_wake.raw:
    settle_us, from EN's edge (its rise through half its final level) to the last exit of the
    generator's supply current from the 2 % band around its final value (the mean of the last 2 us
    of the 8 us run: drift and a short run fail); igen_ua, that final current, which must show a
    started generator; and the outputs' final values vbias_mv, vcas_mv, vbp_mv."""
    tran = read_plot(folder / "bias_wake.raw", "tran").finite("time", "igen", "en", "vbias", "vcas", "vbp")
    t, igen, en = tran["time"], tran["igen"], tran["en"]
    settle.check_run(t)
    t_edge = settle.rising_edge(t, en, 0.5 * float(np.max(en)))
    final = settle.final_value(t, igen, name="I(VDD)")
    if not final >= IGEN_MIN:
        raise CheckError("started", f"the final supply current, {final * 1e6:.4g} uA, is below "
                                    f"{IGEN_MIN * 1e6:g} uA: the generator did not start")
    found = {"settle_us": settle.settling_time(t, igen, t_edge, final) * 1e6, "igen_ua": final * 1e6}
    for name in ("vbias", "vcas", "vbp"):
        found[f"{name}_mv"] = settle.final_value(t, tran[name], name=name) * 1e3
    return found


def bench_pd(folder, env):
    """ipd_ua, the mean current that VDD delivers over the last 2 us of an 8 us run."""
    tran = read_plot(folder / "pd.raw", "tran").finite("time", "i(vdd)")
    ipd = settle.final_value(tran["time"], -tran["i(vdd)"], settle.STOP, name="-I(VDD)")
    if ipd < 0:
        raise CheckError("sign", f"the supply takes in {-ipd * 1e6:.4g} uA: -i(vdd) must be positive (reversed sign, F7)")
    return {"ipd_ua": ipd * 1e6}


def bench_power(folder, env):
    """pdc_mw, the mean of V(VDD) * -I(VDD) over the last 2 us of an 8 us run; ilna_ma there."""
    tran = read_plot(folder / "power.raw", "tran").finite("time", "v(vdd)", "i(vdd)", "ilna")
    t = tran["time"]
    power = settle.final_value(t, tran["v(vdd)"] * -tran["i(vdd)"], settle.STOP, name="P(VDD)")
    if power < 0:
        raise CheckError("sign", f"the supply takes in {-power * 1e3:.4g} mW: V(VDD) * -i(vdd) must be positive (reversed sign, F7)")
    ilna = settle.final_value(t, tran["ilna"], settle.STOP, name="I(LNA)")
    check_ilna(ilna, "power.raw, final")
    return {"pdc_mw": power * 1e3, "ilna_ma": ilna * 1e3}


BENCHES = {"rf": bench_rf, "rf_fixed": lambda folder, env: bench_rf(folder, env, fixed_bias=True), "wake": bench_wake,
           "wake_glitch": lambda folder, env: bench_wake(folder, env, last_edge=True),
           "wake_nopchg": bench_wake_nopchg, "ramp": bench_ramp,
           "pd": bench_pd, "power": bench_power, "stab": bench_stab,
           "bias_wake": bench_bias_wake}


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

    def compute():
        if not env.get("SIGNOFF_DIR"):
            raise GrenloError("$SIGNOFF_DIR is not set")
        return BENCHES[bench](Path(env["SIGNOFF_DIR"]), env)

    return emit(f"grenlo.post {bench}", env, compute)


def emit(label, env, compute, errors=(GrenloError,)):
    """Print the figures of compute() as 'name = value' and return 0; or, when it raises one of
    errors or gives a figure that is not finite, print what failed on stderr, no figure, and
    return 1. Shared by the posts and the command benches."""
    try:
        figures = compute()
        if bad := [name for name, value in figures.items() if not math.isfinite(value)]:
            raise GrenloError(f"figures that are not finite: {', '.join(bad)}")
    except errors as error:
        corner = f" at {env['SIGNOFF_CORNER']}" if env.get("SIGNOFF_CORNER") else ""
        print(f"{label}{corner}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
