# pmos mirror with its n-tap ring and strips taken out and a p-tap ring drawn outside its NWell
import klayout.db as db

from bustle.params import TRIM_MIRROR_P
from edit import draw, draw_tap_ring as draw_ring, enlarged, region, remove_shapes, tap_ring, top_cell

SOURCE = TRIM_MIRROR_P
ANSWER = "wrong ring type"


def make(layout):
    cell = top_cell(layout)
    ring = db.Region(tap_ring(cell))
    remove_shapes(cell, "cont", region(cell, "cont") & ring)
    remove_shapes(cell, "activ", ring)

    well = region(cell, "nwell").bbox()
    inner = enlarged(well, 500)
    outer = enlarged(well, 1000)
    draw_ring(cell, outer, inner)
    draw(cell, "psd", db.Region(enlarged(outer, 50)) - db.Region(enlarged(inner, -50)))
