"""Trim logic through the stock flow"""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "trim_search" / "base"

# Stages of the stock flow, each a make target
STAGES = (("synth", "synthesis"), ("floorplan", "floorplan"), ("place", "placement"),
          ("cts", "clock tree"), ("route", "routing"), ("finish", "finish"))

# Corners timed after routing, one at a time: Liberty and capacitance scale.
# IHP's extraction rules are nominal only, so the capacitance takes the spread of the kit's
# other rule sets, as sign-off does for this kit.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.12),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.88),
}

class FlowError(Exception):
    """A step failed, or a report is missing or can't be read."""


def worst_slack(text, kind):
    """The slack of 'report_worst_slack -max' or '-min', in ns."""
    found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {kind}' line, found {len(found)}")
    try:
        slack = float(found[0])
    except ValueError:
        raise FlowError(f"worst slack {kind} is not a number: {found[0]}") from None
    if not math.isfinite(slack):
        raise FlowError(f"worst slack {kind} is {found[0]}: no constrained path")
    return slack


def drc_violations(text):
    """The number of violations in a report of the detailed router's rule check."""
    count = 0
    expected = "violation"
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if expected == "violation" and line.startswith("violation type:"):
            expected = "srcs"
            count += 1
        elif expected == "srcs" and line.startswith("srcs:"):
            expected = "bbox"
        elif expected == "bbox" and re.fullmatch(r"bbox = \(.*\) - \(.*\) on Layer \S+", line):
            expected = "violation"
        else:
            raise FlowError(f"rule check report: unexpected line '{line[:80]}'")
    if expected != "violation":
        raise FlowError("rule check report: its last violation is cut short")
    return count


def electrical_violations(text):
    """The pins that break a slew, capacitance or fanout limit, from report_check_types -violators."""
    count = 0
    for line in text.splitlines():
        line = line.strip()
        if re.fullmatch(r"\S+\s+[-\d.]+\s+[-\d.]+\s+(?:[-\d.]+\s+)?\(VIOLATED\)", line):
            count += 1
        elif line and not re.fullmatch(r"max (slew|capacitance|fanout)|Pin\s+Limit\s+\w+\s+Slack|-+", line):
            raise FlowError(f"electrical report: unexpected line '{line[:80]}'")
    return count


def antenna_violations(text):
    """The nets that break the antenna rule, from the log of check_antennas."""
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if not found:
        raise FlowError("the antenna check printed no count of net violations")
    return int(found[-1])


def unconstrained(text):
    """The warnings of check_setup: unclocked registers, unconstrained ports and endpoints."""
    return [line.strip() for line in text.splitlines() if line.strip()]


def clock_period(text):
    """The clock period in ns, from the timing session's report."""
    match = re.fullmatch(r"\s*period (\S+)\s*", text)
    try:
        period = float(match[1]) if match else math.nan
    except ValueError:
        period = math.nan
    if not period > 0 or not math.isfinite(period):
        raise FlowError(f"period report: no period in '{text.strip()[:80]}'")
    return period


def layout_figures(text):
    """Cell count and areas from the layout session's report."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(cell_count|cell_area_um2|core_area_um2) (\d+(?:\.\d+)?)", line.strip())
        if match:
            figures[match[1]] = float(match[2])
        elif line.strip():
            raise FlowError(f"layout report: unexpected line '{line.strip()[:80]}'")
    missing = {"cell_count", "cell_area_um2", "core_area_um2"} - figures.keys()
    if missing:
        raise FlowError(f"layout report: no {', '.join(sorted(missing))}")
    if figures["cell_count"] < 1 or figures["core_area_um2"] <= 0:
        raise FlowError("layout report: no cells or no core")
    return figures


def scaled_spef(text, scale):
    """The parasitics with every capacitance scaled, through the SPEF's unit."""
    unit = "*C_UNIT 1 PF"
    if text.count(unit) != 1 or "*D_NET" not in text:
        raise FlowError("the parasitics hold no '*C_UNIT 1 PF' line or no net")
    return text.replace(unit, f"*C_UNIT {scale:g} PF")


def read(path):
    if not path.is_file():
        raise FlowError(f"{path.relative_to(ROOT)} is missing")
    return path.read_text(errors="replace")


def run(command, log, environment=None):
    """Run a command in the work folder with its output in a log; fail on a non-zero exit."""
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=WORK, stdout=out, stderr=subprocess.STDOUT,
                              env=os.environ | (environment or {}), stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{command[0]} exited {done.returncode}; see {log.relative_to(ROOT)}\n" + "\n".join(tail))
    return log.read_text(errors="replace")


def openroad(script, log, environment):
    text = run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / script)], log, environment)
    errors = [line for line in text.splitlines() if line.startswith(("Error", "[ERROR"))]
    if errors:
        raise FlowError(f"openroad: {errors[0]}; see {log.relative_to(ROOT)}")
    return text


def tools():
    """OpenROAD-flow-scripts' flow folder, once it and the tools are found."""
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not os.environ.get("FLOW_HOME") or not (flow_home / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name OpenROAD-flow-scripts' flow folder")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    return flow_home


def flow(flow_home, cores):
    """The stock flow from RTL to the final layout, stage by stage."""
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"NUM_CORES={cores}"]
    for target, name in STAGES:
        print(f"flow: {name}", flush=True)
        run(make + [target], WORK / f"make_{target}.log")


def layout():
    """Rule and antenna violations, cells and areas of the final layout."""
    reports = WORK / "layout"
    reports.mkdir()
    print("flow: checking the final layout", flush=True)
    log = openroad("layout.tcl", reports / "openroad.log",
                   {"TRIM_ODB": str(RESULTS / "6_final.odb"), "TRIM_REPORTS": str(reports)})
    figures = layout_figures(read(reports / "layout.rpt"))
    figures["drc_violations"] = drc_violations(read(reports / "drc.rpt"))
    figures["antenna_violations"] = antenna_violations(log)
    return figures


def corner(flow_home, name):
    """Worst setup and hold slack at one corner with a 5 % derate."""
    liberty, scale = CORNERS[name]
    reports = WORK / f"timing_{name}"
    reports.mkdir()
    print(f"flow: timing at the {name} corner", flush=True)
    spef = reports / f"{name}.spef"
    spef.write_text(scaled_spef(read(RESULTS / "6_final.spef"), scale))
    openroad("corner.tcl", reports / "openroad.log", {
        "TRIM_ODB": str(RESULTS / "6_final.odb"),
        "TRIM_LIBERTY": str(flow_home / "platforms" / "ihp-sg13g2" / "lib" / liberty),
        "TRIM_SDC": str(FLOW / "constraint.sdc"),
        "TRIM_SPEF": str(spef),
        "TRIM_REPORTS": str(reports)})
    warnings = unconstrained(read(reports / "check_setup.rpt"))
    if warnings:
        raise FlowError(f"{name} corner: the constraints leave paths out: " + " ".join(warnings))
    return {"period": clock_period(read(reports / "period.rpt")),
            "electrical": electrical_violations(read(reports / "electrical.rpt")),
            "setup": worst_slack(read(reports / "worst_setup.rpt"), "max"),
            "hold": worst_slack(read(reports / "worst_hold.rpt"), "min")}


def main():
    cores = int(os.environ.get("NUM_CORES") or min(4, os.cpu_count() or 1))
    start = time.monotonic()
    try:
        flow_home = tools()
        if WORK.exists():
            shutil.rmtree(WORK)
        WORK.mkdir(parents=True)
        flow(flow_home, cores)
        if not (RESULTS / "6_final.odb").is_file():
            raise FlowError("the flow wrote no final layout, 6_final.odb")
        figures = layout()
        timing = {name: corner(flow_home, name) for name in CORNERS}
        periods = {times["period"] for times in timing.values()}
        if len(periods) != 1:
            raise FlowError(f"the corners read different clock periods: {sorted(periods)}")
    except FlowError as error:
        print(f"flow: failed: {error}", file=sys.stderr)
        return 1

    # Figures
    print(f"clock_period_ns = {periods.pop():g}")
    print(f"core_area_um2 = {figures['core_area_um2']:.1f}")
    print(f"cell_area_um2 = {figures['cell_area_um2']:.1f}")
    print(f"cell_count = {figures['cell_count']:.0f}")
    print(f"drc_violations = {figures['drc_violations']}")
    print(f"antenna_violations = {figures['antenna_violations']}")
    for name, times in timing.items():
        print(f"electrical_violations_{name} = {times['electrical']}")
    # Rule, antenna, slew, capacitance and fanout violations of the routed layout together
    total = figures["drc_violations"] + figures["antenna_violations"] + sum(times["electrical"] for times in timing.values())
    print(f"route_violations = {total}")
    for check in ("setup", "hold"):
        for name, times in timing.items():
            print(f"{check}_slack_{name}_ns = {times[check]:.3f}")
    print(f"flow: done in {(time.monotonic() - start) / 60:.1f} minutes on {cores} cores")
    return 0


if __name__ == "__main__":
    sys.exit(main())
