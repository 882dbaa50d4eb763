# test layouts for unit_metal.py: one res_high_po body a spec, with a met1 strap START:LENGTH um
# from its lower end (an r in front draws the body lying, the strap from its left end), "-" for
# no strap, or the single spec "none" for metal without any body
import sys

import klayout.db as db

WIDTH = 1.41
LENGTH = 7.48

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("units")
layers = {name: layout.layer(*number) for name, number in
          {"poly": (66, 20), "marker": (66, 13), "psdm": (94, 20), "rpm": (86, 20), "met1": (68, 20)}.items()}


def box(layer, left, bottom, right, top_edge):
    top.shapes(layers[layer]).insert(db.DBox(left, bottom, right, top_edge))


specs = sys.argv[2:]
if specs == ["none"]:
    box("met1", 0, 0, WIDTH, LENGTH)
    specs = []

for index, spec in enumerate(specs):
    x = 10.0 * index
    lying = spec.startswith("r")
    spec = spec.lstrip("r")
    if lying:
        box("poly", x - 0.5, 0, x + LENGTH + 0.5, WIDTH)
        box("marker", x, 0, x + LENGTH, WIDTH)
        box("psdm", x - 0.7, -0.2, x + LENGTH + 0.7, WIDTH + 0.2)
        box("rpm", x - 0.7, -0.2, x + LENGTH + 0.7, WIDTH + 0.2)
    else:
        box("poly", x, -0.5, x + WIDTH, LENGTH + 0.5)
        box("marker", x, 0, x + WIDTH, LENGTH)
        box("psdm", x - 0.2, -0.7, x + WIDTH + 0.2, LENGTH + 0.7)
        box("rpm", x - 0.2, -0.7, x + WIDTH + 0.2, LENGTH + 0.7)
    if spec == "-":
        continue
    start, length = (float(value) for value in spec.split(":"))
    if lying:
        box("met1", x + start, -0.3, x + start + length, WIDTH + 0.3)
    else:
        box("met1", x - 0.3, start, x + WIDTH + 0.3, start + length)

layout.write(sys.argv[1])
