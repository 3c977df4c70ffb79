# UNAMUX datasheet

UNAMUX is an eight-input analog monitor multiplexer with a self-calibrating unity-gain buffer, for the always-on telemetry domain of a processor or accelerator die on IHP SG13G2. It routes supply taps and thermal-diode voltages to a shared housekeeping ADC. The buffer trims its own offset below 1 mV at every enable, and the whole IP draws 17.0 uA from the core supply once calibrated, its logic included.

The buffer's input pair is bulk-driven. Two sg13_lv pMOS, each in its own n-well, take the signal on their wells while their gates sit at a bias that follows a replica of the fold node. This gives an input range of 0.25 to 0.9 V on a 1.08 V supply without a complementary pair. Because gmb is only 0.12 to 0.15 of gm in this kit, every input-referred figure (offset, noise and the trim step) is referred through gm/gmb, and the OTA was sized from gmb/ID tables over VBS.

Unless stated otherwise, every figure here comes from the CI run of commit 64eccd7 (`.ci/run` on a clean clone, `signoff run` on every configuration). Figures marked extracted come from benches that simulate the OTA's extracted netlist (capacitance from Magic) with the other blocks as schematic, with their junction areas and estimated wire loads. Figures marked schematic come from benches of schematic blocks alone, and figures marked model from the Python model of section 9.

## 1 Design

The channel has five analog blocks and one logic block, shown below. SW0 to SW7, S_FB and S_SHORT are the same switch slice.

```
 IN0 --[SW0]--+                            S_FB
 ...          +--- MUXO ----+-- INP    +----[ ]----+
 IN7 --[SW7]--+      |      |          |           |
                     +--[S_SHORT]-- INN+  bulk-driven OTA  +---- OUT -> ADC (2 pF)
                                       |  folded self-cascode load |   |
                        unamux_dac --> |  fold nodes, Cc + Rz      |  C_AC
                        unamux_bias -> |  Cc lift switch           | StrongARM <- VMID
 EN, CLK, SEL[2:0] --> unamux_cal (SystemVerilog)
                       --> switches, trim code, Cc lift, C_AC reset, strobe, READY
```

The blocks are listed below. Each is one hand-written SPICE subcircuit in cells/.

| Cell | Contents |
|------|----------|
| unamux_switch | sg13_hv nMOS switch (1.5u/0.6u) with half-size injection dummies, hv cross-coupled level shifter to VDDIO, lv input inverter, hold device that keeps it open with VDDIO alone |
| unamux_bias | weak-inversion constant-gm reference on rhigh with start-up, DAC reference current (CTAT and PTAT shares over rhigh), power-on reset from VDD and VDDIO level detectors and a VDD slope detector |
| unamux_ota | bulk-driven pMOS pair of 4 x 120 um2 in four wells (ABBA), gate bias from a fold-node replica, folded self-cascode nMOS sinks, degenerated pMOS mirror, pMOS common-source second stage with a self-cascode sink, Cc 0.83 pF (cap_cmim) with Rz 33 kOhm (rsil) and a lift switch |
| unamux_dac | 7-bit binary current-steering DAC of 128 pMOS units of 15 um2 into the two fold nodes, and a half-LSB cell of one unit on only while comparing |
| unamux_comp | StrongARM comparator with SR latch, coupling capacitor C_AC of 0.2 pF reset to a sampled VMID, VMID divider on rhigh switched on only during calibration |
| unamux_cal | calibration sequencer and SAR in SystemVerilog, its registers clocked through the kit's clock-gating cell, run in ngspice through d_cosim behind the kit's buffers |

In normal use S_FB closes the loop and S_SHORT is open. During calibration the OTA's inverting input is moved from OUT to MUXO, so both inputs sit on the selected channel. The OTA then runs open loop with Cc lifted, and the comparator reads the change of OUT through C_AC, so its own offset is divided by the OTA's gain in that phase.

## 2 Calibration sequence

EN high with the power-on reset released starts the sequence. The reset is asserted at once by EN low or POR and released through a two-flop synchroniser. After three start-up cycles the SAR decides seven bits, MSB first, in four clock cycles each, and the loop is closed on the final code for three more cycles before READY rises. READY rises on the 36th rising clock edge after EN, 35.5 us after EN at 1 MHz (logic bench and reset test).

The events within one bit are listed below, from the bit's first rising edge.

| Time at 1 MHz | Edge | Event |
|---------------|------|-------|
| 0 us | rising | trial code applied, S_FB closed and Cc on (phase A), C_AC held at VMID |
| 2.0 us | rising | S_SHORT closes while S_FB is still closed |
| 2.5 us | falling | S_FB opens, Cc lifts, C_AC is released (phase B, open loop) |
| 3.5 us | falling | comparator strobed, bit cleared if OUT rose, S_SHORT opens |
| 4.0 us | rising | next bit: S_FB closes |

The half-LSB cell is on for the whole of the bits, so the search rounds to the nearest code. SEL is captured when the bits start and applied again from the final step on, so OUT settles on the channel selected at READY. Once READY is high the kit's clock-gating cell (sg13g2_lgcp_1) holds the clock of every register low, after the falling edge that follows READY's rising edge. EN low or the power-on reset clears the registers at once and so opens the gate for the next calibration. S_SHORT opens on the strobe's own edge, because the comparator decides in about 1.2 ns and the switch's level shifter takes about 3 ns to move.

## 3 Ports

The IP top is `unamux` in cells/unamux.spice. Its ports are listed below.

| Port | Direction | Domain | Function |
|------|-----------|--------|----------|
| VDD | supply | core | 1.08 to 1.32 V |
| VDDIO | supply | I/O | 3.0 to 3.6 V, level shifters and switch gates only |
| VSS | ground | | shared by both domains |
| IN0 to IN7 | in | analog | rated 0.25 to 0.9 V from 20 kOhm; any level from VSS to VDD is harmless |
| OUT | out | analog | buffered channel, 1 to 3 pF load |
| SEL[2:0] | in | core | channel, captured when the bits start and applied again from the final step on |
| EN | in | core | high runs, low powers down (bias off, switches open, logic reset at once) |
| CLK | in | core | 1 MHz calibration clock, may stop once READY is high |
| READY | out | core | high once OUT is calibrated and settled, cleared at once by EN low or power-on reset |

## 4 Operating conditions

The figures of section 5 hold under the conditions below. The sign-off corners are tt (tt, 1.2 V, 27 C, VDDIO 3.3 V), ss_cold (ss, 1.08 V, -20 C, VDDIO 3.6 V, passives wcs) and ff_hot (ff, 1.32 V, 105 C, VDDIO 3.0 V, passives bcs).

| Parameter | Min | Typ | Max | Unit |
|-----------|----:|----:|----:|------|
| VDD | 1.08 | 1.2 | 1.32 | V |
| VDDIO | 3.0 | 3.3 | 3.6 | V |
| Junction temperature | -20 | 27 | 105 | C |
| Input level, selected channel | 0.25 | | 0.9 | V |
| Source resistance of an input | | 20 | | kOhm |
| Load on OUT | 1 | 2 | 3 | pF |
| CLK frequency during calibration | | 1 | | MHz |
| Supply ramp time, either order | 1 | | 100 | us |

## 5 Electrical characteristics

The table below gives each figure as its least, typical (tt) and greatest value over tt, ss_cold and ff_hot, with the specification's limit. A figure that the specification bounds at its worst corner is met when its worst value is within the limit.

| Parameter | Condition | Min | Typ | Max | Limit | Unit | From |
|-----------|-----------|----:|----:|----:|-------|------|------|
| Offset after calibration | 0.6 V input, three mismatch seeds a corner | 0.030 | 0.075 | 0.164 | 1 max | mV | extracted |
| Offset after calibration, ends of the range | calibrated on 0.25 V and on 0.9 V, ss_cold and ff_hot | 0.046 | | 0.432 | 1 max | mV | extracted |
| Channel error after one calibration | eight channels, 0.25 to 0.9 V | 0.142 | 0.142 | 0.432 | 3.1 max (channel row) | mV | extracted |
| Pre-trim offset, sigma | 30 mismatch samples, mid code | 1.85 | 2.13 | 2.36 | reported | mV | extracted |
| Pre-trim sigma over trim half-range | 30 samples | 0.109 | 0.123 | 0.133 | 0.2222 max | | extracted |
| Gain error | 0.25 to 0.9 V, slope from 0.6 V | 0.007 | 0.023 | 0.048 | 0.6 max | % | extracted |
| Settling to 1 mV | channel switch 0.25 to 0.9 V and back, 20 kOhm, 2 pF | 0.77 | 1.36 | 2.13 | 5 max | us | extracted |
| Phase margin | 1 and 3 pF, inputs 0.25, 0.6 and 0.9 V | 52.5 | 63.7 | 82.7 | 50 min | deg | extracted |
| EN to READY, OUT within 1 mV | 1 MHz clock, EN 4 us after both supplies reach their range (1 us ramps) | 35.5 | 35.5 | 36.5 | 40 max | us | extracted |
| Core current after calibration, channel | 1.2 V, 27 C, logic in Icarus | | 16.96 | | 18 max | uA | extracted |
| Core current after READY, routed logic | 1.2 V, 27 C, CLK 1 MHz | | 0.046 | | reported | uA | routed logic, extracted kit cells |
| Core current after calibration, sum of the two | 1.2 V, 27 C | | 17.00 | | 18 max | uA | extracted and routed logic |
| Error from seven off channels | opposite rail, 105 C | 0.0002 | 0.0005 | 0.0016 | 0.5 max | mV | extracted |
| Output noise, 10 Hz to 100 kHz | .noise, noiseless sources, 2 pF, 0.6 V input | 60.1 | 71.3 | 79.0 | 80 max (stretch) | uVrms | extracted |
| Reference start | supply ramps of 1 and 100 us, current over its on-state value | 1.00 | 1.00 | 1.00 | 0.98 to 1.02 | | schematic |
| Reference start time | 1 us ramp, to within 2 % | 0.55 | 0.69 | 0.87 | 5 max | us | schematic |
| POR release, VDD | ramps of 1 and 100 us in both orders | 1.08 | 1.20 | 1.32 | 1.0 min | V | schematic |
| POR release, VDDIO | same ramps | 2.57 | 2.62 | 2.74 | 2.5 min | V | schematic |
| DAC DNL, worst code | mean plus and minus 3 sigma of 30 samples | -0.51 | 0.68 | 0.82 | 0.7 max | LSB | schematic |
| DAC start | EN to trim current within 0.5 % | 5.8 | 7.1 | 8.1 | 10 max | us | schematic |
| Current between inputs, VDD off | VDDIO up in 1 or 100 us, 0.9 V against 0.25 V | 5.6 | 6.0 | 6.3 | 20 max | pA | schematic |

The core current is given in two parts. The channel bench runs the logic in Icarus, where it draws nothing, so its figure holds the analog core and the logic's pin buffers. The routed logic's own current comes from its routed netlist on the kit's cells extracted from their layout, with the flow's wire capacitance, over two CLK periods at 1 MHz after READY (logic_current bench). It is the clock-gating cell's clock input and the leakage. READY comes later than the table gives when EN rises sooner after the supplies reach their range, because the power-on reset holds the logic until its VDD slope detector releases after the ramp. The offset after calibration is taken at 0.6 V over three fixed mismatch seeds at each corner, as abs(OUT - IN). The error of a channel is abs(OUT - IN) on each of the eight channels after one calibration on 0.6 V. Noise is estimated from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient.

## 6 Timing

The timing of the control pins is listed below.

| Parameter | Value | From |
|-----------|-------|------|
| EN rising to READY rising | 36 rising edges of CLK, 35.5 us at 1 MHz | logic bench, channel runs |
| EN rising to OUT within 1 mV with READY high | 35.5 us (tt, ff_hot), 36.5 us (ss_cold), EN 4 us after 1 us supply ramps; at ff_hot the power-on reset is released within 1 ns of a CLK edge, so READY comes at 35.5 or 36.5 us | ready row, extracted |
| EN falling, or POR, to READY falling and switches open | asynchronous, through the reset and the output buffers | logic bench with CLK stopped (RTL, no gate delays) |
| SEL capture for calibration | 5th rising edge of CLK after EN | logic bench |
| SEL after READY to OUT within 1 mV | 2.13 us at worst (settling row) | settle row, extracted |
| READY with EN tied to VDD, VDDIO last | rises only once both supplies are in range (12.5 us after VDDIO at ss_cold, VDDIO ramped over 100 us); it follows the power-on reset's release by one whole calibration of 36 CLK cycles, so after a fast VDDIO ramp it comes up to about 36 us after VDDIO | en_ramp_ready row, extracted |
| CLK after READY | may stop or run; the registers take no edge while READY is high, and EN low still resets the logic | logic bench, logic_current bench |

## 7 Rules of use

The selected channel must stay within 0.25 to 0.9 V from EN rising to READY, because the calibration measures the offset on it. If that channel leaves the range, EN must be pulsed low again. SEL itself may change during calibration, because the bits keep the channel captured when they start and OUT settles on the channel selected at READY (sel_change row, 0.054 mV at worst). A change of SEL after READY needs the settling time of section 5 (2.13 us at worst) before OUT is within 1 mV. CLK may stop once READY is high, and EN low then still resets the logic and clears READY at once. The offset is trimmed at the temperature of the calibration, so a channel that must hold 1 mV over a large temperature change should be recalibrated (section 9 gives the model's drift).

## 8 Calibration logic

The logic's figures are listed below. The self-checking testbench drives `unamux_cal` against a reference model of the sequence and the search, with a comparator of seeded offset deciding each trial over 71 searches, and checks every output at every half clock cycle. The reset test starts from unknown state with EN high in Icarus. Both simulate the clock-gating cell with the kit's own Verilog model. The flow takes the same RTL through the kit's stock OpenROAD flow with its slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners and a 5 % derate, and times the gating cell's enable against CLK. The logic's current is simulated on its routed netlist, typed onto the kit's cells extracted from their layout, from the state that the same netlist reaches after READY in Icarus (on the 36th rising edge there too).

| Figure | Value | Limit | From |
|--------|-------|-------|------|
| Failed checks of the self-checking testbench | 0 (5922 output comparisons) | 0 max (logic_bench) | Icarus |
| Outputs unknown after reset from unknown state | 0 | 0 max (logic_reset) | Icarus |
| Rising CLK edges from EN to READY | 36 | 40 max (plan) | Icarus |
| Worst setup slack, slow and fast corners, 5 % derate | 98.17 ns | 0 min (flow_setup) | OpenROAD flow |
| Worst hold slack, slow and fast corners, 5 % derate | 0.123 ns | 0 min (flow_hold) | OpenROAD flow |
| Router DRC, antenna, slew, capacitance, fanout and KLayout violations | 0 | 0 max (flow_violations) | OpenROAD flow |
| Cells after routing, fillers left out | 235, with 30 flip-flops and one clock-gating cell | | OpenROAD flow |
| Supply current after READY, CLK at 1 MHz, tt | 0.046 uA | reported (logic_current) | routed netlist on extracted kit cells |

The flow's KLayout deck also reports 15 global density and coverage items (AFil, GFil, metal density and fill coverage). They are judged on the filled chip, so they are left out of the violation count and printed in a note.

## 9 Calibration model

The model (`model/unamux_model.py`) is fitted at each corner from its own block simulations, which the sign-off runs as the command bench `model` with the OTA extracted. It refers the first stage's mismatch (pair, fold sinks, cascodes and degenerated mirror, with the kit's threshold, current-factor, width and length mismatch) to the input through the pair's gmb. The trim step is 2 Iu/gmb from the DAC's simulated bit currents. The gain error follows from the OTA's open-loop gains from each input at 0.1 Hz and from the currents into the inputs over the source and switch resistances. Noise is fitted as white plus flicker from the OTA's .noise density. A thousand seeded draws of every mismatch term then go through the 7-bit search with the half-LSB cell, the comparator's offset divided by the phase-B gain and the decision noise. The same bench simulates the channel core at DC, so the model's gain error is compared with the transistors' at every corner.

The model's figures at each corner are listed below, beside the transistors' figure where a bench gives one. The transistors' pre-trim sigma is that of the offset_dc bench over 30 mismatch samples, and their noise that of the noise bench.

| Figure | tt | ss_cold | ff_hot | Limit | Transistors (tt, ss_cold, ff_hot) |
|--------|---:|--------:|-------:|-------|-----------------------------------|
| Gain error, model (%) | 0.0232 | 0.0073 | 0.0478 | | 0.0232, 0.0073, 0.0475 (same bench) |
| Model against transistors on gain error (pp) | 0.0000016 | 0.000039 | 0.00026 | 0.15 max | |
| Open-loop gain, least over 0.25 to 0.9 V (dB) | 71.9 | 68.6 | 71.2 | | |
| Pre-trim offset sigma (mV) | 2.15 | 2.43 | 1.77 | | 2.13, 2.36, 1.85 |
| Pre-trim sigma over trim half-range | 0.125 | 0.138 | 0.103 | 0.2222 max (model_trim_cover) | 0.123, 0.133, 0.109 |
| Trim step, 2 Iu/gmb (mV) | 0.272 | 0.278 | 0.271 | | 0.272, 0.278, 0.271 (code 64 to 65, same bench) |
| Trim half-range (mV) | 17.3 | 17.6 | 17.2 | | |
| DNL of the major carry, 3 sigma (LSB) | 0.58 | 0.70 | 0.45 | | 0.68, 0.82, 0.51 (worst code, dac_dnl) |
| Phase-B gain in 1 us, Cc lifted | 470 | 297 | 814 | | |
| Comparator offset sigma, input pair (mV) | 3.18 | 3.18 | 3.18 | | |
| Noise at one decision (uVrms) | 125 | 145 | 98 | | |
| Offset after calibration, worst of 1000 draws (mV) | 0.65 | 0.58 | 0.34 | 1 max (model_offset_cal) | 0.075, 0.164, 0.127 (worst of three seeds, offset_cal) |
| Calibration yield within 1 mV (%) | 100 | 100 | 100 | reported (stretch) | |
| Drift, trimmed at -20 C and held at 105 C, worst of 1000 draws (mV) | 2.30 | 2.27 | 2.35 | 1.5 max (stretch) | |
| Trim step at -20 C and at 105 C (mV) | 0.291, 0.248 | 0.278, 0.239 | 0.317, 0.271 | | |
| Output noise, 10 Hz to 100 kHz, 0.6 V input (uVrms) | 71.3 | 79.1 | 59.9 | 80 max (stretch) | 71.3, 79.0, 60.1 |
| Error from seven off channels at the opposite rail, at the corner's temperature (uV) | 0.002 | 0.0001 | 1.2 | | 0.49, 0.16, 1.56, each at 105 C (off_channels) |

The drift misses its stretch limit because the trim step falls by 15 % from -20 to 105 C, while the systematic offset moves by 0.65 mV. The DAC reference tracks the pair's gmb less closely than planned (failure note on the trim weight's drift).

## 10 Area and layout

The OTA is drawn by a gdstk script from the kit's PCells, with its input wells in common centroid (ABBA), the load pairs interdigitated with dummies and substrate ties within 20 um of every N+ area. It has zero DRC errors in the kit's deck and matches its schematic in netgen (49 devices, 9 ports). The other blocks are not drawn. The areas are listed below.

| Part | Area | From |
|------|------|------|
| OTA, bounding box of the drawing | 15742 um2 (202.6 x 77.7 um) | ota_area row, drawn layout |
| Calibration logic, routed die | 9724 um2 (98.61 x 98.61 um), core 3803 um2, cells 3177 um2 | OpenROAD flow |
| Switches, bias, DAC, comparator | not drawn | |

![OTA layout](unamux_ota_layout.png)

## 11 Figures not met

The figures below are measured and not met. Each binding one stands in the sign-off's pending list with its reason, and the stretch rows gate nothing.

| Row | Best figure | Limit | Where | Attempts | Record |
|-----|-------------|-------|-------|----------|--------|
| dac_dnl, DAC DNL at the worst code | 0.816 LSB | 0.7 LSB max | ss_cold, schematic | four, none adopted | failure note on the DAC's DNL under mismatch |
| por_vddio at the crossings, VDDIO at POR release | 2.32 V | 2.5 V min | ff_hot_wcs crossing, schematic | three, none adopted (best 2.605 V) | failure note on the VDDIO level; doc/crossings.md |
| crossing_loop_gain, loop gain | 61.5 dB | 66 dB min | ff_hot_low crossing, extracted | three, none adopted (best 65.4 dB) | failure note on the loop gain at ff_hot_low |
| drift (stretch), offset drift from -20 to 105 C | 2.35 mV | 1.5 mV max | every corner, model | none | failure note on the trim weight's drift |
| noise (stretch), output noise at 0.9 V input | 87.0 uVrms | 80 uVrms max | ss_cold, extracted | none at 0.9 V | README, section 1 |

The noise row is met at the 0.6 V input of its bench and missed at 0.9 V, the top of the rated input range (87.0 uVrms at ss_cold and 79.4 uVrms at tt from the same .noise analysis), because the pair's gmb falls as its wells rise above the common source. The DAC's DNL leaves the offset after calibration well inside its limit, because a DNL of 0.8 LSB is 0.22 mV at the input. The crossings are outside the sign-off's three corners and were run with `make crossings`.

## 12 Curves

Each curve below is drawn by `tools/plot_curves.py` (`make plots`) from the named `signoff sim` runs in build/plots, on the same design as the CI run, with the benches' earlier print steps of 5 and 2 ns (UNAMUX sign-off cost, section 2).

The curves are listed below. Every run simulates the OTA extracted, except the layout plot and the model's histogram.

| Curve | Runs |
|-------|------|
| Gain error against input at tt, ss_cold and ff_hot | build/plots/gain_tt, gain_ss_cold, gain_ff_hot (bench gain) |
| Settling after a channel switch, ss_cold | build/plots/settle_ss_cold (bench settle) |
| Loop gain and phase, ff_hot, 3 pF, 0.25 V input | build/plots/loop_ff_hot (bench loop, 1 and 3 pF) |
| Output noise density, tt and ss_cold | build/plots/noise_tt, noise_ss_cold (bench noise) |
| Calibration and channel stepping, tt | build/plots/channel_tt (bench channel) |
| Offset after calibration over the model's draws | build/plots/model_tt, model_ss_cold, model_ff_hot (bench model) |
| OTA layout | `make layout-png` from the GDS of `make layout` |

![Gain error](plots/gain_error.png)

![Settling](plots/settle_ss_cold.png)

![Loop gain](plots/loop_ff_hot.png)

![Noise density](plots/noise_density.png)

![Calibration](plots/calibration_tt.png)

![Calibration yield](plots/calibration_yield.png)
