#!/usr/bin/env python3
# ============================================================================
# gen_bias_units.py     unit arrays of the bias cell
# ============================================================================
"""Print the unit arrays of unamux_bias as SPICE lines, for pasting into the cell.

    python3 tools/gen_bias_units.py [GROUP ...]     default: every group, in cell order
"""

import argparse
import sys

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


def line(name, nodes, model, params, comment):
    return f"{name:<11}{nodes:<28}{model:<13}{params:<18}$ {comment}"


def pair():
    return [line(f"xpair{index}", "pd gp rs rs", PMOS, "w=24u l=1u ng=4", "unit of eight, gm/ID 31 /V, 2.6 nA/um")
            for index in range(1, 9)]


def self_cascode(prefix, drain, gate, middle, top, bottom, count):
    """Self-cascode units: (params, comment) of the top and of the bottom device."""
    lines = []
    for index in range(1, count + 1):
        lines.append(line(f"{prefix}{index}t", f"{drain} {gate} {middle}{index} vss", NMOS, *top))
        lines.append(line(f"{prefix}{index}b", f"{middle}{index} {gate} vss vss", NMOS, *bottom))
    return lines


def sum_diode():
    return self_cascode("xsum", "sum", "sum", "s", ("w=2u l=2u", "unit top, gm/ID 31 /V at 16 nA"),
                        ("w=0.5u l=8u", "unit bottom, gm/ID 24 /V"), 16)


def idac_output():
    return self_cascode("xidac", "idac_m", "sum", "so", ("w=2u l=2u", "output unit of twelve, 200 nA in all"),
                        ("w=0.5u l=8u", "unit bottom"), 12)


def slope_reference():
    return self_cascode("xsref", "sref", "sref", "sr", ("w=0.6u l=2u", "unit top, gm/ID 31 /V at 4.7 nA"),
                        ("w=0.15u l=16u", "unit bottom, gm/ID 19 /V"), 4)


def clamp():
    return [line(f"xclamp{index}", "slope slope vdd vdd", PMOS, "w=1u l=2u", "unit, gm/ID 31 /V at 1.3 nA")
            for index in range(1, 5)]


def clamp_copy():
    return [line(f"xcopy{index}", "rising slope vdd vdd", PMOS, "w=1u l=2u", "unit of the clamp")
            for index in range(1, 4)]


GROUPS = {"pair": pair, "sum": sum_diode, "idac": idac_output, "sref": slope_reference,
          "clamp": clamp, "copy": clamp_copy}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("groups", nargs="*", metavar="GROUP", help=", ".join(GROUPS))
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.groups if name not in GROUPS]
    if unknown:
        parser.error(f"no group {', '.join(unknown)}")
    for name in arguments.groups or GROUPS:
        print("\n".join(GROUPS[name]()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
