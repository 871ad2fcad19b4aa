"""grenlo.table on a values.csv in signoff's layout, with the directions of the locked limits file."""

import csv

import pytest

from grenlo import GrenloError, table

ROOT_LIMITS = ["signoff/grenlo.limits.toml"]


def write_values(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(table.COLUMNS)
        writer.writerows([row, where, value, unit, "schematic"] for row, where, value, unit in rows)
    return path


def gain_rows():
    rows = []
    for corner, offset in (("tt", 0.0), ("ss_cold", -1.5), ("ff_hot", 0.8)):
        for temp in (-40, 27, 85):
            for vdd in (1.08, 1.2, 1.32):
                rows.append(("gain", f"{corner} temp={temp} vdd={vdd}", 17.0 + offset + 0.01 * temp + (vdd - 1.2), "dB"))
    return rows


def test_table_rows(tmp_path, monkeypatch):
    monkeypatch.chdir(table.Path(__file__).parents[1])
    rows = gain_rows() + [("nf", "tt temp=27 vdd=1.2", 3.1, "dB"), ("nf", "ss_cold temp=-40 vdd=1.08", 3.6, "dB"),
                          ("pd_current", "tt temp=85", 0.2, "uA"), ("pd_current", "ff_hot temp=85", 0.7, "uA"),
                          ("startup_ramp", "tt", 1.5, "us"), ("startup_ramp", "ss_cold", 2.5, "us")]
    text = table.table(table.read_values(write_values(tmp_path / "values.csv", rows)), table.read_limits(ROOT_LIMITS))
    lines = {line.split(" | ")[0].strip("| "): line for line in text.splitlines()[2:]}
    assert lines["gain"] == "| gain | >= 10 | 14.98 | 17.27 | 18.77 | ss_cold temp=-40 vdd=1.08 | dB | rf | schematic | A |"
    assert lines["nf"] == "| nf | <= 5 | 3.1 | 3.1 | 3.6 | ss_cold temp=-40 vdd=1.08 | dB | rf | schematic | A |"
    assert lines["pd_current"] == "| pd_current | <= 1 | 0.2 | 0.2 (temp=85) | 0.7 | ff_hot temp=85 | uA | pd | schematic | A |"
    assert lines["startup_ramp"] == "| startup_ramp | none | 1.5 | 1.5 | 2.5 | — | us | ramp | schematic | A |"


def test_where_layouts():
    assert table.parse_where("tt") == ("tt", {})
    assert table.parse_where("ss_cold temp=-40 vdd=1.08") == ("ss_cold", {"temp": "-40", "vdd": "1.08"})
    assert table.parse_where("tt sample 10001") == ("tt", {})
    assert table.parse_where("tt, sigma of 30 samples") == ("tt", {})
    with pytest.raises(GrenloError, match="unknown layout"):
        table.parse_where("tt at 27 C")


def test_unknown_layouts_fail(tmp_path):
    (tmp_path / "a.csv").write_text("row,corner,value\ngain,tt,17\n")
    with pytest.raises(GrenloError, match="unknown layout"):
        table.read_values(tmp_path / "a.csv")
    (tmp_path / "b.csv").write_text("row,where,value,unit,netlist\ngain,tt,17,dB,extracted\n")
    with pytest.raises(GrenloError, match="unknown layout"):
        table.read_values(tmp_path / "b.csv")
    write_values(tmp_path / "c.csv", [("mystery", "tt", 1.0, "V")])
    with pytest.raises(GrenloError, match="in no limits file"):
        table.table(table.read_values(tmp_path / "c.csv"), {"gain": table.Limit(10, None, "rf")})


def test_supply_spread_per_corner(tmp_path):
    """Design review F3: the gain change over the supplies at one temperature, worst at each corner."""
    values = table.read_values(write_values(tmp_path / "values.csv", gain_rows()))
    spread = table.supply_spread(values)
    assert set(spread) == {"tt", "ss_cold", "ff_hot"}
    for db, _ in spread.values():
        assert db == pytest.approx(0.24)  # 1.32 - 1.08 V at 1 dB/V in gain_rows
    with pytest.raises(GrenloError, match="no points at several supplies"):
        table.supply_spread(values, row="nf")


def test_supply_spread_is_the_largest_over_temperature(tmp_path):
    """Design review R5: the supply slope differs with temperature (1 dB/V at -40 and 27 C, 2 dB/V
    at 85 C): the spread is that of 85 C, 0.48 dB, not the smallest or the first."""
    rows = [("gain", f"tt temp={temp} vdd={vdd}", 17.0 + (2.0 if temp == 85 else 1.0) * (vdd - 1.2), "dB")
            for temp in (-40, 27, 85) for vdd in (1.08, 1.2, 1.32)]
    spread = table.supply_spread(table.read_values(write_values(tmp_path / "values.csv", rows)))
    assert spread["tt"][0] == pytest.approx(0.48)
    assert spread["tt"][1] == "85"


def test_source_words_with_drawn_leaves(tmp_path):
    """signoff writes 'schematic' for a bench with any schematic cell: in a run whose inputs hold the
    drawn leaves' GDS, such a row reads 'extracted leaves, kit buffer cell'; 'configured' reads
    'extracted leaves' either way."""
    report = {"inputs": {"build/gds/grenlo_bias.gds": "x", "build/gds/grenlo_lna.gds": "y", "benches/rf.sp": "z"}}
    assert table.drawn_leaves(report) == ["grenlo_bias", "grenlo_lna"]
    assert table.drawn_leaves({"inputs": {"benches/rf.sp": "z"}}) == []
    path = tmp_path / "values.csv"
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(table.COLUMNS)
        writer.writerow(["gain", "tt temp=27 vdd=1.2", 17.0, "dB", "schematic"])
        writer.writerow(["bias_loop_gain", "tt temp=27 vdd=1.2", 0.77, "A/A", "configured"])
    values = table.read_values(path)
    limits = {"gain": table.Limit(10, None, "rf"), "bias_loop_gain": table.Limit(None, 0.6, "bias_loop")}
    drawn = table.table(values, limits, table.drawn_leaves(report))
    assert "| rf | extracted leaves, kit buffer cell | A |" in drawn
    assert "| bias_loop | extracted leaves | A |" in drawn
    assert "| rf | schematic | A |" in table.table(values, limits)


def test_source_words_of_the_model_and_the_logic():
    assert table.source_text("model", ["configured"], drawn=["grenlo_lna"]) == "model against extracted leaves"
    assert table.source_text("seq", ["schematic"]) == "RTL (Icarus)"
    assert table.source_text("wake_seq", ["configured"], drawn=["grenlo_lna"]) == "RTL (Icarus, d_cosim) driving extracted leaves"
