"""Grenlo measurements: raw-file reading and the figures that sign-off judges."""


class GrenloError(Exception):
    """A measurement that cannot give a trustworthy figure."""


class CheckError(GrenloError):
    """A named check on a run failed; the run must print no figure."""

    def __init__(self, check, text):
        super().__init__(f"check {check} failed: {text}")
        self.check = check


def spice_lines(text, where="netlist"):
    """SPICE lines with '+' continuations joined and blank and comment lines dropped, in order."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise GrenloError(f"{where}: a continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines
