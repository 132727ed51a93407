import json
import sys

import klayout.db as db

case = json.load(sys.stdin)
layout = db.Layout()
layout.dbu = 0.001


def draw(cell, boxes):
    for layer, datatype, left, bottom, right, top in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(left, bottom, right, top))


top = layout.create_cell(case["name"])
draw(top, case["boxes"])
for layer, datatype, x, y, text in case.get("labels", []):
    top.shapes(layout.layer(layer, datatype)).insert(db.DText(text, x, y))

# Subcells placed with an offset, as Magic places its generated devices
for child in case.get("children", []):
    cell = layout.create_cell(child["name"])
    draw(cell, child["boxes"])
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(*child["at"])))

layout.write(sys.argv[1])
