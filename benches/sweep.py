"""Delay against charge on the trimmed channel"""

import os
import sys
from pathlib import Path

from benches import rig, spice_io, trim_bench

CHARGES = (2200, 2500, 3000, 4000, 6000, 10000, 15000, 25000)
HIT_AT = trim_bench.HIT_AT
WINDOW = 0.45e-6
EDGE = 0.5e-9


def delay(channel, code, electrons):
    """Seconds from the middle of the collection pulse's rising edge to the converter's hit."""
    found = trim_bench.hit_run(channel, f"sweep_{electrons:.0f}e", code, electrons, WINDOW,
                               [f"meas tran hit_at when v(hit)={channel.vddd / 2} rise=1 td={HIT_AT}"])
    return spice_io.figure(found, "hit_at") - HIT_AT - EDGE


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    channel = rig.Rig(folder, "benches/rig.spice")
    vcal = trim_bench.calibrate(channel)
    code, _ = trim_bench.search(channel, vcal)
    rows = []
    for electrons in CHARGES:
        print(f"sweep: {electrons} e", file=sys.stderr)
        seconds = delay(channel, code, electrons)
        rows.append((electrons, seconds))
        print(f"delay_{electrons}e_ns = {seconds * 1e9:.2f}")
    print(f"walk_ns = {(rows[0][1] - rows[-1][1]) * 1e9:.2f}")
    lines = ["charge_e,delay_ns"] + [f"{electrons},{seconds * 1e9:.3f}" for electrons, seconds in rows]
    (folder / "sweep.csv").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
