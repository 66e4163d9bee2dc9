# vss text and its Metal2 pin box moved into a subcell placed back in place
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import layer, rail_pin, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "ring not tied"


def make(layout):
    cell = top_cell(layout)
    pins, text, box = rail_pin(cell)
    pin = layout.create_cell("vss_pin")
    for shape in (text, box):
        pin.shapes(layer(layout, "metal2_pin")).insert(shape)
        pins.erase(shape)
    cell.insert(db.CellInstArray(pin.cell_index(), db.Trans()))
