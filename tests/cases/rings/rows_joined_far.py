# left far diffusions of the two switch rows joined by an Activ strap, both on vss
import klayout.db as db

from bustle.params import RULES, TRIM_MIRROR_N
from edit import device_rows, draw, dummy_poly, region, top_cell, units

SOURCE = TRIM_MIRROR_N
ANSWER = "PASS"


def make(layout):
    cell = top_cell(layout)
    rows = device_rows(cell)
    lower, upper = rows[3], rows[4]
    if lower.box.left != upper.box.left:
        raise ValueError("the switch rows do not start at one x")
    space = units(layout, RULES["poly_to_activ"])
    poly = dummy_poly(cell, lower.end("left")).bbox()
    strap = db.Box(lower.box.left, lower.box.top, poly.left - space, upper.box.bottom)
    if strap.width() < units(layout, RULES["activ_width"]):
        raise ValueError("the strap is narrower than Activ may be")
    if not (region(cell, "gatpoly") & db.Region(strap.enlarged(db.Vector(space - 1, 0)))).is_empty():
        raise ValueError("GatPoly lies within poly_to_activ of the strap")
    draw(cell, "activ", strap)
