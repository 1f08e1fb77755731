"""Tests of the s-curve fitter"""

import numpy as np
import pytest
from scipy.special import ndtr

from model.scurve import FitError, fit, reversal


def test_fits_a_known_error_function():
    charge = np.linspace(1500, 2500, 21)
    centre, width, direction = fit(charge, ndtr((charge - 2030) / 120))
    assert centre == pytest.approx(2030, abs=0.5)
    assert width == pytest.approx(120, rel=0.01)
    assert direction == 1


def test_width_is_not_off_by_two():
    charge = np.linspace(1500, 2500, 41)
    _, narrow, _ = fit(charge, ndtr((charge - 2000) / 60))
    _, wide, _ = fit(charge, ndtr((charge - 2000) / 120))
    assert wide / narrow == pytest.approx(2, rel=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_codes_in_both_orders_give_one_answer(order):
    codes = np.arange(32)[::order]
    fractions = ndtr(-(codes - 17.3) / 1.6)
    centre, width, direction = fit(codes, fractions)
    assert centre == pytest.approx(17.3, abs=0.02)
    assert width == pytest.approx(1.6, rel=0.02)
    assert direction == -1


def test_shuffled_points_give_the_sorted_answer():
    charge = np.linspace(1000, 3000, 30)
    fractions = ndtr((charge - 1900) / 200)
    shuffle = np.random.default_rng(3).permutation(charge.size)
    assert fit(charge[shuffle], fractions[shuffle])[0] == pytest.approx(fit(charge, fractions)[0], abs=1e-6)


def test_trials_weight_the_points():
    charge = np.linspace(1600, 2400, 9)
    fractions = np.round(ndtr((charge - 2000) / 100) * 64) / 64
    centre, _, _ = fit(charge, fractions, trials=64)
    assert centre == pytest.approx(2000, abs=10)


@pytest.mark.parametrize("points, fractions", [
    ([], []),
    ([1, 2], [0.1, 0.9]),
    ([1, 2, 3], [0.1, 0.5]),
    ([1, 2, 3], [0.1, float("nan"), 0.9]),
    ([1, 2, 3], [0.1, 0.5, 1.5]),
    ([1, 1, 3], [0.1, 0.5, 0.9]),
    ([1, 2, 3], [0.1, 0.2, 0.3]),
    ([[1, 2, 3]], [[0.1, 0.5, 0.9]]),
])
def test_empty_or_garbled_input_fails(points, fractions):
    with pytest.raises(FitError):
        fit(points, fractions)


def test_text_fails():
    with pytest.raises(ValueError):
        fit(["a", "b", "c"], [0.1, 0.5, 0.9])


def test_trials_must_be_positive():
    with pytest.raises(FitError):
        fit([1, 2, 3], [0.1, 0.5, 0.9], trials=[1, 0, 1])


@pytest.mark.parametrize("fractions", [
    [0.95, 0.7, 0.3, 0.05, 0.3, 0.7, 0.9],
    [0.05, 0.3, 0.7, 0.95, 0.7, 0.3, 0.1],
    [0.02, 0.1, 0.9, 0.98, 0.4, 0.95, 0.99],
])
@pytest.mark.parametrize("trials", [None, 64])
def test_a_curve_that_turns_back_fails(fractions, trials):
    points = np.linspace(1600, 2400, len(fractions))
    with pytest.raises(FitError, match="monotonic"):
        fit(points, fractions, trials)
    shuffle = np.random.default_rng(5).permutation(len(points))
    with pytest.raises(FitError, match="monotonic"):
        fit(points[shuffle], np.asarray(fractions)[shuffle], trials)


def test_reversal_is_measured_against_the_direction():
    assert reversal(np.array([0.1, 0.6, 0.4, 0.9]), None) == pytest.approx(0.2)
    assert reversal(np.array([0.9, 0.4, 0.6, 0.1]), None) == pytest.approx(0.2)
    assert reversal(np.array([0.1, 0.4, 0.6, 0.9]), None) == 0.0


def test_a_dip_within_the_noise_of_its_trials_passes():
    # 0.45 after 0.55 at 64 trials each is 1.1 sigmas back; taken as exact it is refused
    points = np.array([1800.0, 1900.0, 1950.0, 2000.0, 2100.0, 2200.0])
    fractions = np.array([0.05, 0.3, 0.55, 0.45, 0.8, 0.97])
    assert reversal(fractions, np.full(6, 64.0)) == 0.0
    assert 1900 < fit(points, fractions, 64)[0] < 2100
    with pytest.raises(FitError, match="monotonic"):
        fit(points, fractions)


def test_noisy_scans_of_a_monotonic_curve_pass():
    rng = np.random.default_rng(7)
    charge = np.linspace(1500, 2500, 25)
    for _ in range(50):
        hits = rng.binomial(64, ndtr((charge - 2000) / 120)) / 64
        assert fit(charge, hits, 64)[0] == pytest.approx(2000, abs=60)
