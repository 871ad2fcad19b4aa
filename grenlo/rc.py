# ----------------------------------------------------------------------------------------------
# rc.py   wiring resistance and finger count of the extracted core
# ----------------------------------------------------------------------------------------------

import argparse
import csv
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import GrenloError, spice_lines

# ---- The core's devices, by the nets of their terminals
# Magic names a piece of net N as N__something; port nets keep their case, inner nets are lower.
M1 = {"gate": "g", "drain": "d1", "source": "src"}
M2 = {"gate": "vcas", "drain": "drn", "source": "d1"}
FINGERS = 60
FINGER_W = 5e-6

# capacitor: (top plate net, bottom plate net, fed plate, return plate, port the return reaches)
CAPACITORS = {
    "CIN": ("rfg", "g", "bottom", None, None),
    "CDEC": ("vcas", "vss", "top", "bottom", "VSS"),
    "CT": ("drn", "vss", "top", "bottom", "VSS"),
    "CG": ("g", "vss", "top", "bottom", "VSS"),
    "CGC": ("gc", "vss", "top", "bottom", "VSS"),
    "CEX": ("g", "src", "top", "bottom", "SRC"),
}
GATE_FEEDS = (("CIN", M1), ("CDEC", M2))

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$", re.IGNORECASE)


def value(text):
    found = NUMBER.match(text.strip())
    if not found:
        raise GrenloError(f"not a number: {text!r}")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def net(node):
    return node.split("__", 1)[0].lower()


@dataclass
class Device:
    name: str
    model: str
    nodes: list
    params: dict


@dataclass
class Netlist:
    path: Path
    ports: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)


# ---- Reading
def read(path):
    path = Path(path)
    if not path.is_file():
        raise GrenloError(f"no extracted netlist at {path}")
    lines = spice_lines(path.read_text(), str(path))

    netlist = Netlist(path)
    inside = done = False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside or done:
                raise GrenloError(f"{path}: more than one .subckt")
            inside = True
            netlist.ports = words[2:]
        elif head == ".ends":
            if not inside:
                raise GrenloError(f"{path}: .ends before .subckt")
            inside, done = False, True
        elif not inside:
            raise GrenloError(f"{path}: a line outside the subcircuit: {line}")
        elif head[0] == "r":
            if len(words) != 4:
                raise GrenloError(f"{path}: unreadable resistor: {line}")
            ohms = value(words[3])
            if not ohms >= 0:
                raise GrenloError(f"{path}: negative resistor: {line}")
            netlist.resistors.append((words[1], words[2], ohms))
        elif head[0] == "c":
            if len(words) != 4:
                raise GrenloError(f"{path}: unreadable capacitor: {line}")
            value(words[3])
        elif head[0] == "x":
            nodes = [w for w in words[1:] if "=" not in w]
            params = {}
            for w in words[1:]:
                if "=" in w:
                    key, text = w.split("=", 1)
                    params[key.lower()] = text
            if len(nodes) < 3:
                raise GrenloError(f"{path}: unreadable device: {line}")
            netlist.devices.append(Device(words[0], nodes[-1], nodes[:-1], params))
        else:
            raise GrenloError(f"{path}: unparsed line: {line}")
    if not done:
        raise GrenloError(f"{path}: no complete .subckt")
    if not netlist.devices:
        raise GrenloError(f"{path}: no devices")
    return netlist


# ---- Fingers
def role_devices(netlist, roles):
    """The MOS devices whose gate and channel ends lie on roles' nets."""
    found = []
    for device in netlist.devices:
        if "mos" not in device.model.lower() or len(device.nodes) != 4:
            continue
        drain, gate, source, _ = (net(n) for n in device.nodes)
        if gate == roles["gate"] and {drain, source} == {roles["drain"], roles["source"]}:
            found.append(device)
    return found


def fingers(netlist, roles):
    """Widths (m) of the MOS whose gate and channel ends lie on roles' nets, one a finger."""
    widths = []
    for device in role_devices(netlist, roles):
        per_copy = int(value(device.params.get("ng", "1")))
        copies = int(value(device.params.get("m", "1")))
        widths.extend([value(device.params["w"]) / per_copy] * (per_copy * copies))
    return widths


def finger_check(netlist, count=FINGERS, width=FINGER_W):
    """{M1: n, M2: n} or GrenloError when a count or a finger's width differs from the schematic's."""
    found = {}
    for name, roles in (("M1", M1), ("M2", M2)):
        widths = fingers(netlist, roles)
        if len(widths) != count:
            raise GrenloError(f"{netlist.path}: {name} has {len(widths)} fingers, not {count}")
        odd = sorted({round(w * 1e6, 4) for w in widths if abs(w - width) > 1e-3 * width})
        if odd:
            raise GrenloError(f"{netlist.path}: {name} has fingers of {odd} um, not {width * 1e6:g} um")
        found[name] = len(widths)
    return found


# ---- Resistance
def resistances(resistors, sources, targets):
    """DC resistance from the joined nodes sources to each of targets through resistors (ohm)."""
    sources = set(sources)
    if not sources:
        raise GrenloError("no source node")
    nodes = sorted(sources | set(targets) | {n for a, b, _ in resistors for n in (a, b)})
    index = {n: i for i, n in enumerate(nodes)}
    ground = index[next(iter(sources))]
    merged = [index[n] for n in sources]

    def where(n):
        return ground if index[n] in merged else index[n]

    size = len(nodes)
    laplacian = np.zeros((size, size))
    for a, b, ohms in resistors:
        i, j = where(a), where(b)
        if i == j:
            continue
        if ohms == 0:
            raise GrenloError(f"a zero-ohm resistor between {a} and {b}")
        g = 1.0 / ohms
        laplacian[i, i] += g
        laplacian[j, j] += g
        laplacian[i, j] -= g
        laplacian[j, i] -= g

    # keep the part joined to the source, ground it and invert
    reached = {ground}
    frontier = [ground]
    while frontier:
        i = frontier.pop()
        for j in np.nonzero(laplacian[i])[0]:
            if j not in reached:
                reached.add(int(j))
                frontier.append(int(j))
    order = sorted(reached - {ground})
    position = {i: k for k, i in enumerate(order)}
    inverse = np.linalg.inv(laplacian[np.ix_(order, order)]) if order else np.zeros((0, 0))
    out = []
    for t in targets:
        i = where(t)
        if i == ground:
            out.append(0.0)
        elif i not in position:
            raise GrenloError(f"{t} has no resistive path to {', '.join(sorted(sources))}")
        else:
            out.append(float(inverse[position[i], position[i]]))
    return out


def plates(netlist, capacitor):
    """(fed plate nodes, return plate nodes) of every unit of a capacitor named in CAPACITORS."""
    top, bottom, fed, back, _ = CAPACITORS[capacitor]
    fed_nodes, back_nodes = [], []
    for device in netlist.devices:
        if device.model.lower() != "cap_cmim" or len(device.nodes) != 2:
            continue
        if [net(n) for n in device.nodes] == [top, bottom]:
            pick = {"top": device.nodes[0], "bottom": device.nodes[1]}
            fed_nodes.append(pick[fed])
            if back:
                back_nodes.append(pick[back])
    if not fed_nodes:
        raise GrenloError(f"{netlist.path}: no {capacitor} (cap_cmim from {top} to {bottom})")
    return fed_nodes, back_nodes


def gate_nodes(netlist, roles):
    nodes = [device.nodes[1] for device in role_devices(netlist, roles)]
    if not nodes:
        raise GrenloError(f"{netlist.path}: no finger with its gate on {roles['gate']}")
    return nodes


def port_node(netlist, name):
    found = [p for p in netlist.ports if p.lower() == name.lower()]
    if not found:
        raise GrenloError(f"{netlist.path}: no port {name}")
    return found[0]


def joined(netlist, sources, targets):
    """Resistance (ohm) from the sources to every node of targets joined into one."""
    targets = set(targets)
    network = [("JOINED" if a in targets else a, "JOINED" if b in targets else b, ohms)
               for a, b, ohms in netlist.resistors]
    return resistances(network, sources if isinstance(sources, list) else [sources], ["JOINED"])[0]


def merged(netlist, capacitor, roles):
    """The feed's own resistance (ohm): from the capacitor's plates to every gate joined."""
    fed, _ = plates(netlist, capacitor)
    return joined(netlist, fed, gate_nodes(netlist, roles))


def top_plates(netlist, capacitor):
    top, bottom = CAPACITORS[capacitor][:2]
    nodes = [d.nodes[0] for d in netlist.devices
             if d.model.lower() == "cap_cmim" and len(d.nodes) == 2 and [net(n) for n in d.nodes] == [top, bottom]]
    if not nodes:
        raise GrenloError(f"{netlist.path}: no {capacitor} (cap_cmim from {top} to {bottom})")
    return nodes


def channel_ends(netlist, roles, end):
    """The terminals of roles' fingers that lie on its drain or source net."""
    nodes = [n for device in role_devices(netlist, roles) for n in (device.nodes[0], device.nodes[2])
             if net(n) == roles[end]]
    if not nodes:
        raise GrenloError(f"{netlist.path}: no finger with its {end} on {roles[end]}")
    return nodes


def wiring(netlist):
    """Figures in ohm: each gate feed's worst, mean and joined, each return's worst."""
    if not netlist.resistors:
        raise GrenloError(f"{netlist.path}: no wiring resistors (extracted with capacitance only?)")
    figures = {}
    for capacitor, roles in GATE_FEEDS:
        fed, _ = plates(netlist, capacitor)
        found = resistances(netlist.resistors, fed, gate_nodes(netlist, roles))
        figures[f"{capacitor.lower()}_gate_worst_ohm"] = max(found)
        figures[f"{capacitor.lower()}_gate_mean_ohm"] = sum(found) / len(found)
        figures[f"{capacitor.lower()}_gate_joined_ohm"] = merged(netlist, capacitor, roles)
    for capacitor, (_, _, _, back, port) in CAPACITORS.items():
        if not back:
            continue
        _, returns = plates(netlist, capacitor)
        found = resistances(netlist.resistors, [port_node(netlist, port)], returns)
        figures[f"{capacitor.lower()}_return_{port.lower()}_ohm"] = max(found)
    figures["cin_rfg_worst_ohm"] = max(resistances(netlist.resistors, [port_node(netlist, "RFG")],
                                                   top_plates(netlist, "CIN")))
    figures["m1_src_joined_ohm"] = joined(netlist, port_node(netlist, "SRC"), channel_ends(netlist, M1, "source"))
    for name, roles in (("M1", M1), ("M2", M2)):
        widths = fingers(netlist, roles)
        figures[f"{name.lower()}_fingers"] = len(widths)
        figures[f"{name.lower()}_finger_max_um"] = max(widths) * 1e6 if widths else 0.0
        figures[f"{name.lower()}_finger_min_um"] = min(widths) * 1e6 if widths else 0.0
    return figures


# ---- Simulation logs
# Each log that make rc writes holds its command on the first line, then signoff's output.
RUNS = (("rc", "tt"), ("rc", "ss_cold"), ("c", "tt"), ("c", "ss_cold"))
RF = ("gain_db", "nf_db", "s11_db", "ilna_ma")
TARGETS = {"gain_db": 0.3, "nf_db": 0.2}


def command_of(path):
    path = Path(path)
    if not path.is_file():
        raise GrenloError(f"no log at {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise GrenloError(f"{path}: no command on its first line")
    return lines[0].strip(), lines[1:]


def rf_figures(path, corner):
    """gain_db, nf_db, s11_db, ilna_ma from the one 'rf CORNER ...: name=value, ...' line of a log."""
    command, lines = command_of(path)
    found = [line for line in lines if re.match(rf"^rf {re.escape(corner)}( [^:]*)?: ", line)]
    if len(found) != 1:
        raise GrenloError(f"{path}: {len(found)} result lines for rf at {corner}, not 1")
    where, _, text = found[0].partition(": ")
    figures = {}
    for item in text.split(","):
        name, equals, number = item.strip().partition("=")
        if not equals:
            raise GrenloError(f"{path}: unreadable figure {item!r}")
        figures[name] = value(number)
    missing = [name for name in RF if name not in figures]
    if missing:
        raise GrenloError(f"{path}: no {', '.join(missing)}")
    return {name: figures[name] for name in RF}, where[3:], command


def record(folder):
    """Rows (quantity, value, unit, where, command) of the RC record in folder."""
    folder = Path(folder)
    rows = []
    command, _ = command_of(folder / "extract.log")
    netlist = read(folder / "grenlo_lna_rc.spice")
    made = f"{command}; python3 -m grenlo.rc wiring {netlist.path}"
    for name, figure in wiring(netlist).items():
        unit = "ohm" if name.endswith("_ohm") else "um" if name.endswith("_um") else ""
        rows.append((name.removesuffix("_ohm").removesuffix("_um"), figure, unit, "grenlo_lna", made))
    results = {}
    for parasitics, corner in RUNS:
        figures, where, command = rf_figures(folder / f"{parasitics}_{corner}.log", corner)
        results[parasitics, corner] = figures
        for name, figure in figures.items():
            quantity, unit = name.rsplit("_", 1)
            rows.append((f"{quantity}_{parasitics}", figure, {"db": "dB", "ma": "mA"}[unit], where, command))
    for corner in ("tt", "ss_cold"):
        for name in ("gain_db", "nf_db"):
            quantity = name.rsplit("_", 1)[0]
            rows.append((f"{quantity}_rc_minus_c", results["rc", corner][name] - results["c", corner][name], "dB",
                         corner, f"{quantity}_rc - {quantity}_c at {corner}"))
    return rows


# ---- Command line
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m grenlo.rc")
    parser.add_argument("what", choices=("wiring", "fingers", "record"))
    parser.add_argument("path", help="an extracted netlist (wiring, fingers) or make rc's folder (record)")
    args = parser.parse_args(argv)
    try:
        if args.what == "fingers":
            netlist = read(args.path)
            for name, count in finger_check(netlist).items():
                print(f"{name.lower()}_fingers = {count} (each {FINGER_W * 1e6:g} um)")
        elif args.what == "wiring":
            for name, figure in wiring(read(args.path)).items():
                print(f"{name} = {figure:.4g}")
        else:
            print(f"# generated by make rc (python3 -m grenlo.rc record {args.path}): the core extracted with R and C"
                  " against the sign-off's capacitance-only extraction")
            writer = csv.writer(sys.stdout, lineterminator="\n")
            writer.writerow(("quantity", "value", "unit", "where", "command"))
            for quantity, figure, unit, where, command in record(args.path):
                writer.writerow((quantity, f"{figure:.4g}", unit, where, command))
    except GrenloError as error:
        print(f"grenlo.rc {args.what}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
