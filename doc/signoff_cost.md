# UNAMUX sign-off cost

The sign-off simulates the whole channel with its logic in 21 transients, and the trim DAC and the buffer's pre-trim offset at 90 mismatch samples each. `.ci/run` on a clean clone of 64eccd7 with an empty HOME took 97.7 CPU-minutes (96.5 user, 1.2 sys) and 17.0 minutes of wall time on this machine's 8 cores. The same run of e63aebb, before the changes below, took 379 CPU-minutes and 64 minutes here, while other simulations shared the machine, and 345 CPU-minutes and 52 minutes on 8 cores as measured in the review of the built specification (UNAMUX plan review, section 4). No cell, layout or logic changed between the two runs.

## 1 Cost by bench

The table below gives each bench's runs and CPU-minutes in the run of e63aebb and in that of 64eccd7. Each run uses one core, so its duration (from its deck to its log) is its CPU time. In the run of e63aebb the durations added up to 460 minutes against 376 CPU-minutes, because the machine was shared, so they are scaled by 0.82 there. The build, the tests, DRC, LVS, extraction and the sign-off's own work take the remaining 2.8 CPU-minutes in both.

| Configuration | Bench | Runs | e63aebb (CPU-min) | 64eccd7 (CPU-min) |
|---------------|-------|-----:|------------------:|------------------:|
| unamux | offset_cal | 13 | 84.4 | 16.0 |
| unamux | offset_dc | 90 | 78.2 | 12.6 |
| unamux | channel_ramp | 3 | 51.8 | 7.7 |
| unamux | channel | 3 | 31.7 | 6.9 |
| unamux | phase_a | 3 | 30.0 | 6.0 |
| unamux | por_levels | 13 | 24.4 | 2.1 |
| unamux | dac_mismatch | 90 | 16.3 | 11.4 |
| unamux | channel_sel | 2 | 12.7 | 2.2 |
| unamux | settle | 3 | 7.6 | 1.2 |
| unamux | loop | 9, then 6 | 7.3 | 4.0 |
| unamux | model | 3 | 6.5 | 6.2 |
| unamux | fault dac_master_length (model) | 3 | 5.8 | 5.5 |
| unamux | por | 3 | 4.6 | 2.3 |
| unamux | bias_loops, refstart, offchan, dac_start, noise, gain, switch_unpowered, flow, logic | 26 | 9.3 | 5.6 |
| unamux | powerup | 0, then 3 | | 0.6 |
| unamux | faults reference_no_startup and cal_short_late | 4 | 0.6 | 0.3 |
| unamux_ota | loop and kit_rules | 7 | 5.0 | 4.3 |
| | total of the runs | | 376 | 94.9 |

On a machine with 2 cores the 97.7 CPU-minutes take about 50 minutes, inside CI's 120 minutes. The runs of 64eccd7 each cost less when fewer share the machine: a run of offset_cal at ss_cold took about 50 s alone, against 74 s on average among eight in the CI run.

## 2 Changes

The changes are in the benches, their fixture and the configurations. Each is listed below with its reason.

| Bench | Before | After | Reason |
|-------|--------|-------|--------|
| channel, offset_cal, channel_ramp, channel_sel | 5 ns print step; ngspice's charge floor | 50 ns print step; charge floor of 1 pC (benches/lib/channel_step.spice) | the step was held to 5 ns over 50 to 170 us, and each clock edge took 50 to 100 steps of picoseconds on the standard cells' small charges |
| offset_cal, channel_sel | 51 and 48 us; host clock from 0.5 us | 45 and 46 us; host clock from 4.5 us | the runs end 3.5 and 4.5 us after the latest READY; EN low holds the logic in reset until 5 us |
| channel_ramp | 170 us | 138 us with VDDIO last, 157 us with VDDIO first | 5 us or more after the latest READY of each case |
| channel | READY's power-up peak from the channel run | from the powerup bench, 2 us at 5 ns | a 50 ns step misses most of the 0.1 us peak |
| offset_dc | 22 us transient at 5 ns, codes held 4 us each | one operating point a code, gmin stepping at once, 15 iterations a step | the operating point now converges at every sample (its fixture holds the comparator's coupling node); a transient fallback fails the run |
| dac_mismatch | eleven operating points | ten, gmin stepping at once | the first point only read VDD |
| phase_a | 22 us at 2 ns from a supply ramp | 10.1 us at 5 ns from the operating point with the buffer following | the 10 us of power-up reached that point; 5 ns still resolves the 0.1 mV ringing |
| por_levels | largest step 50 ns | 1 us, first step 1 ns | VDD moves 1 mV in 1 us |
| por | 20 ns | 50 ns, nodes saved | 100 ns lost the slope detector's hold on one ramp at tt; 50 ns gave the 20 ns figures |
| settle, refstart | 2 and 20 ns | 20 and 50 ns | settling to 1 mV over microseconds and a 2 % start time |
| loop, offchan | a circuit reload for every input or case | the source altered in place | each operating point is solved afresh either way |
| loop_operating_point row | its own runs at 2 pF | the runs of the phase-margin rows at 1 and 3 pF | the load is open at DC, so the operating point is the same |

The settings tried and not kept, with what each did, are in the failure note on the benches' time steps.

## 3 Figures

Every row's figure in both runs is in the generated table of the two runs (`make compare`, doc/figures_before_after.md), with a tolerance for each: a tenth of the row's margin, or a floor for its unit where that is larger. Every figure lies within its tolerance but one. READY came one clock cycle earlier at ff_hot (35.5 us against 36.5 us). There the power-on reset is released 0.9 ns before the clock edge at 5.5 us (channel bench at ff_hot with por_n saved), so the synchroniser takes it at that edge or at the next as the release moves by a nanosecond. The mismatch samples of offset_cal at ff_hot already split between 35.5 and 36.5 us in both runs, and the ready row's worst figure, 36.5 us at ss_cold, is unchanged. The largest other changes are 1.6 ns of settling at ff_hot, 0.008 pA of io_first_inputs and 0.001 LSB of dac_dnl.
