"""Strict reader of ngspice raw files (the `write` command), binary and ASCII, real and complex.

A file holds one or more plots, each a header, a "Variables:" list and a "Binary:" or "Values:"
block of "No. Points" records. Anything short, partial or unexpected raises RawFileError: a figure
read from half a run is worse than no figure.
"""

import re
from dataclasses import dataclass, field

import numpy as np

from . import GrenloError

# Plot names as ngspice writes them, by the short names the benches use.
KINDS = {
    "op": "Operating Point",
    "ac": "AC Analysis",
    "noise": "Noise Spectral Density Curves",
    "tran": "Transient Analysis",
}
HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points")
REPEATED_KEYS = ("command", "option")
VARIABLE_PARAMS = ("min", "max", "color", "grid", "plot", "scale")


class RawFileError(GrenloError):
    """The raw file is missing, truncated or malformed, or lacks what was asked of it."""


def _key(name):
    """Lookup key of a vector name: lower case, and v(node) written as node."""
    name = name.strip().lower()
    node = re.fullmatch(r"v\(([^(),]+)\)", name)
    return node.group(1).strip() if node else name


@dataclass
class Vector:
    name: str
    kind: str
    data: np.ndarray


@dataclass
class Plot:
    path: str
    title: str
    date: str
    name: str
    flags: str
    vectors: list = field(default_factory=list)

    @property
    def scale(self):
        """The first vector (time, frequency or, for an operating point, the first node)."""
        return self.vectors[0]

    def names(self):
        return [vector.name for vector in self.vectors]

    def vector(self, name):
        """The vector called name, case-insensitive; v(n) and n are one name. A bare name also finds
        i(name), which is how ngspice writes a `let` vector of type current."""
        key = _key(name)
        bare = key == name.strip().lower() and not key.startswith("i(")
        hits = [v for v in self.vectors if _key(v.name) == key or bare and v.name.lower() == f"i({key})"]
        if len(hits) != 1:
            what = "no vector" if not hits else f"{len(hits)} vectors ({', '.join(v.name for v in hits)})"
            raise RawFileError(f"{self.path}: plot '{self.name}' has {what} named {name!r}; it has: {', '.join(self.names())}")
        return hits[0]

    def __getitem__(self, name):
        return self.vector(name).data

    def finite(self, *names):
        """{name: data} of the named vectors, each checked finite at every point (design review
        W1, W2): a NaN or an infinity anywhere raises RawFileError naming the vector and this
        file. The posts read their vectors through this, so that no comparison, max() or
        interpolation meets a NaN and reads it as a pass."""
        found = {}
        for name in names:
            vector = self.vector(name)
            bad = np.flatnonzero(~np.isfinite(vector.data))
            if len(bad):
                called = vector.name if vector.name == name else f"{vector.name} (read as {name!r})"
                raise RawFileError(f"{self.path}: plot '{self.name}': vector {called} is not finite at "
                                   f"{len(bad)} of its {len(vector.data)} points (first: point {bad[0]}, "
                                   f"{vector.data[bad[0]]})")
            found[name] = vector.data
        return found


class _Cursor:
    """Reads lines from the bytes of a raw file and knows whether each line was complete."""

    def __init__(self, path, data):
        self.path, self.data, self.pos = path, data, 0

    def at_end(self):
        return not self.data[self.pos:].strip()

    def line(self, where):
        """The next line without its newline; a missing or unterminated line means a truncated file."""
        end = self.data.find(b"\n", self.pos)
        if end < 0:
            raise RawFileError(f"{self.path}: truncated: the file ends inside {where}")
        text = self.data[self.pos:end].decode("utf-8", "replace").rstrip("\r")
        self.pos = end + 1
        return text

    def error(self, text):
        return RawFileError(f"{self.path}: {text}")


def _header(cursor):
    """Header fields of one plot, up to and including its "Variables:" line."""
    fields, text = {}, ""
    while not text.strip():
        text = cursor.line("a plot header")
    while True:
        key, colon, value = text.partition(":")
        key = key.strip().lower()
        if not colon:
            raise cursor.error(f"malformed header line {text!r}")
        if key == "variables":
            if value.strip():
                raise cursor.error(f"malformed header: text after 'Variables:' ({value.strip()!r})")
            break
        if key in ("values", "binary"):
            raise cursor.error(f"malformed header: '{text.strip()}' comes before any 'Variables:' list")
        if key == "dimensions":
            raise cursor.error("multi-dimensional plots ('Dimensions:') are not read here")
        if key in HEADER_KEYS:
            if key in fields:
                raise cursor.error(f"malformed header: '{key}' given twice in one plot")
            fields[key] = value.strip()
        elif key not in REPEATED_KEYS:
            raise cursor.error(f"malformed header line {text!r}")
        text = cursor.line("a plot header")
    missing = [key for key in HEADER_KEYS[2:] if key not in fields]
    if missing:
        raise cursor.error(f"malformed header: no {', '.join(missing)}")
    for key in ("no. variables", "no. points"):
        if not re.fullmatch(r"\d+", fields[key]):
            raise cursor.error(f"malformed header: '{key}' is {fields[key]!r}")
    flags = fields["flags"].lower().split()
    unknown = [flag for flag in flags if flag not in ("real", "complex", "padded")]
    if unknown:
        raise cursor.error(f"unknown flags {' '.join(unknown)!r} in plot '{fields['plotname']}'")
    if sorted({"real", "complex"} & set(flags)) not in (["real"], ["complex"]):
        raise cursor.error(f"flags {fields['flags']!r} say neither real nor complex, or both")
    return fields


def _variables(cursor, count, plotname):
    """(name, type) of each entry of the "Variables:" list."""
    found = []
    for index in range(count):
        text = cursor.line("the Variables: list")
        words = text.split()
        if len(words) < 3 or words[0] != str(index):
            raise cursor.error(f"plot '{plotname}': 'Variables:' has {index} of its {count} entries; then {text!r}")
        for word in words[3:]:
            name, equals, _ = word.partition("=")
            if name == "dims":
                raise cursor.error(f"plot '{plotname}': vector {words[1]} has its own dimensions, which are not read here")
            if not equals or name not in VARIABLE_PARAMS:
                raise cursor.error(f"plot '{plotname}': unknown parameter {word!r} of vector {words[1]}")
        found.append((words[1], words[2]))
    return found


def _number(cursor, text, complex_, where):
    try:
        if complex_:
            real, comma, imag = text.strip().partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imag))
        return float(text)
    except ValueError:
        raise cursor.error(f"malformed value {text.strip()!r} at {where}") from None


def _binary(cursor, points, count, complex_, plotname):
    width = 16 if complex_ else 8
    size = points * count * width
    block = cursor.data[cursor.pos:cursor.pos + size]
    if len(block) < size:
        whole = len(block) // (count * width)
        raise cursor.error(f"truncated: plot '{plotname}' holds {whole} whole points (of {points}) "
                           f"and {len(block) - whole * count * width} more bytes")
    cursor.pos += size
    values = np.frombuffer(block, dtype="<f8").reshape(points, count, 2 if complex_ else 1)
    return values[..., 0] + 1j * values[..., 1] if complex_ else values[..., 0].copy()


def _ascii(cursor, points, count, complex_, plotname):
    values = np.zeros((points, count), dtype=complex if complex_ else float)
    where = f"plot '{plotname}'"
    for point in range(points):
        text = ""
        while not text.strip():
            if cursor.at_end():
                raise cursor.error(f"truncated: {where} holds {point} points (of {points})")
            text = cursor.line(f"point {point} of {where}")
        words = text.split()
        if len(words) != 2 or words[0] != str(point):
            raise cursor.error(f"{where}: point {point} begins with {text!r}")
        values[point, 0] = _number(cursor, words[1], complex_, f"point {point} of {where}")
        for index in range(1, count):
            text = cursor.line(f"point {point} of {where}")
            if not text.strip():
                raise cursor.error(f"truncated: {where}, point {point} has {index} of {count} values")
            values[point, index] = _number(cursor, text, complex_, f"point {point} of {where}")
    return values


def read(path):
    """Every plot in the raw file at path, in file order."""
    try:
        with open(path, "rb") as stream:
            cursor = _Cursor(str(path), stream.read())
    except OSError as error:
        raise RawFileError(f"{path}: cannot read: {error.strerror}") from None
    if cursor.at_end():
        raise cursor.error("empty file")
    plots = []
    while not cursor.at_end():
        fields = _header(cursor)
        count, points = int(fields["no. variables"]), int(fields["no. points"])
        if count < 1:
            raise cursor.error(f"plot '{fields['plotname']}' has no variables")
        complex_ = "complex" in fields["flags"].lower().split()
        names = _variables(cursor, count, fields["plotname"])
        block = cursor.line("the line after 'Variables:'").strip()
        if block not in ("Binary:", "Values:"):
            raise cursor.error(f"plot '{fields['plotname']}': after its {count} variables comes {block!r}, "
                               "not 'Binary:' or 'Values:'")
        read_block = _binary if block == "Binary:" else _ascii
        values = read_block(cursor, points, count, complex_, fields["plotname"])
        plot = Plot(str(path), fields.get("title", ""), fields.get("date", ""), fields["plotname"], fields["flags"])
        plot.vectors = [Vector(name, kind, values[:, index]) for index, (name, kind) in enumerate(names)]
        plots.append(plot)
    return plots


def read_plot(path, kind):
    """The one plot of this kind ("op", "ac", "noise", "tran") in the raw file at path."""
    wanted = KINDS[kind].lower()
    plots = read(path)
    chosen = [plot for plot in plots if plot.name.lower().startswith(wanted)]
    if len(chosen) != 1:
        raise RawFileError(f"{path}: {len(chosen)} plots named '{KINDS[kind]}' (want one); "
                           f"the file has: {', '.join(plot.name for plot in plots)}")
    return chosen[0]
