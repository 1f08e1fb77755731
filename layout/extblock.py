"""Resistor implant block"""

# Run in KLayout's batch mode: klayout -b -r extblock.py -rd gds=LAYOUT.gds
# Magic writes IHP's rppd without its EXTBlock layer, and without it the poly is no resistor. This
# adds EXTBlock over every resistor that SalBlock touches, its PolyRes body and GatPoly heads,
# 0.18 um beyond them (Rppd.d), with the gaps between neighbouring strips closed.

import pya

POLY = (5, 0)
POLYRES = (128, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
ENCLOSURE = 0.18
CLOSE = 0.155


def add_extblock(path):
    layout = pya.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{path}: expected one top cell, found {len(tops)}")
    top = tops[0]
    dbu = layout.dbu

    # Find the resistor bodies
    poly = pya.Region(top.begin_shapes_rec(layout.layer(*POLY)))
    poly += pya.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    salblock = pya.Region(top.begin_shapes_rec(layout.layer(*SALBLOCK)))
    bodies = poly.merged().interacting(salblock)
    print(f"extblock: {path}: {bodies.count()} resistor strips under SalBlock")
    if bodies.is_empty():
        print("extblock: no resistor, nothing to add")

    # Grow them and close the gaps between strips
    grow = round(ENCLOSURE / dbu)
    close = round(CLOSE / dbu)
    block = bodies.sized(grow).sized(close).sized(-close).merged()
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)
    print(f"extblock: wrote {block.count()} EXTBlock shapes into {top.name}")


add_extblock(gds)  # noqa: F821, set by KLayout's -rd
