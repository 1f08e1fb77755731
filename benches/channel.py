"""Hit counting and timing of the channel bench"""

import os
import sys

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


def judge(edges, events, fires):
    """Errors, and the delay of each firing event. events are (time, electrons); fires(electrons) says
    whether that charge must give exactly one hit."""
    if not events:
        raise ValueError("the bench needs events")
    edges = np.asarray(edges, float)
    used = np.zeros(edges.size, bool)
    errors, delays, notes = 0, [], []
    for time, electrons in events:
        inside = (edges >= time) & (edges < time + WINDOW)
        used |= inside
        count = int(inside.sum())
        wanted = 1 if fires(electrons) else 0
        if count != wanted:
            errors += 1
            notes.append(f"{electrons:g} e at {time * 1e6:.3f} us gave {count} hits, not {wanted}")
        if count:
            delays.append((electrons, edges[inside][0] - time - EDGE))
    for edge in edges[~used]:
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


# Events after the search, in seconds from the rise of done, and their charges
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


def run(channel):
    vcal = trim_bench.calibrate(channel)
    code, done_at = trim_bench.search(channel, vcal)
    events = [(done_at + offset, electrons) for offset, electrons in EVENTS]
    stop = events[-1][0] + TAIL
    if stop > LONGEST:
        raise rig.SimulationError(f"the channel run would last {stop * 1e6:.1f} us")
    elements = [f"xevent{index} in 0 charge q={electrons} t0={time:.10g}" for index, (time, electrons) in enumerate(events)]
    control = ["save v(hit) v(col) v(done)", f"tran 1n {stop:.10g} 0 5n",
               f"meas tran repeat_done_at when v(done)={channel.vddd / 2} rise=1",
               f"meas tran column_idle find v(col) at={events[0][0] - 100e-9:.10g}",
               f"meas tran column_low min v(col) from={events[4][0]:.10g} to={events[4][0] + WINDOW:.10g}",
               "wrdata channel_hit.txt v(hit)"]
    found, tables = channel.run("channel", {"search": 1, "vcal": vcal, "hold": HOLD_CYCLES}, elements, control,
                                [("channel_hit.txt", 1)])
    if abs(spice_io.figure(found, "repeat_done_at") - done_at) > 20e-9:
        raise rig.SimulationError("the search in the channel run ended at another time than in the search run")
    # Hits from the search's own injections end a recovery time before done rises
    hit = tables["channel_hit.txt"]
    edges = rising_edges(hit[:, 0], hit[:, 1], channel.vddd / 2)
    errors, delays, notes = judge(edges[edges >= done_at], events, above_threshold)
    for note in notes:
        print(f"channel: {note}", file=sys.stderr)
    delay, walk = timing(delays, SMALL, LARGE)
    print(f"errors = {errors}")
    print(f"delay_ns = {delay * 1e9:.2f}")
    print(f"walk_ns = {walk * 1e9:.2f}")
    print(f"swing_mv = {(spice_io.figure(found, 'column_idle') - spice_io.figure(found, 'column_low')) * 1e3:.2f}")


def main():
    run(rig.Rig(os.environ.get("SIGNOFF_DIR", "."), "benches/rig.spice"))


if __name__ == "__main__":
    main()
