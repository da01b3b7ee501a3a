# Two parallel Metal1 trunks over bare substrate, for the hand check of the leg figure
# klayout -b -r tests/legs/trunks_gds.py -rd out=FILE -rd short=UM -rd long=UM -rd width=UM -rd space=UM
import os
import re

import pya

values = {"out": "build/legs/hand/TRUNKS.gds", "short": "50", "long": "52", "width": "0.21", "space": "0.21"}
given = {key: globals().get(key) or value for key, value in values.items()}
short_um, long_um = float(given["short"]), float(given["long"])
width_um, space_um = float(given["width"]), float(given["space"])

# layer numbers by name, as ODLAY reads them
deck = os.environ.get("ODLAY_DECK") or os.path.join(
    os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks")
text = open(os.path.join(deck, "layers_def.drc")).read()
layers = {name: (int(number), int(datatype)) for name, number, datatype in
          re.findall(r"(?m)^(\w+) = (?:get_polygons|labels)\((\d+), (\d+)\)", text)}
for name in ("metal1_drw", "metal1_pin", "metal1_text"):
    if name not in layers:
        raise RuntimeError(f"layers_def.drc defines no {name}")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("TRUNKS")
drawn, pin, label = (layout.layer(*layers[name]) for name in ("metal1_drw", "metal1_pin", "metal1_text"))


def trunk(net, bottom_um, length_um):
    box = pya.DBox(0, bottom_um, length_um, bottom_um + width_um)
    top.shapes(drawn).insert(box)
    # pin square at the left end, inside the trunk
    square = pya.DBox(0, bottom_um, width_um, bottom_um + width_um)
    top.shapes(pin).insert(square)
    centre = square.center()
    for layer in (pin, label):
        top.shapes(layer).insert(pya.DText(net, centre.x, centre.y))


trunk("A", 0, short_um)
trunk("B", width_um + space_um, long_um)

os.makedirs(os.path.dirname(os.path.abspath(given["out"])), exist_ok=True)
save = pya.SaveLayoutOptions()
save.gds2_write_timestamps = False
layout.write(given["out"], save)
print(f"wrote {given['out']}: trunks of {short_um:g} and {long_um:g} um, {width_um:g} um wide, {space_um:g} um apart")
