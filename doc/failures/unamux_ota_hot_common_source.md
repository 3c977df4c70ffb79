# unamux_ota: common source too high at ff_hot

## Failure

At ff_hot with a 0.25 V input, the first cut had its fold nodes at 0.35 V and the pair's common source at 0.63 V. The input wells were forward biased by 0.38 V against the sources.

## Cause

The triode sinks under the fold nodes (1u/24u a unit) carry twice their tt current at ff_hot, because the bias follows T/R, so their drain voltage rose from 0.2 V to 0.35 V. The gate bias stacked a resistor drop of another 0.2 V on top of the fold node.

## Fix

The sink units were widened in W/L (1u/12u), which leaves the fold nodes at 0.10 V at ss_cold, 0.15 V at tt and 0.27 V at ff_hot, and the gate resistor was replaced by the follower. The common source now stays within 0.42 to 0.58 V, the pair keeps 0.2 V of drain-source voltage, and the input current at ff_hot and 0.25 V is 15 nA.

## Run

Operating point of the buffer in unity gain with a 0.25 V input at ff_hot: tail node 0.63 V before, 0.47 V after.
