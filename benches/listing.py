"""MOS devices of an expanded ngspice listing, named by their nets"""

import re
from dataclasses import dataclass

# The pixel core sits at this place in the rigs. Its inner nets are named x1.n in the schematic and
# x1_n in an extracted core, so both are written x1_n here.
CORE = "xpixel."

DEVICE = re.compile(r"^\s*\d+\s*:\s*(n\.\S+\.nsg13_lv_([np])mos)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")
SIZE = re.compile(r"\b(w|l|mult)=\s*([-+0-9.eE]+)")
PLATE = re.compile(r"^\s*\d+\s*:\s*r\.(\S+)\.r1\s+(\S+)\s+(\S+)\s")
MIM = re.compile(r"^\s*\d+\s*:\s*c\.(\S+)\.c1\s+(\S+)\s+(\S+)\s+cmim_core\s+(.*)$")
MIM_MODEL = re.compile(r"^\s*\d+\s*:\s*\.model\s+cmim_core\s+c\s*\((.*)\)", re.I)


@dataclass(frozen=True)
class Device:
    instance: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float = 0.0
    length: float = 0.0
    multiplier: float = 1.0


@dataclass(frozen=True)
class Capacitor:
    instance: str
    top: str
    bottom: str
    width_um: float
    length_um: float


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
            sizes = {key: float(value) for key, value in SIZE.findall(line)}
            found.append(Device(instance, kind, net(drain), net(gate), net(source),
                                sizes.get("w", 0.0), sizes.get("l", 0.0), sizes.get("mult", 1.0)))
    if not found:
        raise ValueError("the listing holds no sg13_lv device")
    return found


def path(instance):
    """A device's path as the noise plots name it: n.xpixel.x25.nsg13_lv_nmos is xpixel.x25."""
    return re.sub(r"\.nsg13_lv_[np]mos$", "", re.sub(r"^n\.", "", instance.lower()))


def capacitors(listing):
    """The cap_cmim instances of an expanded listing, with the nets of their plates. The kit's
    subcircuit puts a small resistor between the top plate's pin and the capacitor."""
    tops, found = {}, []
    lines = listing.split("\n")
    for line in lines:
        if match := PLATE.match(line):
            tops[match[1]] = (match[2], match[3])
    for line in lines:
        if match := MIM.match(line):
            instance, inner, bottom, rest = match.groups()
            if instance not in tops or tops[instance][1] != inner:
                raise ValueError(f"capacitor {instance} has no top-plate resistor")
            sizes = {key: float(value) for key, value in SIZE.findall(rest)}
            if "w" not in sizes or "l" not in sizes:
                raise ValueError(f"capacitor {instance} has no size")
            found.append(Capacitor(instance, net(tops[instance][0]), net(bottom), sizes["w"], sizes["l"]))
    if not found:
        raise ValueError("the listing holds no cap_cmim")
    return found


def mim_density(listing):
    """cmim_core's area and perimeter capacitance (F/um2, F/um) at the corner that the listing ran."""
    for line in listing.split("\n"):
        if match := MIM_MODEL.match(line):
            values = dict(re.findall(r"(\w+)=\s*([-+0-9.eE]+)", match[1].lower()))
            if "cj" in values and "cjsw" in values:
                return float(values["cj"]), float(values["cjsw"])
    raise ValueError("the listing holds no cmim_core model with cj and cjsw")
