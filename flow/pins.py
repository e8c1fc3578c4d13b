import sys

import klayout.db as db

source, target = sys.argv[1], sys.argv[2]

# The flow writes pin shapes on the pin purpose (16) only; the kit's deck counts metal
# on drawing (20), so each pin shape is copied there before DRC.
METALS = [67, 68, 69, 70, 71, 72]   # li1, met1 to met5

layout = db.Layout()
layout.read(source)
copied = 0
for number in METALS:
    pin = layout.find_layer(number, 16)
    if pin is None:
        continue
    drawing = layout.layer(number, 20)
    for cell in layout.each_cell():
        shapes = cell.shapes(pin)
        copied += shapes.size()
        cell.shapes(drawing).insert(shapes)
layout.write(target)
print(f"pins: {copied} pin shapes copied to drawing")
