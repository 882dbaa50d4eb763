import sys

import klayout.db as db

# gds layers of the sky130A KLayout tech (drc and lvs decks)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
PSDM = (94, 20)
RPM = (86, 20)
URPM = (79, 20)
METALS = [("li1", (67, 20)), ("met1", (68, 20)), ("met2", (69, 20)), ("met3", (70, 20)), ("met4", (71, 20))]

# One grid step (5 nm) of strap end over a 1.41 um body is 0.007 um2, so this passes rounding and
# catches a strap that stops 15 nm short, which is 0.2% of the 10.55 um2 body.
TOLERANCE_UM2 = 0.02


def fail(message):
    print("unit_metal: " + message, file=sys.stderr)
    sys.exit(1)


def region(layout, cell, layer, box=None):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    if box is None:
        return db.Region(cell.begin_shapes_rec(index))
    return db.Region(cell.begin_shapes_rec_touching(index, box))


# res_high_po bodies, as the kit's lvs deck finds its 300 Ohm/sq poly resistor
def unit_bodies(layout, cell):
    poly = region(layout, cell, POLY)
    bodies = poly & region(layout, cell, POLY_RESISTOR) & region(layout, cell, PSDM) & region(layout, cell, RPM)
    bodies -= region(layout, cell, URPM)
    bodies.merge()
    return [polygon for polygon in bodies.each()]


# moves a body to the origin with its long side upright
def to_origin(box):
    if box.width() > box.height():
        return db.ICplxTrans(1.0, 90, False, box.top, -box.left)
    return db.ICplxTrans(1.0, 0, False, -box.left, -box.bottom)


# the four flips that map an upright body onto itself, so a strap from either end matches
def flips(width, height):
    return [
        db.ICplxTrans(),
        db.ICplxTrans(1.0, 180, True, width, 0),
        db.ICplxTrans(1.0, 0, True, 0, height),
        db.ICplxTrans(1.0, 180, False, width, height),
    ]


def measure(path, within=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail("cannot read %s: %s" % (path, str(error).splitlines()[0]))
    tops = layout.top_cells()
    if len(tops) != 1:
        fail("%s has %d top cells, not one" % (path, len(tops)))
    top = tops[0]

    bodies = unit_bodies(layout, top)
    if within is not None:
        box = db.DBox(*within).to_itype(layout.dbu)
        bodies = [polygon for polygon in bodies if box.contains(polygon.bbox().p1) and box.contains(polygon.bbox().p2)]
    if not bodies:
        fail("%s holds no res_high_po unit body%s" % (path, "" if within is None else " in the box"))
    sizes = {(polygon.bbox().width(), polygon.bbox().height()) for polygon in bodies}
    sizes = {tuple(sorted(size)) for size in sizes}
    if len(sizes) != 1 or not all(polygon.is_box() for polygon in bodies):
        fail("%s holds unit bodies of more than one shape" % path)
    width, height = next(iter(sizes))

    unit = layout.dbu
    results = []
    for name, layer in METALS:
        areas = []
        shapes = []
        for polygon in bodies:
            body = db.Region(polygon)
            over = (region(layout, top, layer, polygon.bbox()) & body).transformed(to_origin(polygon.bbox()))
            over.merge()
            areas.append(over.area() * unit * unit)
            shapes.append(over)

        # shape is the area by which a body's metal differs from the first body's, at the best flip
        reference = shapes[0]
        mismatch = []
        for shape in shapes:
            least = min((shape.transformed(flip) ^ reference).area() for flip in flips(width, height))
            mismatch.append(least * unit * unit)
        results.append((name, areas, mismatch))
    return bodies, unit, (width * unit, height * unit), results


def where(polygon, unit):
    box = polygon.bbox()
    return "(%.3f, %.3f)" % (box.left * unit, box.bottom * unit)


def main():
    arguments = sys.argv[1:]
    within = None
    if len(arguments) == 6 and arguments[1] == "--within":
        try:
            within = [float(value) for value in arguments[2:]]
        except ValueError:
            within = []
        if len(within) != 4 or within[0] >= within[2] or within[1] >= within[3]:
            fail("--within takes LEFT BOTTOM RIGHT TOP in um, got %s" % " ".join(arguments[2:]))
    elif len(arguments) != 1:
        print("usage: unit_metal.py GDS [--within LEFT BOTTOM RIGHT TOP]", file=sys.stderr)
        sys.exit(2)
    path = arguments[0]
    bodies, unit, size, results = measure(path, within)

    print("%d unit bodies of %.3f x %.3f um, tolerance %.3f um2" % (len(bodies), size[0], size[1], TOLERANCE_UM2))
    print("%-5s %9s %9s %9s %9s" % ("layer", "least", "most", "spread", "shape"))
    uneven = []
    details = []
    for name, areas, mismatch in results:
        spread = max(areas) - min(areas)
        print("%-5s %9.4f %9.4f %9.4f %9.4f" % (name, min(areas), max(areas), spread, max(mismatch)))
        if spread > TOLERANCE_UM2:
            least = areas.index(min(areas))
            most = areas.index(max(areas))
            details.append("%s: least metal over the body at %s, most at %s"
                           % (name, where(bodies[least], unit), where(bodies[most], unit)))
        if max(mismatch) > TOLERANCE_UM2:
            worst = mismatch.index(max(mismatch))
            details.append("%s: %d of %d bodies differ in shape from the one at %s, most the one at %s"
                           % (name, sum(value > TOLERANCE_UM2 for value in mismatch), len(bodies),
                              where(bodies[0], unit), where(bodies[worst], unit)))
        if spread > TOLERANCE_UM2 or max(mismatch) > TOLERANCE_UM2:
            uneven.append(name)
    for line in details:
        print(line)
    if uneven:
        print("FAIL: metal over the unit bodies differs on " + ", ".join(uneven))
        sys.exit(1)
    print("PASS: the same metal over every unit body")


if __name__ == "__main__":
    main()
