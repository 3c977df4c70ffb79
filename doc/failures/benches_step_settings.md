# Benches: time steps that changed a figure or stopped a run

## Failures

The benches' steps and operating points were reworked so that the sign-off fits a two-core machine (section 2 of the README). Each setting below was tried on one bench at one corner and changed a figure or stopped the run, so it was not kept.

| Setting tried | Bench, corner | What it did |
|---------------|---------------|-------------|
| EN at 2 us instead of 5 us | offset_cal, channel_sel, ss_cold | READY came 38.5 us after EN instead of 36.5 us |
| A 20 ns or 10 ns print step in place of 2 ns | phase_a, ff_hot | recovery 0.741 or 0.689 us against 0.615 us |
| A 100 ns print step in place of 20 ns | por, tt | with VDDIO first and both ramps of 100 us, por_n was released at VDD 0.90 V instead of at the end of the ramp (por_vdd row missed) |
| The host's clock held off until 60.5 us | channel_ramp, tt, VDDIO first | the current out of an unselected source with VDD off fell from 0.24 to 0.05 pA, so the clock's edges are part of that figure |
| A charge floor of 1 pC on every bench, with a 0.5 us or 0.2 us largest step | por_levels, ss_cold nominal and 4 of 10 tt samples | "Timestep too small" 0.3 to 1.5 us into the supply ramp, in the VDDIO detector's diode stack or the CTAT loop |
| The same floor on every bench | the model, ss_cold | the phase-B deck's operating point fell to a railed state, and the model stopped |
| ngspice skipping Newton's method before gmin stepping, on every bench | the model, ss_cold | as above |
| A 50 ns step through the 1 us supply ramp of the channel bench | channel, tt and ss_cold | READY's power-up peak read 12.8 mV against 15.4 mV (tt) |
| A 5 ns transient of the ramp ahead of the channel run in the same deck | channel, tt | the co-simulated logic does not restart; ngspice reported 0 inputs and outputs on the second run |
| A DC sweep from code to code in place of one operating point a code | offset_dc and dac_mismatch, ss_cold | every code change fell back to gmin stepping, and dac_mismatch's weights moved by up to 0.002 LSB |

## Cause

Most of the whole channel's time steps fall on the edges of its standard cells. With reltol at 1e-4, ngspice bounds the truncation error of a charge of a few fC to 1e-18 C, so each clock edge took 50 to 100 steps of a few picoseconds. A larger bound on those small charges lets the step grow, but the bias block alone, starting from zero supply, then took steps that Newton's method could not follow. A step of 10 ns or more under-resolves the 0.1 mV ringing that phase_a waits for, and a 50 ns step misses most of READY's 0.1 us peak. The slope detector that holds por_n through a 100 us VDD ramp at tt (12 mV/us) lost that hold at a 100 ns step; at 20 ns it holds at every corner, as before.

## Fix

The charge floor of 1 pC (benches/lib/channel_step.spice) is set only in the four whole-channel transients with the logic (channel, offset_cal, channel_ramp, channel_sel). With the 50 ns print step it made them four to seven times cheaper, and every figure stayed within its tolerance but READY at ff_hot, whose release the clock quantises (UNAMUX sign-off cost, section 3). Every other bench keeps ngspice's floor. Only offset_dc and dac_mismatch skip Newton's method. offset_dc's three operating points matched the earlier transient's figures within 1 uV over 30 samples at ss_cold, and dac_mismatch's worst DNL moved by at most 0.004 LSB a sample there. phase_a keeps a 5 ns step and starts from the operating point of the following buffer instead of 10 us of power-up, and its recovery matches the 2 ns figure within 2 ns at every corner. por takes 50 ns, at which that case released por_n at the end of the ramp, as at 10 and 20 ns, and channel_ramp keeps its clock from the start. READY's power-up peak has a bench of its own (powerup.sp) with a 5 ns step over the first 2 us. EN stays at 5 us, because READY came two cycles later with EN at 2 us; that cause was not looked into. por_levels keeps a 1 ns first step with at most 1 us.
