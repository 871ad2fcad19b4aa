"""grenlo.seqflow: its readers on small excerpts of the flow's reports (tests/cases/seq_flow)."""

import shutil
from pathlib import Path

import pytest

from grenlo import GrenloError, seqflow

CASES = Path(__file__).parent / "cases" / "seq_flow"
REPORTS = ["5_route_drc.rpt", "5_2_route.json", "6_drc.lyrdb", "grenlo_seq_signoff.log", "6_report.json"]


@pytest.fixture
def run(tmp_path):
    """A folder holding the clean excerpts, as both the logs and the reports folder."""
    for name in REPORTS:
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def test_clean_run(run):
    got = seqflow.read(run, run)
    assert got["violations"] == 0 and got["density_rules"] == 2
    assert got["slack_ns"] == pytest.approx(0.156)
    assert got["setup_slow_ns"] == pytest.approx(36.570) and got["hold_fast_ns"] == pytest.approx(0.156)
    assert (got["cells"], got["area_um2"]) == (68, pytest.approx(1280.97))


@pytest.mark.parametrize("name", REPORTS)
def test_missing_report_fails(run, name):
    (run / name).unlink()
    with pytest.raises(GrenloError, match="missing report"):
        seqflow.read(run, run)


@pytest.mark.parametrize("name", REPORTS)
def test_unparsed_report_fails(run, name):
    (run / name).write_text("Segmentation fault (core dumped)\n")
    with pytest.raises(GrenloError):
        seqflow.read(run, run)


def test_router_violations_are_counted(run):
    shutil.copy(CASES / "5_route_drc_two.rpt", run / "5_route_drc.rpt")
    assert seqflow.read(run, run)["violations"] == 2


def test_klayout_spacing_counts_density_does_not(run):
    shutil.copy(CASES / "6_drc_spacing.lyrdb", run / "6_drc.lyrdb")
    got = seqflow.read(run, run)
    assert (got["klayout_drc"], got["density_rules"], got["violations"]) == (1, 2, 1)


def test_negative_slack_is_the_figure(run):
    log = run / "grenlo_seq_signoff.log"
    log.write_text(log.read_text().replace("0.156", "-0.042"))
    assert seqflow.read(run, run)["slack_ns"] == pytest.approx(-0.042)


def test_missing_corner_section_fails(run):
    log = run / "grenlo_seq_signoff.log"
    log.write_text(log.read_text().replace("== hold fast", "== hold typ"))
    with pytest.raises(GrenloError, match="hold fast"):
        seqflow.read(run, run)


def test_unfinished_report_fails(run):
    log = run / "grenlo_seq_signoff.log"
    log.write_text(log.read_text().replace("== end\n", ""))
    with pytest.raises(GrenloError, match="end"):
        seqflow.read(run, run)


def test_unconstrained_endpoint_fails(run):
    log = run / "grenlo_seq_signoff.log"
    log.write_text(log.read_text().replace("== electrical", "Warning: There is 1 unconstrained endpoint.\n== electrical"))
    with pytest.raises(GrenloError, match="check_setup"):
        seqflow.read(run, run)


def test_electrical_violators_are_counted(run):
    log = run / "grenlo_seq_signoff.log"
    log.write_text(log.read_text().replace(
        "== end", "max slew\nPin Limit Slew Slack\n_12_/A 1.50 1.62 -0.12 (VIOLATED)\n== end"))
    assert seqflow.read(run, run)["violations"] == 1


def test_failed_flow_prints_no_figure(tmp_path, capsys):
    """A project root whose flow/run.sh fails: main returns 1 and prints no figure."""
    (tmp_path / "flow").mkdir()
    script = tmp_path / "flow" / "run.sh"
    script.write_text("#!/bin/sh\necho 'synthesis failed'\nexit 3\n")
    script.chmod(0o755)
    assert seqflow.main({"SIGNOFF_DIR": str(tmp_path / "run")}, tmp_path) == 1
    out = capsys.readouterr()
    assert "=" not in out.out and "exited with 3" in out.err
