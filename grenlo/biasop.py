# ---------------------------------------------------------------------------------------------
# biasop.py  Generator operating point and saturation margins
# ---------------------------------------------------------------------------------------------

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import GrenloError
from .post import emit
from .rawfile import read, read_plot
from .vrestore import COMMON_MODE, NgspiceError, Pipe

REQUIRED = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")

SUPPLY_SWEEP = (1.08, 1.32, 0.01)  # V: start, stop, step of the vbias_supply sweep
TOLERANCE = 0.01  # relative: drawn fingers' summed W against the schematic's W

# Devices meant to be saturated, by cell and schematic name. Left out: the triode devices NM3
# (the loop's resistor) and NM7 (M1's replica under NM6), diodes (NM1, NM4, NM5, NM6, PMB, whose
# VDS is their VGS), every switch and power-down device, the start-up devices (MSN holds X low
# in triode while running, the rest are off), and the core's clamp, which is off with PCHG low.
SATURATED = {
    "grenlo_bias": {
        "PM1": "mirror unit into NM1",
        "PM2": "mirror unit, diode side through PM2C",
        "PM5": "output current into NM5",
        "PM1C": "cascode of PM1",
        "PM2C": "cascode of PM2",
        "PM5C": "cascode of PM5",
        "PM3": "replica current into NM4",
        "PM6": "VCAS current",
        "NM2": "m*W side of the pair",
        "NM2C": "cascode of NM2",
        "NMB": "current of the cascode-bias diode PMB",
    },
    "grenlo_lna": {
        "M1": "common-source stage",
        "M2": "cascode",
    },
}

# Instance paths of the cells in the deck below
PATHS = {"grenlo_bias": "xb", "grenlo_lna": "xc.xlna"}

CIRCUIT = """\
VDD vdd 0 {{vdd}}
VDDM vddm 0 {{vdd}}
VSRC emf 0 dc 0 ac 1
RSRC emf rfin 50
VMB vdd vddb 0
XB vddb 0 vdd vbias vcas vbp grenlo_bias
XC vdd 0 vdd 0 rfin mixg vbias vcas vbp grenlo_core
XLOAD mixg vcm vddm 0 grenlo_mixload
"""


class BiasOpError(NgspiceError):
    """A netlist, a device or a simulation that cannot give the operating point."""


@dataclass(frozen=True)
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float
    l: float

    def key(self):
        return (self.model, self.gate, frozenset((self.drain, self.source)), self.body, round(self.l * 1e9))


_SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number with an optional scale suffix (20u, 4.3e-6, 1.2meg)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BiasOpError(f"not a number: {text!r}")
    return float(match.group(1)) * _SI.get(match.group(2) or "", 1.0)


def subcircuits(text):
    """{cell: [Mos]} from a SPICE netlist: every sg13_lv MOS instance of every subcircuit. Net
    names are upper-cased, since the extracted and schematic netlists spell them differently."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    cells, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            cells[current] = []
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            models = [i for i, word in enumerate(words) if word.lower() in ("sg13_lv_nmos", "sg13_lv_pmos")]
            if not models:
                continue
            if models[0] != 5:
                raise BiasOpError(f"MOS line with {models[0] - 1} nets: {line}")
            params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            if "w" not in params or "l" not in params:
                raise BiasOpError(f"MOS line without w or l: {line}")
            drain, gate, source, body = (net.upper() for net in words[1:5])
            cells[current].append(Mos(words[0], drain, gate, source, body, words[5].lower(),
                                      number(params["w"]), number(params["l"])))
    return cells


def match(schematic, drawn, wanted):
    """{schematic name: [drawn instance names]} for each wanted device of one cell: the drawn
    devices with the same model, gate, drain/source pair, body and length, whose widths add up to
    the schematic's W (fingers are separate devices once drawn, and either end may be the drain)."""
    by_name = {mos.name.upper().removeprefix("X"): mos for mos in schematic}
    found = {}
    for name in wanted:
        if name not in by_name:
            raise BiasOpError(f"{name} is not in the schematic netlist")
        device = by_name[name]
        twins = [other.name for other in schematic if other is not device and other.key() == device.key()]
        if twins:
            raise BiasOpError(f"{name} and {', '.join(twins)} share their nets and length: cannot be told apart")
        fingers = [mos for mos in drawn if mos.key() == device.key()]
        if not fingers:
            raise BiasOpError(f"no drawn device for {name} ({device.model}, gate {device.gate}, "
                              f"drain/source {device.drain}/{device.source}, L {device.l * 1e6:g} um)")
        width = sum(mos.w for mos in fingers)
        if abs(width - device.w) > TOLERANCE * device.w:
            raise BiasOpError(f"{name}: drawn fingers add up to W {width * 1e6:.4g} um, "
                              f"the schematic has {device.w * 1e6:.4g} um")
        found[name] = [mos for mos in fingers]
    return found


def vector(path, mos, quantity):
    kind = "nsg13_lv_nmos" if mos.model == "sg13_lv_nmos" else "nsg13_lv_pmos"
    prefix = f"{path}." if path else ""
    return f"@n.{prefix}{mos.name.lower()}.{kind}[{quantity}]"


def worst(margins):
    """(smallest margin, its device) from {device: margin}; an empty or non-finite set fails."""
    if not margins:
        raise BiasOpError("no device to judge")
    bad = [name for name, value in margins.items() if not math.isfinite(value)]
    if bad:
        raise BiasOpError(f"margins that are not finite: {', '.join(bad)}")
    name = min(margins, key=margins.get)
    return margins[name], name


def devices(netlist_text, schematic_texts):
    """[(label, instance path, Mos)] for every finger of every device in SATURATED."""
    drawn = subcircuits(netlist_text)
    out = []
    for cell, wanted in SATURATED.items():
        if cell not in drawn:
            raise BiasOpError(f"$SIGNOFF_NETLIST holds no subcircuit {cell}")
        schematic = subcircuits(schematic_texts[cell]).get(cell)
        if schematic is None:
            raise BiasOpError(f"the schematic netlist holds no subcircuit {cell}")
        for name, fingers in match(schematic, drawn[cell], wanted).items():
            out += [(f"{cell}.{name}", PATHS[cell], mos) for mos in fingers]
    return out


def deck(header, netlist, root):
    return ["* biasop: the macro's operating point (grenlo.biasop)", header.rstrip(),
            f".include {Path(netlist).resolve()}", f".include {Path(root).resolve() / 'spice' / 'grenlo.spice'}",
            CIRCUIT.format(), f".include {Path(root).resolve() / COMMON_MODE}", ".end"]


def read_margins(pipe, fingers):
    """{label: smallest VDS - VDSAT in mV over the label's fingers} from an operating point run
    in pipe; fingers as devices() gives them. PSP's vds and vdss are both taken in the device's
    forward sense, so a drain and source drawn the other way round read the same."""
    lets, names = [], []
    for i, (_, path, mos) in enumerate(fingers):
        lets += [f"let vds{i} = {vector(path, mos, 'vds')}", f"let vdss{i} = {vector(path, mos, 'vdss')}"]
        names += [f"vds{i}", f"vdss{i}"]
    raw = Path(pipe.folder) / "biasop_margins.raw"
    raw.unlink(missing_ok=True)
    pipe.run(["op", *lets, f"write {raw.name} " + " ".join(names)])
    plot = read_plot(raw, "op")
    margins = {}
    for i, (label, _, _) in enumerate(fingers):
        margin = (one(plot, f"vds{i}") - one(plot, f"vdss{i}")) * 1e3
        margins[label] = min(margin, margins.get(label, math.inf))
    return margins


def run(env, root):
    missing = [name for name in REQUIRED if not env.get(name)]
    if missing:
        raise BiasOpError(f"${', $'.join(missing)} not set: grenlo.biasop runs as a signoff command bench")
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    netlist = Path(env["SIGNOFF_NETLIST"])
    schematics = {cell: (Path(root) / "build" / "netlists" / f"{cell}.spice").read_text() for cell in SATURATED}
    fingers = devices(netlist.read_text(), schematics)

    with Pipe(folder, deck(header, netlist, root), "biasop", root) as pipe:
        pipe.error = BiasOpError
        margins = read_margins(pipe, fingers)
        pipe.run(["let igen = i(vmb)", "let ilna = i(v.xc.vlna)",
                  "write biasop_op.raw v(vbias) v(vcas) v(vbp) igen ilna v(xb.x) v(xb.vr) v(xb.vg3)",
                  "destroy all",
                  f"dc vdd {SUPPLY_SWEEP[0]:g} {SUPPLY_SWEEP[1]:g} {SUPPLY_SWEEP[2]:g}",
                  "write biasop_dc.raw v(vbias)"])
    op = read_plot(folder / "biasop_op.raw", "op")
    dc = dc_plot(folder / "biasop_dc.raw")
    figures = {
        "vbias_mv": one(op, "v(vbias)") * 1e3,
        "vcas_mv": one(op, "v(vcas)") * 1e3,
        "vbp_mv": one(op, "v(vbp)") * 1e3,
        "igen_ua": one(op, "igen") * 1e6,
        "ilna_ma": one(op, "ilna") * 1e3,
        "vstartup_mv": one(op, "v(xb.x)") * 1e3,
        "vr_mv": one(op, "v(xb.vr)") * 1e3,
        "vg3_mv": one(op, "v(xb.vg3)") * 1e3,
    }
    smallest, where = worst(margins)
    figures["sat_margin_mv"] = smallest
    figures["vbias_supply_mv"] = supply_change(dc.scale.data.real, dc["v(vbias)"].real) * 1e3
    for label, margin in sorted(margins.items(), key=lambda item: item[1]):
        print(f"note: {label}: VDS - VDSAT {margin:.1f} mV", file=sys.stderr)
    return figures, where


def dc_plot(path):
    """The one DC sweep in a raw file (grenlo.rawfile's read_plot knows no DC plot)."""
    plots = [plot for plot in read(path) if plot.name.lower().startswith("dc transfer")]
    if len(plots) != 1:
        raise BiasOpError(f"{path}: {len(plots)} DC sweeps (want one)")
    return plots[0]


def one(plot, name):
    data = plot[name]
    if len(data) != 1 or not math.isfinite(float(data[0].real)):
        raise BiasOpError(f"{name} holds {len(data)} values or is not finite")
    return float(data[0].real)


def supply_change(supply, vbias):
    """VBIAS's span (V) over a sweep that must cover 1.08-1.32 V."""
    if len(supply) < 2 or min(supply) > SUPPLY_SWEEP[0] + 1e-6 or max(supply) < SUPPLY_SWEEP[1] - 1e-6:
        raise BiasOpError(f"the supply sweep does not cover {SUPPLY_SWEEP[0]}-{SUPPLY_SWEEP[1]} V")
    if len(vbias) != len(supply) or not all(math.isfinite(v) for v in vbias):
        raise BiasOpError("VBIAS over the supply sweep is short or not finite")
    return float(max(vbias) - min(vbias))


def main(env=None, root=None):
    env = os.environ if env is None else env
    root = Path.cwd() if root is None else Path(root)
    where = []

    def compute():
        figures, device = run(env, root)
        where.append(device)
        return figures

    status = emit("grenlo.biasop", env, compute, errors=(GrenloError, OSError))
    if status == 0:
        print(f"smallest saturation margin: {where[0]}")
    return status


if __name__ == "__main__":
    sys.exit(main())
