# ============================================================================
# test_routed_logic.py     routed netlist typed onto SPICE
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import routed_logic  # noqa: E402

CASES = ROOT / "tests/cases/routed"


def inputs():
    return {name: (CASES / name).read_text() for name in ("small.v", "small.spef", "cells.spice", "cells.v")}


def typed(files=None, **options):
    files = files or inputs()
    return routed_logic.subcircuit(files["small.v"], files["small.spef"], files["cells.spice"], files["cells.v"],
                                   **options)


def lines(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


def test_known_netlist():
    text, cells, capacitors, used = typed()
    body = lines(text)
    assert body[0] == ".subckt small_routed clk a y b1 b0 vdd vss"
    assert "x_1_ _0_ a b1 vdd vss cell_nand2" in body
    assert "xheld_0___DFF_P_ held0 clknet_0_clk _0_ vdd vss cell_dff" in body
    assert "x_2_ y held0 b0 vdd vss cell_nand2" in body
    assert (cells, capacitors, used) == (5, 7, ["cell_buf", "cell_dff", "cell_nand2"])
    assert body[-1] == ".ends small_routed"


def test_capacitance_in_farads():
    body = lines(typed()[0])
    assert "cw__0_ _0_ vss 1.2e-15" in body
    assert "cw_held0 held0 vss 2.5e-15" in body
    assert "cw_clknet_0_clk clknet_0_clk vss 4e-15" in body
    assert not any(line.startswith("cw_b1 ") for line in body)


def test_femtofarad_unit():
    files = inputs()
    files["small.spef"] = files["small.spef"].replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    assert "cw__0_ _0_ vss 1.2e-18" in lines(typed(files)[0])


def test_open_output_gets_its_own_node():
    assert "xclkload0 open_clkload0_X clknet_0_clk vdd vss cell_buf" in lines(typed()[0])


def test_port_order():
    body = lines(typed(order=["a", "b0", "b1", "clk", "y"])[0])
    assert body[0] == ".subckt small_routed a b0 b1 clk y vdd vss"
    with pytest.raises(routed_logic.NetlistError, match="missing"):
        typed(order=["a", "b0", "clk", "y"])


@pytest.mark.parametrize("old, new, message", [
    (".B(\\b[0] ),", "", "pin B of cell_nand2 is unconnected"),
    ("cell_buf clkbuf_0_clk", "cell_inv clkbuf_0_clk", "cell_inv of clkbuf_0_clk is not in the cell library"),
    ("endmodule", "", "no complete module"),
    ("cell_nand2 _2_ (", "cell_nand2 _2_ ((", "unreadable connections of _2_"),
    (".Y(y));", ".Y(y), .Y(a));", "pin Y of _2_ is connected twice"),
    (" wire _0_;", " wire _0_;\n assign y = a;", "an assign is not a cell"),
    ("\\held[0]$_DFF_P_", "\\held[0]$_DFF_P_ .X(a)", "unreadable statement"),
])
def test_bad_netlist_fails(old, new, message):
    files = inputs()
    assert old in files["small.v"]
    files["small.v"] = files["small.v"].replace(old, new, 1)
    with pytest.raises(routed_logic.NetlistError, match=message):
        typed(files)


@pytest.mark.parametrize("old, new, message", [
    ("*C_UNIT 1 PF", "", "no \\*C_UNIT"),
    ("*D_NET *2 0.0025", "*D_NET *2 0.00x25", "unreadable"),
    ("*D_NET *3 0.004\n*END\n", "", "without a SPEF capacitance: clknet_0_clk"),
    ("*D_NET a 0.0002", "*D_NET a 0.0002\n*END\n\n*D_NET c 0.0001", "SPEF net c is not in the netlist"),
    ("*3 clknet_0_clk\n", "", "not in the name map"),
    ("*SPEF", "SPEF", "not a SPEF file"),
])
def test_bad_spef_fails(old, new, message):
    files = inputs()
    assert old in files["small.spef"]
    files["small.spef"] = files["small.spef"].replace(old, new, 1)
    with pytest.raises(routed_logic.NetlistError, match=message):
        typed(files)


def test_names_that_collide_fail():
    files = inputs()
    files["small.v"] = files["small.v"].replace("wire _0_;", "wire _0_;\n wire \\held.0 ;").replace(
        ".Q(\\held[0] ));", ".Q(\\held[0] ));\n cell_buf extra (.A(\\held.0 ), .X(\\held_0 ));")
    with pytest.raises(routed_logic.NetlistError, match="both become"):
        typed(files)


def test_command_fails_on_missing_file(tmp_path):
    out = tmp_path / "routed.spice"
    arguments = [str(CASES / "small.v"), str(tmp_path / "none.spef"), "--cells", str(CASES / "cells.spice"),
                 "--models", str(CASES / "cells.v"), "--out", str(out)]
    assert routed_logic.main(arguments) == 1
    assert not out.exists()
    arguments[1] = str(CASES / "small.spef")
    assert routed_logic.main(arguments) == 0
    assert out.read_text().count("\n.ends small_routed") == 1
