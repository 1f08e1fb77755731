"""Input noise of the channel from .noise and .ac runs of the hold and auto-zero states"""

import argparse
import math
import os
import re
import sys

import numpy as np

from benches import listing, spice_io

# Approximations of this estimate, each of which the design notes repeat:
# - ngspice has no periodic noise analysis, so each state is analysed at its own operating point and
#   the auto-zero is taken as a sample at the instant the switch opens. The switch opens while fully
#   on, so the slow turn-off of the real az edge is not credited.
# - A source acting in both states is taken to have the same spectrum in both, although CAC loads the
#   follower differently in each.
# - The operating point has stage 1's output at its own trip point, about 20 mV below stage 2's,
#   where the decision is taken and stage 2's Miller capacitance band-limits stage 1 a little more.
# - Sources reaching the decision through the node use the loop response of the follower's signal,
#   and the devices of both stages and stage 1's load bias that of a current into stage 1's output.
#   Stage 1's gate current noise, which enters at the node, goes with stage 1.
# - Only the T-switch pair is counted as a sampled-only source. The plate switches of CTH and the trim
#   weights act in one state each but are weighted like sources of both, which moves the total by well
#   under 1 %.

# The stage 1 load's bias master lies outside the core and keeps its name in every netlist
LOAD_BIAS = "xbias_back.xbp"

TEST_CHARGES = (20.0, 40.0)
LINEARITY = 0.05


class EstimateError(ValueError):
    pass


def _checked(frequency, density):
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise EstimateError("a spectrum needs two or more points, each with a density")
    if np.any(np.diff(frequency) <= 0) or frequency[0] < 0 or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise EstimateError("a spectrum needs rising frequencies and finite densities of zero or more")
    return frequency, density


def power(frequency, density):
    """Mean square of a noise of this density (units/sqrt(Hz))."""
    frequency, density = _checked(frequency, density)
    power_density = density**2
    return float(np.sum((power_density[1:] + power_density[:-1]) / 2 * np.diff(frequency)))


def segment_weights(frequency, stored, hold):
    """The integral of |1 - G exp(-j 2 pi f hold)|^2 over each segment of the grid, with G the mean of
    its end values. On a log grid the phase turns many times within one segment above a few 100 kHz,
    so the weight is integrated exactly rather than sampled."""
    frequency = np.asarray(frequency, float)
    stored = np.asarray(stored, complex)
    if stored.shape != frequency.shape or not np.all(np.isfinite(stored)):
        raise EstimateError("the stored fraction needs one finite value at each frequency")
    if not hold > 0:
        raise EstimateError("the hold time must be positive")
    g = (stored[1:] + stored[:-1]) / 2
    k = 2 * math.pi * hold
    low, high = frequency[:-1], frequency[1:]
    cosine = (np.sin(k * high) - np.sin(k * low)) / k
    sine = -(np.cos(k * high) - np.cos(k * low)) / k
    return (1 + np.abs(g) ** 2) * (high - low) - 2 * (g.real * cosine + g.imag * sine)


def weighted_power(frequency, density, stored, hold):
    """Mean square at the decision of n(t) - G n(0), for a noise n of this density in the hold, a time
    hold after the switch opened. G (complex, one value a frequency) is the part of n that the auto-zero
    stored, as seen at the decision. G = 1 gives the plain difference, weighted by 2 (1 - cos)."""
    frequency, density = _checked(frequency, density)
    power_density = density**2
    return float(np.sum((power_density[1:] + power_density[:-1]) / 2 * segment_weights(frequency, stored, hold)))


def stored_fractions(hold_input, az_input, hold_first, az_first):
    """The fraction G of a source that the auto-zero stores, as seen at stage 1's output in the hold.
    Each argument holds the complex responses v(first), v(node) and v(sf) of one state to one probe:
    a current at the input, or a current into stage 1's output. Returns (G through the node, G of
    stage 1's own sources, stage 1's gain at the lowest frequency)."""
    gain = hold_input["first"] / hold_input["node"]
    dc_gain = gain[0]
    if not dc_gain.real < 0 or abs(dc_gain.imag) > 0.05 * abs(dc_gain):
        raise EstimateError(f"stage 1's gain at the lowest frequency is {dc_gain:.3g}, not an inversion")

    # Through the node: in the hold the node follows the follower by the coupling k, and the auto-zero
    # loop leaves (1 - H) k of it on the node, so H is stored
    coupling = hold_input["node"] / hold_input["sf"]
    loop = 1 - (az_input["node"] / az_input["sf"]) / coupling
    through_node = loop * dc_gain / gain

    # Stage 1's own sources act as a current into its output; the auto-zero stores the node voltage
    # that such a current leaves, which stage 1 then inverts
    through_stage = -dc_gain * az_first["node"] / hold_first["first"]
    return through_node, through_stage, dc_gain


def bandwidth(frequency, response):
    """The first frequency at which |response| falls below its value at the lowest frequency over sqrt(2)."""
    magnitude = np.abs(response)
    below = np.nonzero(magnitude < magnitude[0] / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise EstimateError("the response does not fall by 3 dB within the grid")
    i = below[0]
    ratio = (magnitude[0] / math.sqrt(2) - magnitude[i - 1]) / (magnitude[i] - magnitude[i - 1])
    return float(math.exp(math.log(frequency[i - 1]) + ratio * (math.log(frequency[i]) - math.log(frequency[i - 1]))))


def devices(plot):
    """Each device's total density from a noise plot, by the device's path. ngspice lists a device's
    total as onoise_NAME at the top level and onoise_TYPE.PATH inside a subcircuit, and each of its
    parts with a further _PART."""
    names = set(plot)
    found = {}
    for name in plot:
        if not name.startswith("onoise_") or name == "onoise_spectrum" or name.rsplit("_", 1)[0] in names:
            continue
        path = re.sub(r"^[a-z]\.", "", name[len("onoise_"):])
        found[re.sub(r"\.n(sg13_\w+)$", "", path)] = np.asarray(plot[name], float)
    if not found:
        raise EstimateError("the noise plot lists no device")
    total = np.sum([density**2 for density in found.values()], axis=0)
    if not np.allclose(total, np.asarray(plot["onoise_spectrum"], float) ** 2, rtol=0.01, atol=0):
        raise EstimateError("the devices' densities do not add up to the total")
    return found


def comparator_devices(found):
    """Paths of the T-switch pair and of the comparator stages' devices, from the listing's devices,
    found by their nets so that an extracted core, whose devices are renamed, serves as well."""
    switches, stages = set(), {LOAD_BIAS}
    for device in found:
        channel = {device.drain, device.source}
        name = listing.path(device.instance)
        if device.kind == "nmos" and device.gate == "az" and channel in ({"node", "middle"}, {"middle", "first"}):
            switches.add(name)
        elif device.kind == "nmos" and (device.gate == "first" or device.gate == "node" and "first" in channel):
            stages.add(name)
        elif device.kind == "pmos" and device.gate == "vbp_cmp" and channel & {"first", "out"}:
            stages.add(name)
    if len(switches) != 2:
        raise EstimateError(f"the listing holds {len(switches)} T-switch devices, not 2")
    return switches, stages


def estimate(frequency, hold_devices, az_devices, through_node, through_stage, dc_gain, hold, switch_names, stage_names):
    """Mean square at stage 1's output for each device: its hold noise less what the auto-zero stored,
    and for the T-switch its own noise sampled on the node when the switch opens."""
    switches = [name for name in az_devices if name in switch_names]
    stage = [name for name in hold_devices if name in stage_names]
    if not switches:
        raise EstimateError("no T-switch device in the auto-zero noise")
    if not stage:
        raise EstimateError("no device of the comparator stages in the hold noise")
    result = {}
    for name, density in hold_devices.items():
        if name in switches:
            result[name] = power(frequency, density)
        else:
            result[name] = weighted_power(frequency, density, through_stage if name in stage else through_node, hold)
    for name in switches:
        result[name] = result.get(name, 0.0) + abs(dc_gain) ** 2 * power(frequency, az_devices[name])
    return result


def group(name):
    """A short label for the split: the device's path below the pixel core."""
    return name.replace("xpixel.", "")


def _responses(folder, name):
    _, plot = spice_io.raw(os.path.join(folder, name))
    try:
        return {"frequency": plot["frequency"].real, "first": plot["v(first)"], "node": plot["v(node)"], "sf": plot["v(sf)"]}
    except KeyError as missing:
        raise EstimateError(f"{name} lacks {missing}") from None


def _noise(folder, name):
    _, plot = spice_io.raw(os.path.join(folder, name))
    if "frequency" not in plot or "onoise_spectrum" not in plot:
        raise EstimateError(f"{name} is not a noise spectrum")
    return np.asarray(plot["frequency"], float), devices(plot)


def analyse(folder, log="run.log", hold=10e-6):
    """The estimate from the files that the noise deck wrote in folder. Returns the figures and each
    device's share in electrons."""
    print("noise: reading the gains", file=sys.stderr)
    found = spice_io.figures(os.path.join(folder, log))
    az, arm = spice_io.figure(found, "hold_az_v"), spice_io.figure(found, "hold_arm_v")
    if not arm > 0.5 or not az < 0.1 * arm:
        raise EstimateError(f"the gains were not taken in the hold state (az {az:.3g} V, arm {arm:.3g} V)")
    small, large = spice_io.figure(found, "gain_small_uv"), spice_io.figure(found, "gain_first_uv")
    if not small > 0 or not large > 0:
        raise EstimateError("a test charge gave no step at stage 1's output")
    if abs(small / large - 1) > LINEARITY:
        raise EstimateError(f"stage 1 is not linear: {small:.4g} and {large:.4g} uV/e for {TEST_CHARGES[0]:g} and {TEST_CHARGES[1]:g} e")
    gain = large * 1e-6

    # Read the responses and the spectra on one grid
    print("noise: reading the responses and spectra", file=sys.stderr)
    responses = {name: _responses(folder, f"ac_{name}.raw") for name in ("hold_input", "az_input", "hold_first", "az_first")}
    frequency, hold_devices = _noise(folder, "noise_hold.raw")
    az_frequency, az_devices = _noise(folder, "noise_az.raw")
    for grid in [az_frequency] + [response["frequency"] for response in responses.values()]:
        if grid.shape != frequency.shape or not np.allclose(grid, frequency, rtol=1e-9):
            raise EstimateError("the runs do not share one frequency grid")

    # Find the T-switch and the stage devices by their nets
    path = os.path.join(folder, "listing.txt")
    if not os.path.isfile(path):
        raise EstimateError(f"{path} is missing")
    with open(path, errors="replace") as text:
        switches, stages = comparator_devices(listing.devices(text.read()))

    # Weight each device and sum
    print("noise: weighting the hold noise by the auto-zero", file=sys.stderr)
    through_node, through_stage, dc_gain = stored_fractions(*responses.values())
    parts = estimate(frequency, hold_devices, az_devices, through_node, through_stage, dc_gain, hold, switches, stages)
    electrons = {name: math.sqrt(value) / gain for name, value in parts.items()}
    stage_gain = responses["hold_input"]["first"] / responses["hold_input"]["node"]
    figures = {
        "stage1_gain": abs(dc_gain),
        "stage1_peaking": np.max(np.abs(stage_gain)) / abs(dc_gain),
        "hold_bandwidth_mhz": bandwidth(frequency, stage_gain) / 1e6,
        "az_bandwidth_mhz": bandwidth(frequency, through_node * stage_gain / dc_gain) / 1e6,
        "enc_stages_e": math.sqrt(sum(parts[name] for name in parts if name in stages)) / gain,
        "enc_switch_e": math.sqrt(sum(parts[name] for name in parts if name in switches)) / gain,
        "enc_e": math.sqrt(sum(parts.values())) / gain,
    }
    return figures, electrons


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--hold", type=float, default=10e-6, help="seconds from auto-zero to the decision")
    parser.add_argument("--split", type=int, default=12, help="devices to list, largest first")
    args = parser.parse_args()

    figures, electrons = analyse(args.folder, "run.log", args.hold)
    for name, value in sorted(electrons.items(), key=lambda item: -item[1])[:args.split]:
        print(f"split: {group(name):40s} {value:7.1f} e")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
