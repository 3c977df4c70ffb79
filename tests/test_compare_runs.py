# ============================================================================
# test_compare_runs.py     run comparison on tables with known answers
# ============================================================================

import csv
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import compare_runs  # noqa: E402

CONFIG = """
[[spec]]
name = "offset"
max  = 1.0

[[spec]]
name = "margin"
min  = 50

[[spec]]
name = "window"
min  = 0.98
max  = 1.02

[[spec]]
name = "area"

[[spec]]
name = "dips"
max  = 0
"""


def values(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows([row, where, value, unit, "schematic"] for row, where, value, unit in rows)
    return path


@pytest.fixture
def limits(tmp_path):
    config = tmp_path / "chip.toml"
    config.write_text(CONFIG)
    return compare_runs.read_limits(config)


def test_tolerance_known_answers():
    assert compare_runs.tolerance(0.4, "mV", None, 1.0) == pytest.approx(0.06)
    assert compare_runs.tolerance(0.99, "mV", None, 1.0) == pytest.approx(0.01)
    assert compare_runs.tolerance(52.5, "deg", 50, None) == pytest.approx(0.25)
    assert compare_runs.tolerance(1.0, "", 0.98, 1.02) == pytest.approx(0.002)
    assert compare_runs.tolerance(15742.0, "um2", None, None) == pytest.approx(157.42)
    assert compare_runs.tolerance(0.0, "", None, 0) == 0.0


def test_missed_row_keeps_the_floor():
    assert compare_runs.tolerance(0.815, "LSB", -0.7, 0.7) == pytest.approx(0.01)


def test_unknown_unit_fails():
    with pytest.raises(compare_runs.CompareError, match="unit"):
        compare_runs.tolerance(1.0, "furlong", None, 2.0)


def test_verdicts(tmp_path, limits):
    before = compare_runs.read_values(values(tmp_path / "a.csv", [
        ("offset", "tt", 0.4, "mV"), ("margin", "ff_hot", 52.5, "deg"), ("dips", "tt", 0, "")]))
    after = compare_runs.read_values(values(tmp_path / "b.csv", [
        ("offset", "tt", 0.45, "mV"), ("margin", "ff_hot", 52.2, "deg"), ("dips", "tt", 1, "")]))
    verdicts = {line[0]: line[-1] for line in compare_runs.compare(before, after, limits)}
    assert verdicts == {"offset": "within", "margin": "beyond", "dips": "beyond"}


@pytest.mark.parametrize("order", [(-0.43, 0.68), (0.68, -0.43)])
def test_repeated_places_pair_in_order(tmp_path, limits, order):
    rows = [("window", "tt, 3sigma", value, "") for value in order]
    before = compare_runs.read_values(values(tmp_path / "a.csv", rows))
    after = compare_runs.read_values(values(tmp_path / "b.csv", rows))
    lines = compare_runs.compare(before, after, limits)
    assert [line[2] for line in lines] == list(order)
    assert all(line[-1] == "within" for line in lines)


def test_new_and_gone_rows(tmp_path, limits):
    before = compare_runs.read_values(values(tmp_path / "a.csv", [("offset", "tt", 0.4, "mV")]))
    after = compare_runs.read_values(values(tmp_path / "b.csv", [("area", "layout", 100.0, "um2")]))
    verdicts = [line[-1] for line in compare_runs.compare(before, after, limits)]
    assert verdicts == ["gone", "new"]


def test_place_split_by_parameters(tmp_path, limits):
    before = compare_runs.read_values(values(tmp_path / "a.csv", [("offset", "tt", 0.4, "mV")]))
    after = compare_runs.read_values(values(tmp_path / "b.csv", [
        ("offset", "tt cload=1e-12", 0.4, "mV"), ("offset", "tt cload=3e-12", 0.6, "mV"),
        ("offset", "ttx", 0.4, "mV")]))
    lines = compare_runs.compare(before, after, limits)
    assert [(line[1], line[-1]) for line in lines] == [("tt cload=1e-12", "within"), ("tt cload=3e-12", "beyond"),
                                                        ("ttx", "new")]


def test_row_without_spec_fails(tmp_path, limits):
    rows = compare_runs.read_values(values(tmp_path / "a.csv", [("stray", "tt", 1.0, "mV")]))
    with pytest.raises(compare_runs.CompareError, match="stray"):
        compare_runs.compare(rows, rows, limits)


@pytest.mark.parametrize("text", ["", "row,where,value\n", "row,where,value,unit,netlist\noffset,tt,abc,mV,x\n",
                                  "row,where,value,unit,netlist\noffset,tt,1.0\n",
                                  "row,where,value,unit,netlist\noffset,tt,nan,mV,x\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "v.csv"
    path.write_text(text)
    with pytest.raises(compare_runs.CompareError):
        compare_runs.read_values(path)


def test_main_writes_a_table_and_fails_without_a_run(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "chip.toml").write_text(CONFIG)
    for run, value in (("a", 0.4), ("b", 0.41)):
        (tmp_path / run).mkdir()
        values(tmp_path / run / "chip.csv", [("offset", "tt", value, "mV")])
    assert compare_runs.main(["a", "b", "chip.toml"]) == 0
    out = capsys.readouterr().out
    assert "| offset | tt | 0.4 | 0.41 | 0.01 | 0.06 | mV | within |" in out
    assert "beyond their tolerance, new or gone: 0" in out
    assert compare_runs.main(["a", "missing", "chip.toml"]) == 1
