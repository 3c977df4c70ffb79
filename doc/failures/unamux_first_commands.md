# unamux: the README's commands failed on a fresh clone

## Failure

On a fresh clone `make channel`, the README's main command, stopped with "there is no file build/layout/unamux_ota.gds". On a fresh machine neither `make channel` nor `make check` installed pytest or gdstk, so both stopped at `import gdstk` (the machine's own Python already holds numpy and klayout). Only `.ci/run` installed the packages, with its own pip command.

## Cause

The `channel` target depended on `all` (logic and gm/ID tables) and not on `layout`, while every channel bench simulates the OTA's extracted netlist from the GDS. The pinned packages were named in `.ci/run` alone.

## Fix

requirements.txt pins numpy, pytest, gdstk and klayout. The target `deps` installs them and patch (which the sign-off's planted faults need), and leaves a stamp in build/ that is remade when requirements.txt changes. `make channel` depends on `deps`, `rtl` and `layout`; `make check` reaches `deps` through `all` and `test`, and `.ci/run` now installs make only and calls `make check`. A fresh clone with pytest and gdstk removed ran `make channel` as its first command to the channel's figures at tt, and `.ci/run` (which calls `make check`) ran the same way on the clone whose CI run is in the README.
