"""Hit counting and timing of the channel bench"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from benches import rig, spice_io, trim_bench

WINDOW = 600e-9
EDGE = 0.5e-9


def rising_edges(time, level, threshold):
    """Times at which level crosses threshold going up, interpolated."""
    time, level = np.asarray(time, float), np.asarray(level, float)
    if time.size < 2 or time.shape != level.shape or np.any(np.diff(time) < 0):
        raise ValueError("a waveform needs two or more points in time order")
    above = level > threshold
    crossings = np.nonzero(~above[:-1] & above[1:])[0]
    start, end = time[crossings], time[crossings + 1]
    low, high = level[crossings], level[crossings + 1]
    return start + (threshold - low) / (high - low) * (end - start)


def falling_edges(time, level, threshold):
    """Times at which level crosses threshold going down, interpolated."""
    time, level = np.asarray(time, float), np.asarray(level, float)
    return rising_edges(time, -level, -threshold)


def high_intervals(time, level, threshold):
    """(rise, fall) of every stretch above threshold that starts inside the waveform. A stretch still
    high at the end falls at infinity."""
    rises = rising_edges(time, level, threshold)
    falls = falling_edges(time, level, threshold)
    intervals = []
    for rise in rises:
        later = falls[falls > rise]
        intervals.append((float(rise), float(later[0]) if later.size else np.inf))
    return intervals


def count_hits(edges, events):
    """The hits within WINDOW after each event's time, and the edges that follow no event."""
    if not events:
        raise ValueError("the bench needs events")
    edges = np.asarray(edges, float)
    used = np.zeros(edges.size, bool)
    counts = []
    for time, *_ in events:
        inside = (edges >= time) & (edges < time + WINDOW)
        used |= inside
        counts.append(edges[inside])
    return counts, edges[~used]


def judge(edges, events, fires):
    """Errors, and the delay of each firing event. events are (time, electrons); fires(electrons) says
    whether that charge must give exactly one hit."""
    counts, false = count_hits(edges, events)
    errors, delays, notes = 0, [], []
    for (time, electrons), found in zip(events, counts):
        wanted = 1 if fires(electrons) else 0
        if found.size != wanted:
            errors += 1
            notes.append(f"{electrons:g} e at {time * 1e6:.3f} us gave {found.size} hits, not {wanted}")
        if found.size:
            delays.append((electrons, found[0] - time - EDGE))
    for edge in false:
        errors += 1
        notes.append(f"false hit at {edge * 1e6:.3f} us")
    return errors, delays, notes


def timing(delays, small, large):
    """Worst delay of the large hits, and the walk from the small to the large hits."""
    small_delays = [delay for electrons, delay in delays if electrons == small]
    large_delays = [delay for electrons, delay in delays if electrons == large]
    if not small_delays or not large_delays:
        raise ValueError(f"the bench needs a hit of {small:g} e and of {large:g} e that fired")
    return max(large_delays), max(small_delays) - min(large_delays)


# Events at the found code, in seconds from the start of the first hold after reset, and their charges
FIRST_HOLD = 0.581e-6
HOLD_CYCLES = 500
EVENTS = [(0.5e-6, 1500), (1.2e-6, 2500), (2.0e-6, 4000), (3.0e-6, 4000), (4.8e-6, 25000), (9.6e-6, 2500)]
TAIL = 0.8e-6
LONGEST = 25e-6
SMALL, LARGE = 4000, 25000


def above_threshold(electrons):
    """Charges that must fire a pixel trimmed to 2000 e, and those that must not."""
    if 1800 < electrons < 2300:
        raise ValueError(f"{electrons:g} e lies too near the trimmed threshold to expect either outcome")
    return electrons >= 2300


# Hit sequences at the auto-zero, in load mode at the found code, each case from a reset of the
# logic: charges before a scheduled arm fall at 0 nA, and during an auto-zero and of 100 ke at
# 1.2 nA, where the amplifier recovers slowest. A scheduled arm fall is the end of a hold, where the logic starts its quiet window. The
# schedule comes from a short reference run and grows with the hold by one clock a cycle.
REFERENCE_HOLD = 100
REFERENCE_STOP = 4.5e-6
BEFORE_HOLD = 300
BEFORE_FALL = (100e-9, 30e-9)
PROBE = 4000
FOLLOW = 2500
NEXT_HOLD_AT = 2.5e-6
RESET_AFTER = 3.2e-6
AZ_HOLD = 450
AZ_CHARGE = 25000
LOST_AT = 3.6e-6
SEEN_AT = 0.4e-6
LARGE_HOLD = 1000
LARGE_CHARGE = 100000
LARGE_AT = 0.3e-6
AFTER_LARGE_AT = 8.5e-6
CLOCK = 10e-9
LOGIC = Path(__file__).resolve().parents[1] / "rtl" / "trim_search.sv"


def quiet_window(text):
    """The logic's quiet window before arm falls, in seconds, from its localparam in clock cycles."""
    found = re.findall(r"localparam\s+logic\s*\[[^]]*\]\s*QUIET_CYCLES\s*=\s*\d*'d(\d+)\s*;", text)
    if len(found) != 1:
        raise ValueError("the trim logic states no single QUIET_CYCLES")
    return int(found[0]) * CLOCK


class Schedule:
    """The logic's times after a reset in load mode, from the arm and az intervals of an undisturbed
    run at a short hold: the first hold's start, the lag of a hold's fall behind its count, and the
    auto-zero and the next arm rise after a fall."""

    def __init__(self, arm, az, hold):
        holds = [interval for interval in arm if interval[1] - interval[0] > 0.5 * hold * CLOCK]
        if len(holds) < 2:
            raise ValueError(f"the reference run shows {len(holds)} holds, not two or more")
        (self.start, fall), (rearm, _) = holds[:2]
        zero = [interval for interval in az if fall < interval[0] < rearm]
        if len(zero) != 1:
            raise ValueError(f"{len(zero)} auto-zeros lie between the first two holds, not one")
        self.lag = fall - self.start - hold * CLOCK
        self.zero = (zero[0][0] - fall, zero[0][1] - fall)
        self.rearm = rearm - fall
        if not (0 <= self.lag < 1e-6 and 0 < self.zero[0] < self.zero[1] < self.rearm < 1e-6):
            raise ValueError("the reference run's schedule is out of order")

    def fall(self, hold, index=0):
        """The arm fall that ends hold number index (from 0) when no hit defers it."""
        return self.start + (index + 1) * (hold * CLOCK + self.lag) + index * self.rearm

    def rise(self, hold, index):
        """The arm rise that starts hold number index."""
        return self.start if index == 0 else self.fall(hold, index - 1) + self.rearm


def before_fall_events(schedule, window):
    """Charges shortly before the first scheduled arm fall, one case from each reset, each followed
    by a hit in the next hold. Returns the events (time, electrons, hits wanted) and the second
    reset's time."""
    planned = schedule.fall(BEFORE_HOLD) - window
    again = round((planned + RESET_AFTER) / CLOCK) * CLOCK
    events = []
    for offset, before in zip((0.0, again), BEFORE_FALL):
        events += [(offset + planned - before, PROBE, 1), (offset + planned + NEXT_HOLD_AT, FOLLOW, 1)]
    return events, again


def az_events(schedule):
    """A charge in the middle of the first auto-zero, a hit late in the next hold that the disturbed
    auto-zero may lose, and one in the hold after, which must be seen."""
    rise, fall = schedule.zero
    middle = schedule.fall(AZ_HOLD) + (rise + fall) / 2 - 5e-9
    lost = schedule.rise(AZ_HOLD, 1) + LOST_AT
    if lost + WINDOW > schedule.fall(AZ_HOLD, 1):
        raise ValueError("the hit after the disturbed auto-zero would fall outside its hold")
    return [(middle, AZ_CHARGE, None), (lost, FOLLOW, None), (schedule.rise(AZ_HOLD, 2) + SEEN_AT, FOLLOW, 1)]


def sequence_errors(edges, events):
    """Errors of the cases with a wanted count, and the hits of every case, with notes."""
    counts, false = count_hits(edges, events)
    errors, notes = 0, []
    for (time, electrons, wanted), found in zip(events, counts):
        if wanted is not None and found.size != wanted:
            errors += 1
            notes.append(f"{electrons:g} e at {time * 1e6:.3f} us gave {found.size} hits, not {wanted}")
    for edge in false:
        errors += 1
        notes.append(f"false hit at {edge * 1e6:.3f} us")
    return errors, [found.size for found in counts], notes


def load_run(channel, name, parameters, events, control=(), stop=None):
    """A load-mode run at these parameters with detector charges, until WINDOW after the last unless
    stop is given. Returns its figures, the hit line's rising edges, and the arm and az intervals."""
    if stop is None:
        stop = max(time for time, *_ in events) + WINDOW + 0.1e-6
    if stop > LONGEST:
        raise rig.SimulationError(f"the {name} run would last {stop * 1e6:.1f} us")
    elements = [f"x{name}{index} in 0 charge q={electrons} t0={time:.10g}" for index, (time, electrons, *_) in enumerate(events)]
    lines = ["save v(hit) v(arm) v(az) v(node)", f"tran 1n {stop:.10g} 0 5n", *control,
             f"wrdata {name}.txt v(hit) v(arm) v(az)"]
    found, tables = channel.run(name, {"search": 0, **parameters}, elements, lines, [(f"{name}.txt", 3)])
    data = tables[f"{name}.txt"]
    half = channel.vddd / 2
    edges = rising_edges(data[:, 0], data[:, 1], half)
    return found, edges, high_intervals(data[:, 0], data[:, 3], half), high_intervals(data[:, 0], data[:, 5], half)


def sequences(channel, code, recovery):
    """Hit sequences of the run's leakage, each followed by hits of 2500 e. Where recovery is set,
    a charge during an auto-zero and one far above range, whose harm lasts while the amplifier
    recovers, so at the largest leakage; otherwise charges before a scheduled arm fall, which the
    logic must see. Returns the errors and prints the figures of the cases."""
    _, _, arm, az = load_run(channel, "reference", {"code": code, "hold": REFERENCE_HOLD}, [],
                             stop=REFERENCE_STOP)
    schedule = Schedule(arm, az, REFERENCE_HOLD)
    if not recovery:
        before, again = before_fall_events(schedule, quiet_window(LOGIC.read_text()))
        _, edges, _, _ = load_run(channel, "before", {"code": code, "hold": BEFORE_HOLD, "again": again}, before)
        errors, _, notes = sequence_errors(edges, before)
        for note in notes:
            print(f"channel: {note}", file=sys.stderr)
        print(f"before_fall_errors = {errors}")
        return errors

    zero = az_events(schedule)
    _, edges, _, az_seen = load_run(channel, "zero", {"code": code, "hold": AZ_HOLD}, zero)
    if not any(rise < zero[0][0] and zero[0][0] + 10e-9 < fall for rise, fall in az_seen):
        raise rig.SimulationError("the charge meant for the auto-zero did not arrive while az was high")
    zero_errors, zero_counts, zero_notes = sequence_errors(edges, zero)

    large = [(schedule.start + LARGE_AT, LARGE_CHARGE, 1), (schedule.start + AFTER_LARGE_AT, FOLLOW, 1)]
    low = f"meas tran large_node_min min v(node) from={schedule.start:.10g} to={large[1][0]:.10g}"
    found, edges, arm, _ = load_run(channel, "large", {"code": code, "hold": LARGE_HOLD}, large, [low])
    if not any(abs(rise - schedule.start) < 20e-9 and fall > large[1][0] + WINDOW for rise, fall in arm):
        raise rig.SimulationError("the large run's hold did not start as the reference's, or ended early")
    large_errors, _, large_notes = sequence_errors(edges, large)

    for note in zero_notes + large_notes:
        print(f"channel: {note}", file=sys.stderr)
    print(f"az_errors = {zero_errors}")
    print(f"large_errors = {large_errors}")
    print(f"az_hits = {zero_counts[0]}")
    print(f"az_hits_lost = {1 - zero_counts[1]}")
    print(f"az_dead_us = {(schedule.rise(AZ_HOLD, 2) - zero[0][0]) * 1e6:.2f}")
    print(f"large_node_min_mv = {spice_io.figure(found, 'large_node_min') * 1e3:.1f}")
    return zero_errors + large_errors


def run(channel):
    vcal = trim_bench.calibrate(channel)
    code, _ = trim_bench.search(channel, vcal)

    # Load the code that the search found, as a tester does, and send the hits from the first hold
    events = [(FIRST_HOLD + offset, electrons) for offset, electrons in EVENTS]
    stop = events[-1][0] + TAIL
    if stop > LONGEST:
        raise rig.SimulationError(f"the channel run would last {stop * 1e6:.1f} us")
    elements = [f"xevent{index} in 0 charge q={electrons} t0={time:.10g}" for index, (time, electrons) in enumerate(events)]
    control = ["save v(hit) v(col) v(arm)", f"tran 1n {stop:.10g} 0 5n",
               f"meas tran hold_start when v(arm)={channel.vddd / 2} rise=2",
               f"meas tran column_idle find v(col) at={events[0][0] - 100e-9:.10g}",
               f"meas tran column_low min v(col) from={events[4][0]:.10g} to={events[4][0] + WINDOW:.10g}",
               "wrdata channel_hit.txt v(hit)"]
    found, tables = channel.run("channel", {"search": 0, "code": code, "hold": HOLD_CYCLES}, elements, control,
                                [("channel_hit.txt", 1)])
    if abs(spice_io.figure(found, "hold_start") - FIRST_HOLD) > 20e-9:
        raise rig.SimulationError("the first hold after reset did not start where the events expect it")
    hit = tables["channel_hit.txt"]
    edges = rising_edges(hit[:, 0], hit[:, 1], channel.vddd / 2)
    errors, delays, notes = judge(edges, events, above_threshold)
    for note in notes:
        print(f"channel: {note}", file=sys.stderr)
    delay, walk = timing(delays, SMALL, LARGE)

    # Send the cases that rest on the amplifier's recovery where there is leakage, and the others
    # where there is none, so that each leakage of the rows carries half of the sequences
    recovery = float(os.environ.get("SIGNOFF_ILEAK", "0")) > 0
    errors += sequences(channel, code, recovery)
    print(f"errors = {errors}")
    print(f"delay_ns = {delay * 1e9:.2f}")
    print(f"walk_ns = {walk * 1e9:.2f}")
    print(f"swing_mv = {(spice_io.figure(found, 'column_idle') - spice_io.figure(found, 'column_low')) * 1e3:.2f}")


def main():
    run(rig.Rig(os.environ.get("SIGNOFF_DIR", "."), "benches/rig.spice"))


if __name__ == "__main__":
    main()
