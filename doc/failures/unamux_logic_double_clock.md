# unamux: calibration ran at twice the clock rate

## Failure

The first channel run at tt raised READY 17.5 us after EN instead of about 36 us, and each bit lasted 2 us. OUT settled 1.1 mV away from the 0.6 V input, because the switch phases no longer matched the bit sequence.

## Cause

The input bridge into the co-simulated logic had two thresholds (0.4 and 0.6 of VDD). A clock edge through the kit's buffer spends a few tens of picoseconds between them, so the logic saw 0, then X, then 1. Verilog counts both 0 to X and X to 1 as rising edges, so every clock edge advanced the sequencer twice.

## Fix

The bridge now has one threshold at half of VDD, so an input is never unknown while it moves. The channel bench at tt then ran the bits at 4 us each.
