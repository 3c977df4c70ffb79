# unamux_bias: DAC current tilt over temperature

## Failure

The first DAC reference gave Iu times R of rhigh rising by 17 % from -20 C to 105 C at tt process. The OTA pair's gmb times R, for a pMOS at the calibration bias (source 0.5 V, well 0.6 V, 2 uA following T/R), rises by 8.4 % over the same range.

## Cause

The CTAT share (VSG of xctat_a across rhigh) was about a third of idac. Adding the VDD-rising reference as a further copy of xctat_b took another ninth of the CTAT current.

## Fix

The CTAT resistor was shortened from 790 um to 565 um, which raises the CTAT current to 0.12 uA against 0.13 uA of PTAT current at 27 C. The DAC master grew from 14 to 16 fingers to keep Iu near 1 nA.

## Run

dac testbench at tt process: iu_r_uv = 141.2, 144.5 and 155.6 at -20 C, 27 C and 105 C, a rise of 10 %.
