# unamux_comp: reset switch too weak at mid-supply

## Failure

With a transmission gate of 0.3 um nMOS and pMOS, the sense node was still 2.45 mV away from VMID at the end of the reset at ss_cold. This was 1.4 us after a 0.6 V swing of OUT in phase A (comp testbench, reset_left_mv).

## Cause

At VDD 1.08 V and -20 C, neither device is well on at 0.54 V. The gate measured 650 kOhm there, against 20 kOhm at tt.

## Fix

Both devices of the gate are now 1 um wide, 112 kOhm at ss_cold and 0.54 V. The residual at ss_cold fell to 0.25 mV against VMID, and to 0.04 mV between sense and ref once the sampled reference (note "unamux_comp: offset from unbalanced kickback") was in place. The injection at release stays well under the 5 mV that the offset budget allows at the comparator, and the matched gate on ref cancels most of it (0.04 mV between the inputs at ss_cold).
