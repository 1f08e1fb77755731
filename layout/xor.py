"""Layout comparison by XOR"""

# Run in KLayout's batch mode: klayout -b -r layout/xor.py -rd a=FIRST.gds -rd b=SECOND.gds
# Flattens the top cell of each layout and XORs every layer that either holds. Texts are compared
# as sets of layer, string and position. Exits with 1 on any difference.

import sys

import pya


def flat_top(path):
    layout = pya.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def compare(first, second):
    layout_a, top_a = flat_top(first)
    layout_b, top_b = flat_top(second)
    if abs(layout_a.dbu - layout_b.dbu) > 1e-12:
        raise RuntimeError(f"database units differ: {layout_a.dbu} and {layout_b.dbu}")
    layers = {}
    for layout, side in ((layout_a, 0), (layout_b, 1)):
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            layers.setdefault((info.layer, info.datatype), [None, None])[side] = index
    print(f"xor: {first} against {second}, {len(layers)} layers")

    # Compare the shapes of each layer
    differences = 0
    for (layer, datatype), (index_a, index_b) in sorted(layers.items()):
        region_a = pya.Region() if index_a is None else pya.Region(top_a.begin_shapes_rec(index_a))
        region_b = pya.Region() if index_b is None else pya.Region(top_b.begin_shapes_rec(index_b))
        count = (region_a ^ region_b).merged().count()
        differences += count
        print(f"xor: {layer}/{datatype}: {region_a.merged().count()} and {region_b.merged().count()} polygons, {count} differences")

    # Compare the texts
    def texts(layout, top):
        found = set()
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            shapes = top.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    text = shape.text.transformed(shapes.trans())
                    found.add((info.layer, info.datatype, text.string, text.x, text.y))
                shapes.next()
        return found

    texts_a = texts(layout_a, top_a)
    texts_b = texts(layout_b, top_b)
    text_differences = len(texts_a ^ texts_b)
    print(f"xor: texts: {len(texts_a)} and {len(texts_b)}, {text_differences} differences")
    print(f"xor: {differences} differences in shapes, {text_differences} in texts")
    return differences + text_differences


if compare(a, b):  # noqa: F821, set by KLayout's -rd
    sys.exit(1)
