# Writes the netlist that signoff simulates for ota: Magic's extraction with
# the n-well junctions of the drawn wells, which Magic does not extract
import sys

import klayout.db as db

gds, table, extracted, output = sys.argv[1:5]

layout = db.Layout()
layout.read(gds)
unit = layout.dbu
nwell = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(64, 20))).merged()

junctions = []
for line in open(table):
    net, *box = line.split()
    x1, y1, x2, y2 = (float(value) / unit for value in box)
    centre = db.Point(round((x1 + x2) / 2), round((y1 + y2) / 2))
    found = [polygon for polygon in nwell.each() if polygon.inside(centre)]
    if len(found) != 1:
        sys.exit(f"error: the {net} well is not one n-well polygon in {gds}")
    area = found[0].area() * unit * unit
    perimeter = found[0].perimeter() * unit
    junctions.append(f"xwell_{net} vss {net} sky130_fd_pr__model__parasitic__diode_pd2nw area={area:.4g} perim={perimeter:.4g}")

lines = open(extracted).read().splitlines()
nodes = {word for line in lines if line[:1] in "XxCc" for word in line.split()[1:3]}
for net in (line.split()[0] for line in open(table)):
    if net not in nodes:
        sys.exit(f"error: {extracted} has no net {net}; its well label is missing")
end = max(n for n, line in enumerate(lines) if line.startswith(".ends"))
with open(output, "w") as file:
    file.write(f"* ota, extracted by Magic from {gds}, with the n-well junctions measured by layout/ota_wells.py\n")
    file.write("\n".join(lines[:end] + ["* n-well junctions", *junctions] + lines[end:]) + "\n")
