# GDS of the routed block from its DEF and the cells' own GDS
import glob
import os
import re

import pya

# klayout -rd def=FILE (and gds, cells) overrides a default
defaults = {"def": "build/block/central.def", "gds": "build/block/central.gds", "cells": "build/gds"}
paths = {key: globals().get(key) or value for key, value in defaults.items()}
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")

# cells as drawn, each from its own GDS
# The slices' GDS hold copies of the row cells, so only the file named after each master is read.
text = open(paths["def"]).read()
components = text[text.index("\nCOMPONENTS "):text.index("\nEND COMPONENTS")]
masters = sorted(set(re.findall(r"^\s*- \S+ (\S+)", components, re.M)))
macros = []
for master in masters:
    path = os.path.join(paths["cells"], master + ".gds")
    if not os.path.exists(path):
        raise RuntimeError(f"{master} has no GDS in {paths['cells']}")
    macro = pya.Layout()
    macro.read(path)
    macros.append(macro)

# DEF, with the kit's map for routing, vias, pins and the die area
options = pya.LoadLayoutOptions()
config = options.lefdef_config
config.dbu = 0.001
config.map_file = os.path.join(kit, "libs.tech/klayout/tech/sg13g2.map")
config.read_lef_with_def = False
config.lef_files = [os.path.join(kit, "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"), os.path.abspath("lef/odlay_site.lef")] + \
    [os.path.abspath(path) for path in sorted(glob.glob("lef/*.lef")) if not path.endswith("odlay_site.lef")]
config.macro_resolution_mode = 2
config.macro_layouts = macros
config.produce_cell_outlines = False

layout = pya.Layout()
layout.read(paths["def"], options)

save = pya.SaveLayoutOptions()
save.gds2_write_timestamps = False
layout.write(paths["gds"], save)
print(f"wrote {paths['gds']}: {', '.join(masters)} under {layout.top_cell().name}")
