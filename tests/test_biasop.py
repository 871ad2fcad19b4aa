# ---------------------------------------------------------------------------------------------
# test_biasop.py  Saturation margins and device naming of bias_op
# ---------------------------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from grenlo import biasop
from grenlo.biasop import BiasOpError, Mos
from grenlo.vrestore import Pipe
from test_vrestore import kit_header

CASES = Path(__file__).parent / "cases" / "biasop"


def cell(name):
    return biasop.subcircuits((CASES / name).read_text())["cellx"]


# numbers and netlists

@pytest.mark.parametrize("text, value", [("20u", 20e-6), ("4.3e-6", 4.3e-6), ("1.462p", 1.462e-12),
                                         ("1.2meg", 1.2e6), ("0.5", 0.5)])
def test_numbers(text, value):
    assert biasop.number(text) == pytest.approx(value)


def test_garbled_number_fails():
    with pytest.raises(BiasOpError):
        biasop.number("w20u")


def test_netlist_reads_every_mos_with_its_size():
    drawn = cell("drawn.spice")
    assert len(drawn) == 8
    continued = [mos for mos in drawn if mos.name == "X4"][0]
    assert (continued.drain, continued.gate, continued.source, continued.model) == ("B", "G", "A", "sg13_lv_nmos")
    assert continued.w == pytest.approx(10e-6) and continued.l == pytest.approx(1e-6)


# naming drawn fingers against the schematic

def test_fingers_found_with_either_end_as_drain():
    found = biasop.match(cell("schematic.spice"), cell("drawn.spice"), ["PA", "NB"])
    assert sorted(mos.name for mos in found["PA"]) == ["X0", "X1"]
    assert sorted(mos.name for mos in found["NB"]) == ["X2", "X3", "X4"]


def test_missing_finger_fails():
    with pytest.raises(BiasOpError, match="add up to W 15"):
        biasop.match(cell("schematic.spice"), cell("drawn.spice"), ["NC"])


def test_missing_device_fails():
    drawn = [mos for mos in cell("drawn.spice") if mos.model != "sg13_lv_pmos"]
    with pytest.raises(BiasOpError, match="no drawn device for PA"):
        biasop.match(cell("schematic.spice"), drawn, ["PA"])
    with pytest.raises(BiasOpError, match="not in the schematic"):
        biasop.match(cell("schematic.spice"), cell("drawn.spice"), ["PZ"])


def test_devices_that_cannot_be_told_apart_fail():
    with pytest.raises(BiasOpError, match="cannot be told apart"):
        biasop.match(cell("schematic.spice"), cell("drawn.spice"), ["ND"])


def test_a_cell_missing_from_the_netlist_fails():
    with pytest.raises(BiasOpError, match="no subcircuit grenlo_bias"):
        biasop.devices((CASES / "drawn.spice").read_text(), {})


# the worst device and the supply span

@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_smallest_in_either_order(order):
    items = [("grenlo_bias.PM2", 12.5), ("grenlo_lna.M1", -3.0), ("grenlo_bias.NM2", 80.0)][::order]
    assert biasop.worst(dict(items)) == (-3.0, "grenlo_lna.M1")


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(BiasOpError):
        biasop.worst({})
    with pytest.raises(BiasOpError):
        biasop.worst({"a": 1.0, "b": math.nan})


@pytest.mark.parametrize("order", [1, -1])
def test_supply_span(order):
    supply = [1.08 + 0.01 * k for k in range(25)][::order]
    vbias = [0.469 + 0.002 * (v - 1.08) / 0.24 for v in supply]
    assert biasop.supply_change(supply, vbias) == pytest.approx(0.002)


def test_short_or_partial_sweep_fails():
    with pytest.raises(BiasOpError, match="does not cover"):
        biasop.supply_change([1.08, 1.2], [0.47, 0.471])
    with pytest.raises(BiasOpError, match="short or not finite"):
        biasop.supply_change([1.08, 1.2, 1.32], [0.47, 0.471])
    with pytest.raises(BiasOpError, match="short or not finite"):
        biasop.supply_change([1.08, 1.2, 1.32], [0.47, math.nan, 0.471])


# VDS - VDSAT from the kit's PSP model

def margins_deck():
    return ["* biasop test: two NMOS at M1's L", kit_header("tt", "typ", "typ").rstrip(),
            (CASES / "margins.spice").read_text().rstrip(), ".end"]


def nmos(name):
    return Mos(name, "D", "G", "S", "B", "sg13_lv_nmos", 5e-6, 0.2e-6)


def test_triode_reads_negative_and_saturation_positive(tmp_path):
    fingers = [("triode", "", nmos("X1")), ("saturated", "", nmos("X2"))]
    with Pipe(tmp_path, margins_deck(), "margins", CASES) as pipe:
        margins = biasop.read_margins(pipe, fingers)
    # VDSAT of this device is about 0.16 V: 50 mV across it is 0.11 V short, 0.4 V is 0.24 V over
    assert -0.14e3 < margins["triode"] < -0.08e3
    assert 0.2e3 < margins["saturated"] < 0.28e3


def test_a_device_missing_from_the_simulation_fails(tmp_path):
    with Pipe(tmp_path, margins_deck(), "margins", CASES) as pipe:
        pipe.error = BiasOpError
        with pytest.raises(BiasOpError):
            biasop.read_margins(pipe, [("gone", "", nmos("X9"))])


def test_bench_without_its_environment_prints_no_figure(capsys):
    assert biasop.main(env={}, root=CASES) == 1
    assert " = " not in capsys.readouterr().out
