# vss pin moved from the Metal2 track up to a Metal5 pad over it, joined by a via stack
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import draw, rail_pin, region, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "PASS"

METAL5_PIN = (67, 2)


def make(layout):
    cell = top_cell(layout)
    pins, text, box = rail_pin(cell)
    point = text.text_pos
    pad = box.bbox()
    for name in ("metal3", "metal4", "metal5"):
        if not (region(cell, name) & db.Region(pad.enlarged(db.Vector(500, 500)))).is_empty():
            raise ValueError(f"{name} lies at the pin")
    pins.erase(text)
    pins.erase(box)

    # via stack from the track to the new pad
    for name in ("via2", "metal3", "via3", "metal4", "via4"):
        size = 95 if name.startswith("via") else 200
        draw(cell, name, db.Box(point.x - size, point.y - size, point.x + size, point.y + size))
    draw(cell, "metal5", pad)
    target = cell.shapes(layout.layer(*METAL5_PIN))
    target.insert(pad)
    target.insert(db.Text("vss", db.Trans(point)))
