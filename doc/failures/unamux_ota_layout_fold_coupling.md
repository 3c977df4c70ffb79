# unamux_ota layout: phase margin lost to channel coupling

## Failure

The first drawing passed DRC and LVS, but the loop bench on its extracted netlist gave a phase margin of 45.9 degrees at ff_hot with 3 pF and a 0.25 V input, against 52.0 degrees on the schematic and the 50 degrees of the row.

## Cause

The Metal2 buses in the channels were laid at a 0.6 um pitch, in name order with the rails first. The fold nodes, the inputs and tail therefore ran side by side over the whole input row (157 um). The extraction gave 37 fF between foldp and foldn, 27 fF between foldp and inn and 12 fF between inn and inp. The two sides were also unequal, because foldp lay beside inn while foldn lay beside foldp only (27 fF against 3 fF to its own input). Removing the coupling capacitors of single nets from the extracted netlist, one group at a time, put the fold nodes at 5.3 degrees, first and ccswitch at 1.1, the mirror at 1.3 and gate and tail at 0.9.

## Fix

Tracks and trunks next to a fold, input or first-stage net (foldp, foldn, inp, inn, gate, tail, first, mirror, msrcp, msrcn) are now placed at a 1.2 um pitch. Tracks follow a fixed order (vdd, foldn, inp, tail, vss, inn, foldp), so each fold node runs beside its own input only and the sides are mirrored. foldp to foldn fell to 2.1 fF, and foldp to inn and foldn to inp are 9.8 and 6.4 fF. The cell grew from 202.6 x 59.1 um to 202.6 x 77.7 um.

## Run

`loop` at ff_hot, 3 pF, on the extracted netlist: 45.9 degrees before, 48.8 degrees after the wider pitch and 48.8 degrees after the mirrored order as well. The rest of the loss is the fold nodes' own capacitance to the substrate and to gate (about 20 and 11 fF each), which the track order cannot remove, so the row is still missed by 1.2 degrees at that corner. Turning the input row over, so that the pair's drains meet the sinks in one channel, gave 48.7 degrees and was not kept.
