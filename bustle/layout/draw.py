import klayout.db as db

from bustle.params import LAYERS, RULES, snap


def new_layout():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def rect(cell, name, x1, y1, x2, y2):
    layout = cell.layout()
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layer(layout, name)).insert(box)
    return box


def contacts(cell, x1, y1, x2, y2, cut="cont"):
    """Fill a box with a centred array of contacts or vias; the box already holds the enclosure."""
    size = RULES["cont_size"] if cut == "cont" else RULES["via1_size"]
    space = RULES["cont_space"] if cut == "cont" else RULES["via1_space"]
    pitch = size + space
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = snap((x1 + x2 - (columns * pitch - space)) / 2)
    y0 = snap((y1 + y2 - (rows * pitch - space)) / 2)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            rect(cell, cut, x, y, x + size, y + size)


def via1(cell, x, y):
    """One Via1 centred at (x, y) with Metal1 and Metal2 pads around it."""
    half = RULES["via1_size"] / 2
    pad = half + RULES["m1_over_via1_end"]
    rect(cell, "via1", x - half, y - half, x + half, y + half)
    rect(cell, "metal1", x - pad, y - pad, x + pad, y + pad)
    rect(cell, "metal2", x - pad, y - pad, x + pad, y + pad)


def poly_contact(cell, x, y):
    """A contact on GatPoly centred at (x, y), with poly and a Metal1 pad large enough for M1.d."""
    half = RULES["cont_size"] / 2
    poly = half + RULES["poly_over_cont"]
    rect(cell, "gatpoly", x - poly, y - poly, x + poly, y + poly)
    rect(cell, "cont", x - half, y - half, x + half, y + half)
    rect(cell, "metal1", x - 0.13, y - 0.185, x + 0.13, y + 0.185)


def label(cell, name, text, x, y):
    layout = cell.layout()
    cell.shapes(layer(layout, name)).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def pin(cell, metal, text, x1, y1, x2, y2):
    """Pin shape and label of a port, on the pin purpose of its metal."""
    rect(cell, f"{metal}_pin", x1, y1, x2, y2)
    label(cell, f"{metal}_pin", text, (x1 + x2) / 2, (y1 + y2) / 2)


def ring(cell, kind, inner, width):
    """Closed tap ring around the box inner (x1, y1, x2, y2): Activ, contacts and Metal1."""
    x1, y1, x2, y2 = inner
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    sides = [
        (outer[0], outer[1], outer[2], y1),
        (outer[0], y2, outer[2], outer[3]),
        (outer[0], y1, x1, y2),
        (x2, y1, outer[2], y2),
    ]
    for side in sides:
        rect(cell, "activ", *side)
        rect(cell, "metal1", *side)
    enclosure = RULES["activ_over_cont"]
    for sx1, sy1, sx2, sy2 in sides[:2]:
        contacts(cell, sx1 + enclosure, sy1 + enclosure, sx2 - enclosure, sy2 - enclosure)
    margin = width + enclosure
    for sx1, sy1, sx2, sy2 in sides[2:]:
        contacts(cell, sx1 + enclosure, sy1 + margin, sx2 - enclosure, sy2 - margin)
    if kind == "p":
        grow = RULES["psd_over_activ"] + 0.02
        ring_outer = (outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
        ring_inner = (x1 + grow, y1 + grow, x2 - grow, y2 - grow)
        psd = db.Region(db.Box(*[int(round(v * 1000)) for v in ring_outer]))
        psd -= db.Region(db.Box(*[int(round(v * 1000)) for v in ring_inner]))
        cell.shapes(layer(cell.layout(), "psd")).insert(psd)
    else:
        grow = RULES["nwell_over_ntap"] + 0.01
        rect(cell, "nwell", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    return outer
