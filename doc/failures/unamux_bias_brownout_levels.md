# unamux_bias: brown-out levels of the power-on reset

## Failure

Once the rising detector is disarmed after release, the VDD and VDDIO level detectors are the only brown-out reset, but no row held their levels. On a slow ramp por_n follows the level detectors alone, and at ss_cold with the resistors at bcs VDDIO released it at 2.81 V, 0.19 V under the lowest VDDIO before any mismatch.

## Cause

Each detector compares a stack of diode drops, fed from T/R copies of the reference, against the VGS of a long nMOS. The drops move with process, temperature and the bias current, so the levels spread over the corners (VDDIO from 2.28 V to 2.81 V, VDD from 0.84 V to 1.00 V).

## Fix

The por_levels testbench ramps VDD at 1 mV/us (VDDIO settled) and VDDIO at 2 mV/us (VDD settled), up to the corner's supply and down again, both well under the rising detector's onset. It prints the supply at the release and at the fall of por_n, and the higher of the two is held at every corner.

| Row | Figure | Limit |
|-----|--------|-------|
| por_vdd_level | vdd_level_top_v | at most 1.02 V |
| por_vddio_level | vddio_level_top_v | at most 2.85 V |
| por_level_chatter | edges beyond one release and one fall | 0 |
| por_vdd_level_sigma | sigma over ten mismatch samples at tt | at most 15 mV |
| por_vddio_level_sigma | sigma over ten mismatch samples at tt | at most 30 mV |

A corner's limit plus three times the sigma limit stays under the lowest supply (1.065 V against 1.08 V, 2.94 V against 3.0 V).

A diode twice as wide in the VDD detector (0.3 um) brought the VDD level down to 0.81 V to 0.91 V, but at fs_cold the block then released por_n at 0.62 V. There the reference is starved, the pull-ups of both flags carry almost nothing, and the flags read high supply. The diode went back to 0.15 um.

## Run

por_levels testbench on the schematic, release and fall levels in volts:

| Corner | VDD release | VDD fall | VDDIO release | VDDIO fall |
|--------|-------------|----------|---------------|------------|
| tt             | 0.887 | 0.882 | 2.574 | 2.559 |
| ss_cold        | 0.897 | 0.889 | 2.675 | 2.654 |
| ff_hot         | 0.997 | 0.993 | 2.538 | 2.530 |
| sf_cold        | 0.855 | 0.850 | 2.596 | 2.582 |
| fs_cold        | 0.872 | 0.866 | 2.652 | 2.636 |
| ff_hot_low     | 0.997 | 0.993 | 2.534 | 2.527 |
| ss_cold_bcs    | 0.975 | 0.969 | 2.808 | 2.792 |
| ss_cold_io_low | 0.975 | 0.969 | 2.808 | 2.792 |
| ff_hot_wcs     | 0.836 | 0.833 | 2.279 | 2.269 |

Ten mismatch samples at tt (seeds 1 to 10) give a sigma of 12.1 mV for the VDD level (0.877 V to 0.918 V) and 16.6 mV for the VDDIO level (2.550 V to 2.609 V), with no chatter. The highest level plus three sigma is then 1.033 V for VDD (ff_hot, 47 mV under 1.08 V) and 2.858 V for VDDIO (ss_cold_bcs, 142 mV under 3.0 V).

At ff_hot_wcs (a crossing corner) VDDIO releases por_n at 2.28 V, under the 2.5 V minimum of the row por_vddio, which is judged at tt, ss_cold and ff_hot only. The VDDIO detector needs less spread to hold both ends at every crossing corner, and that is still open.
