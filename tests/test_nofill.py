"""Tests of the fill exclusion step on a small layout"""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "nofill.py"

WRITER = """
import pya
layout = pya.Layout()
layout.dbu = 0.005
for name in NAMES:
    top = layout.create_cell(name)
    top.shapes(layout.layer(8, 0)).insert(pya.DBox(0, 0, 50, 48))
layout.write(path)
"""

READER = """
import pya
layout = pya.Layout()
layout.read(path)
top = layout.top_cells()[0]
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in top.shapes(index).each():
        box = shape.dbbox()
        print(f"box {info.layer} {info.datatype} {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
"""


def boxes(run_klayout, tmp_path, names=("pixel_core",)):
    """Write a small layout, add the fill exclusion and read the boxes back, in one KLayout run."""
    text = f"NAMES = {list(names)!r}\n{WRITER}\ngds = path\n{SCRIPT.read_text()}\n{READER}"
    result = run_klayout("nofill_test.py", text, path=tmp_path / "test.gds")
    found = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("box ")]
    return result, [(int(a), int(b), *map(float, rest)) for a, b, *rest in found]


def test_both_areas_on_nometfiller_only(run_klayout, tmp_path):
    added, found = boxes(run_klayout, tmp_path)
    assert added.returncode == 0, added.stdout + added.stderr
    drawn = sorted(box for box in found if box[:2] != (8, 0))
    assert [box[:2] for box in drawn] == [(160, 0), (160, 0)]
    assert [box[2:] for box in drawn] == [pytest.approx((0.0, 0.0, 37.6, 37.6)),
                                          pytest.approx((34.3, 40.0, 46.5, 47.95))]


def test_drawn_shapes_stay(run_klayout, tmp_path):
    _, found = boxes(run_klayout, tmp_path)
    assert (8, 0, 0.0, 0.0, 50.0, 48.0) in found


def test_two_top_cells_fail(run_klayout, tmp_path):
    added, _ = boxes(run_klayout, tmp_path, names=("one", "two"))
    assert added.returncode != 0


def test_a_missing_layout_fails(run_klayout, tmp_path):
    result = run_klayout("nofill.py", SCRIPT.read_text(), gds=tmp_path / "none.gds")
    assert result.returncode != 0
