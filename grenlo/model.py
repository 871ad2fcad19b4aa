"""The model command bench: grenlo_lna_model (model/grenlo_lna.va) fitted to, and judged against,
the transistor macro at one corner (design review F8, F10, W3).

    python3 -m grenlo.model      (run by signoff at each corner, from the project's root)

At the corner's models ($SIGNOFF_HEADER) and on the cells as signoff gives them ($SIGNOFF_NETLIST):

1. the transistors, the macro as the rf bench runs it (benches/rf.sp: 1 V AC EMF behind 50 ohm,
   the mixer load on its own supply, EN = VDD and PCHG = 0 as DC sources), at the fitted grid
   -40/27/85 C x 1.08/1.2/1.32 V and at the judged points: gain at 2.45 GHz (ac), NF (.noise,
   default solver) and the macro's supply current (its own VDD source: generator and core). Each
   operating point must hold I(LNA) within 1-5 mA and the mixer gate at its common mode (grenlo.post);
2. the fit: six coefficients for each of gain (dB), NF (dB) and IDD (mA), from the grid's nine
   points alone (grenlo/fit.py);
3. the gate-bias slope: the transistor core with its gate forced at the generator's own VBIAS and
   4 and 8 mV either side (as grenlo/vrestore.py forces it), at the corner's own point; a quadratic
   in the offset, fitted to those five gains, gives the model's gb1 (dB/V) and gb2 (dB/V^2);
4. the model compiled with openvaf into $SIGNOFF_DIR and run in ngspice from the card written
   there. The judged points are of two kinds: the four held-out points -10/55 C x 1.14/1.26 V,
   never fitted, and the corner's own point, which is a grid point (tt 27 C 1.2 V, ss_cold -40 C
   1.08 V, ff_hot 85 C 1.32 V...) and so a fitted one; the errors are model minus transistors;
5. the model alone from -40 to 85 C in 5 C steps at the corner's supply (model_sweep.csv);
6. the mismatch gain spread, run by the model: sigma(VBIAS) and each draw from one deck of 30
   generator instances (separate instances draw their mismatch apart) with the kit's mismatch
   sections and a fixed seed; then one model instance for each of the 30 generators, its gate
   offset dvb the draw's VBIAS less the generator's VBIAS without mismatch, all in one ac run at
   the corner's point; the spread is 3 sigma of those 30 gains. (The transistor sample's own
   sigma(gain) is the row gain_sigma, rf at tt with 30 mismatch samples; it holds every device's
   mismatch, the model only the generator's.)

Prints (name = number):
    gain_error_db           max |G_model - G_transistor| over the judged points (row model_gain)
    gain_error_signed_db    G_model - G_transistor at that point (F8)
    held_gain_error_db      max |G_model - G_transistor| over the four held-out points alone
    nf_error_db, nf_error_signed_db        as gain_error_*, for NF
    idd_error_pct, idd_error_signed_pct    the same for IDD, in % of the transistors' current
    fit_loo_gain_db         the fit's largest leave-one-out residual of the gain (a bad point shows)
    temp_span_db            max - min of the model's gain over -40..85 C at the corner's supply
    gain_db, nf_db, idd_ma  the model at the corner's own point
    dgain_dvbias_db_per_mv  the fitted slope gb1 at zero offset, in dB/mV
    sigma_vbias_mv          sigma(VBIAS) of the 30 generators
    mismatch_gain_3sigma_db, mismatch_gain_sigma_db   3 sigma and sigma of the model's 30 gains

and exits 1, with no figure, when a simulation, the compilation, the fit or a parse fails.
"""

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import GrenloError, corners, fit, post, rf, vrestore
from .rawfile import read_plot

REQUIRED = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
SOURCE = "model/grenlo_lna.va"  # under the project's root
MODULE = "grenlo_lna_model"
FIT_TEMPS = (-40.0, 27.0, 85.0)  # deg C
FIT_VDDS = (1.08, 1.2, 1.32)  # V
HELD_TEMPS = (-10.0, 55.0)  # deg C, judged and never fitted
HELD_VDDS = (1.14, 1.26)  # V
SWEEP_TEMPS = tuple(float(t) for t in range(-40, 86, 5))  # deg C, the model's fine sweep
# V: the gate forced at these offsets from the generator's VBIAS for the model's gb1, gb2; the 30
# draws' offsets reach 2.5-3.2 sigma(VBIAS), 9-11 mV at 3.5 mV (bias_mc), so the quadratic is fitted
# over about the same span and used at most a little beyond it
BIAS_OFFSETS = (-8e-3, -4e-3, 0.0, 4e-3, 8e-3)
BIAS_FIT_RMS_MAX = 0.01  # dB: a quadratic that misses its five gains by more has a broken point
MC_COUNT = 30  # generator instances of the mismatch deck
MC_SEED = 1  # ngspice's seed of the mismatch deck (fixed)
MC_SPREAD_MIN = 1e-6  # V: 30 draws closer than this drew no mismatch (the kit's mm_ok gate, P2)
NOISE = "noise v(mixg) vsrc lin 3 2.44g 2.46g"  # as benches/rf.sp

# The macro as benches/rf.sp runs it (supplies altered at each point), the mixer's common mode
# included after it.
MACRO = vrestore.SOURCES + """\
XDUT vdd 0 en pchg rfin mixg grenlo
XLOAD mixg vcm vddm 0 grenlo_mixload
"""

# The model in the same test circuit: its OUT is an ideal source, so it needs no load.
MODEL = """\
VDD vdd 0 dc 1.2
VSRC emf 0 dc 0 ac 1
RSRC emf rfin 50
NDUT rfin mixg vdd 0 {card}
"""


class ModelError(vrestore.NgspiceError):
    """A run of the model bench that cannot give a trustworthy figure."""


class Bench(vrestore.Pipe):
    """One ngspice session of the model bench; point() gives gain, NF and IDD at (temp, vdd)."""

    error = ModelError

    def point(self, temp, vdd, transistors):
        """{'gain_db', 'nf_db', 'idd_ma'} at temp (C) and vdd (V). transistors: the macro's checks
        (I(LNA) within 1-5 mA, the mixer gate at its common mode) apply."""
        where = f"{temp:g} C, {vdd:g} V"
        raws = {kind: self.folder / f"{self.name}_{kind}.raw" for kind in ("op", "ac", "noise")}
        for path in raws.values():
            path.unlink(missing_ok=True)
        supplies = ["VDD", "VDDM", "VEN"] if transistors else ["VDD"]
        saved = "idd ilna vmixg_dc" if transistors else "idd"
        self.run([
            f"option temp={temp:g}", *[f"alter {name} dc={vdd:g}" for name in supplies],
            "op", "let idd = -i(vdd)",
            *(["let ilna = i(v.xdut.xc.vlna)", "let vmixg_dc = v(mixg) - v(vcm)"] if transistors else []),
            f"write {raws['op'].name} {saved}",
            f"ac lin 1 {rf.F0:g} {rf.F0:g}", f"write {raws['ac'].name} v(emf) v(rfin) v(mixg)",
            NOISE, "setplot previous", f"write {raws['noise'].name} onoise_spectrum",
            "destroy all",
        ])
        op = read_plot(raws["op"], "op")
        if transistors:
            post.check_ilna(_one(op, "ilna", raws["op"]), f"{raws['op'].name} at {where}")
            post.check_mixg_dc(_one(op, "vmixg_dc", raws["op"]), f"{raws['op'].name} at {where}")
        found = rf.figures(read_plot(raws["ac"], "ac"), read_plot(raws["noise"], "noise"), temp)
        idd = _one(op, "idd", raws["op"])
        if not idd > 0:
            raise ModelError(f"{raws['op'].name} at {where}: the supply current {idd * 1e3:.4g} mA is not positive")
        return {"gain_db": found["gain_db"], "nf_db": found["nf_db"], "idd_ma": idd * 1e3}


def _one(plot, name, path):
    return vrestore.one(plot, name, path, ModelError)


def mismatch_header(text, seed=MC_SEED):
    """A signoff header with its MOS, resistor and capacitor sections swapped for the kit's
    _mismatch sections (as signoff's own mismatch runs) and the seed set."""
    lines, swapped = [], set()
    for line in vrestore.retarget(text).splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib":
            for kind, library in (("mos", "cornerMOS"), ("res", "cornerRES"), ("cap", "cornerCAP")):
                if Path(words[1]).name.startswith(library) and not words[2].endswith("_mismatch"):
                    line, _ = f".lib {words[1]} {words[2]}_mismatch", swapped.add(kind)
        if words and words[0].lower() == ".option":
            line = re.sub(r"\bseed=\S+\s*", "", line).rstrip()
            line = f"{line} seed={seed}" if len(line.split()) > 1 else f".option seed={seed}"
        lines.append(line)
    if swapped != {"mos", "res", "cap"}:
        raise ModelError(f"the header lacks a {', '.join(sorted({'mos', 'res', 'cap'} - swapped))} section to draw mismatch from")
    if not any(line.split()[:1] == [".option"] and f"seed={seed}" in line for line in lines):
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def sigma_vbias(folder, header, netlists, root, temp, vdd):
    """sigma(VBIAS) in V of MC_COUNT separate generator instances, each unloaded as in bias_mc, in
    one deck with the kit's mismatch (each instance draws apart; copies made with m would share one)."""
    circuit = [f"VDD vdd 0 dc {vdd:g}", f"VEN en 0 dc {vdd:g}"]
    circuit += [f"XB{k} vdd 0 en vbias{k} vcas{k} vbp{k} grenlo_bias" for k in range(MC_COUNT)]
    deck = [f"* model bench: {MC_COUNT} generators with the kit's mismatch, seed {MC_SEED} (grenlo.model)",
            mismatch_header(header).rstrip(), f".temp {temp:g}",
            *[f".include {Path(path).resolve()}" for path in netlists], *circuit, ".end"]
    raw = Path(folder).resolve() / "mc_op.raw"
    with Bench(folder, deck, "mc", root) as session:
        session.run(["op", f"write {raw.name} " + " ".join(f"v(vbias{k})" for k in range(MC_COUNT))])
    op = read_plot(raw, "op")
    values = np.array([_one(op, f"v(vbias{k})", raw) for k in range(MC_COUNT)])
    if np.ptp(values) < MC_SPREAD_MIN:
        raise ModelError(f"the {MC_COUNT} generators' VBIAS agree within {MC_SPREAD_MIN * 1e6:g} uV: no mismatch was drawn")
    return float(np.std(values, ddof=1)), values


def compile_model(root, folder):
    """openvaf SOURCE into folder; the .osdi path."""
    program = shutil.which("openvaf")
    if not program:
        raise ModelError("openvaf is not on PATH")
    source, target = Path(root).resolve() / SOURCE, Path(folder).resolve() / "grenlo_lna.osdi"
    target.unlink(missing_ok=True)
    done = subprocess.run([program, str(source), "-o", str(target)], capture_output=True, text=True, timeout=300)
    (Path(folder) / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise ModelError(f"openvaf failed on {SOURCE} (code {done.returncode}): {(done.stderr or done.stdout).strip()[-400:]}")
    return target


def card_name(corner):
    return f"grenlo_lna_{re.sub(r'[^A-Za-z0-9_]', '_', corner)}"


def model_card(corner, fits, bias):
    """The fitted parameter set as an ngspice .model card for the OSDI model. bias: the gate-bias
    fit, a BiasSlope."""
    name = card_name(corner)
    lines = [f"* {name}: generated by python3 -m grenlo.model (the model bench) at corner {corner}; do not edit",
             f"* fitted to the transistor macro at {'/'.join(f'{t:g}' for t in FIT_TEMPS)} C x "
             f"{'/'.join(f'{v:g}' for v in FIT_VDDS)} V; X(T, V) = sum x_ij (T - {fit.T_NOM:g} C)^i (V - {fit.V_NOM:g} V)^j;",
             f"* gain + gb1 dvb + gb2 dvb^2 against the gate bias offset dvb (V), fitted at {bias.temp:g} C, "
             f"{bias.vdd:g} V about VBIAS {bias.vbias * 1e3:.2f} mV",
             f"* load the compiled {SOURCE} first (ngspice: osdi grenlo_lna.osdi), then instance it as",
             f"*   NLNA rfin out vdd vss {name} [dvb=offset]",
             f".model {name} {MODULE}"]
    for prefix, key in (("g", "gain_db"), ("nf", "nf_db"), ("idd", "idd_ma")):
        lines.append("+ " + " ".join(f"{param}={value:.10g}" for param, value in fits[key].named(prefix).items()))
    lines.append(f"+ gb1={bias.gb1:.10g} gb2={bias.gb2:.10g}")
    return "\n".join(lines) + "\n"


def errors(model, transistors):
    """Signed errors model - transistors at each judged point, {figure: {label: error}}; IDD in %."""
    found = {"gain": {}, "nf": {}, "idd": {}}
    for point, tr in transistors.items():
        label, m = f"temp={point[0]:g} vdd={point[1]:g}", model[point]
        found["gain"][label] = m["gain_db"] - tr["gain_db"]
        found["nf"][label] = m["nf_db"] - tr["nf_db"]
        found["idd"][label] = (m["idd_ma"] - tr["idd_ma"]) / tr["idd_ma"] * 100
    return found


def error_figures(signed):
    """The printed errors from {figure: {label: signed error}}: the worst |error| (the row judges it)
    and the signed error at that point (design review F8), and the worst points' labels."""
    units = {"gain": "db", "nf": "db", "idd": "pct"}
    figures, where = {}, {}
    for key, unit in units.items():
        magnitude, value, label = corners.abs_worst(signed[key])
        figures[f"{key}_error_{unit}"], figures[f"{key}_error_signed_{unit}"], where[key] = magnitude, value, label
    return figures, where


def judged_points(own):
    """The held-out points, never fitted, then the corner's own point if it is not one of them
    (it is a grid point, so a fitted one, at every corner of the configuration)."""
    points = [(t, v) for t in HELD_TEMPS for v in HELD_VDDS]
    return points + ([own] if own not in points else [])


def transistor_fit(session, own):
    """Step 1 and 2: (fits {figure: fit.Fit} from the grid alone, the transistors at the judged
    points {(temp, vdd): values}). session: a Bench on the macro (its point() runs the transistors)."""
    grid = {(t, v): session.point(t, v, True) for t in FIT_TEMPS for v in FIT_VDDS}
    fits = {key: fit.fit({point: values[key] for point, values in grid.items()}) for key in ("gain_db", "nf_db", "idd_ma")}
    measured = {point: grid.get(point) or session.point(*point, True) for point in judged_points(own)}
    return fits, measured, grid


@dataclass(frozen=True)
class BiasSlope:
    temp: float  # deg C
    vdd: float  # V
    vbias: float  # V, the generator's own VBIAS there (no mismatch)
    gb1: float  # dB/V
    gb2: float  # dB/V^2
    rms_db: float  # the quadratic's rms residual over its five gains


def bias_slope(session, temp, vdd, offsets=BIAS_OFFSETS):
    """Step 3: the gain against the forced gate's offset from the generator's VBIAS at (temp, vdd),
    a quadratic fitted to the gains at offsets (V). session: a vrestore.Session."""
    vbias = session.generator_vbias(temp, vdd)
    gains = [session.evaluate(temp, vdd, vbias + offset).gain_db for offset in offsets]
    if not all(np.isfinite(gains)):
        raise ModelError(f"gain against the gate offset at {temp:g} C, {vdd:g} V is not finite: {gains}")
    gb2, gb1, g0 = np.polyfit(np.asarray(offsets), np.asarray(gains), 2)
    rms = float(np.sqrt(np.mean((np.polyval((gb2, gb1, g0), offsets) - gains) ** 2)))
    if rms > BIAS_FIT_RMS_MAX:
        raise ModelError(f"the gain against the gate offset at {temp:g} C, {vdd:g} V is no quadratic "
                         f"(rms residual {rms:.4g} dB over {len(offsets)} points)")
    return BiasSlope(temp, vdd, vbias, float(gb1), float(gb2), rms)


def mismatch_deck(corner, card, offsets, vdd):
    """One deck of the model: one instance a generator draw, each with its own source and gate
    offset dvb (V), all on one supply."""
    lines = [f"* model bench: {len(offsets)} instances of {MODULE} at corner {corner}, one a generator draw (grenlo.model)",
             f".include {card}", f"VDD vdd 0 dc {vdd:g}"]
    for k, offset in enumerate(offsets):
        lines += [f"VSRC{k} emf{k} 0 dc 0 ac 1", f"RSRC{k} emf{k} rfin{k} 50",
                  f"NDUT{k} rfin{k} mixg{k} vdd 0 {card_name(corner)} dvb={offset:.9g}"]
    return lines + [".end"]


def model_gains(session, temp, count):
    """Gain at 2.45 GHz of each of count model instances of a mismatch_deck, in one ac run."""
    raw = session.folder / f"{session.name}_ac.raw"
    raw.unlink(missing_ok=True)
    vectors = " ".join(f"v(emf{k}) v(mixg{k})" for k in range(count))
    session.run([f"option temp={temp:g}", f"ac lin 1 {rf.F0:g} {rf.F0:g}", f"write {raw.name} {vectors}", "destroy all"])
    ac = read_plot(raw, "ac").finite("frequency", *[f"v({node}{k})" for k in range(count) for node in ("emf", "mixg")])
    return [rf.gain_db(rf.at_f0(ac["frequency"], ac[f"v(emf{k})"]), rf.at_f0(ac["frequency"], ac[f"v(mixg{k})"]))
            for k in range(count)]


def run(env, root):
    missing = [name for name in REQUIRED if not env.get(name)]
    if missing:
        raise GrenloError(f"${', $'.join(missing)} not set: grenlo.model runs as a signoff command bench")
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    corner = env["SIGNOFF_CORNER"]
    own = (post.env_number(env, "SIGNOFF_TEMP"), post.env_number(env, "SIGNOFF_VDD"))
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    netlists = [env["SIGNOFF_NETLIST"]]
    models = vrestore.retarget(header)  # the corner's sections; each run sets its own T and V
    judged = judged_points(own)

    # 1 and 2
    deck = ["* model bench: the macro as benches/rf.sp runs it (grenlo.model)", models.rstrip(), ".temp 27",
            *[f".include {Path(path).resolve()}" for path in netlists], f".include {Path(root).resolve() / 'spice' / 'grenlo.spice'}",
            MACRO.rstrip(), f".include {Path(root).resolve() / vrestore.COMMON_MODE}", ".end"]
    with Bench(folder / "transistors", deck, "macro", root) as session:
        fits, measured, _ = transistor_fit(session, own)

    # 3
    with vrestore.Session(folder / "forced", models, netlists, root, name="forced") as session:
        bias = bias_slope(session, *own)

    # 4 and 5
    osdi = compile_model(root, folder)
    card = folder / f"{card_name(corner)}.lib"
    card.write_text(model_card(corner, fits, bias))
    deck = [f"* model bench: {MODULE} at corner {corner} (grenlo.model)", f".include {card}",
            MODEL.format(card=card_name(corner)), ".end"]
    with Bench(folder / "model", deck, "model", root, osdi=[osdi]) as session:
        model = {point: session.point(*point, False) for point in judged}
        sweep = [(t, session.point(t, own[1], False)) for t in SWEEP_TEMPS]
    # at a judged point the compiled model must give the fitted polynomial (card and equations agree)
    for key in ("gain_db", "nf_db", "idd_ma"):
        drift = abs(model[judged[0]][key] - fits[key](*judged[0]))
        if drift > 1e-3:
            raise ModelError(f"the compiled model gives {key} {model[judged[0]][key]:.6g} at {judged[0]}, "
                             f"its card {fits[key](*judged[0]):.6g}: the equations and grenlo/fit.py disagree")
    signed = errors(model, measured)
    figures, where = error_figures(signed)
    held = [point for point in judged if point not in fits["gain_db"].points]
    held_error = max(abs(signed["gain"][f"temp={t:g} vdd={v:g}"]) for t, v in held)
    gains = [values["gain_db"] for _, values in sweep]
    with open(folder / "model_sweep.csv", "w") as out:
        out.write(f"# written by python3 -m grenlo.model (the model bench) at corner {corner}: {MODULE} "
                  f"with card {card.name}, {own[1]:g} V, 2.45 GHz\n")
        out.write("temp_c,gain_db,nf_db,idd_ma\n")
        for temp, values in sweep:
            out.write(f"{temp:g},{values['gain_db']:.6f},{values['nf_db']:.6f},{values['idd_ma']:.6f}\n")

    # 6
    sigma, draws = sigma_vbias(folder / "mismatch", header, netlists, root, *own)
    offsets = [float(value) - bias.vbias for value in draws]
    with Bench(folder / "model_mc", mismatch_deck(corner, card, offsets, own[1]), "model_mc", root, osdi=[osdi]) as session:
        spread = np.array(model_gains(session, own[0], len(offsets)))  # finite: rf.transfer refuses a NaN
    sigma_gain = float(np.std(spread, ddof=1))
    expected = [fits["gain_db"](*own) + bias.gb1 * d + bias.gb2 * d * d for d in offsets]
    if max(abs(spread - expected)) > 1e-3:
        raise ModelError("the compiled model's gains over the draws disagree with its card's gb1, gb2")

    for point in judged:
        tr, m = measured[point], model[point]
        kind = "fitted" if point in fits["gain_db"].points else "held out"
        print(f"note: {point[0]:g} C, {point[1]:g} V ({kind}): gain {tr['gain_db']:.4f} / {m['gain_db']:.4f} dB, "
              f"NF {tr['nf_db']:.4f} / {m['nf_db']:.4f} dB, IDD {tr['idd_ma']:.4f} / {m['idd_ma']:.4f} mA "
              f"(transistors / model)", file=sys.stderr)
    print(f"note: worst gain error at {where['gain']}, NF at {where['nf']}, IDD at {where['idd']}", file=sys.stderr)
    print(f"note: gate-bias fit at {own[0]:g} C, {own[1]:g} V about VBIAS {bias.vbias * 1e3:.2f} mV: gb1 "
          f"{bias.gb1:.5g} dB/V, gb2 {bias.gb2:.5g} dB/V^2, rms residual {bias.rms_db:.2g} dB", file=sys.stderr)
    print(f"note: draws' offsets {min(offsets) * 1e3:+.2f} to {max(offsets) * 1e3:+.2f} mV; model gains "
          f"{spread.min():.4f} to {spread.max():.4f} dB", file=sys.stderr)
    loo, _, loo_at = fits["gain_db"].worst_loo()
    print(f"note: the gain fit's largest leave-one-out residual is at {loo_at[0]:g} C, {loo_at[1]:g} V", file=sys.stderr)
    at_own = model[own]
    return figures | {
        "held_gain_error_db": held_error,
        "fit_loo_gain_db": loo,
        "temp_span_db": max(gains) - min(gains),
        "gain_db": at_own["gain_db"], "nf_db": at_own["nf_db"], "idd_ma": at_own["idd_ma"],
        "dgain_dvbias_db_per_mv": bias.gb1 / 1e3,
        "sigma_vbias_mv": sigma * 1e3,
        "mismatch_gain_sigma_db": sigma_gain,
        "mismatch_gain_3sigma_db": 3 * sigma_gain,
    }


def main(env=None, root=None):
    env = os.environ if env is None else env
    root = Path.cwd() if root is None else Path(root)
    return post.emit("grenlo.model", env, lambda: run(env, root), errors=(GrenloError, OSError, subprocess.SubprocessError))


if __name__ == "__main__":
    sys.exit(main())
