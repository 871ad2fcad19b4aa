"""grenlo.rawfile on real ngspice output, binary and ASCII: contents, lookup, and every way to fail."""

import numpy as np
import pytest

from grenlo.rawfile import RawFileError, read, read_plot

DECK = """raw file test: an RC low-pass, a probe inside a subcircuit
.subckt stage a b
vlna a m 0
r1 m b 1k
.ends
V1 in 0 dc 1 ac 1 pulse(0 1 1n 1n 1n 5n 10n)
X1 in out stage
C1 out 0 1p
.control
set num_threads=1
op
let ilna = i(v.x1.vlna)
write op.raw ilna v(out)
ac dec 5 1e7 1e10
write ac.raw frequency v(in) v(out)
tran 0.1n 20n
write tran.raw time v(out) i(v1) i(v.x1.vlna)
set filetype=ascii
write tran_a.raw time v(out) i(v1) i(v.x1.vlna)
setplot ac1
write ac_a.raw frequency v(in) v(out)
set appendwrite
setplot tran1
write ac_a.raw time v(out)
.endc
.end
"""


@pytest.fixture
def raws(ngspice):
    return ngspice(DECK)


def test_binary_and_ascii_agree(raws):
    binary, text = read_plot(raws / "tran.raw", "tran"), read_plot(raws / "tran_a.raw", "tran")
    assert binary.names() == text.names() == ["time", "v(out)", "i(v1)", "i(v.x1.vlna)"]
    assert len(binary["time"]) > 20
    for name in binary.names():
        np.testing.assert_allclose(binary[name], text[name], rtol=1e-12, atol=1e-30)
    assert binary["out"][-1] == pytest.approx(text["v(out)"][-1])


def test_complex_and_multiple_plots(raws):
    plots = read(raws / "ac_a.raw")
    assert [plot.name for plot in plots] == ["AC Analysis", "Transient Analysis"]
    ac, ac_binary = plots[0], read_plot(raws / "ac.raw", "ac")
    assert np.iscomplexobj(ac["v(out)"]) and np.iscomplexobj(ac_binary["V(OUT)"])
    np.testing.assert_allclose(ac["v(out)"], ac_binary["out"], rtol=1e-12)
    corner = 1 / (2 * np.pi * 1e3 * 1e-12)
    gain = np.interp(corner, ac["frequency"].real, np.abs(ac["v(out)"]))
    assert gain == pytest.approx(2**-0.5, rel=0.02)


def test_lookup(raws):
    op = read_plot(raws / "op.raw", "op")
    assert op.vector("ilna").name == "i(ilna)"  # ngspice writes a `let` of type current as i(name)
    assert op["ILNA"][0] == pytest.approx(0.0, abs=1e-12)
    tran = read_plot(raws / "tran.raw", "tran")
    assert tran.vector("I(V.X1.VLNA)").name == "i(v.x1.vlna)"
    np.testing.assert_array_equal(tran["i(v.x1.vlna)"], -tran["i(v1)"])
    with pytest.raises(RawFileError, match=r"no vector named 'v\(in\)'"):
        tran["v(in)"]
    assert tran.vector("v1").name == "i(v1)"  # a bare name also finds i(name)
    assert read_plot(raws / "tran_a.raw", "tran").vector("out").name == "v(out)"
    with pytest.raises(RawFileError, match="0 plots named 'AC Analysis'"):
        read_plot(raws / "tran.raw", "ac")


def cut(source, target, keep):
    data = source.read_bytes()
    target.write_bytes(data[:keep(data)])
    return target


@pytest.mark.parametrize("name", ["tran.raw", "tran_a.raw"])
def test_truncated_files_fail(raws, name):
    """A file that ends early, in the middle of a record or at a record's end, fails to read."""
    whole = raws / name
    assert read(whole)
    for label, keep in [("partial record", lambda data: len(data) - 5), ("lost points", lambda data: len(data) * 3 // 4),
                        ("header only", lambda data: data.index(b"Variables:"))]:
        short = cut(whole, raws / f"short_{label.replace(' ', '_')}_{name}", keep)
        with pytest.raises(RawFileError, match="truncated"):
            read(short)


def test_truncated_at_record_boundary_fails(raws):
    """Exactly one whole point missing (binary: 4 values of 8 bytes; ASCII: the last record)."""
    short = cut(raws / "tran.raw", raws / "one_short.raw", lambda data: len(data) - 4 * 8)
    with pytest.raises(RawFileError, match="truncated"):
        read(short)
    text = (raws / "tran_a.raw").read_text()
    last = text.rindex("\n ", 0, len(text) - 2)
    (raws / "one_short_a.raw").write_text(text[:last + 1])
    with pytest.raises(RawFileError, match="truncated"):
        read(raws / "one_short_a.raw")


@pytest.mark.parametrize("old, new, message", [
    (b"No. Points:", b"No. Pts:", "malformed header"),
    (b"Flags: real", b"Flags: real fancy", "unknown flags"),
    (b"\t2\ti(v1)\tcurrent\n", b"", "'Variables:' has 2 of its 4 entries"),
    (b"No. Variables: 4", b"No. Variables: four", "malformed header"),
    (b"Plotname: Transient Analysis\n", b"", "no plotname"),
])
def test_malformed_headers_fail(raws, old, new, message):
    for name in ("tran.raw", "tran_a.raw"):
        data = (raws / name).read_bytes()
        assert old in data
        (raws / "bad.raw").write_bytes(data.replace(old, new, 1))
        with pytest.raises(RawFileError, match=message):
            read(raws / "bad.raw")


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read(tmp_path / "empty.raw")
