"""Input noise of the channel from .noise spectra"""

import argparse
import math
import os
import sys

import numpy as np

from model import spice_io


def _checked(frequency, density):
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise ValueError("a spectrum needs two or more points, each with a density")
    if np.any(np.diff(frequency) <= 0) or frequency[0] < 0 or np.any(density < 0):
        raise ValueError("a spectrum needs rising frequencies and densities of zero or more")
    return frequency, density


def _integral(frequency, power):
    return float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency)))


def rms(frequency, density):
    """RMS of a noise of this density (V/sqrt(Hz))."""
    frequency, density = _checked(frequency, density)
    return math.sqrt(_integral(frequency, density**2))


def weighted_rms(frequency, density, hold):
    """RMS of v(t) - v(0) for a noise of this density, a time hold after an auto-zero."""
    frequency, density = _checked(frequency, density)
    if hold <= 0:
        raise ValueError("the hold time must be positive")

    # Weight each segment by the exact integral of 2 (1 - cos 2 pi f t) over it, because on a log grid
    # the weight swings many times within one segment above a few 100 kHz.
    phase = np.sin(2 * math.pi * frequency * hold)
    weight = 2 * np.diff(frequency) - (phase[1:] - phase[:-1]) / (math.pi * hold)
    power = density**2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * weight)))


def enc(front, sampled, hold):
    """Electrons rms at the input, from (frequency, density, volts per electron) of the follower output
    in the hold and of the comparator node while the auto-zero loop is closed. The first counts twice
    through the auto-zero difference; the second is what the opening switch leaves on the node."""
    for name, (_, _, gain) in (("front", front), ("sampled", sampled)):
        if gain <= 0:
            raise ValueError(f"the {name} gain must be positive")
    parts = {"front": weighted_rms(*front[:2], hold) / front[2], "sampled": rms(*sampled[:2]) / sampled[2]}
    return math.sqrt(sum(value**2 for value in parts.values())), parts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--hold", type=float, default=10e-6, help="seconds from auto-zero to the decision")
    args = parser.parse_args()

    print("noise: reading the spectra and gains", file=sys.stderr)
    found = spice_io.figures(os.path.join(args.folder, "run.log"))
    front = spice_io.table(os.path.join(args.folder, "noise_front.txt"), 1)
    node = spice_io.table(os.path.join(args.folder, "noise_node.txt"), 1)
    total, parts = enc((front[:, 0], front[:, 1], spice_io.figure(found, "gain_sf_uv") * 1e-6),
                       (node[:, 0], node[:, 1], spice_io.figure(found, "gain_node_uv") * 1e-6), args.hold)
    for name, value in parts.items():
        print(f"enc_{name}_e = {value:.4g}")
    print(f"enc_e = {total:.4g}")


if __name__ == "__main__":
    main()
