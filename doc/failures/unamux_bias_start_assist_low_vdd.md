# unamux_bias: DAC line start assist toggled below the supply range

## Failure

On a slow VDD ramp at ss_cold (por_levels testbench), the idac line's start assist switched on and off every 4 us to 10 us while VDD stood between about 0.6 V and 0.75 V, and the line moved between 0.22 V and 0.41 V. ngspice stopped with a time step too small. por_n was low throughout, so the logic saw nothing, but the line was never at rest below the VDD level.

## Cause

The assist is a relay loop: a sixth-size copy of the DAC master compares the line against one sum unit and a NOR gate drives the pull-down. With VDD that low the sum current is starved and the sense copy sits near its threshold, so each pull-down pushes the line past the threshold and the released line drifts back.

## Fix

The VDD flag is a third input of the NOR gate, so the assist stays off until the VDD level detector judges VDD high. Its stability in the supply range is held by two rows (see the note on the bias loops).

## Run

dac_start testbench on the schematic, with this and the other changes of the block: settle_us = 7.09 at tt and 8.07 at ss_cold, against 6.76 and 7.54 before them, limit 10 us. The assist now waits for the VDD flag after EN. por_levels runs to its end at every corner (see the note on brown-out levels).
