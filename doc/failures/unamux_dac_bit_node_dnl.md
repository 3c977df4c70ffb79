# unamux_dac: DNL from unequal bit nodes at 105 C

## Failure

With the same steering switches (0.5u/0.5u) on every bit, the dac testbench gave 0.13 LSB of DNL and 0.07 LSB of INL at ff_hot without mismatch, against 0.016 LSB at tt.

## Cause

The switch of bit 6 carries 64 times the current of bit 0, so its node sat 0.15 V higher at ff_hot (0.40 V against 0.25 V). The units of the two bits then saw different source-drain voltages, and at 105 C the output conductance of the 1u/15u pMOS is enough to shift the MSB by about 0.4 %.

## Fix

The steering pair of bit k is 2^k times 0.15 um wide (up to 9.6 um for bit 6), so every switch runs at the same current density and every bit node sits at the same voltage (0.375 V to 0.381 V at tt).

## Run

dac testbench: dnl_lsb = 0.0029 at ff_hot and 0.0020 at tt.
