#!/usr/bin/env python3
# ============================================================================
# logic_current.py     routed calibration logic's current on transistors
# ============================================================================
"""Supply current of the routed calibration logic after READY, on the kit's extracted cells.

The kit's cells come from their own layout through `signoff extract`, and
each net carries its wire capacitance from the flow's SPEF. The registers
start in the state that the same netlist reaches after READY in Icarus.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
import routed_logic  # noqa: E402

PORTS = ("clk en por_n dec sel2 sel1 sel0 sw_on7 sw_on6 sw_on5 sw_on4 sw_on3 sw_on2 sw_on1 sw_on0 "
         "fb_on short_on cc_on cac_rst strobe half div_en ready code6 code5 code4 code3 code2 code1 code0").split()
RESULTS = "results/ihp-sg13g2/unamux_cal/base"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_VERILOG = KIT / "libs.ref/sg13g2_stdcell/verilog"

# Gate-level run: CLK rises at 0.5 us plus whole microseconds and EN at
# 1.25 us, as in the deck's own time base shifted by the sample moment.
PERIOD_NS = 1000
FIRST_EDGE_NS = 500
ENABLE_NS = 1250
SAMPLE_AFTER_READY_NS = 1750

# Registers with a template of their internal nodes, and latches that are
# transparent while CLK is low, where the deck starts.
REGISTERS = {"sg13g2_dfrbpq_1"}
TRANSPARENT_LOW = {"sg13g2_lgcp_1"}

# The operating point meets a singular matrix at the PSP models' internal
# noise nodes and converges by gmin stepping. Only its transient fallback,
# which can leave a latch at its balance point, fails the run.
FAILED = re.compile(r"^\s*Error|simulation\(s\) aborted|Timestep too small|no such vector|"
                    r"not available or has zero length|Transient op started", re.M | re.I)
TIMESTEP = re.compile(r"Timestep too small", re.I)

# ngspice stopped with 'Timestep too small' at the rising CLK edge at 2.25 us
# of the gated logic at print steps of 48, 45 and 44 ns, and at none of 43,
# 46, 47, 49 and 50 ns. A stopped run is repeated with the next print step,
# which moves every time step.
PRINT_STEPS_NS = (50, 49, 47, 46, 43, 41)


class BenchError(RuntimeError):
    """A step of the bench that did not finish or a state that is not the expected one."""


# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

def run(command, log, cwd=ROOT):
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    return done.returncode


def must_run(command, log, cwd=ROOT):
    if run(command, log, cwd) != 0:
        raise BenchError(f"{' '.join(map(str, command[:2]))} failed, see {log}")


def check_log(log):
    """Raise if the ngspice log shows an error or no finished analysis."""
    text = Path(log).read_text(errors="replace") if Path(log).is_file() else ""
    if not text:
        raise BenchError(f"{log}: no ngspice log")
    if FAILED.search(text):
        raise BenchError(f"{log}: ngspice reported a failure")
    if "No. of Data Rows" not in text:
        raise BenchError(f"{log}: no analysis finished")


def spice_init():
    osdi = KIT / "libs.tech/ngspice/osdi"
    return "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n" + "".join(
        f"osdi {osdi / name}.osdi\n" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"))


def rtl_ready_edges(text):
    """Rising CLK edges from EN to READY that the RTL's cycle counts give, with the two-flop synchroniser."""
    counts = {}
    for name in ("START_CYCLES", "PHASE_A_CYCLES", "FINAL_CYCLES"):
        found = re.search(rf"\bparameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not found:
            raise BenchError(f"the RTL gives no {name}")
        counts[name] = int(found.group(1))
    return 2 + counts["START_CYCLES"] + 7 * (counts["PHASE_A_CYCLES"] + 2) + counts["FINAL_CYCLES"]


# ----------------------------------------------------------------------------
# Gate-level state after READY
# ----------------------------------------------------------------------------

def cell_models(library, kinds):
    """The kit's Verilog modules of the given cells, and the sequential ones among them."""
    modules, sequential = [], set()
    for kind in sorted(kinds):
        found = re.search(rf"^module {kind} \(.*?^endmodule", library, re.M | re.S)
        if not found:
            raise BenchError(f"the kit's Verilog has no module {kind}")
        modules.append(found.group(0))
        if re.search(r"\bihp_(dff|latch)\w*\s*\(", found.group(0)):
            sequential.add(kind)
    return "`timescale 1ns/10ps\n\n" + "\n\n".join(modules) + "\n", sequential


def gate_level_bench(module, ports, registers):
    """An Icarus testbench that prints when READY rises and every register's Q after it."""
    signals = {}
    for port, direction in ports:
        base, _, index = port.partition("[")
        width, _ = signals.get(base, (0, direction))
        signals[base] = (max(width, int(index.rstrip("]")) + 1 if index else 1), direction)
    lines = ["`timescale 1ns / 1ps", "", "module routed_tb;", ""]
    initial = {"clk": "1'b0", "en": "1'b0", "por_n": "1'b1", "dec": "1'b0", "sel": "'0"}
    for base, (width, direction) in signals.items():
        span = f"[{width - 1}:0] " if width > 1 else ""
        if direction == "input":
            if base not in initial:
                raise BenchError(f"the netlist has an input {base} that the testbench does not drive")
            lines.append(f"    logic {span}{base} = {initial[base]};")
        else:
            lines.append(f"    wire  {span}{base};")
    lines += ["", f"    {module} dut (.*);", "",
              f"    initial begin #{FIRST_EDGE_NS}; forever begin clk = 1'b1; #{PERIOD_NS // 2}; "
              f"clk = 1'b0; #{PERIOD_NS // 2}; end end",
              f"    initial #{ENABLE_NS} en = 1'b1;", "",
              "    initial begin",
              "        @(posedge ready);",
              '        $display("ready_ns = %0d", $time);',
              f"        #{SAMPLE_AFTER_READY_NS};"]
    lines += [f'        $display("q {name} %b", dut.\\{name} .Q);' for name in registers]
    lines += ["        $finish;", "    end", "",
              f"    initial begin #{ENABLE_NS + 60 * PERIOD_NS}; $display(\"no READY\"); $finish; end", "",
              "endmodule", ""]
    return "\n".join(lines)


def read_gate_level(text, registers):
    """READY's time in ns and each register's Q after it; a missing or unknown value raises."""
    ready = re.search(r"^ready_ns = (\d+)\s*$", text, re.M)
    if not ready:
        raise BenchError("the gate-level run shows no READY")
    found = dict(re.findall(r"^q (\S+) ([01xzXZ])\s*$", text, re.M))
    missing = [name for name in registers if name not in found]
    if missing:
        raise BenchError(f"the gate-level run gives no Q of {', '.join(missing[:4])}")
    unknown = [name for name in registers if found[name] not in "01"]
    if unknown:
        raise BenchError(f"Q of {', '.join(unknown[:4])} is unknown after READY")
    return int(ready.group(1)), {name: int(found[name]) for name in registers}


def edges_to_ready(ready_ns):
    """Rising CLK edges after EN up to and including READY's."""
    if ready_ns < ENABLE_NS:
        raise BenchError("READY rose before EN")
    return sum(1 for edge in range(FIRST_EDGE_NS, ready_ns + 1, PERIOD_NS) if edge > ENABLE_NS)


# ----------------------------------------------------------------------------
# Register states on transistors
# ----------------------------------------------------------------------------

TEMPLATE = """register state template
.include header.spice
.include kit_cells.spice
vdd  vdd  0 {{vdd}}
vd   d    0 {level}
vclk clk  0 pulse(0 {{vdd}} 2n 50p 50p 5n 20n)
x1 {pins} {cell}
.control
tran 0.1n 12n
wrnodev template.ic
.endc
.end
"""


def template_deck(cell, ports, bit):
    """A deck that clocks one register in with D at bit and ends with CLK low."""
    wiring = {"CLK": "clk", "D": "d", "RESET_B": "vdd", "VDD": "vdd", "VSS": "0"}
    pins = []
    for port in ports:
        if port in wiring:
            pins.append(wiring[port])
        elif port == "Q":
            pins.append("q")
        else:
            raise BenchError(f"{cell}: no template for its port {port}")
    return TEMPLATE.format(level="{vdd}" if bit else "0", pins=" ".join(pins), cell=cell)


def read_node_voltages(text):
    """Node voltages from an ngspice wrnodev file."""
    nodes = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        found = re.fullmatch(r"\.ic\s+v\((\S+)\)\s*=\s*(\S+)\s*", line)
        if not found:
            raise BenchError(f"unreadable node voltage line: {line}")
        nodes[found.group(1)] = float(found.group(2))
    if not nodes:
        raise BenchError("no node voltages")
    return nodes


def initial_conditions(instances, states, templates):
    """.ic lines that set every register's internal nodes to its template for its state."""
    lines = []
    for cell, name, _ in instances:
        if name not in states:
            continue
        inside = {node[3:]: value for node, value in templates[cell][states[name]].items() if node.startswith("x1.")}
        if not inside:
            raise BenchError(f"the template of {cell} holds no internal node")
        lines += [f".ic v(xlogic.x{routed_logic.spice_name(name)}.{node}) = {value:.6g}"
                  for node, value in sorted(inside.items())]
    return "\n".join(lines) + "\n"


def check_states(nodes, instances, states, vdd):
    """Raise unless every register's Q still holds its state at the end of the run."""
    wrong = []
    for cell, name, pins in instances:
        if name not in states:
            continue
        node = f"xlogic.{routed_logic.spice_name(pins['Q'])}"
        if node not in nodes:
            raise BenchError(f"the run gives no voltage of {node}")
        if (nodes[node] > vdd / 2) != bool(states[name]):
            wrong.append(name)
    if wrong:
        raise BenchError(f"{len(wrong)} registers left their state, among them {wrong[0]}")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", required=True, help="signoff configuration whose kit gives the cells' layouts")
    parser.add_argument("--folder", default=None, help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    try:
        folder = Path(arguments.folder or os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder.mkdir(parents=True, exist_ok=True)
        if header.resolve() != (folder / "header.spice").resolve():
            shutil.copy(header, folder / "header.spice")
        (folder / ".spiceinit").write_text(spice_init())

        # Routed netlist
        flow = folder / "flow"
        must_run(["bash", "flow/run.sh", str(flow)], folder / "flow.log")
        verilog = (flow / RESULTS / "6_final.v").read_text()
        spef = (flow / RESULTS / "6_final.spef").read_text()
        module, ports, instances = routed_logic.read_verilog(verilog)
        kinds = {cell for cell, _, _ in instances} | {"sg13g2_buf_1"}

        # The kit's cells from their layout
        must_run(["signoff", "extract", arguments.config, *sorted(kinds), "-j", "1", "--out",
                  str(folder / "extract"), "--to", str(folder / "extracted")], folder / "extract.log")
        cells = "".join((folder / "extracted" / f"{kind}.spice").read_text() + "\n" for kind in sorted(kinds))
        (folder / "kit_cells.spice").write_text(cells)
        library = (KIT_VERILOG / "sg13g2_stdcell.v").read_text()
        text, count, capacitors, used = routed_logic.subcircuit(verilog, spef, cells, library, order=PORTS)
        (folder / "routed.spice").write_text(text)
        print(f"logic_current: {count} cells of {len(used)} kinds, {capacitors} wire capacitors", file=sys.stderr)

        # The state after READY, from the same netlist in Icarus
        models, sequential = cell_models(library, used)
        unknown = sorted(sequential - REGISTERS - TRANSPARENT_LOW)
        if unknown:
            raise BenchError(f"no start state for the sequential cells {', '.join(unknown)}")
        registers = [name for cell, name, _ in instances if cell in REGISTERS]
        (folder / "gate_cells.v").write_text(models)
        (folder / "routed_tb.sv").write_text(gate_level_bench(module, ports, registers))
        must_run(["iverilog", "-g2012", "-gno-specify", "-s", "routed_tb", "-o", "routed_tb.vvp", "routed_tb.sv",
                  str(flow / RESULTS / "6_final.v"), "gate_cells.v", str(KIT_VERILOG / "sg13g2_udp.v")],
                 folder / "iverilog.log", cwd=folder)
        must_run(["vvp", "-n", "routed_tb.vvp"], folder / "gate_level.log", cwd=folder)
        ready_ns, states = read_gate_level((folder / "gate_level.log").read_text(), registers)
        edges = edges_to_ready(ready_ns)
        expected = rtl_ready_edges((ROOT / "rtl/unamux_cal.sv").read_text())
        if edges != expected:
            raise BenchError(f"the routed netlist raised READY on rising edge {edges} after EN, the RTL gives {expected}")

        # Register templates and the start state on transistors
        templates = {}
        for cell in sorted(REGISTERS & set(used)):
            ports_of = routed_logic.read_cell_ports(cells)[cell]
            for bit in (0, 1):
                work = folder / f"template_{cell}_{bit}"
                work.mkdir(exist_ok=True)
                for name in ("header.spice", "kit_cells.spice", ".spiceinit"):
                    shutil.copy(folder / name, work / name)
                (work / "template.sp").write_text(template_deck(cell, ports_of, bit))
                must_run(["ngspice", "-b", "template.sp"], work / "ngspice.log", cwd=work)
                check_log(work / "ngspice.log")
                templates.setdefault(cell, {})[bit] = read_node_voltages((work / "template.ic").read_text())
        (folder / "state.ic").write_text(initial_conditions(instances, states, templates))

        # Simulation after READY
        deck = (ROOT / "benches/logic_current.sp").read_text()
        for step in PRINT_STEPS_NS:
            (folder / "logic_current.sp").write_text(re.sub(r"^tran 50n ", f"tran {step}n ", deck, flags=re.M))
            for name in ("logic_current.dat", "end.ic"):
                (folder / name).unlink(missing_ok=True)
            run(["ngspice", "-b", "logic_current.sp"], folder / f"ngspice_{step}n.log", cwd=folder)
            log = (folder / f"ngspice_{step}n.log").read_text(errors="replace")
            if not TIMESTEP.search(log):
                break
            print(f"logic_current: 'Timestep too small' at a {step} ns print step", file=sys.stderr)
        check_log(folder / f"ngspice_{step}n.log")
        columns = measure.read_wrdata(folder / "logic_current.dat", ("v(en)", "v(clk)", "v(ready)", "i(vlogic)"))
        figures = measure.logic_idle_figures(columns, vdd)
        check_states(read_node_voltages((folder / "end.ic").read_text()), instances, states, vdd)
        figures["ready_edges"] = float(edges)
    except (BenchError, routed_logic.NetlistError, measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"logic_current: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
