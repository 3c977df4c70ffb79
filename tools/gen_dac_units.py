#!/usr/bin/env python3
# ============================================================================
# gen_dac_units.py     binary unit array of the trim DAC
# ============================================================================
"""Print the binary bits of unamux_dac as SPICE lines, for pasting into the cell.

    python3 tools/gen_dac_units.py
"""

import argparse
import sys

PMOS = "sg13_lv_pmos"
BITS = 7
UNIT = "w=1u l=15u"
STEER_WIDTH_UM = 0.15
STEER_LENGTH = "l=0.5u"
STEER_FINGERS = {4: 2, 5: 2, 6: 4}


def line(name, nodes, params, comment):
    return f"{name:<12}{nodes:<22}{PMOS:<13}{params:<19}$ {comment}"


def bit(index):
    count = 1 << index
    lines = [f"* bit {index}, {count} unit{'s' if count > 1 else ''}"]
    for unit in range(count):
        lines.append(line(f"xunit{index}_{unit}", f"bit{index} idac vdd vdd", UNIT, "unit, 15 um2 for 2 % matching"))

    # switch width follows the bit current, so every bit node sits at one voltage
    width = f"w={STEER_WIDTH_UM * count:.2f}".rstrip("0").rstrip(".") + "u"
    fingers = f" ng={STEER_FINGERS[index]}" if index in STEER_FINGERS else ""
    params = f"{width} {STEER_LENGTH}{fingers}"
    comment = f"steer, {count} nA at gm/ID 31 /V"
    lines.append(line(f"xsteer{index}_p", f"foldp d{index}_b bit{index} vdd", params, comment))
    lines.append(line(f"xsteer{index}_n", f"foldn d{index} bit{index} vdd", params, comment))
    return lines


def bits():
    lines = []
    for index in range(BITS):
        if lines:
            lines.append("")
        lines.extend(bit(index))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    print("\n".join(bits()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
