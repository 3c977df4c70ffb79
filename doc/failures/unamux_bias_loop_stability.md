# unamux_bias: stability of the CTAT loop and the DAC line start assist

## Failure

The block holds two feedback loops, the CTAT loop that sets VSG of xctat_a across xctat_r and the start assist on the idac line, and no row showed either one stable at any corner. The cell's comment on the CTAT loop cap says that its step response is monotonic, but no testbench held that.

## Cause

Neither loop has a port, so no broken-loop testbench could reach it without a copy of the cell. The assist is a relay with no small-signal gain at its operating point, so a phase margin does not describe it.

## Fix

The bias_loops testbench (the bias block with the DAC at code 0 and its fold loads, as in the DAC start testbench) judges both loops by their step responses.

| Loop | Excitation | Figure | Row |
|------|------------|--------|-----|
| CTAT | 1 nA into cd, up at 40 us and down at 70 us (4 % of the 27 nA bias) | overshoot of cg over its settled change, worst edge | ctat_loop_overshoot, at most 10 % |
| Start assist | EN rising at 5 us | pulses of assist_g after EN | dac_assist_pulses, at most 1 |

From a current at cd to the voltage at cg the response follows T/(1+T), so 10 % of overshoot stands for a two-pole loop with about 60 degrees of phase margin. A chattering relay would fire more than once.

## Run

bias_loops testbench on the schematic:

| Corner | ctat_overshoot_pct | assist_pulses | idac_line_dip_mv |
|--------|--------------------|---------------|------------------|
| tt      | 0.0001 | 1 | 48.4 |
| ss_cold | 0.0000 | 1 | 44.9 |
| ff_hot  | 0.0001 | 1 | 41.4 |

The CTAT step is monotonic at all three corners. The line dips 41 mV to 48 mV under its final level once, then settles from below without a second pulse.
