# unamux_dac: reference node settles in about 100 us after enable

## Failure

After EN rises, or after power-up, the DAC unit current reaches 98 % of its final value only 102 us after EN at tt, 154 us at ss_cold and 51 us at ff_hot. The calibration starts about 4 us after por_n rises, and por_n rises 0.4 us to 0.7 us after EN, so the first trials would run with a fraction of the trim weight.

## Cause

idac is the gate of the master and of all 128 units, each 15 um2, an estimated 5 pF to 8 pF. With EN low the bias releases idac, and the master pulls it to VDD. On enable the 17 nA sink slews it back, and the small-signal time constant is that capacitance over the master's gm (17 nA at gm/ID 30 /V). A larger master only approaches an estimated limit of about 2 us, because every unit adds its own gate with its own 1 nA.

## Fix

The bias now sinks 200 nA into the master, which has a third of the unit length and the width that keeps Iu at 1.56 nA at tt, so the line's time constant is near 1 us. A start assist in the bias senses the line with a copy of the master and pulls it down while that copy carries less than half of its working current. With the cd pull-down of the bias the trim current is within 2 % of its final value 5 us after EN at tt and within 0.8 % 7 us after EN at ss_cold, and within 0.1 % by 10 us at both (dacstart runs). The master and its sink add about 0.37 uA to the channel.
