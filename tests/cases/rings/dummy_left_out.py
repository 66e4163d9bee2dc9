# lowest mirror row without its right end dummy
import klayout.db as db

from bustle.params import RULES, TRIM_MIRROR_N
from edit import cut, device_rows, dummy_poly, erase_inside, region, top_cell, units

SOURCE = TRIM_MIRROR_N
ANSWER = "dummy missing"


def make(layout):
    cell = top_cell(layout)
    row = device_rows(cell)[0]
    box, gate = row.box, row.end("right")
    margin = units(layout, 0.1)
    enclosure = units(layout, RULES["activ_over_cont"])
    outer = region(cell, "cont") & db.Region(db.Box(row.gates[-2].right, box.bottom, gate.left, box.top))

    # device, tie and via erased
    poly = dummy_poly(cell, gate).bbox()
    if erase_inside(cell, db.Box(gate.left - margin // 2, poly.bottom, box.right + margin, poly.top)) == 0:
        raise ValueError("nothing of the dummy was erased")
    cut(cell, "activ", db.Box(outer.bbox().right + enclosure, box.bottom, box.right, box.top))
