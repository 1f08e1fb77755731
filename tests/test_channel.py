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


def test_falling_edges_and_intervals():
    time, level = pulses([1e-6, 3e-6], width=100e-9)
    assert channel.falling_edges(time, level, 0.6) == pytest.approx([1.1e-6 - 0.5e-9, 3.1e-6 - 0.5e-9], abs=1e-12)
    intervals = channel.high_intervals(time, level, 0.6)
    assert [pytest.approx(pair, abs=1e-12) for pair in intervals] == [(1e-6 - 0.5e-9, 1.1e-6 - 0.5e-9), (3e-6 - 0.5e-9, 3.1e-6 - 0.5e-9)]


def test_an_interval_still_high_ends_at_infinity():
    time, level = pulses([9.5e-6], width=1e-6)
    assert channel.high_intervals(time, level, 0.6)[0][1] == np.inf


LOGIC_TEXT = "localparam logic [15:0] AZ_CYCLES = 16'd10;\n    localparam logic [15:0] QUIET_CYCLES   = 16'd15;\n"


def test_quiet_window_is_read_in_cycles():
    assert channel.quiet_window(LOGIC_TEXT) == pytest.approx(150e-9)


@pytest.mark.parametrize("text", ["", "localparam logic [15:0] AZ_CYCLES = 16'd10;", LOGIC_TEXT + LOGIC_TEXT,
                                  "localparam logic [15:0] QUIET_CYCLES = 16'dx;"])
def test_quiet_window_missing_twice_or_garbled_fails(text):
    with pytest.raises(ValueError):
        channel.quiet_window(text)


# Reference arm and az intervals: a priming auto-zero and a pause, then holds of 1 us ended by auto-zeros
ARM = [(0.2e-6, 0.5e-6), (0.65e-6, 1.68e-6), (1.83e-6, 2.86e-6), (3.01e-6, np.inf)]
AZ = [(0.06e-6, 0.16e-6), (0.51e-6, 0.61e-6), (1.69e-6, 1.79e-6), (2.87e-6, 2.97e-6)]


def test_schedule_takes_the_holds_after_the_priming_auto_zero():
    schedule = channel.Schedule(ARM, AZ, 100)
    assert schedule.start == 0.65e-6
    assert schedule.lag == pytest.approx(0.03e-6)
    assert schedule.zero == pytest.approx((0.01e-6, 0.11e-6))
    assert schedule.rearm == pytest.approx(0.15e-6)
    assert schedule.fall(100) == pytest.approx(1.68e-6)
    assert schedule.rise(100, 1) == pytest.approx(1.83e-6)
    assert schedule.fall(100, 1) == pytest.approx(2.86e-6)
    assert schedule.rise(100, 2) == pytest.approx(3.01e-6)
    assert schedule.fall(300) == pytest.approx(0.65e-6 + 3.03e-6)
    assert schedule.rise(300, 2) == pytest.approx(0.65e-6 + 2 * 3.03e-6 + 2 * 0.15e-6)


@pytest.mark.parametrize("arm, az", [(ARM[:2], AZ), (ARM, AZ[:2]), (ARM, [AZ[0], AZ[1], AZ[2], (1.72e-6, 1.75e-6)]),
                                     ([(0.65e-6, 1.68e-6), (1.7e-6, 2.8e-6)], AZ)])
def test_schedule_fails_on_missing_or_disordered_intervals(arm, az):
    with pytest.raises(ValueError):
        channel.Schedule(arm, az, 100)


def test_before_fall_cases_sit_where_they_are_asked():
    schedule = channel.Schedule(ARM, AZ, 100)
    events, again = channel.before_fall_events(schedule, 150e-9)
    planned = schedule.fall(channel.BEFORE_HOLD) - 150e-9
    assert again == pytest.approx(round((planned + channel.RESET_AFTER) / 10e-9) * 10e-9)
    assert events[0][:2] == (pytest.approx(planned - 100e-9), channel.PROBE)
    assert events[2][0] == pytest.approx(again + planned - 30e-9)
    assert [wanted for *_, wanted in events] == [1, 1, 1, 1]
    assert [time for time, *_ in events] == sorted(time for time, *_ in events)


def test_az_case_lands_inside_the_auto_zero():
    schedule = channel.Schedule(ARM, AZ, 100)
    events = channel.az_events(schedule)
    fall = schedule.fall(channel.AZ_HOLD)
    assert fall + 0.01e-6 < events[0][0] < events[0][0] + 10e-9 < fall + 0.11e-6
    assert schedule.rise(channel.AZ_HOLD, 1) < events[1][0] < schedule.fall(channel.AZ_HOLD, 1) - channel.WINDOW
    assert events[2][0] > schedule.rise(channel.AZ_HOLD, 2)
    assert [wanted for *_, wanted in events] == [None, None, 1]


def test_sequence_errors_count_only_the_wanted_cases_and_false_hits():
    events = [(1e-6, 4000, 1), (2e-6, 25000, None), (3e-6, 2500, None), (4e-6, 2500, 1)]
    edges = [1e-6 + 60e-9, 2e-6 + 50e-9, 5e-6]
    errors, counts, notes = channel.sequence_errors(edges, events)
    assert counts == [1, 1, 0, 0]
    assert errors == 2, notes
