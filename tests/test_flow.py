import os
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import figures

CASES = Path(__file__).parent / "cases" / "flow"


def make_work(root, setup=(573.779, 577.999), hold=(0.9073, 0.2824)):
    reports = root / "reports" / figures.FLOW_DIR
    logs = root / "logs" / figures.FLOW_DIR
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text("")
    shutil.copy(CASES / "route_clean.log", logs / "5_2_route.log")

    for corner, setup_slack, hold_slack in zip(figures.SIGNOFF_CORNERS, setup, hold):
        folder = root / "sta" / corner
        folder.mkdir(parents=True)
        (folder / "check_setup.rpt").write_text("")
        (folder / "setup.rpt").write_text(f"worst slack max {setup_slack:.4f}\n")
        (folder / "hold.rpt").write_text(f"worst slack min {hold_slack:.4f}\n")

    typical = root / "sta" / "typical"
    typical.mkdir(parents=True)
    shutil.copy(CASES / "power.rpt", typical / "power.rpt")
    (typical / "size.rpt").write_text("cells = 311\ncore_area_um2 = 9774.4\n")
    return root


def run_main(work, capsys):
    status = figures.main(["figures.py", str(work)])
    return status, capsys.readouterr()


def printed(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


# ROUTING

def test_drc_report_counts_each_violation():
    assert figures.drc_violations(CASES / "route_drc.rpt") == 3


def test_empty_drc_report_is_clean(tmp_path):
    (tmp_path / "drc.rpt").write_text("")
    assert figures.drc_violations(tmp_path / "drc.rpt") == 0


def test_garbled_drc_report_fails(tmp_path):
    (tmp_path / "drc.rpt").write_text("Segmentation fault\n")
    with pytest.raises(figures.ReportError):
        figures.drc_violations(tmp_path / "drc.rpt")


def test_route_log_takes_the_last_pass():
    assert figures.route_log_violations(CASES / "route.log") == (3, 2)


def test_route_log_without_totals_fails(tmp_path):
    (tmp_path / "route.log").write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(figures.ReportError):
        figures.route_log_violations(tmp_path / "route.log")


def test_violations_add_drc_and_antenna(tmp_path):
    work = make_work(tmp_path)
    shutil.copy(CASES / "route_drc.rpt", work / "reports" / figures.FLOW_DIR / "5_route_drc.rpt")
    shutil.copy(CASES / "route.log", work / "logs" / figures.FLOW_DIR / "5_2_route.log")
    assert figures.collect(work)["violations"] == 5


def test_drc_report_and_log_that_disagree_fail(tmp_path):
    work = make_work(tmp_path)
    shutil.copy(CASES / "route_drc.rpt", work / "reports" / figures.FLOW_DIR / "5_route_drc.rpt")
    with pytest.raises(figures.ReportError, match="route log counts"):
        figures.collect(work)


# TIMING

@pytest.mark.parametrize("setup, hold", [((573.779, 577.999), (0.9073, 0.2824)),
                                         ((577.999, 573.779), (0.2824, 0.9073))])
def test_worst_corner_is_taken_in_either_order(tmp_path, setup, hold):
    found = figures.collect(make_work(tmp_path, setup, hold))
    assert found["setup_slack_ns"] == pytest.approx(573.779)
    assert found["hold_slack_ns"] == pytest.approx(0.2824)


def test_negative_slack_is_kept(tmp_path):
    found = figures.collect(make_work(tmp_path, hold=(0.1, -0.0213)))
    assert found["hold_slack_ns"] == pytest.approx(-0.0213)


@pytest.mark.parametrize("text", ["worst slack max INF\n", "worst slack max 1.2.3\n", "",
                                  "worst slack max 1.0\nworst slack max 2.0\n", "worst slack min 1.0\n"])
def test_unreadable_slack_fails(tmp_path, text):
    (tmp_path / "setup.rpt").write_text(text)
    with pytest.raises(figures.ReportError):
        figures.worst_slack(tmp_path / "setup.rpt", "max")


def test_check_setup_warning_fails(tmp_path):
    work = make_work(tmp_path)
    (work / "sta" / "fast" / "check_setup.rpt").write_text("Warning: There are 2 unconstrained endpoints.\n")
    with pytest.raises(figures.ReportError):
        figures.collect(work)


# POWER

def test_power_is_the_total_in_microwatts():
    assert figures.total_power_uw(CASES / "power.rpt") == pytest.approx(5.713391)


def test_power_report_without_total_fails(tmp_path):
    lines = (CASES / "power.rpt").read_text().splitlines()
    (tmp_path / "power.rpt").write_text("\n".join(line for line in lines if not line.startswith("Total")))
    with pytest.raises(figures.ReportError):
        figures.total_power_uw(tmp_path / "power.rpt")


# WHOLE RUN

def test_main_prints_every_figure(tmp_path, capsys):
    status, output = run_main(make_work(tmp_path), capsys)
    assert status == 0
    found = printed(output.out)
    assert found["violations"] == 0
    assert found["setup_slack_ns"] == pytest.approx(573.779)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.2824)
    assert found["power_uw"] == pytest.approx(5.71339)
    assert found["cells"] == 311
    assert found["core_area_um2"] == pytest.approx(9774.4)


@pytest.mark.parametrize("missing", ["reports/sky130hd/sequencer/base/5_route_drc.rpt",
                                     "logs/sky130hd/sequencer/base/5_2_route.log",
                                     "sta/slow/hold.rpt", "sta/fast/setup.rpt",
                                     "sta/typical/power.rpt", "sta/typical/size.rpt"])
def test_missing_report_fails(tmp_path, capsys, missing):
    work = make_work(tmp_path)
    (work / missing).unlink()
    status, output = run_main(work, capsys)
    assert status != 0
    assert output.out == ""
    assert "missing" in output.err
