# unamux_bias: DAC line start assist toggled below the supply range

## Failure

On a slow VDD ramp at ss_cold (por_levels testbench), the idac line's start assist switched on and off every 4 us to 10 us while VDD stood between about 0.6 V and 0.75 V, and the line moved between 0.22 V and 0.41 V. ngspice stopped with a time step too small. por_n was low throughout, so the logic saw nothing, but the line was never at rest below the VDD level.

## Cause

The assist is a relay loop: a sixth-size copy of the DAC master compares the line against one sum unit and a NOR gate drives the pull-down. With VDD that low the sum current is starved and the sense copy sits near its threshold, so each pull-down pushes the line past the threshold and the released line drifts back.

## Fix

The VDD flag is a third input of the NOR gate, so the assist stays off until the VDD level detector judges VDD high. Its stability in the supply range is held by two rows (see the note on the bias loops).

## Run

dac_start testbench at tt: settle_us = 6.96 with the gate against 6.76 before it, limit 10 us. ss_cold: RESULT_DAC_SS. por_levels at ss_cold now runs to its end (see the note on brown-out levels).
