"""Coupling of the comparator node to the strobes, from the extracted core"""

import os
import re
import sys
from pathlib import Path

CORE = "pixel_core"
NODE = "node"

# Strobe nets of the extracted core by their printed names: the auto-zero strobe and its inverse,
# arm, the injection strobe, and the enable and disable lines that drive each trim plate
STROBES = {"az": "az", "azb": "xcomparator_azb", "arm": "arm", "inj": "inj"}
for bit in range(5):
    STROBES[f"enable{bit}"] = f"xtrim_enable{bit}"
    STROBES[f"disable{bit}"] = f"xtrim_disable{bit}"

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkg])?f?$", re.I)


class NetlistError(ValueError):
    pass


def value(text):
    """A SPICE number with its scale suffix, in SI units."""
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"cannot read the value {text}")
    return float(match[1]) * SCALE[(match[2] or "").lower()]


def subcircuit(text, name=CORE):
    """The element lines of one subcircuit, continuation lines joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    body = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            body = []
        elif words[0].lower() == ".ends" and body is not None:
            return body
        elif body is not None:
            body.append(line)
    raise NetlistError(f"the netlist holds no complete subcircuit {name}")


def couplings(body, node=NODE):
    """Total capacitance in farads from node to every other net, over all capacitors between them."""
    found = {}
    for line in body:
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise NetlistError(f"a capacitor without two nets and a value: {line}")
        first, second = words[1].lower(), words[2].lower()
        farads = value(words[3])
        if first == second or node not in (first, second):
            continue
        other = second if first == node else first
        found[other] = found.get(other, 0.0) + farads
    return found


def nets(body):
    """Every net name that an element line of the subcircuit uses."""
    names = set()
    for line in body:
        names.update(word.lower() for word in line.split()[1:] if "=" not in word)
    return names


def strobe_couplings(text):
    """Coupling of the node to each strobe in aF, by short name. A strobe or the node missing from
    the core fails, so a renamed net can't read as no coupling."""
    body = subcircuit(text)
    present = nets(body)
    missing = [name for name in [NODE, *STROBES.values()] if name not in present]
    if missing:
        raise NetlistError(f"the core has no net {', '.join(missing)}")
    found = couplings(body)
    return {short: found.get(name, 0.0) * 1e18 for short, name in STROBES.items()}


def largest(figures):
    """The strobe with the largest coupling, as (short name, aF)."""
    if not figures:
        raise NetlistError("no coupling to judge")
    return max(figures.items(), key=lambda pair: pair[1])


def main():
    path = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    if not path.is_file():
        raise NetlistError("SIGNOFF_NETLIST names no file")
    print(f"coupling: reading {path}", file=sys.stderr, flush=True)
    figures = strobe_couplings(path.read_text())
    for short, attofarads in figures.items():
        print(f"{short}_af = {attofarads:.1f}")
    name, attofarads = largest(figures)
    print(f"largest_af = {attofarads:.1f}")
    print(f"coupling: largest to {name}, {attofarads:.1f} aF", file=sys.stderr)


if __name__ == "__main__":
    main()
