import sys
from pathlib import Path

import klayout.db as db

from bustle.params import LAYERS, ring_type

CONDUCTORS = ["gatpoly", "cont", "metal1", "via1", "metal2"]

TAP_NAMES = {"p": "p-tap", "n": "n-tap"}


def merged_layers(layout, top):
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    return regions


def tap_activ(regions, gates, kind):
    """Activ of the given tap type that carries no gate."""
    taps = regions["activ"].not_interacting(gates)
    if kind == "p":
        return (taps & regions["psd"]) - regions["nwell"]
    return (taps & regions["nwell"]) - regions["psd"]


def enclosed_area(tap):
    """Area inside the tap polygons that close on themselves."""
    area = db.Region()
    for polygon in tap.each():
        for hole in range(polygon.holes()):
            area.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    return area.merged()


def rail_poly(layout, top, tap):
    """GatPoly of every net whose diffusion touches the tap."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(layout.layer(*LAYERS[name]), name) for name in ["activ", *CONDUCTORS]}

    # cut the channel out of the diffusion, so that no gate joins its source and drain
    diffusion = layers["activ"] - layers["gatpoly"]
    extractor.register(diffusion, "diffusion")

    for layer in [diffusion, *(layers[name] for name in CONDUCTORS)]:
        extractor.connect(layer)
    extractor.connect(diffusion, layers["cont"])
    extractor.connect(layers["gatpoly"], layers["cont"])
    for lower, upper in zip(CONDUCTORS[1:], CONDUCTORS[2:]):
        extractor.connect(layers[lower], layers[upper])
    extractor.extract_netlist()

    poly = db.Region()
    for circuit in extractor.netlist().each_circuit():
        for net in circuit.each_net():
            if extractor.shapes_of_net(net, diffusion, True).interacting(tap).is_empty():
                continue
            poly += extractor.shapes_of_net(net, layers["gatpoly"], True)
    return poly.merged()


def um(value, dbu):
    return f"{value * dbu:.3f}"


def ring_problem(regions, gates, kind, dbu):
    other = "n" if kind == "p" else "p"
    tap = tap_activ(regions, gates, kind)

    if tap.is_empty():
        if not enclosed_area(tap_activ(regions, gates, other)).is_empty():
            return f"wrong ring type: found a closed {TAP_NAMES[other]} ring, the cell needs a {TAP_NAMES[kind]} ring"
        return f"ring missing: no {TAP_NAMES[kind]} Activ in the cell"

    inside = enclosed_area(tap)
    if inside.is_empty():
        return f"ring open: the {TAP_NAMES[kind]} Activ forms no closed ring"

    outside = gates.not_inside(inside)
    if not outside.is_empty():
        first = min((polygon.bbox() for polygon in outside.each()), key=lambda box: (box.left, box.bottom))
        return (f"device outside ring: {outside.count()} gates outside the {TAP_NAMES[kind]} ring,"
                f" the first at x {um(first.left, dbu)}, y {um(first.bottom, dbu)} um")
    return None


def dummy_problems(regions, gates, rail, dbu):
    problems = []
    rows = sorted(regions["activ"].interacting(gates).each(),
                  key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    for number, row in enumerate(rows, start=1):
        fingers = sorted((gates & db.Region(row)).each(), key=lambda polygon: polygon.bbox().left)
        ends = [("left", fingers[0]), ("right", fingers[-1])] if len(fingers) > 1 else [("only", fingers[0])]
        span = row.bbox()
        for end, gate in ends:
            if not db.Region(gate).inside(rail).is_empty():
                continue
            box = gate.bbox()
            problems.append(
                f"dummy missing at the {end} end of row {number} (y {um(span.bottom, dbu)} to {um(span.top, dbu)} um):"
                f" gate at x {um(box.left, dbu)} to {um(box.right, dbu)} um is not on the rail")
    return problems


def check(path):
    """Name of the checked cell (or the path) and the list of problems, empty when it passes."""
    path = Path(path)
    if not path.exists():
        return str(path), ["missing file"]

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return str(path), [f"cannot read: {str(error).splitlines()[0]}"]

    tops = layout.top_cells()
    if not tops:
        return str(path), ["empty layout: no top cell"]
    if len(tops) > 1:
        return str(path), [f"several top cells ({', '.join(cell.name for cell in tops)})"]
    top = tops[0]
    if top.bbox().empty():
        return top.name, ["empty layout: the top cell holds no shapes"]

    kind = ring_type(top.name)
    if kind is None:
        return top.name, []

    top.flatten(-1, True)
    regions = merged_layers(layout, top)
    gates = (regions["activ"] & regions["gatpoly"]).merged()
    if gates.is_empty():
        return top.name, ["no devices: no GatPoly over Activ"]

    # the rail is the ring's own net, so dummies cannot be judged without a ring of the right type
    problem = ring_problem(regions, gates, kind, layout.dbu)
    if problem and problem.startswith(("ring missing", "wrong ring type")):
        return top.name, [problem]

    rail = rail_poly(layout, top, tap_activ(regions, gates, kind))
    problems = [problem] if problem else []
    return top.name, problems + dummy_problems(regions, gates, rail, layout.dbu)


def main(paths):
    if not paths:
        print("usage: python -m bustle.checks.rings FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 2

    failed = False
    for path in paths:
        name, problems = check(path)
        if problems:
            failed = True
            print(f"FAIL {name}: {'; '.join(problems)}")
        elif ring_type(name) is None:
            print(f"PASS {name}: no ring needed")
        else:
            print(f"PASS {name}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
