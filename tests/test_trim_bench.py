"""Tests of the trim bench's bisection and calibration"""

import pytest

from benches import trim_bench


def step_at(threshold):
    return lambda electrons: electrons >= threshold


@pytest.mark.parametrize("threshold", [1234.0, 1999.0, 2001.0, 5432.0])
def test_bisection_finds_the_threshold(threshold):
    found, runs = trim_bench.bisect(step_at(threshold), 300.0, 6000.0, 10.0)
    assert abs(found - threshold) <= 10.0
    assert runs <= 12


def test_bisection_refuses_a_range_that_already_fires():
    with pytest.raises(ValueError):
        trim_bench.bisect(step_at(100.0), 300.0, 6000.0, 10.0)


def test_bisection_refuses_a_range_that_never_fires():
    with pytest.raises(ValueError):
        trim_bench.bisect(step_at(7000.0), 300.0, 6000.0, 10.0)


@pytest.mark.parametrize("low, high, resolution", [(6000.0, 300.0, 10.0), (300.0, 300.0, 10.0), (300.0, 6000.0, 0.0)])
def test_bisection_refuses_bad_limits(low, high, resolution):
    with pytest.raises(ValueError):
        trim_bench.bisect(step_at(2000.0), low, high, resolution)


def test_vcal_scales_with_the_ratio_of_steps():
    assert trim_bench.scaled_vcal(30e-3, 25e-3, 0.051) == pytest.approx(0.0612)
    assert trim_bench.scaled_vcal(25e-3, 30e-3, 0.051) == pytest.approx(0.0425)


@pytest.mark.parametrize("detector, inject", [(0.0, 25e-3), (25e-3, -1e-3)])
def test_vcal_refuses_a_step_of_the_wrong_sign(detector, inject):
    with pytest.raises(ValueError):
        trim_bench.scaled_vcal(detector, inject, 0.051)
