"""Results table: python3 -m grenlo.table PATH/values.csv [--limits FILE ...].

Reads signoff's spec/values.csv (row, where, value, unit, netlist; `where` is the corner, then
NAME=VALUE conditions, then "sample N" or ", STATISTIC of N samples") and prints a markdown table:
each row's lowest, typical (tt 27 C 1.2 V) and highest figure over every corner and point, where
its worst lies, and its source. A row's direction (a min or a max limit) comes from the [[spec]]
rows of the limits files.
"""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import GrenloError
from .corners import aggregate

COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout")
WHERE = re.compile(r"(?P<corner>[A-Za-z0-9_+-]+)(?P<changes>(?: [A-Za-z_]\w*=[^\s,]+)*)"
                   r"(?: sample (?P<seed>\d+))?(?:, (?P<statistic>[\w/]+) of (?P<count>\d+) samples)?")
NOMINAL = {"temp": 27.0, "vdd": 1.2}
DEFAULT_LIMITS = ["signoff/grenlo.limits.toml", "signoff/grenlo.toml"]
# What each netlist word of values.csv means, for the tables' Source column. signoff writes
# "schematic" when any cell a bench simulates is a schematic; in a run with drawn leaves (their GDS
# among the run's inputs, drawn_leaves) every leaf of the project is drawn and simulated extracted,
# and the schematic cell is the kit's buffer sg13g2_buf_1 (its transistor netlist from the kit's
# standard-cell SPICE), through which the wake benches drive EN and PCHG.
SOURCES = {"schematic": "schematic", "configured": "extracted leaves", "layout": "extracted"}
SOURCES_DRAWN = SOURCES | {"schematic": "extracted leaves, kit buffer cell"}
# Benches whose figure is not the transistors' alone: the model against the transistors, and the
# logic's benches, which simulate RTL (Icarus), harden it (OpenROAD) or co-simulate it with the
# transistor macro. The netlist word then says what the transistors were.
BENCH_SOURCES = {"model": "model against {}", "seq": "RTL (Icarus)", "seq_flow": "RTL through the OpenROAD flow",
                 "wake_seq": "RTL (Icarus, d_cosim) driving {}"}


def drawn_leaves(report):
    """The cells whose GDS (build/gds/CELL.gds) is among the inputs of a run's report.json."""
    return sorted(Path(name).stem for name in report.get("inputs", {}) if re.fullmatch(r"build/gds/\w+\.gds", name))


def read_report(path):
    """A run's report.json as a dict."""
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise GrenloError(f"{path}: cannot read: {error}") from None


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    corner: str
    changes: dict
    value: float
    unit: str
    netlist: str


def parse_where(where):
    """(corner, {condition: value}) of a `where` cell; an unknown layout raises GrenloError."""
    found = WHERE.fullmatch(where)
    if not found:
        raise GrenloError(f"unknown layout of 'where': {where!r}")
    changes = dict(word.split("=", 1) for word in found["changes"].split())
    return found["corner"], changes


def read_values(path):
    """The rows of values.csv, checked against signoff's layout."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise GrenloError(f"{path}: cannot read: {error.strerror}") from None
    if not lines or lines[0] != COLUMNS:
        raise GrenloError(f"{path}: unknown layout: the header is {lines[0] if lines else 'missing'}, not {COLUMNS}")
    values = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(COLUMNS) or line[4] not in NETLISTS:
            raise GrenloError(f"{path}:{number}: unknown layout: {line}")
        row, where, value, unit, netlist = line
        try:
            value = float(value)
        except ValueError:
            raise GrenloError(f"{path}:{number}: value {value!r} is not a number") from None
        if not math.isfinite(value):
            raise GrenloError(f"{path}:{number}: value {value!r} is not finite")
        corner, changes = parse_where(where)
        values.append(Value(row, where, corner, changes, value, unit, netlist))
    return values


@dataclass(frozen=True)
class Limit:
    low: float | None
    high: float | None
    bench: str  # the bench whose figure the row judges: "rf" of figure "rf.gain_db"


def read_limits(paths):
    """{row: Limit} from the [[spec]] rows of these TOML files; a missing file is skipped."""
    limits = {}
    for path in map(Path, paths):
        if not path.exists():
            continue
        with open(path, "rb") as stream:
            rows = tomllib.load(stream).get("spec", [])
        for spec in rows:
            limit = Limit(spec.get("min"), spec.get("max"), spec["figure"].split(".")[0])
            if limits.setdefault(spec["name"], limit) != limit:
                raise GrenloError(f"row {spec['name']} has other limits in {path}")
    return limits


def tt_value(values):
    """The value at tt 27 C 1.2 V where the row has such points, or the row's one tt value."""
    tt = [v for v in values if v.corner == "tt"]
    nominal = [v for v in tt if all(float(v.changes.get(name, value)) == value for name, value in NOMINAL.items())]
    chosen = nominal if len(nominal) == 1 else tt if len(tt) == 1 else []
    if not chosen:
        return "—"
    shown = " ".join(f"{name}={value}" for name, value in chosen[0].changes.items())
    return f"{chosen[0].value:.4g}" + (f" ({shown})" if chosen is tt and shown else "")


def worst(values, limit):
    """(worst value, where, spread) over the row's values, by its min or max limit."""
    bounds = (limit.low, limit.high)
    results = {v.where: v.value for v in values}
    directions = [name for name, bound in zip(("min", "max"), bounds) if bound is not None]
    if not directions:
        found = aggregate(results, "max")
        return None, "", found.spread
    margins = []
    for direction, bound in zip(directions, [b for b in bounds if b is not None]):
        found = aggregate(results, direction)
        margins.append(((found.worst - bound) * (1 if direction == "min" else -1), found))
    found = min(margins, key=lambda pair: pair[0])[1]
    return found.worst, found.worst_at, found.spread


def limit_text(limit):
    """'>= low <= high', the bounds a row has, or 'none'."""
    low, high = limit.low, limit.high
    return " ".join(text for text in (f">= {low:g}" if low is not None else "", f"<= {high:g}" if high is not None else "") if text) or "none"


def source_text(bench, netlists, drawn=()):
    """The Source words of a row: what its bench simulated (SOURCES, BENCH_SOURCES)."""
    words = SOURCES_DRAWN if drawn else SOURCES
    cells = " and ".join(words[netlist] for netlist in dict.fromkeys(netlists))
    return BENCH_SOURCES.get(bench, "{}").format(cells)


def table(values, limits, drawn=(), run="A"):
    """The markdown table, one line per row in the order of values.csv, then the rows of the
    limits that the run did not measure. Min and Max are over every corner, point and sample;
    Typical at tt 27 C 1.2 V (tt_value); Worst at, where the figure comes nearest its limit or
    past it; Run, the label of the run that made the figures."""
    lines = ["| Row | Limit | Min | Typical | Max | Worst at | Unit | Bench | Source | Run |", "|---" * 10 + "|"]
    for name in dict.fromkeys(v.row for v in values):
        if name not in limits:
            raise GrenloError(f"row {name} is in no limits file, so its direction is unknown")
        mine = [v for v in values if v.row == name]
        _, where, _ = worst(mine, limits[name])
        low, high = min(v.value for v in mine), max(v.value for v in mine)
        source = source_text(limits[name].bench, [v.netlist for v in mine], drawn)
        lines.append(f"| {name} | {limit_text(limits[name])} | {low:.4g} | {tt_value(mine)} | {high:.4g} | "
                     f"{where or '—'} | {mine[0].unit} | {limits[name].bench} | {source} | {run} |")
    measured = {v.row for v in values}
    for name, limit in limits.items():
        if name not in measured:
            lines.append(f"| {name} | {limit_text(limit)} | — | not measured | — | — | | {limit.bench} | — | {run} |")
    return "\n".join(lines)


def supply_spread(values, row="gain"):
    """{corner: (spread, temp)}: at each corner the largest gain change over the supplies at one
    temperature (design review F3 budgets 0.3 dB a corner), and the temperature where it is."""
    found = {}
    for v in values:
        if v.row == row and "vdd" in v.changes:
            found.setdefault(v.corner, {}).setdefault(v.changes.get("temp", "27"), []).append(v.value)
    if not found:
        raise GrenloError(f"row {row} has no points at several supplies")
    return {corner: max((max(g) - min(g), t) for t, g in temps.items()) for corner, temps in found.items()}


def supply_table(values):
    """The markdown lines of supply_spread: corner, spread, temperature."""
    return (["| Corner | Spread (dB) | At (C) |", "|---|---|---|"]
            + [f"| {corner} | {db:.3g} | {temp} |" for corner, (db, temp) in supply_spread(values).items()])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m grenlo.table", description=__doc__.splitlines()[0])
    parser.add_argument("values", help="signoff's spec/values.csv")
    parser.add_argument("--report", help="the run's report.json: its drawn leaves name the Source column's words")
    parser.add_argument("--limits", action="append", help="a TOML file with [[spec]] rows (default: "
                        + ", ".join(DEFAULT_LIMITS) + ")")
    args = parser.parse_args(argv)
    try:
        values = read_values(args.values)
        drawn = drawn_leaves(read_report(args.report)) if args.report else ()
        print(table(values, read_limits(args.limits or DEFAULT_LIMITS), drawn))
        print("\nGain change over 1.08-1.32 V at one temperature, the largest at each corner (F3 budget 0.3 dB):\n")
        print("\n".join(supply_table(values)))
    except GrenloError as error:
        print(f"grenlo.table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
