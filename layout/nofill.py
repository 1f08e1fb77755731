"""Fill exclusion of the pixel core"""

# Run in KLayout's batch mode: klayout -b -r nofill.py -rd gds=LAYOUT.gds
# Magic writes no nofill layer, so this adds the kit's nofill datatype of every layer that chip fill
# draws, over the comparator node's unit array and over the charge amplifier's input, so that no
# fill lands beside either net unextracted.

import pya

# GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2, as the kit's fillers read them. Activ's
# nofill is left out, because Magic reads it as an obstruction on the active plane, and the
# extraction that LVS compares then loses the resistor and splits devices.
LAYERS = (5, 8, 10, 30, 50, 67, 126, 134)
NOFILL = 23

# Areas in um from the core's lower left corner: the unit array with its ring, and CF, Cinj, the
# input and feedback devices and the input's wiring
AREAS = {
    "unit array": (0.0, 0.0, 37.3, 37.3),
    "amplifier input": (34.3, 40.0, 46.5, 47.92),
}


def add_nofill(path):
    layout = pya.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{path}: expected one top cell, found {len(tops)}")
    top = tops[0]
    for layer in LAYERS:
        shapes = top.shapes(layout.layer(layer, NOFILL))
        for box in AREAS.values():
            shapes.insert(pya.DBox(*box))
    layout.write(path)
    print(f"nofill: {path}: {len(AREAS)} areas on {len(LAYERS)} layers of {top.name}")


add_nofill(gds)  # noqa: F821, set by KLayout's -rd
