# unamux_switch: switches on with VDDIO up and VDD off

## Failure

One slice at tt with VDDIO at 3.3 V from 1 us and VDD held at 0 until 10 us, then ramped over 100 us: the switch gate sat at 3.3 V from 5 us to 50 us, and 15.6 uA flowed through the slice from a 0.9 V source to a 0.25 V source, each behind 20 kOhm. Every slice of the mux conducts in this state, so the monitored supply taps are shorted together through the input resistors.

## Cause

With no VDD, both inputs of the cross-coupled level shifter are low. Neither pull-down conducts, and the two pMOS loads pull both outputs toward VDDIO, so the switch gate follows VDDIO. Supply taps are often live before the core supply, so the off state must hold from VDDIO alone.

## Fix

A capacitor from the shifter's inverted node (gateb) to VDDIO lifts gateb with VDDIO, and a small hv nMOS from the switch gate to VSS, driven by gateb, holds the gate low. The shifter therefore powers up off. The capacitor adds charge that the pull-down must move, so turn-on rose from 1.28 to 3.33 ns at ss_cold and from 0.93 to 1.29 ns at ff_hot. The on-resistance did not change.

A limit remains. The shifter is now a latch that powers up off, but if VDD collapses while a switch is on, that switch stays on until VDD returns. Only one channel is on at a time, so no current flows between inputs in that case. At ss_cold the shifter does not flip with VDD at 0.9 V, under the rated supply.

## Run

`switch_unpowered` (unpowered_pa, VDDIO ramps of 1 and 100 us with VDD off): 6.0 pA at tt, 6.3 pA at ss_cold, 5.6 pA at ff_hot against the 20 pA row. `switch` gives the turn-on times above.
