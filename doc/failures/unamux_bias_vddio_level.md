# unamux_bias: VDDIO level below 2.5 V at ff_hot_wcs

## Failure

At the crossing corner ff_hot_wcs (ff, 105 C, VDD 1.32 V, VDDIO 3.0 V, passives wcs) the por testbench releases por_n at VDDIO 2.316 V, under the 2.5 V minimum of por_vddio. A DC sweep of VDDIO on the block alone puts the threshold of the VDDIO level detector between 2.274 V (ff_hot_wcs) and 2.800 V (ss_cold_bcs) over the main and crossing corners, wider than the 2.5 V to 2.85 V window.

## Cause

The threshold is the drop of two hv pMOS diodes (0.3u/20u) and an hv nMOS diode at 15 nA, plus the VGS of the detector. The pMOS diodes run in strong inversion near their zero-TC point, where each VSG rises by about 0.19 V per e-fold of current at 105 C. The 15 nA is a copy of the constant-gm current and follows 1/R of rhigh, which changes by a factor of 1.67 from bcs to wcs. At 105 C the level therefore falls by 0.26 V from ff_hot_low to ff_hot_wcs. The sink's bottom device is 32 um long against 8 um in xmir_ab, so its ratio to the reference moves from 2 % to 4 % over the corners and widens the spread further.

## Redesign

The I R drop of a copy of the reference current on rhigh is PTAT and does not depend on the rhigh corner, because the reference current is itself a PTAT voltage over rhigh. The new stack replaces the nMOS diode by such a drop, which lifts the level at 105 C against -20 C. The level still moves by 0.26 V from ff_hot_low to ff_hot_wcs, because the diodes still carry a current that follows 1/R, but that band now lies between 2.53 V and 2.79 V and the cold corners fall inside it. The stack is two hv pMOS diodes of 2u/5u at moderate inversion, 460 um to 490 um of rhigh at 0.5 um and the hv cascode, fed by a sink made of one finger of xmir_at over half of xmir_ab (0.24 uA at tt, 0.54 uA at ff_hot), so the sink's ratio holds over the corners. The lower diode has its well on VDDIO, and its body effect adds about 0.35 V of level with no current dependence.

The share of PTAT drop is limited by mismatch. The drop carries the mismatch of the reference current, about 2.5 % at tt and mostly from the gn diode, so every 0.1 V of PTAT drop adds at least 2.5 mV of sigma. The sizes were chosen with a DC sweep of VDDIO on the block alone (a scratch testbench, schematic, not part of the sign-off), which gave these thresholds in volts for the old stack and for the stack of attempt 1.

| Corner | Old stack | Attempt 1 |
|--------|----------:|----------:|
| tt             | 2.567 | 2.617 |
| ss_cold        | 2.664 | 2.642 |
| ff_hot         | 2.534 | 2.794 |
| sf_cold        | 2.590 | 2.549 |
| fs_cold        | 2.644 | 2.608 |
| ff_hot_low     | 2.531 | 2.788 |
| ss_cold_bcs    | 2.800 | 2.793 |
| ff_hot_wcs     | 2.274 | 2.531 |

## Attempts

The three attempts share the stack above and differ in the cascode, the detector, its pull-up and the resistor.

| Attempt | xio_cas | xio_det | xio_pu | xio_r |
|---------|---------|---------|--------|-------|
| 1 | 40u/0.5u | 0.15u/80u | 0.15u/2u (2 nA at tt) | 490 um |
| 2 | 10u/0.5u | 0.15u/40u | 0.25u/1u (7 nA at tt) | 460 um |
| 3 | 120u/0.5u, 12 fingers | 0.15u/80u | 0.15u/2u (2 nA at tt) | 490 um |

Each attempt ran the por testbench at the three main and six crossing corners, and the por_levels testbench at the main corners, on the schematic. The lowest VDDIO at release of por_n (por_vddio, at least 2.5 V) and the VDDIO level top (por_vddio_level, at most 2.85 V) were as follows, in volts.

| Row and corner | Old | Attempt 1 | Attempt 2 | Attempt 3 |
|----------------|----:|----------:|----------:|----------:|
| por_vddio tt             | not rerun | 2.701 | 2.677 | 2.717 |
| por_vddio ss_cold        | not rerun | 2.753 | 2.725 | no result |
| por_vddio ff_hot         | not rerun | 2.847 | 2.818 | 2.855 |
| por_vddio sf_cold        | 2.65 | 2.625 | 2.593 | 2.643 |
| por_vddio fs_cold        | 2.70 | 2.705 | 2.673 | 2.724 |
| por_vddio ff_hot_low     | 2.56 | 2.838 | 2.812 | 2.845 |
| por_vddio ss_cold_bcs    | 2.86 | 2.883 | 2.876 | 2.896 |
| por_vddio ss_cold_io_low | 2.85 | 2.873 | 2.871 | 2.884 |
| por_vddio ff_hot_wcs     | 2.316 | 2.594 | 2.551 | 2.605 |
| por_vddio_level tt       | 2.574 | 2.629 | not run | not run |
| por_vddio_level ss_cold  | 2.674 | 2.660 | 2.682 | 2.661 |
| por_vddio_level ff_hot   | 2.538 | 2.800 | 2.794 | 2.801 |

For the old cell, por at ff_hot_wcs and por_levels at tt and ss_cold were rerun. Its other crossing figures are those of the last crossing run, and its level at ff_hot is from the note on brown-out levels. The mismatch run of por_levels at tt (seeds 1 to 10) gave a VDDIO level sigma of 18.8 mV for attempt 1 against 17.0 mV for the old stack, and its VDD level sigma was unchanged (14.3 mV in both). It was not run for attempts 2 and 3. The por_steady, por_disturb_dips and por_level_chatter rows were met in every run that finished.

Attempt 1 met every POR row, but the refstart testbench stopped at ss_cold on the 1 us ramp with a timestep too small at 1.47 us, while the old cell runs it (0.87 us). The stop falls where the release logic switches at VDD near 0.5 V, so the new section most likely only changes the solver's steps there. With the detector of attempt 2 the same deck stopped at 440, 470, 480 and 490 um of resistor and ran at 450 and 460 um.

Attempt 2 moved the cascode back to 10 um and restored the pull-up, and with 460 um it ran refstart at every main and crossing corner. Its 0.24 uA through a 10 um cascode and the higher detector threshold held ioflag high up to VDD 0.967 V at ss_cold, above the VDD detector, so the VDD level of por_levels at ss_cold rose from 0.897 V to 0.972 V. The row stays met, but the VDD level is no longer set by the VDD detector, and the attempt was not kept.

Attempt 3 widened the cascode of attempt 1 to 120 um, so that ioflag falls at VDD 0.838 V at ss_cold (0.865 V in the old cell, VDD detector at 0.893 V). It ran refstart at every main and crossing corner, but the por testbench at ss_cold stopped with a timestep too small on node en at 14.9 us, in the case with VDDIO first, just after EN rises while VDDIO is up. The wide cascode couples io3 into en there, which is the likely trigger.

## Status

No attempt was adopted, and the cell keeps the old stack. por_vddio at ff_hot_wcs stays at 2.316 V. The best figure at ff_hot_wcs was 2.605 V (attempt 3), and attempt 1 came closest to adoption with every POR row met. What remains open is a stack whose runs complete at every corner, which needs the solver stops in the release logic at low VDD and on the EN ramp to be understood first. The channel testbenches were not run with any of the attempts.
