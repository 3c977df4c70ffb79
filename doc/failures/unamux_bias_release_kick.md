# unamux_bias: reference kicked at power-on reset release

## Failure

The crossing runs of the refstart bench missed the reference_start_time row at fs_cold (9.05 us) and, once a first repair was in, at sf_cold (6.31 us), against 5 us. The reference current was within 0.5 % of its operating point from 3 us on, but at the power-on reset release it jumped by 40 % down and up again within about a nanosecond.

## Cause

The disarm latch and the steady NOR switch as por_n rises. The NOR's gates sat on enb, which a minimum inverter holds low, and their overlap coupled 3 mV into enb. enb also drives the gate of xiota_sw, the series switch of the OTA's bias output, which coupled 1.2 mV into iota, and the probe in series with the OTA's master diode saw the diode's gate charging as a 160 nA spike. A 24 fF capacitor on gp cured fs_cold but not sf_cold, and was taken out again.

## Fix

The release logic has its own enable inverter (enb_logic), so its edges no longer reach the switches of the reference's outputs.

## Run

refstart at ramp_us = 1, schematic: 0.84 us at fs_cold, 0.74 us at sf_cold (crossing runs), 0.69 us at tt and 0.87 us at ss_cold.
