# unamux_ota: loop gain at ff, 105 C and VDD 1.08 V

## Failure

The crossing run of the loop bench at ff_hot_low (ff, 105 C, VDD 1.08 V, VDDIO 3.0 V, passives bcs) gave a loop gain of 61.5 dB against the 66 dB of the crossing_loop_gain row. The extracted OTA and the schematic give the same 61.5 dB there.

## Cause

With the output at 0.9 V and VDD at 1.08 V the output pMOS (xdriver, 20u/0.3u) has 0.18 V across it while it carries about 15 uA, because the bias follows T/R and the ff devices run hot. Its output resistance at that drain-source voltage sets the second stage's gain. A longer or wider driver raises it, but its gate capacitance lowers the non-dominant pole, and the phase margin at ff_hot with 3 pF is only 2.5 degrees above its 50 degree limit on the extracted OTA.

## Attempts

Each attempt changed the driver in a scratch copy of the schematic and ran the loop bench at ff_hot_low with 1 and 3 pF.

| Attempt | Driver | Loop gain (dB) | Phase margin at 3 pF (deg) | Adopted |
|---------|--------|---------------:|---------------------------:|---------|
| none | 20u/0.3u, 20 fingers | 61.5 | 56.8 | drawn |
| 1 | 40u/0.3u | 62.4 | not recorded | no |
| 2 | 60u/0.8u | 65.4 | lower, not recorded | no |
| 3 | 40u/0.6u, 20 fingers | 64.3 | 53.6 | no |

Attempt 3 costs 3.2 degrees at ff_hot_low, and a similar loss at ff_hot would leave the extracted OTA near 49 degrees, under the phase_margin limit. That figure is an estimate from the schematic runs, and ff_hot itself was not rerun.

## Status

Within the drawn OTA's compensation the row is out of reach: the 4.5 dB that it lacks would need a driver whose gate load the compensation cannot absorb. The loop gain of 61.5 dB adds about 0.08 % of gain error at that crossing, against the 0.6 % limit. The row stays listed with its best figure of the drawn design, 61.5 dB.

## Run

`signoff sim benches/crossings.toml loop --corner ff_hot_low --schematic --at cload=1e-12,3e-12` in scratch copies: baseline and attempt 3. Attempts 1 and 2 are from the crossing runs of the OTA's drawing (doc/crossings.md).
