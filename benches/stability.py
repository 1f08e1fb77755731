"""Charge amplifier loop gain on the pixel core"""

import math
import os
import re
import sys

import numpy as np

from benches import headroom, rig, spice_io
from benches.listing import devices

# The loop is broken at the gate of the charge amplifier's input device, which moves to this net
BREAK = "loop_gate"
RETURN = "in"
OUTPUT = "amp"
PROBE = "vprobe"

SWEEP = "ac dec 50 1k 10g"
LOW_FREQUENCY = 1e4


class LoopError(ValueError):
    pass


# Input device and the netlist rewrite

def input_devices(listing):
    """The PMOS devices of an expanded listing with their gate on in and their channel on vdda."""
    found = [device for device in devices(listing)
             if device.kind == "pmos" and device.gate == RETURN and "vdda" in (device.drain, device.source)]
    if not found:
        raise LoopError("the listing holds no PMOS with its gate on in and its channel on vdda")
    return found


def hierarchy(instance):
    """The instance names from the top of the deck down to a device of the listing, such as
    ('xpixel', 'xamp', 'xinput') for n.xpixel.xamp.xinput.nsg13_lv_pmos."""
    parts = instance.lower().split(".")
    path = tuple(parts[1:-1])
    if len(parts) < 3 or parts[0] != "n" or not all(re.fullmatch(r"x\w+", part) for part in path):
        raise LoopError(f"the device {instance} is not a kit device inside a subcircuit instance")
    return path


def statements(text):
    """The lines of a netlist with each continuation joined to its statement."""
    joined = []
    last = None
    for line in text.split("\n"):
        if line.startswith("+"):
            if last is None:
                raise LoopError(f"a continuation line follows no statement: {line!r}")
            joined[last] += " " + line[1:].strip()
            continue
        joined.append(line)
        if line.strip() and not line.lstrip().startswith("*"):
            last = len(joined) - 1
    return joined


def tokens(statement):
    """The fields of a statement, without its inline comment and with no spaces around '='."""
    statement = re.split(r"\s[$;]", " " + statement, maxsplit=1)[0]
    return re.sub(r"\s*=\s*", "=", statement).split()


def subcircuit_place(fields):
    """The place of the called subcircuit in an instance line: its last field that is not a parameter."""
    names = [index for index, field in enumerate(fields) if "=" not in field and field.lower() != "params:"]
    if len(names) < 2:
        raise LoopError(f"the instance {fields[0]} names no subcircuit")
    return names[-1]


def break_gates(text, paths, net=BREAK):
    """The netlist with the gate of each device on these paths moved to a new net, which every
    subcircuit above the device passes up as a new port to the top of the deck."""
    if not paths:
        raise LoopError("no device to break the loop at")
    if re.search(rf"(?<![\w.]){net}(?![\w.])", text, re.I):
        raise LoopError(f"the netlist already uses the net {net}")
    lines = statements(text)

    # Index the definitions and instances of every subcircuit
    definitions, instances, calls = {}, {}, {}
    scope = []
    for index, line in enumerate(lines):
        fields = tokens(line)
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2:
                raise LoopError(f"a subcircuit has no name: {line!r}")
            name = fields[1].lower()
            if name in definitions:
                raise LoopError(f"the subcircuit {name} is defined twice")
            definitions[name] = index
            scope.append(name)
        elif keyword == ".ends":
            if not scope:
                raise LoopError(".ends without .subckt")
            scope.pop()
        elif keyword.startswith("x"):
            owner = scope[-1] if scope else None
            instances[(owner, keyword)] = index
            called = fields[subcircuit_place(fields)].lower()
            calls[called] = calls.get(called, 0) + 1
    if scope:
        raise LoopError(f"the subcircuit {scope[-1]} has no .ends")

    # Follow each path down to its device
    devices, passes = set(), {}
    for path in paths:
        owner = None
        for name in path[:-1]:
            if (owner, name) not in instances:
                raise LoopError(f"no instance {name} in {owner or 'the top level'}")
            index = instances[(owner, name)]
            fields = tokens(lines[index])
            owner = fields[subcircuit_place(fields)].lower()
            if owner not in definitions:
                raise LoopError(f"the subcircuit {owner} is not defined in the netlist")
            passes[index] = owner
        if (owner, path[-1]) not in instances:
            raise LoopError(f"no device {path[-1]} in {owner or 'the top level'}")
        devices.add(instances[(owner, path[-1])])

    # Refuse a subcircuit that another instance also calls, which its new port would break
    ports = set(passes.values())
    for name in ports:
        if calls[name] != 1:
            raise LoopError(f"the subcircuit {name} is called {calls[name]} times, not once")

    # Move each device's gate, pass the net through each level, and add the ports
    for index in devices:
        fields = tokens(lines[index])
        if subcircuit_place(fields) < 5:
            raise LoopError(f"the device line is too short for drain, gate, source and bulk: {lines[index]!r}")
        fields[2] = net
        lines[index] = " ".join(fields)
    for index in passes:
        fields = tokens(lines[index])
        fields.insert(subcircuit_place(fields), net)
        lines[index] = " ".join(fields)
    for name in ports:
        index = definitions[name]
        fields = tokens(lines[index])
        place = next((i for i, field in enumerate(fields) if "=" in field or field.lower() == "params:"), len(fields))
        fields.insert(place, net)
        lines[index] = " ".join(fields)
    return "\n".join(lines)


# Loop-gain arithmetic

def voltage_ratio(returned, forward):
    """Loop gain seen by a series voltage injection: the return side over the forward side."""
    return -np.asarray(returned, complex) / np.asarray(forward, complex)


def current_ratio(probe, injected=1.0):
    """Loop gain seen by a current injected into the forward side, with the probe source carrying the
    current that the return side takes from the joined node."""
    probe = np.asarray(probe, complex)
    return probe / (injected - probe)


def loop_gain(voltage, current):
    """Middlebrook's combination of the voltage and current injections, exact for one loop with
    any loading on either side of the break."""
    voltage, current = np.asarray(voltage, complex), np.asarray(current, complex)
    return (voltage * current - 1) / (voltage + current + 2)


def _checked(frequency, values):
    frequency, values = np.asarray(frequency, float), np.asarray(values, complex)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != values.shape:
        raise LoopError("a response needs two or more frequencies, each with one value")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError("a response needs positive, rising frequencies")
    if not np.all(np.isfinite(values)) or np.any(values == 0):
        raise LoopError("a response holds a value that is not a finite, non-zero number")
    return frequency, values


def level_db(frequency, values, at):
    """The magnitude in dB at one frequency, interpolated on a log frequency scale."""
    frequency, values = _checked(frequency, values)
    if not frequency[0] <= at <= frequency[-1]:
        raise LoopError(f"{at:g} Hz lies outside the sweep")
    return float(np.interp(math.log10(at), np.log10(frequency), 20 * np.log10(np.abs(values))))


def margin(frequency, loop):
    """The least phase margin in degrees over every unity-gain crossing of the loop gain, and its
    frequency. The loop must start above unity with negative feedback and end below unity."""
    frequency, loop = _checked(frequency, loop)
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) >= 90:
        raise LoopError(f"the loop starts with a phase of {phase[0]:.1f} deg, which is positive feedback")
    if magnitude[0] <= 0:
        raise LoopError(f"the loop gain is {magnitude[0]:.1f} dB at the start of the sweep")
    if magnitude[-1] >= 0:
        raise LoopError(f"the loop gain is still {magnitude[-1]:.1f} dB at the end of the sweep")

    crossings = []
    log_frequency = np.log10(frequency)
    for i in np.nonzero((magnitude[:-1] >= 0) != (magnitude[1:] >= 0))[0]:
        share = magnitude[i] / (magnitude[i] - magnitude[i + 1])
        at = 10 ** (log_frequency[i] + share * (log_frequency[i + 1] - log_frequency[i]))
        crossings.append((180 + phase[i] + share * (phase[i + 1] - phase[i]), at))
    return min(crossings)


# Runs

def read_runs(voltage_file, current_file, forward=BREAK, returned=RETURN, output=OUTPUT, probe=PROBE):
    """Frequencies, the two injections' loop gains and the amplifier's own gain (its output over its
    gate) from the raw files of the voltage and the current injection."""
    runs = []
    for path in (voltage_file, current_file):
        _, plot = spice_io.raw(path)
        names = {name.lower(): values for name, values in plot.items()}
        wanted = ("frequency", f"v({forward})", f"v({returned})", f"v({output})", f"i({probe})")
        missing = [name for name in wanted if name not in names]
        if missing:
            raise LoopError(f"{path} lacks {', '.join(missing)}")
        runs.append(names)
    voltage, current = runs
    frequency = voltage["frequency"].real
    if frequency.shape != current["frequency"].shape or not np.allclose(frequency, current["frequency"].real):
        raise LoopError("the two injections were swept over different frequencies")

    # Check that each run injected what it should
    step = voltage[f"v({forward})"] - voltage[f"v({returned})"]
    if not np.allclose(step, 1, atol=1e-6):
        raise LoopError("the voltage run did not step the break by 1 V")
    if not np.allclose(current[f"v({forward})"], current[f"v({returned})"], atol=1e-9, rtol=1e-6):
        raise LoopError("the current run left a voltage across the break")

    tv = voltage_ratio(voltage[f"v({returned})"], voltage[f"v({forward})"])
    ti = current_ratio(current[f"i({probe})"])
    gain = voltage[f"v({output})"] / voltage[f"v({forward})"]
    return frequency, tv, ti, gain


def report(frequency, tv, ti, gain):
    """The bench's figures from the two injections, as name and value pairs."""
    loop = loop_gain(tv, ti)
    phase_margin, ugf = margin(frequency, loop)
    return [("phase_margin_deg", phase_margin), ("ugf_mhz", ugf / 1e6),
            ("loop_gain_10khz_db", level_db(frequency, loop, LOW_FREQUENCY)),
            ("open_loop_gain_db", level_db(frequency, gain, LOW_FREQUENCY))]


def operating_point(log):
    """Refuse a run whose operating point fell back to a transient one, which leaves floating
    nodes wherever the fallback stopped."""
    if re.search(r"transient op", log, re.I):
        raise rig.SimulationError("the operating point failed and fell back to a transient one")


def elements():
    """The hold state (arm high, az low) at trim code 16, with stage 1 closed on the node at DC
    only. The node floats between auto-zeros, so the bench-only inductor holds it at stage 1's
    trip point, as the noise bench does. Over the sweep it is open."""
    strobes = headroom.elements_for()(vaz=0.0, varm="{vddd}")
    return strobes + ["lhold first node 1g"]


def main():
    channel = rig.Rig(os.environ.get("SIGNOFF_DIR", "."), "benches/rig_core.spice")

    # Find the input device
    print("stability: listing the devices", file=sys.stderr, flush=True)
    text, _ = channel.listing("listing", elements(), ["op"])
    found = input_devices(text)
    for device in found:
        print(f"stability: input device {device.instance}", file=sys.stderr, flush=True)

    # Move its gate to the break in a copy of the cells and the rig
    text = break_gates(channel.netlist.read_text() + "\n" + channel.circuit, [hierarchy(d.instance) for d in found])
    broken = channel.folder / "broken.spice"
    broken.write_text(text)
    channel.netlist, channel.circuit = broken, "* Cells and rig with the loop broken are in broken.spice"

    # Inject a voltage in series with the break, then a current into its forward side
    vectors = f"v({BREAK}) v({RETURN}) v({OUTPUT}) i({PROBE})"
    probes = [f"{PROBE} {BREAK} {RETURN} dc 0 ac 1", f"iprobe 0 {BREAK} dc 0 ac 0", f".save {vectors}"]
    control = ["op", f"let baseline_v = v({OUTPUT})", "print baseline_v",
               SWEEP, f"write voltage.raw {vectors}",
               f"alter @{PROBE}[acmag] = 0", "alter @iprobe[acmag] = 1",
               SWEEP, f"write current.raw {vectors}"]
    raws = [channel.folder / "voltage.raw", channel.folder / "current.raw"]
    for path in raws:
        path.unlink(missing_ok=True)
    print("stability: voltage and current injections", file=sys.stderr, flush=True)
    values, _ = channel.run("loop", {}, elements() + probes, control)
    operating_point((channel.folder / "loop.log").read_text(errors="replace"))
    baseline = spice_io.figure(values, "baseline_v")

    figures = report(*read_runs(*raws))
    for name, value in figures:
        print(f"{name} = {value:.4g}")
    print(f"baseline_v = {baseline:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (LoopError, rig.SimulationError, spice_io.ReadError) as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
