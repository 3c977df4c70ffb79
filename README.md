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

The table below is the sign-off of the channel on transistors (schematic with estimated well and wire loads), from the CI run of commit fd51023 (`.ci/run` on a clean clone, 15 minutes on 8 cores). A row marked pending stands in `signoff/pending` with its reason.

| Row | Limit | Worst figure | Where | Status |
|-----|-------|--------------|-------|--------|
| channel_tt, every channel after calibration, abs(OUT - IN) | 3.1 mV max | 0.084 mV | tt | met |
| channel, the same at every corner | 3.1 mV max | 0.50 mV | ff_hot | met |
| offset_cal, offset after calibration at 0.6 V, three seeds | 1 mV max | 0.149 mV | tt, seed 1 | met |
| pretrim_offset, sigma of 30 samples (reported) | none | 1.69 mV | tt | reported |
| trim_cover, pre-trim sigma over trim half-range | 0.2222 max | 0.110 | ss_cold | met |
| gain_error, 0.25 to 0.9 V | 0.6 % max | 0.086 % | ff_hot | met |
| settle, 0.25 to 0.9 V and back, 1 mV, 2 pF, 20 kOhm | 5 us max | 2.06 us | ss_cold | met |
| phase_margin, 1 and 3 pF, inputs 0.25, 0.6, 0.9 V | 50 deg min | 54.2 deg | ff_hot, 3 pF | met |
| ready, EN to calibrated output within 1 mV | 40 us max | 36.5 us | ss_cold | met |
| core_current after calibration | 18 uA max | 15.3 uA | tt | met |
| off_channels, seven at the opposite rail, 105 C | 0.5 mV max | 0.0016 mV | ff_hot | met |
| noise, 10 Hz to 100 kHz, from .noise (stretch) | 80 uVrms max | 96.7 uVrms | ss_cold | missed, gates nothing |
| reference_start, 1 and 100 us ramps | 0.98 to 1.02 | 1.000 | every corner | met |
| logic_reset, unknown outputs after reset in Icarus | 0 max | 0 | none | met |
| logic_bench, self-checking bench of the logic | 0 max | not built | none | pending |
| model_gain_error, drift, cal_yield | see limits | not built | none | pending |
| flow_setup, flow_hold, flow_violations | see limits | not built | none | pending |
| ota_area (reported) | none | no layout | none | pending |
| phase_a_recovery (own), OUT from a rail to 0.1 mV | 2 us max | 1.90 us | ss_cold | met |
| por_vdd, por_vddio, por_steady (own), ramps of 1 and 100 us in both orders | 1.0 V, 2.5 V min, no fall | 1.08 V, 2.57 V, 0 | ss_cold, ff_hot | met |
| reference_start_time (own), 1 us ramp | 5 us max | 0.87 us | ss_cold | met |
| dac_start (own), EN to trim current within 0.5 % | 10 us max | 7.5 us | ss_cold | met |

Every figure above comes from the schematic (no layout is drawn yet), with the estimated well-to-substrate capacitance of each input well (0.1 pF) and wire loads at the block ports. The gain, settle, loop and noise benches reached their operating point only through ngspice's transient fallback, which signoff notes; a node may then be left unsettled there, and this was not checked further. The last line of the run was SIGNOFF OPEN.

## 2 Commands

The main job runs the whole channel at the typical corner (enable, calibration on 0.6 V, all eight channels) and prints its figures:

```
make channel
```

The tests that CI runs (build from source, the OTA's drawing, pytest, `signoff run` on every configuration in `signoff/`, then the pending list):

```
make check
```

Outside CI, `make layout-png` draws doc/unamux_ota_layout.png from the GDS, and `make crossings` runs each block's shortest bench at the corners of `benches/crossings.toml` (section 5).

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
| rtl/, tb/ | calibration logic, its d_cosim wrapper, the Icarus reset bench |
| benches/ | ngspice decks, one a row group; benches/lib holds their fixtures; benches/crossings.toml the crossing corners |
| tools/ | gm/ID tables over VBS (gmid.py), bench figures (measure.py), the kit rules measured on the GDS (kit_rules.py), generators of the typed arrays |
| signoff/ | the two sign-off configurations, their parts, the copy of the locked limits, the pending list |
| tests/ | pytest for the tools, tests/cases, and deliberate fault patches in tests/faults |
| doc/ | design review, design failure notes, crossing runs, layout plot |
