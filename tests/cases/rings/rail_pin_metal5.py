# vss pin moved from the Metal2 track up to a Metal5 pad over it, joined by a via stack
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import draw, region, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "PASS"

METAL2_PIN = (10, 2)
METAL5_PIN = (67, 2)


def make(layout):
    cell = top_cell(layout)
    pins = cell.shapes(layout.layer(*METAL2_PIN))
    texts = [shape for shape in pins.each() if shape.is_text() and shape.text_string == "vss"]
    if len(texts) != 1:
        raise ValueError(f"expected one vss text, found {len(texts)}")
    point = texts[0].text_pos
    boxes = [shape for shape in pins.each() if not shape.is_text() and shape.bbox().contains(point)]
    if len(boxes) != 1:
        raise ValueError("expected one pin box under the vss text")
    pad = boxes[0].bbox()
    for name in ("metal3", "metal4", "metal5"):
        if not (region(cell, name) & db.Region(pad.enlarged(db.Vector(500, 500)))).is_empty():
            raise ValueError(f"{name} lies at the pin")
    pins.erase(texts[0])
    pins.erase(boxes[0])

    # via stack from the track to the new pad
    for name in ("via2", "metal3", "via3", "metal4", "via4"):
        size = 95 if name.startswith("via") else 200
        draw(cell, name, db.Box(point.x - size, point.y - size, point.x + size, point.y + size))
    draw(cell, "metal5", pad)
    target = cell.shapes(layout.layer(*METAL5_PIN))
    target.insert(pad)
    target.insert(db.Text("vss", db.Trans(point)))
