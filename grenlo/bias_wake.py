"""Post script of the bias_wake bench: python3 -m grenlo.bias_wake.

Reads bias_wake.raw in $SIGNOFF_DIR (the generator alone, its outputs loaded as in the LNA, EN
rising once) and prints settle_us, the time from EN's edge (its crossing of half its final level)
to the last exit of the generator's supply current from the 2 % band around its final value, the
mean of the last 2 us of the 8 us run (grenlo.settle: a drift over 0.5 % or a short run fails).
It also prints that final current (igen_ua) and the outputs' final values (vbias_mv, vcas_mv,
vbp_mv). Any failure prints a message on stderr, no figure, and exits 1.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import CheckError, GrenloError, settle
from .rawfile import read_plot

IGEN_MIN = 1e-6  # A: a final supply current below this is a generator that never started


def figures(tran):
    """{name: value} from the transient plot of bias_wake.raw."""
    t, igen, en = tran["time"], tran["igen"], tran["en"]
    settle.check_run(t)
    t_edge = settle.rising_edge(t, en, 0.5 * float(np.max(en)))
    final = settle.final_value(t, igen, name="I(VDD)")
    if not final >= IGEN_MIN:
        raise CheckError("started", f"the final supply current, {final * 1e6:.4g} uA, is below "
                                    f"{IGEN_MIN * 1e6:g} uA: the generator did not start")
    out = {"settle_us": settle.settling_time(t, igen, t_edge, final) * 1e6, "igen_ua": final * 1e6}
    for name in ("vbias", "vcas", "vbp"):
        out[f"{name}_mv"] = settle.final_value(t, tran[name], name=name) * 1e3
    return out


def main(argv=None, env=None):
    env = os.environ if env is None else env
    try:
        if not env.get("SIGNOFF_DIR"):
            raise GrenloError("$SIGNOFF_DIR is not set")
        found = figures(read_plot(Path(env["SIGNOFF_DIR"]) / "bias_wake.raw", "tran"))
    except (GrenloError, KeyError) as error:
        print(f"bias_wake: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
