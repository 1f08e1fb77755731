"""Plots of the model for the datasheet"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import pixel, scurve
from model.records import CORNERS, load

SEED = 1
SHOTS = 64


def scurve_plot(p, path):
    """The nominal pixel's s-curve at its trimmed code, measured with noisy injections and fitted."""
    rng = np.random.default_rng(SEED)
    nominal = pixel.threshold(p, np.arange(pixel.CODES))
    code = int(pixel.half_code(nominal, pixel.pixel_injection(p))[0])
    threshold = float(nominal[code])
    charges = np.linspace(threshold - 3.5 * p.noise.value, threshold + 3.5 * p.noise.value, 29)
    hits = rng.binomial(SHOTS, pixel.fire_probability(charges, threshold, p.noise.value)) / SHOTS
    centre, width, _ = scurve.fit(charges, hits, SHOTS)
    fine = np.linspace(charges[0], charges[-1], 300)

    figure, axis = plt.subplots(figsize=(5.0, 3.4), dpi=110)
    axis.plot(charges, hits, "o", markersize=3.5, label=f"{SHOTS} injections a point")
    axis.plot(fine, pixel.fire_probability(fine, centre, width), "-", label=f"fit: {centre:.0f} e, width {width:.0f} e")
    axis.axvline(pixel.TARGET, color="0.6", linestyle=":", linewidth=1)
    axis.set_xlabel("Injected charge (e)")
    axis.set_ylabel("Hit fraction")
    axis.set_title(f"S-curve at code {code}, {p.corner} (model)", fontsize=10)
    axis.legend(fontsize=8, loc="upper left")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def threshold_plot(parameters, path):
    """Threshold against code at each corner, with the transistor trim's point."""
    codes = np.arange(pixel.CODES)
    figure, axis = plt.subplots(figsize=(5.0, 3.4), dpi=110)
    for corner, p in parameters.items():
        line, = axis.plot(codes, pixel.threshold(p, codes), "-", linewidth=1.2, label=corner)
        if "code" in p.transistors:
            axis.plot(p.transistors["code"], p.transistors["threshold_e"], "o", color=line.get_color(), markersize=4)
    axis.axhline(pixel.TARGET, color="0.6", linestyle=":", linewidth=1)
    axis.set_xlabel("Trim code")
    axis.set_ylabel("Threshold (e)")
    axis.set_title("Threshold against code (model lines, transistor trim points)", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", default="model/parameters")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    parameters = load(args.parameters)
    out = Path(args.out)
    print("plots: s-curve", file=sys.stderr)
    scurve_plot(parameters["typical"], out / "scurve.png")
    print("plots: threshold against code", file=sys.stderr)
    threshold_plot(parameters, out / "threshold_code.png")


if __name__ == "__main__":
    main()
