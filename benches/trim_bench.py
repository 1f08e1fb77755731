"""Trim bench: injection calibration, the trim search on transistors, and thresholds by bisection"""

import argparse
import os
import sys

from benches import rig, spice_io

REFERENCE_CHARGE = 2000.0
DETECTOR_AT, INJECT_AT = 0.9e-6, 1.6e-6
SEARCH_TIME = 17e-6
HIT_AT = 0.7e-6
WINDOW = 0.6e-6
FULL_RANGE = (300.0, 6000.0)

# Starting guesses of the bisections: the trim step lay between 57 and 76 e over the corners, and a
# guess that misses falls back to the full range, so it costs runs and never accuracy
STEP_RANGE = (50.0, 80.0)
GUESS_MARGIN = 40.0

# Hits are measured in the first hold, which starts at 0.58 us after the logic's priming auto-zero.
# A hold of 200 cycles keeps arm high until about 2.7 us, past HIT_AT and its window.
HOLD = 200


def narrow(fires, low, high, resolution, full=None, limit=40):
    """Bisect until the charges that do not fire and that fire lie within resolution of each other,
    given that low does not fire and high does. With full, (low, high) is a guess inside the full
    range: where an end of the guess turns out wrong, that end becomes a bound of the other side and
    the full range's end on its own side is simulated in its place. Returns (low, high, runs)."""
    if not low < high or resolution <= 0:
        raise ValueError("bisection needs low < high and a positive resolution")
    if full is not None and not full[0] <= low < high <= full[1]:
        raise ValueError(f"the guess {low:g} to {high:g} lies outside the full range {full[0]:g} to {full[1]:g}")
    runs = 1
    if fires(low):
        if full is None or low == full[0]:
            raise ValueError(f"{low:g} already fires")
        low, high = full[0], low
        runs += 1
        if fires(low):
            raise ValueError(f"{low:g} already fires")
    else:
        runs += 1
        if not fires(high):
            if full is None or high == full[1]:
                raise ValueError(f"{high:g} does not fire")
            low, high = high, full[1]
            runs += 1
            if not fires(high):
                raise ValueError(f"{high:g} does not fire")
    # Allow for rounding, so that a guess of a whole number of resolutions closes in whole halvings
    while high - low > resolution * (1 + 1e-9):
        if runs >= limit:
            raise ValueError(f"the bisection did not close in {limit} runs")
        middle = (low + high) / 2
        runs += 1
        if fires(middle):
            high = middle
        else:
            low = middle
    return low, high, runs


def bisect(fires, low, high, resolution, full=None):
    """The smallest charge that fires, to within resolution, given that low does not fire and high does
    (or a guess inside full, as narrow takes it). Returns (threshold, runs)."""
    low, high, runs = narrow(fires, low, high, resolution, full)
    return (low + high) / 2, runs


def scaled_vcal(detector_step, inject_step, nominal):
    """The vcal at which the injection gives the same step as the detector's reference charge."""
    if detector_step <= 0 or inject_step <= 0:
        raise ValueError("both calibration steps must be positive (the amplifier output falls on a hit)")
    return nominal * detector_step / inject_step


def calibrate(channel):
    """Scale vcal so that an injection equals the detector's reference charge, as a tester does with a source."""
    control = ["save v(amp) v(vcal)", f"tran 1n {INJECT_AT + 350e-9:.4g} 0 5n",
               f"meas tran nominal_vcal find v(vcal) at={DETECTOR_AT - 50e-9}",
               f"meas tran before_detector find v(amp) at={DETECTOR_AT - 50e-9}",
               f"meas tran peak_detector min v(amp) from={DETECTOR_AT} to={DETECTOR_AT + 300e-9}",
               f"meas tran before_inject find v(amp) at={INJECT_AT - 50e-9}",
               f"meas tran peak_inject min v(amp) from={INJECT_AT} to={INJECT_AT + 300e-9}"]
    elements = [f"xreference in 0 charge q={REFERENCE_CHARGE} t0={DETECTOR_AT}"]
    # Calibrate at the benches' nominal vcal, near the reference charge, because the amplifier
    # compresses larger steps and a far level would skew the ratio.
    found, _ = channel.run("calibration", {"inject_at": INJECT_AT}, elements, control)
    detector_step = spice_io.figure(found, "before_detector") - spice_io.figure(found, "peak_detector")
    inject_step = spice_io.figure(found, "before_inject") - spice_io.figure(found, "peak_inject")
    vcal = scaled_vcal(detector_step, inject_step, spice_io.figure(found, "nominal_vcal"))
    print(f"detector_step_mv = {detector_step * 1e3:.4g}")
    print(f"inject_step_mv = {inject_step * 1e3:.4g}")
    print(f"vcal_mv = {vcal * 1e3:.4g}")
    return vcal


def search(channel, vcal):
    """Run the trim logic's search. Returns the code and the time at which done rose."""
    measures = ["done", "low", "high", *(f"trim{bit}" for bit in range(5))]
    half = channel.vddd / 2

    # Stop once done has risen and the next auto-zero has started, on the clock edge that sets the
    # code found, and resume for 50 ns so that trim settles. An element added to delay az instead
    # made the co-simulation reverse time.
    control = ["save " + " ".join(f"v({name})" for name in (*measures, "az")),
               f"stop when v(done) > {half} when v(az) > {half}",
               f"tran 1n {SEARCH_TIME} 0 5n",
               "let first_stop = time[length(time) - 1]",
               f"if first_stop < {SEARCH_TIME - 10e-9}",
               "let settle_at = first_stop + 50n", "delete all", "stop when time > $&settle_at", "resume",
               "end",
               f"meas tran done_at when v(done)={half} rise=1",
               "let last = length(time) - 1", "let stop_at = time[last]", "print first_stop stop_at"]
    control += [f"let {name}_v = v({name})[last]" for name in measures]
    control += ["print " + " ".join(f"{name}_v" for name in measures)]
    found, _ = channel.run("search", {"search": 1, "vcal": vcal}, [], control)
    if not rig.digital(spice_io.figure(found, "done_v"), channel.vddd):
        raise rig.SimulationError(f"the trim search did not finish in {SEARCH_TIME * 1e6:g} us")
    if not spice_io.figure(found, "stop_at") < SEARCH_TIME - 10e-9:
        raise rig.SimulationError(f"the trim logic did not set its code within {SEARCH_TIME * 1e6:g} us")
    code = rig.trim_code(found, channel.vddd)
    flags = [rig.digital(spice_io.figure(found, f"{flag}_v"), channel.vddd) for flag in ("low", "high")]
    print(f"code = {code}")
    print(f"low_flag = {flags[0]}")
    print(f"high_flag = {flags[1]}")
    return code, spice_io.figure(found, "done_at")


def hit_run(channel, name, code, electrons, window, measures, stop=()):
    """Simulate a charge at HIT_AT in the first hold of load mode at this code, with these measures
    after it. Returns the figures, and fails if the hit line was high before the charge."""
    control = ["save v(hit)", *stop, f"tran 1n {HIT_AT + window} 0 5n",
               f"meas tran hit_idle max v(hit) from={HIT_AT - 200e-9} to={HIT_AT}", *measures]
    elements = [f"xtest in 0 charge q={electrons:.1f} t0={HIT_AT}"]
    found, _ = channel.run(name, {"code": code, "hold": HOLD}, elements, control)
    if spice_io.figure(found, "hit_idle") > channel.vddd / 2:
        raise rig.SimulationError(f"the hit line is high before {electrons:g} e arrives (code {code})")
    return found


def fires(channel, code, electrons):
    """Whether a charge fires the channel at this code, in the first hold of load mode."""
    found = hit_run(channel, f"code{code}_{electrons:.0f}e", code, electrons, WINDOW,
                    [f"meas tran hit_peak max v(hit) from={HIT_AT}"],
                    stop=[f"stop when v(hit) > {channel.vddd / 2} when time > {HIT_AT}"])
    return spice_io.figure(found, "hit_peak") > channel.vddd / 2


def threshold(channel, code, resolution, guess=None):
    """The threshold at a code by bisection over FULL_RANGE, or inside a guess (low, high) that falls
    back to FULL_RANGE at an end that turns out wrong."""
    fired = lambda electrons: fires(channel, code, electrons)
    if guess is None:
        value, runs = bisect(fired, *FULL_RANGE, resolution)
    else:
        value, runs = bisect(fired, *guess, resolution, FULL_RANGE)
    print(f"trim: bisection at code {code} took {runs} runs", file=sys.stderr)
    return value


def inside(low, high):
    """A guess cut to FULL_RANGE. A guess wholly outside it is the full range."""
    low, high = max(low, FULL_RANGE[0]), min(high, FULL_RANGE[1])
    return (low, high) if low < high else FULL_RANGE


def found_guess():
    """Where the threshold at the code that the search found lies: at or below the reference charge,
    and within a step of it."""
    return inside(REFERENCE_CHARGE - STEP_RANGE[1] - GUESS_MARGIN / 2, REFERENCE_CHARGE + GUESS_MARGIN / 2)


def extrapolated_guess(known, code, target):
    """Where the threshold at target lies, from the threshold known at code. It falls as the code rises."""
    ends = [known + (code - target) * step for step in STEP_RANGE]
    return inside(min(ends) - GUESS_MARGIN, max(ends) + GUESS_MARGIN)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--range", action="store_true", help="measure the ends of the trim range, codes 0 and 31")
    ends = parser.parse_args().range
    channel = rig.Rig(os.environ.get("SIGNOFF_DIR", "."), "benches/rig.spice")
    vcal = calibrate(channel)
    code, _ = search(channel, vcal)
    trimmed = threshold(channel, code, 10.0, found_guess())
    print(f"threshold_e = {trimmed:.1f}")

    # Measure the untrimmed threshold on mismatch samples, whose rows take its spread
    if os.environ.get("SIGNOFF_SEED"):
        untrimmed = threshold(channel, 16, 10.0, extrapolated_guess(trimmed, code, 16))
        print(f"untrimmed_e = {untrimmed:.1f}")
        return
    if not ends:
        return
    q0 = threshold(channel, 0, 25.0, extrapolated_guess(trimmed, code, 0))
    q31 = threshold(channel, 31, 25.0, extrapolated_guess(trimmed, code, 31))
    print(f"q0_e = {q0:.1f}")
    print(f"q31_e = {q31:.1f}")
    print(f"step_e = {(q0 - q31) / 31:.2f}")


if __name__ == "__main__":
    main()
