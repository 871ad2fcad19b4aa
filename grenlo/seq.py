"""The seq command bench: the wake sequencer's self-checking Icarus bench.

    python3 -m grenlo.seq      (run by signoff once, no corners, from the project's root)

Compiles rtl/grenlo_seq.sv with its bench rtl/grenlo_seq_tb.sv (iverilog -g2012) into $SIGNOFF_DIR,
or into build/seq/bench when run alone, runs it with vvp (log in seq.log there) and prints

    failures          checks of the bench that failed (row seq_bench)
    unknown_outputs   samples of en, pchg or rdy at X or Z after the reset (row seq_reset)

and echoes the bench's FAIL lines and its shortest high pulse of en, pchg and rdy (design review
W11; each pulse under half a clock is a failure) as notes on stderr.

It exits 1, with no figure, on a compile error, a crash or a non-zero exit of vvp (the bench
ends a run that hangs with $fatal, by a limit of simulated time and of output events in one time
step, never by seconds), or when either line is missing, repeated or not an integer count.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import GrenloError
from .post import emit

SOURCES = ("rtl/grenlo_seq.sv", "rtl/grenlo_seq_tb.sv")
FIGURES = ("failures", "unknown_outputs")
FALLBACK = Path("build/seq/bench")


def parse(text, returncode):
    """The figures from the bench's output, or GrenloError for a failed run or a missing or unparsed line."""
    if returncode != 0:
        raise GrenloError(f"vvp exited with {returncode}")
    found = {}
    for line in text.splitlines():
        name, sep, value = line.partition("=")
        name = name.strip()
        if not sep or name not in FIGURES:
            continue
        if not re.fullmatch(r"\s*\d+\s*", value):
            raise GrenloError(f"unparsed line: {line.strip()!r}")
        if name in found:
            raise GrenloError(f"{name} printed twice")
        found[name] = int(value)
    if missing := [name for name in FIGURES if name not in found]:
        raise GrenloError(f"no line for {', '.join(missing)} in the bench's output")
    return found


def run(env, root):
    folder = Path(env["SIGNOFF_DIR"]) if env.get("SIGNOFF_DIR") else root / FALLBACK
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "grenlo_seq_tb.vvp"
    sources = [str(root / source) for source in SOURCES]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise GrenloError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "seq.log").write_text(done.stdout + done.stderr)
    for line in done.stdout.splitlines():
        if line.startswith(("FAIL", "shortest high pulse")):
            print(f"note: {line}", file=sys.stderr)
    if done.returncode != 0:
        print(done.stdout[-2000:] + done.stderr[-2000:], file=sys.stderr)
    return parse(done.stdout, done.returncode)


def main(env=None, root=None):
    env = os.environ if env is None else env
    root = Path.cwd() if root is None else Path(root)
    return emit("grenlo.seq", env, lambda: run(env, root), errors=(GrenloError, OSError))


if __name__ == "__main__":
    sys.exit(main())
