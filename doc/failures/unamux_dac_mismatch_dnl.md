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

A larger unit is limited by the start of the DAC current. The unit gates hang on the master's gate, and in weak inversion each 15 um2 unit adds 42 fF at ss_cold (2.8 fF/um2), so the 128 units make 5.4 pF of the 6.4 pF on idac and the master 0.8 pF. After the start assist of the bias releases the line, the trim current settles with that capacitance over the master's gm. At ss_cold the master carries 148 nA at gm/ID 35 /V, which gives a time constant of 1.2 us and 8.07 us from EN to within 0.5 % in the dac_start testbench (7.09 us at tt, 5.82 us at ff_hot), against the 10 us of the dac_start row.

## Attempts

Four changes were tried in scratch copies of the cells. Each ran the dac_mismatch testbench with the sign-off's 30 seeds at ss_cold, attempts 2 and 3 ran the dac_start testbench there as well, and the table below gives their figures at ss_cold.

| Attempt | Unit | Master | DAC current from the bias | DNL mean / sigma (LSB) | DNL figure (LSB) | dac_start (us) | Adopted |
|---------|------|--------|---------------------------|-----------------------:|-----------------:|---------------:|---------|
| none | 1u/15u, 15 um2 | 56u/5u, 4 fingers | 200 nA, twelve units | +0.102 / 0.238 | 0.815 | 8.07 | kept |
| 1 | 0.5u/30u, 15 um2 | 14u/5u | 200 nA, twelve units | +0.093 / 0.217 | 0.744 | not run | no |
| 2 | 1.25u/18.75u, 23.4 um2 | 56u/5u, 4 fingers | 200 nA, twelve units | +0.124 / 0.174 | 0.646 | 11.31 | no |
| 3 | 1.25u/18.75u, 23.4 um2 | 74.8u/5u, 5 fingers | 267 nA, sixteen units | not measured | not measured | 9.11 | no |
| 4 | as attempt 3 | as attempt 3 | as attempt 3 | +0.021 / 0.183 (28 samples) | not measured | not run | no |

Attempt 1 kept the unit area and lowered gm/ID to 30.5 /V at ss_cold, while the width term rose to 0.8 %. The mean unit current fell from 1.08 nA to 1.01 nA at ss_cold, so the master ratio would have needed retuning as well.

Attempt 2 scaled width and length of the unit together, so the unit keeps the W/L of 1/15 and the master and the bias's sense copy stay as drawn. The unit current moved from 1.083 nA to 1.068 nA at ss_cold. The MSB step's sigma fell from 0.190 to 0.134 LSB and the row was met at ss_cold with 0.646 LSB (-0.398 / +0.646, largest single DNL 0.478 LSB). The 3000 um2 of units raised the line's time constant to 1.74 us, and dac_start missed its row with 11.31 us. Further dac_start runs at ss_cold with the same W/L gave 9.30 us for 18.2 um2 units, 10.62 us for 21.6 um2 and 12.03 us for 25.4 um2. The DNL figure fell about as the square root of the unit area, so the row needs about 20 um2, where dac_start is already near 10 us. The unit shape does not move this limit. Narrower and longer units lower gm/ID but raise the gate capacitance per area (4.0 fF/um2 at 0.5u/30u) and lower the master's gm/ID with them, because a mirror runs master and units at one current density. Wider and shorter units lower it (2.4 fF/um2 at 2u/10u) but need a master of twice the area or more.

Attempt 3 added the master current that the start needs. The bias's DAC output was given sixteen units in place of twelve in a scratch copy of the bias, and the master was widened by the same 4/3 so the unit current stays put (1.073 nA at ss_cold). Five fingers of 15 um are used, because four fingers of 18.7 um set VSG 2.6 mV lower at ss_cold and raised the unit current by 8 %. The sense copy of the bias stays at 9.4u, now an eighth of the master, so it still carries about 25 nA at ss_cold and the assist switches at the same point. dac_start was met with 9.11 us at ss_cold. The dac_mismatch run gave no value in 2 of the 30 samples, so the row is not measured. In sample 10 no operating point was found, and in sample 4 the full-scale point settled with 0.3 % more total current than the other codes, so the superposition check (0.188 LSB) voided it. The other 28 samples gave +0.005 / 0.189 LSB, a figure of 0.572 LSB. The failures lie in the bias's operating point with the larger DAC output and were not traced further. The added 67 nA would also raise the core current at tt, which was not run.

Attempt 4 kept the circuit of attempt 3, now printed by the two generators, and looked for the lost samples. Both are failed operating points. In sample 4 Newton, gmin stepping and source stepping all failed at full scale, and ngspice fell back to its transient operating point, which stopped 0.3 % above the settled current. In sample 10 the first operating point failed outright. Started from other seeds, each of these samples converged to the normal point (por_n high, start assist off, both supply flags low, total current equal at all ten codes within 10 ppm), so no second operating point was found. Every one of the 330 operating points of the bench already needed gmin stepping with 200 nA, and with 267 nA a few do not converge at all. The bench's seeds are the tt operating point, which at ss_cold puts idac 90 mV low, so three sets of seeds were tried in a scratch copy of the testbench, each keeping the DAC's own seeds. The bias's logic states alone gave a fallback in sample 27, the same without the idac seed gave samples 10 and 21, and the start assist's states added gave samples 4, 9 and 20. The failing samples move with the seeds, so no set of seeds cures it, and none was kept. Samples 21 and 9 took the fallback and still passed the superposition check (0.002 and 0.001 LSB), so the check alone does not catch every fallback. The valid samples gave the following figures.

| Seeds in the testbench | Valid samples | DNL mean / sigma (LSB) | Mean -/+ 3 sigma (LSB) | Samples with a transient fallback |
|------------------------|--------------:|-----------------------:|-----------------------:|-----------------------------------|
| bias logic states only, idac at its tt seed | 29 | +0.020 / 0.190 | -0.549 / +0.589 | 27 |
| as above, without the idac seed | 29 | +0.012 / 0.188 | -0.553 / +0.577 | 10, 21 |
| as above, with the start assist's states | 28 | +0.021 / 0.183 | -0.529 / +0.571 | 4, 9, 20 |

The DNL itself is met with margin, and the row is lost only to convergence. Attempt 4 was not adopted, and the testbench was not changed.

## Status

The row is not met, and the cell keeps its 15 um2 units with 0.815 LSB at ss_cold. Units near 20 um2 or more meet the DNL, but with the bias's present 148 nA at ss_cold their gate capacitance keeps the DAC current from settling within the 10 us of dac_start. Both rows together need a larger DAC current from the bias (attempt 3), whose operating point must then converge on every mismatch sample, or a start assist that releases the line closer to its final current. Attempt 4 showed that the circuit of attempt 3 meets the DNL on every sample that converges, so what remains is an operating point that the testbench finds on every sample. Two ways were not tried: one `op` followed by a continuation over the codes (a DC sweep of one code input), so that each code starts from the last solution, and a check that fails a sample whose operating point came from the transient fallback. Thermometer coding of the upper bits would also meet the DNL, but the specification asks for a binary DAC.

## Run

All runs are of the schematic at ss_cold with the sign-off's seeds unless named. The failure figures come from the dac_mismatch testbench with 30 samples at tt, ss_cold and ff_hot, and at tt with --seed 2, and the baseline start from the dac_start testbench at all three corners. For attempt 1 only dac_mismatch was run. For attempt 2 dac_mismatch and dac_start were run, and the further unit areas were run as the dac_start deck alone. For attempt 3 dac_start and dac_mismatch were run, and a first version with four master fingers also ran dac_start at tt (7.97 us) and ff_hot (6.33 us). For attempt 4 only dac_mismatch was run, three times at ss_cold with one set of seeds each, and single samples were rerun as plain ngspice decks to find their operating points. Neither attempt 2, 3 nor 4 was run through dac_mismatch at tt and ff_hot, dac_start at tt and ff_hot in its final form, or the offset_dc, por, bias_loops and channel testbenches, because each missed a row at ss_cold, or could not measure it, first. The weights were checked against a full 128-code sweep on three tt samples, where every step agreed within 0.01 LSB.
