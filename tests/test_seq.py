"""grenlo.seq: the parser of the sequencer bench's output, and the bench on the RTL."""

import shutil
from pathlib import Path

import pytest

from grenlo import GrenloError, seq

ROOT = Path(__file__).resolve().parent.parent
GOOD = "FAIL 10 ns [case] ignored by the parser\nfailures = 0\nunknown_outputs = 3\n"


def test_good_output_gives_both_counts():
    assert seq.parse(GOOD, 0) == {"failures": 0, "unknown_outputs": 3}


@pytest.mark.parametrize("text", ["failures = 0\n", "unknown_outputs = 0\n", ""])
def test_missing_line_fails(text):
    with pytest.raises(GrenloError, match="no line"):
        seq.parse(text, 0)


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 2.5", "failures ="])
def test_unparsed_line_fails(line):
    with pytest.raises(GrenloError, match="unparsed"):
        seq.parse(f"{line}\nunknown_outputs = 0\n", 0)


def test_repeated_line_fails():
    with pytest.raises(GrenloError, match="twice"):
        seq.parse(GOOD + "failures = 0\n", 0)


@pytest.mark.parametrize("code", [1, 2, -11])
def test_nonzero_exit_fails_even_with_both_lines(code):
    with pytest.raises(GrenloError, match="exited"):
        seq.parse(GOOD, code)


def test_compile_error_prints_no_figure(tmp_path, capsys):
    """A broken RTL file: iverilog fails, main returns 1 and prints no figure."""
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl/grenlo_seq_tb.sv", tmp_path / "rtl")
    (tmp_path / "rtl/grenlo_seq.sv").write_text("module grenlo_seq (input logic clk;\nendmodule\n")
    assert seq.main({"SIGNOFF_DIR": str(tmp_path / "run")}, tmp_path) == 1
    out = capsys.readouterr()
    assert "=" not in out.out and "iverilog failed" in out.err


def test_bench_passes_on_the_rtl(tmp_path, capsys):
    assert seq.main({"SIGNOFF_DIR": str(tmp_path)}, ROOT) == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["failures = 0", "unknown_outputs = 0"]


def copy_rtl(tmp_path):
    """A copy of the project's RTL under tmp_path/tree, for a planted bug."""
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "rtl", tree / "rtl")
    return tree


def test_rdy_default_slip_fails_the_bench(tmp_path, capsys):
    """tests/faults/seq_rdy_default_slip.patch (RDY_CYCLES' default 32 -> 31) applied to a copy: the
    bench, which takes the RTL's defaults and expects 32 clocks, counts failures (design review W10)."""
    import subprocess

    tree = copy_rtl(tmp_path)
    patch = (ROOT / "tests/faults/seq_rdy_default_slip.patch").read_text()
    subprocess.run(["patch", "-p1", "--fuzz=0"], input=patch, text=True, cwd=tree, check=True, capture_output=True)
    assert seq.main({"SIGNOFF_DIR": str(tmp_path / "run")}, tree) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["failures"]) > 0
    assert "rdy rose 31 clock edges after en" in (tmp_path / "run/seq.log").read_text()


def test_rising_edge_launch_gives_runts(tmp_path, capsys):
    """Deliberate test bug, applied to a copy of the RTL only: the registers back on the rising edge,
    as before design review W11. rx_on from the radio's flop then cuts en, pchg and rdy on the edge
    that raises them, and the bench's minimum pulse width check reads runts of 0.05 to 30 ns."""
    tree = copy_rtl(tmp_path)
    source = tree / "rtl/grenlo_seq.sv"
    text = source.read_text()
    assert text.count("always_ff @(negedge clk or negedge clr_n)") == 1
    source.write_text(text.replace("always_ff @(negedge clk or negedge clr_n)", "always_ff @(posedge clk or negedge clr_n)"))
    assert seq.main({"SIGNOFF_DIR": str(tmp_path / "run")}, tree) == 0
    assert int(capsys.readouterr().out.split("\n")[0].split(" = ")[1]) > 0
    log = (tmp_path / "run/seq.log").read_text()
    assert "shortest high pulse of en, pchg and rdy: 0.050 ns" in log
