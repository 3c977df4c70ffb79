# Calibration logic flow

## 1 Design

The calibration logic `unamux_cal` is taken through the stock OpenROAD flow (ORFS) on the ihp-sg13g2 platform, from the same SystemVerilog file that the benches simulate. Yosys reads it with its built-in slang frontend. The cosimulation wrapper is not part of the flow.

`flow/run.sh` removes build/flow (or the folder given as its argument), runs the flow's `finish` and `drc` targets there on two threads, and then prints the figures that `tools/flow_report.py` reads from the reports. It fails when any flow step fails or a report cannot be read. `make flow` runs the same script, and signoff runs it as the command bench `flow`. The bench `logic_current` runs it again in its own folder and simulates the routed netlist on transistors (section 6).

## 2 Timing constraints

The clock is 1 MHz, and registers on both edges launch and capture data. The slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners are timed together in every step, with a 5 % early and late derate on cell and net delays. Port delays refer to the mean clock arrival at the registers once the tree is built, so timing repair is held back until then (`post_cts.tcl`).

The port budgets are listed below.

| Port      | Budget                                                   | Reason |
|-----------|----------------------------------------------------------|--------|
| dec       | arrives at most 250 ns after a falling edge              | the comparator decides after strobe rises on a falling edge, and the SAR takes the decision on the next rising edge |
| en, por_n | reach every register within 100 ns, no hold check        | asynchronous reset, released through the two-flop synchroniser |
| sel[2:0]  | reaches the registers and sw_on within 100 ns, no hold check | static input with no relation to the clock |
| outputs   | settle within 100 ns of either edge, hold against 0 ns   | level shifters and switches that move on both edges |

Every input is driven by an sg13g2_buf_4 and every output carries 10 fF. The fanout limit is 8 and the clock uncertainty is 0.2 ns for setup and 0.05 ns for hold.

Every register takes its clock from the kit's clock-gating cell sg13g2_lgcp_1, which the RTL instantiates. The clock propagates through the cell, and the tree is built after it. OpenSTA checks the cell's enable against the rising CLK edge with the setup and hold of the cell's Liberty, as a clock-gating check in the path group clk, so the corner slacks of section 5 include it. The platform lists the cell as dont_use, which keeps synthesis and repair from adding one and leaves the instantiated cell in place.

## 3 Flow settings

The main settings are listed below.

| Setting                   | Value                                  | Reason |
|---------------------------|----------------------------------------|--------|
| CORNERS                   | slow fast                              | the flow repairs both corners, not only the typical one |
| HOLD_SLACK_MARGIN         | 0.1 ns                                 | hold is repaired with some margin at the fast corner |
| SKIP_CTS_REPAIR_TIMING    | 1, with POST_CTS_TCL                   | repair runs after the SDC is read again against the built tree |
| CORE_UTILIZATION          | 70 %                                   | small core that the router still clears in four iterations |
| PLACE_DENSITY             | 0.80                                   | follows the utilisation |
| CTS_CLUSTER_SIZE          | 8                                      | the Liberty fanout limit of 8 applies to clock nets too |
| CTS_BUF_DISTANCE          | 100 um                                 | buffers the root of the tree |
| MAKE_TRACKS               | 0.48 um in x, 0.42 um in y, Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL             | layer adjustment 0.3                   | faster routing on the corrected tracks |
| FILL_CELLS                | sg13g2_fill_1, _2, _4, _8              | no decap cells, placed before detailed routing (`pre_route.tcl`) |
| POST_FINAL_REPORT_TCL     | `corner_slack.tcl`                     | adds the worst setup and hold slack of each corner to the final report |

The die keeps the platform's core margin of 17.5 um, which the power ring of the stock grid needs.

## 4 Figures

The figures are read as shown below.

| Figure           | Source |
|------------------|--------|
| `setup_slack_ns` | lowest setup slack over path groups and both corners, from the corner sections of 6_finish.rpt |
| `hold_slack_ns`  | lowest hold slack over path groups and both corners, from the same report |
| `violations`     | router DRC errors and antenna-violating nets (5_2_route.json), max slew, capacitance and fanout violations (6_report.json), and markers of the platform's KLayout deck (6_drc.lyrdb) |

The KLayout deck also checks global density and 800 um window coverage (AFil, GFil, M1 to M5 density and fill coverage, TM1 and TM2 density). These rules are judged on the filled chip, and a block alone breaks all 15 of them. They are left out of the count and printed in a note. A missing report, a missing section or an unreadable line stops the reader with an error.

## 5 Results

The figures below come from `bash flow/run.sh`, the flow bench's command, on the RTL with the clock-gating cell.

| Corner | Worst setup slack | Worst hold slack |
|--------|-------------------|------------------|
| slow   | 98.165 ns         | 0.377 ns         |
| fast   | 99.163 ns         | 0.123 ns         |

The worst setup path is the 100 ns bound from por_n to the reset of closed_fall. The worst hold path ends at code[0] at the fast corner. The gating cell's enable has 997.65 ns of setup slack and 1.08 ns of hold slack at the slow corner.

The layout of the same run is summarised below.

| Item                                   | Value |
|----------------------------------------|-------|
| Cells after synthesis                  | 188, of which 30 flip-flops and one clock-gating cell |
| Cells after routing, fillers excluded  | 235, with 10 clock buffers, 4 clock inverters and 35 port and repair buffers |
| Filler cells                           | 142 |
| Die                                    | 98.61 x 98.61 um (9724 um2) |
| Core                                   | 62.88 x 60.48 um, 84 % filled by cells |
| Router DRC, antenna, electrical, KLayout | 0, 0, 0, 0 |
| Chip-level density markers (not counted) | 15 |
| Flow run time                          | 62 s on two threads |

## 6 Routed netlist on transistors

The bench `logic_current` (`tools/logic_current.py`) runs the flow in its own folder and types 6_final.v onto the kit's cells, which `signoff extract` takes from the kit's layout with the capacitance of their wiring. Each net gets its total capacitance from 6_final.spef as one capacitor to VSS (`tools/routed_logic.py`). The same netlist runs in Icarus on the kit's cell models until READY, and every register's state 1.75 us after READY, with CLK low, is set on transistors from a template of that register cell's inner nodes. The deck (`benches/logic_current.sp`) then runs 3.3 us at the sign-off's tt corner with CLK at 1 MHz from a kit buffer, reads the supply current over two whole periods, and fails if any register has left its state. At tt the gated logic draws 0.046 uA, and the same logic clocked after READY drew 0.975 uA.

## 7 Not covered

The flow's own `make lvs` fails as installed and is not run. The layout is timed by the flow itself (OpenRCX parasitics, both corners in one session). signoff has no configuration of kind block for this logic, so it neither re-times the layout nor runs its own DRC and LVS on it.
