import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
REPORTS = ROOT / "tests" / "cases" / "flow_reports"
VARIANTS = ROOT / "tests" / "cases" / "flow_variants"
sys.path.insert(0, str(ROOT / "measure"))

from flow_figures import (ELECTRICAL, ReportError, counts, figures, klayout_drc, router_drc,  # noqa: E402
                          slacks, total_power_uw)


def run_command(folder):
    return subprocess.run([sys.executable, str(ROOT / "measure" / "flow_figures.py"), str(folder)],
                          capture_output=True, text=True, timeout=60)


def printed(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def copy_of_reports(tmp_path):
    folder = tmp_path / "figures"
    shutil.copytree(REPORTS, folder)
    return folder


# SLACK
@pytest.mark.parametrize("case, setup, hold", [
    ("setup_worst.slack", 0.05, 0.4),
    ("hold_worst.slack", 0.4, 0.05),
    ("hold_first_negative.slack", 12.0, -0.03),
])
def test_setup_and_hold_are_told_apart(case, setup, hold):
    assert slacks((VARIANTS / case).read_text(), case) == (setup, hold)


@pytest.mark.parametrize("corner, setup, hold, worst", [
    ("slow", 30.6586, 0.0859, 0.0859),
    ("fast", -1.25, 0.1454, -1.25),
])
def test_worst_slack_is_the_lower_and_stays_negative(corner, setup, hold, worst):
    result = figures(REPORTS)
    assert result[f"setup_slack_{corner}_ns"] == setup
    assert result[f"hold_slack_{corner}_ns"] == hold
    assert result[f"slack_{corner}_ns"] == worst


@pytest.mark.parametrize("case", ["setup_worst.slack", "hold_worst.slack"])
def test_worst_slack_in_either_order(tmp_path, case):
    folder = copy_of_reports(tmp_path)
    shutil.copy(VARIANTS / case, folder / "slow.slack")
    assert figures(folder)["slack_slow_ns"] == 0.05


@pytest.mark.parametrize("case, message", [
    ("garbled.slack", "not a number"),
    ("no_hold.slack", "no worst min slack"),
    ("unconstrained.slack", "not a finite number"),
    ("no_paths.slack", "unexpected line"),
    ("two_setup.slack", "two max slacks"),
    ("empty.slack", "no worst max or min slack"),
])
def test_unreadable_slack_fails(case, message):
    with pytest.raises(ReportError, match=message):
        slacks((VARIANTS / case).read_text(), case)


# VIOLATIONS
def test_known_violations():
    result = figures(REPORTS)
    assert result["drc_violations"] == 2
    assert result["gds_drc_violations"] == 3
    assert result["antenna_violations"] == 1
    assert result["electrical_violations"] == 6
    assert result["violations"] == 12


def test_empty_router_report_has_no_markers():
    assert router_drc("", "drc.rpt") == 0


@pytest.mark.parametrize("check, case, message", [
    (lambda text: counts(text, ELECTRICAL, "checks"), "no_fanout.checks", "no count of max_fanout"),
    (lambda text: counts(text, ELECTRICAL, "checks"), "garbled.checks", "unexpected line"),
    (lambda text: router_drc(text, "drc.rpt"), "garbled.rpt", "unexpected line"),
    (lambda text: klayout_drc(text, "drc.lyrdb"), "truncated.lyrdb", "no element found"),
    (lambda text: klayout_drc(text, "drc.lyrdb"), "other_root.lyrdb", "not a KLayout report database"),
])
def test_unreadable_counts_fail(check, case, message):
    with pytest.raises(ReportError, match=message):
        check((VARIANTS / case).read_text())


# POWER
def test_power_is_the_total_column_in_microwatts():
    assert total_power_uw((REPORTS / "typical.power").read_text(), "typical.power") == pytest.approx(21.29453)


@pytest.mark.parametrize("case, message", [
    ("no_total.power", "0 total rows"),
    ("garbled.power", "0 total rows|not a number"),
])
def test_unreadable_power_fails(case, message):
    with pytest.raises(ReportError, match=message):
        total_power_uw((VARIANTS / case).read_text(), case)


# COMMAND LINE
def test_command_prints_figures():
    done = run_command(REPORTS)
    assert done.returncode == 0, done.stderr
    result = printed(done.stdout)
    assert result["violations"] == 12
    assert result["slack_slow_ns"] == 0.0859
    assert result["slack_fast_ns"] == -1.25
    assert result["power_uw"] == pytest.approx(21.2945, abs=1e-4)


@pytest.mark.parametrize("name", ["slow.slack", "fast.checks", "typical.checks", "drc.rpt", "drc.lyrdb",
                                  "typical.power"])
def test_missing_report_fails(tmp_path, name):
    folder = copy_of_reports(tmp_path)
    (folder / name).unlink()
    done = run_command(folder)
    assert done.returncode != 0
    assert done.stdout == ""
    assert name in done.stderr


@pytest.mark.parametrize("name, case", [
    ("fast.slack", "garbled.slack"),
    ("slow.checks", "garbled.checks"),
    ("drc.lyrdb", "truncated.lyrdb"),
    ("typical.power", "no_total.power"),
])
def test_garbled_report_fails(tmp_path, name, case):
    folder = copy_of_reports(tmp_path)
    shutil.copy(VARIANTS / case, folder / name)
    done = run_command(folder)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "error:" in done.stderr
