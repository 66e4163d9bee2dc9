import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from bustle.params import CELLS, LAYERS, RULES, ResistorArray

# conductors from poly up; each via joins the metals on either side
STACK = ["metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5",
         "topvia1", "topmetal1", "topvia2", "topmetal2"]
METALS = STACK[::2]

# label, pin and text purposes of every metal; a pin is a text over a shape of the pin purpose
LABEL_PURPOSES = (1, 2, 25)
PIN_PURPOSE = 2

# widest gap in a ring's Activ that still reads as an open ring rather than a missing one (um)
BRIDGE = 2.0

TAP_NAMES = {"p": "p-tap", "n": "n-tap"}
DEVICE_NAMES = {"n": "NMOS", "p": "PMOS"}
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


def pin_points(cell, text):
    """Texts of the given name among cell's own shapes that sit on a pin shape of their metal, as (metal, point).

    Pins of the cells below are theirs, not cell's.
    """
    layout = cell.layout()
    found = []
    for metal in METALS:
        number, _ = LAYERS[metal]
        index = layout.find_layer(number, PIN_PURPOSE)
        if index is None:
            continue
        pins = db.Region(cell.shapes(index))
        for purpose in LABEL_PURPOSES:
            labels = layout.find_layer(number, purpose)
            if labels is None:
                continue
            for shape in cell.shapes(labels).each():
                if not shape.is_text() or shape.text_string != text:
                    continue
                point = shape.text_pos
                spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                if not pins.interacting(spot).is_empty():
                    found.append((metal, point))
    return found


def flat_copy(cell):
    """A flattened copy of cell in a layout of its own, so that it is judged in its own frame."""
    layout = db.Layout()
    layout.dbu = cell.layout().dbu
    target = layout.create_cell(cell.name)
    target.copy_tree(cell)
    target.flatten(-1, True)
    return layout, target


class Cell:
    """Merged layers and the nets of one flattened cell; gates are those it owns."""

    def __init__(self, layout, top, owned=None):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        self.regions = {name: shapes(layout, top, name).merged() for name in LAYERS}
        activ, psd, nwell = (self.regions[name] for name in ("activ", "psd", "nwell"))

        # diffusion by implant and well; a tap has its gate areas cut out
        self.taps = {"p": (activ & psd) - nwell - self.regions["gatpoly"],
                     "n": (activ & nwell) - psd - self.regions["gatpoly"]}
        self.devices = {"n": activ - psd - nwell, "p": activ & psd & nwell}
        self.gates = (activ & self.regions["gatpoly"]).merged()
        if owned is not None:
            self.gates = self.gates - owned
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

    def pin_nets(self, pins):
        """Distinct nets under the given pin points, each (metal, point)."""
        nets = {}
        for metal, point in pins:
            net = self.extractor.probe_net(self.layers[metal], point)
            if net is not None:
                nets[net.cluster_id] = net
        return list(nets.values())

    def metal_net(self, pins):
        """Metal1 joined to the pins through metal and vias alone, without the diffusion below."""
        extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        layers = {name: extractor.make_layer(self.layout.layer(*LAYERS[name]), name) for name in STACK}
        for layer in layers.values():
            extractor.connect(layer)
        for lower, upper in zip(STACK, STACK[1:]):
            extractor.connect(layers[lower], layers[upper])
        extractor.extract_netlist()
        region = db.Region()
        for metal, point in pins:
            net = extractor.probe_net(layers[metal], point)
            if net is not None:
                region += extractor.shapes_of_net(net, layers["metal1"], True)
        return region.merged()

    def net_shapes(self, nets, layer):
        region = db.Region()
        for net in nets:
            region += self.extractor.shapes_of_net(net, layer, True)
        return region.merged()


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


def bridged(tap, gates, dbu):
    """Gates that the tap would close around once corner touches are joined and gaps up to BRIDGE wide filled."""
    reach = round(BRIDGE / 2 / dbu)
    holes = db.Region()
    for _, inside in closed_rings(tap.sized(1).sized(reach).sized(-reach), gates):
        holes += inside
    return gates.inside(holes)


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


def ring_problems(cell, kind, rail, pins):
    """Ring faults in the order they are reported; the second value tells whether dummies can be judged."""
    dbu = cell.dbu
    name = TAP_NAMES[kind]
    gates = cell.gates
    tap = cell.taps[kind]
    rings = closed_rings(tap, gates)

    if not rings:
        if not bridged(tap, gates, dbu).is_empty():
            return [f"ring open: the {name} Activ around the devices does not close"
                    " (a gap, a gate across it, or pieces that touch only at a corner)"], True
        if closed_rings(cell.taps[OTHER[kind]], gates):
            return [f"wrong ring type: the devices sit in a closed {TAP_NAMES[OTHER[kind]]} ring,"
                    f" the cell needs a {name} ring"], False
        return [f"ring missing: no {name} Activ closes around the devices"], False

    # gates beyond the ring, where its Activ does not quite close around them
    inside = db.Region()
    for _, holes in rings:
        inside += holes
    outside = gates.not_inside(inside.merged())
    gapped = bridged(tap, outside, dbu)
    if not gapped.is_empty():
        return [f"ring open: the {name} Activ does not close around {count(gapped, 'gate')},"
                f" the first at {where(first_box(gapped), dbu)}"], True

    # tie: every side contacted to metal1 that reaches the rail pin in metal, and the ring on that net
    rail_nets = cell.pin_nets(pins)
    if not rail_nets:
        return [f"ring not tied: the cell has no {rail} pin"], False
    if len(rail_nets) > 1:
        return [f"ring not tied: the cell's {rail} pins lie on {len(rail_nets)} nets that it does not join"], False
    rail_metal = cell.metal_net(pins)
    ring = db.Region()
    for polygon, holes in rings:
        ring.insert(polygon)
        contacted = cell.regions["cont"] & db.Region(polygon) & rail_metal
        for side, band in sides(polygon, holes).items():
            if (contacted & db.Region(band)).is_empty():
                return [f"ring not tied: no contact to the {rail} Metal1 on the {side} side of the {name} ring"], False
    if ring.not_interacting(cell.net_shapes(rail_nets, cell.diffusion_layer)).count():
        return [f"ring not tied: the {name} ring is not on the net of the {rail} pin"], False

    problems = []
    if not outside.is_empty():
        problems.append(f"device outside ring: {count(outside, 'gate')} outside the {name} ring,"
                        f" the first at {where(first_box(outside), dbu)}")

    # a p-tap ring holds nmos rows and an n-tap ring pmos rows, so the ring's own polarity is refused
    other = gates & cell.devices[kind]
    if not other.is_empty():
        problems.append(f"device outside ring: {count(other, DEVICE_NAMES[kind] + ' gate')} inside a {name} ring,"
                        f" which holds {DEVICE_NAMES[OTHER[kind]]} rows only,"
                        f" the first at {where(first_box(other), dbu)}")

    # pmos rows in the n-tap ring's own well
    misplaced = db.Region()
    if kind == "n":
        well = cell.regions["nwell"].interacting(ring)
        misplaced = (gates & cell.regions["psd"]).not_inside(well)
        if not misplaced.is_empty():
            problems.append(f"device outside ring: {count(misplaced, 'PMOS gate')} not in the NWell of the"
                            f" n-tap ring, the first at {where(first_box(misplaced), dbu)}")

    # a gate of the wrong implant at a row's end is left to the row, where it is a missing dummy
    on_tap = (gates & (cell.regions["activ"] - cell.devices["n"] - cell.devices["p"])) - misplaced
    near = round((RULES["cont_size"] + 2 * RULES["cont_to_gate"]) / dbu)
    on_tap = on_tap.not_interacting((cell.devices["n"] + cell.devices["p"]).sized(near))
    if not on_tap.is_empty():
        problems.append(f"device outside ring: {count(on_tap, 'gate')} on tap Activ, in no device row,"
                        f" the first at {where(first_box(on_tap), dbu)}")
    return problems, True


@dataclass
class Finger:
    box: db.Box
    axis: int

    def along(self):
        return interval(self.box, self.axis)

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


def interval(box, axis):
    return (box.left, box.right) if axis == 0 else (box.bottom, box.top)


def groups_across(boxes, axis):
    """Boxes grouped where their extents across the axis overlap."""
    groups = []
    for box in sorted(boxes, key=lambda box: interval(box, 1 - axis)):
        low, high = interval(box, 1 - axis)
        if groups and low < groups[-1][0]:
            groups[-1][0] = max(groups[-1][0], high)
            groups[-1][1].append(box)
        else:
            groups.append([high, [box]])
    return [members for _, members in groups]


def gate_axis(box, row):
    """Axis along which a gate's channel runs: its other two edges lie on the edge of the row's Activ."""
    middle = box.center()

    def outside(x, y):
        return db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)).inside(row).is_empty()

    if outside(middle.x, box.bottom - 2) and outside(middle.x, box.top + 2):
        return 0
    if outside(box.left - 2, middle.y) and outside(box.right + 2, middle.y):
        return 1
    return None


def row_lines(boxes, row=None):
    """The axis of a row's gates (0 along x, 1 along y) and their lines, or None when they form no lines.

    One Activ polygon may hold several parallel lines of gates, as where two rows share a far diffusion.
    The axis is the one along which the gates' channels run, where the row's Activ tells it; otherwise
    the one that needs the fewer lines.
    """
    axes = [gate_axis(box, row) for box in boxes] if row is not None else []
    known = [axis for axis in axes if axis is not None]
    candidates = [most_common(known)] if known else [0, 1]
    choices = []
    for axis in candidates:
        lines = groups_across(boxes, axis)
        if all(disjoint([interval(box, axis) for box in line]) for line in lines):
            choices.append((len(lines), axis, lines))
    if not choices:
        return None
    _, axis, lines = min(choices, key=lambda choice: (choice[0], choice[1]))
    return axis, lines


def end_names(axis):
    return ("left", "right") if axis == 0 else ("lower", "upper")


def most_common(values):
    return Counter(values).most_common(1)[0][0] if values else None


def device_lines(cell):
    """Every line of gates in the device rows, lowest first, with its axis and the row's diffusion."""
    found = []
    for kind in ("n", "p"):
        for row in cell.devices[kind].each():
            boxes = [polygon.bbox() for polygon in (cell.gates & db.Region(row)).each()]
            if not boxes:
                continue
            lines = row_lines(boxes, db.Region(row))
            if lines is None:
                found.append((None, boxes, row))
                continue
            axis, groups = lines
            found.extend((axis, group, row) for group in groups)
    return sorted(found, key=lambda line: (min(box.bottom for box in line[1]), min(box.left for box in line[1])))


def dummy_problems(cell, rail_poly, rail_diffusion, dummy_size=None):
    """Dummy faults of every device row; dummy_size (W, L in dbu) stands in where a row has no inner fingers."""
    dbu = cell.dbu
    problems = []
    diffusion = cell.regions["activ"] - cell.regions["gatpoly"]
    for number, (axis, boxes, row) in enumerate(device_lines(cell), start=1):
        span = db.Box()
        for box in boxes:
            span += box
        label = (f"row {number} (x {um(span.left, dbu)} to {um(span.right, dbu)},"
                 f" y {um(span.bottom, dbu)} to {um(span.top, dbu)} um)")
        if axis is None:
            problems.append(f"dummy missing in {label}: its gates are not in lines, so it has no ends")
            continue
        if len(boxes) == 1:
            problems.append(f"dummy missing at both ends of {label}: the row holds a single gate")
            continue

        fingers = sorted((Finger(box, axis) for box in boxes), key=lambda finger: finger.centre)
        # edge-to-edge gaps across the columns between fingers
        steps = [second.along()[0] - first.along()[1] for first, second in zip(fingers, fingers[1:])]
        if len(fingers) == 2 and dummy_size is None and \
                (fingers[0].width, fingers[0].length) != (fingers[1].width, fingers[1].length):
            first, second = fingers
            problems.append(f"dummy of the wrong size in {label}: its two end gates are"
                            f" {um(first.width, dbu)} x {um(first.length, dbu)} and"
                            f" {um(second.width, dbu)} x {um(second.length, dbu)} um")
            continue
        pieces = diffusion & db.Region(row)

        # each dummy is held to its neighbour's size, and to the gap across the neighbour's next outer column
        ends = [(end_names(axis)[0], fingers[0], fingers[1], steps[0], steps[2] if len(steps) > 2 else None, -1),
                (end_names(axis)[1], fingers[-1], fingers[-2], steps[-1], steps[-3] if len(steps) > 2 else None, 1)]
        if len(steps) == 2:
            ends = [(end, finger, neighbour, step, other, outward)
                    for (end, finger, neighbour, step, _, outward), other in zip(ends, steps[::-1])]
        for end, finger, neighbour, step, pitch, outward in ends:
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

            size = dummy_size if len(fingers) == 2 else (neighbour.width, neighbour.length)
            if size is not None and (finger.width, finger.length) != size:
                problems.append(f"dummy of the wrong size at {at}:"
                                f" {um(finger.width, dbu)} x {um(finger.length, dbu)} um beside a"
                                f" {um(size[0], dbu)} x {um(size[1], dbu)} um finger")
                continue
            if pitch is not None and step != pitch:
                problems.append(f"dummy missing at {at}: the gate on the rail is {um(step, dbu)} um clear of its"
                                f" neighbour, where the row's column two fingers in is {um(pitch, dbu)} um")
    return problems


def judge(cell, params, owned):
    """Problems of one registered cell, judged on a flattened copy in its own frame.

    Gates that a registered cell below it holds (owned) are left to that cell's own verdict.
    """
    layout, top = flat_copy(cell)
    if top.bbox().empty():
        return ["empty cell: it holds no shapes"]
    flat = Cell(layout, top, owned)
    if isinstance(params, ResistorArray):
        return resistor_problems(flat, params, pin_points(cell, params.rail))
    if flat.gates.is_empty():
        return ["no devices: no GatPoly over Activ outside its registered cells"]

    pins = pin_points(cell, params.rail)
    problems, judge_dummies = ring_problems(flat, params.ring, params.rail, pins)
    if not judge_dummies:
        return problems
    rail_nets = flat.pin_nets(pins)
    rail_poly = flat.net_shapes(rail_nets, flat.layers["gatpoly"])
    rail_diffusion = flat.net_shapes(rail_nets, flat.diffusion_layer)
    dummy_size = None
    if hasattr(params, "dummy_w"):
        dummy_size = (round(params.dummy_w / layout.dbu), round(params.dummy_l / layout.dbu))
    return problems + dummy_problems(flat, rail_poly, rail_diffusion, dummy_size)


def resistor_problems(cell, params, pins):
    """Ring around a resistor array's bodies, and dummy bodies on the rail at both ends of its row."""
    bodies = cell.regions["polyres"]
    if bodies.is_empty():
        return ["no devices: no resistor body (PolyRes) in the cell"]

    # the bodies stand in for gates, so the ring must close around them
    cell.gates = bodies
    problems, judge_dummies = ring_problems(cell, params.ring, params.rail, pins)
    if not judge_dummies:
        return problems

    row = list(bodies.each())
    spread = bodies.bbox()
    along = (lambda box: box.center().x) if spread.width() >= spread.height() else (lambda box: box.center().y)
    row.sort(key=lambda polygon: along(polygon.bbox()))
    if len(row) < 2 * params.dummies + 1:
        return problems + [f"dummy missing: {len(row)} resistor bodies cannot hold {params.dummies} dummies"
                           " at each end and a unit between"]
    rail_poly = cell.net_shapes(cell.pin_nets(pins), cell.layers["gatpoly"])
    ends = [(row[index], row[params.dummies]) for index in range(params.dummies)]
    ends += [(row[-1 - index], row[-1 - params.dummies]) for index in range(params.dummies)]
    for dummy, unit in ends:
        box = dummy.bbox()
        if rail_poly.interacting(db.Region(dummy)).is_empty():
            problems.append(f"dummy missing at {where(box, cell.dbu)}: the end resistor body is not on {params.rail}")
        elif (box.width(), box.height()) != (unit.bbox().width(), unit.bbox().height()):
            problems.append(f"dummy missing at {where(box, cell.dbu)}: the end body is {um(box.width(), cell.dbu)}"
                            f" x {um(box.height(), cell.dbu)} um, unlike the units")
    return problems


def gates_in(layout, cell):
    """Every gate under cell, in its frame."""
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["activ"])))
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["gatpoly"])))
    return (activ & poly).merged()


def owned_gates(layout, cell, registered, own):
    """Gates that the registered cells placed below cell make on their own, in cell's frame.

    A gate that one cell's GatPoly makes over another's Activ belongs to neither. own caches each
    registered cell's gates in its own frame.
    """
    targets = [other.cell_index() for other in registered if other.cell_index() != cell.cell_index()]
    owned = db.Region()
    if not targets:
        return owned
    iterator = db.RecursiveInstanceIterator(layout, cell)
    iterator.targets = targets
    while not iterator.at_end():
        child = iterator.inst_cell()
        if child.cell_index() not in own:
            own[child.cell_index()] = gates_in(layout, child)
        owned += own[child.cell_index()].transformed(iterator.trans() * iterator.inst_trans())
        iterator.next()
    return owned.merged()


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
    own = {}
    verdicts = []
    for top in tops:
        if top.name in cells:
            continue
        gates = gates_in(layout, top) - owned_gates(layout, top, registered, own)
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
        owned = owned_gates(layout, cell, registered, own)
        verdicts.append(Verdict(cell.name, params.ring, judge(cell, params, owned)))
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
