"""Recorded sweep of step 2 of the generator's sizing (design review P1): the LNA's restoring gate
voltage at each MOS corner x 3 temperatures x 3 supplies, typical passives, and the generator's
own VBIAS at the same point. Writes design/vrestore.csv.

Run from the project's root after `make netlists`: `make sweep`, or
    python3 design/sweep_vrestore.py [--netlists build/netlists] [--out design/vrestore.csv]
The models are the kit's sections under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models (mos_tt, ss,
ff, sf, fs with res_typ and cap_typ); the method is grenlo/vrestore.py, which the track bench also
uses. Decks, logs and raw files go to build/sweep/ (--work).
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from grenlo import GrenloError, vrestore  # noqa: E402

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
CELLS = ("grenlo_bias", "grenlo_lna", "grenlo_mixload")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--netlists", default="build/netlists", help="folder of the cells' netlists (make netlists)")
    parser.add_argument("--out", default="design/vrestore.csv")
    parser.add_argument("--work", default="build/sweep", help="folder for the decks, logs and raw files")
    args = parser.parse_args(argv)
    netlists = [ROOT / args.netlists / f"{cell}.spice" for cell in CELLS]
    missing = [str(path) for path in netlists if not path.is_file()]
    if missing:
        print(f"sweep_vrestore: missing netlists {', '.join(missing)}: run make netlists", file=sys.stderr)
        return 1
    work = ROOT / args.work
    rows = []
    try:
        with vrestore.Session(work / "tt_ref", vrestore.header("tt"), netlists, ROOT) as session:
            target, vbias_ref = vrestore.target_gain(session)
        print(f"target gain {target:.4f} dB (tt, 27 C, 1.2 V, generator VBIAS {vbias_ref * 1e3:.2f} mV)")
        for process in PROCESSES:
            with vrestore.Session(work / process, vrestore.header(process), netlists, ROOT) as session:
                for (temp, vdd), (vr, vb) in vrestore.sweep(session, target).items():
                    rows.append((process, temp, vdd, vr * 1e3, vb * 1e3))
                    print(f"{process} {temp:g} C {vdd:g} V: vrestore {vr * 1e3:.2f} mV, vbias {vb * 1e3:.2f} mV, "
                          f"diff {(vb - vr) * 1e3:+.2f} mV")
    except GrenloError as error:
        print(f"sweep_vrestore: {error}", file=sys.stderr)
        return 1
    out = ROOT / args.out
    lines = [f"# written by design/sweep_vrestore.py (make sweep: python3 design/sweep_vrestore.py): "
             f"the LNA's restoring gate voltage with typical passives; target gain {target:.4f} dB at tt 27 C 1.2 V "
             f"(generator VBIAS {vbias_ref * 1e3:.2f} mV there); bisection {vrestore.ITERATIONS} steps over "
             f"VBIAS +/- {vrestore.HALF_WIDTH * 1e3:g} mV",
             "process,temp_c,vdd_v,vrestore_mv,vbias_mv,diff_mv"]
    lines += [f"{p},{t:g},{v:g},{vr:.2f},{vb:.2f},{vb - vr:+.2f}" for p, t, v, vr, vb in rows]
    out.write_text("\n".join(lines) + "\n")
    worst = max(rows, key=lambda row: abs(row[4] - row[3]))
    print(f"wrote {args.out}: max |vbias - vrestore| = {abs(worst[4] - worst[3]):.2f} mV at {worst[0]} {worst[1]:g} C {worst[2]:g} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
