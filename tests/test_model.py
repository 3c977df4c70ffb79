# ============================================================================
# test_model.py     model equations with known answers
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/model"
sys.path.insert(0, str(ROOT / "model"))

import unamux_model as model  # noqa: E402

PMOS = model.Mismatch(delvto=0.0022, factuo=0.0033, dw=4e-9, dl=2e-9)
NMOS = model.Mismatch(delvto=0.0039, factuo=0.005, dw=4e-9, dl=2e-9)


def device(role, side, gm=1e-6, gmb=0.0, gds=0.0, ids=1e-7, width=1e-6, length=1e-6, flavour="pmos"):
    return model.Device(f"x{role}{side}", role, side, width, length, flavour,
                        {"gm": gm, "gmb": gmb, "gds": gds, "ids": ids})


def first_stage(gmb=10e-6, sink_gds=1e-6, cascode_gm=4e-6, mirror_gm=20e-6):
    """A symmetric first stage: one device a role and side, with round operating points."""
    return [device("pair", "inn", gm=60e-6, gmb=gmb, ids=2e-6, width=120e-6),
            device("pair", "inp", gm=60e-6, gmb=gmb, ids=2e-6, width=120e-6),
            device("sink", "foldp", gm=5e-6, gds=sink_gds, ids=3e-6, flavour="nmos"),
            device("sink", "foldn", gm=5e-6, gds=sink_gds, ids=3e-6, flavour="nmos"),
            device("cascode", "foldp", gm=cascode_gm, ids=1e-6, flavour="nmos"),
            device("cascode", "foldn", gm=cascode_gm, ids=1e-6, flavour="nmos"),
            device("mirror", "mirror", gm=mirror_gm, ids=1e-6),
            device("mirror", "first", gm=mirror_gm, ids=1e-6)]


# ----------------------------------------------------------------------------
# Kit mismatch
# ----------------------------------------------------------------------------

def test_sigmas_of_a_dac_unit():
    sigma_vt, sigma_beta = PMOS.sigmas(1e-6, 15e-6)
    assert sigma_vt == pytest.approx(0.0022 / math.sqrt(15), rel=1e-9)
    assert sigma_beta == pytest.approx(math.sqrt((0.0033 / math.sqrt(15)) ** 2 + 4e-3 ** 2
                                                 + (2e-9 / 15e-6) ** 2), rel=1e-9)


def test_sigma_falls_with_the_root_of_area():
    small, _ = NMOS.sigmas(1e-6, 1e-6)
    large, _ = NMOS.sigmas(2e-6, 2e-6)
    assert small / large == pytest.approx(2.0, rel=1e-9)


def test_read_mismatch():
    assert model.read_mismatch(CASES / "mismatch.lib", "pmos") == PMOS
    assert model.read_mismatch(CASES / "mismatch.lib", "nmos") == NMOS


@pytest.mark.parametrize("path", ["mismatch_no_pmos_dw.lib", "no_such.lib"])
def test_read_mismatch_fails_on_a_short_or_missing_file(path):
    with pytest.raises(model.ModelError):
        model.read_mismatch(CASES / path, "pmos")


# ----------------------------------------------------------------------------
# Offset referred through gmb
# ----------------------------------------------------------------------------

def test_referral_of_each_role():
    devices = first_stage()
    coefficients = dict(zip([(d.role, d.side) for d in devices], model.referral(devices, {"mirror": 0.0, "first": 0.0})))
    assert coefficients[("pair", "inn")] == pytest.approx(1 / 10e-6)
    assert coefficients[("pair", "inp")] == pytest.approx(-1 / 10e-6)
    assert coefficients[("sink", "foldp")] == pytest.approx(-1 / 10e-6)
    assert coefficients[("sink", "foldn")] == pytest.approx(1 / 10e-6)
    assert coefficients[("cascode", "foldp")] == pytest.approx(-(1e-6 / 4e-6) / 10e-6)
    passing = 4e-6 / (4e-6 + 1e-6)
    assert coefficients[("mirror", "mirror")] == pytest.approx(1 / (passing * 10e-6))
    assert coefficients[("mirror", "first")] == pytest.approx(-1 / (passing * 10e-6))


def test_referral_of_a_degenerated_mirror():
    devices = first_stage(mirror_gm=20e-6)
    plain = model.referral(devices, {"mirror": 0.0, "first": 0.0})
    degenerated = model.referral(devices, {"mirror": 50e3, "first": 50e3})
    assert degenerated[-1] == pytest.approx(plain[-1] / 2.0)
    assert degenerated[0] == pytest.approx(plain[0])


def test_referral_fails_without_a_cascode():
    devices = [d for d in first_stage() if not (d.role == "cascode" and d.side == "foldn")]
    with pytest.raises(model.ModelError):
        model.referral(devices, {"mirror": 0.0, "first": 0.0})


def test_pretrim_sigma_of_the_pair_alone():
    devices = first_stage()
    mismatch = {"pmos": PMOS, "nmos": NMOS}
    whole = model.pretrim_sigma(devices, mismatch, {"mirror": 0.0, "first": 0.0})
    sigma_vt, sigma_beta = PMOS.sigmas(120e-6, 1e-6)
    pair = math.sqrt(2) * math.hypot(60e-6 * sigma_vt, 2e-6 * sigma_beta) / 10e-6
    assert pair < whole
    quiet = first_stage()
    for d in quiet[2:]:
        d.width = d.length = 1.0
    assert model.pretrim_sigma(quiet, mismatch, {"mirror": 0.0, "first": 0.0}) == pytest.approx(pair, rel=1e-9)


def test_pretrim_sigma_halves_with_twice_the_gmb():
    mismatch = {"pmos": PMOS, "nmos": NMOS}
    once = model.pretrim_sigma(first_stage(gmb=10e-6), mismatch, {"mirror": 0.0, "first": 0.0})
    twice = model.pretrim_sigma(first_stage(gmb=20e-6), mismatch, {"mirror": 0.0, "first": 0.0})
    assert once / twice == pytest.approx(2.0, rel=1e-9)


# ----------------------------------------------------------------------------
# Trim DAC and the search
# ----------------------------------------------------------------------------

UNIT = 1.5e-9
GMB = 10e-6


def ideal_dac():
    bits = np.array([UNIT * (1 << bit) for bit in range(model.BITS)])
    return model.Dac(bits, UNIT, 30e-9, 1e-9, GMB, GMB)


def test_lsb_is_two_units_over_gmb():
    assert ideal_dac().lsb() == pytest.approx(2 * UNIT / GMB)


def test_trim_offset_steps_one_lsb_a_code():
    dac = ideal_dac()
    offsets = model.trim_offset(dac, dac.bits, dac.half, np.array([63, 64, 65, 127]), False)
    lsb = dac.lsb()
    assert offsets == pytest.approx([-lsb, 0.0, lsb, 63 * lsb], abs=1e-12)


def test_half_cell_of_one_unit_lowers_the_offset_by_half_an_lsb():
    dac = ideal_dac()
    on = model.trim_offset(dac, dac.bits, dac.half, np.array([64]), True)
    assert on[0] == pytest.approx(-dac.lsb() / 2)


@pytest.mark.parametrize("steps, code, left", [(-10.3, 74, -0.3), (-10.7, 75, 0.3), (20.2, 44, 0.2)])
def test_search_rounds_to_the_nearest_code(steps, code, left):
    dac = ideal_dac()
    offset = np.array([steps * dac.lsb()])
    found = model.sar_search(offset, dac, dac.bits[None, :], np.array([dac.half]), 0.0, np.zeros((1, model.BITS)))
    assert found[0] == code
    assert model.residual(offset, dac, dac.bits[None, :], np.array([dac.half]), found)[0] == \
        pytest.approx(left * dac.lsb(), abs=1e-12)


def test_search_stops_at_the_ends_of_the_range():
    dac = ideal_dac()
    offset = np.array([-100 * dac.lsb(), 100 * dac.lsb()])
    found = model.sar_search(offset, dac, np.tile(dac.bits, (2, 1)), np.full(2, dac.half), 0.0,
                             np.zeros((2, model.BITS)))
    assert list(found) == [127, 0]


def test_comparator_threshold_moves_the_code():
    dac = ideal_dac()
    offset = np.array([-10.3 * dac.lsb()])
    found = model.sar_search(offset, dac, dac.bits[None, :], np.array([dac.half]), dac.lsb(),
                             np.zeros((1, model.BITS)))
    assert found[0] == 73


def test_drawn_currents_add_their_units():
    dac = ideal_dac()
    errors = np.zeros((1, 1 << model.BITS))
    errors[0, 1] = 0.1
    bits, half = model.drawn_currents(dac, errors)
    assert bits[0, 1] == pytest.approx(2 * UNIT * 1.05)
    assert bits[0, 0] == pytest.approx(UNIT)
    assert half[0] == pytest.approx(dac.half)


def test_unit_errors_from_threshold_and_beta():
    dac = ideal_dac()
    errors = model.unit_errors(dac, np.array([[1e-3]]), np.array([[0.01]]))
    assert errors[0, 0] == pytest.approx(-30e-9 * 1e-3 / 1e-9 + 0.01)


def test_major_carry_dnl_sigma():
    assert model.dnl_sigma(ideal_dac(), 0.02) == pytest.approx(0.02 * math.sqrt(127))


# ----------------------------------------------------------------------------
# Gain error
# ----------------------------------------------------------------------------

def test_follower_error_from_differential_gain_alone():
    assert model.follower_slope_error([1000.0], [-1000.0])[0] == pytest.approx(-1 / 1001)


def test_follower_error_with_common_mode_gain():
    assert model.follower_slope_error([1001.0], [-999.0])[0] == pytest.approx(1 / 1000)


def test_follower_error_fails_on_a_swapped_sign():
    with pytest.raises(model.ModelError):
        model.follower_slope_error([-1000.0], [1000.0])


def test_integrated_error_of_a_constant_slope():
    levels = np.array(model.LEVELS)
    error = model.integrate_error(levels, np.full(levels.size, 2e-3))
    assert error == pytest.approx(2e-3 * (levels - 0.6), abs=1e-12)
    assert model.gain_error_pct(levels, error) == pytest.approx(0.2, rel=1e-6)


# The slope changes between 0.6 and 0.7 V, so the upper end's figure is an average
@pytest.mark.parametrize("low, high, worst_pct", [(3e-3, 1e-3, 0.3), (1e-3, 3e-3, 0.8 / 3)])
def test_gain_error_takes_the_worse_end(low, high, worst_pct):
    levels = np.array(model.LEVELS)
    slope = np.where(levels <= 0.6, low, high)
    error = model.integrate_error(levels, slope)
    assert model.gain_error_pct(levels, error) == pytest.approx(worst_pct, rel=1e-6)


def test_input_side_error_signs():
    # 1 nA into the OTA's input drops 20 uV over 20 kOhm and lowers OUT
    assert model.input_side_error(1e-9, 0.0, 0.0, 0.0, 0.0) == pytest.approx(-20e-6)
    assert model.input_side_error(0.0, 0.0, 1e-9, 5e3, 0.0) == pytest.approx(25e-6)
    assert model.input_side_error(0.0, 1e-9, 0.0, 0.0, 5e3) == pytest.approx(5e-6)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_noise_fit_recovers_its_terms():
    frequency = np.logspace(1, 5, 41)
    white, flicker = model.fit_noise(frequency, 1e-16 + 1e-13 / frequency)
    assert white == pytest.approx(1e-16, rel=1e-6)
    assert flicker == pytest.approx(1e-13, rel=1e-6)


def test_band_noise_of_white_and_flicker():
    assert model.band_noise(1e-16, 0.0, 10, 100e3) == pytest.approx(math.sqrt(1e-16 * 99990))
    assert model.band_noise(0.0, 1e-13, 10, 100e3) == pytest.approx(math.sqrt(1e-13 * math.log(1e4)))


def test_noise_fit_fails_on_a_non_positive_density():
    with pytest.raises(model.ModelError):
        model.fit_noise(np.logspace(1, 5, 5), np.array([1e-16, 1e-16, 0.0, 1e-16, 1e-16]))


def test_thermal_density_of_20_kohm():
    assert math.sqrt(model.thermal_density(20e3, 27)) == pytest.approx(18.2e-9, rel=0.01)


# ----------------------------------------------------------------------------
# Netlists and simulation output
# ----------------------------------------------------------------------------

def test_ota_devices_by_their_nets():
    devices = model.ota_devices((CASES / "ota_extracted.spice").read_text())
    roles = sorted((d.role, d.side, d.name) for d in devices)
    assert roles == [("cascode", "foldn", "x5"), ("cascode", "foldp", "x4"),
                     ("mirror", "first", "x7"), ("mirror", "mirror", "x6"),
                     ("pair", "inn", "x1"), ("pair", "inp", "x0"),
                     ("sink", "foldn", "x3"), ("sink", "foldp", "x2")]
    assert next(d for d in devices if d.name == "x5").length == pytest.approx(6e-6)


def test_mirror_sources_with_swapped_ends():
    text = (CASES / "ota_extracted.spice").read_text()
    assert model.mirror_sources(text, model.ota_devices(text)) == {"mirror": "msrcp", "first": "msrcn"}


def test_ota_devices_fail_without_a_sink():
    text = (CASES / "ota_extracted.spice").read_text().replace("X3 vss vbn foldn vss", "X3 vss vbx foldn vss")
    with pytest.raises(model.ModelError):
        model.ota_devices(text)


def dac_text(units, odd=None):
    lines = [".subckt unamux_dac d0 d1 d2 d3 d4 d5 d6 half idac foldp foldn vdd vss"]
    for index in range(units):
        size = odd if index == 5 and odd else "w=1u l=15u"
        lines.append(f"xunit{index} bit idac vdd vdd sg13_lv_pmos {size}")
    lines.append("xmaster idac idac vdd vdd sg13_lv_pmos w=56u l=5u ng=4")
    return "\n".join(lines + [".ends unamux_dac"])


def test_dac_unit_size():
    assert model.dac_unit_size(dac_text(128)) == pytest.approx((1e-6, 15e-6))


@pytest.mark.parametrize("text", [dac_text(127), dac_text(128, odd="w=1u l=7.5u")])
def test_dac_unit_size_fails_on_a_missing_or_odd_unit(text):
    with pytest.raises(model.ModelError):
        model.dac_unit_size(text)


def test_comparator_sigma():
    mismatch = {"pmos": PMOS, "nmos": NMOS}
    sigma = model.comparator_sigma((CASES / "ota_extracted.spice").read_text(), mismatch)
    assert sigma == pytest.approx(math.sqrt(2) * 0.0039 / math.sqrt(3))


def test_read_points():
    points = model.read_points((CASES / "ngspice_points.log").read_text(),
                               {"0.60": ["v(out)", "i(vin)", "gain_inp"], "devices": ["v(out)"]})
    assert points["0.60"]["gain_inp"] == pytest.approx(4756.829)
    assert points["devices"]["@n.xota.x4.nsg13_lv_nmos[gm]"] == pytest.approx(4.090165e-6)


@pytest.mark.parametrize("needed", [{"0.70": ["v(out)"]}, {"0.60": ["i(vsinn)"]}])
def test_read_points_fails_on_a_missing_point_or_vector(needed):
    with pytest.raises(model.ModelError):
        model.read_points((CASES / "ngspice_points.log").read_text(), needed)


def test_read_points_fails_on_a_garbled_value():
    text = (CASES / "ngspice_points.log").read_text().replace("6.0012000000e-01\n", "6.00l2e-01\n", 1)
    with pytest.raises(model.ModelError):
        model.read_points(text, {"0.60": ["v(out)"]})


def test_simulator_needs_a_temperature_line(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text((CASES / "header.spice").read_text().replace(".temp 27\n", ""))
    with pytest.raises(model.ModelError):
        model.Simulator(tmp_path, header, CASES / "header.spice", 1.2, 3.3)


def test_simulator_fails_on_a_vector_that_is_not_there(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cells\n")
    sim = model.Simulator(tmp_path, CASES / "header.spice", empty, 1.2, 3.3, timeout=60)
    folder, output = sim.run("divider", 27, "r1 vdd mid 1k\nr2 mid 0 1k", "op\necho \"point op\"\nprint v(mid)")
    assert model.read_points(output, {"op": ["v(mid)"]})["op"]["v(mid)"] == pytest.approx(0.6)
    with pytest.raises(model.ModelError):
        sim.run("divider", 27, "r1 vdd mid 1k\nr2 mid 0 1k", "op\nprint v(nowhere)")
