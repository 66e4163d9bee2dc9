from bustle.params import RULES, GuardRing, snap
from bustle.layout.draw import pin, poly_contact, rect, ring
from bustle.layout.rows import column_wire, device, finger_pitch, EDGE

MARGIN = 0.6


def draw(cell, params: GuardRing):
    polarity = "n" if params.ring == "p" else "p"
    rail = "vss" if params.ring == "p" else "vdd"
    pitch = finger_pitch(params.dummy_l)

    # dummy row, every terminal on the rail
    for index in range(params.dummies):
        device(cell, polarity, params.dummy_w, params.dummy_l, 1, index * pitch, 0.0)
    columns = [EDGE + index * pitch for index in range(params.dummies + 1)]
    contact_y = -0.39
    for index in range(params.dummies):
        gate_x = snap(columns[index] + RULES["cont_size"] / 2 + RULES["cont_to_gate"])
        rect(cell, "gatpoly", gate_x, contact_y, gate_x + params.dummy_l, -0.1)
        poly_contact(cell, gate_x + params.dummy_l / 2, contact_y)
    rect(cell, "metal1", columns[0] - 0.13, contact_y - 0.185, columns[-1] + 0.13, contact_y + 0.185)
    for x in columns:
        column_wire(cell, x, contact_y, params.dummy_w)

    # ring and rail
    inner = (snap(-MARGIN), snap(contact_y - 0.185 - MARGIN),
             snap(columns[-1] + EDGE + MARGIN), snap(params.dummy_w + 0.18 + MARGIN))
    outer = ring(cell, params.ring, inner, params.width)
    rect(cell, "metal1", columns[0] - 0.08, params.dummy_w - 0.1, columns[0] + 0.08, inner[3] + 0.1)
    pin(cell, "metal1", rail, outer[0], outer[1], outer[2], inner[1])
