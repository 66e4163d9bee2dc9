# left end dummy of the lowest mirror row without its via onto the rail track
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import device_rows, region, remove_shapes, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "dummy missing"


def make(layout):
    cell = top_cell(layout)
    row = device_rows(cell)[0]
    landing = region(cell, "via1") & db.Region(row.far_diffusion("left"))
    if landing.count() != 1:
        raise ValueError("the far column has no single via onto the rail track")
    remove_shapes(cell, "via1", landing)
