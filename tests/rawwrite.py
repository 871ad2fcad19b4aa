"""A small writer of ngspice raw files, in ngspice's own layout, for tests that need a waveform
that no simulation gives exactly (an overshoot with a known last exit, a drift, a reversed sign)."""

import numpy as np

KINDS = {"op": "Operating Point", "ac": "AC Analysis", "noise": "Noise Spectral Density Curves",
         "tran": "Transient Analysis"}


def write_raw(path, kind, vectors, binary=True, title="grenlo test"):
    """Write one plot of this kind to path; vectors is {name: values}, the first one the scale.
    A name written i(...) gets the type current, time and frequency their own, others voltage."""
    names = list(vectors)
    data = [np.atleast_1d(np.asarray(vectors[name])) for name in names]
    complex_ = any(np.iscomplexobj(d) for d in data)
    points = len(data[0])
    assert all(len(d) == points for d in data)
    types = ["current" if n.lower().startswith("i(") else n if n in ("time", "frequency") else "voltage" for n in names]
    head = [f"Title: {title}", "Date: Mon Jan  1 00:00:00  2026", f"Plotname: {KINDS[kind]}",
            f"Flags: {'complex' if complex_ else 'real'}", f"No. Variables: {len(names)}", f"No. Points: {points}",
            "Variables:"] + [f"\t{i}\t{n}\t{t}" for i, (n, t) in enumerate(zip(names, types))]
    table = np.stack([d.astype(complex if complex_ else float) for d in data], axis=1)
    with open(path, "wb") as stream:
        if binary:
            stream.write(("\n".join(head) + "\nBinary:\n").encode())
            if complex_:
                stream.write(np.stack([table.real, table.imag], axis=2).astype("<f8").tobytes())
            else:
                stream.write(table.astype("<f8").tobytes())
        else:
            lines = head + ["Values:"]
            for p, row in enumerate(table):
                text = [f"{x.real:.15e},{x.imag:.15e}" if complex_ else f"{x:.15e}" for x in row]
                lines += [f" {p}\t{text[0]}"] + [f"\t{x}" for x in text[1:]] + [""]
            stream.write(("\n".join(lines) + "\n").encode())
    return path
