# unamux: calibration logic clocked after READY

## Failure

Once READY was high, the calibration logic kept its 30 registers and its clock tree of 10 buffers and 4 inverters running at 1 MHz. The routed netlist (239 cells) on the kit's cells extracted from their layout, with the flow's wire capacitance, drew 0.975 uA after READY at tt (logic_current bench). The channel's benches run the logic in Icarus, where it draws nothing, so the core current row (16.96 uA at tt) did not count it. With it the core drew 17.93 uA against the specification's 18 uA, which left 0.07 uA for the channel's spread under mismatch and for any later change.

## Cause

Nothing in RUN needs the clock. SEL reaches the switches through gates, and only EN low or the power-on reset leave RUN, both asynchronously. The registers nonetheless took every edge while they held their values, and every edge charged the clock tree and the registers' clock inputs.

## Fix

Every register now takes its clock from the kit's integrated clock-gating cell (sg13g2_lgcp_1), enabled while the sequencer is outside RUN. The cell's latch closes on the rising edge that enters RUN, so the falling-edge registers still take the edge that follows it, and the clock then stays low. EN low and the power-on reset clear every register at once, which enables the gate again for the next calibration. SEL after READY reaches the switches as before.

After the change the routed netlist (235 cells, the gating cell among them) draws 0.046 uA after READY at tt, the gating cell's clock input and the leakage, and the core draws 17.00 uA. READY still rises on the 36th rising CLK edge after EN in the logic's bench, in the reset test and in the routed netlist in Icarus. The flow meets timing at both corners with the gating cell's enable timed as a clock-gating check.
