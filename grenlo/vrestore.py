"""The LNA's restoring gate voltage (step 2 of the generator's sizing, design review P1).

The LNA core (grenlo_core of spice/grenlo.spice) is driven as in the rf bench: a 1 V AC EMF
behind 50 ohm, the mixer load at its output, EN high, PCHG low. Its gate bias VBIAS is forced by
the source VFIX; the generator grenlo_bias still supplies VCAS and VBP, and its own VBIAS output
(node vbias_gen) is left unloaded and read. The restoring voltage at a point (process, temperature,
supply) is the forced VBIAS at which the gain at 2.45 GHz equals a target: the gain at tt, 27 C,
1.2 V with the generator's own VBIAS there. The gain is grenlo.rf's, from an ac run.

One ngspice session (pipe mode) serves one set of model sections: each evaluation alters VFIX,
the supplies and the temperature, runs op and ac, writes raw files, and reads them back here (the
pipe itself, Pipe, is shared with the model bench, grenlo/model.py). The search is a bisection
with a fixed count of steps over a fixed bracket, after a check that the bracket holds the target.
Any ngspice error, a missing vector, a gain that does not bracket the target or a powered-down LNA
raises VrestoreError; an operating point that puts the mixer gate off its common mode fails as in
the rf post (grenlo.post.check_mixg_dc).
"""

import math
import os
import re
import shutil
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

from . import GrenloError, post, rf
from .rawfile import read_plot

# The bracket: the generator's own VBIAS at the point +/- HALF_WIDTH. The gain rises with the gate
# voltage up to a peak (M1 leaves saturation beyond it: 0.55 V at tt, 85 C, 1.08 V), so a fixed wide
# bracket would cross the peak; one centred on VBIAS stays on the rising side. A restoring voltage
# more than HALF_WIDTH from VBIAS is a failure ("no bracket"), far beyond any tracking budget.
HALF_WIDTH = 0.05  # V
ITERATIONS = 11  # 2 * HALF_WIDTH / 2**11 = 0.049 mV: the midpoint is within 0.025 mV of the crossing
TEMPS = (-40.0, 27.0, 85.0)  # deg C
VDDS = (1.08, 1.2, 1.32)  # V
REFERENCE = ("tt", 27.0, 1.2)  # the point whose gain is restored
ILNA_MIN = 0.1e-3  # A: below this the LNA is not powered (design review F9)
OPTIONS = ".option method=gear reltol=1e-4 rshunt=1e12"  # as signoff/grenlo.toml's [spice] options
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"  # under $PDK_ROOT
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"  # under $PDK_ROOT
TIMEOUT = 600  # s for one batch of commands: a hung ngspice is an error, not a wait
MARKER = "@@grenlo.vrestore@@"

# The rf bench's supplies, enable and source (benches/rf.sp), shared by the test circuits here and
# in grenlo/model.py: the macro's own supply, the mixer load's, EN high and PCHG low as DC sources
# (F9), and a 1 V AC EMF behind 50 ohm. The mixer load and its common mode come with each circuit.
SOURCES = """\
VDD vdd 0 dc 1.2
VDDM vddm 0 dc 1.2
VEN en 0 dc 1.2
VPCHG pchg 0 0
VSRC emf 0 dc 0 ac 1
RSRC emf rfin 50
"""

# The test circuit around the cells (their netlists and spice/grenlo.spice come before it, the
# mixer's common mode after it).
CIRCUIT = SOURCES + """\
XB vdd 0 en vbias_gen vcas vbp grenlo_bias
VFIX vbias 0 dc 0.45
XC vdd 0 en pchg rfin mixg vbias vcas vbp grenlo_core
XLOAD mixg vcm vddm 0 grenlo_mixload
"""
COMMON_MODE = "benches/mixer_cm.spice"  # under the project's root: VCM, as every bench takes it


class NgspiceError(GrenloError):
    """An ngspice run that failed, hung or gave no usable result."""


class VrestoreError(NgspiceError):
    """A simulation or a bisection that cannot give a restoring voltage."""


def header(process, res="typ", cap="typ", pdk_root=None):
    """Model lines of the kit for one MOS process section and one passive section each."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise VrestoreError("$PDK_ROOT is not set")
    models = Path(root) / MODELS
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        OPTIONS,
    ]) + "\n"


def retarget(text, process=None, res=None, cap=None):
    """A signoff header with its MOS, resistor or capacitor sections replaced (None keeps one).
    Its .temp and .param vdd lines are dropped: each evaluation sets its own temperature and supply."""
    swaps = {"cornerMOSlv.lib": ("mos", process), "cornerMOShv.lib": ("mos", process),
             "cornerRES.lib": ("res", res), "cornerCAP.lib": ("cap", cap)}
    lines, found = [], set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in (".temp", ".param") and (words[0].lower() == ".temp" or "vdd=" in line.replace(" ", "")):
            continue
        if len(words) == 3 and words[0].lower() == ".lib":
            for name, (kind, value) in swaps.items():
                if words[1].endswith(name):
                    found.add(kind)
                    if value is not None:
                        if not words[2].startswith(kind + "_"):
                            raise VrestoreError(f"header line {line!r}: section {words[2]} is not a {kind} section")
                        line = f".lib {words[1]} {kind}_{value}"
        lines.append(line)
    missing = {"mos", "res", "cap"} - found
    if missing:
        raise VrestoreError(f"the header has no {', '.join(sorted(missing))} model section")
    return "\n".join(lines) + "\n"


def bisect(function, target, lo, hi, iterations=ITERATIONS):
    """x in [lo, hi] where the increasing function crosses target: a fixed count of halvings, the
    midpoint of the last interval. Raises VrestoreError unless f(lo) < target < f(hi)."""
    f_lo, f_hi = function(lo), function(hi)
    if not (math.isfinite(f_lo) and math.isfinite(f_hi)):
        raise VrestoreError(f"no bracket: f({lo:g}) = {f_lo}, f({hi:g}) = {f_hi}")
    if not f_lo < target < f_hi:
        raise VrestoreError(f"no bracket: f({lo:g}) = {f_lo:.6g} and f({hi:g}) = {f_hi:.6g} do not enclose {target:.6g}")
    for _ in range(iterations):
        mid = 0.5 * (lo + hi)
        value = function(mid)
        if not math.isfinite(value):
            raise VrestoreError(f"f({mid:g}) = {value}")
        if value < target:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


@dataclass(frozen=True)
class Point:
    gain_db: float  # at 2.45 GHz, EMF to mixer gate
    vbias_gen: float  # V, the generator's own VBIAS at this point
    ilna: float  # A, the LNA drain current


class Pipe:
    """One ngspice process in pipe mode on one deck.

    folder: where the deck, the start-up file, the log and the raw files go; deck: the deck's
    lines (title first, .end last); name: the deck's and the log's file name; osdi: the compiled
    models to load (default: the kit's); root: the project's root, on ngspice's source path.
    Errors raise error (a subclass of NgspiceError), so that each user names its own failures."""

    error = NgspiceError

    def __init__(self, folder, deck, name, root, osdi=None):
        program = shutil.which("ngspice")
        if not program:
            raise self.error("ngspice is not on PATH")
        root = Path(root).resolve()
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name = name
        if osdi is None:
            pdk = os.environ.get("PDK_ROOT")
            if not pdk:
                raise self.error("$PDK_ROOT is not set")
            osdi = sorted((Path(pdk) / OSDI).glob("*.osdi"))
            if not osdi:
                raise self.error(f"no OSDI models under $PDK_ROOT/{OSDI}")
        init = ["set num_threads=1", "set ng_nomodcheck", *[f"osdi {Path(path).resolve()}" for path in osdi],
                f"setcs sourcepath = ( $sourcepath '{root}' )"]
        (self.folder / ".spiceinit").write_text("\n".join(init) + "\n")
        (self.folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
        self.log = open(self.folder / f"{name}.log", "w")
        env = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))
        command = ([shutil.which("stdbuf"), "-oL"] if shutil.which("stdbuf") else []) + [program, "-p", f"{name}.sp"]
        self.process = subprocess.Popen(command, cwd=self.folder, env=env, text=True, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.run([])  # the deck is read and the circuit parsed, or this fails

    def run(self, commands):
        """Send commands, wait for their end; raise on any ngspice error in their output."""
        if self.process.poll() is not None:
            raise self.error(f"ngspice has exited (code {self.process.returncode}); see {self.log.name}")
        lines, done = [], threading.Event()

        def read():
            for line in self.process.stdout:
                if line.strip() == MARKER:
                    done.set()
                    return
                lines.append(line)
            done.set()

        reader = threading.Thread(target=read, daemon=True)
        reader.start()
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {MARKER}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise self.error(f"ngspice closed its input; see {self.log.name}") from None
        if not done.wait(TIMEOUT):
            self.process.kill()
            raise self.error(f"ngspice gave no answer in {TIMEOUT} s to: {'; '.join(commands)}")
        self.log.writelines(lines)
        self.log.flush()
        bad = [line.strip() for line in lines if _is_error(line)]
        if bad or (self.process.poll() is not None):
            doing = "; ".join(commands) or "reading the deck"
            raise self.error(f"ngspice: {'; '.join(bad[:4]) or 'exited'} (while: {doing}); see {self.log.name}")
        return lines

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, ValueError):
                pass
            try:
                self.process.wait(30)
            except subprocess.TimeoutExpired:
                self.process.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


class Session(Pipe):
    """One ngspice process in pipe mode on one set of model sections, with the LNA core's gate forced.

    folder: where the deck, the start-up file and the raw files go; models: the model lines (a
    signoff header or header()); netlists: files holding grenlo_bias, grenlo_lna and
    grenlo_mixload; root: the project's root (spice/grenlo.spice and its coil model)."""

    error = VrestoreError

    def __init__(self, folder, models, netlists, root, name="vrestore"):
        root = Path(root).resolve()
        includes = [f".include {Path(path).resolve()}" for path in netlists]
        deck = [f"* {name}: the LNA core with its gate bias forced (grenlo.vrestore)", models.rstrip(),
                ".temp 27", *includes, f".include {root / 'spice' / 'grenlo.spice'}", CIRCUIT.rstrip(),
                f".include {root / COMMON_MODE}", ".end"]
        super().__init__(folder, deck, name, root)

    def evaluate(self, temp, vdd, vgate):
        """Gain, the generator's VBIAS and I(LNA) with the gate forced at vgate (V)."""
        op_raw, ac_raw = self.folder / f"{self.name}_op.raw", self.folder / f"{self.name}_ac.raw"
        for path in (op_raw, ac_raw):
            path.unlink(missing_ok=True)
        self.run([
            f"option temp={temp:g}",
            f"alter VDD dc={vdd:g}", f"alter VDDM dc={vdd:g}", f"alter VEN dc={vdd:g}",
            f"alter VFIX dc={vgate:.9g}",
            "op", "let ilna = i(v.xc.vlna)", "let vmixg_dc = v(mixg) - v(vcm)",
            f"write {op_raw.name} v(vbias_gen) ilna vmixg_dc",
            f"ac lin 1 {rf.F0:g} {rf.F0:g}", f"write {ac_raw.name} v(emf) v(rfin) v(mixg)",
            "destroy all",
        ])
        op = read_plot(op_raw, "op")
        vbias_gen, ilna = one(op, "vbias_gen", op_raw), one(op, "ilna", op_raw)
        post.check_mixg_dc(one(op, "vmixg_dc", op_raw), f"{op_raw.name} at {temp:g} C, {vdd:g} V")
        if not ilna >= ILNA_MIN:
            raise VrestoreError(f"I(LNA) = {ilna * 1e3:.4g} mA at {temp:g} C, {vdd:g} V, gate {vgate * 1e3:.2f} mV: "
                                f"the LNA is not powered (F9)")
        ac = read_plot(ac_raw, "ac").finite("frequency", "v(emf)", "v(mixg)")
        v_emf = rf.at_f0(ac["frequency"], ac["v(emf)"])
        v_mixg = rf.at_f0(ac["frequency"], ac["v(mixg)"])
        return Point(rf.gain_db(v_emf, v_mixg), vbias_gen, ilna)

    def generator_vbias(self, temp, vdd):
        """The generator's own VBIAS at a point (it does not depend on the forced gate)."""
        return self.evaluate(temp, vdd, 0.45).vbias_gen

    def restoring(self, temp, vdd, target_db):
        """(restoring voltage, the generator's VBIAS there) in V, at temp (C) and vdd (V)."""
        vbias = self.generator_vbias(temp, vdd)

        def gain(vgate):
            return self.evaluate(temp, vdd, vgate).gain_db

        try:
            vrestore = bisect(gain, target_db, vbias - HALF_WIDTH, vbias + HALF_WIDTH)
        except VrestoreError as error:
            raise VrestoreError(f"at {temp:g} C, {vdd:g} V (generator VBIAS {vbias * 1e3:.2f} mV): {error}") from None
        return vrestore, vbias


_ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:|aborted|interrupted|timestep too small|no such command|"
                    r"not available or has zero length|unable to|could not|singular matrix", re.I)


def _is_error(line):
    text = line.strip()
    # the prompt echoes each command; an echoed command is not a message
    return bool(text) and not re.match(r"^ngspice \d+ ->", text) and bool(_ERROR.search(text))


def one(plot, name, path, error=VrestoreError):
    """The one finite value of vector name in an operating-point plot read from path; else error
    (shared with the model bench, which raises its own)."""
    data = plot[name]
    if len(data) != 1 or not math.isfinite(float(data[0].real)):
        raise error(f"{path}: {name} holds {len(data)} values or is not finite")
    return float(data[0].real)


def target_gain(session):
    """(gain at tt, 27 C, 1.2 V with the generator's own VBIAS, that VBIAS) from a tt session."""
    _, temp, vdd = REFERENCE
    vbias = session.generator_vbias(temp, vdd)
    return session.evaluate(temp, vdd, vbias).gain_db, vbias


def sweep(session, target_db, temps=TEMPS, vdds=VDDS):
    """{(temp, vdd): (vrestore, vbias_gen)} over every temperature and supply of one session."""
    return {(temp, vdd): session.restoring(temp, vdd, target_db) for temp in temps for vdd in vdds}
