# unamux_ota: output noise over the stretch limit

## Failure

The noise bench gave 96.7 uVrms at ss_cold against the 80 uVrms stretch row (87.6 at tt, 74.1 at ff_hot). The density at 1 kHz (726 nV/rtHz) was 2.3 times that at 10 kHz (312 nV/rtHz), so flicker noise dominated the band.

## Cause

The per-device contributions of the same .noise run at ss_cold were summed by group. The fold mirror pair gave 41.9 % of the output noise power, half of it flicker, and the input pair 39.8 %, a quarter of it flicker. The fold sinks gave 14.5 % and the cascodes 2 %. The mirror's current noise enters the first stage undivided by the fold, while the pair's is divided by gm over gmb, so the mirror stood level with the pair although it is far smaller.

## Attempt

The largest share calls for a lower mirror transconductance at the same current, within the core-current row. Four versions were run at ss_cold on the schematic.

| Mirror | Noise (uVrms) | PM at ff_hot, 3 pF (deg) | Loop gain at ff_hot (dB) |
|--------|--------------:|-------------------------:|-------------------------:|
| 8u/2u, plain | 96.7 | 54.2 | not recorded |
| 2u/8u, plain | 79.7 | 51.1 | 51.7 |
| 8u/2u, 128 kOhm rhigh in each source | 75.5 | 51.3 | 61.9 |
| 8u/2u, 65 kOhm rhigh in each source | 79.1 | 52.4 | 70.5 |

The long mirror raised its VSG by 0.3 V and left xmirrorn with 0.29 V of VSD at ff_hot, in triode, with 10 mV of systematic offset. The 128 kOhm resistors cost 8 dB of loop gain. The 65 kOhm resistors (gm R near 1, 50 mV at tt) were kept: the mirror's share fell to 11 % plus 8 % from its resistors, and the input pair now gives 55 %.

## Result

79.1 uVrms at ss_cold (529 nV/rtHz at 1 kHz, 254 at 10 kHz) and 71.3 at tt, on the schematic. The remaining noise is mostly the input pair's, bulk-referred through gm over gmb of about 5.5, which only more pair current or area would lower. On the drawn OTA the resistors cost 2.2 degrees of phase margin at ff_hot, which the larger output stage now recovers (see the note on the drawn OTA's phase margin). The README's table gives the figure on the extracted OTA.
