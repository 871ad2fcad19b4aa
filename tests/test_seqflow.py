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
    shutil.copy(CASES / "5_2_route_two.json", run / "5_2_route.json")
    got = seqflow.read(run, run)
    assert (got["route_drc"], got["violations"]) == (2, 2)


def test_empty_router_report_against_errors_counted_fails(run):
    """An empty 5_route_drc.rpt while the router's JSON counts 2 errors (design review W5): not clean."""
    (run / "5_route_drc.rpt").write_text("")
    shutil.copy(CASES / "5_2_route_two.json", run / "5_2_route.json")
    with pytest.raises(GrenloError, match="lists 0 violations but 5_2_route.json counts 2"):
        seqflow.read(run, run)


def test_router_report_against_no_errors_counted_fails(run):
    """Two violations in the report while the JSON counts none: the two disagree, which fails."""
    shutil.copy(CASES / "5_route_drc_two.rpt", run / "5_route_drc.rpt")
    with pytest.raises(GrenloError, match="lists 2 violations but 5_2_route.json counts 0"):
        seqflow.read(run, run)


def test_missing_router_count_fails(run):
    """A route JSON with no detailedroute__route__drc_errors: the report alone is not trusted (W5)."""
    shutil.copy(CASES / "5_2_route_no_count.json", run / "5_2_route.json")
    with pytest.raises(GrenloError, match="no route DRC count"):
        seqflow.read(run, run)


@pytest.mark.parametrize("count", ["-1", "2.5", "true", "null", '"0"'])
def test_router_count_that_is_not_a_count_fails(run, count):
    route = run / "5_2_route.json"
    route.write_text(route.read_text().replace('"detailedroute__route__drc_errors": 0', f'"detailedroute__route__drc_errors": {count}'))
    with pytest.raises(GrenloError, match="not a count"):
        seqflow.read(run, run)


def test_klayout_spacing_counts_density_does_not(run):
    shutil.copy(CASES / "6_drc_spacing.lyrdb", run / "6_drc.lyrdb")
    got = seqflow.read(run, run)
    assert (got["klayout_drc"], got["density_rules"], got["violations"]) == (1, 2, 1)


def test_negative_slack_is_the_figure(run):
    log = run / "grenlo_seq_signoff.log"
    log.write_text(log.read_text().replace("0.156", "-0.042"))
    assert seqflow.read(run, run)["slack_ns"] == pytest.approx(-0.042)


@pytest.mark.parametrize("case", ["grenlo_seq_signoff_no_clk.log", "grenlo_seq_signoff_garbled.log"])
def test_removed_or_garbled_group_line_fails(run, case):
    """The clk line of the hold fast section removed or garbled (design review W13): read in part,
    the section gave the asynchronous group's 12.1 ns as its worst hold slack instead of 0.156 ns."""
    shutil.copy(CASES / case, run / "grenlo_seq_signoff.log")
    with pytest.raises(GrenloError, match="section 'hold fast'"):
        seqflow.read(run, run)


@pytest.mark.parametrize("edit", [
    ("asynchronous                           12.101\n", "asynchronous                           12.101\n" * 2),  # repeated
    ("clk                                     0.156\n", "clk                                     0.156\nreg2out 0.01\n"),  # unknown group
    ("Group                                   Slack\n", ""),  # no header
    ("clk                                     0.156\n", "clk                                     0.156\nNo paths found.\n"),
])
def test_any_other_line_in_a_timing_section_fails(run, edit):
    log = run / "grenlo_seq_signoff.log"
    text = log.read_text()
    head, sep, tail = text.partition("== hold fast\n")
    log.write_text(head + sep + tail.replace(*edit, 1))
    with pytest.raises(GrenloError, match="section 'hold fast'"):
        seqflow.read(run, run)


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
