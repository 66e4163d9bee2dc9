# pmos mirror with NWell under its n-tap Activ only
import klayout.db as db

from bustle.params import RULES, TRIM_MIRROR_P
from edit import draw, layer, region, tap_ring, top_cell, units

SOURCE = TRIM_MIRROR_P
ANSWER = "device outside ring"


def make(layout):
    cell = top_cell(layout)
    band = db.Region(tap_ring(cell)).sized(units(layout, RULES["nwell_over_ntap"] + 0.01))
    if region(cell, "nwell").is_empty():
        raise ValueError("the cell has no NWell to replace")
    cell.shapes(layer(layout, "nwell")).clear()
    draw(cell, "nwell", band)
