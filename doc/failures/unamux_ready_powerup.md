# unamux: READY lifts during the supply ramp

## Failure

In the channel bench at tt, READY rose to 0.19 V at 0.23 us of the 1 us supply ramp, with EN low and VDD at 0.27 V, and fell back once VDD passed 0.3 V.

## Cause

The logic's output bridge held q_ready at 0 V from the first time step, so the bridge's undefined level plays no part. The rise is a real path in the output buffer (sg13g2_buf_1). While VDD is under the nMOS threshold, neither of its transistors conducts, and the pMOS drain junction and overlap couple the open output up with the supply. The buffer alone on a 1 us ramp with its input at 0 V gave 0.19 V with no load, 95 mV with 2 fF, 33 mV with 10 fF, and 61 mV with no load on a 100 us ramp. The bench leaves READY unloaded, which is the worst case.

## Fix

A 24 fF cap_cmim from READY to VSS inside the channel holds the coupled level to 15 mV with no load outside (bench `channel`, tt). The figure ready_v of the powerup bench, the channel over its first 2 us at a 5 ns step, is held by a row of the project's own at 0.1 V at every corner.

por_n shows the same 0.19 V lift at 0.27 V of VDD. It enters the logic through a bridge whose threshold is half the rated VDD, and no gate can act at 0.27 V, so it is left as it is.
