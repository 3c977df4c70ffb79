# ============================================================================
# test_measure_bias.py     bias and power-on reset figures on known waveforms
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
from wrdata import write  # noqa: E402

VDD = 1.2



# ----------------------------------------------------------------------------
# Power-on reset under disturbance
# ----------------------------------------------------------------------------

def disturb_run(path, dips=(), swing=0.1, release=10e-6, rising_peak=0.9):
    """VDD steps by swing / 2 either way after a release at 10 us; por_n drops for 1 us at each dip."""
    time = np.linspace(0, 200e-6, 20001)
    vdd = np.full_like(time, VDD)
    vdd = np.where((time > 40e-6) & (time < 60e-6), VDD + swing / 2, vdd)
    vdd = np.where((time > 80e-6) & (time < 100e-6), VDD - swing / 2, vdd)
    por = np.where(time > release, VDD, 0.0)
    for moment in dips:
        por = np.where((time > moment) & (time < moment + 1e-6), 0.0, por)
    rising = np.where(time < release, 1.1, np.where(np.abs(time - 50e-6) < 1e-6, rising_peak, 0.02))
    write(path, {"time": time, "v(vdd)": vdd, "v(vddio)": np.full_like(time, 3.3), "v(por_n)": por,
                 "v(xdut.rising)": rising})
    return measure.read_wrdata(path, ("v(vdd)", "v(por_n)", "v(xdut.rising)"), "tran")


def test_disturb_known_answer(tmp_path):
    figures = measure.por_disturb_figures(disturb_run(tmp_path / "d", dips=(45e-6, 120e-6), rising_peak=0.94), VDD)
    assert figures["por_disturb_dips"] == 2
    assert figures["por_disturb_swing_mv"] == pytest.approx(100.0, abs=0.01)
    assert figures["por_disturb_rising_v"] == pytest.approx(0.94, abs=1e-6)


def test_disturb_clean_run(tmp_path):
    figures = measure.por_disturb_figures(disturb_run(tmp_path / "d"), VDD)
    assert figures["por_disturb_dips"] == 0
    assert figures["por_disturb_rising_v"] == pytest.approx(0.9, abs=1e-6)


def test_disturb_without_disturbance_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.por_disturb_figures(disturb_run(tmp_path / "d", swing=0.04), VDD)


def test_disturb_never_released_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.por_disturb_figures(disturb_run(tmp_path / "d", release=300e-6), VDD)


def test_por_bench_adds_disturb_figures(tmp_path):
    time = np.linspace(0, 100e-6, 1001)
    tables = {}
    for case in range(measure.POR_CASES):
        path = write(tmp_path / f"por{case}", {"time": time, "v(vdd)": np.full_like(time, VDD),
                                               "v(vddio)": np.full_like(time, 3.3),
                                               "v(por_n)": np.where(time > 50e-6, VDD, 0.0)})
        tables[case] = measure.read_wrdata(path, (), "tran")
    tables["disturb"] = disturb_run(tmp_path / "d", dips=(70e-6,))
    figures = measure.por_figures(tables, VDD)
    assert figures["por_dips"] == 0
    assert figures["por_disturb_dips"] == 1
    del tables[3]
    with pytest.raises(measure.MeasureError):
        measure.por_figures(tables, VDD)


def test_por_bench_needs_its_disturb_file(tmp_path):
    time = np.linspace(0, 100e-6, 1001)
    for case in range(measure.POR_CASES):
        write(tmp_path / f"por{case}", {"time": time, "v(vdd)": np.full_like(time, VDD),
                                        "v(vddio)": np.full_like(time, 3.3),
                                        "v(por_n)": np.where(time > 50e-6, VDD, 0.0)})
    assert measure.main(["por", str(tmp_path), "--vdd", "1.2"]) == 1


# ----------------------------------------------------------------------------
# Power-on reset levels
# ----------------------------------------------------------------------------

def triangle(time, low, high, top):
    """low up to high at top seconds and back down at the same rate."""
    return high - (high - low) * np.abs(time - top) / top


def levels_run(path, vdd_levels=(0.9, 0.85), io_levels=(2.6, 2.55), glitch=False, fall=True):
    time = np.linspace(0, 2e-3, 40001)
    vdd_a = triangle(time, 0.6, VDD, 1e-3)
    vddio = triangle(time, 2.0, 3.3, 1e-3)
    rising = time < 1e-3
    por_a = np.where(rising, vdd_a > vdd_levels[0], vdd_a > vdd_levels[1]) * vdd_a
    por_b = np.where(rising, vddio > io_levels[0], vddio > io_levels[1]) * VDD
    if not fall:
        por_b = np.where(time > 0.5e-3, VDD, por_b)
    if glitch:
        por_a = np.where((time > 0.8e-3) & (time < 0.81e-3), 0.0, por_a)
    write(path, {"time": time, "v(vdd_a)": vdd_a, "v(por_a)": por_a, "v(vddio_b)": vddio, "v(por_b)": por_b,
                 "v(vdd_b)": np.full_like(time, VDD)})
    return measure.read_wrdata(path, measure.BENCHES["por_levels"][1][""][1], "tran")


def test_levels_known_answer(tmp_path):
    figures = measure.por_levels_figures(levels_run(tmp_path / "l"), VDD)
    assert figures["vdd_release_v"] == pytest.approx(0.9, abs=1e-3)
    assert figures["vdd_fall_v"] == pytest.approx(0.85, abs=1e-3)
    assert figures["vddio_release_v"] == pytest.approx(2.6, abs=1e-3)
    assert figures["vddio_fall_v"] == pytest.approx(2.55, abs=1e-3)
    assert figures["vdd_level_top_v"] == pytest.approx(0.9, abs=1e-3)
    assert figures["vddio_level_top_v"] == pytest.approx(2.6, abs=1e-3)
    assert figures["level_chatter"] == 0


def test_levels_top_takes_the_higher_edge(tmp_path):
    figures = measure.por_levels_figures(levels_run(tmp_path / "l", (0.85, 0.95), (2.5, 2.7)), VDD)
    assert figures["vdd_release_v"] == pytest.approx(0.85, abs=1e-3)
    assert figures["vdd_level_top_v"] == pytest.approx(0.95, abs=1e-3)
    assert figures["vddio_level_top_v"] == pytest.approx(2.7, abs=1e-3)


def test_levels_count_chatter(tmp_path):
    figures = measure.por_levels_figures(levels_run(tmp_path / "l", glitch=True), VDD)
    assert figures["level_chatter"] == 2
    assert figures["vdd_fall_v"] == pytest.approx(1.08, abs=1e-3)
    assert figures["vdd_level_top_v"] == pytest.approx(1.08, abs=1e-3)


def test_levels_ignore_por_below_the_logic_floor(tmp_path):
    columns = levels_run(tmp_path / "l")
    columns["v(por_a)"] = np.where(columns["v(vdd_a)"] < 0.35, columns["v(vdd_a)"], columns["v(por_a)"])
    assert measure.por_levels_figures(columns, VDD)["vdd_release_v"] == pytest.approx(0.9, abs=1e-3)


def test_levels_without_a_fall_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.por_levels_figures(levels_run(tmp_path / "l", fall=False), VDD)


def test_levels_never_released_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.por_levels_figures(levels_run(tmp_path / "l", vdd_levels=(1.3, 1.3)), VDD)


def test_levels_garbled_file_fails(tmp_path):
    path = tmp_path / "por_levels"
    levels_run(path)
    text = path.read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    assert measure.main(["por_levels", str(tmp_path), "--vdd", "1.2"]) == 1


# ----------------------------------------------------------------------------
# Bias loops
# ----------------------------------------------------------------------------

def second_order(time, start, change, zeta, omega=2 * math.pi * 1e6):
    """Step of a second-order system with damping zeta, zero before start."""
    elapsed = np.maximum(time - start, 0.0)
    damped = omega * math.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * omega * elapsed) * (np.cos(damped * elapsed)
                                                       + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * elapsed))
    return change * response


def loops_run(path, zetas=(0.5, 0.7), pulses=1, end=100e-6):
    time = np.linspace(0, end, int(end / 5e-9) + 1)
    en = np.where(time > 5e-6, VDD, 0.0)
    assist = np.zeros_like(time)
    for index in range(pulses):
        start = 5.1e-6 + 2e-6 * index
        assist = np.where((time > start) & (time < start + 0.8e-6), VDD, assist)
    line = np.where(time < 5e-6, VDD, 0.9 - 0.05 * np.exp(-np.maximum(time - 6e-6, 0) / 1e-6) * (time > 6e-6))
    cg = 0.94 + second_order(time, 40e-6, 1e-3, zetas[0]) + second_order(time, 70e-6, -1e-3, zetas[1])
    write(path, {"time": time, "v(en)": en, "v(idac)": line, "v(xbias.assist_g)": assist,
                 "v(xbias.cg)": cg, "v(xbias.cd)": np.full_like(time, 0.63)})
    return measure.read_wrdata(path, measure.BENCHES["bias_loops"][1][""][1], "tran")


@pytest.mark.parametrize("zetas", [(0.5, 0.7), (0.7, 0.5)])
def test_loops_worst_overshoot(tmp_path, zetas):
    figures = measure.bias_loops_figures(loops_run(tmp_path / "b", zetas), VDD)
    expected = 100 * math.exp(-math.pi * 0.5 / math.sqrt(1 - 0.5 ** 2))
    assert figures["ctat_overshoot_pct"] == pytest.approx(expected, rel=0.02)
    assert figures["assist_pulses"] == 1
    assert figures["idac_line_final_v"] == pytest.approx(0.9, abs=1e-4)
    assert figures["idac_line_dip_mv"] == pytest.approx(50.0, abs=0.5)


def test_loops_count_assist_pulses(tmp_path):
    assert measure.bias_loops_figures(loops_run(tmp_path / "b", pulses=3), VDD)["assist_pulses"] == 3


def test_loops_monotonic_step_has_no_overshoot(tmp_path):
    columns = loops_run(tmp_path / "b")
    time = columns["time"]
    columns["v(xbias.cg)"] = 0.94 + 1e-3 * (time > 40e-6) * (1 - np.exp(-np.maximum(time - 40e-6, 0) / 0.3e-6))
    columns["v(xbias.cg)"] -= 1e-3 * (time > 70e-6) * (1 - np.exp(-np.maximum(time - 70e-6, 0) / 0.3e-6))
    assert measure.bias_loops_figures(columns, VDD)["ctat_overshoot_pct"] == pytest.approx(0.0, abs=1e-6)


def test_loops_without_a_step_fail(tmp_path):
    columns = loops_run(tmp_path / "b")
    columns["v(xbias.cg)"] = np.full_like(columns["time"], 0.94)
    with pytest.raises(measure.MeasureError):
        measure.bias_loops_figures(columns, VDD)


def test_loops_short_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.bias_loops_figures(loops_run(tmp_path / "b", end=80e-6), VDD)


# ----------------------------------------------------------------------------
# Power-on reset on supply ramps
# ----------------------------------------------------------------------------

def por_case(path, vdd_at, vddio_at, dip=False):
    """VDD and VDDIO ramp linearly, so that they stand at the given levels when por_n rises at 50 us."""
    time = np.linspace(0, 100e-6, 10001)
    vdd = np.minimum(VDD, vdd_at * time / 50e-6)
    vddio = np.minimum(3.3, vddio_at * time / 50e-6)
    por = np.where(time > 50e-6, vdd, 0.0)
    if dip:
        por = np.where((time > 90e-6) & (time < 92e-6), 0.0, por)
    write(path, {"time": time, "v(vdd)": vdd, "v(vddio)": vddio, "v(por_n)": por})
    return path


def por_tables(folder, low_case):
    tables = {}
    for case in range(measure.POR_CASES):
        levels = (1.02, 3.1) if case == low_case else (1.15, 2.61) if case == 7 - low_case else (1.2, 3.3)
        tables[case] = measure.read_wrdata(por_case(folder / f"por{case}", *levels, dip=(case == 3)), (), "tran")
    tables["disturb"] = disturb_run(folder / "disturb")
    return tables


@pytest.mark.parametrize("low_case", [0, 7])
def test_por_lowest_release_both_orders(tmp_path, low_case):
    figures = measure.por_figures(por_tables(tmp_path, low_case), VDD)
    assert figures["por_vdd_min"] == pytest.approx(1.02, abs=0.005)
    assert figures["por_vddio_min"] == pytest.approx(2.61, abs=0.01)
    assert figures["por_dips"] == 1


def test_por_without_disturbance_case_fails(tmp_path):
    tables = por_tables(tmp_path, 0)
    del tables["disturb"]
    with pytest.raises(measure.MeasureError, match="disturbance"):
        measure.por_figures(tables, VDD)


def test_por_never_released_fails(tmp_path):
    tables = por_tables(tmp_path, 0)
    tables[2]["v(por_n)"] = np.zeros_like(tables[2]["time"])
    with pytest.raises(measure.MeasureError):
        measure.por_figures(tables, VDD)
