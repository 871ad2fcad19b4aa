# ---- tailcurrent.py: the mixer load's tail current, finger by finger ----

import math
import os
import re
import sys
from pathlib import Path

from . import GrenloError, spice_lines
from .post import emit

CELL = "grenlo_mixload"
INSTANCE = "xdut"  # the load's instance in benches/mixload_cin.sp
TAIL = "tail"
MODEL = "sg13_lv_nmos"
NETLIST = "cells.spice"  # the cells of the run, as simulated
OPERATING_POINT = "mixload_op.txt"  # the deck's `show n : ide ise sdint vds vdss`
PARAMETERS = ("ide", "ise", "sdint", "vds", "vdss")


class TailError(GrenloError):
    """The tail's fingers or their operating point cannot be read."""


# ---- Netlist

def tail_fingers(text, cell=CELL, tail=TAIL):
    """{instance: (drain, gate, source)} of the cell's MOS fingers whose channel joins the tail
    node to the cell's ground port (its fourth), gate on neither. Names are lower case."""
    body, ports = None, None
    for line in spice_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            body, ports = [], words[2:]
        elif words[0] == ".ends" and body is not None:
            break
        elif body is not None:
            body.append(words)
    else:
        if body is None:
            raise TailError(f"no .subckt {cell} in the netlist")
        raise TailError(f".subckt {cell} has no .ends")
    if len(ports) != 4:
        raise TailError(f".subckt {cell} has ports {' '.join(ports)}, not IN VCM VDD VSS")
    ground = ports[3]
    fingers = {}
    for words in body:
        if not words[0].startswith("x") or len(words) < 6 or words[5] != MODEL:
            continue
        drain, gate, source = words[1:4]
        if {drain, source} == {tail, ground} and gate not in (tail, ground):
            fingers[words[0]] = (drain, gate, source)
    if not fingers:
        raise TailError(f"no {MODEL} in {cell} joins {tail} to {ground}")
    return fingers


# ---- Operating point

def read_show(text, instance=INSTANCE):
    """{finger: {parameter: text}} from ngspice's `show` tables. Device columns carry names cut
    to about 20 characters, so a finger is keyed by its own name under the instance. Values stay
    text here: other devices' tables hold '?' where a parameter is not theirs."""
    pattern = re.compile(rf"n\.{re.escape(instance)}\.([^.\s]+)\.")
    devices, table = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            table = None
            continue
        if words[0] == "device":
            table = []
            for name in words[1:]:
                match = pattern.match(name)
                finger = match.group(1) if match else None
                if finger is not None and finger in devices:
                    raise TailError(f"line {number}: device {finger} listed twice")
                table.append(finger)
                if finger is not None:
                    devices[finger] = {}
            continue
        if table is None or words[0] == "model" or words[0].endswith(":"):
            continue
        if len(words) != len(table) + 1:
            raise TailError(f"line {number}: {len(words) - 1} values for {len(table)} devices: {line.strip()!r}")
        for finger, value in zip(table, words[1:]):
            if finger is not None:
                devices[finger][words[0]] = value
    return devices


def finger_values(name, texts):
    """The PARAMETERS of one finger as numbers; any missing, garbled or not finite fails."""
    missing = [p for p in PARAMETERS if p not in texts]
    if missing:
        raise TailError(f"finger {name} has no {', '.join(missing)} in the operating point")
    values = {}
    for parameter in PARAMETERS:
        try:
            values[parameter] = float(texts[parameter])
        except ValueError:
            raise TailError(f"finger {name}: {parameter} is {texts[parameter]!r}, not a number") from None
        if not math.isfinite(values[parameter]):
            raise TailError(f"finger {name}: {parameter} is not finite")
    return values


def finger_current(name, terminals, values, tail=TAIL):
    """Current from the tail node into one finger, A. PSP reports its currents in its own
    orientation: sdint = -1 when it has taken the netlist's source as its drain."""
    if values["sdint"] not in (1.0, -1.0):
        raise TailError(f"finger {name}: sdint = {values['sdint']:g}, not +1 or -1")
    drain_on_tail = terminals[0] == tail
    internal_drain_on_tail = drain_on_tail == (values["sdint"] == 1.0)
    return values["ide"] if internal_drain_on_tail else values["ise"]


def tail_figures(netlist_text, show_text):
    """itail_ua, the sum over the tail's fingers, and tail_margin_mv, the least VDS - VDS,sat
    among them."""
    fingers = tail_fingers(netlist_text)
    devices = read_show(show_text)
    total, margin = 0.0, math.inf
    for name, terminals in sorted(fingers.items()):
        if name not in devices:
            raise TailError(f"finger {name} is not in the operating point")
        values = finger_values(name, devices[name])
        total += finger_current(name, terminals, values)
        margin = min(margin, values["vds"] - values["vdss"])
    return {"itail_ua": total * 1e6, "tail_fingers": float(len(fingers)), "tail_margin_mv": margin * 1e3}


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise TailError(f"{path}: {error.strerror}") from None


def main(env=None):
    env = os.environ if env is None else env

    def compute():
        if not env.get("SIGNOFF_DIR"):
            raise TailError("$SIGNOFF_DIR is not set")
        folder = Path(env["SIGNOFF_DIR"])
        return tail_figures(read_text(folder / NETLIST), read_text(folder / OPERATING_POINT))

    return emit("grenlo.tailcurrent", env, compute)


if __name__ == "__main__":
    sys.exit(main())
