import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from bustle.params import CELLS, LAYERS

# conductors from poly up; each via joins the metals on either side
STACK = ["metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5",
         "topvia1", "topmetal1", "topvia2", "topmetal2"]
METALS = STACK[::2]

# label, pin and text purposes of every metal
LABEL_PURPOSES = (1, 2, 25)

TAP_NAMES = {"p": "p-tap", "n": "n-tap"}
OTHER = {"p": "n", "n": "p"}


@dataclass
class Verdict:
    name: str
    ring: str = None
    problems: list = field(default_factory=list)


def um(value, dbu):
    return f"{value * dbu:.3f}"


def where(box, dbu):
    return f"x {um(box.left, dbu)}, y {um(box.bottom, dbu)} um"


def count(region, noun):
    number = region.count()
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def first_box(region):
    """Lowest-left box of a region's polygons, to name where a fault is."""
    return min((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))


def shapes(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def flat_copy(cell):
    """A flattened copy of cell in a layout of its own, so that it is judged in its own frame."""
    layout = db.Layout()
    layout.dbu = cell.layout().dbu
    target = layout.create_cell(cell.name)
    target.copy_tree(cell)
    target.flatten(-1, True)
    return layout, target


class Cell:
    """Merged layers and the nets of one flattened cell."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        self.regions = {name: shapes(layout, top, name).merged() for name in LAYERS}
        self.gates = (self.regions["activ"] & self.regions["gatpoly"]).merged()
        self._nets()

    def _nets(self):
        extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        layers = {name: extractor.make_layer(self.layout.layer(*LAYERS[name]), name)
                  for name in ["activ", "gatpoly", "cont", *STACK]}

        # the channel is cut out of the diffusion, so that no gate joins its source and drain
        self.diffusion_layer = layers["activ"] - layers["gatpoly"]
        extractor.register(self.diffusion_layer, "diffusion")
        for layer in [self.diffusion_layer, *layers.values()]:
            extractor.connect(layer)
        extractor.connect(self.diffusion_layer, layers["cont"])
        extractor.connect(layers["gatpoly"], layers["cont"])
        extractor.connect(layers["cont"], layers["metal1"])
        for lower, upper in zip(STACK, STACK[1:]):
            extractor.connect(layers[lower], layers[upper])
        extractor.extract_netlist()
        self.extractor = extractor
        self.layers = layers

    def pin_nets(self, text):
        """Nets under every label of the given text on a metal's label, pin or text purpose."""
        nets = []
        for metal in METALS:
            number, _ = LAYERS[metal]
            for purpose in LABEL_PURPOSES:
                index = self.layout.find_layer(number, purpose)
                if index is None:
                    continue
                iterator = self.top.begin_shapes_rec(index)
                while not iterator.at_end():
                    shape = iterator.shape()
                    if shape.is_text() and shape.text_string == text:
                        point = iterator.trans() * shape.text_pos
                        net = self.extractor.probe_net(self.layers[metal], point)
                        if net is not None:
                            nets.append(net)
                    iterator.next()
        return nets

    def net_shapes(self, nets, layer):
        region = db.Region()
        for net in nets:
            region += self.extractor.shapes_of_net(net, layer, True)
        return region.merged()


def tap_activ(cell, kind):
    """Activ of the given tap type that carries no gate."""
    regions = cell.regions
    taps = regions["activ"].not_interacting(cell.gates)
    if kind == "p":
        return (taps & regions["psd"]) - regions["nwell"]
    return (taps & regions["nwell"]) - regions["psd"]


def closed_rings(tap, gates):
    """Tap polygons that close around some gate; pieces that touch only at a corner are not joined."""
    found = []
    for polygon in tap.merged(True, 0).each():
        if not polygon.holes():
            continue
        holes = db.Region()
        for hole in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(hole))))
        if not gates.inside(holes).is_empty():
            found.append((polygon, holes.merged()))
    return found


def spans(tap, gates):
    return not tap.is_empty() and tap.bbox().contains(gates.bbox().p1) and tap.bbox().contains(gates.bbox().p2)


def sides(polygon, holes):
    """The four side bands of a ring, between its outer box and the box of its holes."""
    outer = polygon.bbox()
    inner = holes.bbox()
    return {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
    }


def ring_problems(cell, kind, rail):
    """Ring faults in the order they are reported; the second value tells whether dummies can be judged."""
    dbu = cell.dbu
    name = TAP_NAMES[kind]
    gates = cell.gates
    tap = tap_activ(cell, kind)
    rings = closed_rings(tap, gates)

    if not rings:
        if spans(tap, gates):
            return [f"ring open: the {name} Activ spans the devices but does not close around them"
                    " (a gap, or pieces that touch only at a corner)"], True
        if closed_rings(tap_activ(cell, OTHER[kind]), gates):
            return [f"wrong ring type: the devices sit in a closed {TAP_NAMES[OTHER[kind]]} ring,"
                    f" the cell needs a {name} ring"], False
        return [f"ring missing: no {name} Activ closes around the devices"], False

    # tie: every side contacted to metal1, and the ring on the rail pin's net
    ring = db.Region()
    for polygon, holes in rings:
        ring.insert(polygon)
        contacted = cell.regions["cont"] & db.Region(polygon) & cell.regions["metal1"]
        for side, band in sides(polygon, holes).items():
            if (contacted & db.Region(band)).is_empty():
                return [f"ring not tied: no contact to Metal1 on the {side} side of the {name} ring"], False
    rail_nets = cell.pin_nets(rail)
    if not rail_nets:
        return [f"ring not tied: the cell has no {rail} pin"], False
    if ring.not_interacting(cell.net_shapes(rail_nets, cell.diffusion_layer)).count():
        return [f"ring not tied: the {name} ring is not on the net of the {rail} pin"], False

    problems = []
    inside = db.Region()
    for _, holes in rings:
        inside += holes
    outside = gates.not_inside(inside.merged())
    if not outside.is_empty():
        first = first_box(outside)
        problems.append(f"device outside ring: {count(outside, 'gate')} outside the {name} ring,"
                        f" the first at {where(first, dbu)}")

    if kind == "n":
        well = cell.regions["nwell"].interacting(ring)
        pmos = (gates & cell.regions["psd"]).not_inside(well)
        if not pmos.is_empty():
            first = first_box(pmos)
            problems.append(f"device outside ring: {count(pmos, 'PMOS gate')} not in the NWell of the"
                            f" n-tap ring, the first at {where(first, dbu)}")
    return problems, True


@dataclass
class Finger:
    box: db.Box
    axis: int

    def along(self):
        box = self.box
        return (box.left, box.right) if self.axis == 0 else (box.bottom, box.top)

    @property
    def centre(self):
        low, high = self.along()
        return (low + high) / 2

    @property
    def length(self):
        low, high = self.along()
        return high - low

    @property
    def width(self):
        return self.box.height() if self.axis == 0 else self.box.width()


def disjoint(intervals):
    ordered = sorted(intervals)
    return all(first[1] <= second[0] for first, second in zip(ordered, ordered[1:]))


def row_axis(boxes):
    """0 for a row along x, 1 along y, None when the gates are not in one line."""
    along_x = disjoint([(box.left, box.right) for box in boxes])
    along_y = disjoint([(box.bottom, box.top) for box in boxes])
    if along_x and not along_y:
        return 0
    if along_y and not along_x:
        return 1
    return None


def end_names(axis):
    return ("left", "right") if axis == 0 else ("lower", "upper")


def most_common(values):
    return Counter(values).most_common(1)[0][0] if values else None


def dummy_problems(cell, rail_poly, rail_diffusion):
    dbu = cell.dbu
    problems = []
    diffusion = cell.regions["activ"] - cell.regions["gatpoly"]
    rows = sorted(cell.regions["activ"].interacting(cell.gates).each(),
                  key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    for number, row in enumerate(rows, start=1):
        span = row.bbox()
        label = (f"row {number} (x {um(span.left, dbu)} to {um(span.right, dbu)},"
                 f" y {um(span.bottom, dbu)} to {um(span.top, dbu)} um)")
        boxes = [polygon.bbox() for polygon in (cell.gates & db.Region(row)).each()]
        if len(boxes) == 1:
            problems.append(f"dummy missing at both ends of {label}: the row holds a single gate")
            continue
        axis = row_axis(boxes)
        if axis is None:
            problems.append(f"dummy missing in {label}: its gates are not in one line, so it has no ends")
            continue

        fingers = sorted((Finger(box, axis) for box in boxes), key=lambda finger: finger.centre)
        inner = fingers[1:-1]
        size = most_common([(finger.width, finger.length) for finger in inner])
        steps = [second.centre - first.centre for first, second in zip(fingers, fingers[1:])]
        pitch = most_common(steps[1:-1])
        if len(steps) == 2 and steps[0] != steps[1]:
            problems.append(f"dummy missing in {label}: its end gates sit {um(steps[0], dbu)} and"
                            f" {um(steps[1], dbu)} um from the middle one, so one is off the pitch")
            continue
        pieces = diffusion & db.Region(row)
        if not inner and (fingers[0].width, fingers[0].length) != (fingers[1].width, fingers[1].length):
            first, second = fingers
            problems.append(f"dummy of the wrong size in {label}: its two end gates are"
                            f" {um(first.width, dbu)} x {um(first.length, dbu)} and"
                            f" {um(second.width, dbu)} x {um(second.length, dbu)} um")
            continue

        for end, finger, neighbour, outward in [(end_names(axis)[0], fingers[0], fingers[1], -1),
                                                 (end_names(axis)[1], fingers[-1], fingers[-2], 1)]:
            gate = db.Region(finger.box)
            at = f"the {end} end of {label}"
            if (gate & rail_poly).is_empty():
                problems.append(f"dummy missing at {at}: the gate at {where(finger.box, dbu)} is not on the rail")
                continue

            beyond = [piece for piece in pieces.interacting(gate).each()
                      if (Finger(piece.bbox(), axis).centre - finger.centre) * outward > 0]
            if not beyond:
                problems.append(f"dummy missing at {at}: no diffusion beyond the gate at {where(finger.box, dbu)}")
                continue
            if db.Region(beyond[0]).interacting(rail_diffusion).is_empty():
                problems.append(f"dummy missing at {at}: the diffusion beyond the gate at"
                                f" {where(finger.box, dbu)} is not on the rail")
                continue

            if size is not None and (finger.width, finger.length) != size:
                problems.append(f"dummy of the wrong size at {at}:"
                                f" {um(finger.width, dbu)} x {um(finger.length, dbu)} um in a row of {um(size[0], dbu)} x {um(size[1], dbu)} um fingers")
                continue
            step = abs(finger.centre - neighbour.centre)
            if pitch is not None and step != pitch:
                problems.append(f"dummy missing at {at}: the gate on the rail sits {um(step, dbu)} um from its"
                                f" neighbour, the row's pitch is {um(pitch, dbu)} um")
    return problems


def judge(cell, params):
    """Problems of one registered cell, judged on a flattened copy in its own frame."""
    layout, top = flat_copy(cell)
    if top.bbox().empty():
        return ["empty cell: it holds no shapes"]
    flat = Cell(layout, top)
    if flat.gates.is_empty():
        return ["no devices: no GatPoly over Activ"]

    kind = params.ring
    rail = params.rail
    problems, judge_dummies = ring_problems(flat, kind, rail)
    if not judge_dummies:
        return problems
    rail_nets = flat.pin_nets(rail)
    rail_poly = flat.net_shapes(rail_nets, flat.layers["gatpoly"])
    rail_diffusion = flat.net_shapes(rail_nets, flat.diffusion_layer)
    return problems + dummy_problems(flat, rail_poly, rail_diffusion)


def loose_gates(layout, top, registered):
    """Gates of top that lie in no registered cell."""
    regions = {}
    for name in ("activ", "gatpoly"):
        iterator = db.RecursiveShapeIterator(layout, top, layout.layer(*LAYERS[name]))
        iterator.unselect_cells([cell.cell_index() for cell in registered])
        regions[name] = db.Region(iterator)
    return (regions["activ"] & regions["gatpoly"]).merged()


def check(path, cells=None):
    """Verdicts of every registered cell in a GDS file, and of any top cell that is not registered."""
    cells = CELLS if cells is None else cells
    path = Path(path)
    if not path.exists():
        return [Verdict(str(path), problems=["missing file"])]

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return [Verdict(str(path), problems=[f"cannot read: {str(error).splitlines()[0]}"])]

    tops = layout.top_cells()
    if not tops or all(top.bbox().empty() for top in tops):
        return [Verdict(str(path), problems=["empty layout: no cell holds a shape"])]

    registered = [cell for cell in layout.each_cell() if cell.name in cells]
    verdicts = []
    for top in tops:
        if top.name in cells:
            continue
        gates = loose_gates(layout, top, registered)
        if not registered:
            held = count(gates, "MOS gate") if not gates.is_empty() else "shapes"
            verdicts.append(Verdict(top.name, problems=[
                f"no registered cell: {top.name} holds {held} but no cell that bustle.params registers"]))
        elif not gates.is_empty():
            first = first_box(gates)
            verdicts.append(Verdict(top.name, problems=[
                f"devices outside every registered cell: {count(gates, 'gate')} in {top.name},"
                f" the first at {where(first, layout.dbu)}"]))

    for cell in sorted(registered, key=lambda cell: cell.name):
        params = cells[cell.name]
        if params.ring is None:
            verdicts.append(Verdict(cell.name))
            continue
        verdicts.append(Verdict(cell.name, params.ring, judge(cell, params)))
    return verdicts


def main(paths):
    if not paths:
        print("usage: python -m bustle.checks.rings FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 2

    failed = False
    for path in paths:
        for verdict in check(path):
            if verdict.problems:
                failed = True
                print(f"FAIL {verdict.name}: {'; '.join(verdict.problems)}")
            elif verdict.ring is None:
                print(f"PASS {verdict.name}: no ring needed")
            else:
                print(f"PASS {verdict.name}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
