"""Plots of simulation runs for the datasheet"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches import spice_io

CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot")


def run_folder(root, bench, corner):
    """The one run folder of a bench at a corner under a signoff output folder."""
    found = sorted((Path(root) / "spec" / bench).glob(f"{corner}*"))
    if len(found) != 1:
        raise FileNotFoundError(f"{len(found)} run folders of {bench} at {corner} under {root}")
    return found[0]


def noise_plot(folder, path):
    """Hold-state noise density at stage 1's output, referred to the input in electrons."""
    found = spice_io.figures(folder / "run.log")
    gain = spice_io.figure(found, "gain_first_uv") * 1e-6
    _, plot = spice_io.raw(folder / "noise_hold.raw")
    frequency = np.asarray(plot["frequency"], float)
    density = np.asarray(plot["onoise_spectrum"], float) / gain
    figure, axis = plt.subplots(figsize=(5.0, 3.4), dpi=110)
    axis.loglog(frequency, density, "-", linewidth=1.2)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input noise density (e/sqrt(Hz))")
    axis.set_title("Hold noise at stage 1's output, typical, 1.2 nA (extracted)", fontsize=10)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def delay_plot(root, path):
    """Delay against charge at each corner, from the sweep bench."""
    figure, axis = plt.subplots(figsize=(5.0, 3.4), dpi=110)
    for corner in CORNERS:
        with open(run_folder(root, "sweep", corner) / "sweep.csv") as table:
            rows = [(float(row["charge_e"]), float(row["delay_ns"])) for row in csv.DictReader(table)]
        if len(rows) < 2:
            raise ValueError(f"the sweep at {corner} holds {len(rows)} points")
        charges, delays = zip(*rows)
        axis.semilogx(charges, delays, "o-", markersize=3, linewidth=1.1, label=corner)
    ticks = [2000, 3000, 5000, 10000, 25000]
    axis.set_xticks(ticks, [f"{tick // 1000} k" for tick in ticks])
    axis.minorticks_off()
    axis.set_xlabel("Detector charge (e)")
    axis.set_ylabel("Delay to the column hit (ns)")
    axis.set_title("Delay and walk against charge (extracted core)", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder holding the noise and sweep output folders")
    parser.add_argument("out", help="folder for the pictures")
    args = parser.parse_args()
    runs, out = Path(args.runs), Path(args.out)
    print("plots: noise spectrum", file=sys.stderr)
    noise_plot(run_folder(runs / "noise", "noise", "typical"), out / "noise_spectrum.png")
    print("plots: delay against charge", file=sys.stderr)
    delay_plot(runs / "sweep", out / "delay_charge.png")


if __name__ == "__main__":
    main()
