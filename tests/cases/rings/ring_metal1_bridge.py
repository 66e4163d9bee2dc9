# ring Activ gap on the left side, bridged by the Metal1 loop only
import klayout.db as db

from bustle.params import GRID, TRIM_MIRROR_N
from edit import ring_frame, top_cell, trim_ring, units

SOURCE = TRIM_MIRROR_N
ANSWER = "ring open"


def make(layout):
    cell = top_cell(layout)
    side = ring_frame(cell).side("left")
    grid = units(layout, GRID)
    middle = side.center().y // grid * grid
    half = units(layout, 0.5)
    trim_ring(cell, db.Box(side.left, middle - half, side.right, middle + half))
