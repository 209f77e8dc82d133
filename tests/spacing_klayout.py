"""Least spacing between the drain diffusions of labelled nets, found with KLayout."""

import itertools
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
LABEL_LAYER = 8


def fail(message):
    print(f"spacing_klayout: {message}", file=sys.stderr)
    sys.exit(1)


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def label_points(layout, top):
    points = {}
    for index in layout.layer_indexes():
        if layout.get_info(index).layer != LABEL_LAYER:
            continue
        shapes = top.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.STexts
        while not shapes.at_end():
            text = shapes.shape().text.transformed(shapes.trans())
            points.setdefault(text.string, []).append(text.position())
            shapes.next()
    return points


def net_diffusion(path, name, points, metal, cuts, diffusion):
    if name not in points:
        fail(f"{path}: no Metal1 label names net {name}")

    # metal pieces under the label
    pieces = []
    for polygon in metal.each_merged():
        if any(polygon.inside(point) for point in points[name]):
            pieces.append(polygon)
    if not pieces:
        fail(f"{path}: label {name} sits on no Metal1")
    if len(pieces) > 1:
        fail(f"{path}: label {name} sits on {len(pieces)} different Metal1 shapes")

    landed = cuts & db.Region(pieces[0])
    drains = diffusion.overlapping(landed)
    if drains.is_empty():
        fail(f"{path}: net {name} holds no diffusion")
    return drains


def least_distance(first, second, reach):
    if not first.interacting(second).is_empty():
        return 0
    pairs = first.separation_check(
        second, reach, metrics=db.Region.Euclidian, shielded=False
    )
    distances = [pair.distance() for pair in pairs.each()]
    if not distances:
        fail("the separation check found no edge pair")
    return min(distances)


def main(arguments):
    if len(arguments) < 3:
        fail("usage: spacing_klayout.py GDS NET NET...")
    path, names = arguments[0], arguments[1:]
    if not os.path.isfile(path):
        fail(f"GDS {path} is missing")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"{path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path}: holds {len(tops)} top cells, a cell GDS holds one")
    top = tops[0]

    diffusion = region(layout, top, ACTIV) - region(layout, top, GATPOLY)
    metal = region(layout, top, METAL1)
    cuts = region(layout, top, CONT)
    points = label_points(layout, top)

    drains = {name: net_diffusion(path, name, points, metal, cuts, diffusion) for name in names}
    box = top.bbox()
    reach = box.width() + box.height() + 1
    for first, second in itertools.combinations(names, 2):
        least = least_distance(drains[first], drains[second], reach)
        print(f"{first} {second} {least * layout.dbu:.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
