# unamux_bias: VDD-rising detector stuck high in a mismatch sample

## Failure

In a mismatch run of the por_levels testbench at tt (ten samples, seeds 1 to 10), two of the twenty block instances never released por_n. In the instance of seed 7 that holds VDD at 1.2 V from 1 us, the rising output stood at 1.12 V with VDD settled, so the release logic waited for ever. That run had the wider VDD diode that was tried and dropped (see the note on brown-out levels), and the instance of seed 7 stayed stuck with the diode as it is. Nominal runs at every corner had shown nothing.

## Cause

With VDD settled, the three copy units carry three quarters of the clamp's standing current against one sref sink unit, a margin of 25 %. The clamp and copy units were 0.5 um by 1 um pMOS and the sink bottoms 0.15 um by 16 um nMOS, all in weak inversion. By estimate from the kit's mismatch coefficients the current ratio has a sigma near 10 %, so the margin was about 2.5 sigma.

## Fix

The clamp and copy units are now 1 um by 2 um and the bottoms of xslope_bb and xrise_b 0.3 um by 32 um, four times the area at the same W/L, so the nominal currents and the detector's onset are kept and the ratio's sigma is halved. The sref diode units are common to both sinks and were left as they were.

## Run

A scratch testbench of the block alone (not part of the sign-off), VDD up in 1 us and VDDIO 10 us later, rising read at 39 us, twenty samples at tt: rising spread from 0.040 V to 0.112 V (sigma 20 mV) before the change and from 0.046 V to 0.071 V (sigma 6.6 mV) after it. The instance of seed 7 that was stuck now lets rising fall, to 0.32 V by 25 us.

The por_levels mismatch run at tt (seeds 1 to 10) now releases por_n in all twenty instances, seeds 7 and 8 included.
