import os
import sys

import pya


def fail(message):
    print("stream: " + message, file=sys.stderr)
    sys.exit(1)

for name in ("def", "out", "top", "lefs", "gds", "map"):
    if name not in globals():
        fail("missing -rd %s; usage: klayout -zz -r block/stream.py -rd def=IN.def -rd out=OUT.gds"
             " -rd top=NAME -rd lefs='LEF ...' -rd gds='GDS ...' -rd map=LAYERS.map" % name)

def_file = os.path.abspath(globals()["def"])
lef_files = [os.path.abspath(path) for path in lefs.split()]
gds_files = [os.path.abspath(path) for path in gds.split()]
for path in [def_file, map] + lef_files + gds_files:
    if not os.path.isfile(path):
        fail("missing " + path)

options = pya.LoadLayoutOptions()
config = options.lefdef_config
config.map_file = map
config.lef_files = lef_files
config.read_lef_with_def = False
config.produce_labels = True
config.produce_pins = True
# cells come from their own GDS, never from the LEF abstracts
config.macro_layout_files = gds_files
config.macro_resolution_mode = 2

layout = pya.Layout()
layout.read(def_file, options)

cell = layout.cell(top)
if cell is None:
    fail("no top cell " + top)

# every instance must resolve to a cell drawn in the GDS
drawn = set()
for path in gds_files:
    drawn.add(os.path.splitext(os.path.basename(path))[0])
for instance in cell.each_inst():
    child = instance.cell
    if child.name.startswith("VIA") or child.name.startswith("via"):
        continue
    if child.name not in drawn:
        fail("instance of %s, which no GDS draws" % child.name)
    if child.is_empty():
        fail("cell %s is empty" % child.name)

layout.write(out)
print("stream: wrote %s, top cell %s, %d instances" % (out, top, cell.child_instances()))
