# unamux_dac: reference node settles in about 100 us after enable

## Failure

After EN rises, or after power-up, the DAC unit current reaches 98 % of its final value only 102 us after EN at tt, 154 us at ss_cold and 51 us at ff_hot. The calibration starts about 4 us after por_n rises, and por_n rises 0.4 us to 0.7 us after EN, so the first trials would run with a fraction of the trim weight. This is not fixed.

## Cause

idac is the gate of the master and of all 128 units, each 15 um2, an estimated 5 pF to 8 pF. With EN low the bias releases idac, and the master pulls it to VDD. On enable the 17 nA sink slews it back, and the small-signal time constant is that capacitance over the master's gm (17 nA at gm/ID 30 /V). A larger master only approaches an estimated limit of about 2 us, because every unit adds its own gate with its own 1 nA.

## Fix

None inside the two cells with their present ports, since holding idac through power-down needs either current in the bias or a switch inside the DAC. Options for the plan are an enable port on unamux_dac that isolates the unit gates from the master while EN is low, keeping the DAC reference running while EN is low, or a start-up wait of about 150 us, which would break the 40 us from enable to READY.

## Run

Transient at each corner with the bias, the DAC at code 0 and fold loads, EN low from 20 us to 60 us: foldn current within 2 % of its final value at 162 us (tt), 214 us (ss_cold) and 111 us (ff_hot).
