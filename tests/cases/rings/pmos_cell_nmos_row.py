# upper right pmos row of the pmos mirror drawn as nmos, its pSD taken off and an NWell hole cut around it
import klayout.db as db

from bustle.params import RULES, TRIM_MIRROR_P
from edit import cut, device_rows, region, top_cell, units

SOURCE = TRIM_MIRROR_P
ANSWER = "device outside ring"


def make(layout):
    cell = top_cell(layout)
    row = max((row for row in device_rows(cell) if len(row.gates) == 4), key=lambda row: row.box.right)
    margin = units(layout, RULES["nwell_to_nactiv"])
    hole = row.box.enlarged(db.Vector(margin, margin))
    others = region(cell, "activ").interacting(db.Region(hole)) - db.Region(row.activ)
    if not others.is_empty():
        raise ValueError("other Activ lies in the NWell hole")
    cut(cell, "psd", hole)
    cut(cell, "nwell", hole)
