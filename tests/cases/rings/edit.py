from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from bustle import params

BUILT = Path(__file__).resolve().parents[3] / "build" / "gds"

# the kit draws its own pin and recognition shapes over every gate
LAYERS = {**params.LAYERS, "via2": (29, 0), "metal3": (30, 0), "gatpoly_pin": (5, 2), "heattrans": (51, 0)}
GATE_LAYERS = ["gatpoly", "gatpoly_pin", "heattrans"]


def top_cell(layout):
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"expected one top cell, found {len(tops)}")
    return tops[0]


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def units(layout, microns):
    return round(microns / layout.dbu)


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(layer(cell.layout(), name))).merged()


def draw(cell, name, *shapes):
    target = cell.shapes(layer(cell.layout(), name))
    for shape in shapes:
        target.insert(shape)


def remove_shapes(cell, name, target):
    """Erase every shape of a layer in cell that touches the region target and return how many went."""
    shapes = cell.shapes(layer(cell.layout(), name))
    doomed = [shape for shape in shapes.each()
              if not shape.is_text() and not db.Region(shape.polygon).interacting(target).is_empty()]
    if not doomed:
        raise ValueError(f"no {name} shape touches the target")
    for shape in doomed:
        shapes.erase(shape)
    return len(doomed)


def cut(cell, name, area):
    """Clear a layer of cell inside area by trimming the shapes that reach into it, and return what was cleared."""
    if not isinstance(area, db.Region):
        area = db.Region(area)
    shapes = cell.shapes(layer(cell.layout(), name))
    cleared = db.Region()
    for shape in [shape for shape in shapes.each() if not shape.is_text()]:
        polygon = db.Region(shape.polygon)
        overlap = polygon & area
        if overlap.is_empty():
            continue
        cleared += overlap
        shapes.erase(shape)
        shapes.insert(polygon - area)
    if cleared.is_empty():
        raise ValueError(f"no {name} inside the area")
    return cleared.merged()


def inside(cell, area):
    """Every shape of cell, on any layer, that lies wholly inside the box area."""
    found = []
    for index in cell.layout().layer_indexes():
        shapes = cell.shapes(index)
        for shape in shapes.each():
            box = shape.bbox()
            if area.contains(box.p1) and area.contains(box.p2):
                found.append((shapes, shape))
    return found


def move_inside(cell, area, vector):
    found = inside(cell, area)
    for _, shape in found:
        shape.transform(db.Trans(vector))
    return len(found)


def erase_inside(cell, area):
    found = inside(cell, area)
    for shapes, shape in found:
        shapes.erase(shape)
    return len(found)


# tap ring

def tap_ring(cell):
    """The one Activ polygon with a hole in it."""
    rings = [polygon for polygon in region(cell, "activ").each() if polygon.holes()]
    if len(rings) != 1:
        raise ValueError(f"expected one tap ring, found {len(rings)}")
    return rings[0]


@dataclass
class Frame:
    outer: db.Box
    inner: db.Box

    corners = ["lower left", "lower right", "upper left", "upper right"]

    def side(self, name):
        """A side as the ring draws it. The bottom and top run the full width, the left and right fit between."""
        outer, inner = self.outer, self.inner
        return {
            "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            "top": db.Box(outer.left, inner.top, outer.right, outer.top),
            "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
            "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
        }[name]

    def column(self, name):
        """The full length of the left or right side, corners included."""
        if name == "left":
            return db.Box(self.outer.left, self.outer.bottom, self.inner.left, self.outer.top)
        return db.Box(self.inner.right, self.outer.bottom, self.outer.right, self.outer.top)

    def corner(self, name):
        outer, inner = self.outer, self.inner
        return {
            "lower left": db.Box(outer.left, outer.bottom, inner.left, inner.bottom),
            "lower right": db.Box(inner.right, outer.bottom, outer.right, inner.bottom),
            "upper left": db.Box(outer.left, inner.top, inner.left, outer.top),
            "upper right": db.Box(inner.right, inner.top, outer.right, outer.top),
        }[name]


def ring_frame(cell):
    """Outer and inner box of the tap ring. Strips joined to its inner edge are not part of the frame."""
    ring = tap_ring(cell)
    holes = db.Region()
    for hole in range(ring.holes()):
        holes.insert(db.Polygon(list(ring.each_point_hole(hole))))
    frame = Frame(ring.bbox(), holes.bbox())
    for name in ("bottom", "top", "left", "right"):
        side = db.Region(frame.side(name))
        if not (side - db.Region(ring)).is_empty():
            raise ValueError(f"the ring's {name} side is not a full bar")
    return frame


def ring_contacts(cell):
    return region(cell, "cont") & db.Region(tap_ring(cell))


def trim_ring(cell, *areas):
    """Clear the ring's Activ inside the areas and erase the contacts it no longer encloses."""
    frame = ring_frame(cell)
    band = db.Region(frame.outer) - db.Region(frame.inner)
    for area in areas:
        cut(cell, "activ", area)
    enclosure = units(cell.layout(), params.RULES["activ_over_cont"])
    loose = (region(cell, "cont") & band) - region(cell, "activ").sized(-enclosure)
    return 0 if loose.is_empty() else remove_shapes(cell, "cont", loose)


def remove_tap(cell):
    """Remove the ring's Activ, contacts and pSD.

    The Metal1 loop stays, because the switch and cascode dummies reach the rail through it.
    """
    ring = db.Region(tap_ring(cell))
    remove_shapes(cell, "cont", ring & region(cell, "cont"))
    remove_shapes(cell, "psd", ring)
    remove_shapes(cell, "activ", ring)


# device rows

@dataclass
class Row:
    activ: db.Polygon
    gates: list

    @property
    def box(self):
        return self.activ.bbox()

    @property
    def width(self):
        return self.gates[0].height()

    @property
    def length(self):
        return self.gates[0].width()

    def end(self, side):
        return self.gates[0] if side == "left" else self.gates[-1]

    def far_diffusion(self, side):
        """The diffusion between the row's end and its end gate."""
        box, gate = self.box, self.end(side)
        if side == "left":
            return db.Box(box.left, box.bottom, gate.left, box.top)
        return db.Box(gate.right, box.bottom, box.right, box.top)


def device_rows(cell):
    """Rows of the unturned cell from the bottom up, each with its gates from left to right."""
    activ = region(cell, "activ")
    gates = activ & region(cell, "gatpoly")
    rows = []
    for polygon in activ.each():
        if polygon.holes():
            continue
        found = sorted((box.bbox() for box in (gates & db.Region(polygon)).each()), key=lambda box: box.left)
        if not found:
            continue
        if any(gate.bottom != polygon.bbox().bottom for gate in found):
            raise ValueError(f"the row at {polygon.bbox()} does not run along x")
        rows.append(Row(polygon, found))
    return sorted(rows, key=lambda row: (row.box.bottom, row.box.left))


def dummy_poly(cell, gate):
    """GatPoly of the dummy, its finger and tie."""
    return region(cell, "gatpoly").interacting(db.Region(gate))


def tie_contact(cell, gate):
    """The contact on the dummy's gate poly, off the Activ."""
    contacts = (region(cell, "cont") - region(cell, "activ")).interacting(dummy_poly(cell, gate))
    if contacts.count() != 1:
        raise ValueError(f"expected one tie contact on the gate at {gate}, found {contacts.count()}")
    return contacts.bbox()


# hierarchy

def wrap(layout, transform=None, name="chip"):
    """Place the top cell as an instance in a new top cell."""
    cell = top_cell(layout)
    chip = layout.create_cell(name)
    chip.insert(db.DCellInstArray(cell.cell_index(), transform or db.DTrans()))
    return chip


def add_built(layout, cell_params):
    """Copy another built cell into layout as a new top cell."""
    if layout.cell(cell_params.name) is not None:
        raise ValueError(f"{cell_params.name} is in the layout already")
    source = db.Layout()
    source.read(str(BUILT / f"{cell_params.name}.gds"))
    cell = layout.create_cell(cell_params.name)
    cell.copy_tree(top_cell(source))
    return cell


def place_beside(parent, cell, rotation=db.DTrans.R0, gap=10.0):
    """Place cell turned by rotation, gap um right of what parent holds, bottoms aligned."""
    held = parent.dbbox()
    turned = cell.dbbox().transformed(rotation)
    shift = db.DVector(held.right + gap - turned.left, held.bottom - turned.bottom)
    return parent.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(shift) * rotation))


def rail_track(cell, row):
    """The Metal2 rail track that the left far column of a row lands on through one Via1."""
    landing = region(cell, "via1") & db.Region(row.far_diffusion("left"))
    tracks = [shape.bbox() for shape in cell.shapes(layer(cell.layout(), "metal2")).each()
              if landing.bbox().inside(shape.bbox())]
    if landing.count() != 1 or len(tracks) != 1:
        raise ValueError("the far column has no single via onto one rail track")
    return tracks[0]


def left_dummy_zone(cell, row):
    """Box around the left end dummy of a row with its tie and far column."""
    gate = row.end("left")
    margin = units(cell.layout(), 0.1)
    poly = dummy_poly(cell, gate).bbox()
    return db.Box(row.box.left - margin, poly.bottom, gate.right + margin // 2, poly.top)


def left_dummy_implant(row):
    """Box over the left end dummy of a row and half its inner column, for an implant edit."""
    gate, neighbour = row.gates[0], row.gates[1]
    edge = (gate.right + neighbour.left) // 2
    return db.Box(row.box.left - 300, row.box.bottom - 300, edge, row.box.top + 300)


def cut_rail_link(cell):
    """Erase the one Metal1 bar from the rail track into the ring's right side; returns the ring's frame."""
    shapes, link = rail_link(cell)
    shapes.erase(link)
    return ring_frame(cell)


def shift_dummy(layout, microns):
    """Set the left end dummy of the lowest row out from the pitch by microns."""
    cell = top_cell(layout)
    row = device_rows(cell)[0]
    box = row.box
    shift = units(layout, microns)
    track = rail_track(cell, row)

    # dummy moved out, diffusion and rail track stretched
    if move_inside(cell, left_dummy_zone(cell, row), db.Vector(-shift, 0)) == 0:
        raise ValueError("nothing of the dummy moved")
    draw(cell, "activ", db.Box(box.left - shift, box.bottom, box.left, box.top))
    draw(cell, "metal2", db.Box(track.left - shift, track.bottom, track.left, track.top))


def narrow_dummy(layout, microns, finger_w=params.TRIM_MIRROR_N.finger_w):
    """Draw the left end dummy of the lowest row, of finger_w fingers, microns wide."""
    cell = top_cell(layout)
    row = device_rows(cell)[0]
    if row.width != units(layout, finger_w):
        raise ValueError(f"the lowest row is not of {finger_w} um fingers")
    box, gate = row.box, row.end("left")
    upper = box.bottom + units(layout, microns)
    enclosure = units(layout, params.RULES["activ_over_cont"])
    overhang = units(layout, params.RULES["poly_over_activ"])

    # the dummy's own Activ ends where the first pair's begins, as when a narrower kit device is abutted.
    # Its end cap is then 0.04 um from the wider Activ, which Gat.d flags at any W below the row's.
    shared = region(cell, "cont") & db.Region(db.Box(gate.right, box.bottom, row.gates[1].left, box.top))
    cut(cell, "activ", db.Box(box.left, upper, shared.bbox().left - enclosure, box.top))

    # far contacts and end cap to match
    held = region(cell, "activ").sized(-enclosure)
    remove_shapes(cell, "cont", (region(cell, "cont") & db.Region(row.far_diffusion("left"))) - held)
    for name in GATE_LAYERS:
        cut(cell, name, db.Box(gate.left, upper + overhang, gate.right, box.top + overhang))


def text(cell, spec, string, point):
    cell.shapes(cell.layout().layer(*spec)).insert(db.Text(string, db.Trans(point)))


def box_ring(outer, inner):
    return db.Region(outer) - db.Region(inner)


def enlarged(box, distance):
    return box.enlarged(db.Vector(distance, distance))


def contact_line(cell, x1, y1, x2, y2, size=160, step=340):
    """A row or column of contacts centred in the box x1, y1, x2, y2."""
    horizontal = (x2 - x1) >= (y2 - y1)
    if horizontal:
        y = (y1 + y2) // 2
        count = (x2 - x1 - size - 140) // step + 1
        start = (x1 + x2) // 2 - (count - 1) * step // 2
        boxes = [db.Box(start + index * step - size // 2, y - size // 2,
                        start + index * step + size // 2, y + size // 2) for index in range(count)]
    else:
        x = (x1 + x2) // 2
        count = (y2 - y1 - size - 140) // step + 1
        start = (y1 + y2) // 2 - (count - 1) * step // 2
        boxes = [db.Box(x - size // 2, start + index * step - size // 2,
                        x + size // 2, start + index * step + size // 2) for index in range(count)]
    draw(cell, "cont", *boxes)


def draw_tap_ring(cell, outer, inner, contacts=True):
    """Activ ring between two boxes, with Metal1 over it and a contact line along each side."""
    draw(cell, "activ", box_ring(outer, inner))
    draw(cell, "metal1", box_ring(outer, inner))
    if contacts:
        contact_line(cell, outer.left, outer.bottom, outer.right, inner.bottom)
        contact_line(cell, outer.left, inner.top, outer.right, outer.top)
        contact_line(cell, outer.left, inner.bottom, inner.left, inner.top)
        contact_line(cell, inner.right, inner.bottom, outer.right, inner.top)


# free area right of the reference rows of the nmos mirror, and the notch drawn around it
NOTCH_LEFT, NOTCH_RIGHT, NOTCH_FLOOR = 0, 21000, 31350
TOP_RAISE = 1470


def draw_row(cell, x, y, gates, columns, rail_top):
    """An nmos row of gates (L, W) between columns of the given widths, its end gates tied as dummies up to rail_top."""
    tallest = max(width for _, width in gates)
    lefts = []
    edge = x + columns[0]
    for (length, _), column in zip(gates, columns[1:]):
        lefts.append(edge)
        edge += length + column

    # diffusion, split at a width step so that each gate's end cap stays clear of the wider Activ
    draw(cell, "activ", db.Box(x, y, lefts[0], y + gates[0][1]), db.Box(lefts[-1], y, edge, y + gates[-1][1]))
    for index, (left, (length, width)) in enumerate(zip(lefts, gates)):
        draw(cell, "activ", db.Box(left, y, left + length, y + width))
        if index == 0:
            continue
        start = lefts[index - 1] + gates[index - 1][0]
        middle = (start + left) // 2
        draw(cell, "activ", db.Box(start, y, middle, y + gates[index - 1][1]), db.Box(middle, y, left, y + width))
        low = min(gates[index - 1][1], width)
        contact_line(cell, middle - 80, y, middle + 80, y + low)
        draw(cell, "metal1", db.Box(middle - 80, y + 20, middle + 80, y + low - 20))

    # inner fingers
    for left, (length, width) in list(zip(lefts, gates))[1:-1]:
        draw(cell, "gatpoly", db.Box(left, y - 180, left + length, y + width + 180))

    # dummies, gate and far column tied up to the rail
    ends = [(lefts[0], gates[0], lefts[0] - 190), (lefts[-1], gates[-1], lefts[-1] + gates[-1][0] + 190)]
    for left, (length, width), far in ends:
        centre = left + length // 2
        pad = max(length, 300)
        draw(cell, "gatpoly", db.Box(left, y - 180, left + length, y + tallest + 180),
             db.Box(centre - pad // 2, y + tallest + 180, centre + pad // 2, y + tallest + 480))
        draw(cell, "cont", db.Box(centre - 80, y + tallest + 250, centre + 80, y + tallest + 410))
        contact_line(cell, far - 80, y, far + 80, y + width)
        draw(cell, "metal1", db.Box(far - 80, y + 20, far + 80, y + tallest + 300),
             db.Box(min(far, centre) - 150, y + tallest + 200, max(far, centre) + 150, rail_top))


def add_row(layout, gates, columns):
    """Draw an extra nmos row of gates (L, W) and column widths in the free area right of the reference rows."""
    cell = top_cell(layout)
    frame = ring_frame(cell)
    area = db.Box(1500, 31500, 20000, frame.inner.top)
    for name in ("activ", "gatpoly", "cont", "metal1"):
        if not (region(cell, name) & db.Region(area)).is_empty():
            raise ValueError(f"{name} lies in the free area right of the reference rows")
    draw_row(cell, 2000, 31800, gates, columns, frame.inner.top + 10)


def notch_ring(layout):
    """Step the ring down around the empty area right of the reference rows; returns the cell."""
    cell = top_cell(layout)
    frame = ring_frame(cell)
    outer, inner = frame.outer, frame.inner
    width = inner.bottom - outer.bottom
    notch = db.Box(NOTCH_LEFT, NOTCH_FLOOR, NOTCH_RIGHT, outer.top)
    if not (region(cell, "metal1") & db.Region(notch) - db.Region(frame.side("top"))).is_empty():
        raise ValueError("Metal1 lies in the notch")

    # top side cleared between the walls
    gap = db.Box(NOTCH_LEFT + width, inner.top, NOTCH_RIGHT - width, outer.top)
    remove_shapes(cell, "cont", region(cell, "cont") & db.Region(gap))
    for name in ("activ", "metal1"):
        cut(cell, name, gap)
    cut(cell, "psd", gap.enlarged(db.Vector(-50, 100)))

    # walls and floor of the notch
    walls = [db.Box(NOTCH_LEFT, NOTCH_FLOOR, NOTCH_LEFT + width, outer.top),
             db.Box(NOTCH_RIGHT - width, NOTCH_FLOOR, NOTCH_RIGHT, outer.top),
             db.Box(NOTCH_LEFT, NOTCH_FLOOR, NOTCH_RIGHT, NOTCH_FLOOR + width)]
    for wall in walls:
        draw(cell, "activ", wall)
        draw(cell, "metal1", wall)
        draw(cell, "psd", wall.enlarged(db.Vector(50, 50)))
    contact_line(cell, NOTCH_LEFT, NOTCH_FLOOR + width, NOTCH_LEFT + width, inner.top)
    contact_line(cell, NOTCH_RIGHT - width, NOTCH_FLOOR + width, NOTCH_RIGHT, inner.top)
    contact_line(cell, NOTCH_LEFT, NOTCH_FLOOR, NOTCH_RIGHT, NOTCH_FLOOR + width)
    return cell


def two_row_ring_cell(layout):
    """Add a second dummy pair mirrored above the first in the p-tap ring cell; returns the cell."""
    cell = top_cell(layout)
    frame = ring_frame(cell)
    outer, inner = frame.outer, frame.inner

    # top side raised to make room
    top_side = db.Box(outer.left - 100, inner.top, outer.right + 100, outer.top + 100)
    if move_inside(cell, top_side, db.Vector(0, TOP_RAISE)) == 0:
        raise ValueError("nothing of the top side moved")
    for column in (frame.column("left"), frame.column("right")):
        filler = db.Box(column.left, inner.top - 10, column.right, inner.top + TOP_RAISE + 10)
        draw(cell, "activ", filler)
        draw(cell, "metal1", filler)
        contact_line(cell, column.left, inner.top + 100, column.right, inner.top + TOP_RAISE - 100)
    cell.shapes(layer(layout, "psd")).clear()
    draw(cell, "psd", db.Region(tap_ring(cell)).sized(50))

    # second pair mirrored about y 1300, so its gate ties sit at the top
    pair = db.Box(inner.left, inner.bottom, inner.right, 1200)
    mirror = db.Trans(db.Trans.M0, db.Vector(0, 2600))
    for shapes, shape in inside(cell, pair):
        shapes.insert(shape).transform(mirror)

    # far columns joined, kept 0.07 um from the gate poly
    draw(cell, "activ", db.Box(0, 1000, 270, 1600), db.Box(1790, 1000, 2060, 1600))
    return cell


def butt_row(cell):
    """Run the left far diffusion of the second mirror row out to the ring's left side."""
    frame = ring_frame(cell)
    row = device_rows(cell)[1]
    strip = db.Box(frame.inner.left, row.box.bottom, row.box.left, row.box.top)
    for name in ("gatpoly", "cont", "activ"):
        if not (region(cell, name) & db.Region(strip.enlarged(db.Vector(-10, -10)))).is_empty():
            raise ValueError(f"{name} lies in the strip")
    draw(cell, "activ", strip)


def poly_stub(cell):
    """A GatPoly stub 55 nm onto the inner edge of the ring's bottom side, clear of its contacts."""
    frame = ring_frame(cell)
    stub = db.Box(-23000, frame.inner.bottom - 55, -22870, frame.inner.bottom + 205)
    near = db.Region(stub.enlarged(db.Vector(180, 110)))
    for name in ("gatpoly", "cont"):
        if not (region(cell, name) & near).is_empty():
            raise ValueError(f"{name} lies near the stub")
    draw(cell, "gatpoly", stub)


def gap_left_side(layout, microns):
    """Cut a gap of the given length out of the ring's left side, at its middle."""
    cell = top_cell(layout)
    side = ring_frame(cell).side("left")
    grid = units(layout, params.GRID)
    middle = side.center().y // grid * grid
    half = units(layout, microns / 2)
    trim_ring(cell, db.Box(side.left, middle - half, side.right, middle + half))


def rail_pin(cell):
    """The vss text and the pin box under it on the Metal2 pin purpose of cell, with their shapes."""
    pins = cell.shapes(layer(cell.layout(), "metal2_pin"))
    texts = [shape for shape in pins.each() if shape.is_text() and shape.text_string == "vss"]
    if len(texts) != 1:
        raise ValueError(f"expected one vss text, found {len(texts)}")
    point = texts[0].text_pos
    boxes = [shape for shape in pins.each() if not shape.is_text() and shape.bbox().contains(point)]
    if len(boxes) != 1:
        raise ValueError("expected one pin box under the vss text")
    return pins, texts[0], boxes[0]


def rail_link(cell):
    """The one Metal1 bar from the rail track into the ring's right side, with the shapes it is in."""
    frame = ring_frame(cell)
    side = frame.side("right")
    shapes = cell.shapes(layer(cell.layout(), "metal1"))
    links = [shape for shape in shapes.each() if shape.bbox().overlaps(side) and shape.bbox().overlaps(frame.inner)]
    if len(links) != 1:
        raise ValueError(f"expected one Metal1 link into the ring's right side, found {len(links)}")
    return shapes, links[0]


def pair_cell(cell):
    """Move the dummy pair of a p-tap ring cell into a device cell of its own, placed back in place."""
    found = inside(cell, db.Box(0, -180, 2060, 1180))
    if not found:
        raise ValueError("nothing of the dummy pair found")
    pair = cell.layout().create_cell("nmos_pair")
    for shapes, shape in found:
        pair.shapes(shape.layer).insert(shape)
        shapes.erase(shape)
    cell.insert(db.CellInstArray(pair.cell_index(), db.Trans()))
    return pair
