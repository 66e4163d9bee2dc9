# left dummy of the lowest mirror row with its gate tie cut, and a vss text on the cut-off gate pad
import klayout.db as db

from bustle.layout.draw import LINE, VIA_PAD
from bustle.params import TRIM_MIRROR_N
from edit import cut, device_rows, draw, region, text, tie_contact, top_cell, units

SOURCE = TRIM_MIRROR_N
ANSWER = "dummy missing"


def make(layout):
    cell = top_cell(layout)
    row = device_rows(cell)[0]
    tie = tie_contact(cell, row.end("left")).center()
    column = (region(cell, "cont") & db.Region(row.far_diffusion("left"))).bbox()
    line = units(layout, LINE) // 2
    end = units(layout, VIA_PAD[1])
    cut(cell, "metal1", db.Box(column.right, tie.y - line, tie.x - end, tie.y + line))
    draw(cell, "metal1", db.Box(tie.x - end, tie.y - line, tie.x + end, tie.y + line))
    text(cell, (8, 25), "vss", tie)
