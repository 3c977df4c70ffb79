# unamux_bias: power-on reset fell on a small VDD step after release

## Failure

With the block alone and EN tied to VDD at tt, a VDD step from 1.20 V to 1.25 V in 5 us, well after por_n was released, drove the VDD-rising detector's output to 0.94 V and por_n fell to 0 V. The logic would be reset and the trim code lost. The por testbench had no case after release, so no row saw it.

## Cause

The rising detector flags any VDD slope above about 6 mV/us, and a 50 mV step in 5 us is 10 mV/us. It stayed armed after release, so every supply step of that size counted as a power-up.

## Fix

A reset-dominant latch (released, armed) is set by the first rise of por_n and disarms the rising detector from then on. EN low or either supply flag clears the latch and arms the detector again, so a real power-down still ends in a full power-on sequence. After release the VDD and VDDIO level detectors act alone as the brown-out reset, and their levels are held by their own rows (see the note on brown-out levels). The latch and the gating add fourteen logic transistors with no static current.

The por testbench gained a ninth run. Both supplies ramp in 1 us, and after release VDD steps 50 mV up and back and 50 mV down and back, each step in 5 us, then carries a sine of 20 mV amplitude at 100 kHz. The row por_disturb_dips counts the falls of por_n in that run.

## Run

por testbench on the schematic. With the cell as it was before the fix, at tt: por_disturb_dips = 2 and the rising output peaked at 0.94 V after release. With the fix:

| Corner | por_disturb_dips | Rising peak after release | por_vdd_min | por_vddio_min | por_dips |
|--------|------------------|---------------------------|-------------|---------------|----------|
| tt      | 0 | 0.83 V | 1.20 V | 2.62 V | 0 |
| ss_cold | 0 | 0.86 V | 1.08 V | 2.74 V | 0 |
| ff_hot  | 0 | 0.61 V | 1.32 V | 2.57 V | 0 |

The rising detector still fires on the steps and the ripple, and the eight ramp cases still release at the final VDD. The testbench's sources are now ideal, because with 2 Ohm in series ngspice stopped with a time step too small at ff_hot, where por_n is released on the 100 us ramps.
