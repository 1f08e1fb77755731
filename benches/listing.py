"""MOS devices of an expanded ngspice listing, named by their nets"""

import re
from dataclasses import dataclass

# The pixel core sits at this place in the rigs. Its inner nets are named x1.n in the schematic and
# x1_n in an extracted core, so both are written x1_n here.
CORE = "xpixel."

DEVICE = re.compile(r"^\s*\d+\s*:\s*(n\.\S+\.nsg13_lv_([np])mos)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")


@dataclass(frozen=True)
class Device:
    instance: str
    kind: str
    drain: str
    gate: str
    source: str


def net(name):
    """A listing's net, with the core's inner nets written x1_n."""
    name = name.lower()
    if name.startswith(CORE):
        return name[len(CORE):].replace(".", "_")
    return name


def devices(listing):
    """The sg13_lv MOS devices of an expanded ngspice listing."""
    found = []
    for line in listing.split("\n"):
        match = DEVICE.match(line)
        if match:
            instance, letter, drain, gate, source, _, model = match.groups()
            kind = f"{letter}mos"
            if f"lv_{kind}" not in model.lower():
                raise ValueError(f"device {instance} names the model {model}")
            found.append(Device(instance, kind, net(drain), net(gate), net(source)))
    if not found:
        raise ValueError("the listing holds no sg13_lv device")
    return found


def path(instance):
    """A device's path as the noise plots name it: n.xpixel.x25.nsg13_lv_nmos is xpixel.x25."""
    return re.sub(r"\.nsg13_lv_[np]mos$", "", re.sub(r"^n\.", "", instance.lower()))
