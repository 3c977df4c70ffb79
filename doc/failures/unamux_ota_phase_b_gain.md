# unamux_ota: phase-B gain held down by the driver's overlap capacitance

## Failure

With the Miller capacitor lifted, the open-loop gain from the balanced state reached only 192 after 1 us at tt and 105 at ss_cold, against at least 250 at ss_cold.

## Cause

The second-stage driver was a pMOS of 80 um width (80u/0.4u, 20 fingers). Its gate-drain overlap, about 35 fF from the model's overlap parameter, stays between the first-stage node and OUT when Cc is lifted, so phase B behaved as a Miller integrator with that overlap as its capacitor, and the gain grew only linearly with time.

## Fix

The driver was narrowed to 20u/0.3u. Its gm/ID falls from 28 to 24 /V, and the overlap falls by four.

## Run

`ota_open` (phaseb_gain_1us): 192 at tt and 105 at ss_cold with the wide driver, 562 at tt and 314 at ss_cold with the narrow one.
