# unamux_bias: power-on reset released during a slow VDD ramp

## Failure

A level detector alone released por_n at 0.90 V on a 100 us VDD ramp at tt, before VDD reached 1.08 V. The VDD-rising detector added for this case first never asserted at tt, then released at 1.005 V at ff_hot (por testbench, VDD ramp of 100 us after VDDIO). With a plain diode clamp it also held por_n for about 35 us after every ramp had ended.

## Cause

The first detector mirrored the clamp current 4:1 against a sink that follows T/R. By estimate its sense was 4.6 nA against a 7.5 nA sink at tt, and a T/R current doubles from tt to ff_hot while the ramp rate grows by only 22 %. With a diode clamp at zero standing current, the clamp current decays as 1/t after the ramp, which set the long tail.

## Fix

The clamp now carries a standing current from a copy of the CTAT loop current (3.9 nA at ss_cold, 5.1 nA at tt, 6.9 nA at ff_hot, where a T/R current moves by a factor of 3.6). A three-quarter copy of the clamp current is compared with one sink unit, so rising asserts above an estimated 6 mV/us at tt, and the clamp settles with an estimated time constant of 2 us after the ramp ends. The cap was raised to 294 fF for margin at ff_hot.

## Run

por testbench, eight cases at each corner: por_n rises at VDD = 1.2 V (tt), 1.08 V (ss_cold) and 1.32 V (ff_hot) in every case, 2 us to 7 us after the last supply is up. At ff_hot with VDD at 1.08 V it rises at 1.08 V.
