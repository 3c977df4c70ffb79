# ============================================================================
# test_gen_bias_units.py     generated unit arrays match the bias cell
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import gen_bias_units  # noqa: E402

CELL = ROOT / "cells" / "unamux_bias.spice"
SIZES = {"pair": 8, "sum": 32, "idac": 24, "sref": 8, "clamp": 4, "copy": 3}


@pytest.mark.parametrize("group", sorted(SIZES))
def test_group_stands_in_the_cell(group):
    lines = gen_bias_units.GROUPS[group]()
    assert len(lines) == SIZES[group]
    assert "\n" + "\n".join(lines) + "\n" in CELL.read_text()


def test_every_generated_line_occurs_once():
    cell = CELL.read_text().splitlines()
    for group in gen_bias_units.GROUPS.values():
        for line in group():
            assert cell.count(line) == 1, line


def test_script_prints_every_group():
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "gen_bias_units.py")],
                            capture_output=True, text=True, check=True)
    assert len(result.stdout.splitlines()) == sum(SIZES.values())


def test_unknown_group_fails():
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "gen_bias_units.py"), "bogus"],
                            capture_output=True, text=True)
    assert result.returncode != 0
