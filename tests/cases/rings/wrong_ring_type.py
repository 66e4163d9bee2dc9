# nmos mirror inside an n-tap ring
import klayout.db as db

from bustle.params import RULES, TRIM_MIRROR_N
from edit import draw, remove_shapes, tap_ring, top_cell, units

SOURCE = TRIM_MIRROR_N
ANSWER = "wrong ring type"


def make(layout):
    cell = top_cell(layout)
    ring = db.Region(tap_ring(cell))
    if remove_shapes(cell, "psd", ring) != 1:
        raise ValueError("the ring's pSD is not one shape")
    draw(cell, "nwell", ring.sized(units(layout, RULES["nwell_over_ntap"] + 0.01)))
