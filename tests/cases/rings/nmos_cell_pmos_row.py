# reference switch row of the nmos mirror drawn as pmos in an NWell of its own, which no n-tap reaches
import klayout.db as db

from bustle.params import RULES, TRIM_MIRROR_N
from edit import device_rows, draw, region, top_cell, units

SOURCE = TRIM_MIRROR_N
ANSWER = "device outside ring"


def make(layout):
    cell = top_cell(layout)
    row = min((row for row in device_rows(cell) if len(row.gates) == 4), key=lambda row: row.box.left)
    margin = units(layout, RULES["nwell_over_pactiv"])
    well = row.box.enlarged(db.Vector(margin, margin))
    clearance = units(layout, RULES["nwell_to_nactiv"])
    others = region(cell, "activ").interacting(db.Region(well.enlarged(db.Vector(clearance, clearance))))
    if others.count() != 1:
        raise ValueError("other Activ lies near the new NWell")
    draw(cell, "nwell", well)
    overlap = units(layout, RULES["psd_over_activ"])
    draw(cell, "psd", row.box.enlarged(db.Vector(overlap, overlap)))
