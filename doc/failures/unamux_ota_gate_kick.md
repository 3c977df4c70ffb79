# unamux_ota: slow phase-A tail from the pair's gate bias

## Failure

Phase-A recovery from a rail took 2.2 us at tt and 2.6 us at ss_cold, against 2.0 us at ss_cold. The output reached the final value within 0.7 us, then crept the last 0.5 mV with a time constant of about 0.45 us.

## Cause

The pair's gates were fed through a 120 kOhm rhigh resistor into the replica fold node, about 270 kOhm in all (2.7 mV for 10 nA at DC). A rail-to-0.6 V step on inn couples 0.1 to 0.2 V into the gates through the input device's well, and the gate node then settled with the resistor and the gate capacitance. The current through the resistor also moved the replica and so vbn, and both reach the output as a common-mode error.

## Fix

An nMOS source follower from vbn now drives the gates at about 80 kOhm, and the replica fold node gets its current straight from the mirror. The gates sit 0.02 to 0.08 V above the fold nodes over the corners.

## Run

`phase_a` (recover_us): 2.2 us at tt with the resistor, 1.0 us at tt and 1.4 us at ss_cold with the follower on the same first cut.
