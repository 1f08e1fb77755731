"""ngspice runs of the whole channel rig, for benches that need several simulations"""

import os
import re
import subprocess
import sys
from pathlib import Path

from benches import spice_io

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = re.compile(r"""^\.include\s+['"]?([^'"\s]+)['"]?\s*$""", re.I)
TROUBLE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|mismatched xspice|"
                     r"unable to open|undefined parameter|could not find", re.I)


REVERSAL = re.compile(r"time reversal .* in Icarus Shim VPI", re.I)
TRAN = re.compile(r"^(\s*tran\s+\S+\s+\S+\s+\S+\s+)(\S+)(\s*)$", re.I)

# Largest step of a run that is repeated after a time reversal. The co-simulation takes a step back
# of up to one tick of the logic's 1 ns precision.
REPEAT_STEP = "1n"


class SimulationError(RuntimeError):
    pass


def finer(control):
    """Control lines with the largest step of every transient cut to REPEAT_STEP."""
    lines = [TRAN.sub(lambda match: f"{match[1]}{REPEAT_STEP}{match[3]}", line) for line in control]
    if not any(TRAN.match(line) for line in lines):
        raise SimulationError("the run has no transient with a largest step to cut")
    return lines


def expand(path, seen=()):
    """A deck file with the project's includes written in, and $ROOT replaced, so that it runs from any folder."""
    path = Path(path)
    if path in seen:
        raise SimulationError(f"{path} includes itself")
    lines = []
    for line in path.read_text().split("\n"):
        match = INCLUDE.match(line.strip())
        if match and not os.path.isabs(os.path.expandvars(match[1])):
            lines.append(expand(path.parent / match[1], (*seen, path)))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def corner_parameters():
    """The corner's parameters from the environment that signoff sets, as .param lines."""
    names = {"vdd": "SIGNOFF_VDD", "vddd": "SIGNOFF_VDDD", "ileak": "SIGNOFF_ILEAK"}
    return [f".param {name}={os.environ[variable]}" for name, variable in names.items() if variable in os.environ]


def problems(log):
    """The lines of an ngspice log that make a run worthless, and the measures that failed."""
    found = [line.strip() for line in log.split("\n") if TROUBLE.search(line)]
    found += [line.strip() for line in log.split("\n") if re.match(r"^\s*\w+\s*=\s*failed\b", line) or "meas" in line.lower() and "failed" in line.lower()]
    return found


class Rig:
    """One folder of runs, each a deck of the signoff header, the cells, the rig and its own lines."""

    def __init__(self, folder, circuit):
        self.folder = Path(folder)
        self.header = Path(os.environ.get("SIGNOFF_HEADER", ""))
        self.netlist = Path(os.environ.get("SIGNOFF_NETLIST", ""))
        for name, path in (("SIGNOFF_HEADER", self.header), ("SIGNOFF_NETLIST", self.netlist)):
            if not path.is_file():
                raise SimulationError(f"{name} names no file")
        self.circuit = self._linked(expand(ROOT / circuit))
        self.vddd = float(os.environ.get("SIGNOFF_VDDD", "nan"))
        if not self.vddd > 0:
            raise SimulationError("SIGNOFF_VDDD is not set")

    def _linked(self, text):
        """Co-simulation files linked into the run folder, because ngspice lowers the case of sim_args."""
        def link(match):
            place = self.folder / f"cosim{match.start()}"
            place.unlink(missing_ok=True)
            place.symlink_to(match[2])
            return f"{match[1]}./{place.name}"

        return re.sub(r'(?m)^(\.model.*sim_args\s*=\s*\[\s*")(/[^"]+)', link, text)

    def run(self, name, parameters, elements, control, saved=()):
        """Simulate with these parameters, added elements and control lines. Returns the figures
        printed, and the wrdata tables named in saved as (file name, columns)."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        head = [f"* {name}", f'.include "{self.header}"', f'.include "{self.netlist}"', self.circuit, *corner_parameters()]
        head += [f".param {key}={value}" for key, value in parameters.items()] + list(elements)
        deck.write_text("\n".join([*head, ".control", *control, ".endc", ".end"]) + "\n")
        print(f"rig: run {name}", file=sys.stderr, flush=True)
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        log.write_text(done.stdout + done.stderr)

        # Repeat once with steps of at most 1 ns where the analog solver stepped back further than
        # the logic can follow
        if REVERSAL.search(done.stdout + done.stderr):
            print(f"rig: run {name} again with steps of at most {REPEAT_STEP}s after a time reversal",
                  file=sys.stderr, flush=True)
            deck.write_text("\n".join([*head, ".control", *finer(control), ".endc", ".end"]) + "\n")
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
            log.write_text(done.stdout + done.stderr)
        if done.returncode != 0 or (trouble := problems(done.stdout + done.stderr)):
            reason = trouble[0] if done.returncode == 0 else f"exit code {done.returncode}"
            raise SimulationError(f"{name}: {reason}; see {log}")
        tables = {file: spice_io.table(self.folder / file, columns) for file, columns in saved}
        return spice_io.figures(log), tables

    def listing(self, name, elements, control=()):
        """Simulate once as run does, with ngspice's expanded listing written first. Returns the
        listing's text and the figures printed."""
        found, _ = self.run(name, {}, elements, ["listing expand > listing.txt", *control])
        path = self.folder / "listing.txt"
        if not path.is_file():
            raise SimulationError("ngspice wrote no listing")
        text = path.read_text(errors="replace")
        path.unlink()
        return text, found


def digital(level, vddd):
    """A logic level read from a node voltage. A level between the thresholds is an error."""
    if level > 0.8 * vddd:
        return 1
    if level < 0.2 * vddd:
        return 0
    raise SimulationError(f"a logic node rests at {level:.3f} V, between levels")


def trim_code(found, vddd):
    return sum(digital(spice_io.figure(found, f"trim{bit}_v"), vddd) << bit for bit in range(5))
