"""Tests of the threshold model"""

import json
from pathlib import Path

import numpy as np
import pytest

from model import pixel
from model.pixel import Parameter, Parameters

ROOT = Path(__file__).resolve().parents[1]


def parameters(**changes):
    values = dict(corner="typical",
                  gain_amp=Parameter(16e-6, "V/e", "test"), gain_sf=Parameter(14e-6, "V/e", "test"),
                  gain_node=Parameter(7e-6, "V/e", "test"), step_arm=Parameter(40e-3, "V", "test"),
                  step_az=Parameter(-2e-3, "V", "test"), unit_step=Parameter(0.84e-3, "V", "test"),
                  trip=Parameter(-1e-3, "V", "test"), trip_step=Parameter(0.0, "V", "test"), injection_scale=Parameter(1.0, "", "test"),
                  noise=Parameter(150.0, "e", "test"),
                  capacitors={name: Parameter(0.0, "relative sigma", "test")
                              for name in ["cf", "cinj", "cac", "cth", *(f"trim{bit}" for bit in range(5))]},
                  sensitivities={})
    values.update(changes)
    return Parameters(**values)


def test_threshold_equations():
    p = parameters()
    assert pixel.threshold_before_trim(p) == pytest.approx((40e-3 - 2e-3 - 1e-3) / 14e-6)
    assert pixel.trim_step(p) == pytest.approx(60.0)
    assert pixel.threshold(p, 31) == pytest.approx(pixel.threshold_before_trim(p) - 31 * 60.0)


def test_the_dynamic_trip_adds_to_the_step():
    p = parameters(trip_step=Parameter(0.07e-3, "V", "test"))
    assert pixel.trim_step(p) == pytest.approx(65.0)
    pop = pixel.population(p, 5, 1)
    assert np.allclose(pop.thresholds, pixel.threshold(p, np.arange(32)))


def test_threshold_falls_as_the_code_rises():
    thresholds = pixel.threshold(parameters(), np.arange(32))
    assert np.all(np.diff(thresholds) < 0)


def test_s_curve_is_half_at_the_threshold_and_rises_with_charge():
    assert pixel.fire_probability(2000, 2000, 100) == pytest.approx(0.5)
    assert pixel.fire_probability(2100, 2000, 100) == pytest.approx(0.8413, abs=1e-4)
    assert pixel.fire_probability(1900, 2000, 100) == pytest.approx(0.1587, abs=1e-4)


def test_half_code_is_the_lowest_code_at_or_below_the_charge():
    thresholds = 2950 - 60.0 * np.arange(32)
    assert pixel.half_code(thresholds, 2000)[0] == 16
    assert pixel.half_code(thresholds, 2950)[0] == 0
    assert pixel.half_code(thresholds, 1000)[0] == 31


@pytest.mark.parametrize("offset", [0.0, 10.0, 30.0, 59.0])
def test_a_quiet_search_finds_the_half_code(offset):
    thresholds = np.stack([3000 - 60.0 * np.arange(32) - offset - 7.0 * pixel_index for pixel_index in range(40)])
    rng = np.random.default_rng(1)
    codes, low, high = pixel.search(thresholds, 2000.0, 1e-3, 1, rng)
    assert np.array_equal(codes, pixel.half_code(thresholds, 2000.0))
    assert not low.any() and not high.any()


def test_the_search_flags_both_ends():
    rng = np.random.default_rng(1)
    thresholds = np.stack([1800 - 60.0 * np.arange(32), 5000 - 60.0 * np.arange(32)])
    codes, low, high = pixel.search(thresholds, 2000.0, 1e-3, 1, rng)
    assert list(codes) == [0, 31] and list(low) == [True, False] and list(high) == [False, True]


def test_a_noisy_search_lands_within_a_code():
    # Code 16 fires 62 % of the time and code 15 38 %, so a 32-shot majority keeps code 16 in
    # about 0.94 x 0.89 of the searches
    thresholds = np.tile(2930 - 60.0 * np.arange(32), (2000, 1))
    codes, _, _ = pixel.search(thresholds, 2000.0, 100.0, 32, np.random.default_rng(2))
    assert set(np.unique(codes)) <= {15, 16, 17}
    assert 0.78 < np.mean(codes == 16) < 0.9


def test_the_search_needs_an_injection():
    with pytest.raises(ValueError):
        pixel.search(np.zeros((1, 32)), 2000.0, 100.0, 0, np.random.default_rng(1))


def test_a_population_without_mismatch_is_the_nominal_pixel():
    p = parameters()
    pop = pixel.population(p, 100, 1)
    assert np.allclose(pop.thresholds, pixel.threshold(p, np.arange(32)))
    assert np.allclose(pop.injection, 2000.0)


def test_threshold_step_mismatch_spreads_code_0_by_its_share():
    p = parameters()
    p.capacitors["cth"] = Parameter(0.01, "relative sigma", "test")
    pop = pixel.population(p, 20000, 1)
    expected = 40e-3 * 0.01 / 14e-6
    assert np.std(pop.thresholds[:, 0]) == pytest.approx(expected, rel=0.03)


def test_feedback_mismatch_scales_the_threshold_up():
    p = parameters()
    p.capacitors["cf"] = Parameter(0.01, "relative sigma", "test")
    pop = pixel.population(p, 20000, 1)
    larger = pop.sources["cf"] > 0
    nominal = pixel.threshold(p, 0)
    assert np.all(pop.thresholds[larger, 0] > nominal)
    assert np.std(pop.thresholds[:, 0]) == pytest.approx(0.01 * nominal, rel=0.03)


def test_device_sensitivities_add_in_quadrature():
    p = parameters(sensitivities={"a": Parameter(30.0, "e per sigma", "test"), "b": Parameter(-40.0, "e per sigma", "test")})
    pop = pixel.population(p, 20000, 1)
    assert np.std(pop.thresholds[:, 16]) == pytest.approx(50.0, rel=0.03)


def test_trim_narrows_the_spread():
    p = parameters(sensitivities={"a": Parameter(100.0, "e per sigma", "test")})
    pop = pixel.population(p, 5000, 1)
    _, trimmed, outside = pixel.trim(pop, 150.0, 32, 1)
    assert np.std(trimmed) < 0.5 * np.std(pop.thresholds[:, 16])
    assert not outside.any()


def test_capacitor_sigma_follows_the_kit_figure():
    assert pixel.relative_sigma(1, 2.0, 2.0) == pytest.approx(0.005)
    assert pixel.relative_sigma(4, 2.0, 2.0) == pytest.approx(0.0025)
    with pytest.raises(ValueError):
        pixel.relative_sigma(0, 2.0, 2.0)


def test_device_sigma_follows_the_kit_figure():
    assert pixel.threshold_sigma("nmos", 1.0, 1.0) == pytest.approx(3.9e-3)
    assert pixel.threshold_sigma("pmos", 4.0, 1.0) == pytest.approx(1.1e-3)
    assert pixel.threshold_sigma("nmos", 1.0, 1.0, 4) == pytest.approx(1.95e-3)
    with pytest.raises(ValueError):
        pixel.threshold_sigma("nokit", 1.0, 1.0)


def test_parameters_survive_a_round_trip(tmp_path):
    p = parameters(sensitivities={"switch": Parameter(3.0, "e per sigma", "test")})
    p.save(tmp_path / "p.json", "test")
    assert Parameters.load(tmp_path / "p.json") == p


@pytest.mark.parametrize("damage", ["drop", "negative", "text"])
def test_damaged_parameters_fail(tmp_path, damage):
    parameters().save(tmp_path / "p.json", "test")
    data = json.loads((tmp_path / "p.json").read_text())
    if damage == "drop":
        del data["trip"]
    elif damage == "negative":
        data["gain_sf"]["value"] = -1e-6
    else:
        data["noise"]["value"] = "wide"
    (tmp_path / "p.json").write_text(json.dumps(data))
    with pytest.raises((TypeError, ValueError)):
        Parameters.load(tmp_path / "p.json")


def test_a_stronger_injection_trims_to_a_higher_detector_threshold():
    p = parameters(injection_scale=Parameter(1.025, "", "test"))
    assert pixel.pixel_injection(p) == pytest.approx(2050.0)
    pop = pixel.population(p, 10, 1)
    assert np.allclose(pop.injection, 2050.0)
    codes, trimmed, _ = pixel.trim(pop, 1e-3, 1, 1)
    assert np.all(trimmed <= 2050.0) and np.all(trimmed > 2050.0 - 60.0)


SLIPPED = [1, 2, 4, 24, 0]


def test_a_code_switches_the_units_of_its_bits():
    assert list(pixel.switched_units(pixel.BINARY_UNITS, np.arange(32))) == list(range(32))
    assert list(pixel.switched_units(SLIPPED, [7, 8, 15, 16, 31])) == [7, 24, 31, 0, 31]


def test_the_threshold_follows_the_units_of_the_listing():
    p = parameters(trim_units=SLIPPED)
    assert pixel.threshold(p, 16) == pytest.approx(pixel.threshold_before_trim(p))
    assert pixel.threshold(p, 8) == pytest.approx(pixel.threshold_before_trim(p) - 24 * 60.0)
    assert pixel.threshold(p, 31) == pytest.approx(pixel.threshold(parameters(), 31))
    pop = pixel.population(p, 5, 1)
    assert np.allclose(pop.thresholds, pixel.threshold(p, np.arange(32)))


def test_the_mean_step_follows_the_units_switched_at_code_31():
    assert pixel.trim_step(parameters(trim_units=[1, 2, 4, 8, 15])) == pytest.approx(60.0 * 30 / 31)
    p = parameters(trim_units=[1, 2, 4, 8, 16], trip_step=Parameter(0.07e-3, "V", "test"))
    assert pixel.threshold(p, 31) == pytest.approx(pixel.threshold_before_trim(p) - 31 * 65.0)


def test_step_error_of_the_drawn_and_a_slipped_array():
    assert pixel.step_error(pixel.BINARY_UNITS) == 0.0
    # Bit 3's plate with bit 4's 16 units: code 15 switches 31 units and code 16 none
    assert pixel.step_error(SLIPPED) == pytest.approx(32.0)
    # One unit short on bit 4: the mean step is 30/31 unit, and code 15 to 16 does not step
    assert pixel.step_error([1, 2, 4, 8, 15]) == pytest.approx(1.0)
    # Four units over on bit 4: code 15 to 16 steps by 5 units against a mean of 35/31
    assert pixel.step_error([1, 2, 4, 8, 20]) == pytest.approx((5 - 35 / 31) / (35 / 31))
    with pytest.raises(ValueError):
        pixel.step_error([0, 0, 0, 0, 0])


def test_old_parameter_files_give_the_units_that_their_capacitors_name(tmp_path):
    p = parameters()
    p.capacitors = {f"trim{bit}": Parameter(0.005, "relative sigma", f"kit cap_cmim mismatch, {count} units of 2 x 2 um in the listing")
                    for bit, count in enumerate(SLIPPED)}
    p.capacitors["trim4"] = Parameter(0.0, "relative sigma", "no unit on this plate in the listing")
    p.save(tmp_path / "p.json", "test")
    data = json.loads((tmp_path / "p.json").read_text())
    del data["trim_units"]
    (tmp_path / "p.json").write_text(json.dumps(data))
    assert Parameters.load(tmp_path / "p.json").trim_units == SLIPPED
    data["capacitors"]["trim2"]["source"] = "test"
    (tmp_path / "p.json").write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Parameters.load(tmp_path / "p.json")


@pytest.mark.parametrize("units", [[1, 2, 4, 8], [1, 2, 4, 8, -16], [1, 2, 4, 8, 16.0], [0, 0, 0, 0, 0], "binary"])
def test_garbled_unit_counts_fail(units):
    with pytest.raises(ValueError):
        parameters(trim_units=units).check()


def test_committed_parameters_name_the_drawn_array():
    for corner in ("typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot"):
        assert Parameters.load(ROOT / "model" / "parameters" / f"{corner}.json").trim_units == list(pixel.BINARY_UNITS)
