# unamux_bias: unit arrays typed without their generator

## Failure

The cell holds six regular arrays (eight pair units, the sixteen-unit sum diode, the twelve idac output units, four sref units, four clamp units and three copy units), 79 lines in all. They had been written by a script that was not kept, so a change of size or comment had to be made by hand on every line, and nothing showed that the units were still equal.

## Cause

Only the cell was kept, not the script that printed its lines.

## Fix

tools/gen_bias_units.py prints each array (groups pair, sum, idac, sref, clamp and copy) in the cell's column layout, and each section comment of the cell names its group. tests/test_gen_bias_units.py checks that every group stands in the cell as one block, that each generated line occurs exactly once, and that an unknown group is refused.

## Run

pytest tests/test_gen_bias_units.py: 9 passed.
