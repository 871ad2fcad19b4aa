"""The seq_flow command bench: the wake sequencer through the kit's stock OpenROAD flow.

    python3 -m grenlo.seqflow      (run by signoff once, no corners, from the project's root)

Runs flow/run.sh into $SIGNOFF_DIR/flow (or build/seq/flow when run alone; log in flow.log
beside it) and reads the run's own reports:

    5_route_drc.rpt            the detailed router's DRC report (empty when clean)
    5_2_route.json             the router's own count of DRC errors, which must equal the report's
                               (design review W5), and its antenna check: violating nets and pins
    6_drc.lyrdb                KLayout's DRC of the final GDS with the kit's sg13g2_minimal deck
    grenlo_seq_signoff.log     flow/report.tcl: worst slack of each path group, setup and hold, at
                               the slow and fast corners; unconstrained endpoints; electrical rules
    6_report.json              cell count and areas

and prints

    violations      router DRC + antenna nets and pins + KLayout DRC items + electrical violators
                    (row seq_flow_violations); KLayout's global density rules are printed apart
                    as density_rules and not counted: see CHIP_DENSITY
    slack_ns        worst of setup and hold over every path group at both corners (row seq_flow_slack)
    setup_slow_ns, hold_slow_ns, setup_fast_ns, hold_fast_ns, route_drc, antenna, klayout_drc,
    density_rules, electrical, cells, area_um2, die_um2

It exits 1, with no figure, when the flow fails, or a report is missing, incomplete or unparsed,
or report.tcl finds an unconstrained or unclocked endpoint; when the router's report and its JSON
count disagree or the count is missing (W5); and when a timing section holds any line but its
header and one slack for each of the groups clk and asynchronous (W13).
"""

import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from . import GrenloError
from .post import emit

FALLBACK = Path("build/seq/flow")
RUN = "ihp-sg13g2/grenlo_seq/base"
CHECKS = [(check, corner) for corner in ("slow", "fast") for check in ("setup", "hold")]
# The path groups of every timing section: the clock's, and OpenSTA's group of the asynchronous
# clears' recovery and removal checks (every register's clear, from rst_n and rx_on)
GROUPS = ("asynchronous", "clk")
ROUTE_DRC_COUNT = "detailedroute__route__drc_errors"  # the router's own count in 5_2_route.json
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

# The deck's rules under its densityRules switch: the whole chip's density and its fill coverage
# over 800 x 800 um tiles. On this 115 um block alone they read the block's own density (Activ and
# GatPoly cannot reach 35 % and 15 % without fill, which the flow cannot place); the chip is judged
# on them after its fill. They are printed (density_rules), not counted in violations.
CHIP_DENSITY = frozenset(
    ["AFil.g/g1", "AFil.g2/g3", "GFil.g", "TM1.c/d", "TM2.c/d", "LBE.i"]
    + [f"M{n}.j/k" for n in range(1, 6)] + [f"M{n}Fil.h/k" for n in range(1, 6)])


def parse_route_drc(text):
    """Violations in the detailed router's DRC report: one 'violation type:' line each."""
    count = sum(1 for line in text.splitlines() if line.strip().startswith("violation type"))
    if text.strip() and count == 0:
        raise GrenloError("5_route_drc.rpt: text but no 'violation type' line")
    return count


def parse_route_drc_count(text):
    """The detailed router's own count of DRC errors in its metrics (5_2_route.json, design review W5)."""
    try:
        count = json.loads(text)[ROUTE_DRC_COUNT]
    except (ValueError, KeyError, TypeError) as error:
        raise GrenloError(f"5_2_route.json: no route DRC count {ROUTE_DRC_COUNT} ({error})") from None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise GrenloError(f"5_2_route.json: {ROUTE_DRC_COUNT} is {count!r}, not a count")
    return count


def route_drc(report, metrics):
    """The router's DRC violations, read twice (design review W5): the report's 'violation type'
    lines and the route JSON's count. Either missing or unreadable, or the two apart, fails: an empty
    report is clean only when the router counted no error either."""
    listed, counted = parse_route_drc(report), parse_route_drc_count(metrics)
    if listed != counted:
        raise GrenloError(f"5_route_drc.rpt lists {listed} violations but 5_2_route.json counts {counted} "
                          f"({ROUTE_DRC_COUNT}): the router's reports disagree")
    return listed


def parse_antenna(text):
    """Violating nets plus pins from the router's metrics (5_2_route.json)."""
    try:
        metrics = json.loads(text)
        return sum(int(metrics[f"detailedroute__antenna__violating__{kind}"]) for kind in ("nets", "pins"))
    except (ValueError, KeyError, TypeError) as error:
        raise GrenloError(f"5_2_route.json: no antenna counts ({error})") from None


def parse_klayout(text):
    """(items in rules counted, items in CHIP_DENSITY rules, {rule: items}) from a KLayout report."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise GrenloError(f"6_drc.lyrdb: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or root.find("categories") is None or items is None:
        raise GrenloError("6_drc.lyrdb: not a KLayout report with categories and items")
    rules = {}
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip().strip("'")
        if not name:
            raise GrenloError("6_drc.lyrdb: an item with no category")
        rules[name] = rules.get(name, 0) + 1
    density = sum(n for name, n in rules.items() if name in CHIP_DENSITY)
    return sum(rules.values()) - density, density, rules


def sections(text):
    """{name: [lines]} of the '== name' sections of report.tcl's log; it must reach '== end'."""
    found, current = {}, None
    for line in text.splitlines():
        if line.startswith("== "):
            current = line[3:].strip()
            found[current] = []
        elif current is not None and line.strip():
            found[current].append(line.strip())
    if "end" not in found:
        raise GrenloError("grenlo_seq_signoff.log: report.tcl did not reach its end")
    return found


def group_slacks(name, lines):
    """{group: slack} of one timing section of report_checks -format slack_only: exactly its header
    ('Group Slack' and a rule) first, then one line for each of GROUPS in any order (design review
    W13). A missing, repeated, unknown or garbled line fails: a section read in part gives a slack
    that is not the worst."""
    where = f"grenlo_seq_signoff.log, section '{name}'"
    if len(lines) < 2 or not re.fullmatch(r"Group\s+Slack", lines[0]) or not re.fullmatch(r"-+", lines[1]):
        raise GrenloError(f"{where}: does not open with the 'Group Slack' header and its rule")
    slacks = {}
    for line in lines[2:]:
        if (m := re.fullmatch(rf"(\S+)\s+({NUMBER})", line)) and m[1] in GROUPS:
            if m[1] in slacks:
                raise GrenloError(f"{where}: group {m[1]} twice")
            slacks[m[1]] = float(m[2])
        else:
            raise GrenloError(f"{where}: unexpected line {line[:60]!r}")
    if missing := [group for group in GROUPS if group not in slacks]:
        raise GrenloError(f"{where}: no slack for the group {', '.join(missing)}")
    return slacks


def parse_sta(text):
    """{'setup_slow_ns': worst slack, ...} and the count of electrical violators."""
    found = sections(text)
    slacks = {}
    for check, corner in CHECKS:
        lines = found.get(f"{check} {corner}")
        if lines is None:
            raise GrenloError(f"grenlo_seq_signoff.log: no '{check} {corner}' section")
        slacks[f"{check}_{corner}_ns"] = min(group_slacks(f"{check} {corner}", lines).values())
    if "check_setup" not in found or "electrical" not in found:
        raise GrenloError("grenlo_seq_signoff.log: no check_setup or electrical section")
    if found["check_setup"]:
        raise GrenloError("check_setup: " + "; ".join(found["check_setup"][:5]))
    electrical = sum(1 for line in found["electrical"] if "VIOLATED" in line)
    return slacks, electrical


def parse_size(text):
    """Standard cells (fill excluded), their area and the die's area from 6_report.json."""
    try:
        metrics = json.loads(text)
        return {"cells": float(metrics["finish__design__instance__count__stdcell"]),
                "area_um2": float(metrics["finish__design__instance__area__stdcell"]),
                "die_um2": float(metrics["finish__design__die__area"])}
    except (ValueError, KeyError, TypeError) as error:
        raise GrenloError(f"6_report.json: no cell count or area ({error})") from None


def read(logs, reports):
    """Every figure from the run's log and report folders."""
    def text(folder, name):
        path = Path(folder) / name
        if not path.is_file():
            raise GrenloError(f"missing report {path}")
        return path.read_text(errors="replace")

    route = text(logs, "5_2_route.json")
    drc = route_drc(text(reports, "5_route_drc.rpt"), route)
    antenna = parse_antenna(route)
    klayout, density, rules = parse_klayout(text(reports, "6_drc.lyrdb"))
    slacks, electrical = parse_sta(text(reports, "grenlo_seq_signoff.log"))
    for name, n in sorted(rules.items()):
        kind = "chip density, not counted" if name in CHIP_DENSITY else "counted"
        print(f"note: KLayout {name}: {n} ({kind})", file=sys.stderr)
    return ({"violations": drc + antenna + klayout + electrical, "slack_ns": min(slacks.values())}
            | slacks | {"route_drc": drc, "antenna": antenna, "klayout_drc": klayout,
                        "density_rules": density, "electrical": electrical}
            | parse_size(text(logs, "6_report.json")))


def run(env, root):
    folder = Path(env["SIGNOFF_DIR"]) / "flow" if env.get("SIGNOFF_DIR") else root / FALLBACK
    shutil.rmtree(folder, ignore_errors=True)  # a fresh run: make would keep stale results
    folder.parent.mkdir(parents=True, exist_ok=True)
    log = folder.parent / "flow.log"
    with open(log, "w") as out:
        done = subprocess.run([str(root / "flow" / "run.sh"), str(folder)], cwd=root,
                              stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise GrenloError(f"flow/run.sh exited with {done.returncode}; {log}:\n" + "\n".join(tail))
    return read(folder / "logs" / RUN, folder / "reports" / RUN)


def main(env=None, root=None):
    env = os.environ if env is None else env
    root = Path.cwd() if root is None else Path(root)
    return emit("grenlo.seqflow", env, lambda: run(env, root), errors=(GrenloError, OSError))


if __name__ == "__main__":
    sys.exit(main())
