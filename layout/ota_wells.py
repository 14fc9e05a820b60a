# Writes build/layout/ota_wells.spice, the n-well junctions of the drawn OTA core
import sys

import klayout.db as db

gds, table, schematic, spice = sys.argv[1:5]

# pins in the order of the xwells instance in the schematic
instance = next(line.split() for line in open(schematic) if line.lower().startswith("xwells "))
pins = instance[1:-1]

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
unit = layout.dbu
nwell = db.Region(top.begin_shapes_rec(layout.layer(64, 20))).merged()

junctions = {}
for line in open(table):
    net, *box = line.split()
    x1, y1, x2, y2 = (float(value) / unit for value in box)
    centre = db.Point(round((x1 + x2) / 2), round((y1 + y2) / 2))
    found = [polygon for polygon in nwell.each() if polygon.inside(centre)]
    if len(found) != 1:
        sys.exit(f"error: the {net} well is not one n-well polygon in {gds}")
    area = found[0].area() * unit * unit
    perimeter = found[0].perimeter() * unit
    junctions[net] = f"xwell_{net} vss {net} sky130_fd_pr__model__parasitic__diode_pd2nw area={area:.4g} perim={perimeter:.4g}"

if sorted(junctions) != sorted(pins[1:]) or pins[0] != "vss":
    sys.exit(f"error: the drawn wells {' '.join(sorted(junctions))} are not the pins of xwells in {schematic}")
with open(spice, "w") as file:
    file.write(f"* n-well junctions of ota_core, measured on {gds} by layout/ota_wells.py\n")
    file.write(f".subckt ota_wells {' '.join(pins)}\n")
    file.write("".join(junctions[net] + "\n" for net in pins[1:]))
    file.write(".ends ota_wells\n")
