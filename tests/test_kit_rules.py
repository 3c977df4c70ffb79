# ============================================================================
# test_kit_rules.py     LU.b and wide-metal figures on drawn layouts
# ============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "kit_rules.py"
sys.path.insert(0, str(ROOT / "tools"))

import kit_rules  # noqa: E402


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def nplus(*box):
    return [("Activ", box)]


def tie(*box):
    return [("Activ", box), ("pSD", box)]


def shape(layer, *box):
    return [(layer, box)]


# A tie beside a small N+ area and a narrow Metal1 line, so that a layout
# drawn for one rule can still be measured for the other.
LU_QUIET = nplus(-52, -52, -51, -51) + tie(-50, -52, -49, -51)
METAL_QUIET = shape("Metal1", -52, -48, -51.8, -47)


def draw(path, shapes, top="top", child=()):
    """GDS of boxes in um, drawn in the order given; child boxes sit in an instance at (100, 0)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*kit_rules.LAYERS[layer])).insert(db.DBox(*box))
    if child:
        sub = layout.create_cell("sub")
        for layer, box in child:
            sub.shapes(layout.layer(*kit_rules.LAYERS[layer])).insert(db.DBox(*box))
        cell.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(100, 0))))
    layout.write(str(path))
    return path


def measure(tmp_path, shapes, **options):
    figures, notes = kit_rules.measure(draw(tmp_path / "t.gds", shapes, **options), "top")
    return figures, notes


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def test_lu_b_region_out_of_reach(tmp_path):
    figures, _ = measure(tmp_path, tie(0, 0, 1, 1) + nplus(26, 0, 28, 1) + METAL_QUIET)
    assert figures["lu_b_max_um"] == pytest.approx(27.0, abs=0.01)
    assert figures["lu_b_max_um"] > kit_rules.LU_B_REACH_UM
    assert figures["lu_b_regions_over"] == 1


def test_lu_b_far_end_of_strip(tmp_path):
    figures, _ = measure(tmp_path, tie(0, 0, 1, 1) + nplus(5, 0, 40, 1) + METAL_QUIET)
    assert figures["lu_b_max_um"] == pytest.approx(39.0, abs=0.01)
    assert figures["lu_b_regions_over"] == 1
    assert figures["lu_b_worst_x_um"] == pytest.approx(40.0, abs=0.05)


def test_lu_b_corner_known_answer(tmp_path):
    # far corner (10, 13) lies 9 and 12 um from the tie's corner (1, 1)
    figures, _ = measure(tmp_path, tie(0, 0, 1, 1) + nplus(8, 11, 10, 13) + METAL_QUIET)
    assert figures["lu_b_max_um"] == pytest.approx(15.0, abs=0.01)
    assert figures["lu_b_regions_over"] == 0


def test_lu_b_inside_guard_ring(tmp_path):
    ring = tie(-16, -16, 16, -15) + tie(-16, 15, 16, 16) + tie(-16, -15, -15, 15) + tie(15, -15, 16, 15)
    figures, _ = measure(tmp_path, ring + nplus(-5, -5, 5, 5) + METAL_QUIET)
    assert figures["lu_b_max_um"] == pytest.approx(15.0, abs=0.01)
    assert figures["lu_b_worst_x_um"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("mirrored", [False, True])
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_lu_b_worst_in_both_orders(tmp_path, mirrored, order):
    # far ends 12 and 18 um from the tie, on either side of it
    regions = [nplus(-12, 0, -5, 1), nplus(10, 0, 19, 1)] if mirrored else [nplus(5, 0, 13, 1), nplus(-18, 0, -10, 1)]
    shapes = tie(0, 0, 1, 1) + regions[order[0]] + regions[order[1]] + METAL_QUIET
    figures, _ = measure(tmp_path, shapes)
    assert figures["lu_b_max_um"] == pytest.approx(18.0, abs=0.01)
    assert figures["lu_b_nplus_regions"] == 2


def test_lu_b_wells_decide(tmp_path):
    # N+ in a well is a well tie, and p+ in a well is no substrate tie
    shapes = (tie(0, 0, 1, 1) + nplus(3, 0, 4, 1)
              + shape("NWell", 30, -5, 60, 5) + nplus(40, 0, 41, 1) + tie(35, 0, 36, 1)
              + METAL_QUIET)
    figures, _ = measure(tmp_path, shapes)
    assert figures["lu_b_max_um"] == pytest.approx(3.0, abs=0.01)
    assert figures["lu_b_ties"] == 1


def test_lu_b_through_hierarchy(tmp_path):
    figures, _ = measure(tmp_path, tie(0, 0, 1, 1) + METAL_QUIET, child=nplus(-88, 0, -86, 1))
    assert figures["lu_b_max_um"] == pytest.approx(13.0, abs=0.01)


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

def test_metal1_wide_space_broken(tmp_path):
    shapes = LU_QUIET + shape("Metal1", 0, 0, 10, 0.5) + shape("Metal1", 2, 0.7, 3.5, 0.9)
    figures, _ = measure(tmp_path, shapes)
    assert figures["m1_e_space_um"] == pytest.approx(0.20, abs=1e-4)
    assert figures["m1_e_margin_um"] == pytest.approx(-0.02, abs=1e-4)
    assert figures["wide_space_margin_um"] == pytest.approx(-0.02, abs=1e-4)


def test_metal3_very_wide_space_broken(tmp_path):
    shapes = LU_QUIET + shape("Metal3", 0, 0, 11, 11) + shape("Metal3", 11.5, -0.5, 12, 11.5)
    figures, _ = measure(tmp_path, shapes)
    assert figures["m3_f_space_um"] == pytest.approx(0.5, abs=1e-4)
    assert figures["m3_f_margin_um"] == pytest.approx(-0.1, abs=1e-4)
    assert figures["m3_e_margin_um"] == pytest.approx(0.26, abs=1e-4)
    assert figures["metal3_wide_margin_um"] == pytest.approx(-0.1, abs=1e-4)
    assert figures["wide_space_margin_um"] == pytest.approx(-0.1, abs=1e-4)


def test_topmetal2_wide_space_broken(tmp_path):
    shapes = LU_QUIET + shape("TopMetal2", 0, 0, 6, 60) + shape("TopMetal2", 10, 0, 12, 60)
    figures, _ = measure(tmp_path, shapes)
    assert figures["tm2_br_space_um"] == pytest.approx(4.0, abs=1e-4)
    assert figures["tm2_br_margin_um"] == pytest.approx(-1.0, abs=1e-4)
    assert figures["wide_space_margin_um"] == pytest.approx(-1.0, abs=1e-4)


def test_topmetal2_under_inductor_is_not_wide(tmp_path):
    shapes = (LU_QUIET + METAL_QUIET + shape("TopMetal2", 0, 0, 6, 60) + shape("TopMetal2", 10, 0, 12, 60)
              + shape("IND", -1, -1, 13, 61))
    figures, notes = measure(tmp_path, shapes)
    assert figures["tm2_br_wide_lines"] == 0
    assert "tm2_br_space_um" not in figures


def test_run_and_width_thresholds(tmp_path):
    # a run of exactly 1 um and a line of exactly 0.3 um fall outside M1.e
    shapes = (LU_QUIET + shape("Metal1", 0, 0, 10, 0.5) + shape("Metal1", 2, 0.7, 3, 0.9)
              + shape("Metal1", 5, 1.0, 7, 1.2)
              + shape("Metal2", 0, 0, 10, 0.39) + shape("Metal2", 0, 0.6, 10, 0.8))
    figures, notes = measure(tmp_path, shapes)
    assert figures["m1_e_space_um"] == pytest.approx(0.5, abs=1e-4)
    assert figures["m2_e_wide_lines"] == 0
    assert "m2_e_space_um" not in figures
    assert any(note.startswith("M2.e: no Metal2 line wider than 0.39 um") for note in notes)


def test_notch_of_a_wide_line(tmp_path):
    # a narrow arm folded back beside its own wide line
    shapes = (LU_QUIET + shape("Metal1", 0, 0, 10, 0.5) + shape("Metal1", 0, 0.5, 0.2, 0.9)
              + shape("Metal1", 0, 0.7, 10, 0.9))
    figures, _ = measure(tmp_path, shapes)
    assert figures["m1_e_space_um"] == pytest.approx(0.20, abs=1e-4)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_wide_worst_in_both_orders(tmp_path, order):
    neighbours = [shape("Metal1", 1, 0.75, 3, 0.95), shape("Metal1", 5, -0.5, 7, -0.3)]
    layers = [shape("Metal2", 20, 0, 30, 0.5) + shape("Metal2", 20, 0.79, 30, 0.99),
              shape("Metal4", 20, 10, 30, 10.5) + shape("Metal4", 20, 10.7, 30, 10.9)]
    shapes = LU_QUIET + shape("Metal1", 0, 0, 10, 0.5)
    for index in order:
        shapes += neighbours[index] + layers[index]
    figures, _ = measure(tmp_path, shapes)
    assert figures["m1_e_space_um"] == pytest.approx(0.25, abs=1e-4)
    assert figures["metal2_wide_margin_um"] == pytest.approx(0.05, abs=1e-4)
    assert figures["metal4_wide_margin_um"] == pytest.approx(-0.04, abs=1e-4)
    assert figures["wide_space_margin_um"] == pytest.approx(-0.04, abs=1e-4)


def test_layer_without_wide_line_says_so(tmp_path):
    shapes = LU_QUIET + shape("Metal1", 0, 0, 10, 0.5) + shape("Metal1", 0, 0.8, 10, 1.0)
    figures, notes = measure(tmp_path, shapes)
    assert figures["m4_e_wide_lines"] == 0
    assert "metal4_wide_margin_um" not in figures
    assert "metal4_wide_space_um" not in figures
    assert "Metal4: no wide line with a neighbour, no margin" in notes


# ----------------------------------------------------------------------------
# Whole script
# ----------------------------------------------------------------------------

def test_layout_that_holds(tmp_path):
    shapes = (tie(0, 0, 1, 1) + nplus(3, 0, 6, 1)
              + shape("Metal1", 0, 5, 10, 5.5) + shape("Metal1", 0, 5.8, 10, 6.0)
              + shape("Metal3", 0, 10, 11, 21) + shape("Metal3", 11.7, 10, 12.2, 21)
              + shape("TopMetal2", 20, 0, 26, 60) + shape("TopMetal2", 32, 0, 34, 60))
    result = run(draw(tmp_path / "t.gds", shapes), "top")
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        if not line.startswith("#"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    assert figures["lu_b_max_um"] == pytest.approx(5.0, abs=0.01)
    assert figures["m1_e_margin_um"] == pytest.approx(0.08, abs=1e-4)
    assert figures["m3_f_margin_um"] == pytest.approx(0.1, abs=1e-4)
    assert figures["tm2_br_margin_um"] == pytest.approx(1.0, abs=1e-4)
    assert figures["wide_space_margin_um"] == pytest.approx(0.08, abs=1e-4)
    assert all(value > 0 for name, value in figures.items() if name.endswith("margin_um"))


def failure(result):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("kit_rules: ")
    return lines[0]


def test_missing_file_fails(tmp_path):
    assert "no such file" in failure(run(tmp_path / "none.gds", "top"))


@pytest.mark.parametrize("content", [b"\x00\x06\x00\x02\x02\x58garbage after a header" * 3,
                                     b"not a layout at all\n",
                                     b""], ids=["header", "text", "empty"])
def test_garbled_file_fails(tmp_path, content):
    path = tmp_path / "bad.gds"
    path.write_bytes(content)
    failure(run(path, "top"))


def test_truncated_file_fails(tmp_path):
    path = draw(tmp_path / "t.gds", LU_QUIET + METAL_QUIET)
    path.write_bytes(path.read_bytes()[:-40])
    failure(run(path, "top"))


def test_missing_top_cell_fails(tmp_path):
    path = draw(tmp_path / "t.gds", LU_QUIET + METAL_QUIET)
    assert "no top cell nokit_top" in failure(run(path, "nokit_top"))


def test_no_nplus_fails(tmp_path):
    path = draw(tmp_path / "t.gds", tie(0, 0, 1, 1) + METAL_QUIET)
    assert "no N+" in failure(run(path, "top"))


def test_no_tie_fails(tmp_path):
    path = draw(tmp_path / "t.gds", nplus(0, 0, 1, 1) + METAL_QUIET)
    assert "no substrate tie" in failure(run(path, "top"))


def test_no_metal_fails(tmp_path):
    path = draw(tmp_path / "t.gds", LU_QUIET)
    assert "no metal" in failure(run(path, "top"))


# ----------------------------------------------------------------------------
# Netlist of the same cell
# ----------------------------------------------------------------------------

def test_netlist_of_the_cell_passes(tmp_path):
    path = draw(tmp_path / "t.gds", LU_QUIET + METAL_QUIET)
    netlist = tmp_path / "top.spice"
    netlist.write_text("* extracted\n.subckt top a b\nX0 a b a b sg13_lv_nmos w=1u l=1u\n.ends top\n")
    result = run(path, "top", "--netlist", netlist)
    assert result.returncode == 0, result.stderr
    assert "lu_b_max_um = " in result.stdout


def test_netlist_of_another_cell_fails(tmp_path):
    path = draw(tmp_path / "t.gds", LU_QUIET + METAL_QUIET)
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt topper a b\n.ends topper\n* .subckt top\n")
    assert "no subcircuit top" in failure(run(path, "top", "--netlist", netlist))


def test_missing_netlist_fails(tmp_path):
    path = draw(tmp_path / "t.gds", LU_QUIET + METAL_QUIET)
    assert "no such netlist" in failure(run(path, "top", "--netlist", tmp_path / "none.spice"))
