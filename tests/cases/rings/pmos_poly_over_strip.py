# GatPoly line drawn across the lower n-tap strip of the pmos mirror, away from the strip's contacts
import klayout.db as db

from bustle.params import RULES, TRIM_MIRROR_P
from edit import draw, region, ring_frame, tap_ring, top_cell, units

SOURCE = TRIM_MIRROR_P
ANSWER = "device outside ring"


def make(layout):
    cell = top_cell(layout)
    frame = ring_frame(cell)
    strips = sorted((db.Region(tap_ring(cell)) & db.Region(frame.inner)).each(),
                    key=lambda polygon: polygon.bbox().bottom)
    strip = strips[0].bbox()
    overhang = units(layout, RULES["poly_over_activ"])
    line = db.Box(-23000, strip.bottom - overhang, -22870, strip.top + overhang)
    near = db.Region(line.enlarged(db.Vector(units(layout, RULES["poly_space"]), 0)))
    for name in ("gatpoly", "cont"):
        if not (region(cell, name) & near).is_empty():
            raise ValueError(f"{name} lies near the line")
    draw(cell, "gatpoly", line)
