"""Tests of the channel bench's hit counting"""

import numpy as np
import pytest

from benches import channel


def pulses(starts, width=50e-9, step=1e-9, end=10e-6):
    time = np.arange(0, end, step)
    level = np.zeros_like(time)
    for start in starts:
        level[(time >= start) & (time < start + width)] = 1.2
    return time, level


def above_2000(electrons):
    return electrons > 2000


def test_edges_are_found_where_they_cross():
    time, level = pulses([1e-6, 3e-6])
    edges = channel.rising_edges(time, level, 0.6)
    assert edges == pytest.approx([1e-6 - 0.5e-9, 3e-6 - 0.5e-9], abs=1e-12)


def test_falling_edges_are_not_counted():
    time = np.array([0, 1e-9, 2e-9, 3e-9])
    assert channel.rising_edges(time, [1.2, 1.2, 0, 0], 0.6).size == 0


def test_clean_run_has_no_errors():
    events = [(1e-6, 1500), (2e-6, 2500), (4e-6, 25000)]
    edges = channel.rising_edges(*pulses([2e-6 + 40e-9, 4e-6 + 30e-9]), 0.6)
    errors, delays, notes = channel.judge(edges, events, above_2000)
    assert errors == 0 and notes == []
    assert [electrons for electrons, _ in delays] == [2500, 25000]
    assert delays[1][1] == pytest.approx(30e-9 - 0.5e-9 - 0.5e-9, abs=1e-12)


def test_missed_false_and_merged_hits_count():
    events = [(1e-6, 1500), (2e-6, 2500), (4e-6, 25000), (5e-6, 2500)]
    edges = [1e-6 + 30e-9, 4e-6 + 30e-9, 4e-6 + 200e-9, 8e-6]
    errors, _, notes = channel.judge(edges, events, above_2000)
    assert errors == 5, notes


def test_timing_picks_the_worst_in_either_order():
    delays = [(4000, 60e-9), (25000, 20e-9), (4000, 70e-9), (25000, 25e-9)]
    assert channel.timing(delays, 4000, 25000) == pytest.approx((25e-9, 50e-9))
    assert channel.timing(delays[::-1], 4000, 25000) == pytest.approx((25e-9, 50e-9))


def test_timing_needs_both_charges():
    with pytest.raises(ValueError):
        channel.timing([(25000, 20e-9)], 4000, 25000)


@pytest.mark.parametrize("time, level", [([], []), ([0.0], [1.0]), ([1.0, 0.0], [0.0, 1.0]), ([0.0, 1.0, 2.0], [0.0, 1.0])])
def test_bad_waveforms_fail(time, level):
    with pytest.raises(ValueError):
        channel.rising_edges(time, level, 0.6)


def test_no_events_fails():
    with pytest.raises(ValueError):
        channel.judge([], [], above_2000)


def test_expected_outcomes_of_the_bench_charges():
    assert not channel.above_threshold(1500)
    assert channel.above_threshold(2500) and channel.above_threshold(25000)


def test_a_charge_near_threshold_is_refused():
    with pytest.raises(ValueError):
        channel.above_threshold(2000)


def test_the_event_plan_fits_the_longest_run():
    assert channel.EVENTS == sorted(channel.EVENTS)
    assert any(electrons == channel.SMALL for _, electrons in channel.EVENTS)
    assert any(electrons == channel.LARGE for _, electrons in channel.EVENTS)
    for (first, _), (second, _) in zip(channel.EVENTS, channel.EVENTS[1:]):
        assert second - first >= channel.WINDOW
