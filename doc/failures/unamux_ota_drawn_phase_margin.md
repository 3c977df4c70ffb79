# unamux_ota: phase margin of the drawn OTA

## Failure

With the OTA drawn and extracted (after the fold-coupling repair of the layout), the loop bench gave 48.8 degrees at ff_hot with 3 pF and a 0.25 V input, against 52.0 degrees on the schematic and the 50 degree row.

## Cause

The extracted wiring adds about 100 fF to each fold node and 36 fF to the first-stage output, which lowers the fold-node and mirror poles near the 3.1 MHz unity-gain frequency of that corner. Removing the extracted capacitors of the fold nodes alone gave back 3.5 degrees.

## Attempts

Each change was run on the extracted netlist at ff_hot with 3 pF, and on the schematic in the phase_a bench at ss_cold, case high_025 (OUT from VDD toward a 0.25 V channel), whose row allows 2 us.

| Change | PM (deg) | Loop gain (dB) | Phase-A recovery (us) |
|--------|---------:|---------------:|----------------------:|
| none | 48.8 | 70.5 | 2.01 |
| Rz 33 to 42 kOhm | 50.9 | 70.5 | 2.12 |
| Rz 42 kOhm, Cc +5 % | 53.6 | 70.5 | 2.21 |
| Rz 42 kOhm, fold cascode current x1.3, plain mirror | 55.0 | 67.9 | 2.24 |
| output stage current x1.33 (5.3 to 7.0 uA) | 52.2 | 70.8 | 1.92 |

A larger Rz or Cc buys margin but slows phase A, whose recovery from a rail ends in a 200 mV undershoot and a linear tail at the closed-loop bandwidth of ss_cold. A larger fold current costs loop gain (66.1 dB at ss_cold). The output stage's current raises gm6 and the falling slew together, so it helps both.

## Fix

The output sink diode is fed 0.67 uA instead of 0.5 uA, and the output stage runs at 7.0 uA. The core current rose from 15.3 to 17.0 uA at tt (channel bench). Rz and Cc are unchanged.

## Run

Loop bench of the OTA's own sign-off (extracted) and the same bench with `--schematic`, inputs 0.25, 0.6 and 0.9 V, worst margin:

| Corner | Load | Schematic (deg) | Extracted (deg) |
|--------|------|----------------:|----------------:|
| tt | 1 pF | 75.5 | 72.2 |
| tt | 3 pF | 67.0 | 63.7 |
| ss_cold | 1 pF | 85.5 | 82.7 |
| ss_cold | 3 pF | 78.3 | 75.4 |
| ff_hot | 1 pF | 66.4 | 63.2 |
| ff_hot | 3 pF | 55.8 | 52.5 |

Phase-A recovery at ss_cold with the extracted OTA is 1.90 us.
