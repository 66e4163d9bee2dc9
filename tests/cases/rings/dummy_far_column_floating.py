# reference switch's left dummy with its far column off the dummy line
import klayout.db as db

from bustle.params import RULES, TRIM_MIRROR_N
from edit import cut, device_rows, region, top_cell, units

SOURCE = TRIM_MIRROR_N
ANSWER = "dummy missing"


def make(layout):
    cell = top_cell(layout)
    rows = [row for row in device_rows(cell)
            if len(row.gates) == 4 and row.length == units(layout, TRIM_MIRROR_N.switch_l)]
    if len(rows) != 1:
        raise ValueError(f"expected one reference switch row, found {len(rows)}")
    row = rows[0]
    column = (region(cell, "cont") & db.Region(row.far_diffusion("left"))).bbox()
    gap = units(layout, RULES["m1_space"])

    # the column wire must be the only Metal1 across the space to the dummy line
    cleared = cut(cell, "metal1", db.Box(column.left, row.box.bottom - gap, column.right, row.box.bottom))
    if cleared.area() != column.width() * gap:
        raise ValueError("more than the column wire crosses to the dummy line")
