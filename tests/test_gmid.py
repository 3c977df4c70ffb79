# ============================================================================
# test_gmid.py     gmid tables against a square-law device
# ============================================================================

import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import gmid  # noqa: E402

THERMAL = 1.380649e-23 * 300.15 / 1.602176634e-19

# Model figures as typed into tests/cases/square_law.lib
SQUARE = {
    "square_n": {"polarity": 1, "kp": 200e-6, "vto": 0.40, "gamma": 0.50, "phi": 0.70},
    "square_p": {"polarity": -1, "kp": 80e-6, "vto": 0.45, "gamma": 0.30, "phi": 0.80},
}


def square_device(module, name):
    polarity = SQUARE[name]["polarity"]
    return module.Device(
        name=name,
        polarity=polarity,
        models=(f".include {CASES / 'square_law.lib'}",),
        instance=f"m1 d g s b {name} w={{w}}u l={{l}}u",
        probes={"id": "@m1[id]", "gm": "@m1[gm]", "gmb": "@m1[gmb]", "gds": "@m1[gds]", "ijs": "@m1[ib]"},
        junction_sign=1.0 if polarity > 0 else -1.0,
    )


def small_grid(module):
    return module.Grid(vgs=(0.0, 1.2, 0.05), vds=(1.2, 1.2, 0.1), vbs=(-0.4, 0.0, 0.2),
                       lengths=(1.0, 2.0), temps=(27,))


def body_root(phi, vbs):
    """sqrt(PHI - VBS), which level 1 linearises for a forward-biased junction."""
    if vbs <= 0:
        return math.sqrt(phi - vbs)
    return max(0.0, math.sqrt(phi) - vbs / (2.0 * math.sqrt(phi)))


def analytic(name, row):
    """Closed-form gm/ID, gmb/ID and ID/W in saturation, nMOS sense."""
    figures = SQUARE[name]
    root = body_root(figures["phi"], row["vbs"])
    vt = figures["vto"] + figures["gamma"] * (root - math.sqrt(figures["phi"]))
    overdrive = row["vgs"] - vt
    gm_id = 2.0 / overdrive if overdrive > 0 else float("inf")
    return {
        "overdrive": overdrive,
        "gm_id": gm_id,
        "gmb_id": gm_id * figures["gamma"] / (2.0 * root),
        "id_w_a_um": figures["kp"] / 2.0 / row["l_um"] * overdrive ** 2,
    }


def mismatches(name, rows, tolerance=0.005):
    """Rows in saturation whose figures differ from the closed form."""
    wrong, checked = [], 0
    for row in rows:
        expected = analytic(name, row)
        if expected["overdrive"] < 0.1 or row["vds"] < expected["overdrive"]:
            continue
        checked += 1
        for key in ("gm_id", "gmb_id", "id_w_a_um"):
            if abs(row[key] / expected[key] - 1.0) > tolerance:
                wrong.append((row["l_um"], row["vbs"], row["vgs"], key, row[key], expected[key]))
    assert checked > 20
    return wrong


@pytest.fixture(scope="module", params=sorted(SQUARE))
def square_tables(request, tmp_path_factory):
    name = request.param
    grid = small_grid(gmid)
    folder = tmp_path_factory.mktemp(name)
    rows = []
    for length in grid.lengths:
        rows += gmid.simulate(square_device(gmid, name), grid, length, 27, folder / f"L{length}")
    return name, rows, folder


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_square_law_matches_closed_form(square_tables):
    name, rows, _ = square_tables
    assert mismatches(name, rows) == []


def test_forward_junction_current(tmp_path):
    grid = gmid.Grid(vgs=(0.0, 0.0, 0.05), vds=(1.0, 1.0, 0.1), vbs=(0.35, 0.45), lengths=(1.0,), temps=(27,))
    rows = gmid.simulate(square_device(gmid, "square_n"), grid, 1.0, 27, tmp_path)
    for row in rows:
        expected = 1e-14 * (math.exp(row["vbs"] / THERMAL) - 1.0) / grid.width
        assert row["ijs_w_a_um"] == pytest.approx(expected, rel=0.02)


def test_lookup_finds_overdrive(square_tables):
    name, rows, _ = square_tables
    point = gmid.lookup(rows, 2.0, 0.0, 1.2, 5.0)
    assert point["vgs"] - SQUARE[name]["vto"] == pytest.approx(0.4, abs=0.005)
    assert point["id_w_a_um"] == pytest.approx(SQUARE[name]["kp"] / 2.0 / 2.0 * 0.16, rel=0.03)


# ----------------------------------------------------------------------------
# Swapped sign of VBS
# ----------------------------------------------------------------------------

def test_relabelled_vbs_is_caught(square_tables):
    name, rows, _ = square_tables
    swapped = [{**row, "vbs": -row["vbs"]} for row in rows if row["vbs"] != 0.0]
    assert mismatches(name, swapped) != []


def test_swapped_vbs_patch_fails(tmp_path):
    copy = tmp_path / "gmid.py"
    shutil.copy(ROOT / "tools" / "gmid.py", copy)
    patch = subprocess.run(["patch", "-p2", "-d", str(tmp_path), "-i", str(ROOT / "tests" / "faults" / "gmid_swapped_vbs.patch")],
                           capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    spec = importlib.util.spec_from_file_location("gmid_swapped", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    grid = small_grid(module)
    rows = []
    for length in grid.lengths:
        rows += module.simulate(square_device(module, "square_p"), grid, length, 27, tmp_path / f"L{length}")
    assert mismatches("square_p", rows) != []


# ----------------------------------------------------------------------------
# Truncated or garbled output
# ----------------------------------------------------------------------------

def rerun(folder, name):
    grid = small_grid(gmid)
    return gmid.tabulate(square_device(gmid, name), grid, 1.0, folder)


def test_truncated_output_fails(square_tables, tmp_path):
    name, _, folder = square_tables
    shutil.copytree(folder / "L1.0", tmp_path / "run")
    target = tmp_path / "run" / "vbs1.txt"
    lines = target.read_text().splitlines()
    target.write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(gmid.GmidError, match="rows"):
        rerun(tmp_path / "run", name)


def test_line_cut_short_fails(square_tables, tmp_path):
    name, _, folder = square_tables
    shutil.copytree(folder / "L1.0", tmp_path / "run")
    target = tmp_path / "run" / "vbs2.txt"
    text = target.read_text()
    target.write_text(text[: len(text) - 30])
    with pytest.raises(gmid.GmidError):
        rerun(tmp_path / "run", name)


def test_garbled_number_fails(square_tables, tmp_path):
    name, _, folder = square_tables
    shutil.copytree(folder / "L1.0", tmp_path / "run")
    target = tmp_path / "run" / "vbs0.txt"
    lines = target.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    target.write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.GmidError):
        rerun(tmp_path / "run", name)


def test_missing_output_fails(square_tables, tmp_path):
    name, _, folder = square_tables
    shutil.copytree(folder / "L1.0", tmp_path / "run")
    (tmp_path / "run" / "vbs2.txt").unlink()
    with pytest.raises(gmid.GmidError, match="no output"):
        rerun(tmp_path / "run", name)


def test_failed_simulation_fails(tmp_path):
    device = square_device(gmid, "square_n")
    broken = gmid.Device(**{**device.__dict__, "instance": "m1 d g s b no_such_model w={w}u l={l}u"})
    with pytest.raises(gmid.GmidError):
        gmid.simulate(broken, small_grid(gmid), 1.0, 27, tmp_path)
