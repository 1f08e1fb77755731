"""Headroom of the saturated analog devices in the hold state"""

import os
import sys
from dataclasses import dataclass

from benches import rig, spice_io
from benches.listing import devices

# Force the comparator node this far from stage 1's trip point to make the hold quiet or a hit
OFFSET = 0.1

# Least sink current, in amperes, that shows the driver is on
DRIVER_ON = 1e-6


@dataclass(frozen=True)
class Role:
    """A saturated device, named by its block and job and found by its gate and channel nets."""
    block: str
    name: str
    kind: str
    gate: str
    channel: frozenset
    states: tuple = ("quiet", "hit")


def role(block, name, kind, gate, drain, source, states=("quiet", "hit")):
    return Role(block, name, kind, gate, frozenset((drain, source)), states)


# The lower devices of the composite source and of its copy, and the feedback device, are left
# out: the first two run in triode by 18 to 29 mV by design, the last in weak inversion with a few
# mV across it. The driver sink carries current only with a hit. The converter's copy and its
# reference pair meet at the decision node, so each is saturated only on its own side of a
# decision: the copy without a hit, the reference and its cascode with one.
ROLES = (
    role("charge_amp", "input", "pmos", "in", "xamp_cascode", "vdda"),
    role("charge_amp", "cascode", "pmos", "vcasp", "amp", "xamp_cascode"),
    role("charge_amp", "source", "nmos", "vbn_csa", "amp", "xamp_lower"),
    role("charge_amp", "copy", "nmos", "vbn_csa", "xamp_mirror", "xamp_copylow"),
    role("charge_amp", "diode", "pmos", "xamp_mirror", "xamp_mirror", "vdda"),
    role("charge_amp", "lift", "pmos", "xamp_mirror", "xamp_lift", "vdda"),
    role("follower", "driver", "nmos", "amp", "vdda", "sf"),
    role("follower", "sink", "nmos", "vbn_sf", "sf", "0"),
    role("driver", "sink", "nmos", "vbn_out", "col", "xdriver_tail", states=("hit",)),
    role("column_converter", "sink", "nmos", "vbn_col", "col", "0"),
    role("column_converter", "common_gate", "nmos", "vcg", "xconverter.drain", "col"),
    role("column_converter", "copy", "pmos", "xconverter.drain", "xconverter.compare", "vddc", states=("quiet",)),
    role("column_converter", "reference", "nmos", "vbn_col", "xconverter.reference", "0", states=("hit",)),
    role("column_converter", "cascode", "nmos", "vcg", "xconverter.compare", "xconverter.reference", states=("hit",)),
)


def assign(roles, found):
    """Each role with the devices that fill it. A role that no device fills is an error."""
    assigned = {}
    for each in roles:
        matches = [device for device in found if device.kind == each.kind and device.gate == each.gate
                   and frozenset((device.drain, device.source)) == each.channel]
        if not matches:
            raise ValueError(f"no {each.kind} with gate {each.gate} and channel {sorted(each.channel)} "
                             f"for the {each.block} {each.name}")
        assigned[each] = matches
    return assigned


def margin(vds, vdss):
    """Vds less Vdsat in volts, from the signed values of either device type."""
    return abs(vds) - abs(vdss)


def least(margins):
    """The smallest of (margin, label) pairs."""
    margins = list(margins)
    if not margins:
        raise ValueError("no margin to judge")
    return min(margins, key=lambda pair: pair[0])


def listing_run(channel, elements):
    """Write the expanded listing, and find stage 1's trip point with the auto-zero loop closed."""
    text, found = channel.listing("listing", elements(vaz=channel.vddd, varm=0.0),
                                  ["op", "let trip_v = v(node)", "print trip_v"])
    return text, spice_io.figure(found, "trip_v")


def hold_run(channel, elements, assigned, trip):
    """Operating points of the quiet hold and of the hold with a hit. Returns (margin, label) pairs."""
    names = {}
    prints = []
    for each, matches in assigned.items():
        for device in matches:
            key = f"d{len(names)}"
            names[key] = (each, device)
            probe = f"@{device.instance}"
            prints += [f"let {key}_vds = {probe}[vds]", f"let {key}_vdss = {probe}[vdss]", f"let {key}_ids = {probe}[ids]"]
    control = []
    for state, level in (("quiet", trip + OFFSET), ("hit", trip - OFFSET)):
        control += [f"alter vforce dc = {level}", "op", f"let {state}_hit_v = v(hit)", f"print {state}_hit_v"]
        control += [line.replace("let d", f"let {state}_d") for line in prints]
        control += [f"print {state}_{key}_{item}" for key in names for item in ("vds", "vdss", "ids")]
    force = ["vforce force 0 dc 0", "lforce force node 1"]
    found, _ = channel.run("hold", {}, elements(vaz=0.0, varm=channel.vddd) + force, control)

    if rig.digital(spice_io.figure(found, "quiet_hit_v"), channel.vddd):
        raise rig.SimulationError("the converter reports a hit in the quiet hold")
    if not rig.digital(spice_io.figure(found, "hit_hit_v"), channel.vddd):
        raise rig.SimulationError("the converter reports no hit with the node below its trip point")

    margins = []
    for state in ("quiet", "hit"):
        for key, (each, device) in names.items():
            if state not in each.states:
                continue
            value = lambda item: spice_io.figure(found, f"{state}_{key}_{item}")
            if each.block == "driver" and abs(value("ids")) < DRIVER_ON:
                raise rig.SimulationError(f"the driver sink carries {abs(value('ids')) * 1e6:.2f} uA in the hit state")
            margins.append((margin(value("vds"), value("vdss")), f"{each.block} {each.name} ({device.instance}, {state})"))
    return margins


def elements_for(code=16):
    """Strobes and the static trim code, each through a kit buffer, as the noise bench drives them."""
    def elements(vaz, varm):
        lines = [f"vaz az_level 0 {vaz}", "xaz az_level az bench_d 0 strobe",
                 f"varm arm_level 0 {varm}", "xarm arm_level arm bench_d 0 strobe",
                 "vinject inject_level 0 0", "xinject inject_level inj bench_d 0 strobe"]
        for bit in range(5):
            level = "{vddd}" if code >> bit & 1 else "0"
            lines += [f"vtrim{bit} trim{bit}_level 0 {level}", f"xtrim{bit} trim{bit}_level trim{bit} bench_d 0 strobe"]
        return lines
    return elements


def main():
    channel = rig.Rig(os.environ.get("SIGNOFF_DIR", "."), "benches/rig_core.spice")
    elements = elements_for()
    print("headroom: listing the devices", file=sys.stderr, flush=True)
    listing, trip = listing_run(channel, elements)
    assigned = assign(ROLES, devices(listing))
    print(f"headroom: {sum(map(len, assigned.values()))} devices in {len(ROLES)} roles, trip point {trip:.3f} V",
          file=sys.stderr, flush=True)
    margins = hold_run(channel, elements, assigned, trip)

    for block in dict.fromkeys(each.block for each in ROLES):
        value, _ = least(pair for pair in margins if pair[1].startswith(block + " "))
        print(f"{block}_mv = {value * 1e3:.1f}")
    for value, label in sorted(margins):
        print(f"headroom: {value * 1e3:7.1f} mV  {label}", file=sys.stderr)
    value, label = least(margins)
    print(f"least_mv = {value * 1e3:.1f}")
    print(f"headroom: least at the {label}", file=sys.stderr)


if __name__ == "__main__":
    main()
