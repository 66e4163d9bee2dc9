import klayout.db as db

from bustle.params import LAYERS, CascodeStack, DiffPair, snap
from bustle.params.placement import (
    cascode_label_nets, cascode_rows, cascode_size, pair_label_nets, pair_rows, pair_size,
)
from bustle.layout.draw import cut_array, device_row, pin, rect, ring, ring_box, row_width, strap, zone_depth
from bustle.layout.trimmirror import COLUMN_CLEAR, land, middles, outers, span_of

TRACK = 0.3


def inner_outers(drawn):
    """Outer columns of the pairs, without the dummies' far columns."""
    return [drawn.columns[index] for index in range(1, len(drawn.columns) - 1, 2)]


def two_rows(cell, params, plan, size_of, nets_of, upper_levels, lower_level):
    """Lower row on the rail, the upper row's outer net in the channel between them, its middles over it.

    Both rows are centred on x = 0. The lower row's gate line lies below it and the upper row's gate
    lines above it. Returns the Metal2 tracks and Metal1 gate lines by net.
    """
    lower_row, upper_row = plan
    rail = params.rail
    tracks = {}

    def place(row, y):
        width, length = size_of(row.kind)
        x = snap(-row_width(width, length, len(row.labels)) / 2)
        return device_row(cell, params.polarity, row, width, length, lambda label: nets_of(row.kind, label),
                          rail, x, y)

    def track(net, columns, y1, y2):
        x1, x2 = span_of(columns, net)
        rect(cell, "metal2", x1, y1, x2, y2)
        tracks[net] = (x1, x2, y1, y2)

    # lower row, its gate line below and the rail over it
    lower = place(lower_row, zone_depth(lower_level))
    lines = strap(cell, lower, -1, {nets_of(lower_row.kind, lower_row.labels[0])[1]: lower_level},
                  rail_line=lower.columns[0][0] - 0.08)
    dummy_lines = [lines.pop("dummy")]
    middle = snap((lower.bottom + lower.top) / 2)
    rail_track = (snap(middle - TRACK / 2), snap(middle + TRACK / 2))
    land(cell, outers(lower), rail, rail_track)
    track(rail, lower.columns, *rail_track)

    # channel of the upper row's outer net
    shared = upper_row.outer
    channel = (snap(lower.top + COLUMN_CLEAR), snap(lower.top + COLUMN_CLEAR + TRACK))
    upper = place(upper_row, snap(channel[1] + COLUMN_CLEAR))
    land(cell, middles(lower), shared, channel, lower.top - 0.1)
    land(cell, inner_outers(upper), shared, channel, upper.bottom + 0.1)
    track(shared, middles(lower) + inner_outers(upper), *channel)

    # the upper row's middle nets on tracks over it, gate lines above
    nets = []
    for label in upper_row.labels:
        net = nets_of(upper_row.kind, label)[0]
        if net not in nets:
            nets.append(net)
    for index, net in enumerate(nets):
        centre = snap(upper.bottom + upper.width * (index + 1) / (len(nets) + 1))
        span = (snap(centre - TRACK / 2), snap(centre + TRACK / 2))
        land(cell, middles(upper), net, span)
        track(net, middles(upper), *span)
    found = strap(cell, upper, 1, upper_levels, rail_line=upper.columns[0][0] - 0.08)
    dummy_lines.append(found.pop("dummy"))
    lines.update(found)

    # one pSD over both pmos rows, because the rows' own implants leave notches across the channel
    layout = cell.layout()
    if params.polarity == "p":
        implant = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["psd"]))).bbox().to_dtype(layout.dbu)
        rect(cell, "psd", implant.left, implant.bottom, implant.right, implant.top)

    # ring tight around everything but the wells
    inner = ring_box(cell, params.ring)
    outer = ring(cell, params.ring, inner, params.ring_width)

    # dummies reach the ring on the left; the rail track lands on both sides of the ring
    for x1, x2, y1, y2 in dummy_lines:
        rect(cell, "metal1", inner[0] - 0.1, y1, x1 + 0.1, y2)
    x1, x2, y1, y2 = tracks[rail]
    rect(cell, "metal2", outer[0], y1, outer[2], y2)
    for side in ((outer[0], inner[0]), (inner[2], outer[2])):
        cut_array(cell, "via1", side[0], y1, side[1], y2, 0.05, 0.05)
    tracks[rail] = (outer[0], outer[2], y1, y2)
    return tracks, lines


def track_pin(cell, tracks, net):
    x1, x2, y1, y2 = tracks[net]
    centre = (x1 + x2) / 2
    pin(cell, "metal2", net, centre - 0.5, y1, centre + 0.5, y2)


def line_pin(cell, lines, net):
    x1, x2, y1, y2 = lines[net]
    centre = (x1 + x2) / 2
    half = min(0.5, (x2 - x1) / 2)
    pin(cell, "metal1", net, centre - half, y1, centre + half, y2)


def draw_pair(cell, params: DiffPair):
    tracks, lines = two_rows(cell, params, pair_rows(params), lambda kind: pair_size(params, kind),
                             pair_label_nets, {"inp": 2, "inn": 3}, 2)
    for net in ("drain_p", "drain_n", params.rail):
        track_pin(cell, tracks, net)
    for net in ("inp", "inn", "bias"):
        line_pin(cell, lines, net)


def draw_cascode(cell, params: CascodeStack):
    tracks, lines = two_rows(cell, params, cascode_rows(params), lambda kind: cascode_size(params, kind),
                             cascode_label_nets, {"cascode_gate": 2}, 2)
    for net in ("mid", "out", params.rail):
        track_pin(cell, tracks, net)
    for net in ("gate", "cascode_gate"):
        line_pin(cell, lines, net)
