"""Model bench: block simulations that give the model its parameters, the model's trim of a population,
and the transistor trim of the same netlist beside it"""

import math
import os
import re
import sys
from collections import Counter
from pathlib import Path

import numpy as np

from benches import listing, noise, rig, spice_io, trim_bench
from model import pixel

POPULATION = 10_000
SEED = 1
INJECTIONS = 32
GAIN_CHARGE = 2000.0
GAIN_AT = 2.0e-6
TEST_CAPACITANCE = 10e-15
RAMP_AT = 1.5e-6
STEP_SLOPE = 10e3
TRIP_SLOPE = 5e3
RAMP_CODES = (0, 31)
PULSE_AT = 1.5e-6
COUPLING_STEP = 0.2
COUPLING_CHARGE = 500.0
PULSE_LENGTH = 1.2e-6
COMMITTED = rig.ROOT / "model" / "parameters"

# The pulse runs end 600 ns after the pulse starts, where the follower's pulse has fallen below 1 %
# of its peak (0.03 % at typical), and a firing run stops at the hit once the pulse has fallen back
# to half its peak, past the node's lowest level.
PULSE_WINDOW = 0.6e-6
PULSE_TAIL = 0.01

# Each pulse bisection starts from a guess of this many resolutions either side of the amplitude
# that the committed parameters predict, and the transistor bisection from the calibrated charge,
# this far above it and a model step and this far below it.
PULSE_GUESS = 2
TRIM_MARGIN = 20.0


class BenchError(RuntimeError):
    pass


# Capacitors of the core, by the nets of their plates

def capacitor_groups(capacitors):
    """Unit counts and unit sizes of CF, Cinj, CAC, CTH and each trim weight, found by their nets.
    A trim weight with no unit on its plate counts zero units."""
    groups = {}
    for capacitor in capacitors:
        plates = {capacitor.top, capacitor.bottom}
        other = (plates - {"node"}).pop() if "node" in plates and len(plates) == 2 else ""
        if plates == {"amp", "in"}:
            name = "cf"
        elif "in" in plates:
            name = "cinj"
        elif plates == {"node", "sf"}:
            name = "cac"
        elif match := re.search(r"trim_plate(\d)$", other):
            name = f"trim{match[1]}"
        elif other.endswith("comparator_plate"):
            name = "cth"
        else:
            continue
        groups.setdefault(name, []).append((capacitor.width_um, capacitor.length_um))
    if missing := [name for name in ("cf", "cinj", "cac", "cth") if name not in groups]:
        raise BenchError(f"no capacitor found for {', '.join(missing)}")
    result = {}
    for name, sizes in groups.items():
        counted = Counter(sizes)
        if len(counted) != 1:
            raise BenchError(f"{name} is drawn from units of more than one size")
        (width, length), units = counted.most_common(1)[0]
        result[name] = (units, width, length)
    for bit in range(5):
        result.setdefault(f"trim{bit}", (0, 0.0, 0.0))
    return result


def capacitor_sigma(units, width_um, length_um):
    if units == 0:
        return pixel.Parameter(0.0, "relative sigma", "no unit on this plate in the listing")
    return pixel.Parameter(pixel.relative_sigma(units, width_um, length_um), "relative sigma",
                           f"kit cap_cmim mismatch, {units} units of {width_um:g} x {length_um:g} um in the listing")


def capacitance(units, width_um, length_um, density):
    area, perimeter = density
    return units * (area * width_um * length_um + perimeter * 2 * (width_um + length_um))


# Comparator devices whose threshold mismatch moves the pixel's threshold

def comparator_devices(devices):
    """The node-side switch and its dummy, stage 1's input and load, stage 2's stack and load."""
    core = [device for device in devices if device.instance.lower().startswith("n." + listing.CORE)]
    found = {}
    for device in core:
        channel = {device.drain, device.source}
        if device.kind == "nmos" and device.gate == "az" and channel == {"node", "middle"}:
            found.setdefault("switch", []).append(device)
        elif device.kind == "nmos" and channel == {"node"}:
            found.setdefault("dummy", []).append(device)
        elif device.kind == "nmos" and device.gate == "node" and "first" in channel:
            found.setdefault("stage1_input", []).append(device)
        elif device.kind == "pmos" and device.gate == "vbp_cmp" and "first" in channel:
            found.setdefault("stage1_load", []).append(device)
        elif device.kind == "nmos" and device.gate == "first":
            found.setdefault("stage2_stack", []).append(device)
        elif device.kind == "pmos" and device.gate == "vbp_cmp":
            found.setdefault("stage2_load", []).append(device)
    expected = {"switch": 1, "dummy": 1, "stage1_input": 1, "stage1_load": 1, "stage2_stack": 3, "stage2_load": 1}
    for name, count in expected.items():
        if len(found.get(name, [])) != count:
            raise BenchError(f"found {len(found.get(name, []))} {name} devices, not {count}")
    named = {}
    for name, members in found.items():
        for index, device in enumerate(sorted(members, key=lambda device: device.instance)):
            named[name if len(members) == 1 else f"{name}{index}"] = device
    return named


# Threshold from a ramp on a test capacitor at the node

def ramp_steps(ramp, scale):
    """The node charges that a ramp of the test source gave, referred to the follower through CAC
    (scale is the test capacitance over CAC): the threshold step to the auto-zero level, from the
    ramp's drop when the node crossed that level, and the arm step alone, from its drop at the hold
    level."""
    return scale * ramp["drop_az"], scale * ramp["drop_hold"]


def fire_threshold(drop, fire_above_az, scale):
    """The follower step that fires, from the test source's drop at the fire and the node's level
    then less its auto-zero level. The second term takes off the test capacitor's own load."""
    return scale * (drop + fire_above_az)


def effective_coupling(test_step, node_drop, sf_drop):
    """CAC from the node's steps: TEST_CAPACITANCE moved by COUPLING_STEP, and the follower's drop
    through CAC. Both divide by the same node capacitance."""
    if not (test_step > 0 and node_drop > 0 and sf_drop > 0):
        raise BenchError("the coupling run gave a step of the wrong sign or none")
    return TEST_CAPACITANCE * (node_drop / sf_drop) * (COUPLING_STEP / test_step)


def pulse_shape(time, level, start, base, points=120):
    """The follower's pulse from a charge at start, as (time from start, drop over peak drop), on a
    grid fine at the edge and coarse in the tail."""
    time, level = np.asarray(time, float), np.asarray(level, float)
    after = time >= start
    if after.sum() < 10:
        raise BenchError("the follower's pulse has too few points")
    drop = base - level[after]
    peak = drop.max()
    if not peak > 0:
        raise BenchError("the follower's pulse has no drop")
    elapsed = time[after] - start
    grid = np.unique(np.concatenate([np.linspace(0, 60e-9, 31), np.geomspace(61e-9, elapsed[-1], points - 31)]))
    return grid, np.interp(grid, elapsed, drop / peak)


def fallen(shape, fraction):
    """The time after its peak at which the pulse shape first falls to fraction of its peak."""
    times, values = shape
    peak = int(np.argmax(values))
    below = np.flatnonzero(values[peak:] <= fraction)
    if below.size == 0:
        raise BenchError(f"the follower's pulse does not fall to {fraction:g} of its peak")
    index = peak + int(below[0])
    return float(np.interp(fraction, [values[index], values[index - 1]], [times[index], times[index - 1]]))


def bisect_pulse(fires, low, high, resolution, full=None, limit=24):
    """The smallest pulse amplitude that fires, to within resolution, given that low doesn't and high
    does, or inside a guess (low, high) that falls back to full at an end that turns out wrong.
    Returns the amplitude, the result of the firing run at the upper end, and the runs."""
    if not 0 <= low < high or resolution <= 0:
        raise BenchError("the pulse bisection needs 0 <= low < high and a positive resolution")
    results = {}

    def fired(amplitude):
        did, result = fires(amplitude)
        if did:
            results[amplitude] = result
        return did

    try:
        low, high, runs = trim_bench.narrow(fired, low, high, resolution, full, limit)
    except ValueError as error:
        raise BenchError(f"pulse bisection: {error}") from None
    return (low + high) / 2, results[high], runs


def predicted_amplitude(ramp, trip, scale):
    """The pulse amplitude that just fires at a ramp's code for a trip point (follower volts), from
    the ramp's drop to the auto-zero level. The node follows the test source by armed_above_az over
    drop_az of its drop, so the trip beyond the auto-zero level takes that much more source."""
    if not (ramp["drop_az"] > 0 and 0 <= ramp["armed_above_az"] < ramp["drop_az"] and scale > 0):
        raise BenchError("the ramp gives no pulse prediction")
    share = ramp["armed_above_az"] / ramp["drop_az"]
    return ramp["drop_az"] + trip / (scale * (1 - share))


def committed_trip(committed, code):
    """The committed parameters' trip point at a code, in follower volts."""
    return committed.trip.value - pixel.switched_units(committed.trim_units, code) * committed.trip_step.value


def trim_guess(code, model_thresholds, reference=trim_bench.REFERENCE_CHARGE, margin=TRIM_MARGIN):
    """Where the transistor threshold at the searched code should lie. The search saw the calibrated
    charge fire at this code and not at the code below, whose threshold the model puts one of its
    steps higher. Code 0 has no code below it."""
    if not 0 <= code < pixel.CODES:
        raise BenchError(f"the search gave code {code}")
    if code == 0:
        return trim_bench.FULL_RANGE[0], reference + margin
    step = model_thresholds[code - 1] - model_thresholds[code]
    return max(trim_bench.FULL_RANGE[0], reference - max(step, 0.0) - margin), reference + margin


def agreement(parameters, code, measured):
    """The model's threshold at the transistors' code less the transistors' threshold there (e)."""
    if not (isinstance(code, (int, np.integer)) and 0 <= code < pixel.CODES and math.isfinite(measured)):
        raise BenchError(f"no transistor threshold to compare: code {code}, {measured} e")
    return float(pixel.threshold(parameters, code)) - measured


class ModelBench:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.channel = rig.Rig(self.folder, "benches/rig.spice")
        self.strobed = rig.Rig(self.folder, "benches/rig_strobed.spice")

    def gain(self):
        """Charge gains from a detector charge below the code-0 threshold, in the hold, and the
        follower's pulse shape, normalised to a peak of 1."""
        end = GAIN_AT + PULSE_LENGTH
        control = ["save v(amp) v(sf) v(node) v(hit)", f"tran 1n {end} 0 5n"]
        for name in ("amp", "sf", "node"):
            control += [f"meas tran {name}_base find v({name}) at={GAIN_AT - 20e-9}",
                        f"meas tran {name}_low min v({name}) from={GAIN_AT} to={end}"]
        control += [f"meas tran hit_peak max v(hit) from={GAIN_AT} to={end}",
                    "linearize v(sf)", "wrdata sf_pulse.txt v(sf)"]
        elements = [f"xgain in 0 charge q={GAIN_CHARGE} t0={GAIN_AT}"]
        text, found = self.strobed.listing("gain", elements, control)
        if spice_io.figure(found, "hit_peak") > self.channel.vddd / 2:
            raise BenchError(f"{GAIN_CHARGE:g} e fired at code 0, so the gain run is not linear")
        steps = {name: spice_io.figure(found, f"{name}_base") - spice_io.figure(found, f"{name}_low")
                 for name in ("amp", "sf", "node")}
        if min(steps.values()) <= 0:
            raise BenchError("a charge gave no step in the gain run")
        data = spice_io.table(self.folder / "sf_pulse.txt", 1)
        shape = pulse_shape(data[:, 0], data[:, 1], GAIN_AT, spice_io.figure(found, "sf_base"))
        return text, {name: step / GAIN_CHARGE for name, step in steps.items()}, shape

    def coupling(self):
        """CAC as the node sees it, wiring included: a step of the test source and then a small
        detector charge at code 0, where stage 1 stays off. Returns farads."""
        step_at, charge_at, end = 1.5e-6, 2.0e-6, 2.0e-6 + 0.4e-6
        elements = [f"ctest node ramp {TEST_CAPACITANCE}",
                    f"vramp ramp 0 pwl(0 0 {step_at} 0 {step_at + 1e-9} {COUPLING_STEP})",
                    f"xcoupling in 0 charge q={COUPLING_CHARGE} t0={charge_at}"]
        control = ["save v(node) v(sf)", f"tran 1n {end} 0 5n",
                   f"meas tran node_before find v(node) at={step_at - 10e-9}",
                   f"meas tran node_stepped find v(node) at={charge_at - 10e-9}",
                   f"meas tran sf_before find v(sf) at={charge_at - 10e-9}",
                   f"meas tran node_low min v(node) from={charge_at} to={end}",
                   f"meas tran sf_low min v(sf) from={charge_at} to={end}"]
        found, _ = self.strobed.run("coupling", {"code": 0}, elements, control)
        test_step = spice_io.figure(found, "node_stepped") - spice_io.figure(found, "node_before")
        node_drop = spice_io.figure(found, "node_stepped") - spice_io.figure(found, "node_low")
        sf_drop = spice_io.figure(found, "sf_before") - spice_io.figure(found, "sf_low")
        return effective_coupling(test_step, node_drop, sf_drop)

    def injection_drop(self, vcal):
        """The follower's drop for the calibrated injection at code 0."""
        end = GAIN_AT + PULSE_LENGTH
        control = ["save v(sf) v(hit)", f"tran 1n {end} 0 5n",
                   f"meas tran sf_base find v(sf) at={GAIN_AT - 20e-9}",
                   f"meas tran sf_low min v(sf) from={GAIN_AT} to={end}",
                   f"meas tran hit_peak max v(hit) from={GAIN_AT} to={end}"]
        found, _ = self.strobed.run("injection", {"code": 0, "vcal": vcal, "inject_at": GAIN_AT}, [], control)
        if spice_io.figure(found, "hit_peak") > self.channel.vddd / 2:
            raise BenchError("the calibrated injection fired at code 0")
        return spice_io.figure(found, "sf_base") - spice_io.figure(found, "sf_low")

    def ramp(self, name, code, source_slope, duration, alter=(), fire=True):
        """Auto-zero, arm at a code, then lower the node through the test capacitor past its auto-zero
        level, and on until the hit fires where fire is set. The run stops at the hit, which comes
        after the node has passed its hold and auto-zero levels."""
        swing = source_slope * duration
        elements = [f"ctest node ramp {TEST_CAPACITANCE}",
                    f"vramp ramp 0 pwl(0 0 {RAMP_AT} 0 {RAMP_AT + duration} {-swing})"]
        half = self.channel.vddd / 2
        end = RAMP_AT + duration
        control = ["save v(node) v(ramp) v(hit) v(az) v(arm)", *alter,
                   f"stop when v(hit) > {half} when time > {RAMP_AT}", f"tran 1n {end} 0 5n",
                   # Run 5 ns on past a stop, because a time printed into a measure can round past
                   # the last point
                   "let stopped = time[length(time) - 1]",
                   f"if stopped < {end - 1e-9:.6e}",
                   "let resume_to = stopped + 5n", "delete all", "stop when time > $&resume_to", "resume",
                   "end",
                   f"meas tran az_fall when v(az)={half} fall=2",
                   f"meas tran arm_rise when v(arm)={half} rise=2",
                   "let az_end = az_fall - 1n", "let arm_before = arm_rise - 2n",
                   "meas tran node_az find v(node) at=$&az_end",
                   "meas tran node_hold find v(node) at=$&arm_before",
                   f"meas tran node_armed find v(node) at={RAMP_AT - 10e-9}",
                   f"meas tran hit_idle max v(hit) from=$&arm_rise to={RAMP_AT}",
                   f"meas tran cross_az when v(node)=$&node_az fall=1 td={RAMP_AT}",
                   f"meas tran cross_hold when v(node)=$&node_hold fall=1 td={RAMP_AT}",
                   "meas tran ramp_az find v(ramp) at=$&cross_az",
                   "meas tran ramp_hold find v(ramp) at=$&cross_hold"]
        if fire:
            control += [f"meas tran fire when v(hit)={half} rise=1 td={RAMP_AT}",
                        "meas tran ramp_fire find v(ramp) at=$&fire",
                        "meas tran node_fire find v(node) at=$&fire"]
        found, _ = self.strobed.run(name, {"code": code}, elements, control)
        if spice_io.figure(found, "hit_idle") > half:
            raise BenchError(f"{name}: the hit line rose before the ramp")
        node_az = spice_io.figure(found, "node_az")
        result = {"drop_az": -spice_io.figure(found, "ramp_az"),
                  "drop_hold": -spice_io.figure(found, "ramp_hold"),
                  "hold_below_az": node_az - spice_io.figure(found, "node_hold"),
                  "armed_above_az": spice_io.figure(found, "node_armed") - node_az}
        if fire:
            result["drop_fire"] = -spice_io.figure(found, "ramp_fire")
            result["fire_above_az"] = spice_io.figure(found, "node_fire") - node_az
        return result

    def pulse(self, name, code, amplitude, shape):
        """Auto-zero, arm at a code, then lower the node through the test capacitor by the follower's
        own pulse shape. Returns whether the hit fired and the node's lowest level less its auto-zero
        level."""
        times, values = shape
        points = " ".join(f"{PULSE_AT + time:.4e} {-amplitude * value:.5g}" for time, value in zip(times, values))
        elements = [f"ctest node ramp {TEST_CAPACITANCE}", f"vramp ramp 0 pwl(0 0 {points})"]
        half = self.channel.vddd / 2
        end = PULSE_AT + PULSE_WINDOW
        control = ["save v(node) v(hit) v(az)",
                   f"stop when v(hit) > {half} when time > {PULSE_AT + fallen(shape, 0.5):.4e}",
                   f"tran 1n {end} 0 5n",
                   f"meas tran az_fall when v(az)={half} fall=2",
                   "let az_end = az_fall - 1n",
                   "meas tran node_az find v(node) at=$&az_end",
                   f"meas tran hit_idle max v(hit) from=1.2u to={PULSE_AT}",
                   f"meas tran hit_peak max v(hit) from={PULSE_AT}",
                   f"meas tran node_low min v(node) from={PULSE_AT}"]
        found, _ = self.strobed.run(name, {"code": code}, elements, control)
        if spice_io.figure(found, "hit_idle") > half:
            raise BenchError(f"{name}: the hit line rose before the pulse")
        low = spice_io.figure(found, "node_low") - spice_io.figure(found, "node_az")
        return spice_io.figure(found, "hit_peak") > half, low

    def arm_run(self, name, code, charge=False):
        """Auto-zero and arm at a code. Returns the node's rise when arm rose (node volts) and, with
        charge, the node's drop for GAIN_CHARGE at GAIN_AT and the expanded listing."""
        half = self.channel.vddd / 2
        end = GAIN_AT + 0.3e-6 if charge else RAMP_AT
        control = ["save v(node) v(az) v(arm) v(hit)", f"tran 1n {end} 0 5n",
                   f"meas tran arm_rise when v(arm)={half} rise=2",
                   "let arm_before = arm_rise - 2n",
                   "meas tran node_hold find v(node) at=$&arm_before",
                   f"meas tran node_armed find v(node) at={RAMP_AT - 10e-9}",
                   f"meas tran hit_peak max v(hit) from=$&arm_rise to={end}"]
        if charge and code != 0:
            raise BenchError("the charge of an arm run goes with the listing's run, at code 0")
        if charge:
            control += [f"meas tran node_base find v(node) at={GAIN_AT - 20e-9}",
                        f"meas tran node_low min v(node) from={GAIN_AT} to={end}"]
            elements = [f"xgain in 0 charge q={GAIN_CHARGE} t0={GAIN_AT}"]
            text, found = self.strobed.listing(name, elements, control)
        else:
            text = ""
            found, _ = self.strobed.run(name, {"code": code}, [], control)
        if spice_io.figure(found, "hit_peak") > half:
            raise BenchError(f"{name}: the hit line rose at code {code}")
        rise = spice_io.figure(found, "node_armed") - spice_io.figure(found, "node_hold")
        drop = spice_io.figure(found, "node_base") - spice_io.figure(found, "node_low") if charge else None
        return rise, drop, text

    def noise(self):
        """The noise deck's runs in a folder of their own, and the estimate from them."""
        folder = self.folder / "noise"
        folder.mkdir(exist_ok=True)
        run = rig.Rig(folder, "benches/noise.sp")
        lines = run.circuit.split("\n")[1:]
        run.circuit = "\n".join(line for line in lines if not re.match(r"^\.end\s*$", line.strip(), re.I))
        run.run("run", {}, [], [])
        figures, _ = noise.analyse(folder, "run.log")
        return figures["enc_e"]


def sensitivities(bench, devices, reference, source_slope, duration, gain_sf, scale):
    """Electrons that each device's threshold, shifted by one sigma of the kit's mismatch, adds to the
    pixel's threshold at code 31."""
    result = {}
    for name, device in devices.items():
        sigma = pixel.threshold_sigma(device.kind, device.width * 1e6, device.length * 1e6, device.multiplier)
        alter = [f"alter {device.instance} delvto={sigma:.6g}"]
        shifted = bench.ramp(f"sensitivity_{name}", RAMP_CODES[1], source_slope, duration, alter)
        moved = (fire_threshold(shifted["drop_fire"], shifted["fire_above_az"], scale)
                 - fire_threshold(reference["drop_fire"], reference["fire_above_az"], scale))
        result[name] = (moved / gain_sf, sigma)
        print(f"sensitivity_{name}_e = {moved / gain_sf:.4g}")
    return result


# Parameters of one corner

def assemble(corner, gains, steps, trips, injection_scale, width, groups, found):
    """The model's parameters from the block runs: the gains (V/e), the step to the auto-zero level and
    the arm step at codes 0 and 31 (follower volts), the trip points there, the injection's scale,
    the noise (e), the listing's capacitor groups and the device sensitivities (e, delvto)."""
    units = [groups[f"trim{bit}"][0] for bit in range(pixel.BITS)]
    switched = int(pixel.switched_units(units, pixel.CODES - 1))
    if switched < 1:
        raise BenchError("code 31 switches no trim unit in the listing")
    (step0, arm0), (_, arm31) = steps[0], steps[31]
    return pixel.Parameters(
        corner=corner,
        gain_amp=pixel.Parameter(gains["amp"], "V/e", f"gain run: amplifier output step for {GAIN_CHARGE:g} e, code 0"),
        gain_sf=pixel.Parameter(gains["sf"], "V/e", f"gain run: follower output step for {GAIN_CHARGE:g} e, code 0"),
        gain_node=pixel.Parameter(gains["node"], "V/e", f"gain run: comparator node step for {GAIN_CHARGE:g} e, code 0"),
        step_arm=pixel.Parameter(arm0, "V", "ramp run at code 0: test charge that returns the node to its hold level, over CAC"),
        step_az=pixel.Parameter(step0 - arm0, "V", "ramp run at code 0: test charge between the hold and auto-zero levels, over CAC"),
        unit_step=pixel.Parameter((arm0 - arm31) / switched, "V",
                                  f"ramp runs at codes 0 and 31: arm steps over the {switched} units that code 31 switches in the listing, over CAC"),
        trip=pixel.Parameter(trips[0], "V", "pulse runs at code 0: test pulse of the follower's shape for a detector charge that fires, over CAC, less the step to the auto-zero level"),
        trip_step=pixel.Parameter((trips[0] - trips[31]) / switched, "V",
                                  f"pulse runs at codes 0 and 31: the trip point's change over the {switched} units that code 31 switches"),
        injection_scale=pixel.Parameter(injection_scale, "", "injection run at code 0: the follower's drop for the calibrated injection over that for 2000 e of detector charge"),
        noise=pixel.Parameter(width, "e", "noise runs: the noise deck's estimate at this corner"),
        capacitors={name: capacitor_sigma(*sizes) for name, sizes in groups.items()},
        trim_units=units,
        sensitivities={name: pixel.Parameter(value, "e per sigma",
                                             f"ramp run at code 31 with delvto +{sigma * 1e3:.3g} mV (kit sg13_lv mismatch)")
                       for name, (value, sigma) in found.items()},
    )


# Difference from the committed parameters

PLAIN = ("gain_amp", "gain_sf", "gain_node", "injection_scale", "noise")
THRESHOLD_TERMS = ("step_arm", "step_az", "trip")
UNIT_TERMS = ("unit_step", "trip_step")


def threshold_terms(p):
    """Each threshold term in electrons, the unit terms over the units that code 31 switches."""
    switched = pixel.switched_units(p.trim_units, pixel.CODES - 1)
    terms = {name: getattr(p, name).value / p.gain_sf.value for name in THRESHOLD_TERMS}
    terms.update({name: getattr(p, name).value * switched / p.gain_sf.value for name in UNIT_TERMS})
    return terms


def parameter_difference(run, committed):
    """The largest difference of a run's parameters from the committed ones of its corner, relative
    to each parameter's scale, and that parameter's name. Gains, the injection's scale and the noise
    are held to their own size. The threshold terms, of which the auto-zero step and the trip step lie
    near zero, are taken in electrons over the code range that they act on and held to the committed
    threshold before trim, as is the transistor threshold. Sensitivities are held to the root sum of
    their squares, capacitor sigmas to the largest of them, and unit counts to the units switched at
    code 31."""
    if run.corner != committed.corner:
        raise BenchError(f"the committed parameters are of {committed.corner}, not {run.corner}")
    differences = {name: abs(getattr(run, name).value / getattr(committed, name).value - 1) for name in PLAIN}

    scale = pixel.threshold_before_trim(committed)
    ours, theirs = threshold_terms(run), threshold_terms(committed)
    differences.update({name: abs(ours[name] - theirs[name]) / scale for name in ours})
    if "threshold_e" not in committed.transistors or "threshold_e" not in run.transistors:
        raise BenchError("a transistor threshold is missing from the parameters")
    differences["transistors.threshold_e"] = abs(run.transistors["threshold_e"] - committed.transistors["threshold_e"]) / scale

    for group in ("sensitivities", "capacitors"):
        mine, other = getattr(run, group), getattr(committed, group)
        if set(mine) != set(other):
            raise BenchError(f"the committed {group} name {sorted(other)}, the run {sorted(mine)}")
        values = [value.value for value in other.values()]
        spread = math.sqrt(sum(value**2 for value in values)) if group == "sensitivities" else max(map(abs, values))
        if not spread > 0:
            raise BenchError(f"the committed {group} are all zero")
        differences.update({f"{group}.{name}": abs(mine[name].value - other[name].value) / spread for name in mine})

    differences["trim_units"] = (sum(abs(a - b) for a, b in zip(run.trim_units, committed.trim_units))
                                 / pixel.switched_units(committed.trim_units, pixel.CODES - 1))
    name = max(differences, key=differences.get)
    if not all(math.isfinite(value) for value in differences.values()):
        raise BenchError("a parameter's difference is not a number")
    return differences[name], name


def load_committed(corner):
    path = COMMITTED / f"{corner}.json"
    if not path.is_file():
        raise BenchError(f"no committed parameters for the corner {corner}: {path} is missing")
    return pixel.Parameters.load(path)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    committed = load_committed(corner)
    bench = ModelBench(folder)

    # Charge gains, the follower's pulse and the capacitors of the core
    print("model: gain run", file=sys.stderr)
    text, gains, shape = bench.gain()
    if fallen(shape, PULSE_TAIL) > PULSE_WINDOW:
        raise BenchError(f"the follower's pulse lasts beyond the pulse runs' window of {PULSE_WINDOW * 1e9:g} ns")
    groups = capacitor_groups(listing.capacitors(text))
    drawn = capacitance(*groups["cac"], listing.mim_density(text))
    coupling = bench.coupling()
    node_capacitance = coupling * gains["sf"] / gains["node"]
    scale = TEST_CAPACITANCE / coupling

    def source_slope(node_slope):
        return node_slope * (node_capacitance + TEST_CAPACITANCE) / TEST_CAPACITANCE

    # Threshold steps at both ends of the code, from ramps past the auto-zero level
    print("model: ramp runs", file=sys.stderr)
    steps, ramps = {}, {}
    for code, travel in zip(RAMP_CODES, (60e-3, 30e-3)):
        ramps[code] = bench.ramp(f"ramp_code{code}", code, source_slope(STEP_SLOPE), travel / STEP_SLOPE, fire=False)
        steps[code] = ramp_steps(ramps[code], scale)

    # Injection calibrated against the detector, as a tester does with a source line
    print("model: injection calibration", file=sys.stderr)
    vcal = trim_bench.calibrate(bench.channel)
    injection_drop = bench.injection_drop(vcal)
    injection_scale = injection_drop / (gains["sf"] * GAIN_CHARGE)

    # Comparator trip point after auto-zero, for a pulse of the follower's own shape at both ends of
    # the code. Each bisection starts around the committed parameters' prediction, and falls back to
    # the full range where they no longer hold.
    print("model: pulse runs", file=sys.stderr)
    resolution = 4.0 * gains["sf"] / scale
    trips = {}
    for code in RAMP_CODES:
        estimate = ramps[code]["drop_az"]
        predicted = predicted_amplitude(ramps[code], committed_trip(committed, code), scale)
        guess = (predicted - PULSE_GUESS * resolution, predicted + PULSE_GUESS * resolution)
        full = (0.5 * estimate, 3.0 * estimate)
        if not full[0] <= guess[0] < guess[1] <= full[1]:
            guess = full
        runs = iter(range(1000))
        amplitude, low, count = bisect_pulse(
            lambda value: bench.pulse(f"pulse_code{code}_{next(runs)}", code, value, shape),
            *guess, resolution, full)
        print(f"model: pulse bisection at code {code} took {count} runs", file=sys.stderr)
        trips[code] = fire_threshold(amplitude, low, scale) - steps[code][0]

    # Device sensitivities at code 31, on a slow ramp
    print("model: sensitivity runs", file=sys.stderr)
    devices = comparator_devices(listing.devices(text))
    slope, duration = source_slope(TRIP_SLOPE), 25e-3 / TRIP_SLOPE
    reference = bench.ramp("sensitivity_reference", RAMP_CODES[1], slope, duration)
    found = sensitivities(bench, devices, reference, slope, duration, gains["sf"], scale)

    # Noise for the s-curve width
    print("model: noise runs", file=sys.stderr)
    width = bench.noise()

    parameters = assemble(corner, gains, steps, trips, injection_scale, width, groups, found)
    parameters.check()

    # The model at this corner
    print("model: population", file=sys.stderr)
    print(f"gain_amp_uv = {gains['amp'] * 1e6:.4g}")
    print(f"gain_sf_uv = {gains['sf'] * 1e6:.4g}")
    print(f"gain_node_uv = {gains['node'] * 1e6:.4g}")
    print(f"node_ff = {node_capacitance * 1e15:.4g}")
    print(f"coupling_ff = {coupling * 1e15:.4g}")
    print(f"coupling_drawn_ff = {drawn * 1e15:.4g}")
    for bit in range(pixel.BITS):
        print(f"trim{bit}_units = {parameters.trim_units[bit]}")
    print(f"hold_below_az_mv = {ramps[0]['hold_below_az'] * 1e3:.4g}")
    print(f"q0_e = {pixel.threshold_before_trim(parameters):.1f}")
    print(f"step_e = {pixel.trim_step(parameters):.2f}")
    print(f"q31_e = {pixel.threshold(parameters, 31):.1f}")
    print(f"trip_e = {parameters.trip.value / gains['sf']:.1f}")
    print(f"trip_step_e = {parameters.trip_step.value / gains['sf']:.2f}")
    print(f"injection_scale = {injection_scale:.4f}")
    print(f"width_e = {width:.1f}")

    # The nominal pixel's code is the one that fires half the time, the limit of the search as its
    # injections grow
    nominal = pixel.threshold(parameters, np.arange(pixel.CODES))
    model_code = int(pixel.half_code(nominal, pixel.pixel_injection(parameters))[0])
    print(f"model_code = {model_code}")
    print(f"model_threshold_e = {nominal[model_code]:.1f}")

    pop = pixel.population(parameters, POPULATION, SEED)
    _, trimmed, outside = pixel.trim(pop, width, INJECTIONS, SEED)
    print(f"untrimmed_sigma_e = {np.std(pop.thresholds[:, 16]):.2f}")
    print(f"trimmed_sigma_e = {np.std(trimmed):.2f}")
    print(f"trimmed_mean_e = {np.mean(trimmed):.1f}")
    print(f"untrimmable = {int(outside.sum())}")

    # The transistor trim on the same netlist, and the model at the code that it found
    print("model: transistor trim", file=sys.stderr)
    code, _ = trim_bench.search(bench.channel, vcal)
    measured = trim_bench.threshold(bench.channel, code, 10.0, trim_guess(code, nominal))
    print(f"transistor_threshold_e = {measured:.1f}")
    print(f"model_at_code_e = {nominal[code]:.1f}")
    parameters.transistors = {"code": code, "threshold_e": measured, "vcal_v": vcal,
                              "source": "the transistor trim of the model bench: calibration, search and bisection"}
    print(f"agreement_e = {abs(agreement(parameters, code, measured)):.1f}")

    # The parameters are written once complete, and make model-parameters copies them even where
    # the committed ones differ, as they do after a circuit change
    parameters.save(Path(folder) / "parameters.json", "benches/model_bench.py, the model bench's runs at this corner")

    # The committed parameters of this corner against this run
    difference, name = parameter_difference(parameters, committed)
    print(f"model: largest difference from model/parameters/{corner}.json in {name}", file=sys.stderr)
    print(f"parameters_off_pct = {difference * 100:.3f}")


# The model's code-to-code steps, a short bench of its own

def unit_electrons(rise0, rise31, units, drop):
    """One trim unit's step in electrons: the node's rises when arm rose at codes 0 and 31 (node volts),
    the unit counts of the weights, and the node's drop for GAIN_CHARGE."""
    switched = int(pixel.switched_units(units, pixel.CODES - 1))
    if switched < 1 or not rise0 > rise31 or not drop > 0:
        raise BenchError(f"the arm runs give no trim step: {switched} units, rises {rise0:.4g} and {rise31:.4g} V, "
                         f"drop {drop:.4g} V")
    return (rise0 - rise31) / switched / (drop / GAIN_CHARGE)


def steps_main():
    """The model's largest code-to-code step error from the listing's trim units, and the mean step in
    electrons from the node's rise when arm rises at codes 0 and 31."""
    bench = ModelBench(os.environ.get("SIGNOFF_DIR", "."))
    print("model_steps: arm runs", file=sys.stderr)
    rise0, drop, text = bench.arm_run("steps_code0", 0, charge=True)
    rise31, _, _ = bench.arm_run("steps_code31", pixel.CODES - 1)
    groups = capacitor_groups(listing.capacitors(text))
    units = [groups[f"trim{bit}"][0] for bit in range(pixel.BITS)]
    mean = unit_electrons(rise0, rise31, units, drop) * pixel.switched_units(units, pixel.CODES - 1) / (pixel.CODES - 1)
    error = pixel.step_error(units)
    for bit in range(pixel.BITS):
        print(f"trim{bit}_units = {units[bit]}")
    print(f"mean_step_e = {mean:.2f}")
    print(f"step_error_e = {error * mean:.2f}")
    print(f"step_error_steps = {error:.3f}")


if __name__ == "__main__":
    if sys.argv[1:] == ["steps"]:
        steps_main()
    elif sys.argv[1:]:
        raise SystemExit(f"usage: python3 -m benches.model_bench [steps], not {' '.join(sys.argv[1:])}")
    else:
        main()
