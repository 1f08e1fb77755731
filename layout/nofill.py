"""Fill exclusion of the pixel core"""

# Run in KLayout's batch mode: klayout -b -r nofill.py -rd gds=LAYOUT.gds
# Magic writes no fill exclusion, so this draws the kit's NoMetFiller layer over the comparator
# node's unit array and over the charge amplifier's input, which keeps the kit's fillers from
# placing metal and top metal fill beside either net unextracted.
#
# The per-layer nofill datatypes (23) are not drawn. Magic reads each as an obstruction on its own
# plane, and the extraction that LVS and every bench use then loses the resistor and splits devices
# (Activ) or drops the wiring capacitance beside the metal it covers (Metal4 alone took the node's
# coupling to arm from 107 aF to 65 aF). NoMetFiller goes to a plane that Magic does not extract.

import pya

NOMETFILLER = (160, 0)

# Areas in um from the core's lower left corner: the unit array with its ring, and CF, Cinj, the
# input and feedback devices and the input's wiring
AREAS = {
    "unit array": (0.0, 0.0, 37.6, 37.6),
    "amplifier input": (34.3, 40.0, 46.5, 47.95),
}


def add_nofill(path):
    layout = pya.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{path}: expected one top cell, found {len(tops)}")
    top = tops[0]
    shapes = top.shapes(layout.layer(*NOMETFILLER))
    for box in AREAS.values():
        shapes.insert(pya.DBox(*box))
    layout.write(path)
    print(f"nofill: {path}: {len(AREAS)} areas of NoMetFiller in {top.name}")


add_nofill(gds)  # noqa: F821, set by KLayout's -rd
