# vss text and its Metal2 pin box moved into a subcell placed back in place
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "ring not tied"

METAL2_PIN = (10, 2)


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
    pin = layout.create_cell("vss_pin")
    for shape in (texts[0], boxes[0]):
        pin.shapes(layout.layer(*METAL2_PIN)).insert(shape)
        pins.erase(shape)
    cell.insert(db.CellInstArray(pin.cell_index(), db.Trans()))
