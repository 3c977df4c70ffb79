# unamux_bias: planted fault without the reference's start-up branch

## Failure

A reference without its start-up branch still came up at tt, on leakage and coupling alone, so a check that only asks whether the reference runs would pass it. The sign-off had no planted fault on this branch, and so no proof that a row catches its loss.

## Cause

The beta multiplier's zero-current state is not held firmly at tt. Without the kick the reference leaves it late rather than never.

## Fix

tests/faults/reference_no_startup.patch deletes the kick pMOS and its enable switch (xkick, xkick_en) and leaves the sense node, its reset and its cap in place, so the release logic and the CTAT loop start still have their inputs. A [[fault]] entry expects the row reference_start_time (at most 5 us from the start of a 1 us ramp) to fail. The reference itself was not changed.

## Run

refstart testbench at tt on a copy of the project with the patch applied: iref_start_us = 7.94 at ramp_us = 1, so reference_start_time is missed. Without the patch: iref_start_us = 0.69. The reference_start ratio row still passes with the patch (iref_ratio = 1.00), because the reference does come up within the 20 us it waits.
