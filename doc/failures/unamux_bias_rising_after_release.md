# unamux_bias: power-on reset fell on a small VDD step after release

## Failure

With the block alone and EN tied to VDD, por_n was released at 6.7 us. VDD then rose from 1.20 V to 1.25 V between 60 us and 65 us, the VDD-rising detector's output reached 0.94 V and por_n fell to 0 V. The logic was reset and the trim code was lost. The por testbench had no case after release, so no row saw it.

## Cause

The rising detector flags any VDD slope above about 6 mV/us, and a 50 mV step in 5 us is 10 mV/us. It stayed armed after release, so every supply step of that size counted as a power-up.

## Fix

A reset-dominant latch (released, armed) is set by the first rise of por_n and disarms the rising detector from then on. EN low or either supply flag clears the latch and arms the detector again, so a real power-down still ends in a full power-on sequence. After release the VDD and VDDIO level detectors act alone as the brown-out reset; their levels are held by their own rows (see the note on brown-out levels). The latch and the gating add twelve logic transistors with no static current.

The por testbench gained a ninth run. Both supplies ramp in 1 us, and after release VDD steps 50 mV up and back and 50 mV down and back, each step in 5 us, then carries a 20 mV (amplitude) sine at 100 kHz. The row por_disturb_dips counts the falls of por_n in that run.

## Run

por testbench on the schematic, run with the cell before the fix at tt: por_disturb_dips = RESULT_HEAD. With the fix, por_disturb_dips = 0 at tt, ss_cold and ff_hot, while the rising detector still reaches 1.05 V (tt) and 1.10 V (ss_cold) during the steps. The eight ramp cases still release at the final VDD: por_vdd_min = 1.20 V (tt), 1.08 V (ss_cold), 1.32 V (ff_hot), with por_dips = 0.
