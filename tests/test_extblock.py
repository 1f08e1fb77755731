"""Tests of the resistor implant block step on small layouts"""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "extblock.py"

GATPOLY = (5, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)

WRITER = """
import pya
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
for layer, datatype, x1, y1, x2, y2 in SHAPES:
    top.shapes(layout.layer(layer, datatype)).insert(pya.DBox(x1, y1, x2, y2))
layout.write(path)
"""

READER = """
import pya
layout = pya.Layout()
layout.read(path)
top = layout.top_cells()[0]
block = pya.Region(top.begin_shapes_rec(layout.layer(111, 0))).merged()
for polygon in block.each():
    box = polygon.bbox().to_dtype(layout.dbu)
    print(f"box {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
"""



def strip(x, layers=True):
    """A vertical rppd strip 0.5 um wide with its body from y = 0 to 10 and a head at each end"""
    shapes = [(*POLYRES, x, 0.0, x + 0.5, 10.0),
              (*GATPOLY, x, -0.43, x + 0.5, 0.0),
              (*GATPOLY, x, 10.0, x + 0.5, 10.43)]
    if layers:
        shapes.append((*SALBLOCK, x - 0.2, 0.0, x + 0.7, 10.0))
    return shapes


def blocks(run_klayout, tmp_path, shapes):
    """Write the shapes, add the EXTBlock layer and read its boxes back, in one KLayout run."""
    text = f"SHAPES = {shapes!r}\n{WRITER}\ngds = path\n{SCRIPT.read_text()}\n{READER}"
    result = run_klayout("extblock_test.py", text, path=tmp_path / "test.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    return [tuple(float(v) for v in line.split()[1:]) for line in result.stdout.splitlines()
            if line.startswith("box ")]


def test_neighbouring_strips_share_one_block_with_the_enclosure(run_klayout, tmp_path):
    found = blocks(run_klayout, tmp_path, strip(0.0) + strip(0.98))
    assert found == [pytest.approx((-0.18, -0.61, 1.66, 10.61), abs=1e-3)]


def test_strips_apart_keep_their_own_blocks(run_klayout, tmp_path):
    found = sorted(blocks(run_klayout, tmp_path, strip(0.0) + strip(3.0)))
    assert found == [pytest.approx((-0.18, -0.61, 0.68, 10.61), abs=1e-3),
                     pytest.approx((2.82, -0.61, 3.68, 10.61), abs=1e-3)]


def test_poly_without_salblock_gets_no_block(run_klayout, tmp_path):
    gate = [(*GATPOLY, 0.0, 0.0, 0.13, 2.0)]
    assert blocks(run_klayout, tmp_path, gate + strip(5.0, layers=False)) == []


def test_a_missing_layout_fails(run_klayout, tmp_path):
    result = run_klayout("extblock.py", SCRIPT.read_text(), gds=tmp_path / "none.gds")
    assert result.returncode != 0
