# unamux_ota: output sink conductance

## Failure

The open-loop gain stayed between 61 and 70 dB over the corners, against about 80 dB.

## Cause

The lv nMOS keeps a gds/ID near 0.3 /V in weak and moderate inversion even at 8 um length, so a plain nMOS sink of 5 to 6 uA loaded OUT with more than 2 uS, several times the driver's own output conductance.

## Fix

The sink and its diode became self-cascodes (0.5u/2u under 2u/0.5u a unit), which lowers the sink's conductance 2.8 times at the final size and loses 7 % of its current with OUT at 0.25 V. Longer devices gave five times but slowed phase A.

## Run

`loop` at tt, DC loop gain at a 0.6 V input: 68.8 dB with the plain sink and 77.7 dB with the self-cascode sink, both with the wide driver. With the narrow driver of the phase-B fix, `ota_open` now reads 72.5 dB (gain_db).
