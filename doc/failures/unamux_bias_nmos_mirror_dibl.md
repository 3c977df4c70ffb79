# unamux_bias: nMOS copies off by a factor of two

## Failure

The first cut put the weak-inversion pair on the nMOS side (eight units on rhigh under a pMOS mirror) and took iota from a plain nMOS copy of the diode. At tt the diode carried 0.55 uA while the iota copy, with its drain at 0.83 V, carried 1.0 uA.

## Cause

The lv nMOS has a large drain-induced barrier lowering in weak inversion. At VGS 0.15 V its current rises by 67 % from VDS 0.15 V to 0.7 V at L = 1 um, and still by 41 % at L = 4 um. The diode sat at VDS 0.16 V and the copy at 0.37 V. The same effect moved the pair's ratio away from 8 because the resistor side had 0.5 V more drain voltage.

## Fix

The pair moved to the pMOS side, where the same sweep changes the current by 1.3 %. Each unit has its well tied to its source on rs. Every nMOS copy of gn is now a self-cascode (16u/2u over 2u/8u for 0.5 uA), whose output changes by 0.8 % from 0.3 V to 0.9 V.

## Run

Operating point of the first cut at tt: diode 0.55 uA, iota copy 1.0 uA. The bias testbench now gives iota_ua = 0.5035 at tt, and 0.5017 to 0.5051 for VDD from 1.08 V to 1.32 V.
