# ============================================================================
# test_measure_dac.py     trim DAC DNL figures with known answers
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402

UNIT = 1.56e-9
VDD = 1.2


def binary(errors=None):
    """Seven bit weights in units, with errors in units added to some bits."""
    weights = np.array([float(1 << bit) for bit in range(7)])
    for bit, error in (errors or {}).items():
        weights[bit] += error
    return weights


def run_rows(weights, unit=UNIT, coupling=0.0):
    """code, i(vm_p) and i(vm_n) rows of a bench whose bits add, plus a code-dependent error in units."""
    total = weights.sum() * unit
    rows = {"code": [], "i(vm_p)": [], "i(vm_n)": []}
    for code in measure.DAC_CODES:
        steered = sum(weights[bit] for bit in range(7) if code >> bit & 1) * unit
        steered += coupling * unit * (code in (63, 127))
        rows["code"].append(float(code))
        rows["i(vm_p)"].append(steered)
        rows["i(vm_n)"].append(total - steered)
    return {name: np.array(values) for name, values in rows.items()}


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(["vdd_src", *names]) + "\n")
        for index in range(len(columns["code"])):
            values = [VDD] + [columns[name][index] for name in names]
            handle.write(" ".join(f"{value:.10e}" for value in values) + "\n")
    return path


# ---- DNL at every code ----

def test_ideal_weights_give_zero():
    assert np.allclose(measure.dac_dnl(binary()), 0.0, atol=1e-12)


def test_large_msb():
    dnl = measure.dac_dnl(binary({6: 1.0}))
    lsb = 128 / 127
    assert dnl[63] == pytest.approx(2 / lsb - 1)
    assert dnl[63] == pytest.approx(0.984375)
    assert np.allclose(np.delete(dnl, 63), 1 / lsb - 1)


def test_small_msb_is_negative():
    dnl = measure.dac_dnl(binary({6: -1.0}))
    assert dnl[63] == pytest.approx(-1.0)
    assert np.allclose(np.delete(dnl, 63), 127 / 126 - 1)


def test_middle_bit_repeats_every_carry():
    dnl = measure.dac_dnl(binary({3: 0.5}))
    lsb = 127.5 / 127
    carries = [code for code in range(1, 128) if code % 8 == 0 and code % 16]
    assert carries == [8, 24, 40, 56, 72, 88, 104, 120]
    for code in carries:
        assert dnl[code - 1] == pytest.approx(1.5 / lsb - 1)
    assert dnl[15] == pytest.approx(0.5 / lsb - 1)


@pytest.mark.parametrize("bad", [binary()[:6], np.append(binary()[:6], np.nan), -binary(),
                                 binary({0: -1.0})])
def test_bad_weights_fail(bad):
    with pytest.raises(measure.MeasureError):
        measure.dac_dnl(bad)


# ---- figures of a run ----

def test_figures_known_answer():
    figures = measure.dac_mismatch_figures(run_rows(binary({6: 1.0})), VDD)
    assert figures["dnl_lsb"] == pytest.approx(0.984375)
    assert figures["dnl_signed_lsb"] == pytest.approx(0.984375)
    assert figures["dnl_code"] == 64
    assert figures["dnl_mid_lsb"] == pytest.approx(0.984375)
    assert figures["iu_na"] == pytest.approx(UNIT * 1e9 * 128 / 127)
    assert figures["weight6_lsb"] == pytest.approx(65 / (128 / 127))
    assert figures["superposition_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_inl_known_answer():
    figures = measure.dac_mismatch_figures(run_rows(binary({6: 1.0})), VDD)
    lsb = 128 / 127
    assert figures["inl_lsb"] == pytest.approx(abs(65 / lsb - 64))


def test_negative_worst_keeps_its_sign():
    figures = measure.dac_mismatch_figures(run_rows(binary({6: -1.0})), VDD)
    assert figures["dnl_signed_lsb"] == pytest.approx(-1.0)
    assert figures["dnl_lsb"] == pytest.approx(1.0)


def full_sweep_dnl(weights):
    """DNL at codes 1 to 127 from all 128 levels, as a 128-code sweep would give it."""
    levels = np.array([sum(weights[bit] for bit in range(7) if code >> bit & 1) for code in range(128)])
    lsb = (levels[127] - levels[0]) / 127
    return np.diff(levels) / lsb - 1


@pytest.mark.parametrize("errors, code", [({6: 0.8, 3: 0.3}, 64), ({6: 0.3, 3: 0.8, 4: -0.1}, 16)])
def test_worst_of_two_bits_both_orders(errors, code):
    weights = binary(errors)
    reference = full_sweep_dnl(weights)
    assert np.allclose(measure.dac_dnl(weights), reference, rtol=0, atol=1e-12)
    figures = measure.dac_mismatch_figures(run_rows(weights), VDD)
    assert figures["dnl_code"] == code
    assert figures["dnl_signed_lsb"] == pytest.approx(reference[code - 1])
    assert figures["dnl_lsb"] == pytest.approx(np.max(np.abs(reference)))


def test_swapped_outputs_fail():
    columns = run_rows(binary())
    columns["i(vm_p)"], columns["i(vm_n)"] = columns["i(vm_n)"], columns["i(vm_p)"]
    with pytest.raises(measure.MeasureError):
        measure.dac_mismatch_figures(columns, VDD)


def test_interacting_bits_fail():
    with pytest.raises(measure.MeasureError, match="interact"):
        measure.dac_mismatch_figures(run_rows(binary(), coupling=0.2), VDD)
    figures = measure.dac_mismatch_figures(run_rows(binary(), coupling=0.02), VDD)
    assert figures["superposition_lsb"] == pytest.approx(0.02, rel=1e-3)


def test_missing_code_fails():
    columns = {name: values[:-1] for name, values in run_rows(binary()).items()}
    with pytest.raises(measure.MeasureError):
        measure.dac_mismatch_figures(columns, VDD)


def test_repeated_code_fails():
    columns = run_rows(binary())
    columns["code"][8] = 63
    with pytest.raises(measure.MeasureError):
        measure.dac_mismatch_figures(columns, VDD)


# ---- through the command ----

def test_command_reads_the_run(tmp_path, capsys):
    write(tmp_path / "dac_mismatch", run_rows(binary({6: -1.0})))
    assert measure.main(["dac_mismatch", str(tmp_path), "--vdd", str(VDD)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dnl_signed_lsb"]) == pytest.approx(-1.0)
    assert float(printed["dnl_code"]) == 64


def test_command_fails_on_garbled_file(tmp_path, capsys):
    path = write(tmp_path / "dac_mismatch", run_rows(binary()))
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert measure.main(["dac_mismatch", str(tmp_path), "--vdd", str(VDD)]) == 1
    assert "dac_mismatch" in capsys.readouterr().err


def test_command_fails_without_file(tmp_path):
    assert measure.main(["dac_mismatch", str(tmp_path), "--vdd", str(VDD)]) == 1
