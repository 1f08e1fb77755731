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


def recording(threshold):
    calls = []

    def fires(electrons):
        calls.append(electrons)
        return electrons >= threshold
    return fires, calls


def test_a_right_guess_simulates_both_of_its_ends_first():
    fires, calls = recording(1971.0)
    found, runs = trim_bench.bisect(fires, 1915.0, 2020.0, 10.0, (300.0, 6000.0))
    assert calls[:2] == [1915.0, 2020.0]
    assert abs(found - 1971.0) <= 5.0
    # 105 e closes to 10 e in four halvings
    assert runs == len(calls) == 6


@pytest.mark.parametrize("threshold", [1500.0, 1914.0, 2021.0, 4500.0])
def test_a_wrong_end_of_the_guess_falls_back_to_the_full_range(threshold):
    fires, calls = recording(threshold)
    found, runs = trim_bench.bisect(fires, 1915.0, 2020.0, 10.0, (300.0, 6000.0))
    assert abs(found - threshold) <= 5.0
    assert (300.0 in calls) == (threshold < 1915.0) and (6000.0 in calls) == (threshold > 2020.0)
    assert runs == len(calls) <= 14


def test_the_fall_back_keeps_the_end_that_was_right():
    fires, calls = recording(1900.0)
    low, high, _ = trim_bench.narrow(fires, 1915.0, 2020.0, 10.0, (300.0, 6000.0))
    assert calls[:2] == [1915.0, 300.0]
    assert 2020.0 not in calls
    assert low < 1900.0 <= high and high - low <= 10.0


@pytest.mark.parametrize("threshold", [200.0, 7000.0])
def test_a_threshold_outside_the_full_range_fails(threshold):
    with pytest.raises(ValueError):
        trim_bench.bisect(step_at(threshold), 1915.0, 2020.0, 10.0, (300.0, 6000.0))


def test_a_wrong_guess_without_a_full_range_fails():
    with pytest.raises(ValueError):
        trim_bench.bisect(step_at(1500.0), 1915.0, 2020.0, 10.0)


def test_a_guess_outside_the_full_range_fails():
    with pytest.raises(ValueError):
        trim_bench.bisect(step_at(2000.0), 200.0, 2020.0, 10.0, (300.0, 6000.0))


def test_the_bisection_stops_at_its_run_limit():
    with pytest.raises(ValueError, match="runs"):
        trim_bench.narrow(step_at(2000.0), 300.0, 6000.0, 1e-3, limit=12)


class Channel:
    """A channel that answers every run with the figures given, and keeps the control lines."""

    vddd = 1.2

    def __init__(self, **figures):
        self.figures, self.controls = figures, []

    def run(self, name, parameters, elements, control):
        self.controls.append(control)
        return self.figures, {}


@pytest.mark.parametrize("peak, fired", [(1.2, True), (0.05, False)])
def test_a_hit_run_stops_at_the_hit(peak, fired):
    channel = Channel(hit_idle=0.0, hit_peak=peak)
    assert trim_bench.fires(channel, 20, 1990.0) is fired
    control = channel.controls[0]
    stop = [index for index, line in enumerate(control) if line.startswith("stop when v(hit) > 0.6")]
    tran = [index for index, line in enumerate(control) if line.startswith("tran ")]
    assert len(stop) == 1 and stop[0] < tran[0]
    assert f"time > {trim_bench.HIT_AT}" in control[stop[0]]


def test_a_hit_run_with_the_line_high_before_the_charge_fails():
    with pytest.raises(trim_bench.rig.SimulationError):
        trim_bench.fires(Channel(hit_idle=1.2, hit_peak=1.2), 20, 1990.0)


def test_a_hit_run_without_its_peak_fails():
    with pytest.raises(trim_bench.spice_io.ReadError):
        trim_bench.fires(Channel(hit_idle=0.0), 20, 1990.0)


def search_figures(code, done=1.2, stop_at=9.8e-6):
    figures = {"done_at": 9.7e-6, "stop_at": stop_at, "done_v": done, "low_v": 0.0, "high_v": 0.0}
    figures.update({f"trim{bit}_v": 1.2 * (code >> bit & 1) for bit in range(5)})
    return figures


@pytest.mark.parametrize("code", [20, 11])
def test_the_search_reads_the_code_where_it_stopped(code):
    channel = Channel(**search_figures(code))
    assert trim_bench.search(channel, 0.03) == (code, 9.7e-6)
    control = channel.controls[0]
    stop = next(index for index, line in enumerate(control) if line.startswith("stop when v(done) > 0.6"))
    assert "v(az) > 0.6" in control[stop]
    assert stop < next(index for index, line in enumerate(control) if line.startswith("tran "))
    assert control.index("resume") > control.index("stop when time > $&settle_at")


@pytest.mark.parametrize("figures", [search_figures(20, done=0.0), search_figures(20, stop_at=trim_bench.SEARCH_TIME),
                                     {key: value for key, value in search_figures(20).items() if key != "trim3_v"}])
def test_a_search_that_did_not_finish_or_set_its_code_fails(figures):
    with pytest.raises((trim_bench.rig.SimulationError, trim_bench.spice_io.ReadError)):
        trim_bench.search(Channel(**figures), 0.03)


def test_the_found_code_guess_holds_a_threshold_a_step_below_the_reference():
    low, high = trim_bench.found_guess()
    assert low < 2000.0 - trim_bench.STEP_RANGE[1] and 2000.0 < high < 2100.0


def test_extrapolated_guesses_run_the_right_way_from_either_side():
    # Thresholds fall as the code rises: code 0 lies above the known threshold, code 31 below it
    low, high = trim_bench.extrapolated_guess(1980.0, 20, 0)
    assert low < 1980.0 + 20 * 57 < 1980.0 + 20 * 76 < high
    assert high - low == pytest.approx(20 * 30 + 2 * trim_bench.GUESS_MARGIN)
    low, high = trim_bench.extrapolated_guess(1980.0, 20, 31)
    assert low < 1980.0 - 11 * 76 < 1980.0 - 11 * 57 < high < 1980.0



def test_a_guess_is_cut_to_the_full_range():
    assert trim_bench.extrapolated_guess(5400.0, 10, 0) == pytest.approx((5860.0, 6000.0))
    assert trim_bench.extrapolated_guess(5900.0, 10, 0) == trim_bench.FULL_RANGE
    assert trim_bench.inside(7000.0, 8000.0) == trim_bench.FULL_RANGE
