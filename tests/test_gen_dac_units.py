# ============================================================================
# test_gen_dac_units.py     trim DAC unit array against its generator
# ============================================================================

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import gen_dac_units  # noqa: E402


def cell_bits():
    """Lines of the cell from the bit 0 heading up to the next ruled title."""
    lines = (ROOT / "cells" / "unamux_dac.spice").read_text().splitlines()
    start = next(index for index, text in enumerate(lines) if text.startswith("* bit 0,"))
    stop = next(index for index in range(start, len(lines)) if lines[index].startswith("* ----"))
    block = lines[start:stop]
    while block and not block[-1].strip():
        block.pop()
    return block


def test_cell_matches_generator():
    assert gen_dac_units.bits() == cell_bits()


def test_command_prints_the_same_lines():
    printed = subprocess.run([sys.executable, str(ROOT / "tools" / "gen_dac_units.py")],
                             capture_output=True, text=True, check=True).stdout
    assert printed.splitlines() == cell_bits()


def test_binary_weights():
    lines = gen_dac_units.bits()
    for index in range(gen_dac_units.BITS):
        units = [text for text in lines if text.startswith(f"xunit{index}_")]
        assert len(units) == 1 << index
        assert all(f" bit{index} idac vdd vdd " in f" {text} " for text in units)
    names = [text.split()[0] for text in lines if text.startswith("x")]
    assert len(names) == len(set(names)) == 127 + 2 * gen_dac_units.BITS
