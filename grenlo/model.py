"""The model command bench: grenlo_lna_model (model/grenlo_lna.va) fitted to, and judged against,
the transistor macro at one corner (design review F8, F10).

    python3 -m grenlo.model      (run by signoff at each corner, from the project's root)

At the corner's models ($SIGNOFF_HEADER) and on the cells as signoff gives them ($SIGNOFF_NETLIST):

1. the transistors, the macro as the rf bench runs it (benches/rf.sp: 1 V AC EMF behind 50 ohm,
   the mixer load on its own supply, EN = VDD and PCHG = 0 as DC sources), at -40/27/85 C x
   1.08/1.2/1.32 V: gain at 2.45 GHz (ac), NF (.noise, default solver) and the macro's supply
   current (its own VDD source: generator and core). Each operating point must hold I(LNA) within
   1-5 mA and the mixer gate at its common mode (grenlo.post);
2. the fit: six coefficients for each of gain (dB), NF (dB) and IDD (mA) (grenlo/fit.py);
3. the model compiled with openvaf into $SIGNOFF_DIR and run in ngspice from the card written
   there, and the transistors, at the held-out points -10/55 C x 1.14/1.26 V and at the corner's
   own point; the errors are model minus transistors;
4. the model alone from -40 to 85 C in 5 C steps at the corner's supply (model_sweep.csv);
5. the mismatch gain spread: dG/dVBIAS at the corner's own point, the gate forced 2 mV either side
   of the generator's VBIAS as grenlo/vrestore.py forces it, and sigma(VBIAS) from one deck of 30
   generator instances (separate instances draw their mismatch apart) with the kit's mismatch
   sections and a fixed seed.

Prints (name = number):
    gain_error_db           max |G_model - G_transistor| over the judged points (row model_gain)
    gain_error_signed_db    G_model - G_transistor at that point (F8)
    nf_error_db, nf_error_signed_db        the same for NF
    idd_error_pct, idd_error_signed_pct    the same for IDD, in % of the transistors' current
    fit_loo_gain_db         the fit's largest leave-one-out residual of the gain (a bad point shows)
    temp_span_db            max - min of the model's gain over -40..85 C at the corner's supply
    gain_db, nf_db, idd_ma  the model at the corner's own point
    sigma_vbias_mv, dgain_dvbias_db_per_mv, mismatch_gain_3sigma_db = 3 |dG/dVBIAS| sigma(VBIAS)

and exits 1, with no figure, when a simulation, the compilation, the fit or a parse fails.
"""

import os
import re
import shutil
import subprocess
import sys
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
FORCE = 2e-3  # V: the gate forced this far either side of the generator's VBIAS for dG/dVBIAS
MC_COUNT = 30  # generator instances of the mismatch deck
MC_SEED = 1  # ngspice's seed of the mismatch deck (fixed)
MC_SPREAD_MIN = 1e-6  # V: 30 draws closer than this drew no mismatch (the kit's mm_ok gate, P2)
NOISE = "noise v(mixg) vsrc lin 3 2.44g 2.46g"  # as benches/rf.sp

# The macro as benches/rf.sp runs it (supplies altered at each point).
MACRO = vrestore.SOURCES + """\
XDUT vdd 0 en pchg rfin mixg grenlo
XLOAD mixg vcm vddm 0 grenlo_mixload
VCM vcm 0 0.6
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


def model_card(corner, fits):
    """The fitted parameter set as an ngspice .model card for the OSDI model."""
    name = card_name(corner)
    lines = [f"* {name}: generated by python3 -m grenlo.model (the model bench) at corner {corner}; do not edit",
             f"* fitted to the transistor macro at {'/'.join(f'{t:g}' for t in FIT_TEMPS)} C x "
             f"{'/'.join(f'{v:g}' for v in FIT_VDDS)} V; X(T, V) = sum x_ij (T - {fit.T_NOM:g} C)^i (V - {fit.V_NOM:g} V)^j",
             f"* load the compiled {SOURCE} first (ngspice: osdi grenlo_lna.osdi), then instance it as",
             f"*   NLNA rfin out vdd vss {name}",
             f".model {name} {MODULE}"]
    for prefix, key in (("g", "gain_db"), ("nf", "nf_db"), ("idd", "idd_ma")):
        lines.append("+ " + " ".join(f"{param}={value:.10g}" for param, value in fits[key].named(prefix).items()))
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
    points = [(t, v) for t in HELD_TEMPS for v in HELD_VDDS]
    return points + ([own] if own not in points else [])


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

    # 1, and the transistors at the judged points
    deck = ["* model bench: the macro as benches/rf.sp runs it (grenlo.model)", models.rstrip(), ".temp 27",
            *[f".include {Path(path).resolve()}" for path in netlists], f".include {Path(root).resolve() / 'spice' / 'grenlo.spice'}",
            MACRO, ".end"]
    with Bench(folder / "transistors", deck, "macro", root) as session:
        fitted = {(t, v): session.point(t, v, True) for t in FIT_TEMPS for v in FIT_VDDS}
        measured = {point: fitted.get(point) or session.point(*point, True) for point in judged}

    # 2
    fits = {key: fit.fit({point: values[key] for point, values in fitted.items()}) for key in ("gain_db", "nf_db", "idd_ma")}

    # 3 and 4
    osdi = compile_model(root, folder)
    card = folder / f"{card_name(corner)}.lib"
    card.write_text(model_card(corner, fits))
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
    gains = [values["gain_db"] for _, values in sweep]
    with open(folder / "model_sweep.csv", "w") as out:
        out.write(f"# written by python3 -m grenlo.model (the model bench) at corner {corner}: {MODULE} "
                  f"with card {card.name}, {own[1]:g} V, 2.45 GHz\n")
        out.write("temp_c,gain_db,nf_db,idd_ma\n")
        for temp, values in sweep:
            out.write(f"{temp:g},{values['gain_db']:.6f},{values['nf_db']:.6f},{values['idd_ma']:.6f}\n")

    # 5
    with vrestore.Session(folder / "forced", models, netlists, root, name="forced") as session:
        vbias = session.generator_vbias(*own)
        low, high = session.evaluate(*own, vbias - FORCE), session.evaluate(*own, vbias + FORCE)
    slope = (high.gain_db - low.gain_db) / (2 * FORCE * 1e3)  # dB/mV
    sigma, _ = sigma_vbias(folder / "mismatch", header, netlists, root, *own)

    for point in judged:
        tr, m = measured[point], model[point]
        print(f"note: {point[0]:g} C, {point[1]:g} V: gain {tr['gain_db']:.4f} / {m['gain_db']:.4f} dB, "
              f"NF {tr['nf_db']:.4f} / {m['nf_db']:.4f} dB, IDD {tr['idd_ma']:.4f} / {m['idd_ma']:.4f} mA "
              f"(transistors / model)", file=sys.stderr)
    print(f"note: worst gain error at {where['gain']}, NF at {where['nf']}, IDD at {where['idd']}; "
          f"generator VBIAS {vbias * 1e3:.2f} mV at the corner's point", file=sys.stderr)
    loo, _, loo_at = fits["gain_db"].worst_loo()
    print(f"note: the gain fit's largest leave-one-out residual is at {loo_at[0]:g} C, {loo_at[1]:g} V", file=sys.stderr)
    at_own = model[own]
    return figures | {
        "fit_loo_gain_db": loo,
        "temp_span_db": max(gains) - min(gains),
        "gain_db": at_own["gain_db"], "nf_db": at_own["nf_db"], "idd_ma": at_own["idd_ma"],
        "sigma_vbias_mv": sigma * 1e3,
        "dgain_dvbias_db_per_mv": slope,
        "mismatch_gain_3sigma_db": 3 * abs(slope) * sigma * 1e3,
    }


def main(env=None, root=None):
    env = os.environ if env is None else env
    root = Path.cwd() if root is None else Path(root)
    return post.emit("grenlo.model", env, lambda: run(env, root), errors=(GrenloError, OSError, subprocess.SubprocessError))


if __name__ == "__main__":
    sys.exit(main())
