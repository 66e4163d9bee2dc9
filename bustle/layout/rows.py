from dataclasses import dataclass, field

import klayout.db as db

from bustle.params import RULES, snap
from bustle.layout.draw import poly_contact, rect

LIBRARY = "SG13_dev"
EDGE = RULES["activ_over_cont"] + RULES["cont_size"] / 2


@dataclass
class Row:
    """Geometry of a drawn row of two-finger devices with a one-finger dummy at each end."""
    columns: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    left: float = 0.0
    right: float = 0.0


def finger_pitch(length):
    return snap(RULES["cont_size"] + 2 * RULES["cont_to_gate"] + length)


def device(cell, polarity, width, length, fingers, x, y):
    layout = cell.layout()
    pcell = layout.create_cell("nmos" if polarity == "n" else "pmos", LIBRARY, {
        "w": f"{snap(width * fingers)}u",
        "l": f"{length}u",
        "ng": str(fingers),
    })
    if pcell is None:
        raise RuntimeError(f"PCell library {LIBRARY} is not loaded; set KLAYOUT_PATH to the kit's klayout folder")
    cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))


def draw_row(cell, polarity, width, length, labels, inner, outer, rail, x0=0.0, y0=0.0):
    """Draw pairs (source, drain, source) in the order of labels, abutted on their outer columns.

    Column nets: the middle column of pair j takes inner(labels[j]); the shared outer columns take
    outer; the dummies' far columns take rail.
    """
    pitch = finger_pitch(length)
    row = Row()
    gate_offset = EDGE + RULES["cont_size"] / 2 + RULES["cont_to_gate"]

    # left dummy
    device(cell, polarity, width, length, 1, x0 - pitch, y0)
    row.columns.append((x0 - pitch + EDGE, rail))
    row.gates.append((x0 - pitch + gate_offset, "dummy"))

    # pairs
    for index, name in enumerate(labels):
        x = x0 + 2 * pitch * index
        device(cell, polarity, width, length, 2, x, y0)
        row.columns.append((x + EDGE, outer))
        row.columns.append((x + EDGE + pitch, inner(name)))
        row.gates.append((x + gate_offset, name))
        row.gates.append((x + gate_offset + pitch, name))
    x = x0 + 2 * pitch * len(labels)
    row.columns.append((x + EDGE, outer))

    # right dummy
    device(cell, polarity, width, length, 1, x, y0)
    row.columns.append((x + EDGE + pitch, rail))
    row.gates.append((x + gate_offset, "dummy"))

    row.left = x0 - pitch
    row.right = x + pitch + 2 * EDGE
    return row


def column_wire(cell, x, y1, y2):
    half = RULES["m1_width"] / 2
    rect(cell, "metal1", x - half, y1, x + half, y2)


def gate_bar(cell, x1, x2, y1, y2, contact_x=None):
    """Poly bar joining gates between x1 and x2, from y1 to y2, with one contact at contact_x."""
    rect(cell, "gatpoly", x1, y1, x2, y2)
    if contact_x is not None:
        poly_contact(cell, contact_x, (y1 + y2) / 2)
