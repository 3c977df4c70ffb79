# Benches: operating point of the whole core

## Failure

The first channel bench started with EN low and the supplies at their full value. Its operating point failed (gmin and source stepping, then a transient operating point with NaN on every node of the core). Later the offset_dc bench, an operating point of the core in follow mode, failed in 13 to 15 of 30 mismatch samples at ss_cold, even with seeds on the bias and the comparator latch.

## Cause

With EN low most nodes of the core have no DC path, and the bias, the DAC line and the comparator's latch each have more than one DC state. Each block alone converged, and any two of the bias, the DAC and the comparator converged together, but the three together did not.

## Fix

The channel, offset_cal, phase_a, offset_dc and dac_start benches ramp the supplies from zero in 1 us and take their figures from a transient, so the first operating point is the trivial one with every node at zero. offset_dc holds each trim code for 4 us and reads the settled output at the end of each. The gain, offchan, loop and noise benches still solve an operating point, which converged at every corner in the CI run, three of them only through ngspice's transient fallback.

Once the follower and broken-loop fixtures held the comparator's coupling node at VMID (repairs of the first channel in the design review), every operating point of a powered core converged through gmin stepping, with no transient fallback in the CI run of e63aebb. offset_dc and phase_a therefore solve operating points again: offset_dc one a trim code, phase_a its starting point with the buffer following. tools/measure.py fails a run of either whose log shows a transient operating point, and every sample converged without one in the CI run of 64eccd7.
