# right end dummy of the lowest mirror row drawn with L 0.13 um
import klayout.db as db

from bustle.params import RULES, TRIM_MIRROR_N
from edit import GATE_LAYERS, cut, device_rows, dummy_poly, tie_contact, top_cell, units

SOURCE = TRIM_MIRROR_N
ANSWER = "dummy of the wrong size"


def make(layout):
    cell = top_cell(layout)
    row = device_rows(cell)[0]
    if row.length != units(layout, TRIM_MIRROR_N.l):
        raise ValueError("the lowest row is not a mirror row")
    gate = row.end("right")
    centre = gate.center().x
    half = units(layout, 0.13) // 2
    pad = units(layout, RULES["cont_size"] / 2 + RULES["poly_over_cont"])
    enclosure = units(layout, RULES["poly_over_cont"])

    # the tie keeps the contact pad it draws for L 0.13
    poly = dummy_poly(cell, gate).bbox()
    tie = tie_contact(cell, gate)
    finger = db.Region(db.Box(centre - half, poly.bottom, centre + half, poly.top))
    keep = finger + db.Region(db.Box(centre - pad, tie.bottom - enclosure, centre + pad, tie.top + enclosure))
    cut(cell, "gatpoly", db.Region(poly) - keep)
    for name in GATE_LAYERS[1:]:
        cut(cell, name, db.Region(poly) - finger)
