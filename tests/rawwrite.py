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


def place_nan(path, name, at=None):
    """Rewrite the one-plot raw file at path (binary) with a NaN in its vector called name (found
    as grenlo.rawfile finds it: 'ilna' finds i(ilna)): at index `at`, or by default in the middle of
    the vector, or, with `at` a float and the plot a transient, at the first time at or after it.
    Returns the vector's name as the file spells it."""
    from grenlo.rawfile import KINDS as READ_KINDS, read

    (plot,) = read(path)
    kind = next(key for key, title in READ_KINDS.items() if plot.name.lower().startswith(title.lower()))
    vector = plot.vector(name)
    data = vector.data.copy()
    if at is None:
        index = len(data) // 2
    elif isinstance(at, float):
        index = int(np.searchsorted(np.real(plot.scale.data), at))
    else:
        index = at
    data[index] = np.nan
    write_raw(path, kind, {v.name: data if v is vector else v.data for v in plot.vectors}, title=plot.title)
    return vector.name
