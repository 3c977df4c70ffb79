# unamux_dac: DNL under mismatch at the 0.7 LSB limit

## Failure

The dac_mismatch testbench takes the signed DNL of the worst of the 128 codes in each of 30 mismatch samples, and the dac_dnl row holds its mean plus and minus 3 sigma to 0.7 LSB. With the sign-off's seeds the row is met at tt and ff_hot and missed at ss_cold. A second set of 30 seeds misses at tt as well. Every figure below is from the schematic.

| Run | Mean (LSB) | Sigma (LSB) | Mean -/+ 3 sigma (LSB) | Largest single DNL (LSB) |
|-----|-----------:|------------:|-----------------------:|-------------------------:|
| tt, seeds of the sign-off | +0.084 | 0.197 | -0.507 / +0.674 | 0.413 |
| tt, --seed 2 | -0.045 | 0.251 | -0.798 / +0.709 | 0.529 |
| ss_cold, seeds of the sign-off | +0.102 | 0.238 | -0.610 / +0.815 | 0.497 |
| ff_hot, seeds of the sign-off | +0.064 | 0.147 | -0.378 / +0.505 | 0.317 |

No single sample exceeded 0.7 LSB. The MSB carry (code 63 to 64) is the worst code in 10 to 15 of the 30 samples, and the carries into 32, 16 and 8 take the rest.

## Cause

The MSB step compares the 64 units of bit 6 with the 63 units below it, so its sigma is the unit current sigma times the square root of 127. The units run in weak inversion at 1 nA to 3 nA, where the current sigma is gm/ID times the VT sigma (0.57 mV for a 15 um2 lv pMOS), plus 0.4 % from the kit's 4 nm width mismatch on a 1 um width. A unit with gm/ID of 29.5 /V at tt and 35.8 /V at ss_cold (-20 C) gives 1.7 % and 2.1 %. The 2 % units of the plan put 3 sigma of the MSB step alone at 0.68 LSB, so any excess in gm/ID, or a worse carry at another code, leaves no margin, and 30 samples estimate sigma only to about 13 %.

## Attempt

The area of a unit was kept at 15 um2 and the unit drawn at 0.5u/30u, with the master at 14u/5u for the same current ratio, which lowers gm/ID to 30.5 /V at ss_cold while the width term rises to 0.8 %. With the sign-off's seeds at ss_cold, sigma fell from 0.238 to 0.217 LSB and the row's figure from 0.815 to 0.744 LSB, still above 0.7 LSB. The mean unit current also fell from 1.08 nA to 1.01 nA at ss_cold, so the master ratio, the trim range and the start-up settling would all have to be checked again. The change is not adopted.

## Status

Within about 1900 um2 of units and 0.2 uA of full scale the row cannot be met with margin. The worst code's sigma ran 1.16 to 1.25 times that of the MSB step, so the row needs a unit sigma near 1.7 % at ss_cold. That is an estimated 21 um2 for each unit and 2800 um2 for the array. Thermometer coding of the upper bits would also meet it, but the specification asks for a binary DAC. The row stays as written.

## Run

dac_mismatch testbench, 30 samples each: tt, ss_cold and ff_hot with the sign-off's seeds, tt with --seed 2, and the 0.5u/30u unit at ss_cold from a scratch copy of the cell. The weights were checked against a full 128-code sweep on three tt samples, where every step agreed within 0.01 LSB.
