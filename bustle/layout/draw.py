from dataclasses import dataclass, field

import klayout.db as db

from bustle.params import LAYERS, RULES, snap

LIBRARY = "SG13_dev"
EDGE = RULES["activ_over_cont"] + RULES["cont_size"] / 2
GATE_OFFSET = EDGE + RULES["cont_size"] / 2 + RULES["cont_to_gate"]

# gate lines beside a row: level 1 ties the dummies, the nets take levels 2 and up
LINE = 0.21
LINE_PITCH = LINE + RULES["m1_space"]
LINE_START = RULES["m1_space"]
POLY_PAD = RULES["cont_size"] / 2 + RULES["poly_over_cont"]

# clearance of a ring's Activ from the devices, by ring type
RING_CLEAR = {"p": 0.45, "n": 0.7}

VIA_PAD = (RULES["via1_size"] / 2 + RULES["m1_over_via1"], RULES["via1_size"] / 2 + RULES["m1_over_via1_end"])


def new_layout():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def rect(cell, name, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def microns(value):
    return f"{snap(value):g}u"


def pcell(cell, name, parameters, x, y, rotation=0):
    """Place a kit PCell with its origin at (x, y), turned by rotation quarter turns."""
    layout = cell.layout()
    device = layout.create_cell(name, LIBRARY, parameters)
    if device is None:
        raise RuntimeError(f"PCell library {LIBRARY} is not loaded; set KLAYOUT_PATH to the kit's klayout folder")
    transform = db.DCplxTrans(1.0, 90.0 * rotation, False, snap(x), snap(y))
    return cell.insert(db.DCellInstArray(device.cell_index(), transform))


def cut_array(cell, cut, x1, y1, x2, y2, margin_x, margin_y):
    """Centred array of contacts or vias inside a box, kept margin_x and margin_y from its edges."""
    size = RULES[f"{cut}_size"]
    space = RULES[f"{cut}_space"]
    pitch = size + space
    columns = int((x2 - x1 - 2 * margin_x - size) / pitch + 1e-6) + 1
    rows = int((y2 - y1 - 2 * margin_y - size) / pitch + 1e-6) + 1
    if columns < 1 or rows < 1:
        raise ValueError(f"no {cut} fits in {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}")
    x0 = snap((x1 + x2 - (columns * pitch - space)) / 2)
    y0 = snap((y1 + y2 - (rows * pitch - space)) / 2)
    for column in range(columns):
        for row in range(rows):
            x = snap(x0 + column * pitch)
            y = snap(y0 + row * pitch)
            rect(cell, cut, x, y, x + size, y + size)
    return columns * rows


def contacts(cell, x1, y1, x2, y2, cut="cont"):
    """Fill a box that already holds the enclosure with contacts or vias."""
    return cut_array(cell, cut, x1, y1, x2, y2, 0.0, 0.0)




def via1(cell, x, y):
    """One Via1 centred at (x, y) with Metal1 and Metal2 pads around it."""
    half = RULES["via1_size"] / 2
    pad = half + RULES["m1_over_via1_end"]
    rect(cell, "via1", x - half, y - half, x + half, y + half)
    rect(cell, "metal1", x - pad, y - pad, x + pad, y + pad)
    rect(cell, "metal2", x - pad, y - pad, x + pad, y + pad)


def column_via(cell, x, y):
    """Via1 on a 0.16 um column wire at (x, y); the Metal2 above is the track's."""
    half = RULES["via1_size"] / 2
    rect(cell, "via1", x - half, y - half, x + half, y + half)
    rect(cell, "metal1", x - VIA_PAD[0], y - VIA_PAD[1], x + VIA_PAD[0], y + VIA_PAD[1])


def column_wire(cell, x, y1, y2):
    half = RULES["m1_width"] / 2
    rect(cell, "metal1", x - half, y1, x + half, y2)




def label(cell, name, text, x, y):
    layout = cell.layout()
    cell.shapes(layer(layout, name)).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def pin(cell, metal, text, x1, y1, x2, y2):
    """Pin shape and label of a port, on the pin purpose of its metal."""
    rect(cell, f"{metal}_pin", x1, y1, x2, y2)
    label(cell, f"{metal}_pin", text, (x1 + x2) / 2, (y1 + y2) / 2)


def finger_pitch(length):
    return snap(RULES["cont_size"] + 2 * RULES["cont_to_gate"] + length)


@dataclass
class DrawnRow:
    """A drawn row: column centres and finger left edges with their nets, and its Activ box."""
    width: float
    length: float
    pitch: float
    x: float
    y: float
    columns: list = field(default_factory=list)
    gates: list = field(default_factory=list)

    @property
    def left(self):
        return self.x

    @property
    def right(self):
        return snap(self.x + self.pitch * (len(self.gates)) + 2 * EDGE)

    @property
    def bottom(self):
        return self.y

    @property
    def top(self):
        return snap(self.y + self.width)

    def edge(self, side):
        return self.top if side > 0 else self.bottom

    def span(self, side, near, far):
        """y range from near to far beyond the row's edge on the given side (+1 above, -1 below)."""
        edge = self.edge(side)
        return (snap(edge + near), snap(edge + far)) if side > 0 else (snap(edge - far), snap(edge - near))


def row_width(width, length, pairs):
    return snap(finger_pitch(length) * (2 * pairs + 2) + 2 * EDGE)


def device_row(cell, polarity, row, width, length, nets, rail, x, y):
    """Draw a placement Row from x, y: pairs in label order, abutted on their outer columns, and an end dummy each side.

    nets(label) gives the middle column and gate net of a pair; the dummies' far columns and gates are on rail.
    """
    name = "nmos" if polarity == "n" else "pmos"
    pitch = finger_pitch(length)
    drawn = DrawnRow(width, length, pitch, snap(x), snap(y))
    single = {"w": microns(width), "l": microns(length), "ng": "1"}
    double = {"w": microns(2 * width), "l": microns(length), "ng": "2"}

    pcell(cell, name, single, drawn.x, drawn.y)
    drawn.columns.append((snap(drawn.x + EDGE), rail))
    drawn.gates.append((snap(drawn.x + GATE_OFFSET), rail, True))
    for index, label_name in enumerate(row.labels):
        x0 = drawn.x + pitch * (1 + 2 * index)
        middle, gate = nets(label_name)
        pcell(cell, name, double, x0, drawn.y)
        drawn.columns.append((snap(x0 + EDGE), row.outer))
        drawn.columns.append((snap(x0 + EDGE + pitch), middle))
        drawn.gates.append((snap(x0 + GATE_OFFSET), gate, False))
        drawn.gates.append((snap(x0 + GATE_OFFSET + pitch), gate, False))
    x0 = drawn.x + pitch * (1 + 2 * len(row.labels))
    pcell(cell, name, single, x0, drawn.y)
    drawn.columns.append((snap(x0 + EDGE), row.outer))
    drawn.columns.append((snap(x0 + EDGE + pitch), rail))
    drawn.gates.append((snap(x0 + GATE_OFFSET), rail, True))
    return drawn


def level_distance(level):
    """Distance of a gate line's near side from the row's edge."""
    return snap(LINE_START + (level - 1) * LINE_PITCH)


def zone_depth(levels):
    """How far the poly of a strap with the given number of levels reaches beyond the row's edge."""
    return snap(level_distance(levels) + LINE / 2 + POLY_PAD)


def gate_strap(cell, drawn, side, first, last, level):
    """Poly strap over fingers first..last beside the row, with a contact at each pair's centre on the line at level.

    Returns the contact centres' x and the line's y range.
    """
    near = RULES["poly_to_activ"]
    line = drawn.span(side, level_distance(level), level_distance(level) + LINE)
    centre_y = (line[0] + line[1]) / 2
    base = drawn.span(side, near, level_distance(1) + LINE / 2 + POLY_PAD)
    x1 = drawn.gates[first][0]
    x2 = drawn.gates[last][0] + drawn.length
    rect(cell, "gatpoly", x1, base[0], x2, base[1])
    centres = []
    half = RULES["cont_size"] / 2
    for finger in range(first, last + 1, 2):
        centre = snap(drawn.gates[finger][0] + drawn.length + (drawn.pitch - drawn.length) / 2)
        low = min(base[0], centre_y - POLY_PAD)
        high = max(base[1], centre_y + POLY_PAD)
        rect(cell, "gatpoly", centre - POLY_PAD, low, centre + POLY_PAD, high)
        rect(cell, "cont", centre - half, centre_y - half, centre + half, centre_y + half)
        centres.append(centre)
    return centres, line


def dummy_tie(cell, drawn, side, end):
    """Contact the end dummy's gate at level 1 and join it to the far column; returns the level 1 line's y range."""
    gate_x, _, _ = drawn.gates[0 if end == "left" else -1]
    column_x, _ = drawn.columns[0 if end == "left" else -1]
    line = drawn.span(side, level_distance(1), level_distance(1) + LINE)
    centre_y = (line[0] + line[1]) / 2
    centre_x = snap(gate_x + drawn.length / 2)
    half = RULES["cont_size"] / 2
    pad = max(POLY_PAD, drawn.length / 2)
    reach = drawn.span(side, 0.0, level_distance(1) + LINE / 2 + POLY_PAD)
    rect(cell, "gatpoly", gate_x, reach[0], gate_x + drawn.length, reach[1])
    rect(cell, "gatpoly", centre_x - pad, centre_y - POLY_PAD, centre_x + pad, centre_y + POLY_PAD)
    rect(cell, "cont", centre_x - half, centre_y - half, centre_x + half, centre_y + half)
    inside = drawn.span(side, -0.1, level_distance(1) + LINE)
    column_wire(cell, column_x, *inside)
    end_x = centre_x + half + RULES["m1_over_cont_end"]
    start_x = centre_x - half - RULES["m1_over_cont_end"]
    rect(cell, "metal1", min(column_x - 0.08, start_x), line[0], max(column_x + 0.08, end_x), line[1])
    return line


def strap(cell, drawn, side, levels, ends=None, rail_line=None):
    """Dummy ties at level 1 and one gate line per net at the levels given, on one side of a row.

    levels maps each gate net of the row's pairs to its level (2 and up). ends optionally maps a net to
    an x its line must reach. rail_line, when given, is an x the level 1 line runs to from the right
    dummy, tying both dummies to it; otherwise each dummy is tied to its own far column only.
    Returns net -> (x1, x2, y1, y2) of each line, with "dummy" for the level 1 line when rail_line is set.
    """
    ends = ends or {}
    lines = {}
    left = dummy_tie(cell, drawn, side, "left")
    dummy_tie(cell, drawn, side, "right")
    if rail_line is not None:
        right_x = drawn.columns[-1][0] + 0.08
        rect(cell, "metal1", rail_line, left[0], right_x, left[1])
        lines["dummy"] = (rail_line, right_x, left[0], left[1])

    # groups of neighbouring pairs that share a gate net
    groups = []
    for finger in range(1, len(drawn.gates) - 1, 2):
        net = drawn.gates[finger][1]
        if groups and groups[-1][2] == net:
            groups[-1][1] = finger + 1
        else:
            groups.append([finger, finger + 1, net])

    centres = {}
    spans = {}
    for first, last, net in groups:
        found, line = gate_strap(cell, drawn, side, first, last, levels[net])
        centres.setdefault(net, []).extend(found)
        spans[net] = line
    enclosure = RULES["cont_size"] / 2 + RULES["m1_over_cont_end"]
    for net, found in centres.items():
        x1 = min(found) - enclosure
        x2 = max(found) + enclosure
        if net in ends:
            x1 = min(x1, ends[net])
            x2 = max(x2, ends[net])
        y1, y2 = spans[net]
        rect(cell, "metal1", x1, y1, x2, y2)
        lines[net] = (snap(x1), snap(x2), y1, y2)
    return lines


def ring_box(cell, kind):
    """Inner box of a ring kept clear of every shape in cell but the wells (x1, y1, x2, y2)."""
    layout = cell.layout()
    box = db.DBox()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == LAYERS["nwell"]:
            continue
        box += db.Region(cell.begin_shapes_rec(index)).bbox().to_dtype(layout.dbu)
    clear = RING_CLEAR[kind]
    return (snap(box.left - clear), snap(box.bottom - clear), snap(box.right + clear), snap(box.top + clear))


def ring(cell, kind, inner, width):
    """Closed tap ring around the box inner (x1, y1, x2, y2): Activ, contacts and Metal1."""
    x1, y1, x2, y2 = inner
    outer = (snap(x1 - width), snap(y1 - width), snap(x2 + width), snap(y2 + width))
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
    margin = RULES["cont_space"] + enclosure
    for sx1, sy1, sx2, sy2 in sides[2:]:
        contacts(cell, sx1 + enclosure, sy1 + margin, sx2 - enclosure, sy2 - margin)
    dbu = cell.layout().dbu
    if kind == "p":
        grow = RULES["psd_over_activ"] + 0.02
        ring_outer = db.DBox(outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
        ring_inner = db.DBox(x1 + grow, y1 + grow, x2 - grow, y2 - grow)
        psd = db.Region(ring_outer.to_itype(dbu)) - db.Region(ring_inner.to_itype(dbu))
        cell.shapes(layer(cell.layout(), "psd")).insert(psd)
    else:
        grow = RULES["nwell_over_ntap"] + 0.01
        rect(cell, "nwell", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    return outer
