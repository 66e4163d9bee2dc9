import math
from dataclasses import dataclass, field

from bustle.params import RULES, TrimMirror, snap
from bustle.params.placement import loads, pair_nets, rows, size
from bustle.layout.draw import (
    LINE, VIA_PAD, column_via, column_wire, cut_array, device_row, level_distance, pcell, pin, rect, ring,
    ring_box, row_width, strap, via1, zone_depth,
)

# code 7 currents: iref of 50 uA on the reference's two fingers, and the same on every unit finger
FINGER_CURRENT = 0.025
AMPLIFIER_CURRENT = 0.05
DENSITY = {"metal1": 1.0, "metal2": 2.0}
CUT_CURRENT = 0.4

SPACE = 0.25
# Metal2 wider than 5 um, such as the a plate, keeps this from parallel tracks (M2.f)
WIDE_SPACE = 0.65
TAP = 0.5
LANDING = 1.4
TAP_CLEAR = 0.35
COLUMN_CLEAR = 0.25
CASCADE_GAP = 0.54
VERTICAL = 0.3
LOAD_CLEAR = 0.8


def metal_width(current, metal, least):
    return max(least, snap(math.ceil(current / DENSITY[metal] / 0.05 - 1e-9) * 0.05))


@dataclass
class Vertical:
    """A vertical wire at the cell's side: Metal2 on the left (it takes Metal1 gate lines), Metal1 on the right."""
    net: str
    side: str
    width: float
    stacked: bool = False
    x: float = 0.0
    landings: list = field(default_factory=list)


@dataclass
class Wiring:
    """Tracks (Metal2) and lines (Metal1) by net."""
    tracks: dict = field(default_factory=dict)
    lines: dict = field(default_factory=dict)

    def track(self, net, box):
        self.tracks.setdefault(net, []).append(box)

    def line(self, net, box):
        self.lines.setdefault(net, []).append(box)


def middles(drawn):
    """Columns of the pairs' middles, which leave the row for the channel."""
    return [drawn.columns[index] for index in range(2, len(drawn.columns) - 2, 2)]


def outers(drawn):
    """Outer columns and the dummies' far columns."""
    found = [drawn.columns[0], drawn.columns[-1]]
    found += [drawn.columns[index] for index in range(1, len(drawn.columns) - 1, 2)]
    return found


def land(cell, columns, net, track, edge=None):
    """Via every column of net onto the track (y1, y2); edge, when given, is where the column wire starts."""
    centre = snap((track[0] + track[1]) / 2)
    for x, name in columns:
        if name != net:
            continue
        if edge is not None:
            reach = centre + (VIA_PAD[1] if centre > edge else -VIA_PAD[1])
            column_wire(cell, x, edge, reach)
        column_via(cell, x, centre)


def span_of(columns, net, pad=0.2):
    found = [x for x, name in columns if name == net]
    return (snap(min(found) - pad), snap(max(found) + pad))


def stack_tracks(start, nets, heights, upward=True):
    """Tracks stacked from start, in order: net -> (y1, y2)."""
    placed = {}
    y = start
    for net in nets:
        height = heights[net]
        if upward:
            placed[net] = (snap(y), snap(y + height))
            y += height + SPACE
        else:
            placed[net] = (snap(y - height), snap(y))
            y -= height + SPACE
    return placed


def centred(params, row):
    width, length = size(params, row.kind)
    return snap(-row_width(width, length, len(row.labels)) / 2)


def draw(cell, params: TrimMirror):
    rail = params.rail
    far = params.far_rail
    legs = ["fixed"] + [f"leg{bit}" for bit in reversed(range(params.bits))]
    plan = {row.name: row for row in rows(params)}
    wiring = Wiring()
    pair = 2 * FINGER_CURRENT

    def track_box(net, x1, x2, y1, y2, current):
        rect(cell, "metal2", x1, y1, x2, y2)
        wiring.track(net, (x1, x2, y1, y2, current))

    def nets_of(row):
        return lambda label: pair_nets(params, row.kind, label)

    def place(row, y, x=None):
        width, length = size(params, row.kind)
        return device_row(cell, params.polarity, row, width, length, nets_of(row),
                          rail, centred(params, row) if x is None else x, y)

    def stacked_pair(kind, y, levels):
        # two rows of one column order, joined column by column, gate lines below the first and above the second
        first = place(plan[f"{kind}0"], y)
        second = place(plan[f"{kind}1"], snap(first.top + CASCADE_GAP))
        if first.columns != second.columns:
            raise ValueError(f"the two {kind} rows must have the same column order")
        for x, _ in first.columns:
            column_wire(cell, x, first.top - 0.1, second.bottom + 0.1)
        for drawn, side in ((first, -1), (second, 1)):
            found = strap(cell, drawn, side, levels, rail_line=drawn.columns[0][0] - 0.08)
            dummy_lines.append(found.pop("dummy"))
            for net, box in found.items():
                wiring.line(net, box)
        return first, second

    def count(names, net):
        total = 0
        for name in names:
            for label in plan[name].labels:
                if pair_nets(params, plan[name].kind, label)[0] == net:
                    total += 1
        return total

    leg_current = {net: count(["switch0", "switch1"], net) * pair for net in legs}
    trims = [params.far_rail] + list(reversed(params.trim_ports))
    switch_levels = {net: level for level, net in enumerate(trims, start=2)}
    mirror_names = ["mirror0", "mirror1", "mirror2"]

    # mirror row 0, gate line below, its share of the rail over the row
    y = zone_depth(2)
    mirror = {}
    mirror["mirror0"] = place(plan["mirror0"], y)
    lines0 = strap(cell, mirror["mirror0"], -1, {"gate": 2})
    wiring.line("gate", lines0["gate"])

    def rail_track(drawn, name):
        current = len(plan[name].labels) * pair
        height = metal_width(current, "metal2", 0.3)
        middle = (drawn.bottom + drawn.top) / 2
        track = (snap(middle - height / 2), snap(middle + height / 2))
        land(cell, outers(drawn), rail, track)
        x1, x2 = span_of(drawn.columns, rail)
        track_box(rail, x1, x2, *track, current)
        return track

    rail0 = rail_track(mirror["mirror0"], "mirror0")

    # channel of mirror row 0, its middles up to the leg tracks
    # a row of narrow fingers leaves its rail track less than a Metal2 space below the row's top (M2.b)
    heights = {net: metal_width(count(["mirror0"], net) * pair, "metal2", 0.2) for net in legs}
    channel = stack_tracks(max(mirror["mirror0"].top + 0.1, rail0[1] + RULES["m2_space"]), legs, heights)
    for net in legs:
        land(cell, middles(mirror["mirror0"]), net, channel[net], mirror["mirror0"].top - 0.1)
        x1, x2 = span_of(middles(mirror["mirror0"]), net)
        track_box(net, x1, x2, *channel[net], count(["mirror0"], net) * pair)
    top = max(span[1] for span in channel.values()) + VIA_PAD[1]

    # mirror row 1 with the reference, gate lines below, the reference's gate a level further out
    y = snap(top + RULES["m1_space"] + 0.02 + level_distance(3) + LINE)
    mirror["mirror1"] = place(plan["mirror1"], y)
    lines1 = strap(cell, mirror["mirror1"], -1, {"gate": 2, "iref": 3})
    wiring.line("gate", lines1["gate"])
    wiring.line("iref", lines1["iref"])
    rail_track(mirror["mirror1"], "mirror1")

    # shared channel of rows 1 and 2; each column of one row faces an outer column of the other
    shared = legs + ["ar"]
    heights = {net: metal_width(count(["mirror1", "mirror2"], net) * pair, "metal2", 0.2) for net in shared}
    channel = stack_tracks(mirror["mirror1"].top + COLUMN_CLEAR, shared, heights)
    top = max(span[1] for span in channel.values()) + COLUMN_CLEAR
    mirror["mirror2"] = place(plan["mirror2"], snap(top))
    for name, edge in (("mirror1", mirror["mirror1"].top - 0.1), ("mirror2", mirror["mirror2"].bottom + 0.1)):
        for net in shared:
            if count([name], net):
                land(cell, middles(mirror[name]), net, channel[net], edge)
    for net in shared:
        columns = middles(mirror["mirror1"]) + middles(mirror["mirror2"])
        x1, x2 = span_of(columns, net)
        track_box(net, x1, x2, *channel[net], count(["mirror1", "mirror2"], net) * pair)
    lines2 = strap(cell, mirror["mirror2"], 1, {"gate": 2})
    wiring.line("gate", lines2["gate"])
    rail_track(mirror["mirror2"], "mirror2")

    # switch rows, one column wire through both, gate lines outside them
    y = snap(mirror["mirror2"].top + zone_depth(2) + RULES["poly_space"] + zone_depth(len(trims) + 1))
    dummy_lines = []
    switch0, switch1 = stacked_pair("switch", y, switch_levels)

    heights = {net: metal_width(leg_current[net], "metal2", 0.2) for net in legs}
    heights["a"] = metal_width(params.units * params.unit_fingers * FINGER_CURRENT, "metal2", 0.2)
    bottom = switch0.bottom + VIA_PAD[1] - 0.1
    channel = stack_tracks(bottom, legs, heights)
    plate_y = snap(channel[legs[-1]][1] + WIDE_SPACE)
    channel["a"] = (plate_y, snap(plate_y + heights["a"]))
    if channel["a"][1] - VIA_PAD[1] + 0.1 > switch1.top + 1e-6:
        raise ValueError("the switch tracks do not fit over the switch rows")
    for net in legs + ["a"]:
        land(cell, switch0.columns, net, channel[net])
        x1, x2 = span_of(switch0.columns, net)
        track_box(net, x1, x2, *channel[net], leg_current.get(net, params.units * params.unit_fingers * FINGER_CURRENT))
    a_low = channel["a"]
    a_span = span_of(switch0.columns, "a")

    # cascode rows, a and out tracks over them
    cascode_levels = {"go": 2}
    strips = []

    def strip(bottom):
        # the pmos cell is too large for its n-tap ring alone to hold every p+ Activ within 20 um (LU.a)
        if params.polarity == "n":
            return bottom - RULES["poly_space"]
        low = snap(bottom - RULES["poly_space"] + TAP_CLEAR)
        strips.append((low, snap(low + TAP)))
        return snap(low + TAP + TAP_CLEAR)

    y = snap(strip(switch1.top + zone_depth(len(trims) + 1) + RULES["poly_space"]) + RULES["poly_space"]
             + zone_depth(2))
    cascode0, cascode1 = stacked_pair("cascode", y, cascode_levels)
    out_current = params.units * params.unit_fingers * FINGER_CURRENT
    height = metal_width(out_current, "metal2", 0.2)
    a_high = (snap(cascode0.bottom + VIA_PAD[1] - 0.1), snap(cascode0.bottom + VIA_PAD[1] - 0.1 + height))
    out = (snap(cascode1.top - VIA_PAD[1] + 0.1 - height), snap(cascode1.top - VIA_PAD[1] + 0.1))
    if a_high[1] + SPACE > out[0]:
        raise ValueError("the cascode tracks do not fit over the cascode rows")
    land(cell, cascode0.columns, "a", a_high)
    land(cell, cascode0.columns, "out", out)
    c_span = span_of(cascode0.columns, "a")
    plate = (max(a_span[0], c_span[0]), min(a_span[1], c_span[1]))
    rect(cell, "metal2", plate[0], a_low[1] - 0.01, plate[1], a_high[0] + 0.01)
    track_box("a", c_span[0], c_span[1], *a_high, out_current)
    out_span = span_of(cascode0.columns, "out")
    track_box("out", out_span[0], out_span[1], *out, out_current)

    # reference switch, reference cascode and amplifiers side by side, gate lines below
    small = ["refswitch", "refcascode", "amplifier"]
    small_levels = {"refswitch": {far: 2}, "refcascode": {"gr": 2}, "amplifier": {"cr": 2, "a": 3}}
    y = snap(strip(cascode1.top + zone_depth(2) + RULES["poly_space"]) + RULES["poly_space"] + zone_depth(3))
    core = [mirror[name] for name in mirror_names] + [switch0, cascode0]
    core_left = min(drawn.left for drawn in core)
    core_right = max(drawn.right for drawn in core)

    # a reference cascode as tall as a cascode row stands beside the upper one, when there is room
    cascode_width, cascode_length = size(params, "cascode")
    small_width = max(size(params, plan[name].kind)[0] for name in ("refswitch", "amplifier"))
    beside_x = snap(cascode1.right + 0.7)
    beside_width = row_width(cascode_width, cascode_length, len(plan["refcascode"].labels))
    beside = cascode_width > small_width and beside_x + beside_width + 0.41 + SPACE <= core_right + 0.5
    gaps = {"refcascode": 0.8, "amplifier": 1.4}
    x = core_left + 1.6
    drawn_small = {}
    for name in small:
        if name == "refcascode" and beside:
            continue
        x += gaps.get(name, 0.0)
        drawn_small[name] = place(plan[name], y, x)
        x = drawn_small[name].right
    if beside:
        drawn_small["refcascode"] = place(plan["refcascode"], snap(y + small_width - cascode_width), beside_x)
    switch, cascode, amplifier = (drawn_small[name] for name in small)
    glink = snap(cascode.right - 0.15 + 0.41 + VERTICAL / 2 - 0.15)
    clink = snap(amplifier.left + 0.15 - 0.41 - VERTICAL / 2 + 0.15)
    if not beside and clink - glink < VERTICAL + RULES["m1_space"]:
        raise ValueError("no room for the links between the reference cascode and the amplifiers")
    found = strap(cell, switch, -1, small_levels["refswitch"], rail_line=switch.columns[0][0] - 0.08)
    dummy_lines.append(found.pop("dummy"))
    wiring.line(far, found[far])
    # standing beside, its dummies reach the rail through the rail track
    found = strap(cell, cascode, -1, small_levels["refcascode"], ends={"gr": glink + VERTICAL / 2},
                  rail_line=None if beside else switch.columns[0][0] - 0.08)
    found.pop("dummy", None)
    full = [amplifier, cascode] if beside else [amplifier]
    gr_line = found["gr"]
    found = strap(cell, amplifier, -1, small_levels["amplifier"], ends={"cr": clink - VERTICAL / 2})
    cr_line = found["cr"]
    a_line = found["a"]

    # their channel above the reference switch and the amplifiers, across a taller reference cascode
    small_nets = [rail, "cr", "ar", "iref", "gr", "go"]
    heights = {net: 0.3 for net in small_nets}
    start = max(switch.top, amplifier.top) + COLUMN_CLEAR
    channel = stack_tracks(start, small_nets, heights)
    for drawn in drawn_small.values():
        kept = drawn.columns if drawn in full else drawn.columns[1:-1]
        for net in small_nets:
            land(cell, kept, net, channel[net], drawn.top - 0.1)
    column_wire(cell, glink, gr_line[2], channel["gr"][1])
    rect(cell, "metal1", glink - VERTICAL / 2, gr_line[2], glink + VERTICAL / 2, gr_line[3])
    column_via(cell, glink, (channel["gr"][0] + channel["gr"][1]) / 2)
    column_wire(cell, clink, cr_line[2], channel["cr"][1])
    rect(cell, "metal1", clink - VERTICAL / 2, cr_line[2], clink + VERTICAL / 2, cr_line[3])
    column_via(cell, clink, (channel["cr"][0] + channel["cr"][1]) / 2)
    small_top = max(span[1] for span in channel.values())

    # side verticals, inner first
    left = [Vertical("fixed", "left", metal_width(leg_current["fixed"], "metal2", VERTICAL)),
            Vertical("gate", "left", VERTICAL)]
    left += [Vertical(net, "left", VERTICAL) for net in params.trim_ports]
    left += [Vertical("iref", "left", VERTICAL), Vertical("go", "left", VERTICAL), Vertical(far, "left", VERTICAL)]
    right = [Vertical("a", "right", VERTICAL), Vertical("ar", "right", VERTICAL),
             Vertical("amprail", "right", VERTICAL)]
    right += [Vertical(net, "right", metal_width(leg_current[net], "metal1", VERTICAL)) for net in legs[1:]]
    rail_current = out_current + params.reference_fingers * FINGER_CURRENT + AMPLIFIER_CURRENT
    # stacked Metal1 and Metal2 carry 3 mA per um together
    rail_width = metal_width(rail_current / 3, "metal1", VERTICAL)
    right.append(Vertical(rail, "right", rail_width, stacked=True))
    # only iref, go and the far rail pass the cascode rows, so the others stay close to the rows below
    x = snap(min(drawn.left for drawn in list(mirror.values()) + [switch0, switch1]) - 0.5)
    for vertical in left:
        if vertical.net in ("iref", "go", far):
            x = min(x, snap(cascode0.left - 0.5))
        vertical.x = snap(x - vertical.width)
        x = vertical.x - SPACE
    x = snap(core_right + 0.5)
    for vertical in right:
        if vertical.stacked:
            x = snap(x + LANDING)
        vertical.x = x
        x = snap(x + vertical.width + SPACE)
    verticals = {vertical.net: vertical for vertical in left + right}

    # loads upright in the free column at the right, clear of the right verticals below them
    load_pitch = 1.35
    gr_centre = snap((channel["gr"][0] + channel["gr"][1]) / 2)
    origin_y = snap(gr_centre - params.load_l - 0.28)
    load_bottom = snap(origin_y - 0.61 - LOAD_CLEAR)
    tops = {net: max(box[3] for box in wiring.tracks[net]) + 0.1 for net in legs[1:]}
    tops[rail] = max((box[2] + box[3]) / 2 for box in wiring.tracks[rail]) + LANDING / 2 + 0.1
    reach = {net: (verticals[net].x, verticals[net].x + verticals[net].width) for net in legs[1:]}
    reach[rail] = (verticals[rail].x - LANDING, verticals[rail].x + verticals[rail].width)
    load_x = snap(verticals["amprail"].x + VERTICAL + 0.5)
    load_right = load_x + 2 * load_pitch + 0.3
    for net in legs[1:] + [rail]:
        if tops[net] > load_bottom and reach[net][1] > load_x - 0.5 and reach[net][0] < load_right:
            load_x = snap(reach[net][1] + 0.5)
            load_right = load_x + 2 * load_pitch + 0.3
    load_ends = {}
    for index, (_, near, _) in enumerate(loads(params)):
        origin_x = snap(load_x + 0.2 + index * load_pitch)
        pcell(cell, "rhigh", {"w": f"{params.load_w}u", "l": f"{params.load_l}u", "b": 0}, origin_x, origin_y)
        load_ends[near] = (snap(origin_x + 0.25), snap(origin_y + params.load_l + 0.28))

    # far ends strapped at the bottom, a wire up their right side and a Metal2 line over the channel
    far_x = snap(load_x + load_pitch + 0.2 + 0.85)
    far_y = snap(small_top + 0.1 + 2 * SPACE)
    rect(cell, "metal1", load_x + 0.22, origin_y - 0.41, far_x + 0.15, origin_y - 0.15)
    rect(cell, "metal1", far_x - 0.15, origin_y - 0.41, far_x + 0.15, far_y + 0.15)
    cut_array(cell, "via1", far_x - 0.15, far_y - 0.15, far_x + 0.15, far_y + 0.15, 0.05, 0.05)

    # tracks of the small channel, with their ends
    spans = {}
    for net in small_nets:
        found = []
        for drawn in drawn_small.values():
            kept = drawn.columns if drawn in full else drawn.columns[1:-1]
            found += [x for x, name in kept if name == net]
        spans[net] = [min(found) - 0.2, max(found) + 0.2] if found else None
    spans["cr"][1] = max(spans["cr"][1], clink + 0.2)
    spans["gr"][0] = min(spans["gr"][0], glink - 0.2)
    for net in ("gr", "go"):
        spans[net][1] = max(spans[net][1], load_ends[net][0] + 0.2)
    hop = snap(switch.left - 0.8)
    spans["iref"][0] = hop - 0.2
    spans["go"][0] = hop - 0.2
    for net in small_nets:
        rect(cell, "metal2", spans[net][0], channel[net][0], spans[net][1], channel[net][1])
    for net in ("gr", "go"):
        x, y_end = load_ends[net]
        centre = (channel[net][0] + channel[net][1]) / 2
        rect(cell, "metal1", x - 0.15, min(centre, y_end) - 0.13, x + 0.15, max(centre, y_end) + VIA_PAD[1])
        column_via(cell, x, centre)
    small_tracks = {net: (spans[net][0], spans[net][1], *channel[net]) for net in small_nets}

    # landings on the left: fixed tracks run out to their own Metal2; gate lines through vias
    fixed = verticals["fixed"]
    for x1, x2, y1, y2, _ in wiring.tracks["fixed"]:
        rect(cell, "metal2", fixed.x, y1, x1 + 0.1, y2)
        fixed.landings.append((y1, y2))
    for net in ["gate", "iref", *params.trim_ports, "go", far]:
        vertical = verticals[net]
        for x1, x2, y1, y2 in wiring.lines.get(net, []):
            rect(cell, "metal1", vertical.x, y1, x1 + 0.1, y2)
            cut_array(cell, "via1", vertical.x, y1, vertical.x + vertical.width, y2, 0.05, 0.01)
            vertical.landings.append((y1, y2))
    for net in ("iref", "go"):
        vertical = verticals[net]
        x1, _, y1, y2 = small_tracks[net]
        centre = (y1 + y2) / 2
        column_via(cell, hop, centre)
        rect(cell, "metal1", vertical.x, centre - 0.105, hop, centre + 0.105)
        cut_array(cell, "via1", vertical.x, centre - 0.105, vertical.x + vertical.width, centre + 0.105, 0.05, 0.01)
        vertical.landings.append((centre - 0.105, centre + 0.105))
    vertical = verticals[far]
    rect(cell, "metal2", vertical.x, far_y - 0.15, far_x + 0.15, far_y + 0.15)
    vertical.landings.append((far_y - 0.15, far_y + 0.15))

    # landings on the right: tracks through via arrays, rail on its own stacked metals
    def right_landing(vertical, x2, y1, y2, current=0.0):
        if vertical.stacked:
            # the row's track lands on the rail's Metal1 beside its Metal2, so every cut of the row is counted here
            end = snap(vertical.x - RULES["m2_wide_space"] - 0.06)
            start = snap(end - LANDING + RULES["m2_wide_space"] + 0.1)
            rect(cell, "metal2", x2 - 0.1, y1, end, y2)
            centre = (y1 + y2) / 2
            low, high = snap(centre - LANDING / 2), snap(centre + LANDING / 2)
            rect(cell, "metal2", start, low, end, high)
            rect(cell, "metal1", start, low, vertical.x + vertical.width, high)
            cuts = cut_array(cell, "via1", start, low, end, high, 0.05, 0.05)
            vertical.landings.append((low, high))
        else:
            rect(cell, "metal2", x2 - 0.1, y1, vertical.x + vertical.width, y2)
            cuts = cut_array(cell, "via1", vertical.x, y1, vertical.x + vertical.width, y2, 0.05, 0.005)
            vertical.landings.append((y1, y2))
        needed = math.ceil(current / CUT_CURRENT - 1e-9)
        if cuts < needed:
            raise ValueError(f"{cuts} cuts land {current:.2f} mA of {vertical.net}, {needed} are needed")
        return cuts

    for net in legs[1:]:
        for x1, x2, y1, y2, current in wiring.tracks[net]:
            right_landing(verticals[net], x2, y1, y2, current)
    x1, x2, y1, y2, _ = wiring.tracks["ar"][0]
    right_landing(verticals["ar"], x2, y1, y2)
    x1, x2, y1, y2 = small_tracks["ar"]
    right_landing(verticals["ar"], x2, y1, y2)
    right_landing(verticals["a"], a_span[1], *a_low)
    vertical = verticals["a"]
    if beside:
        # the a line hops over the reference cascode in Metal2
        jump = snap(cascode.left - 0.5)
        middle = snap((a_line[2] + a_line[3]) / 2)
        rect(cell, "metal1", a_line[1] - 0.1, a_line[2], jump, a_line[3])
        via1(cell, jump, middle)
        rect(cell, "metal2", jump, middle - 0.15, vertical.x + vertical.width, middle + 0.15)
        cut_array(cell, "via1", vertical.x, middle - 0.15, vertical.x + vertical.width, middle + 0.15, 0.05, 0.05)
        vertical.landings.append((middle - 0.15, middle + 0.15))
    else:
        rect(cell, "metal1", a_line[1] - 0.1, a_line[2], vertical.x + vertical.width, a_line[3])
        vertical.landings.append((a_line[2], a_line[3]))
    top_rail = wiring.tracks[rail][-1]
    right_landing(verticals["amprail"], top_rail[1], top_rail[2], top_rail[3])
    x1, x2, y1, y2 = small_tracks[rail]
    right_landing(verticals["amprail"], x2, y1, y2)
    for x1, x2, y1, y2, current in wiring.tracks[rail]:
        right_landing(verticals[rail], x2, y1, y2, current)

    for vertical in left + right:
        low = snap(min(y1 for y1, _ in vertical.landings) - 0.1)
        high = snap(max(y2 for _, y2 in vertical.landings) + 0.1)
        metal = "metal2" if vertical.side == "left" else "metal1"
        rect(cell, metal, vertical.x, low, vertical.x + vertical.width, high)
        if vertical.stacked:
            rect(cell, "metal2", vertical.x, low, vertical.x + vertical.width, high)
            cut_array(cell, "via1", vertical.x, low, vertical.x + vertical.width, high, 0.05, 0.05)
        vertical.landings = [(low, high)]

    # ring drawn tight around everything but the wells
    inner = ring_box(cell, params.ring)
    ring(cell, params.ring, inner, params.ring_width)

    # strips stop short of the loads, which must not lie over Activ, and of a reference cascode beside the rows
    for low, high in strips:
        end = inner[2] + 0.01 if high < load_bottom else load_x - LOAD_CLEAR
        metal_end = core_right
        if beside and cascode.bottom < high:
            end = min(end, cascode.left - 0.7)
            metal_end = min(metal_end, cascode.left - 0.7)
        rect(cell, "activ", inner[0] - 0.01, low, end, high)
        rect(cell, "metal1", core_left, low, metal_end, high)
        cut_array(cell, "cont", core_left, low, metal_end, high, 0.1, RULES["activ_over_cont"])

    # dummies of the rows off the rail reach the ring on the left; the rail lands once on the right
    for x1, x2, y1, y2 in dummy_lines:
        rect(cell, "metal1", inner[0] - 0.1, y1, x1 + 0.1, y2)
    vertical = verticals[rail]
    middle = (vertical.landings[0][0] + vertical.landings[0][1]) / 2
    rect(cell, "metal1", vertical.x, middle - 0.5, inner[2] + 0.1, middle + 0.5)

    # ports
    out_middle = (out_span[0] + out_span[1]) / 2
    pin(cell, "metal2", "out", out_middle - 1.0, out[0], out_middle + 1.0, out[1])
    pin(cell, "metal2", rail, vertical.x, middle - 1.0, vertical.x + vertical.width, middle + 1.0)
    for net in ["gate", "iref", *params.trim_ports, far]:
        vertical = verticals[net]
        low, high = vertical.landings[0]
        centre = (low + high) / 2
        pin(cell, "metal2", net, vertical.x, centre - 0.5, vertical.x + vertical.width, centre + 0.5)
    return wiring
