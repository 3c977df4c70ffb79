# unamux_bias: planted fault without the reference's start-up branch

## Failure

A reference without its start-up branch still comes up, on leakage and coupling alone, so a check that only asks whether the reference runs would pass it. The sign-off had no planted fault on this branch, and so no proof that a row catches its loss.

## Cause

The beta multiplier's zero-current state is not held firmly. Without the kick the reference leaves it late rather than never, and at tt and ff_hot soon enough to meet the limit.

## Fix

tests/faults/reference_no_startup.patch deletes the kick pMOS and its enable switch (xkick, xkick_en) and leaves the sense node, its reset and its cap in place, so the release logic and the CTAT loop start still have their inputs. A [[fault]] entry expects the row reference_start_time (at most 5 us from the start of a 1 us ramp) to fail. The reference itself was not changed.

## Run

refstart testbench on the schematic, ramp_us = 1, on a copy of the project with the patch applied and with the block as it stands after the other fixes:

| Corner | iref_start_us, patched | iref_start_us, clean |
|--------|------------------------|----------------------|
| tt      | 2.30  | 0.69 |
| ss_cold | 20.74 | 0.87 |
| ff_hot  | 0.81  | not run |

reference_start_time is missed at ss_cold, so the row fails and the fault is caught. With an earlier state of the block the patched reference took 7.94 us at tt. The reference_start ratio row still passes with the patch (iref_ratio = 0.994 at ss_cold), because the reference does come up within the 20 us it waits.
