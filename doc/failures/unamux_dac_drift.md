# unamux_dac: trim weight falls with temperature (drift, stretch)

## Failure

The model trims each of its 1000 mismatch draws at -20 C and holds the code at 105 C at the corner's process and supply. The worst change of the offset is 2.27 mV at ss_cold, 2.30 mV at tt and 2.35 mV at ff_hot, against the stretch limit of 1.5 mV. The model's own runs of the command bench (`signoff sim signoff/unamux.toml model --corner C`) gave these figures on the extracted OTA with the other blocks as schematic.

## Cause

The trim step is 2 Iu over the pair's gmb. At tt it is 0.291 mV at -20 C and 0.248 mV at 105 C, a fall of 15 %, so a correction of 10 mV found cold is about 1.5 mV short hot. The DAC reference was set so that Iu times R of rhigh rises by 10 % over the range, from an estimate that the pair's gmb times R rises by 8.4 %. The model's block runs show the pair's gmb in the OTA rising more than that against Iu. The systematic offset itself moves by 0.65 to 0.69 mV between the two temperatures, and stays even with a perfect trim weight.

## Status

Not repaired. A larger PTAT share in the DAC reference (xptat against xctat_r in unamux_bias) would raise Iu times R by about a further 17 % over the range, which moves the DAC's current at every corner and has to be checked again against dac_start, the trim range and the start assist. The row is a stretch row and gates nothing. No attempt is recorded.
