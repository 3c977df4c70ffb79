#!/usr/bin/env python3
# ============================================================================
# flow_report.py     slack and violations from the flow's reports
# ============================================================================

import argparse
import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")

FINAL_REPORT = "6_finish.rpt"
ROUTE_METRICS = "5_2_route.json"
FINISH_METRICS = "6_report.json"
DRC_DATABASE = "6_drc.lyrdb"

ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
DRV_KEYS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
            "finish__timing__drv__max_fanout")

# Global density and 800 um window coverage rules of the kit's deck. They are
# judged on the filled chip, so a block alone always breaks them.
CHIP_RULES = frozenset({
    "AFil.g/g1", "AFil.g2/g3", "GFil.g",
    "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
    "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k",
    "TM1.c/d", "TM2.c/d",
})

RULE = "=" * 74
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK_ROW = re.compile(rf"^(\S.*?)\s+({NUMBER})$")


class ReportError(RuntimeError):
    """A report that is missing, incomplete or unreadable."""


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: cannot read ({error.strerror})") from None


def read_metrics(path, keys):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    counts = {}
    for key in keys:
        if key not in metrics:
            raise ReportError(f"{path}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"{path}: {key} is {value!r}, not a count")
        counts[key] = value
    return counts


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def sections(text):
    """Bodies of the final report's sections, as (title, lines) in order."""
    found = []
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        if lines[index].strip() != RULE or index + 2 >= len(lines):
            index += 1
            continue
        title = lines[index + 1].strip()
        body = []
        index += 3
        while index < len(lines) and lines[index].strip() != RULE:
            body.append(lines[index])
            index += 1
        found.append((title, body))
    return found


def worst_slack(body, title):
    """The lowest slack over the path groups of one section."""
    slacks = []
    for line in body:
        text = line.strip()
        if not text or set(text) == {"-"} or text.split() == ["Group", "Slack"]:
            continue
        match = SLACK_ROW.match(text)
        if not match:
            raise ReportError(f"section '{title}': cannot read '{text}'")
        slacks.append(float(match.group(2)))
    if not slacks:
        raise ReportError(f"section '{title}' holds no slack")
    return min(slacks)


def corner_slacks(text, check, corners=CORNERS):
    """Worst setup or hold slack of each corner."""
    found = sections(text)
    slacks = {}
    for corner in corners:
        title = f"finish {check} slack corner {corner}"
        bodies = [body for name, body in found if name == title]
        if len(bodies) != 1:
            raise ReportError(f"section '{title}' found {len(bodies)} times, not once")
        slacks[corner] = worst_slack(bodies[0], title)
    return slacks


# ----------------------------------------------------------------------------
# DRC
# ----------------------------------------------------------------------------

def drc_items(path):
    """Counts of the DRC markers on block rules and on chip-level rules."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: not a KLayout report ({error})") from None
    items = root.find("items") if root.tag == "report-database" else None
    if items is None:
        raise ReportError(f"{path}: no <items> in a <report-database>")
    block = chip = 0
    for item in items:
        category = item.findtext("category")
        if item.tag != "item" or not category:
            raise ReportError(f"{path}: an item without a rule")
        if category.strip().strip("'") in CHIP_RULES:
            chip += 1
        else:
            block += 1
    return block, chip


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(reports, logs, corners=CORNERS):
    reports, logs = Path(reports), Path(logs)
    final = read_text(reports / FINAL_REPORT)
    setup = corner_slacks(final, "setup", corners)
    hold = corner_slacks(final, "hold", corners)

    route = read_metrics(logs / ROUTE_METRICS, ROUTE_KEYS)
    drv = read_metrics(logs / FINISH_METRICS, DRV_KEYS)
    block, chip = drc_items(reports / DRC_DATABASE)

    return {
        "setup": setup,
        "hold": hold,
        "counts": {**route, **drv, "drc": block},
        "chip_rules": chip,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Slack and violations of a finished flow run.")
    parser.add_argument("--reports", required=True, help="the run's reports folder")
    parser.add_argument("--logs", required=True, help="the run's logs folder (metrics JSON)")
    args = parser.parse_args(argv)

    try:
        result = figures(args.reports, args.logs)
    except ReportError as error:
        print(f"flow_report.py: {error}", file=sys.stderr)
        return 1

    for check in ("setup", "hold"):
        corners = ", ".join(f"{name} {value:.3f}" for name, value in result[check].items())
        print(f"note: {check} slack {corners} ns", file=sys.stderr)
    counts = ", ".join(f"{key.split('__', 1)[-1]} {value}" for key, value in result["counts"].items())
    print(f"note: {counts}; {result['chip_rules']} chip-level density items left out", file=sys.stderr)

    print(f"setup_slack_ns = {min(result['setup'].values()):.3f}")
    print(f"hold_slack_ns = {min(result['hold'].values()):.3f}")
    print(f"violations = {sum(result['counts'].values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
