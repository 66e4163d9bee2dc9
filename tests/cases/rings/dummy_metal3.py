# left end dummy of the lowest mirror row tied to the rail in Metal3
import klayout.db as db

from bustle.layout.draw import LINE, VIA_PAD
from bustle.params import RULES, TRIM_MIRROR_N
from edit import cut, device_rows, draw, region, tie_contact, top_cell, units

SOURCE = TRIM_MIRROR_N
ANSWER = "PASS"


def make(layout):
    cell = top_cell(layout)
    row = device_rows(cell)[0]
    tie = tie_contact(cell, row.end("left")).center()
    far = db.Region(row.far_diffusion("left"))
    column = (region(cell, "cont") & far).bbox()
    landing = region(cell, "via1") & far
    if landing.count() != 1:
        raise ValueError("the far column has no single via onto the rail track")
    track = landing.bbox().center()

    def box(x, y, half_x, half_y):
        return db.Box(x - half_x, y - half_y, x + half_x, y + half_y)

    line = units(layout, LINE) // 2
    end = units(layout, VIA_PAD[1])
    via = units(layout, RULES["via1_size"]) // 2
    metal = units(layout, RULES["m2_width"]) // 2

    # Metal1 tie cut clear of the column, the gate contact keeps a via pad
    cut(cell, "metal1", db.Box(column.right, tie.y - line, tie.x - end, tie.y + line))
    draw(cell, "metal1", box(tie.x, tie.y, end, line))

    # up to Metal3 over the gate contact, down onto the rail track over the far column
    draw(cell, "via1", box(tie.x, tie.y, via, via))
    draw(cell, "metal2", box(tie.x, tie.y, metal, end))
    draw(cell, "via2", box(tie.x, tie.y, via, via), box(track.x, track.y, via, via))
    draw(cell, "metal3", db.Box(track.x - metal, tie.y - metal, tie.x + end, tie.y + metal),
         db.Box(track.x - metal, tie.y - metal, track.x + metal, track.y + end))
