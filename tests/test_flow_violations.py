import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "violations.tcl"


def route_violations(report, log, folder):
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not installed"
    program = folder / "count.tcl"
    program.write_text(f"source {{{SCRIPT}}}\nputs [route_violations {{{report}}} {{{log}}}]\n")
    return subprocess.run([tclsh, str(program)], capture_output=True, text=True, timeout=30)


def test_three_violations(tmp_path):
    result = route_violations(CASES / "route_drc_three.rpt", CASES / "route_three.log", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "3"


def test_clean_route(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    result = route_violations(report, CASES / "route_clean.log", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "0"


def test_report_and_log_disagree(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    result = route_violations(report, CASES / "route_three.log", tmp_path)
    assert result.returncode != 0
    assert "lists 0 violations and the router logged 3" in result.stderr


def test_count_taken_from_the_last_pass(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text((CASES / "route_clean.log").read_text() + (CASES / "route_three.log").read_text())
    result = route_violations(CASES / "route_drc_three.rpt", log, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "3"


def test_unparsed_line_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text((CASES / "route_drc_three.rpt").read_text() + "route aborted\n")
    result = route_violations(report, CASES / "route_three.log", tmp_path)
    assert result.returncode != 0
    assert "unparsed line" in result.stderr


def test_log_without_count_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0195] Start 0th optimization iteration.\n")
    result = route_violations(CASES / "route_drc_three.rpt", log, tmp_path)
    assert result.returncode != 0
    assert "no violation count" in result.stderr


@pytest.mark.parametrize("missing", ["report", "log"])
def test_missing_file_fails(tmp_path, missing):
    report = CASES / "route_drc_three.rpt"
    log = CASES / "route_three.log"
    if missing == "report":
        report = tmp_path / "5_route_drc.rpt"
    else:
        log = tmp_path / "5_2_route.log"
    result = route_violations(report, log, tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
