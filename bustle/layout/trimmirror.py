from bustle.params import RULES, TrimMirror, snap
from bustle.params.placement import mirror_row, switch_row
from bustle.layout.draw import pin, poly_contact, rect, ring, via1
from bustle.layout.rows import column_wire, draw_row, finger_pitch, gate_bar

TRACK_SPACE = 0.3
MARGIN = 0.6


def tracks(names, bottom, heights):
    """Horizontal Metal2 tracks stacked upwards from bottom: name -> (y1, y2)."""
    placed = {}
    y = bottom
    for name in names:
        placed[name] = (snap(y), snap(y + heights.get(name, 0.5)))
        y += heights.get(name, 0.5) + TRACK_SPACE
    return placed


def centre(span):
    return (span[0] + span[1]) / 2


def draw(cell, params: TrimMirror):
    rail = "vss" if params.polarity == "n" else "vdd"
    on_level = "vdd" if params.polarity == "n" else "vss"
    legs = [f"leg{bit}" for bit in range(params.bits)]
    trims = dict(zip(legs, params.trim_ports))
    wide = {rail: 1.0, "fixed": 1.0, "out": 1.0}

    # mirror row
    labels = mirror_row(params)
    mirror = draw_row(cell, params.polarity, params.finger_w, params.l, labels,
                      inner=lambda name: "iref" if name == "ref" else name, outer=rail, rail=rail)
    top = params.finger_w

    # gate strap under the row, which the reference drain joins
    real = [x for x, name in mirror.gates if name != "dummy"]
    strap = (-0.60, -0.18)
    rect(cell, "gatpoly", real[0], strap[0], real[-1] + params.l, strap[1])
    contact_y = centre(strap)
    half = RULES["cont_size"] / 2
    for x in real:
        xc = x + params.l / 2
        rect(cell, "cont", xc - half, contact_y - half, xc + half, contact_y + half)
    strap_metal = (real[0] + params.l / 2 - 0.13, -0.575, real[-1] + params.l / 2 + 0.13, -0.205)
    rect(cell, "metal1", *strap_metal)
    for x, net in mirror.columns:
        if net == "iref":
            column_wire(cell, x, strap_metal[1], 0.1)

    # mirror dummies: gate contact below, tied to the far column
    for (gate_x, name), (column_x, _) in ((mirror.gates[0], mirror.columns[0]),
                                          (mirror.gates[-1], mirror.columns[-1])):
        gc = gate_x + params.l / 2
        rect(cell, "gatpoly", gate_x, contact_y, gate_x + params.l, -0.1)
        poly_contact(cell, gc, contact_y)
        rect(cell, "metal1", min(gc, column_x) - 0.13, contact_y - 0.185, max(gc, column_x) + 0.13,
             contact_y + 0.185)
        column_wire(cell, column_x, contact_y, 0.1)

    # drain and rail tracks above the mirror row
    lower = tracks([rail, "fixed", *legs], top + 0.6, wide)
    for x, net in mirror.columns:
        if net in lower:
            y = centre(lower[net])
            column_wire(cell, x, top - 0.1, y)
            via1(cell, x, y)

    # switch row beside the mirror row and above the tracks, so that no two column wires cross
    switch_labels = switch_row(params)
    pitch_sw = finger_pitch(params.switch_l)
    x0 = snap(mirror.right + 1.5)
    y0 = snap(max(span[1] for span in lower.values()) + 0.8)
    switches = draw_row(cell, params.polarity, params.switch_w, params.switch_l, switch_labels,
                        inner=lambda name: name, outer="out", rail=rail, x0=x0, y0=y0)
    top_sw = y0 + params.switch_w

    # switch middles down to their leg tracks
    for x, net in switches.columns:
        if net in lower and net != rail:
            y = centre(lower[net])
            column_wire(cell, x, y, y0 + 0.1)
            via1(cell, x, y)

    # switch gate bars above the row, each with one contact over its pair's middle
    upper = tracks(["out", on_level, *[trims[leg] for leg in legs]], top_sw + 1.2, wide)
    bar = (top_sw + 0.18, top_sw + 0.60)
    gate_nets = {"fixed": on_level, **trims}
    real_sw = [(x, name) for x, name in switches.gates if name != "dummy"]
    for index in range(0, len(real_sw), 2):
        (x_left, name), (x_right, _) = real_sw[index], real_sw[index + 1]
        middle = (x_left + x_right + params.switch_l) / 2
        gate_bar(cell, x_left, x_right + params.switch_l, *bar, contact_x=middle)
        y = centre(upper[gate_nets[name]])
        rect(cell, "metal1", middle - 0.13, centre(bar), middle + 0.13, y)
        via1(cell, middle, y)

    # out columns up to the out track
    for x, net in switches.columns:
        if net == "out":
            y = centre(upper["out"])
            column_wire(cell, x, top_sw - 0.1, y)
            via1(cell, x, y)

    # switch dummies: gate contact below, tied to the far column
    below = y0 - 0.39
    for (gate_x, _), (column_x, _) in ((switches.gates[0], switches.columns[0]),
                                       (switches.gates[-1], switches.columns[-1])):
        gc = gate_x + params.switch_l / 2
        rect(cell, "gatpoly", gate_x, below, gate_x + params.switch_l, y0)
        poly_contact(cell, gc, below)
        rect(cell, "metal1", min(gc, column_x) - 0.13, below - 0.185, max(gc, column_x) + 0.13, below + 0.185)
        column_wire(cell, column_x, below, top_sw - 0.1)

    # ring
    last = max(span[1] for span in upper.values())
    inner = (mirror.left - MARGIN, strap_metal[1] - MARGIN, switches.right + MARGIN, last + MARGIN)
    inner = tuple(snap(v) for v in inner)
    outer = ring(cell, params.ring, inner, params.ring_width)

    # switch dummies' far columns reach the ring's top side
    for x, _ in (switches.columns[0], switches.columns[-1]):
        column_wire(cell, x, top_sw - 0.1, inner[3] + 0.1)

    # horizontal tracks; the rail track lands on the ring's sides
    spans = {}
    for x, net in mirror.columns + switches.columns:
        spans.setdefault(net, []).append(x)
    for x, name in real_sw[::2]:
        spans.setdefault(gate_nets[name], []).append(x + (params.switch_l + pitch_sw) / 2)
    for net, span in {**lower, **upper}.items():
        if net == rail:
            x1, x2 = outer[0] + params.ring_width / 2, outer[2] - params.ring_width / 2
            via1(cell, x1, centre(span))
            via1(cell, x2, centre(span))
        else:
            x1 = min(spans[net]) - 0.145
            x2 = max(max(spans[net]) + 0.145, x1 + 2.0)
        rect(cell, "metal2", x1, span[0], x2, span[1])

    # ports
    pin(cell, "metal1", "iref", strap_metal[0], strap_metal[1], strap_metal[0] + 1.0, strap_metal[3])
    for net in ["out", on_level, *trims.values()]:
        span = upper[net]
        x = min(spans[net])
        pin(cell, "metal2", net, x - 0.145, span[0], x + 0.855, span[1])
    pin(cell, "metal1", rail, outer[0], outer[1], outer[0] + 2.0, inner[1])
