# ============================================================================
# test_logic_current.py     ngspice log checks of the routed logic's bench
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import logic_current  # noqa: E402

CLEAN = """Warning: singular matrix:  check node n.xlogic.x_158_.x1.nsg13_lv_nmos#NOI

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 4050
Note: Simulation executed from .control section
"""


def test_clean_log_passes(tmp_path):
    (tmp_path / "ngspice.log").write_text(CLEAN)
    logic_current.check_log(tmp_path / "ngspice.log")


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 3.7e-06, timestep = 1.25e-20: trouble with node xlogic.net4",
    "Note: Transient op started",
    "tran simulation(s) aborted",
    "Error: no such vector v(ready)",
])
def test_failed_log_fails(tmp_path, line):
    (tmp_path / "ngspice.log").write_text(CLEAN + line + "\n")
    with pytest.raises(logic_current.BenchError):
        logic_current.check_log(tmp_path / "ngspice.log")


def test_unfinished_or_missing_log_fails(tmp_path):
    (tmp_path / "ngspice.log").write_text(CLEAN.replace("No. of Data Rows : 4050\n", ""))
    with pytest.raises(logic_current.BenchError, match="no analysis finished"):
        logic_current.check_log(tmp_path / "ngspice.log")
    with pytest.raises(logic_current.BenchError, match="no ngspice log"):
        logic_current.check_log(tmp_path / "none.log")


def test_ports_follow_the_bench_deck():
    deck = (ROOT / "benches/logic_current.sp").read_text().replace("\n+", " ")
    line = next(line for line in deck.splitlines() if line.startswith("xlogic "))
    words = line.split()[1:-3]
    assert len(words) == len(logic_current.PORTS) == 30
    assert [words[index] for index in (0, 1, 3, 7, 14, 22, 29)] == ["clk", "en", "dec", "on7", "on0", "ready", "code0"]
    assert [logic_current.PORTS[index] for index in (0, 1, 3, 7, 14, 22, 29)] == \
        ["clk", "en", "dec", "sw_on7", "sw_on0", "ready", "code0"]


def test_ready_edges_from_the_rtl():
    assert logic_current.rtl_ready_edges((ROOT / "rtl/unamux_cal.sv").read_text()) == 36
    text = "parameter int START_CYCLES = 8, parameter int PHASE_A_CYCLES = 1, parameter int FINAL_CYCLES = 4"
    assert logic_current.rtl_ready_edges(text) == 2 + 8 + 21 + 4
    with pytest.raises(logic_current.BenchError, match="FINAL_CYCLES"):
        logic_current.rtl_ready_edges(text.replace("FINAL_CYCLES", "LAST_CYCLES"))


# ----------------------------------------------------------------------------
# Gate-level state and register templates
# ----------------------------------------------------------------------------

LIBRARY = """`timescale 1ns/10ps
module cell_dff (Q, CLK, D, RESET_B);
    output Q;
    input CLK, D, RESET_B;
    ihp_dff_r (int_q, notifier, CLK, D, r, x);
    buf (Q, int_q);
endmodule

module cell_nand2 (Y, A, B);
    output Y;
    input A, B;
    nand (Y, A, B);
endmodule
"""


def test_cell_models_finds_the_sequential_cells():
    text, sequential = logic_current.cell_models(LIBRARY, {"cell_nand2", "cell_dff"})
    assert sequential == {"cell_dff"}
    assert text.startswith("`timescale") and text.count("endmodule") == 2
    with pytest.raises(logic_current.BenchError, match="no module cell_inv"):
        logic_current.cell_models(LIBRARY, {"cell_inv"})


def test_gate_level_bench_drives_every_input():
    ports = [("clk", "input"), ("en", "input"), ("por_n", "input"), ("dec", "input"), ("sel[2]", "input"),
             ("sel[1]", "input"), ("sel[0]", "input"), ("ready", "output"), ("code[1]", "output"), ("code[0]", "output")]
    text = logic_current.gate_level_bench("unamux_cal", ports, ["state[2]$_DFF_PN0_", "_305_"])
    assert "logic [2:0] sel = '0;" in text
    assert "wire  [1:0] code;" in text
    assert '$display("q state[2]$_DFF_PN0_ %b", dut.\\state[2]$_DFF_PN0_ .Q);' in text
    assert "#1750;" in text and "initial #1250 en = 1'b1;" in text
    with pytest.raises(logic_current.BenchError, match="scan_in"):
        logic_current.gate_level_bench("unamux_cal", ports + [("scan_in", "input")], [])


def test_read_gate_level():
    text = "ready_ns = 36500\nq a 1\nq b 0\n"
    assert logic_current.read_gate_level(text, ["a", "b"]) == (36500, {"a": 1, "b": 0})
    with pytest.raises(logic_current.BenchError, match="no Q of b"):
        logic_current.read_gate_level("ready_ns = 36500\nq a 1\n", ["a", "b"])
    with pytest.raises(logic_current.BenchError, match="unknown"):
        logic_current.read_gate_level("ready_ns = 36500\nq a x\nq b 0\n", ["a", "b"])
    with pytest.raises(logic_current.BenchError, match="no READY"):
        logic_current.read_gate_level("no READY\n", ["a"])


@pytest.mark.parametrize("ready_ns, edges", [(36500, 36), (1500, 1), (36499, 35), (40500, 40)])
def test_edges_to_ready(ready_ns, edges):
    assert logic_current.edges_to_ready(ready_ns) == edges


def test_template_deck_and_node_voltages():
    deck = logic_current.template_deck("cell_dff", ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"], 1)
    assert "x1 q clk d vdd vdd 0 cell_dff" in deck and "vd   d    0 {vdd}" in deck
    assert "vd   d    0 0" in logic_current.template_deck("cell_dff", ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"], 0)
    with pytest.raises(logic_current.BenchError, match="SET_B"):
        logic_current.template_deck("cell_dfs", ["Q", "CLK", "D", "SET_B", "VDD", "VSS"], 1)
    nodes = logic_current.read_node_voltages("* Intermediate Transient Solution\n.ic v(x1.net5) = 1.2\n.ic v(q) = 1.19\n")
    assert nodes == {"x1.net5": 1.2, "q": 1.19}
    with pytest.raises(logic_current.BenchError, match="unreadable"):
        logic_current.read_node_voltages(".ic v(x1.net5) 1.2\n")
    with pytest.raises(logic_current.BenchError, match="no node voltages"):
        logic_current.read_node_voltages("* nothing\n")


INSTANCES = [("cell_dff", "state[2]$_DFF_PN0_", {"Q": "net18"}), ("cell_dff", "_305_", {"Q": "sync[1]"}),
             ("cell_nand2", "_146_", {"Y": "running"})]
TEMPLATES = {"cell_dff": {0: {"x1.net5": 0.0, "x1.net1": 1.2, "q": 0.0}, 1: {"x1.net5": 1.2, "x1.net1": 0.0, "q": 1.2}}}


def test_initial_conditions_follow_each_state():
    lines = logic_current.initial_conditions(INSTANCES, {"state[2]$_DFF_PN0_": 1, "_305_": 0}, TEMPLATES).splitlines()
    assert lines == [".ic v(xlogic.xstate_2___DFF_PN0_.net1) = 0", ".ic v(xlogic.xstate_2___DFF_PN0_.net5) = 1.2",
                     ".ic v(xlogic.x_305_.net1) = 1.2", ".ic v(xlogic.x_305_.net5) = 0"]


@pytest.mark.parametrize("first, second", [(1, 0), (0, 1)])
def test_check_states(first, second):
    states = {"state[2]$_DFF_PN0_": first, "_305_": second}
    nodes = {"xlogic.net18": 1.2 * first, "xlogic.sync1": 1.2 * second}
    logic_current.check_states(nodes, INSTANCES, states, 1.2)
    with pytest.raises(logic_current.BenchError, match="left their state"):
        logic_current.check_states({"xlogic.net18": 1.2 * second, "xlogic.sync1": 1.2 * first}, INSTANCES, states, 1.2)
    with pytest.raises(logic_current.BenchError, match="no voltage of xlogic.sync1"):
        logic_current.check_states({"xlogic.net18": 1.2 * first}, INSTANCES, states, 1.2)
