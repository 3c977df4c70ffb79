#!/usr/bin/env python3
# ============================================================================
# compare_runs.py     figures of two sign-off runs, row by row
# ============================================================================
"""Tabulate every row's figure of two sign-off runs with a tolerance for each.

Each run is a folder holding one values.csv of signoff a configuration, named
after it (unamux.csv, unamux_ota.csv). A row's tolerance is a tenth of its
margin to the nearest limit in the earlier run, or the unit's floor where that
is larger; a row without a limit gets 1 % of its earlier figure.
"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

FLOORS = {"mV": 0.01, "uV": 1.0, "uVrms": 0.1, "V": 0.001, "us": 0.01, "deg": 0.1, "dB": 0.1, "%": 0.01,
          "pp": 0.01, "uA": 0.01, "pA": 0.1, "LSB": 0.01, "um": 0.01, "um2": 1.0, "ns": 0.01, "": 0.0}
MARGIN_SHARE = 0.1
REPORTED_SHARE = 0.01
COLUMNS = ["row", "where", "value", "unit", "netlist"]


class CompareError(RuntimeError):
    """A run or configuration that cannot be compared."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_values(path):
    """[(row, where, occurrence, value, unit)] of a signoff values.csv, in file order."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != COLUMNS:
        raise CompareError(f"{path}: header is not {','.join(COLUMNS)}")
    seen, found = {}, []
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise CompareError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        row, where, value, unit, _ = fields
        try:
            value = float(value)
        except ValueError:
            raise CompareError(f"{path}:{number}: {value!r} is not a number") from None
        if not math.isfinite(value):
            raise CompareError(f"{path}:{number}: the value is not finite")
        occurrence = seen.get((row, where), 0)
        seen[(row, where)] = occurrence + 1
        found.append((row, where, occurrence, value, unit))
    if not found:
        raise CompareError(f"{path}: no rows")
    return found


def read_limits(config):
    """{row: (min, max)} of every [[spec]] in a configuration and the files it includes."""
    config = Path(config)
    if not config.is_file():
        raise CompareError(f"{config}: no such file")
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    limits = {}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        limits.update(read_limits(Path(name)))
    for spec in data.get("spec", []):
        limits[spec["name"]] = (spec.get("min"), spec.get("max"))
    return limits


# ----------------------------------------------------------------------------
# Comparing
# ----------------------------------------------------------------------------

def tolerance(value, unit, low, high):
    """A tenth of the margin to the nearest limit, at least the unit's floor; 1 % where no limit is set."""
    if unit not in FLOORS:
        raise CompareError(f"no tolerance floor for the unit {unit!r}")
    floor = FLOORS[unit]
    if low is None and high is None:
        return max(REPORTED_SHARE * abs(value), floor)
    margins = []
    if low is not None:
        margins.append(value - low)
    if high is not None:
        margins.append(high - value)
    return max(MARGIN_SHARE * min(margins), floor)


def compare(before, after, limits):
    """One line a row and place: (row, where, before, after, tolerance, unit, verdict).

    A place of the earlier run that the later one splits by parameters (tt
    into "tt cload=1e-12" and "tt cload=3e-12") is compared with each part.
    """
    earlier = {(row, where, occurrence): (value, unit) for row, where, occurrence, value, unit in before}
    later = {(row, where, occurrence): (value, unit) for row, where, occurrence, value, unit in after}
    pairs, matched = [], set()
    for key in earlier:
        row, where, _ = key
        parts = [key] if key in later else [other for other in later
                                            if other[0] == row and other[1].startswith(where + " ")]
        pairs += [(key, part) for part in parts] or [(key, None)]
        matched.update(parts)
    pairs += [(None, key) for key in later if key not in matched]

    lines = []
    for old_key, new_key in pairs:
        row, where, _ = new_key or old_key
        if row not in limits:
            raise CompareError(f"row {row} is in a run but in no [[spec]] of the configuration")
        if new_key is None:
            value, unit = earlier[old_key]
            lines.append((row, where, value, None, None, unit, "gone"))
            continue
        if old_key is None:
            value, unit = later[new_key]
            lines.append((row, where, None, value, None, unit, "new"))
            continue
        (old, unit), (new, _) = earlier[old_key], later[new_key]
        allowed = tolerance(old, unit, *limits[row])
        lines.append((row, where, old, new, allowed, unit, "within" if abs(new - old) <= allowed else "beyond"))
    return lines


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def number(value):
    return "" if value is None else f"{value:.6g}"


def table(index, name, lines):
    text = [f"## {index} {name}", "", f"The rows of the configuration {name} are listed below.", "",
            "| Row | Where | Before | After | Change | Tolerance | Unit | Verdict |",
            "|-----|-------|-------:|------:|-------:|----------:|------|---------|"]
    for row, where, old, new, allowed, unit, verdict in lines:
        change = None if old is None or new is None else new - old
        text.append(f"| {row} | {where} | {number(old)} | {number(new)} | {number(change)} | "
                    f"{number(allowed)} | {unit} | {verdict} |")
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("before", help="folder of the earlier run's CSV files")
    parser.add_argument("after", help="folder of the later run's CSV files")
    parser.add_argument("configs", nargs="+", help="configurations, signoff/NAME.toml, one CSV each")
    arguments = parser.parse_args(argv)
    sections, beyond = [], 0
    try:
        for index, config in enumerate(map(Path, arguments.configs), start=1):
            lines = compare(read_values(Path(arguments.before) / f"{config.stem}.csv"),
                            read_values(Path(arguments.after) / f"{config.stem}.csv"), read_limits(config))
            beyond += sum(line[-1] != "within" for line in lines)
            sections.append(table(index, config.stem, lines))
    except (CompareError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"compare_runs: {error}", file=sys.stderr)
        return 1
    before, after = Path(arguments.before).name, Path(arguments.after).name
    floors = ", ".join(f"{value:g} {unit}" for unit, value in FLOORS.items() if unit)
    print(f"<!-- written by tools/compare_runs.py from {arguments.before} and {arguments.after}; not edited by hand -->\n")
    print("# UNAMUX figures of two sign-off runs\n")
    print(f"Every row's figure in the sign-off run of {before} and in that of {after} is listed below at each place "
          f"it runs. A row's tolerance is a tenth of its margin to the nearest limit in the run of {before}, or the "
          f"floor of its unit where that is larger, and 1 % of the figure where the row has no limit. The floors are "
          f"{floors}, and zero for a figure without a unit.\n")
    sys.stdout.write("\n".join(sections))
    print(f"\nRows beyond their tolerance, new or gone: {beyond}.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
