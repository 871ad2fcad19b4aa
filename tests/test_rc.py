# ----------------------------------------------------------------------------------------------
# test_rc.py   wiring resistance and finger count of the extracted core
# ----------------------------------------------------------------------------------------------

import pytest

from grenlo import GrenloError, rc

from conftest import CASES

RC_CASES = CASES / "rc"
HEAD = ".subckt grenlo_lna VDD VSS EN PCHG VBIAS VCAS VBP RFG SRC DRN OUT\n"


def core(tmp_path, m1, m2, name="core.spice"):
    """A netlist with M1 and M2 drawn as fingers: lists of (count, width in um) per device."""
    lines = [HEAD]
    k = 0
    for fingers, (drain, gate, source, length) in ((m1, ("d1", "g", "SRC", 0.2)), (m2, ("DRN", "VCAS", "d1", 0.13))):
        for count, width in fingers:
            for _ in range(count):
                ends = (f"{drain}__x{k}", f"{source}__x{k}") if k % 2 else (f"{source}__x{k}", f"{drain}__x{k}")
                lines.append(f"X{k} {ends[0]} {gate}__t{k} {ends[1]} VSS sg13_lv_nmos w={width}u l={length}u\n")
                k += 1
    lines.append(".ends grenlo_lna\n")
    path = tmp_path / name
    path.write_text("".join(lines))
    return path


# ---- Resistance
def test_bridge_of_known_resistance():
    # a balanced Wheatstone bridge: its middle arm carries nothing, so 2 ohm in parallel with 4
    network = [("a", "b", 1), ("a", "c", 2), ("b", "d", 1), ("c", "d", 2), ("b", "c", 7)]
    assert rc.resistances(network, ["a"], ["d"]) == pytest.approx([4 / 3])
    assert rc.resistances(network, ["a", "d"], ["d", "a"]) == [0.0, 0.0]


def test_ladder_figures():
    figures = rc.wiring(rc.read(RC_CASES / "ladder.spice"))
    assert figures["cin_gate_worst_ohm"] == pytest.approx(3.1)
    assert figures["cin_gate_mean_ohm"] == pytest.approx(2.85)
    assert figures["cin_gate_joined_ohm"] == pytest.approx(2.2)
    assert figures["cdec_gate_worst_ohm"] == pytest.approx(0.5)
    assert figures["cdec_return_vss_ohm"] == pytest.approx(2.0)
    assert figures["ct_return_vss_ohm"] == pytest.approx(0.25)
    assert figures["cg_return_vss_ohm"] == pytest.approx(0.75)
    assert figures["cgc_return_vss_ohm"] == pytest.approx(5.0)
    assert figures["cex_return_src_ohm"] == pytest.approx(0.4)
    assert figures["cin_rfg_worst_ohm"] == pytest.approx(0.3)
    assert figures["m1_src_joined_ohm"] == pytest.approx(0.5)
    assert figures["m1_fingers"] == 2 and figures["m2_fingers"] == 1


def test_open_gate_fails():
    network = [("a", "b", 1), ("c", "d", 1)]
    with pytest.raises(GrenloError, match="no resistive path"):
        rc.resistances(network, ["a"], ["b", "d"])


def test_capacitance_only_netlist_fails(tmp_path):
    path = tmp_path / "c.spice"
    path.write_text("\n".join(line for line in (RC_CASES / "ladder.spice").read_text().splitlines()
                              if not line.startswith("Rw")))
    with pytest.raises(GrenloError, match="no wiring resistors"):
        rc.wiring(rc.read(path))


# ---- Reading
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(GrenloError, match="no extracted netlist"):
        rc.read(tmp_path / "none.spice")


def test_garbled_netlist_fails():
    with pytest.raises(GrenloError, match="unparsed line"):
        rc.read(RC_CASES / "garbled.spice")


def test_cut_netlist_fails(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text((RC_CASES / "ladder.spice").read_text().replace(".ends grenlo_lna", ""))
    with pytest.raises(GrenloError, match="no complete"):
        rc.read(path)


# ---- Fingers
def test_sixty_and_sixty_pass(tmp_path):
    assert rc.finger_check(rc.read(core(tmp_path, [(60, 5)], [(60, 5)]))) == {"M1": 60, "M2": 60}


def test_one_device_of_sixty_fingers_counts_sixty(tmp_path):
    path = tmp_path / "ng.spice"
    path.write_text(HEAD + "X0 d1 g SRC VSS sg13_lv_nmos w=300u l=0.2u ng=60\n"
                    "X1 DRN VCAS d1 VSS sg13_lv_nmos w=300u l=0.13u ng=60\n.ends grenlo_lna\n")
    assert rc.finger_check(rc.read(path)) == {"M1": 60, "M2": 60}
    path.write_text(HEAD + "X0 d1 g SRC VSS sg13_lv_nmos w=150u l=0.2u ng=30 m=2\n"
                    "X1 DRN VCAS d1 VSS sg13_lv_nmos w=300u l=0.13u ng=30 m=2\n.ends grenlo_lna\n")
    with pytest.raises(GrenloError, match=r"M2 has fingers of \[10.0\] um"):
        rc.finger_check(rc.read(path))


@pytest.mark.parametrize("m1, m2, message", [
    ([(59, 5)], [(60, 5)], "M1 has 59 fingers"),
    ([(60, 5)], [(61, 5)], "M2 has 61 fingers"),
    ([(30, 10)], [(60, 5)], "M1 has 30 fingers"),
    ([(59, 5), (1, 10)], [(60, 5)], r"M1 has fingers of \[10.0\] um"),
])
def test_wrong_fingers_fail(tmp_path, m1, m2, message):
    with pytest.raises(GrenloError, match=message):
        rc.finger_check(rc.read(core(tmp_path, m1, m2)))


def test_fingers_command(tmp_path, capsys):
    assert rc.main(["fingers", str(core(tmp_path, [(60, 5)], [(60, 5)]))]) == 0
    assert "m1_fingers = 60" in capsys.readouterr().out
    assert rc.main(["fingers", str(core(tmp_path, [(30, 10)], [(60, 5)]))]) == 1
    assert rc.main(["fingers", str(tmp_path / "none.spice")]) == 1


# ---- Simulation logs
def test_rf_line_read():
    figures, where, command = rc.rf_figures(RC_CASES / "rf_tt.log", "tt")
    assert figures == {"gain_db": 17.1, "nf_db": 2.25, "s11_db": -25.4, "ilna_ma": 2.55}
    assert where == "tt temp=27 vdd=1.2"
    assert command.startswith("signoff sim design/rc.toml rf")


def test_rf_log_without_its_line_fails(tmp_path):
    path = tmp_path / "rf.log"
    path.write_text((RC_CASES / "rf_tt.log").read_text().replace("rf tt temp", "rf ss_cold temp"))
    with pytest.raises(GrenloError, match="0 result lines"):
        rc.rf_figures(path, "tt")
    path.write_text((RC_CASES / "rf_tt.log").read_text().replace("nf_db=2.25, ", ""))
    with pytest.raises(GrenloError, match="no nf_db"):
        rc.rf_figures(path, "tt")
    with pytest.raises(GrenloError, match="no log"):
        rc.rf_figures(tmp_path / "none.log", "tt")
