#!/usr/bin/env python3
# ============================================================================
# kit_rules.py     LU.b and wide-metal spacing measured on a GDS
# ============================================================================
"""Two rules of the SG13G2 layout rules, measured on a drawn GDS.

    python3 tools/kit_rules.py build/layout/unamux_ota.gds unamux_ota [--netlist NETLIST]

Prints 'name = number' lines for signoff and '#' lines for what has no
figure. A layout that cannot be measured exits non-zero with the reason.
"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db


class RuleError(RuntimeError):
    """Layout that cannot give a trustworthy figure."""


# ----------------------------------------------------------------------------
# Kit layers and rules
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ":       (1, 0),
    "nSD.block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "Metal4":      (50, 0),
    "DigiSub":     (60, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

LU_B_REACH_UM = 20.0
COARSE_UNITS  = 20

#   rule      layer      wider than  run above  space
WIDE_RULES = [
    ("M1.e",   "Metal1",     0.30,       1.0,      0.22),
    ("M1.f",   "Metal1",    10.0,       10.0,      0.60),
    ("M2.e",   "Metal2",     0.39,       1.0,      0.24),
    ("M2.f",   "Metal2",    10.0,       10.0,      0.60),
    ("M3.e",   "Metal3",     0.39,       1.0,      0.24),
    ("M3.f",   "Metal3",    10.0,       10.0,      0.60),
    ("M4.e",   "Metal4",     0.39,       1.0,      0.24),
    ("M4.f",   "Metal4",    10.0,       10.0,      0.60),
    ("M5.e",   "Metal5",     0.39,       1.0,      0.24),
    ("M5.f",   "Metal5",    10.0,       10.0,      0.60),
    ("TM2.bR", "TopMetal2",  5.0,       50.0,      5.00),
]

GDS_HEADER = b"\x00\x06\x00\x02"


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_layout(path, top):
    """Layout and top cell of a GDS; a missing, garbled or partial file raises."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            head = handle.read(4)
    except OSError as error:
        raise RuleError(f"{path}: {error.strerror}") from None

    # Check the GDS header first. KLayout takes the format from the content,
    # and a CIF file under a .gds name reads without an error.
    if head != GDS_HEADER:
        raise RuleError(f"{path}: not a GDSII stream")
    layout = db.Layout()
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unreadable"
        raise RuleError(f"{path}: {reason}") from None

    cell = layout.cell(top)
    if cell is None:
        raise RuleError(f"{path}: no top cell {top}")
    return layout, cell


def region(layout, cell, name):
    """Merged shapes of one kit layer below the cell, in database units."""
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def lu_b_layers(layout, cell):
    """N+ outside an n-well and the substrate ties, as the kit's deck derives them."""
    activ = region(layout, cell, "Activ")
    digisub = region(layout, cell, "DigiSub")
    extent = db.Region(cell.bbox())

    pwell = extent - region(layout, cell, "PWell.block") - region(layout, cell, "NWell")
    pwell -= digisub - digisub.sized(-max(1, round(0.001 / layout.dbu)))
    nplus = (activ - (region(layout, cell, "pSD") + region(layout, cell, "nSD.block"))) & pwell
    ties = activ & region(layout, cell, "pSD") & pwell
    return nplus.merged(), ties.merged()


def circle(radius, tolerance):
    """Polygon inscribed in a circle, within the tolerance of it (database units)."""
    radius = max(radius, 1)
    count = math.ceil(math.pi / math.acos(max(1.0 - tolerance / radius, -1.0)))
    count = min(max(count, 16), 4096)
    points = [db.Point(round(radius * math.cos(2 * math.pi * step / count)),
                       round(radius * math.sin(2 * math.pi * step / count)))
              for step in range(count)]
    return db.Polygon(points)


def reach(pieces, radius, tolerance=0.5):
    return pieces.minkowski_sum(circle(radius, tolerance))


def covered(nplus, pieces, radius, tolerance):
    return (nplus - reach(pieces, radius, tolerance)).is_empty()


def convex_pieces(ties):
    """Ties cut into convex pieces, left unmerged.

    A merged region joins the pieces again before its Minkowski sum, and the
    sum of a ring with a hole (a guard ring) is slower by two orders.
    """
    pieces = ties.decompose_convex_to_region()
    pieces.merged_semantics = False
    return pieces


def lu_b_figures(nplus, ties, dbu):
    """Largest distance from any point of N+ to the nearest tie, with its place.

    The kit's deck flags an N+ region only when no part of it comes within
    20 um of a tie. The figure here is taken from the farthest point instead,
    because the rule covers every part of the N+ area.
    """
    if nplus.is_empty():
        raise RuleError("no N+ area outside an n-well")
    if ties.is_empty():
        raise RuleError("N+ area but no substrate tie (ptap)")

    # coarse bisection, then fine near the answer
    # A polygon inscribed within t of the circle reaches at least radius - t
    # and rounding adds a unit, so a miss at low bounds the figure from below
    # by low - t - 1, and the fine search starts there.
    pieces = convex_pieces(ties)
    box = (nplus + ties).bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    for tolerance, before in ((COARSE_UNITS, 0), (0.5, COARSE_UNITS)):
        low = max(0, math.floor(low - before - 1))
        while high - low > 1:
            middle = (low + high) // 2
            if covered(nplus, pieces, middle, tolerance):
                high = middle
            else:
                low = middle

    farthest = (nplus - reach(pieces, low)).bbox().center()
    limit = round(LU_B_REACH_UM / dbu)
    over = nplus.interacting(nplus - reach(pieces, limit))
    return {
        "lu_b_max_um":        high * dbu,
        "lu_b_worst_x_um":    farthest.x * dbu,
        "lu_b_worst_y_um":    farthest.y * dbu,
        "lu_b_regions_over":  over.count(),
        "lu_b_nplus_regions": nplus.count(),
        "lu_b_ties":          ties.count(),
    }


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

def rule_key(rule):
    return rule.lower().replace(".", "_")


def wide_parts(metal, rule, wider_um, inductor, dbu):
    """Parts of a layer wider than the rule's width, opened as in the deck."""
    # inductor turns are no wide lines for TM2.bR
    if rule == "TM2.bR":
        metal = metal - inductor
    half = round(wider_um / 2 / dbu)
    return metal.sized(-half).sized(half)


def smallest_space(metal, wide, run, start, limit):
    """Smallest space from a wide part to metal facing it over more than the run.

    The window grows until a pair is found, so the figure is the true nearest
    neighbour and not only a pass against the rule's value.
    """
    # Shielding is off because the wide parts coincide with their own lines
    # in the metal, and with shielding on, the kit's deck misses two facing
    # lines that are both wide, and a notch within one line.
    window = start
    while True:
        pairs = metal.separation_check(wide, window, metrics=db.Region.Projection,
                                       min_projection=run, shielded=False)
        if not pairs.is_empty():
            return min(pair.distance() for pair in pairs.each())
        if window >= limit:
            return None
        window = min(2 * window, limit)


def wide_figures(layout, cell, dbu):
    """Figures and notes of every wide-metal rule, per layer and overall."""
    metals = {name: region(layout, cell, name) for name in METALS}
    if all(metal.is_empty() for metal in metals.values()):
        raise RuleError("no metal on Metal1 to Metal5 or TopMetal2")
    inductor = region(layout, cell, "IND")

    figures, notes = {}, []
    margins = {name: [] for name in METALS}
    spaces = {name: [] for name in METALS}
    for rule, layer, wider_um, run_um, space_um in WIDE_RULES:
        key = rule_key(rule)
        metal = metals[layer]
        wide = wide_parts(metal, rule, wider_um, inductor, dbu)
        figures[f"{key}_wide_lines"] = wide.count()
        if wide.is_empty():
            notes.append(f"{rule}: no {layer} line wider than {wider_um:g} um")
            continue

        box = metal.bbox()
        limit = math.ceil(math.hypot(box.width(), box.height())) + 1
        run = math.floor(run_um / dbu + 1e-9) + 1
        start = min(2 * round(space_um / dbu), limit)
        space = smallest_space(metal, wide, run, start, limit)
        if space is None:
            notes.append(f"{rule}: no {layer} faces a wide line over a run above {run_um:g} um")
            continue

        figures[f"{key}_space_um"] = space * dbu
        figures[f"{key}_margin_um"] = space * dbu - space_um
        spaces[layer].append(space * dbu)
        margins[layer].append(space * dbu - space_um)

    for layer in METALS:
        name = layer.lower()
        if margins[layer]:
            figures[f"{name}_wide_space_um"] = min(spaces[layer])
            figures[f"{name}_wide_margin_um"] = min(margins[layer])
        else:
            notes.append(f"{layer}: no wide line with a neighbour, no margin")

    worst = [margin for layer in METALS for margin in margins[layer]]
    if worst:
        figures["wide_space_margin_um"] = min(worst)
    else:
        notes.append("wide_space_margin_um: no wide line with a neighbour on any layer")
    return figures, notes


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def measure(path, top):
    layout, cell = read_layout(path, top)
    dbu = layout.dbu
    nplus, ties = lu_b_layers(layout, cell)
    figures = lu_b_figures(nplus, ties, dbu)
    wide, notes = wide_figures(layout, cell, dbu)
    figures.update(wide)
    return figures, notes


def number(value):
    return str(value) if isinstance(value, int) else f"{value:.4f}"


def check_netlist(path, top):
    """The extracted netlist that the GDS was judged with must define the top cell."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such netlist")
    text = path.read_text(errors="replace")
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == top:
            return
    raise RuleError(f"{path}: no subcircuit {top}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of a GDS")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--netlist", help="extracted netlist of the same cell, checked to define it")
    args = parser.parse_args(argv)
    try:
        if args.netlist is not None:
            check_netlist(args.netlist, args.top)
        figures, notes = measure(args.gds, args.top)
    except RuleError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {number(value)}")
    for note in notes:
        print(f"# {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
