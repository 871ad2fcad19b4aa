"""Datasheet: python3 -m grenlo.datasheet RUN_FOLDER [LEAF_RUN_FOLDER ...] > doc/datasheet.md

Reads a sign-off run's folder of the macro (build/signoff/grenlo: report.json, spec/values.csv and
the figures each bench printed in its run folders), the run folders of the drawn leaves' own
configurations (build/signoff/grenlo_bias, build/signoff/grenlo_lna), the recorded passive
crossings (design/crossings.csv, from make crossings), the RC record of the core (design/rc.csv, from
make rc) and signoff/pending, and prints the datasheet
in markdown, in numbered sections: the design, its pins and conditions, the runs, every row with its
lowest, typical and highest figure, its source (model, schematic or extracted) and its run, then the
spread, the large-signal figures, the model, the sequencer, the layouts, the plots and what is open.
Each run is named by its command and by a digest of the source files that its report.json lists as
inputs, so that a figure can be traced to the run that made it. The first line says that the file is
generated and from what.
"""

import csv
import hashlib
import re
import sys
import tomllib
from pathlib import Path

from . import GrenloError
from .table import DEFAULT_LIMITS, drawn_leaves, read_limits, read_report, read_values, supply_table, table

GOALS = [("gain_spread_db", "Gain spread over 5 corners x 3 T x 3 V, generator bias (limit 3 dB)"),
         ("gain_spread_stretch_margin_db", "Margin left to the 1.5 dB stretch spread (positive: met)"),
         ("gain_spread_fixed_bias_db", "Gain spread with the gate bias held at its typical value (printed)")]
CROSSINGS = Path("design/crossings.csv")
RC_RECORD = Path("design/rc.csv")
RC_POINTS = (("tt", {"temp": 27.0, "vdd": 1.2}), ("ss_cold", {"temp": 85.0, "vdd": 1.08}))
RC_RF = (("gain", "gain", "Gain (dB)", ".2f"), ("nf", "nf", "NF (dB)", ".3f"), ("s11", "s11", "S11 (dB)", ".1f"),
         ("ilna", None, "I(LNA) (mA)", ".3f"))
RC_WIRING = (("cin_gate_joined", "CIN's plates to M1's gates, joined"),
             ("cin_gate_worst", "CIN's plates to one M1 gate, worst"),
             ("cdec_gate_joined", "CDEC's plates to M2's gates, joined"),
             ("cdec_gate_worst", "CDEC's plates to one M2 gate, worst"),
             ("ct_return_vss", "CT's return to VSS"), ("cg_return_vss", "CG's return to VSS"),
             ("cdec_return_vss", "CDEC's return to VSS"), ("cgc_return_vss", "CGC's return to VSS"),
             ("cex_return_src", "CEX's return to SRC"), ("m1_src_joined", "SRC port to M1's sources, joined"))
PENDING = Path("signoff/pending")
LIMITS = Path("signoff/grenlo.limits.toml")
LEAF_CHECKS = ("drc", "lvs", "pex", "spec")
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")

DESIGN = """\
Grenlo is a 2.45 GHz low-noise amplifier hard macro for an IEEE 802.15.4 receiver on IHP SG13G2,
with sg13_lv devices at 1.2 V +- 10 % from -40 to 85 C, untrimmed. It is an inductively degenerated
cascode (M1, common source, 300/0.2 um; M2, cascode, gate at VCAS) with lumped gate, source and
drain coils of Q 10 outside the drawn core; it drives the mixer's input pair directly. Its gate bias
VBIAS comes from a constant-gm generator whose resistor is an sg13_lv NMOS in triode (NM3), driven by
a diode-connected replica branch (NM4), and sized in two steps: the gain flat over temperature at tt,
then VBIAS following the gate voltage that restores the typical gain at each corner, temperature and
supply (the method of "Process and Temperature Compensation for RF Low-Noise Amplifiers and Mixers",
Section III). VCAS comes from a wide-swing pair in the generator, a diode over a replica of M1 at its
current density, so that it follows VGS(M1) + VDSAT(M1); CDEC (15 pF) holds M2's gate at RF. EN low cuts the generator and pulls
both LNA gates low; PCHG, from the wake sequencer, clamps M1's gate to a replica of VBIAS for the
first 500 ns of a wake, so that the macro wakes well inside 2 us. The sequencer grenlo_seq
(SystemVerilog, the radio's 16 MHz clock) makes EN, PCHG and RDY from the radio's rx_on, and drops
EN and PCHG with no clock edge when rx_on falls. A Verilog-A model (grenlo_lna_model, OpenVAF) gives
gain, noise figure and supply current against temperature, supply and corner for system simulation."""

DIAGRAM = """\
```
             EN ──────────────┬──────────────────────────────┐
   rx_on ─► grenlo_seq ─ PCHG ─┼──────────────┐               │
   clk 16 MHz  (RTL)     RDY   │              │               │
                               ▼              ▼               ▼
                        ┌────────────┐ VBIAS ┌──────────────────────────────┐
                        │ grenlo_bias├──────►│ grenlo_lna (core)            │
                        │ const-gm × │ VCAS  │ Rb rppd, pre-charge clamp    │
                        │ triode NM3 ├──────►│ M1 CS, M2 cascode (VCAS)     │
                        │ NM5 output ├─VBP──►│ Cin, Cout cap_cmim, Rsh rppd │
                        └────────────┘                                    │
                                             └──┬──────┬──────┬──────┬──────┘
   RFIN (50 Ω) ──[ Lg ]── RFG ──────────────────┘  SRC  │  DRN │  OUT │
                               VSS ──(VLNA)──[ Ls ]──┘   VDD─[ Ld ]┘     └──► grenlo_mixload
   coils: lumped, Q = 10 at 2.45 GHz, outside the drawn core             (mixer input pair)
```"""

BLOCKS = [
    ("grenlo_bias", "xschem leaf, drawn (layout/grenlo_bias.tcl)", "VDD VSS EN VBIAS VCAS VBP",
     "constant-gm generator with triode NM3, replica NM4, output diode NM5, wide-swing VCAS (NM6 over NM7), start-up, power-down"),
    ("grenlo_lna", "xschem leaf, drawn (layout/grenlo_lna.tcl)", "VDD VSS EN PCHG VBIAS VCAS VBP RFG SRC DRN OUT",
     "M1 (60 fingers of 5 um), M2, Cin, Cex, Rb, CDEC 15 pF, pre-charge clamp, EN pull-down, Rsh, Ct, Cout"),
    ("grenlo_coil", "SPICE (spice/coil.spice)", "A B", "lumped coil, L in series with 2 pi F0 L / Q, Q = 10"),
    ("grenlo", "SPICE (spice/grenlo.spice)", "VDD VSS EN PCHG RFIN OUT",
     "the macro: generator, core, Lg 4.0 nH, Ls 1.83 nH, Ld 9.0 nH, route loads, the I(LNA) probe"),
    ("grenlo_mixload", "xschem leaf, drawn", "IN VCM VDD VSS", "the load: a transistor copy of the mixer's input pair at VCM 0.9 V, with its own 0.5 mA tail"),
    ("grenlo_seq", "SystemVerilog (rtl/grenlo_seq.sv)", "clk rst_n rx_on en pchg rdy", "wake sequencer, 16 MHz"),
    ("grenlo_lna_model", "Verilog-A (model/grenlo_lna.va)", "RFIN OUT VDD VSS",
     "gain, noise figure and supply current against temperature, supply and corner"),
]

PINS = [
    ("VDD", "supply", "1.2 V +- 10 %; the macro's own supply (the mixer's load has its own)"),
    ("VSS", "supply", "ground"),
    ("EN", "input, CMOS", "high: generator and LNA on; low: everything off, M1's gate and VCAS at VSS"),
    ("PCHG", "input, CMOS", "high for the first 500 ns after EN rises: clamps M1's gate to a replica of VBIAS"),
    ("RFIN", "RF input", "50 ohm, through the gate coil Lg"),
    ("OUT", "RF output", "to the mixer's input pair, through Cout"),
    ("clk", "sequencer input", "the radio's 16 MHz clock; it may stop while rx_on is low"),
    ("rst_n", "sequencer input", "asynchronous reset, active low"),
    ("rx_on", "sequencer input", "receive window, from a flop of the radio: its rise wakes the macro, its fall sleeps it"),
    ("en, pchg", "sequencer outputs", "to EN and PCHG (through the kit's buffer cells)"),
    ("rdy", "sequencer output", "high 32 clocks (2 us) after en: the LNA is at its operating point"),
]


def digest(report):
    """A short digest of the source files (path and hash) that a run's report.json lists as its
    inputs. Files under build/ are left out: they are made from the sources (netlists, GDS, the
    compiled sequencer), and a GDS carries the time it was written, so the same sources would not
    give the same name."""
    inputs = {path: value for path, value in report.get("inputs", {}).items() if not path.startswith("build/")}
    if not inputs:
        raise GrenloError("report.json lists no source inputs, so its run cannot be named")
    text = "\n".join(f"{path} {value}" for path, value in sorted(inputs.items()))
    return hashlib.sha256(text.encode()).hexdigest()[:12]


def printed(folder):
    """{name: value} of the 'name = number' lines that a bench printed in one run folder (the
    post's post.log, or a command bench's command.log)."""
    found = {}
    for log in ("post.log", "command.log"):
        path = Path(folder) / log
        if path.exists():
            for line in path.read_text().splitlines():
                if match := FIGURE.match(line.strip()):
                    try:
                        found[match[1]] = float(match[2])
                    except ValueError:
                        continue
    return found


def bench_table(run, bench, names, sentence, once=False):
    """A section's table, introduced by sentence: the figures `names` ({figure: (words, format)})
    that bench printed in each of its corner folders of the run (no point or sample), one line a
    corner in the limits file's order; a bench that runs once (no corner) gives one line."""
    base = Path(run) / "spec" / bench
    order = corner_names()
    folders = [base / name for name in order if (base / name).is_dir()]
    if not folders:
        raise GrenloError(f"bench {bench} has no run folder under {base}: the datasheet needs a whole run")
    if once and len(folders) != 1:
        raise GrenloError(f"bench {bench} runs once, but {base} holds {len(folders)} corner folders")
    lines = [sentence, "", ("| Run | " if once else "| Corner | ") + " | ".join(words for words, _ in names.values()) + " |",
             "|---" * (len(names) + 1) + "|"]
    for folder in folders:
        figures = printed(folder)
        if missing := [name for name in names if name not in figures]:
            raise GrenloError(f"{folder}: the bench printed no {', '.join(missing)}")
        cells = [format(figures[name], fmt) for name, (_, fmt) in names.items()]
        lines.append(f"| {'A, no corner' if once else folder.name} | " + " | ".join(cells) + " |")
    return lines


def crossing_lines(path=CROSSINGS):
    """The spread lines of design/crossings.csv, or one line saying that it was not recorded."""
    if not path.exists():
        return [f"The passive crossings were not recorded (`make crossings` writes {path})."]
    with open(path, newline="") as stream:
        first = stream.readline().strip()
        rows = list(csv.DictReader(stream))
    spreads = [r for r in rows if r["row"].startswith("gain_spread")]
    misses = [r for r in rows if r["verdict"] == "missed"]
    if not spreads:
        raise GrenloError(f"{path}: no gain_spread line")
    source = first.lstrip("# ")
    lines = [f"The spread over the passive crossings comes from {path} ({source}):", "",
             "| Figure | Value (dB) |", "|---|---|"]
    lines += [f"| Gain spread {r['where']} | {float(r['value']):.3g} |" for r in spreads]
    by_row = {}
    for r in misses:
        by_row.setdefault(r["row"], []).append(r)
    lines += ["", f"Points missed at the crossings: {len(misses)}" + (": " + "; ".join(
        f"{row} at {len(found)} points, {min(float(r['value']) for r in found):.4g} to "
        f"{max(float(r['value']) for r in found):.4g} {found[0]['unit']}" for row, found in by_row.items()) if misses else ".")]
    return lines


def read_record(path=RC_RECORD):
    """{(quantity, where): (value, unit, command)} of the RC record, its generator line skipped."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise GrenloError(f"{path}: cannot read: {error.strerror} (make rc writes it)") from None
    rows = list(csv.reader(line for line in lines if not line.startswith("#")))
    if not rows or rows[0] != ["quantity", "value", "unit", "where", "command"]:
        raise GrenloError(f"{path}: unknown layout")
    record = {}
    for row in rows[1:]:
        if len(row) != 5:
            raise GrenloError(f"{path}: unknown layout: {row}")
        try:
            record[row[0], row[3]] = (float(row[1]), row[2], row[4])
        except ValueError:
            raise GrenloError(f"{path}: value {row[1]!r} is not a number") from None
    return record


def signed_figure(values, row, corner, point):
    """The one figure of a row at a corner and point in run A's values."""
    found = [v.value for v in values if v.row == row and v.corner == corner
             and {k: float(x) for k, x in v.changes.items()} == point]
    if len(found) != 1:
        raise GrenloError(f"run A has {len(found)} figures of row {row} at {corner} {point}, not 1")
    return found[0]


def rc_lines(values, path=RC_RECORD):
    """The RC record of the core beside run A's signed figures."""
    record = read_record(path)
    lines = ["The sign-off extracts capacitance only. The core's wiring resistance is judged on a record kept beside "
             f"it: `make rc` extracts the core with R and C (design/rc.toml, outside signoff/) and runs the rf bench on "
             f"it and on the sign-off's netlists at the two points below ({path}). The RC figures are a record, not "
             "signed; beside them, run A's signed figure at the same point and the record's own capacitance-only run:", "",
             "| Point | Figure | Signed (run A, C) | Record, C | Record, RC | RC - C |", "|---|---|---|---|---|---|"]
    for corner, point in RC_POINTS:
        where = f"{corner} temp={point['temp']} vdd={point['vdd']}"
        label = f"{corner}, {point['temp']:g} C, {point['vdd']:g} V"
        for quantity, row, about, form in RC_RF:
            try:
                c, rc = record[f"{quantity}_c", where][0], record[f"{quantity}_rc", where][0]
            except KeyError:
                raise GrenloError(f"{path}: no {quantity}_c or {quantity}_rc at {where}") from None
            signed = format(signed_figure(values, row, corner, point), form) if row else "-"
            lines.append(f"| {label} | {about} | {signed} | {c:{form}} | {rc:{form}} | {rc - c:+{form}} |")
    lines += ["", "Wiring resistance in the RC netlist (a solve of its resistor network), and the fingers of M1 and M2 "
              "as extracted:", "", "| Path | Ohm |", "|---|---|"]
    for quantity, about in RC_WIRING:
        if (quantity, "grenlo_lna") not in record:
            raise GrenloError(f"{path}: no {quantity}")
        lines.append(f"| {about} | {record[quantity, 'grenlo_lna'][0]:.3g} |")
    counts = []
    for device in ("m1", "m2"):
        try:
            counts.append(f"{device.upper()} {record[f'{device}_fingers', 'grenlo_lna'][0]:.0f} fingers of "
                          f"{record[f'{device}_finger_min', 'grenlo_lna'][0]:g}-{record[f'{device}_finger_max', 'grenlo_lna'][0]:g} um")
        except KeyError:
            raise GrenloError(f"{path}: no finger count of {device.upper()}") from None
    lines += ["", "Fingers in the RC netlist: " + ", ".join(counts) + ". Per finger, each gate sees the kit's poly "
              "contact (Magic extracts 15 ohm a contact), which the metal above cannot lower; the joined figure is the "
              "feed in series with the coil."]
    return lines


def leaf_lines(run):
    """One subsection of a drawn leaf's own sign-off run: its verdict and the items of its checks."""
    report = read_report(Path(run) / "report.json")
    name = report.get("name", Path(run).name)
    checks = report.get("checks", {})
    lines = [f"### {name}", "", f"`signoff run signoff/{name}.toml` (run {digest(report)}), verdict "
             f"{report.get('verdict')}; the items of its checks:", "",
             "| Check | Item | State | What it says |", "|---|---|---|---|"]
    for check in LEAF_CHECKS:
        if check not in checks:
            raise GrenloError(f"{Path(run) / 'report.json'}: no check {check}")
        for item in checks[check]["items"]:
            lines.append(f"| {check} | {item['name']} | {item['status']} | {item['text']} |")
    figures = report.get("figures", {})
    lines += [""] + [f"- {key}: {value:.6g}" for key, value in figures.items()]
    return lines


def read_corners(path=LIMITS):
    with open(path, "rb") as stream:
        corners = tomllib.load(stream).get("corner", [])
    if not corners:
        raise GrenloError(f"{path}: no [[corner]]")
    return corners


def corner_names(path=LIMITS):
    """The corners' names in the limits file's order."""
    return [c["name"] for c in read_corners(path)]


def corner_lines(path=LIMITS):
    """The corners of the limits file, one line each."""
    lines = ["| Corner | MOS | Supply (V) | Temperature (C) | Resistors, capacitors |", "|---|---|---|---|---|"]
    for c in read_corners(path):
        passives = f"{c.get('res', 'typical')}, {c.get('cap', 'typical')}"
        lines.append(f"| {c['name']} | {c['process']} | {c['vdd']:g} | {c['temp']:g} | {passives} |")
    return lines


def pending_lines(path=PENDING):
    """signoff/pending as a table: key and reason."""
    if not path.exists():
        raise GrenloError(f"{path} is missing")
    lines = ["| Item | Reason, best figure and attempts |", "|---|---|"]
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        lines.append(f"| {key} | {reason.strip().replace('|', '/')} |")
    return lines


def mismatch_sentence(values):
    """The transistor sample's gain spread at tt (row gain_mc_sigma), to stand beside the model's."""
    found = [v for v in values if v.row == "gain_mc_sigma"]
    if len(found) != 1:
        raise GrenloError(f"values.csv holds {len(found)} values of row gain_mc_sigma (run at tt alone), not one")
    sigma = found[0].value
    return (f"Beside it, the transistor sample at tt (run A, row gain_mc_sigma: the rf bench with 30 mismatch "
            f"samples, every device drawing its own mismatch) gives sigma(gain) {sigma:.3f} dB, 3 sigma "
            f"{3 * sigma:.3f} dB; the model carries the generator's mismatch only, through VBIAS.")


def datasheet(run, leaves=()):
    run = Path(run)
    report = read_report(run / "report.json")
    values = read_values(run / "spec" / "values.csv")
    figures = report.get("figures", {})
    missing = [name for name, _ in GOALS if name not in figures]
    if missing:
        raise GrenloError(f"report.json has no figure {', '.join(missing)}")
    drawn = drawn_leaves(report)
    label = f"{digest(report)}"
    leaf_reports = [(leaf, read_report(Path(leaf) / "report.json")) for leaf in leaves]
    n = iter(range(1, 100))
    lines = [f"<!-- generated by python3 -m grenlo.datasheet {run} {' '.join(map(str, leaves))} (make datasheet); do not edit -->",
             "# Grenlo datasheet", "",
             f"## {next(n)}. The design", "", DESIGN, "", DIAGRAM, "",
             "Its blocks, one file each:", "", "| Block | Form | Ports | What it is |", "|---|---|---|---|"]
    lines += [f"| `{b}` | {form} | {ports} | {what} |" for b, form, ports, what in BLOCKS]
    lines += ["", f"## {next(n)}. Pins", "", "The macro's pins, then the sequencer's:", "",
              "| Pin | Direction | Function |", "|---|---|---|"]
    lines += [f"| {pin} | {kind} | {what} |" for pin, kind, what in PINS]
    lines += ["", f"## {next(n)}. Conditions and runs", "",
              "Every row is judged at the five corners of the limits file; the RF rows at -40, 27 and 85 C "
              "times 1.08, 1.2 and 1.32 V at each:", ""] + corner_lines()
    lines += ["", "The figures come from these runs; each is named by a digest of the source files that its "
              "report.json lists as inputs (path and hash; the files it makes under build/ left out), so the same "
              "sources give the same name:", "",
              "| Run | Command | Digest | Verdict |", "|---|---|---|---|",
              f"| A | `signoff run signoff/grenlo.toml` | {label} | {report.get('verdict')} |"]
    for i, (leaf, leaf_report) in enumerate(leaf_reports):
        name = leaf_report.get("name", Path(leaf).name)
        lines.append(f"| {chr(ord('B') + i)} | `signoff run signoff/{name}.toml` | {digest(leaf_report)} | "
                     f"{leaf_report.get('verdict')} |")
    lines += ["", f"Run A simulates the drawn leaves ({', '.join(drawn) or 'none'}) from their extracted layouts "
              "(capacitance), with the coils, the route loads of spice/grenlo.spice and the kit's buffer cell on EN "
              "and PCHG as SPICE. A row's Source says what its bench simulated: 'extracted leaves' the drawn leaves "
              "(the generator, the core and the mixer load grenlo_mixload, a transistor copy of the mixer's input "
              "pair); 'extracted leaves, kit buffer cell' the same with the kit's buffer sg13g2_buf_1 on EN and PCHG "
              "from the kit's transistor netlist (signoff's own table calls these 'schematic'); 'model against ...' "
              "the Verilog-A model judged against those transistors; 'RTL' the sequencer's SystemVerilog, simulated, "
              "hardened or co-simulated.", "",
              f"## {next(n)}. Rows", "",
              "Every row of the specification and the project, with its lowest, typical (tt, 27 C, 1.2 V) and highest "
              "figure over every corner, point and sample, and where the worst lies:", "",
              table(values, read_limits(DEFAULT_LIMITS), drawn, run="A"), ""]
    lines += [f"## {next(n)}. Gain over process, temperature and supply", "",
              "The spread over the five corners at 3 T x 3 V each (run A), with the generator's bias "
              "(compensated) and with the gate bias held at its typical value (constant):", "",
              "| Figure | Value (dB) |", "|---|---|"]
    lines += [f"| {about} | {figures[name]:.3g} |" for name, about in GOALS]
    lines += [""] + crossing_lines()
    lines += ["", "The gain change over 1.08-1.32 V at one temperature, the largest at each corner (run A; design "
              "review F3 budgets 0.3 dB):", ""] + supply_table(values)
    lines += ["", "![Gain against temperature at each corner and supply, compensated and constant bias](gain_corners.png)",
              "", f"## {next(n)}. Large signal", ""]
    lines += bench_table(run, "large_signal", {"p1db_dbm": ("P1dB (dBm)", ".2f"), "gain_ss_db": ("small-signal gain (dB)", ".2f"),
                                               "gain_drop_db": ("gain lost at -20 dBm (dB)", ".3f"),
                                               "vds2_peak_v": ("M2 peak VDS at -20 dBm (V)", ".3f"),
                                               "mixg_swing_vpp": ("mixer gate swing at -20 dBm (Vpp)", ".3f")},
                         "A single tone at 2.45 GHz from -40 to -7 dBm available power, at each corner that design review "
                         "R2 names (run A, bench large_signal): the input 1 dB compression point, and at -20 dBm, the largest "
                         "802.15.4 input, the gain lost (negative: gained), M2's peak drain-source voltage and the mixer "
                         "gate's swing:")
    lines += ["", f"## {next(n)}. Behavioural model", "", MODEL_TEXT, ""]
    lines += bench_table(run, "model", {"held_gain_error_db": ("gain error, held out (dB)", ".3f"),
                                        "gain_error_db": ("gain error, all judged (dB)", ".3f"),
                                        "gain_error_signed_db": ("signed (dB)", "+.3f"),
                                        "nf_error_db": ("NF error (dB)", ".3f"), "idd_error_pct": ("IDD error (%)", ".2f"),
                                        "temp_span_db": ("gain span over T (dB)", ".3f"),
                                        "dgain_dvbias_db_per_mv": ("dG/dVBIAS (dB/mV)", ".4f"),
                                        "sigma_vbias_mv": ("sigma VBIAS (mV)", ".2f"),
                                        "mismatch_gain_3sigma_db": ("model's mismatch gain 3 sigma (dB)", ".3f")},
                         "The model against the transistors at each corner (run A, bench model). The judged points are "
                         "the four held-out points (-10 and 55 C x 1.14 and 1.26 V, never fitted) and the corner's own "
                         "point, which is one of the nine fitted grid points; the errors are given over the held-out "
                         "points alone and over all five. Then the span of the model's gain from -40 to 85 C in 5 C steps "
                         "at the corner's supply, the model's fitted gain slope against its gate-bias offset, and the "
                         "mismatch gain spread that the model runs: one model instance for each of 30 generators' "
                         "mismatch draws of VBIAS, 3 sigma of their 30 gains:")
    lines += ["", mismatch_sentence(values)]
    lines += ["", "![Gain and NF of the model from -40 to 85 C at each corner](model_temp.png)", "",
              f"## {next(n)}. Wake-up and the sequencer", "", SEQ_TEXT, ""]
    lines += bench_table(run, "wake_seq", WAKE_SEQ_FIGURES,
                         "The wake with the sequencer co-simulated at each corner (run A, bench wake_seq: d_cosim with "
                         "Icarus, EN and PCHG through the kit's buffer cells into the transistor macro), and its sleeps "
                         "with the clock stopped. Each wake in this table follows 2.9 us of sleep from the operating "
                         "point, so it starts from the state that a short sleep leaves; the wake from a long sleep, "
                         "from the powered-down operating point, is that of the PWL wake bench (row wake):")
    lines += [""] + bench_table(run, "seq", {"failures": ("failed checks", ".0f"),
                                             "unknown_outputs": ("outputs unknown after reset", ".0f")},
                                "The sequencer's self-checking RTL bench in Icarus (run A, bench seq; doc/grenlo_seq.md "
                                "lists its cases):", once=True)
    lines += [""] + bench_table(run, "seq_flow", FLOW_FIGURES,
                                "The sequencer through the kit's stock OpenROAD flow, timed at the slow and fast Liberty "
                                "corners with a 5 % derate (run A, bench seq_flow):", once=True)
    lines += ["", "![Wake-up with the sequencer at tt](wake_seq_tt.png)", "",
              "![Wake-up from a PWL enable edge at tt (bench wake)](wake_tt.png)", "",
              "![Start-up from a 10 us supply ramp at tt](ramp_tt.png)", ""]
    lines += [f"## {next(n)}. Wiring resistance: the RC record of the core", ""] + rc_lines(values) + [""]
    lines += [f"## {next(n)}. RF performance across the band", "",
              "Gain, S11 and NF from 1.5 to 3.5 GHz at tt, 27 C, 1.2 V (`signoff sim signoff/grenlo.toml rf_sweep "
              "--corner tt`, the netlists of run A), the 802.15.4 band shaded:", "",
              "![Gain, S11 and NF against frequency at tt](rf_tt.png)", ""]
    if leaves:
        lines += [f"## {next(n)}. Layout", "",
                  "Each drawn leaf's own sign-off run (kind analog: DRC in the kit's KLayout deck, LVS by Magic and "
                  "Netgen, capacitance extraction, and its row on the extracted netlist):", ""]
        for leaf in leaves:
            lines += leaf_lines(leaf) + [""]
        lines += ["![grenlo_bias layout](grenlo_bias_layout.png)", "", "![grenlo_lna layout](grenlo_lna_layout.png)", "",
                  "![grenlo_mixload layout](grenlo_mixload_layout.png)", "",
                  "The sequencer as the stock flow routes it (`make seq-png`, from the run of `make seq-flow`):", "",
                  "![grenlo_seq routed by the stock OpenROAD flow](grenlo_seq_layout.png)", ""]
    lines += [f"## {next(n)}. Open items", "",
              "Every part of the specification is built; what is not met, or was left out, stands in `signoff/pending`, each "
              "with its best figure and attempts:", ""]
    lines += pending_lines()
    return "\n".join(lines).rstrip("\n") + "\n"


MODEL_TEXT = """\
`grenlo_lna_model` (model/grenlo_lna.va, compiled by OpenVAF) is a two-port with a noiseless 50 ohm
input, an output voltage 2 * 10^(G/20) times the input node's (so G is the gain from the source's
EMF), an input-referred white noise voltage of density 4 k 290 K 50 ohm (F - 1), and a supply current
IDD from VDD to VSS. Each of G (dB), NF (dB) and IDD (mA) is a polynomial in temperature to second
order and supply to first order, X = sum x_ij (T - 27 C)^i (V - 1.2 V)^j, i = 0..2, j = 0..1, with
one parameter set a corner. The model bench fits the set at its corner from transistor runs at -40,
27, 85 C x 1.08, 1.2, 1.32 V on the extracted leaves, and judges the model at four points it was
not fitted on and at the corner's own point, a fitted one. The gain also moves with a gate-bias offset
dvb (an instance parameter, V) as gb1 dvb + gb2 dvb^2, fitted at the corner's own point from the
transistor core with its gate forced 4 and 8 mV either side of the generator's VBIAS. The fitted cards, one a corner, are model/grenlo_lna_corners.lib (`make model-cards`, from
run A's model bench): compile model/grenlo_lna.va with OpenVAF, load it (ngspice: osdi), include the
cards, and instance `NLNA rfin out vdd vss grenlo_lna_tt` (or another corner's card; add `dvb=...` for a
gate-bias offset)."""

SEQ_TEXT = """\
Every register runs on the falling edge of clk, half a clock from the rising edge on which the radio
changes rx_on, so no output can change near an rx_on edge and no pulse at the pins is shorter than
half a clock (design review W11). On the rise of rx_on, after a release synchronised by two flops, en
rises on the third falling edge (2.5 clocks after rx_on); pchg is high for 8 clocks (500 ns) from the
same edge, and rdy rises 32 clocks (2 us) after it (row wake_seq_rdy_time, W10). rx_on low, like
rst_n low, clears every register at once, and en = en_q & rx_on, pchg = pchg_q & rx_on, so the macro
powers down with no clock edge (design review F6). PCHG's length is set by the generator's slowest
start, 0.46 us at ss_cold (row bias_settle, run B)."""

WAKE_SEQ_FIGURES = {"wake_us": ("wake (us)", ".3f"), "pchg_ns": ("PCHG (ns)", ".1f"),
                    "release_error_mv": ("gate error after release (mV)", ".2f"), "rdy_us": ("RDY after EN (us)", ".4f"),
                    "rdy_margin_us": ("RDY after wake (us)", ".3f"),
                    "en_fall_ns": ("EN fall, clock stopped (ns)", ".2f"), "pchg_fall_ns": ("PCHG fall, clock stopped (ns)", ".2f"),
                    "ilna_end_ua": ("I(LNA) asleep (uA)", ".3g"), "sequence_errors": ("sequence errors", ".0f")}
FLOW_FIGURES = {"violations": ("violations", ".0f"), "slack_ns": ("worst slack (ns)", ".3f"),
                "setup_slow_ns": ("setup, slow (ns)", ".3f"), "hold_fast_ns": ("hold, fast (ns)", ".3f"),
                "density_rules": ("density rules (not counted)", ".0f"), "cells": ("cells", ".0f"),
                "area_um2": ("cell area (um2)", ".0f"), "die_um2": ("die (um2)", ".0f")}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python3 -m grenlo.datasheet RUN_FOLDER [LEAF_RUN_FOLDER ...]", file=sys.stderr)
        return 2
    try:
        sys.stdout.write(datasheet(argv[0], argv[1:]))
    except (GrenloError, OSError) as error:
        print(f"grenlo.datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
