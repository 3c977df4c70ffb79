# unamux_bias: power-on reset fell again after enable at ss_cold

## Failure

In the channel bench at ss_cold, with the supplies settled and EN rising at 5 us, por_n rose 0.7 us after EN, fell again 0.7 us later and rose for good only at 11 us. The calibration restarted, and READY came 40.5 us after EN against the 40 us limit.

## Cause

EN low leaves the CTAT node cd of the DAC reference at VDD, and its 27 nA sink needed about 10 us at ss_cold to bring it to its working point. The flat reference sref of the VDD-rising detector is a copy of that loop, so its sinks were weak for those microseconds, and the detector flagged VDD as rising.

## Fix

A pull-down on cd, on only while the start-up flag is still low after EN, brings cd to its working point within tens of nanoseconds. With it, sref settles 0.6 us after EN and por_n rises once, at 0.7 us (porwait run at ss_cold). The DAC reference settles at the same time.
