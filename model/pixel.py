"""Threshold model of the pixel"""

import json
import math
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy.special import ndtr

CODES = 32
BITS = 5
TARGET = 2000.0

# Units of each trim weight, bit 0 first, as the array is drawn. The model bench replaces them with
# the counts that it finds on each plate in the extracted listing.
BINARY_UNITS = (1, 2, 4, 8, 16)

# cap_cmim's mismatch in the kit's statistical models: 1 % of the capacitance over the root of one
# instance's area in um2 (capacitors_mod_mismatch.lib, agauss of cap_carea_mm)
CMIM_MISMATCH_UM = 0.01

# sg13_lv threshold mismatch in the kit: delvto sigma over the root of the gate area in um2
# (sg13g2_moslv_mismatch.lib)
DELVTO_MISMATCH_UM = {"nmos": 3.9e-3, "pmos": 2.2e-3}


@dataclass(frozen=True)
class Parameter:
    value: float
    unit: str
    source: str


@dataclass
class Parameters:
    """One corner's parameters, each with the simulation or document that gave it."""

    corner: str
    gain_amp: Parameter
    gain_sf: Parameter
    gain_node: Parameter
    step_arm: Parameter
    step_az: Parameter
    unit_step: Parameter
    trip: Parameter
    trip_step: Parameter
    injection_scale: Parameter
    noise: Parameter
    capacitors: dict = field(default_factory=dict)
    trim_units: list = field(default_factory=lambda: list(BINARY_UNITS))
    sensitivities: dict = field(default_factory=dict)
    transistors: dict = field(default_factory=dict)

    def save(self, path, generator):
        data = {"generator": generator, **asdict(self)}
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        data = json.loads(Path(path).read_text())
        data.pop("generator", None)
        for name, value in list(data.items()):
            if isinstance(value, dict) and set(value) == {"value", "unit", "source"}:
                data[name] = Parameter(**value)
        for group in ("capacitors", "sensitivities"):
            data[group] = {name: Parameter(**value) for name, value in data.get(group, {}).items()}
        if "trim_units" not in data:
            data["trim_units"] = recorded_units(data["capacitors"])
        parameters = cls(**data)
        parameters.check()
        return parameters

    def check(self):
        """Refuse parameters that no working pixel has."""
        for name in ("gain_amp", "gain_sf", "gain_node", "unit_step", "noise", "injection_scale"):
            value = getattr(self, name).value
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"{self.corner}: {name} must be positive, not {value}")
        for name in ("step_arm", "step_az", "trip", "trip_step"):
            if not math.isfinite(getattr(self, name).value):
                raise ValueError(f"{self.corner}: {name} is not a number")
        if not self.step_arm.value > 0:
            raise ValueError(f"{self.corner}: the threshold step must raise the threshold")
        units = self.trim_units
        if (not isinstance(units, (list, tuple)) or len(units) != BITS
                or not all(isinstance(count, int) and count >= 0 for count in units) or sum(units) < 1):
            raise ValueError(f"{self.corner}: trim_units must be {BITS} unit counts, not {units}")


def recorded_units(capacitors):
    """Unit counts of the trim weights from the sources of their mismatch figures, for parameter
    files written before the counts had a field of their own."""
    units = []
    for bit in range(BITS):
        source = capacitors[f"trim{bit}"].source if f"trim{bit}" in capacitors else ""
        if match := re.search(r"\b(\d+) units? of ", source):
            units.append(int(match[1]))
        elif "no unit on this plate" in source:
            units.append(0)
        else:
            raise ValueError(f"no unit count of trim{bit} in the parameters")
    return units


# Equations of the nominal pixel, in detector electrons. The threshold step, the auto-zero's charge
# injection and the trip point are referred to the follower's output, where the signal is gain_sf
# volts per electron. A code switches the trim units of its bits, each of which lowers the step by
# unit_step. The trip point for a pulse grows with the distance that the pulse must cover, because a
# larger pulse passes the trip point faster, so each unit switched also moves it by trip_step.

def switched_units(units, code):
    """Trim units that a code switches, for the unit counts of the weights (bit 0 first)."""
    bits = (np.asarray(code)[..., None] >> np.arange(BITS)) & 1
    return bits @ np.asarray(units)


def threshold_before_trim(p):
    """Q(0): the threshold step and the comparator's trip point after auto-zero, over the gain."""
    return (p.step_arm.value + p.step_az.value + p.trip.value) / p.gain_sf.value


def unit_trim_step(p):
    return (p.unit_step.value + p.trip_step.value) / p.gain_sf.value


def trim_step(p):
    """The mean step a code over the range."""
    return unit_trim_step(p) * switched_units(p.trim_units, CODES - 1) / (CODES - 1)


def threshold(p, code):
    """Q(code) = Q(0) - units switched x step of one unit."""
    return threshold_before_trim(p) - switched_units(p.trim_units, code) * unit_trim_step(p)


def step_error(units):
    """The largest difference of a code-to-code step from the mean step over the range, in mean
    steps, for these unit counts. A binary array gives zero."""
    switched = switched_units(units, np.arange(CODES))
    mean = (switched[-1] - switched[0]) / (CODES - 1)
    if not mean > 0:
        raise ValueError(f"the trim units {list(units)} switch nothing between codes 0 and {CODES - 1}")
    return float(np.max(np.abs(np.diff(switched) - mean)) / mean)


def pixel_injection(p):
    """The detector charge that the injection calibrated for 2000 e gives the nominal pixel."""
    return TARGET * p.injection_scale.value


def fire_probability(charge, threshold_e, width_e):
    """The s-curve: the chance that a charge fires a pixel of this threshold and noise."""
    return ndtr((np.asarray(charge) - threshold_e) / width_e)


def half_code(thresholds, charge):
    """The lowest code that fires at least half the time at this charge, given each pixel's threshold
    at every code (a row a pixel). 31 where none does."""
    thresholds = np.atleast_2d(thresholds)
    fires = thresholds <= np.asarray(charge).reshape(-1, 1)
    return np.where(fires.any(axis=1), np.argmax(fires, axis=1), CODES - 1)


# Mismatch sources

def relative_sigma(units, width_um, length_um):
    """Relative sigma of a capacitor drawn as units separate cap_cmim instances of one size."""
    if units < 1 or width_um <= 0 or length_um <= 0:
        raise ValueError("a capacitor needs one or more units of positive size")
    return CMIM_MISMATCH_UM / math.sqrt(width_um * length_um) / math.sqrt(units)


def threshold_sigma(kind, width_um, length_um, multiplier=1):
    """delvto sigma of one device, in volts."""
    if kind not in DELVTO_MISMATCH_UM:
        raise ValueError(f"no mismatch figure for {kind}")
    return DELVTO_MISMATCH_UM[kind] / math.sqrt(multiplier * width_um * length_um)


@dataclass
class Population:
    """Pixels of one corner, each with its own draw of every mismatch source."""

    thresholds: np.ndarray
    injection: np.ndarray
    sources: dict


def population(p, count, seed):
    """Draw count pixels. Each capacitor scales the terms it carries; device sensitivities add the
    charge-injection and trip-point spread. vth and vtrim are common lines that carry no current in
    the hold, so they move every pixel alike and add no spread."""
    rng = np.random.default_rng(seed)
    caps = p.capacitors

    def draw(name):
        sigma = caps[name].value
        return rng.normal(0.0, sigma, count)

    feedback, injection, coupling, step = draw("cf"), draw("cinj"), draw("cac"), draw("cth")
    weights = np.stack([draw(f"trim{bit}") for bit in range(BITS)], axis=1)
    device_shift = np.zeros(count)
    for name, sensitivity in p.sensitivities.items():
        device_shift += rng.normal(0.0, 1.0, count) * sensitivity.value

    gain = p.gain_sf.value
    units = np.asarray(p.trim_units)
    bits = (np.arange(CODES)[:, None] >> np.arange(BITS)[None, :]) & 1
    trim = ((bits[None, :, :] * (units * (1 + weights))[:, None, :]).sum(axis=2) * p.unit_step.value
            + switched_units(units, np.arange(CODES))[None, :] * p.trip_step.value)
    fixed = p.step_arm.value * (1 + step) + p.step_az.value + p.trip.value
    scale = (1 + feedback)[:, None] / (1 + coupling)[:, None]
    thresholds = (fixed[:, None] - trim) / gain * scale + device_shift[:, None]
    sources = {"cf": feedback, "cinj": injection, "cac": coupling, "cth": step, "devices": device_shift}
    return Population(thresholds, pixel_injection(p) * (1 + injection), sources)


def search(thresholds, charge, width_e, injections, rng):
    """The trim logic's binary search: at each step the code in the middle of the range is set, the
    charge is injected injections times with noise, and the step fires if at least half of them hit.
    Returns the codes found, and the low (code 0 fired) and high (no code fired) flags."""
    thresholds = np.atleast_2d(thresholds)
    count = thresholds.shape[0]
    charge = np.broadcast_to(np.asarray(charge, float), (count,))
    if injections < 1:
        raise ValueError("the search needs one or more injections a step")
    lower = np.zeros(count, int)
    upper = np.full(count, CODES)
    done = np.zeros(count, bool)
    low = np.zeros(count, bool)
    high = np.zeros(count, bool)
    for _ in range(CODES):
        if done.all():
            break
        middle = (lower + upper) // 2
        probability = fire_probability(charge, thresholds[np.arange(count), np.minimum(middle, CODES - 1)], width_e)
        fires = 2 * rng.binomial(injections, probability) >= injections
        active = ~done
        finish_low = active & fires & (lower == middle)
        finish_high = active & ~fires & (middle + 1 == upper)
        upper = np.where(active & fires, middle, upper)
        lower = np.where(active & ~fires, middle + 1, lower)
        low |= finish_low & (middle == 0)
        high |= finish_high & (upper == CODES)
        done |= finish_low | finish_high
    if not done.all():
        raise RuntimeError("the search did not finish")
    return np.minimum(upper, CODES - 1), low, high


def trim(pop, width_e, injections, seed):
    """Trim every pixel of a population with its calibrated injection. Returns the codes, the
    trimmed thresholds for detector charge and the flags of the pixels that the range can't reach."""
    rng = np.random.default_rng(seed)
    codes, low, high = search(pop.thresholds, pop.injection, width_e, injections, rng)
    trimmed = pop.thresholds[np.arange(codes.size), codes]
    return codes, trimmed, low | high
