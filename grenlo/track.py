"""The track command bench: how far the generator's VBIAS lies from the LNA's restoring voltage.

    python3 -m grenlo.track      (run by signoff at each corner, from the project's root)

At the corner's MOS process it bisects, with typical passives, the forced gate voltage that
restores the gain of tt, 27 C, 1.2 V (grenlo/vrestore.py, the method of design/sweep_vrestore.py),
at -40/27/85 C x 1.08/1.2/1.32 V, and reads the generator's own VBIAS at each point. The reference
gain is simulated here too, with the tt sections: benches share no results. The decks are the
signoff header ($SIGNOFF_HEADER) with its MOS, resistor and capacitor sections set as each run
needs, and the cells ($SIGNOFF_NETLIST). Prints:

    track_mv          max |VBIAS - Vrestore| over the 9 points (design review F8)
    track_offset_mv   VBIAS - Vrestore, signed, at that worst point
    passive_gain_db   at 27 C, 1.2 V and the gate at its restoring voltage: the gain with the
                      corner's own resistor and capacitor sections minus the gain with typical ones
                      (the spread that the passives add, which the generator does not see, P1)
    vrestore_mv, vbias_mv   at 27 C, 1.2 V

and exits 1, with no figure, if a simulation or a bisection fails.
"""

import os
import sys
from pathlib import Path

from . import GrenloError, corners, vrestore
from .post import emit

REQUIRED = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS")
NOMINAL = (27.0, 1.2)  # deg C, V: where passive_gain_db is taken


def label(temp, vdd):
    return f"temp={temp:g} vdd={vdd:g}"


def figures(offsets_mv):
    """track_mv and track_offset_mv from {label: VBIAS - Vrestore in mV}, and the worst label."""
    magnitude, signed, where = corners.abs_worst(offsets_mv)
    return {"track_mv": magnitude, "track_offset_mv": signed}, where


def run(env, root):
    missing = [name for name in REQUIRED if not env.get(name)]
    if missing:
        raise GrenloError(f"${', $'.join(missing)} not set: grenlo.track runs as a signoff command bench")
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    netlists = [env["SIGNOFF_NETLIST"]]
    with vrestore.Session(folder / "reference", vrestore.retarget(header, process="tt", res="typ", cap="typ"),
                          netlists, root) as session:
        target, _ = vrestore.target_gain(session)
    with vrestore.Session(folder / "typical", vrestore.retarget(header, res="typ", cap="typ"), netlists, root) as session:
        points = vrestore.sweep(session, target)
        vr_nominal, vb_nominal = points[NOMINAL]
        gain_typical = session.evaluate(*NOMINAL, vr_nominal).gain_db
    with vrestore.Session(folder / "own", vrestore.retarget(header), netlists, root) as session:
        gain_own = session.evaluate(*NOMINAL, vr_nominal).gain_db
    offsets = {label(temp, vdd): (vb - vr) * 1e3 for (temp, vdd), (vr, vb) in points.items()}
    found, where = figures(offsets)
    for (temp, vdd), (vr, vb) in points.items():
        print(f"note: {label(temp, vdd)}: vrestore {vr * 1e3:.2f} mV, vbias {vb * 1e3:.2f} mV, "
              f"offset {(vb - vr) * 1e3:+.2f} mV", file=sys.stderr)
    print(f"note: worst at {where}; target gain {target:.4f} dB", file=sys.stderr)
    return found | {"passive_gain_db": gain_own - gain_typical, "vrestore_mv": vr_nominal * 1e3,
                    "vbias_mv": vb_nominal * 1e3}


def main(env=None, root=None):
    env = os.environ if env is None else env
    root = Path.cwd() if root is None else Path(root)
    return emit("grenlo.track", env, lambda: run(env, root), errors=(GrenloError, OSError))


if __name__ == "__main__":
    sys.exit(main())
