# UNAMUX

UNAMUX is an eight-input analog monitor multiplexer with a self-calibrating buffer for the always-on telemetry domain of a processor or accelerator die, on IHP SG13G2. It routes supply taps and thermal-diode voltages to a shared housekeeping ADC. The buffer is a two-stage Miller OTA whose input pair is bulk-driven (two sg13_lv pMOS, each in its own n-well, driven on their wells), folded into a composite self-cascode load. A 7-bit trim DAC and a StrongARM comparator, sequenced by a SystemVerilog SAR, trim the buffer's offset at every enable. The core runs from VDD (1.08 to 1.32 V), the sg13_hv switch gates from VDDIO (3.0 to 3.6 V), over -20 to 105 C.

```
 IN0 --[SW0]--+                            S_FB
 ...          +--- MUXO ----+-- INP    +----[ ]----+
 IN7 --[SW7]--+      |      |          |           |
                     +--[S_SHORT]-- INN+  bulk-driven OTA  +---- OUT -> ADC (2 pF)
                                       |  folded self-cascode load |   |
                        unamux_dac --> |  fold nodes, Cc + Rz      |  C_AC
                        unamux_bias -> |  Cc lift switch           | StrongARM <- VMID
 EN, CLK, SEL[2:0] --> unamux_cal (SystemVerilog, d_cosim in ngspice)
                       --> switches, trim code, Cc lift, C_AC reset, strobe, READY
```

## 1 Results

The datasheet (doc/datasheet.md) gives the channel's figures over the three corners, its timing, rules of use and curves. The table below is the sign-off of the channel from the CI run of commit 64eccd7 (`.ci/run` on a clean clone with an empty HOME, 17 minutes on 8 cores, section 2). Every figure of the earlier run of e63aebb came out within its tolerance in this one, but READY at ff_hot, which moved by one clock cycle (doc/signoff_cost.md). The OTA is drawn (doc/unamux_ota_layout.png), and every bench that contains it simulates its extracted netlist (C only, from Magic); those figures are marked extracted. The other blocks are not drawn, so the block benches and the rest of each channel are schematic. A row marked pending stands in `signoff/pending` with its reason. The last line of the channel's run was SIGNOFF OPEN, with dac_dnl its only failing item, and that of the OTA's own sign-off SIGNOFF PASS. All four planted faults were caught: the OTA's merged wells fail LVS, the reference without its start-up branch fails reference_start_time, the logic with S_SHORT closing a cycle late fails logic_bench, and the DAC master drawn 50 um long in place of 5 um fails model_offset_cal (the model's worst offset after calibration rose to 1.66 to 2.03 mV over the corners, from 0.34 to 0.65 mV).

| Row | Limit | Worst figure | Where | Netlist | Status |
|-----|-------|--------------|-------|---------|--------|
| channel_tt, every channel after calibration, abs(OUT - IN) | 3.1 mV max | 0.142 mV | tt | extracted | met |
| channel, the same at every corner | 3.1 mV max | 0.432 mV | ff_hot | extracted | met |
| offset_cal, offset after calibration at 0.6 V, three seeds | 1 mV max | 0.164 mV | ss_cold, seed 1 | extracted | met |
| pretrim_offset, sigma of 30 samples (reported) | none | 2.36 mV | ss_cold | extracted | reported |
| trim_cover, pre-trim sigma over trim half-range | 0.2222 max | 0.133 | ss_cold | extracted | met |
| gain_error, 0.25 to 0.9 V | 0.6 % max | 0.048 % | ff_hot | extracted | met |
| settle, 0.25 to 0.9 V and back, 1 mV, 2 pF, 20 kOhm | 5 us max | 2.13 us | ss_cold | extracted | met |
| phase_margin, 1 and 3 pF, inputs 0.25, 0.6, 0.9 V | 50 deg min | 52.5 deg | ff_hot, 3 pF | extracted | met |
| ready, EN to calibrated output within 1 mV, EN 4 us after 1 us supply ramps | 40 us max | 36.5 us | ss_cold | extracted | met |
| core_current after calibration, channel with its logic in Icarus | 18 uA max | 16.96 uA | tt | extracted | met |
| off_channels, seven at the opposite rail, 105 C | 0.5 mV max | 0.0016 mV | ff_hot | extracted | met |
| noise, 10 Hz to 100 kHz, from .noise, 0.6 V input (stretch) | 80 uVrms max | 79.0 uVrms | ss_cold | extracted | met |
| reference_start, 1 and 100 us ramps | 0.98 to 1.02 | 1.000 | every corner | schematic | met |
| ota_area, bounding box of the drawn OTA (reported) | none | 15742 um2 | layout | drawn | reported |
| logic_reset, unknown outputs after reset in Icarus | 0 max | 0 | none | logic | met |
| logic_bench, self-checking bench of the logic, failed checks | 0 max | 0 | none | logic | met |
| model_gain_error, model against transistors on gain error | 0.15 pp max | 0.00026 pp | ff_hot | model and extracted | met |
| drift, trimmed at -20 C and held at 105 C (stretch) | 1.5 mV max | 2.35 mV | ff_hot | model | missed |
| cal_yield, share of 1000 draws within 1 mV (reported) | none | 100 % | every corner | model | reported |
| flow_setup, worst setup slack, slow and fast Liberty, 5 % derate | 0 ns min | 98.24 ns | slow | routed logic | met |
| flow_hold, worst hold slack, same | 0 ns min | 0.109 ns | fast | routed logic | met |
| flow_violations, router, antenna, electrical and KLayout | 0 max | 0 | none | routed logic | met |

The noise bench holds the selected input at 0.6 V. At 0.9 V, the top of the rated input range, the same .noise analysis gave 87.0 uVrms at ss_cold and 79.4 uVrms at tt (`signoff sim` of a copy of the noise deck with its input at 0.9 V, on commit 6675a0d), so the noise stretch row is missed at 0.9 V input at ss_cold. The input-referred noise of the bulk-driven pair grows with the input level, because gmb falls as the wells rise above the common source.

The ready row's figure comes from EN raised 4 us after both supplies reached their range. READY comes later when EN rises sooner after the supplies, because the power-on reset holds the logic until its VDD slope detector releases after the ramp. With EN tied to VDD, READY follows the reset's release by one whole calibration of 36 CLK cycles. After a fast VDDIO ramp it therefore comes up to about 36 us after VDDIO reaches its range. The en_ramp_ready figure of 12.5 us belongs to a VDDIO ramp of 100 us, during which the reset is released, so most of the calibration runs before VDDIO is in range.

The drift row is a stretch row and gates nothing. It is missed because the trim step falls by 15 % from -20 to 105 C (doc/failures/unamux_dac_drift.md), and no attempt at it is recorded. The flow's violation count leaves out the 15 chip-level density and coverage items of the kit's KLayout deck, which a block alone always breaks, and prints them in a note (flow/README.md).

The core_current row reads the channel bench, in which the logic runs in Icarus and draws no current. The routed logic on the kit's extracted cells, with its registers clock-gated once READY is high, draws 0.046 uA after READY with CLK running (logic_current), and a goal of the project's own holds the sum of the two to the same 18 uA.

The rows of the project's own are listed below in the same way.

| Row | Limit | Worst figure | Where | Netlist | Status |
|-----|-------|--------------|-------|---------|--------|
| phase_a_recovery, OUT from a rail to 0.1 mV, comparator loaded | 2 us max | 1.90 us | ss_cold | extracted | met |
| loop_operating_point, noise_operating_point, abs(OUT - IN) at the .ac and .noise point | 20 mV max | 1.53 mV | ff_hot | extracted | met |
| ready_powerup, READY during a 1 us supply ramp | 0.1 V max | 0.019 V | ss_cold | extracted | met |
| logic_current, routed logic after READY, CLK at 1 MHz (reported) | none | 0.046 uA | tt | routed logic, extracted kit cells | reported |
| core_current_with_logic_ua (goal), core_current plus logic_current | 18 uA max | 17.00 uA | tt | extracted and routed logic | met |
| en_ramp_ready, READY after both supplies are in range, EN on VDD, VDDIO last over 100 us | 0 us min | 12.5 us | ss_cold | extracted | met |
| en_ramp_error, abs(OUT - IN) from READY on, same run | 1 mV max | 0.107 mV | ss_cold | extracted | met |
| io_first_ready, io_first_error, VDDIO first, VDD over 100 us | 0 us min, 1 mV max | 42.5 us, 0.102 mV | tt | extracted | met |
| io_first_inputs, current out of an unselected source, VDD off | 20 pA max | 0.23 pA | tt | extracted | met |
| cal_ends, offset after calibration on 0.25 V and 0.9 V | 1 mV max | 0.432 mV | ff_hot, 0.25 V | extracted | met |
| sel_change, OUT on the new channel from READY on | 1 mV max | 0.054 mV | tt | extracted | met |
| dac_dnl, mean plus and minus 3 sigma of 30 samples | 0.7 LSB max | 0.816 LSB | ss_cold | schematic | pending, four attempts recorded |
| model_trim_cover, the model's pre-trim sigma over trim half-range | 0.2222 max | 0.138 | ss_cold | model | met |
| model_offset_cal, the model's worst offset after calibration over 1000 draws | 1 mV max | 0.65 mV | tt | model | met |
| switch_unpowered, current between inputs, VDDIO on, VDD off | 20 pA max | 6.3 pA | ss_cold | schematic | met |
| por_vdd, por_vddio, por_steady, ramps of 1 and 100 us in both orders | 1.0 V, 2.5 V min, no fall | 1.08 V, 2.57 V, 0 | ss_cold, ff_hot | schematic | met |
| por_disturb_dips, 50 mV steps and 20 mV ripple after release | 0 max | 0 | every corner | schematic | met |
| por_vdd_level, por_vddio_level, brown-out thresholds | 1.02 V, 2.85 V max | 0.997 V, 2.67 V | ff_hot, ss_cold | schematic | met |
| por_vdd_level_sigma, por_vddio_level_sigma, 10 samples | 15 mV, 30 mV max | 14.3 mV, 17.0 mV | tt | schematic | met |
| ctat_loop_overshoot, dac_assist_pulses, step responses | 10 %, 1 max | 0.0002 %, 1 | every corner | schematic | met |
| reference_start_time, 1 us ramp | 5 us max | 0.87 us | ss_cold | schematic | met |
| dac_start, EN to trim current within 0.5 % | 10 us max | 8.07 us | ss_cold | schematic | met |

The OTA's own sign-off (`signoff/unamux_ota.toml`) has zero DRC errors in the kit's deck, an LVS match of 49 devices and 9 ports, phase margin 52.5 degrees and loop gain 68.6 dB at worst on the extracted OTA, LU.b reach 6.7 um (20 um max) and a wide-metal margin of 1.08 um, all from the same CI run. Its planted fault (two input wells merged) fails LVS. Phase margin before and after extraction is given below. The extracted figures are from the CI run, and the schematic ones from `signoff sim signoff/unamux_ota.toml loop --schematic` on the same commit, 64eccd7.

| Corner | Load | Schematic (deg) | Extracted (deg) |
|--------|------|----------------:|----------------:|
| tt | 1 pF | 75.5 | 72.2 |
| tt | 3 pF | 67.0 | 63.7 |
| ss_cold | 1 pF | 85.5 | 82.7 |
| ss_cold | 3 pF | 78.3 | 75.4 |
| ff_hot | 1 pF | 66.4 | 63.2 |
| ff_hot | 3 pF | 55.8 | 52.5 |

Magic's extraction for the kit holds no n-well to substrate capacitance, so each input keeps its estimated well load of 0.1 pF, taken from the kit's deep n-well diode model over the drawn wells. The estimated wire loads of the fold nodes went, because the extraction holds them; those of the routes between blocks stay. The crossing runs of each block's shortest bench are in doc/crossings.md.

## 2 Commands

The main job runs the whole channel at the typical corner (enable, calibration on 0.6 V, all eight channels) and prints its figures:

```
make channel
```

The tests that CI runs (build from source, the OTA's drawing, pytest, `signoff run` on every configuration in `signoff/`, then the pending list):

```
make check
```

Each of the two commands works as the first command on a fresh clone. Both start with `make deps`, which installs the Python packages pinned in requirements.txt (numpy, pytest, gdstk, klayout) with pip and, where it is missing, patch from Debian's packages for the sign-off's planted faults; `make channel` then builds the logic and the OTA's layout that its bench simulates. `.ci/run` installs make where it is missing and runs `make check`.

`.ci/run` on a clean clone of 64eccd7 with an empty HOME took 97.7 CPU-minutes (96.5 user, 1.2 sys) and 17.0 minutes of wall time on this machine's 8 cores. Each part's share is listed below. The benches' shares are the durations of their runs, each of which uses one core, and the rest is the build, the tests, DRC, LVS and extraction.

| Part | CPU-minutes |
|------|------------:|
| unamux, benches of its rows | 84.6 |
| unamux, planted faults | 5.9 |
| unamux_ota, loop and kit rules | 4.4 |
| build, pytest, DRC, LVS, extraction and the sign-off's own work | 2.8 |
| total | 97.7 |

On a machine with 2 cores the run takes about 50 minutes, inside CI's limit of 120 minutes. The same run of e63aebb took 345 CPU-minutes (UNAMUX plan review, section 4). doc/signoff_cost.md gives each bench's cost before and after and what changed, and `make compare` writes every row's figure in both runs with its tolerance (doc/figures_before_after.md).

The calibration logic's two Icarus benches (self-checking bench and reset test) run with `make logic`, and its route through the kit's stock OpenROAD flow with `make flow` (flow/README.md). Both also run in CI as command benches of the sign-off, as does the model (`model/unamux_model.py`).

Outside CI, `make layout-png` draws doc/unamux_ota_layout.png from the GDS, `make plots` runs the benches behind the datasheet's curves into build/plots and draws them into doc/plots (it needs matplotlib, which CI does not install), and `make crossings` runs each block's shortest bench at the corners of `benches/crossings.toml` (doc/crossings.md).

The project needs the sign-off command `signoff`, installed on the machine with ngspice 45, Icarus Verilog 13, KLayout and Magic, and the IHP SG13G2 kit under `PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

## 3 Ports

The IP top is `unamux` in `cells/unamux.spice`. Its ports are listed below.

| Port | Dir | Domain | Function |
|------|-----|--------|----------|
| VDD | supply | core | 1.08 to 1.32 V |
| VDDIO | supply | I/O | 3.0 to 3.6 V, level shifters and switch gates only |
| VSS | ground | | shared by both domains |
| IN0..IN7 | in | analog | 0.25 to 0.9 V from 20 kOhm; any level from VSS to VDD is harmless |
| OUT | out | analog | buffered channel, 1 to 3 pF load |
| SEL[2:0] | in | core | channel; captured when the bits start, and applied again from the final step on |
| EN | in | core | high runs, low powers down and resets the logic at once |
| CLK | in | core | 1 MHz calibration clock, may stop once READY is high |
| READY | out | core | high once OUT is calibrated and settled, cleared at once by EN low or power-on reset |

The selected channel must stay within 0.25 to 0.9 V from EN rising to READY, because the calibration measures the offset on it. If it did not, EN must be pulsed low again. A change of SEL after READY needs the settling time of the settle row before OUT is valid.

## 4 Layout of the project

| Path | Contents |
|------|----------|
| cells/ | one hand-written leaf subcircuit a file; unamux_mux, unamux_core and unamux only instantiate leaves |
| layout/ | the OTA's gdstk drawing from the kit's PCells, and its plot |
| rtl/, tb/ | calibration logic, its d_cosim wrapper, the self-checking bench and the reset test |
| model/ | the model of offset, gain error, leakage and noise, run as a command bench |
| flow/ | the OpenROAD flow's configuration and run script for the calibration logic |
| benches/ | ngspice decks, one a row group; benches/lib holds their fixtures; benches/crossings.toml the crossing corners |
| tools/ | gm/ID tables over VBS (gmid.py), bench figures (measure.py), the kit rules measured on the GDS (kit_rules.py), the flow's report reader (flow_report.py), the routed logic typed onto SPICE (routed_logic.py) and its current bench (logic_current.py), the datasheet's curves (plot_curves.py), the comparison of two sign-off runs (compare_runs.py), generators of the typed arrays |
| signoff/ | the two sign-off configurations, their parts, the copy of the locked limits, the pending list |
| tests/ | pytest for the tools, tests/cases, and deliberate fault patches in tests/faults |
| doc/ | datasheet, design review, design failure notes, crossing runs, sign-off cost, layout plot, curves in doc/plots, the figures of sign-off runs in doc/runs |
| requirements.txt | the pinned Python packages that `make deps` installs |
