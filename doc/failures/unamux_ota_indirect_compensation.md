# unamux_ota: Cc into the fold node

## Failure

Returning Cc to foldn instead of the first-stage node (indirect compensation) gave a loop gain that rose above 0 dB again near 10 MHz at ff_hot, with printed margins past 180 degrees.

## Cause

The fold node is not a low-impedance cascode source here. The triode sink below it conducts about as much as the cascode above it, so only about 0.6 of the Miller current reaches the first-stage node, and the node's own pole sits inside the compensation loop.

## Fix

Cc stays on the first-stage node with the series rsil resistor.

## Run

`loop` at tt and ff_hot with cload 3e-12 and Cc of 1.0 to 1.7 pF into foldn: unity-gain crossings near 10 MHz at ff_hot.
