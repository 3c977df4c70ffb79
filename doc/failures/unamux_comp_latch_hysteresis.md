# unamux_comp: hysteresis from the SR latch load

## Failure

The first comparator drove a NAND SR latch straight from the StrongARM outputs. The trip point depended on the decision stored before the strobe. The comp_offset testbench at tt, with the latch preset through `.ic`, found a trip point of -2.70 mV when the latch held 1 and +10.40 mV when it held 0. That is a hysteresis of 13.1 mV at the comparator input.

## Cause

A NAND gate's input capacitance depends on its output level through the gate-drain overlap, so the two StrongARM outputs saw unequal loads that followed the stored state. During regeneration a difference of a few fF acts as an offset.

## Fix

An inverter now buffers each StrongARM output, and a NOR SR latch sits behind the inverters. In precharge both inverter outputs are low, so the load on the StrongARM is the same at every strobe. The same preset run then gave +3.69 mV and +3.70 mV for the two states. The 3.7 mV left over was the kickback imbalance of the note "unamux_comp: offset from unbalanced kickback".
