# ============================================================================
# test_flow_report.py     flow report reader on cut-down real reports
# ============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "tools"))

import flow_report  # noqa: E402

FILES = ("6_finish.rpt", "5_2_route.json", "6_report.json", "6_drc.lyrdb")


def build(tmp_path, variant=None, drop=None):
    """A run folder from the base case, with a variant's files and one file left out."""
    folder = tmp_path / "run"
    folder.mkdir()
    for name in FILES:
        source = CASES / variant / name if variant and (CASES / variant / name).exists() else CASES / "base" / name
        if name != drop:
            shutil.copy(source, folder / name)
    return folder


def run(folder):
    result = subprocess.run(
        [sys.executable, str(ROOT / "tools" / "flow_report.py"), "--reports", str(folder), "--logs", str(folder)],
        capture_output=True, text=True, timeout=60,
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_answer(tmp_path):
    code, figures, _ = run(build(tmp_path))
    assert code == 0
    assert figures == {"setup_slack_ns": 97.689, "hold_slack_ns": 0.114, "violations": 0}


def test_prints_exactly_three_lines(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "tools" / "flow_report.py"), "--reports", str(build(tmp_path)),
         "--logs", str(tmp_path / "run")],
        capture_output=True, text=True, timeout=60,
    )
    assert result.stdout.splitlines() == ["setup_slack_ns = 97.689", "hold_slack_ns = 0.114", "violations = 0"]


def test_worst_over_groups_and_corners():
    text = (CASES / "base" / "6_finish.rpt").read_text()
    assert flow_report.corner_slacks(text, "setup") == {"slow": 97.689, "fast": 99.105}
    assert flow_report.corner_slacks(text, "hold") == {"slow": 0.346, "fast": 0.114}


def test_worst_corner_in_either_order(tmp_path):
    # base: setup worst at slow, hold worst at fast; swapped: the other way round
    text = (CASES / "swapped" / "6_finish.rpt").read_text()
    assert flow_report.corner_slacks(text, "setup") == {"slow": 99.105, "fast": 97.689}
    assert flow_report.corner_slacks(text, "hold") == {"slow": 0.114, "fast": 0.346}
    code, figures, _ = run(build(tmp_path, "swapped"))
    assert code == 0
    assert figures["setup_slack_ns"] == 97.689
    assert figures["hold_slack_ns"] == 0.114


def test_negative_slack_keeps_its_sign(tmp_path):
    code, figures, _ = run(build(tmp_path, "negative"))
    assert code == 0
    assert figures["setup_slack_ns"] == -0.731
    assert figures["hold_slack_ns"] == -0.052


def test_violations_add_up(tmp_path):
    # router 3, antenna 1, slew 2, DRC 2 on block rules; 3 density items left out
    code, figures, stderr = run(build(tmp_path, "violations"))
    assert code == 0
    assert figures["violations"] == 8
    assert "3 chip-level density items" in stderr


def test_drc_block_and_chip_rules_apart():
    assert flow_report.drc_items(CASES / "base" / "6_drc.lyrdb") == (0, 3)
    assert flow_report.drc_items(CASES / "violations" / "6_drc.lyrdb") == (2, 3)


def test_last_antenna_check_counts():
    counts = flow_report.read_metrics(CASES / "violations" / "5_2_route.json", flow_report.ROUTE_KEYS)
    assert counts == {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 1}


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", FILES)
def test_missing_report_fails(tmp_path, name):
    code, figures, stderr = run(build(tmp_path, drop=name))
    assert code != 0
    assert figures == {}
    assert name in stderr


def test_garbled_line_fails(tmp_path):
    code, figures, stderr = run(build(tmp_path, "garbled"))
    assert code != 0
    assert figures == {}
    assert "0.3.46" in stderr


def test_missing_section_fails(tmp_path):
    code, figures, stderr = run(build(tmp_path, "no_section"))
    assert code != 0
    assert figures == {}
    assert "finish hold slack corner fast" in stderr


def test_repeated_section_fails():
    text = (CASES / "base" / "6_finish.rpt").read_text()
    with pytest.raises(flow_report.ReportError, match="2 times"):
        flow_report.corner_slacks(text + text, "setup")


def test_section_without_paths_fails():
    text = (CASES / "base" / "6_finish.rpt").read_text()
    start = text.index("finish setup slack corner fast")
    end = text.index("==========", start)
    empty = text[:start] + "finish setup slack corner fast\n" + "-" * 74 + "\nNo paths found.\n\n" + text[end:]
    with pytest.raises(flow_report.ReportError, match="No paths found"):
        flow_report.corner_slacks(empty, "setup")


def test_missing_metric_fails(tmp_path):
    folder = build(tmp_path)
    path = folder / "6_report.json"
    path.write_text(path.read_text().replace('"finish__timing__drv__max_cap": 0,\n', ""))
    code, figures, stderr = run(folder)
    assert code != 0
    assert figures == {}
    assert "finish__timing__drv__max_cap" in stderr


def test_metric_that_is_no_count_fails(tmp_path):
    folder = build(tmp_path)
    path = folder / "5_2_route.json"
    path.write_text(path.read_text().replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": -1'))
    code, _, stderr = run(folder)
    assert code != 0
    assert "not a count" in stderr


def test_truncated_metrics_fail(tmp_path):
    folder = build(tmp_path)
    path = folder / "5_2_route.json"
    path.write_text(path.read_text()[:200])
    code, _, stderr = run(folder)
    assert code != 0
    assert "not JSON" in stderr


def test_truncated_drc_report_fails(tmp_path):
    folder = build(tmp_path)
    path = folder / "6_drc.lyrdb"
    path.write_text(path.read_text()[:-40])
    code, _, stderr = run(folder)
    assert code != 0
    assert "6_drc.lyrdb" in stderr
