# ============================================================================
# test_measure.py     bench figures on waveforms with known answers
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
LEVELS = [0.25, 0.343, 0.436, 0.529, 0.6, 0.693, 0.786, 0.9]


def channel_run(errors_mv, enable=2e-6, ready=38e-6, settle=1.5e-6, order=(4, 0, 1, 2, 3, 5, 6, 7, 4)):
    """EN, READY, SEL and OUT of a channel run, with a known error in every slot after READY."""
    time = np.linspace(0, 92e-6, 18401)
    columns = {"time": time}
    columns["v(en)"] = np.where(time > enable, VDD, 0.0)
    columns["v(ready)"] = np.where(time > ready, VDD, 0.0)
    starts = [0.0, 44e-6] + [44e-6 + 6e-6 * index for index in range(1, len(order) - 1)]
    code = np.zeros_like(time, dtype=int)
    out = np.zeros_like(time)
    for slot, (channel, start) in enumerate(zip(order, starts)):
        stop = starts[slot + 1] if slot + 1 < len(starts) else time[-1] + 1
        window = (time >= start) & (time < stop)
        code[window] = channel
        target = LEVELS[channel] + (errors_mv[slot - 1] * 1e-3 if slot else 0.0)
        begin = enable if slot == 0 else start
        out[window] = target - 0.3 * np.exp(-(time[window] - begin) / (settle / math.log(300)))
    for bit in range(3):
        columns[f"v(sel{bit})"] = np.where((code >> bit) & 1, VDD, 0.0)
    columns["v(out)"] = out
    for channel, level in enumerate(LEVELS):
        columns[f"v(src{channel})"] = np.full_like(time, level)
    columns["i(vdd)"] = np.full_like(time, -12.5e-6)
    return columns


ERRORS = [0.4, -0.7, 1.1, 0.2, -2.3, 0.9, 0.1, 0.5]


def test_channel_known_answer(tmp_path):
    figures = measure.channel_figures(measure.read_wrdata(write(tmp_path / "c.dat", channel_run(ERRORS)), ()), VDD)
    assert figures["error_mv"] == pytest.approx(2.3, abs=0.01)
    assert figures["worst_slot"] == 5
    assert figures["ready_us"] == pytest.approx(36.0, abs=0.01)
    assert figures["idd_ua"] == pytest.approx(12.5, rel=1e-3)


def test_ready_waits_for_output(tmp_path):
    run = channel_run(ERRORS, ready=3e-6, settle=6e-6)
    figures = measure.channel_figures(measure.read_wrdata(write(tmp_path / "c.dat", run), ()), VDD)
    assert figures["ready_us"] == pytest.approx(6.0, abs=0.05)


@pytest.mark.parametrize("errors", [[2.3, -0.4, 0, 0, 0, 0, 0, 0.1], [0.1, 0, 0, 0, 0, 0, -0.4, -2.3]])
def test_worst_in_both_orders(tmp_path, errors):
    figures = measure.channel_figures(measure.read_wrdata(write(tmp_path / "c.dat", channel_run(errors)), ()), VDD)
    assert figures["error_mv"] == pytest.approx(2.3, abs=0.01)


def test_worst_picks_magnitude():
    assert measure.worst({"a": 0.5, "b": -2.0}) == ("b", 2.0)
    assert measure.worst({"b": -2.0, "a": 0.5}) == ("b", 2.0)
    assert measure.worst({"a": 3.0, "b": -2.0}) == ("a", 3.0)


def test_crossing_direction():
    time = np.linspace(0, 4, 401)
    value = np.where((time > 1) & (time < 3), 1.0, 0.0)
    assert measure.first_crossing(time, value, 0.5) == pytest.approx(1.005, abs=0.01)
    assert measure.first_crossing(time, value, 0.5, rising=False) == pytest.approx(3.005, abs=0.01)


def test_settle_time_known_answer():
    time = np.linspace(0, 10, 10001)
    value = 1 - np.exp(-time)
    assert measure.settle_time(time, value, 1.0, 1e-3, 0, 10) == pytest.approx(math.log(1e3), abs=1e-3)


def test_settle_never_fails():
    time = np.linspace(0, 10, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.sin(time), 0.0, 1e-3, 0, 10)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.dat", ())


def test_truncated_row_fails(tmp_path):
    path = write(tmp_path / "c.dat", channel_run(ERRORS))
    text = path.read_text()
    path.write_text(text[: len(text) - 40])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ())


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path / "c.dat", channel_run(ERRORS))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ())


def test_missing_column_fails(tmp_path):
    run = channel_run(ERRORS)
    del run["i(vdd)"]
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(write(tmp_path / "c.dat", run), measure.BENCHES["channel"][1])


def test_run_cut_before_all_slots_fails(tmp_path):
    run = channel_run(ERRORS)
    keep = run["time"] < 70e-6
    run = {name: column[keep] for name, column in run.items()}
    with pytest.raises(measure.MeasureError):
        measure.channel_figures(measure.read_wrdata(write(tmp_path / "c.dat", run), ()), VDD)


def test_command_line_prints_figures(tmp_path, capsys):
    write(tmp_path / "channel.dat", channel_run(ERRORS))
    assert measure.main(["channel", str(tmp_path), "--vdd", "1.2"]) == 0
    printed = capsys.readouterr().out
    assert "error_mv = 2.3" in printed


def test_command_line_fails_on_bad_input(tmp_path):
    assert measure.main(["channel", str(tmp_path / "absent"), "--vdd", "1.2"]) == 1


# ----------------------------------------------------------------------------
# DC and operating-point benches
# ----------------------------------------------------------------------------

def op_rows(path, label, rows):
    """An appendwrite file: the header repeated before every operating point."""
    names = ["scale", label, "v(out)", "v(src)"]
    with open(path, "w") as handle:
        for row in rows:
            handle.write(" ".join(names) + "\n")
            handle.write(" ".join(f"{value:.12e}" for value in (0.0, *row)) + "\n")
    return path


def code_points(path, offsets, order):
    """One operating point a trim code, OUT offset from its 0.6 V input by a known amount at each."""
    return op_rows(path, "code", [(code, 0.6 + offsets[code], 0.6) for code in order])


@pytest.mark.parametrize("order", [(64, 0, 127), (127, 64, 0)])
def test_offset_dc_known_answer(tmp_path, order):
    offsets = {64: 0.0021, 0: -0.0159, 127: 0.0201}
    path = code_points(tmp_path / "o", offsets, order)
    figures = measure.offset_dc_figures(measure.read_wrdata(path, ("code",), "op"), VDD)
    assert figures["pretrim_mv"] == pytest.approx(2.1, abs=1e-6)
    assert figures["half_range_mv"] == pytest.approx(18.0, abs=1e-6)
    assert figures["trim_share"] == pytest.approx(2.1 / 18.0, rel=1e-6)


def test_offset_dc_negative_offset_keeps_sign(tmp_path):
    path = code_points(tmp_path / "o", {64: -0.0035, 0: -0.0215, 127: 0.0145}, (64, 0, 127))
    figures = measure.offset_dc_figures(measure.read_wrdata(path, ("code",), "op"), VDD)
    assert figures["pretrim_mv"] == pytest.approx(-3.5, abs=1e-6)
    assert figures["trim_share"] == pytest.approx(-3.5 / 18.0, rel=1e-6)


def test_offset_dc_wrong_trim_direction_fails(tmp_path):
    path = code_points(tmp_path / "o", {64: 0.0, 0: 0.018, 127: -0.018}, (64, 0, 127))
    with pytest.raises(measure.MeasureError, match="wrong way"):
        measure.offset_dc_figures(measure.read_wrdata(path, ("code",), "op"), VDD)


def test_offset_dc_missing_code_fails(tmp_path):
    path = code_points(tmp_path / "o", {64: 0.0, 0: -0.018, 1: 0.018}, (64, 0, 1))
    with pytest.raises(measure.MeasureError, match="code = 127"):
        measure.offset_dc_figures(measure.read_wrdata(path, ("code",), "op"), VDD)


def test_offset_dc_dead_buffer_fails(tmp_path):
    path = code_points(tmp_path / "o", {64: -0.6, 0: -0.6, 127: -0.599}, (64, 0, 127))
    with pytest.raises(measure.MeasureError, match="working point"):
        measure.offset_dc_figures(measure.read_wrdata(path, ("code",), "op"), VDD)


LOG = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 1
"""


def test_operating_points_from_newton_pass(tmp_path):
    (tmp_path / "run.log").write_text(LOG * 3)
    measure.check_operating_points(tmp_path / "run.log")


def test_transient_fallback_fails(tmp_path):
    fallback = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    (tmp_path / "run.log").write_text(LOG + fallback + LOG)
    with pytest.raises(measure.MeasureError, match="transient fallback"):
        measure.check_operating_points(tmp_path / "run.log")


@pytest.mark.parametrize("text", [None, "", "Error: no circuit loaded\n"])
def test_operating_points_without_a_log_fail(tmp_path, text):
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.check_operating_points(tmp_path / "run.log")


def test_offset_dc_main_reads_the_log(tmp_path):
    code_points(tmp_path / "offset_dc", {64: 0.0021, 0: -0.0159, 127: 0.0201}, (64, 0, 127))
    assert measure.main(["offset_dc", str(tmp_path), "--vdd", "1.2"]) == 1
    (tmp_path / "run.log").write_text(LOG * 3)
    assert measure.main(["offset_dc", str(tmp_path), "--vdd", "1.2"]) == 0
    (tmp_path / "run.log").write_text(LOG + "Note: Transient op started\n" + LOG)
    assert measure.main(["offset_dc", str(tmp_path), "--vdd", "1.2"]) == 1


def sweep(path, source, out):
    write(path, {"v-sweep": source, "v(src)": source, "v(out)": out})
    return path


def test_gain_known_answer(tmp_path):
    source = np.linspace(0.25, 0.9, 14)
    out = 0.6 + 0.002 + (source - 0.6) * 0.995
    figures = measure.gain_figures(measure.read_wrdata(sweep(tmp_path / "g.dat", source, out), (), "dc"), VDD)
    assert figures["error_pct"] == pytest.approx(0.5, abs=1e-6)
    assert figures["endpoint_pct"] == pytest.approx(-0.5, abs=1e-6)


@pytest.mark.parametrize("bend", [+1, -1])
def test_gain_worst_either_end(tmp_path, bend):
    source = np.linspace(0.25, 0.9, 14)
    side = source < 0.6 if bend > 0 else source > 0.6
    out = source + np.where(side, (source - 0.6) * 0.008, (source - 0.6) * 0.002)
    figures = measure.gain_figures(measure.read_wrdata(sweep(tmp_path / "g.dat", source, out), (), "dc"), VDD)
    assert figures["error_pct"] == pytest.approx(0.8, abs=1e-6)
    assert (figures["worst_input_v"] < 0.6) == (bend > 0)


def test_gain_falling_sweep_fails(tmp_path):
    source = np.linspace(0.9, 0.25, 14)
    with pytest.raises(measure.MeasureError):
        measure.gain_figures(measure.read_wrdata(sweep(tmp_path / "g.dat", source, source), (), "dc"), VDD)


def settle_run(rise_tau, fall_tau):
    time = np.linspace(0, 22e-6, 22001)
    step = np.where((time > 2e-6) & (time < 12e-6), VDD, 0.0)
    out = np.full_like(time, 0.25)
    up = (time >= 2e-6) & (time < 12e-6)
    out[up] = 0.9 - 0.65 * np.exp(-(time[up] - 2e-6) / rise_tau)
    down = time >= 12e-6
    out[down] = 0.25 + 0.65 * np.exp(-(time[down] - 12e-6) / fall_tau)
    return {"time": time, "v(out)": out, "v(step)": step}


@pytest.mark.parametrize("taus", [(0.4e-6, 0.2e-6), (0.2e-6, 0.4e-6)])
def test_settle_known_answer_both_orders(tmp_path, taus):
    path = write(tmp_path / "s.dat", settle_run(*taus))
    figures = measure.settle_figures(measure.read_wrdata(path, (), "tran"), VDD)
    assert figures["time_us"] == pytest.approx(0.4 * math.log(650), abs=0.01)


def test_settle_single_switch_fails(tmp_path):
    run = settle_run(0.3e-6, 0.3e-6)
    run["v(step)"] = np.where(run["time"] > 2e-6, VDD, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.settle_figures(measure.read_wrdata(write(tmp_path / "s.dat", run), (), "tran"), VDD)


@pytest.mark.parametrize("shifts", [(0.12, -0.31), (-0.31, 0.12)])
def test_offchan_known_answer(tmp_path, shifts):
    rows = [(1, 0.9, 0.9), (2, 0.9 + shifts[0] * 1e-3, 0.9), (3, 0.25, 0.25), (4, 0.25 + shifts[1] * 1e-3, 0.25)]
    path = op_rows(tmp_path / "c.dat", "case", rows)
    figures = measure.offchan_figures(measure.read_wrdata(path, ("case",), "op"), VDD)
    assert figures["error_mv"] == pytest.approx(0.31, abs=1e-6)


def test_offchan_missing_case_fails(tmp_path):
    path = op_rows(tmp_path / "c.dat", "case", [(1, 0.9, 0.9), (2, 0.9, 0.9), (3, 0.25, 0.25)])
    with pytest.raises(measure.MeasureError):
        measure.offchan_figures(measure.read_wrdata(path, ("case",), "op"), VDD)


def test_offset_cal_known_answer(tmp_path):
    time = np.linspace(0, 46e-6, 9201)
    run = {"time": time, "v(en)": np.where(time > 2e-6, VDD, 0.0), "v(ready)": np.where(time > 39e-6, VDD, 0.0),
           "v(out)": np.full_like(time, 0.6 - 0.42e-3), "v(src)": np.full_like(time, 0.6)}
    figures = measure.offset_cal_figures(measure.read_wrdata(write(tmp_path / "o.dat", run), (), "tran"), VDD)
    assert figures["offset_mv"] == pytest.approx(0.42, abs=1e-6)
    assert figures["signed_mv"] == pytest.approx(-0.42, abs=1e-6)
    assert figures["ready_us"] == pytest.approx(37.0, abs=0.01)


def test_offset_cal_without_ready_fails(tmp_path):
    time = np.linspace(0, 46e-6, 9201)
    run = {"time": time, "v(en)": np.where(time > 2e-6, VDD, 0.0), "v(ready)": np.zeros_like(time),
           "v(out)": np.full_like(time, 0.6), "v(src)": np.full_like(time, 0.6)}
    with pytest.raises(measure.MeasureError):
        measure.offset_cal_figures(measure.read_wrdata(write(tmp_path / "o.dat", run), (), "tran"), VDD)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def two_pole(path, gain, pole1, pole2, sign=1.0):
    frequency = np.logspace(0, 8, 161)
    s = 2j * np.pi * frequency
    loop = sign * gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))
    write(path, {"frequency": frequency, "tre": loop.real, "tim": loop.imag})
    return path


def two_pole_answer(gain, pole1, pole2):
    """Unity-gain frequency and phase margin, solved on a fine grid."""
    frequency = np.logspace(0, 8, 2_000_001)
    magnitude = gain / np.sqrt((1 + (frequency / pole1) ** 2) * (1 + (frequency / pole2) ** 2))
    crossing = frequency[np.argmin(np.abs(magnitude - 1))]
    return crossing, 180 - np.degrees(np.arctan(crossing / pole1) + np.arctan(crossing / pole2))


@pytest.mark.parametrize("second", [(2e6, 4e6, 8e6), (8e6, 4e6, 2e6)])
def test_loop_worst_margin_both_orders(tmp_path, second):
    tables = {}
    op_errors = (1.5e-3, -7.0e-3, 0.2e-3) if second[0] == 2e6 else (0.2e-3, -7.0e-3, 1.5e-3)
    for value, pole2, error in zip(measure.LOOP_INPUTS, second, op_errors):
        path = two_pole(tmp_path / f"loop{value}.dat", 3000, 300, pole2)
        tables[value] = measure.read_wrdata(path, ("tre", "tim"), "ac")
        write(tmp_path / f"op{value}", {"vdd": [VDD], "op_error": [error]})
        tables[("op", value)] = measure.read_wrdata(tmp_path / f"op{value}", ("op_error",), "op")
    figures = measure.loop_figures(tables, VDD)
    assert figures["op_error_mv"] == pytest.approx(7.0, abs=1e-6)
    crossing, margin = two_pole_answer(3000, 300, 2e6)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["ugf_mhz"] == pytest.approx(crossing / 1e6, rel=0.02)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(3000), abs=0.01)
    assert figures["worst_input_v"] == (0.25 if second[0] == 2e6 else 0.9)


def test_loop_inverted_sign_fails(tmp_path):
    path = two_pole(tmp_path / "loop.dat", 3000, 300, 2e6, sign=-1.0)
    with pytest.raises(measure.MeasureError, match="sign"):
        measure.loop_margin(measure.read_wrdata(path, ("tre", "tim"), "ac"))


def test_loop_without_crossing_fails(tmp_path):
    path = two_pole(tmp_path / "loop.dat", 0.5, 300, 2e6)
    with pytest.raises(measure.MeasureError, match="unity"):
        measure.loop_margin(measure.read_wrdata(path, ("tre", "tim"), "ac"))


def test_loop_missing_setting_fails(tmp_path):
    for index in (0, 1):
        two_pole(tmp_path / f"loop{index}", 3000, 300, 2e6)
    assert measure.main(["loop", str(tmp_path), "--vdd", "1.2"]) == 1


# ----------------------------------------------------------------------------
# Phase-A recovery
# ----------------------------------------------------------------------------

def recovery(path, rail, tau, level=0.6, delay=0.0):
    time = np.linspace(0, 22e-6, 11001)
    fb = np.where(time > 15.5e-6, VDD, 0.0)
    after = np.clip(time - 15.5e-6 - delay, 0, None)
    out = np.where(time > 15.5e-6 + delay, level + (rail - level) * np.exp(-after / tau), rail)
    write(path, {"time": time, "v(out)": out, "v(fb)": fb, "v(src)": np.full_like(time, level)})
    return path


def phase_a_tables(tmp_path, taus, rails=(0.0, 1.2, 0.0, 1.2)):
    levels = (0.6, 0.6, 0.25, 0.25)
    return {case: measure.read_wrdata(recovery(tmp_path / f"a{index}", rails[index], taus[index], levels[index]),
                                      ("v(fb)", "v(src)"), "tran")
            for index, case in enumerate(measure.PHASE_A_CASES)}


@pytest.mark.parametrize("taus", [(0.1e-6, 0.1e-6, 0.1e-6, 0.2e-6), (0.2e-6, 0.1e-6, 0.1e-6, 0.1e-6)])
def test_phase_a_known_answer_both_orders(tmp_path, taus):
    figures = measure.phase_a_figures(phase_a_tables(tmp_path, taus), VDD)
    slow = taus.index(0.2e-6)
    swing = abs((0.0, 1.2, 0.0, 1.2)[slow] - (0.6, 0.6, 0.25, 0.25)[slow])
    assert figures["recover_us"] == pytest.approx(0.2 * math.log(swing / 1e-4), abs=0.01)
    assert figures["rail_low_025_v"] == pytest.approx(0.0, abs=0.01)
    assert figures["rail_high_025_v"] == pytest.approx(1.2, abs=0.01)


def test_phase_a_without_rail_fails(tmp_path):
    tables = phase_a_tables(tmp_path, (0.1e-6,) * 4, rails=(0.0, 1.2, 0.3, 1.2))
    with pytest.raises(measure.MeasureError, match="railed"):
        measure.phase_a_figures(tables, VDD)


def test_phase_a_off_its_input_fails(tmp_path):
    tables = phase_a_tables(tmp_path, (0.1e-6,) * 4)
    tables["high_025"]["v(src)"] = tables["high_025"]["v(src)"] + 0.2
    with pytest.raises(measure.MeasureError, match="input"):
        measure.phase_a_figures(tables, VDD)


# ----------------------------------------------------------------------------
# Reference start-up
# ----------------------------------------------------------------------------

def refstart_files(folder, iref_op, expected, ramp_us=1.0, tau=0.5e-6, final=None):
    folder.mkdir(exist_ok=True)
    with open(folder / "refstart_op", "w") as handle:
        handle.write("scale iref_op iref_zero iref_expected ramp_us\n")
        handle.write(f"0 {iref_op:.12e} {iref_op:.12e} {expected:.12e} {ramp_us:.12e}\n")
    time = np.linspace(0, (ramp_us + 25) * 1e-6, 20001)
    start = (1 + ramp_us) * 1e-6
    level = iref_op if final is None else final
    current = np.where(time > start, level * (1 - np.exp(-(time - start) / tau)), 0.0)
    write(folder / "refstart_tran", {"time": time, "i(vm_ramp)": current})
    return folder


def refstart(folder):
    return {key: measure.read_wrdata(folder / name, needed, analysis)
            for key, (name, needed, analysis) in measure.BENCHES["refstart"][1].items()}


def test_refstart_known_answer(tmp_path):
    folder = refstart_files(tmp_path / "run", 0.5e-6, 0.5e-6, final=0.4925e-6)
    figures = measure.refstart_figures(refstart(folder), VDD)
    assert figures["iref_ratio"] == pytest.approx(0.985, abs=1e-4)
    assert figures["iref_op_ua"] == pytest.approx(0.5, abs=1e-9)


def test_refstart_start_time(tmp_path):
    folder = refstart_files(tmp_path / "run", 0.5e-6, 0.5e-6, ramp_us=1.0, tau=1e-6, final=0.6e-6)
    figures = measure.refstart_figures(refstart(folder), VDD)
    # 98 % of 0.5 uA on a rise to 0.6 uA: 1 - exp(-t/tau) = 0.98 * 0.5 / 0.6
    assert figures["iref_start_us"] == pytest.approx(1.0 - math.log(1 - 0.98 * 0.5 / 0.6), abs=0.01)


def test_refstart_dead_reference_prints_no_ratio(tmp_path):
    folder = refstart_files(tmp_path / "run", 1e-12, 0.5e-6, final=1e-12)
    figures = measure.refstart_figures(refstart(folder), VDD)
    assert "iref_ratio" not in figures


def test_refstart_never_started_fails(tmp_path):
    folder = refstart_files(tmp_path / "run", 0.5e-6, 0.5e-6, final=0.1e-6)
    with pytest.raises(measure.MeasureError):
        measure.refstart_figures(refstart(folder), VDD)


# ----------------------------------------------------------------------------
# DAC reference start
# ----------------------------------------------------------------------------

def dac_start_run(path, tau, final=200e-9, sign=1.0):
    time = np.linspace(0, 40e-6, 4001)
    en = np.where(time > 5e-6, VDD, 0.0)
    current = np.where(time > 5e-6, final * (1 - sign * np.exp(-(time - 5e-6) / tau)), 0.0)
    write(path, {"time": time, "v(en)": en, "itrim": current})
    return path


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_dac_start_known_answer_from_either_side(tmp_path, sign):
    path = dac_start_run(tmp_path / "dac_start", 1e-6, sign=sign)
    figures = measure.dac_start_figures(measure.read_wrdata(path, ("itrim",), "tran"), VDD)
    assert figures["settle_us"] == pytest.approx(math.log(200), abs=0.02)
    assert figures["iu_na"] == pytest.approx(200 / 127, rel=1e-3)


def test_dac_start_without_current_fails(tmp_path):
    path = dac_start_run(tmp_path / "dac_start", 1e-6, final=0.0)
    with pytest.raises(measure.MeasureError):
        measure.dac_start_figures(measure.read_wrdata(path, ("itrim",), "tran"), VDD)


# ----------------------------------------------------------------------------
# Switch slices before VDD
# ----------------------------------------------------------------------------

def unpowered_run(path, fast_pa, slow_pa, ramp_pa=0.0, vddio_low=False):
    """Two slices with constant currents while VDDIO is up and VDD is off, and a step during the VDD ramp."""
    time = np.linspace(0, 230e-6, 23001)
    vdd = np.clip((time - 120e-6) / 100e-6, 0, 1) * VDD
    top = 0.9 if vddio_low else 3.3
    fast = np.clip((time - 1e-6) / 1e-6, 0, 1) * top
    slow = np.clip((time - 1e-6) / 100e-6, 0, 1) * top
    ramp = (vdd > 0.06) & (vdd < VDD)
    columns = {"time": time,
               "i(vmfast)": np.where(ramp, -ramp_pa, -fast_pa) * 1e-12,
               "i(vmslow)": np.where(ramp, -ramp_pa, -slow_pa) * 1e-12,
               "v(vdd)": vdd, "v(viofast)": fast, "v(vioslow)": slow}
    write(path, columns)
    return path


@pytest.mark.parametrize("currents", [(3.0, 17.0), (17.0, 3.0)])
def test_switch_unpowered_known_answer_both_orders(tmp_path, currents):
    path = unpowered_run(tmp_path / "switch_unpowered", *currents, ramp_pa=40.0)
    figures = measure.switch_unpowered_figures(measure.read_wrdata(path, (), "tran"), VDD)
    assert figures["unpowered_pa"] == pytest.approx(17.0, rel=0.02)
    assert figures["ramp_pa"] == pytest.approx(40.0, rel=0.05)
    assert figures["unpowered_fast_pa"] == pytest.approx(currents[0], rel=0.02)


def test_switch_unpowered_without_vddio_fails(tmp_path):
    path = unpowered_run(tmp_path / "switch_unpowered", 3.0, 3.0, vddio_low=True)
    with pytest.raises(measure.MeasureError, match="VDDIO"):
        measure.switch_unpowered_figures(measure.read_wrdata(path, (), "tran"), VDD)


def test_switch_unpowered_vdd_first_fails(tmp_path):
    columns = measure.read_wrdata(unpowered_run(tmp_path / "switch_unpowered", 3.0, 3.0), (), "tran")
    columns["v(vdd)"] = np.full_like(columns["time"], VDD)
    with pytest.raises(measure.MeasureError):
        measure.switch_unpowered_figures(columns, VDD)


def resonant_loop(frequency, gain=3000, pole1=300, pole2=4e6, peak_hz=5e6, peak_q=25):
    """Two-pole loop gain times a resonance that lifts it over unity again above the first crossing."""
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * peak_hz
    base = gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))
    return base * (s ** 2 + s * w0 / 2 + w0 ** 2) / (s ** 2 + s * w0 / peak_q + w0 ** 2)


def test_loop_takes_worst_of_three_crossings(tmp_path):
    coarse = np.logspace(0, 8, 1601)
    loop = resonant_loop(coarse)
    write(tmp_path / "loop", {"frequency": coarse, "tre": loop.real, "tim": loop.imag})
    figures = measure.loop_margin(measure.read_wrdata(tmp_path / "loop", ("tre", "tim"), "ac"))

    fine = np.logspace(0, 8, 4_000_001)
    reference = resonant_loop(fine)
    phase = np.degrees(np.unwrap(np.angle(reference)))
    edges = np.nonzero(np.diff(np.sign(np.log(np.abs(reference)))))[0]
    margins = [(180 + phase[index], fine[index]) for index in edges]
    worst_margin, worst_frequency = min(margins)

    assert figures["crossings"] == len(margins) == 3
    assert margins[0][0] > 80
    assert figures["pm_deg"] == pytest.approx(worst_margin, abs=2.0)
    assert figures["ugf_mhz"] == pytest.approx(worst_frequency / 1e6, rel=0.01)


# ----------------------------------------------------------------------------
# Channel with EN tied to VDD, and SEL moved during calibration
# ----------------------------------------------------------------------------

def ramp_run(ready=140e-6, io_last=110e-6, leak=0.0, error=0.3e-3, io_first=False):
    time = np.linspace(0, 155e-6, 15501)
    columns = {"time": time}
    slow = np.clip((time - 10e-6) / 100e-6, 0, 1)
    fast = np.clip((time - 1e-6) / 1e-6, 0, 1)
    columns["v(vdd)"] = (slow if io_first else fast) * VDD
    columns["v(vddio)"] = (fast if io_first else slow) * 3.3
    columns["v(ready)"] = np.where(time > ready, VDD, 0.0)
    columns["v(src4)"] = np.full_like(time, 0.6)
    columns["v(out)"] = np.where(time > ready, 0.6 + error, 0.0)
    for channel in measure.RAMP_OFF_CHANNELS:
        # a displacement current during the fast ramp, and a leak from 5 to 40 us
        columns[f"i(vsrc{channel})"] = (np.where((time > 1e-6) & (time < 2e-6), 7e-9, 0.0)
                                        + np.where((time > 5e-6) & (time < 40e-6), leak * (channel + 1) / 8, 0.0))
    return columns


def test_channel_ramp_known_answer(tmp_path):
    run = ramp_run(leak=-16e-12, io_first=True)
    figures = measure.channel_ramp_figures(measure.read_wrdata(write(tmp_path / "r.dat", run), ()), VDD)
    assert figures["supplies_us"] == pytest.approx(10 + 0.99 * 100, abs=0.05)
    assert figures["ready_margin_us"] == pytest.approx(140 - 109, abs=0.05)
    assert figures["error_mv"] == pytest.approx(0.3, abs=1e-3)
    assert figures["unpowered_pa"] == pytest.approx(16.0, rel=1e-3)


def test_channel_ramp_vdd_first_has_no_unpowered_window(tmp_path):
    figures = measure.channel_ramp_figures(measure.read_wrdata(write(tmp_path / "r.dat", ramp_run()), ()), VDD)
    assert "unpowered_pa" not in figures
    assert figures["ready_margin_us"] == pytest.approx(140 - 109, abs=0.05)


def test_channel_ramp_ready_too_early(tmp_path):
    run = ramp_run(ready=80e-6, io_first=True)
    figures = measure.channel_ramp_figures(measure.read_wrdata(write(tmp_path / "r.dat", run), ()), VDD)
    assert figures["ready_margin_us"] == pytest.approx(80 - 109, abs=0.05)


def test_channel_ramp_signed_error_and_no_ready(tmp_path):
    run = ramp_run(error=-1.5e-3)
    figures = measure.channel_ramp_figures(measure.read_wrdata(write(tmp_path / "r.dat", run), ()), VDD)
    assert figures["error_mv"] == pytest.approx(1.5, abs=1e-3)
    run = ramp_run(ready=200e-6)
    with pytest.raises(measure.MeasureError, match="READY"):
        measure.channel_ramp_figures(measure.read_wrdata(write(tmp_path / "s.dat", run), ()), VDD)


def sel_run(error, ready=41e-6):
    time = np.linspace(0, 48e-6, 9601)
    return {"time": time, "v(en)": np.where(time > 5e-6, VDD, 0.0), "v(ready)": np.where(time > ready, VDD, 0.0),
            "v(out)": np.where(time > ready, 0.9 + error, 0.6), "v(src7)": np.full_like(time, 0.9)}


@pytest.mark.parametrize("error", [0.4e-3, -0.7e-3])
def test_channel_sel_known_answer(tmp_path, error):
    figures = measure.channel_sel_figures(measure.read_wrdata(write(tmp_path / "s.dat", sel_run(error)), ()), VDD)
    assert figures["sel_error_mv"] == pytest.approx(abs(error) * 1e3, abs=1e-3)
    assert figures["ready_us"] == pytest.approx(36.0, abs=0.01)


def test_channel_sel_old_channel_shows(tmp_path):
    run = sel_run(0.0)
    run["v(out)"] = np.where(run["time"] > 41.5e-6, 0.9, 0.6)
    figures = measure.channel_sel_figures(measure.read_wrdata(write(tmp_path / "s.dat", run), ()), VDD)
    assert figures["sel_error_mv"] == pytest.approx(300, abs=0.1)


def test_channel_ramp_missing_column_fails(tmp_path):
    run = ramp_run()
    write(tmp_path / "channel_ramp.dat", run)
    assert measure.main(["channel_ramp", str(tmp_path), "--vdd", "1.2"]) == 0
    del run["i(vsrc3)"]
    write(tmp_path / "channel_ramp.dat", run)
    assert measure.main(["channel_ramp", str(tmp_path), "--vdd", "1.2"]) == 1


# ----------------------------------------------------------------------------
# Routed logic's current after READY
# ----------------------------------------------------------------------------

def idle_run(leak=30e-9, rise_charge=0.6e-12, fall_charge=0.2e-12, stop=3.3e-6, first=0.25e-6):
    """A 1 MHz clock rising at first plus whole microseconds, EN and READY high, and supply charge drawn
    1 ns after each edge."""
    near_edges = (np.arange(first, stop, 0.5e-6)[:, None] + np.linspace(-1e-9, 3e-9, 41)[None, :]).ravel()
    time = np.unique(np.concatenate([np.arange(0, stop, 5e-9), near_edges]))
    time = time[time < stop]
    clock = ((time - first) % 1e-6 < 0.5e-6) & (time >= first)
    current = np.full_like(time, leak)
    width = 0.3e-9
    for index, edge in enumerate(np.arange(first, stop, 0.5e-6)):
        charge = rise_charge if index % 2 == 0 else fall_charge
        current += charge / (width * math.sqrt(2 * math.pi)) * np.exp(-0.5 * ((time - edge - 1e-9) / width) ** 2)
    return {"time": time, "v(en)": np.full_like(time, VDD), "v(clk)": np.where(clock, VDD, 0.0),
            "v(ready)": np.full_like(time, VDD), "i(vlogic)": -current}


def test_logic_idle_known_answer(tmp_path):
    figures = measure.logic_idle_figures(measure.read_wrdata(write(tmp_path / "l.dat", idle_run()), ()), VDD)
    assert figures["idd_ua"] == pytest.approx(0.03 + 0.6 + 0.2, rel=1e-3)
    assert figures["window_us"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("rise, fall", [(0.6e-12, 0.1e-12), (0.1e-12, 0.6e-12)])
def test_logic_idle_counts_both_edges(tmp_path, rise, fall):
    run = idle_run(leak=0.0, rise_charge=rise, fall_charge=fall)
    figures = measure.logic_idle_figures(measure.read_wrdata(write(tmp_path / "l.dat", run), ()), VDD)
    assert figures["idd_ua"] == pytest.approx(0.7, rel=1e-3)


def test_logic_idle_skips_the_first_period(tmp_path):
    run = idle_run(leak=0.0)
    early = run["time"] < 1.0e-6
    run["i(vlogic)"][early] *= 5
    figures = measure.logic_idle_figures(measure.read_wrdata(write(tmp_path / "l.dat", run), ()), VDD)
    assert figures["idd_ua"] == pytest.approx(0.8, rel=1e-3)


def test_logic_idle_ready_low_or_short_run_fails(tmp_path):
    run = idle_run()
    run["v(ready)"][run["time"] > 2e-6] = 0.0
    with pytest.raises(measure.MeasureError, match="v\\(ready\\) is low"):
        measure.logic_idle_figures(measure.read_wrdata(write(tmp_path / "a.dat", run), ()), VDD)
    with pytest.raises(measure.MeasureError, match="rising CLK edges"):
        measure.logic_idle_figures(measure.read_wrdata(write(tmp_path / "b.dat", idle_run(stop=2.6e-6)), ()), VDD)


def test_logic_idle_missing_column_fails(tmp_path):
    run = idle_run()
    write(tmp_path / "logic_current.dat", run)
    assert measure.main(["logic_current", str(tmp_path), "--vdd", "1.2"]) == 0
    del run["i(vlogic)"]
    write(tmp_path / "logic_current.dat", run)
    assert measure.main(["logic_current", str(tmp_path), "--vdd", "1.2"]) == 1
