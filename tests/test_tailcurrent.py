# ---- test_tailcurrent.py: the mixer load's tail current post ----

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from grenlo import tailcurrent
from grenlo.tailcurrent import TailError

ROOT = Path(__file__).parents[1]
CASE = Path(__file__).parent / "cases" / "mixload"


def case_texts():
    return (CASE / "cells.spice").read_text(), (CASE / "mixload_op.txt").read_text()


# ---- Known answers

def test_fingers_are_the_tail_to_ground_devices():
    """X0, X1, X6 (continued line) and X7 join tail to VSS; pair fingers, the dummy, the diode, the
    resistor and X9 (gate on tail) are left out."""
    fingers = tailcurrent.tail_fingers(case_texts()[0])
    assert sorted(fingers) == ["x0", "x1", "x6", "x7"]
    assert fingers["x0"] == ("vss", "nb", "tail")


def test_sum_of_four_fingers_in_both_orientations():
    """100 + 150 + 120 + 130 uA = 500 uA. Taking ide for the source-first fingers (sdint = -1) as
    the netlist's drain current would give 60 uA; adding the pair's fingers, 1000 uA."""
    figures = tailcurrent.tail_figures(*case_texts())
    assert figures["itail_ua"] == pytest.approx(500.0, abs=1e-9)
    assert figures["tail_fingers"] == 4
    assert figures["tail_margin_mv"] == pytest.approx(140.0, abs=1e-9)


def test_orientation_of_one_finger():
    """A finger drawn source-first reads its tail current from ise when PSP keeps the netlist's
    order, and from ide when it swaps (sdint = -1)."""
    values = {"ide": -2e-4, "ise": 2e-4, "sdint": 1.0, "vds": -0.3, "vdss": 0.1}
    assert tailcurrent.finger_current("x0", ("vss", "nb", "tail"), values) == pytest.approx(2e-4)
    values = {"ide": 2e-4, "ise": -2e-4, "sdint": -1.0, "vds": 0.3, "vdss": 0.1}
    assert tailcurrent.finger_current("x0", ("vss", "nb", "tail"), values) == pytest.approx(2e-4)
    assert tailcurrent.finger_current("x1", ("tail", "nb", "vss"), values) == pytest.approx(-2e-4)


def test_post_against_a_probe(tmp_path):
    """The bench's own deck on a load whose pair feeds TAIL through a 0 V probe: the post's sum over
    four fingers (two source-first) equals the probe's current within 1e-5 of it (show prints six
    digits a finger)."""
    program = shutil.which("ngspice")
    assert program, "ngspice is not on PATH"
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "$PDK_ROOT is not set"
    models = Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/models"
    osdi = sorted((Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    assert osdi, "no OSDI models in the kit"
    (tmp_path / ".spiceinit").write_text("set ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi))
    (tmp_path / "cells.spice").write_text((CASE / "probe.spice").read_text())
    bench = (ROOT / "benches" / "mixload_cin.sp").read_text()
    bench = bench.replace(".include benches/mixer_cm.spice", f".include {ROOT / 'benches' / 'mixer_cm.spice'}")
    bench = bench.replace("print vtail_mv vin_mv idd_ua\n",
                          "print vtail_mv vin_mv idd_ua\nlet iprobe_ua = i(v.xdut.vprobe) * 1e6\nprint iprobe_ua\n")
    assert "iprobe_ua" in bench
    header = "\n".join([f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerRES.lib res_typ",
                        f".lib {models}/cornerCAP.lib cap_typ", ".temp 27", ".param vdd=1.2", ".include cells.spice"])
    title, rest = bench.split("\n", 1)
    (tmp_path / "deck.sp").write_text(f"{title}\n{header}\n{rest}")
    done = subprocess.run([program, "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    probe = float(re.search(r"^iprobe_ua = (\S+)", done.stdout, re.M).group(1))
    figures = tailcurrent.tail_figures((tmp_path / "cells.spice").read_text(), (tmp_path / "mixload_op.txt").read_text())
    assert figures["tail_fingers"] == 4
    assert probe > 100
    assert figures["itail_ua"] == pytest.approx(probe, rel=1e-5)


# ---- Inputs that must fail

def test_missing_finger_in_the_operating_point_fails():
    netlist, show = case_texts()
    show = show.replace("n.xdut.x6.nsg13_lv_nm", "n.xdut.x66.nsg13_lv_n")
    with pytest.raises(TailError, match="x6 is not in the operating point"):
        tailcurrent.tail_figures(netlist, show)


def test_missing_parameter_fails():
    netlist, show = case_texts()
    show = re.sub(r"^ +ise .*\n", "", show, count=1, flags=re.M)
    with pytest.raises(TailError, match="has no ise"):
        tailcurrent.tail_figures(netlist, show)


def test_garbled_value_fails():
    netlist, show = case_texts()
    show = show.replace("0.000150", "0.0001#0", 1)
    with pytest.raises(TailError, match="not a number"):
        tailcurrent.tail_figures(netlist, show)


def test_short_row_fails():
    netlist, show = case_texts()
    show = show.replace("        vds              0.310000              0.310000\n", "        vds              0.310000\n", 1)
    with pytest.raises(TailError, match="1 values for 2 devices"):
        tailcurrent.tail_figures(netlist, show)


def test_netlist_without_tail_fingers_fails():
    netlist, show = case_texts()
    netlist = re.sub(r"^X[0167] .*\n(\+.*\n)?", "", netlist, flags=re.M)
    with pytest.raises(TailError, match="joins tail to vss"):
        tailcurrent.tail_figures(netlist, show)


def test_netlist_without_the_cell_fails():
    netlist, show = case_texts()
    with pytest.raises(TailError, match="no .subckt"):
        tailcurrent.tail_figures(netlist.replace("grenlo_mixload", "grenlo_other"), show)
    with pytest.raises(TailError, match="no .ends"):
        tailcurrent.tail_figures(netlist.replace(".ends", ""), show)


def test_bad_orientation_flag_fails():
    netlist, show = case_texts()
    show = show.replace("      sdint                     1                    -1\n", "      sdint                     0                    -1\n")
    with pytest.raises(TailError, match="sdint = 0"):
        tailcurrent.tail_figures(netlist, show)


def test_main_without_its_files_prints_no_figure(tmp_path, capsys):
    (tmp_path / "cells.spice").write_text((CASE / "cells.spice").read_text())
    assert tailcurrent.main({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt"}) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "mixload_op.txt" in captured.err
    assert tailcurrent.main({}) == 1


def test_main_prints_the_figures(tmp_path, capsys):
    for name in ("cells.spice", "mixload_op.txt"):
        (tmp_path / name).write_text((CASE / name).read_text())
    assert tailcurrent.main({"SIGNOFF_DIR": str(tmp_path)}) == 0
    assert "itail_ua = 500\n" in capsys.readouterr().out
