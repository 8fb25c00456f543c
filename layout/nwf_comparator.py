"""nwf_comparator slice layout"""
import itertools
import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sky130 as kit  # noqa: E402
from sky130 import rect  # noqa: E402

# device sizes: kind, total width, length and drawn fingers, as in the schematic
DEVICES = {
    "xmia": ("n", 9.2, 0.5, 2),
    "xmra": ("n", 9.2, 0.5, 2),
    "xmib": ("n", 9.2, 0.5, 2),
    "xmrb": ("n", 9.2, 0.5, 2),
    "xmta": ("n", 1.0, 0.6, 1),
    "xmtb": ("n", 1.0, 0.6, 1),
    "xmlt": ("n", 2.0, 0.15, 2),
    "xmlp": ("n", 2.0, 0.3, 2),
    "xmln": ("n", 2.0, 0.3, 2),
    "xmcp": ("n", 1.0, 0.15, 1),
    "xmcn": ("n", 1.0, 0.15, 1),
    "xmpp": ("p", 1.0, 0.15, 1),
    "xmpn": ("p", 1.0, 0.15, 1),
    "xmrs": ("p", 0.5, 0.15, 1),
    "xmrr": ("p", 0.5, 0.15, 1),
    "xmrp": ("p", 0.5, 0.15, 1),
    "xmrn": ("p", 0.5, 0.15, 1),
    "xmsn": ("n", 0.5, 0.15, 1),
    "xmsp": ("p", 1.0, 0.15, 1),
    "xmtn": ("n", 0.5, 0.15, 1),
    "xmtp": ("p", 1.0, 0.15, 1),
    "xmq1": ("p", 2.0, 0.15, 1),
    "xmq2": ("p", 2.0, 0.15, 1),
    "xmq3": ("n", 0.5, 0.15, 1),
    "xmq4": ("n", 0.5, 0.15, 1),
    "xmb1": ("p", 2.0, 0.15, 1),
    "xmb2": ("p", 2.0, 0.15, 1),
    "xmb3": ("n", 0.5, 0.15, 1),
    "xmb4": ("n", 0.5, 0.15, 1),
}
RESISTORS = {"xrlp": (1.41, 41.0), "xrln": (1.41, 41.0)}
# MIM caps: width, length, top plate, bottom plate
CAPACITORS = {
    "xcnxp": (1.3, 1.3, "pp", "hp"),
    "xcnxn": (1.3, 1.3, "pn", "hn"),
    "xcnsp": (1.0, 1.0, "pn", "hp"),
    "xcnsn": (1.0, 1.0, "pp", "hn"),
}

# left half of the latch from the outside in, a strip net between every two gates; the SR latch
# sits next to the centre line to keep q and qb short, and the right half is the mirror image
# of the left with every net and device swapped for its partner
LATCH_N = [
    ["vssa", ("lat", "xmlt"), "ls"],
    ["xp", ("pp", "xmlp"), "ls", ("pp", "xmlp"), "xp"],
    ["xp", ("resetb", "xmcp"), "setb"],
    ["vssa", ("setb", "xmsn"), "set"],
    ["qb", ("q", "xmb4"), "vssa", ("set", "xmb3"), "qb"],
]
LATCH_P = [
    ["xp", ("lat", "xmrp"), "vdda", ("lat", "xmrs"), "setb"],
    ["setb", ("resetb", "xmpp"), "vdda"],
    ["vdda", ("setb", "xmsp"), "set"],
    ["qb", ("q", "xmb2"), "qbp", ("set", "xmb1"), "vdda"],
]
MIRROR_DEVICES = {
    "xmb3": "xmq3", "xmb4": "xmq4", "xmsn": "xmtn", "xmcp": "xmcn", "xmlp": "xmln", "xmlt": "xmlt",
    "xmb1": "xmq1", "xmb2": "xmq2", "xmsp": "xmtp", "xmrp": "xmrn", "xmrs": "xmrr", "xmpp": "xmpn",
}
# cross-coupled nets change track at the centre line: (net, partner) with the x offsets of the crossing
CROSSINGS = {("setb", "resetb"): (0.35, 0.95), ("q", "qb"): (1.45, 2.05)}
CENTRE_NETS = {"lat", "ls"}
# penalties for neighbouring tracks
QUIET = {
    frozenset(("lat", "setb")): 10, frozenset(("lat", "resetb")): 10, frozenset(("lat", "xp")): 5,
    frozenset(("ls", "setb")): 2, frozenset(("ls", "resetb")): 2, frozenset(("set", "setb")): 1,
    frozenset(("setb", "resetb")): 8, frozenset(("q", "qb")): 4,
}
INTERNAL = {"qp", "qbp"}

# floorplan (um)
LATCH_SOURCE_DRAIN = 0.6
LATCH_GAP = 0.6
CENTRE_GAP = 4.6
TRACK_PITCH = 0.55
RAIL_VSSA = (0.0, 0.49)
N_BOTTOM = 0.9
QUAD_GAP = 2.0
COLUMN_STEP = 0.27
RESISTOR_PITCH = 1.9
RESISTOR_BOTTOM = 1.9
PP_Y = 0.9
PN_Y = 2.0
CONTACT_OFFSET = 0.275
P_CONTACT_OFFSET = 0.32


def finger_width(name):
    kind, width, length, fingers = DEVICES[name]
    return width / fingers


# the n band hangs from its widest finger, and the channel starts above its gate contacts
N_TOP = N_BOTTOM + max(finger_width(item[1]) for string in LATCH_N for item in string[1::2])
TRACK_BOTTOM = N_TOP + CONTACT_OFFSET + 0.175 + 0.14 + 0.16


def rotated(top, draw, x, y):
    """Draw a device into a scratch cell and copy it into top turned by 90 degrees about (x, y)."""
    scratch = gdstk.Cell("scratch")
    info = draw(scratch)
    for polygon in scratch.polygons:
        turned = polygon.copy()
        turned.rotate(math.pi / 2)
        turned.translate(x, y)
        top.add(turned)
    return info


def vertical_device(top, name_list, x_left, y_bottom, dummy=False):
    """Place a horizontal-gate device column part; returns strip and gate centres in y."""
    kind, width, length, fingers = DEVICES[name_list[0]]
    finger = width / fingers
    for name in name_list[1:]:
        if (DEVICES[name][0], finger_width(name), DEVICES[name][2]) != (kind, finger, length):
            raise ValueError(f"{name} differs from {name_list[0]} and cannot share its diffusion")
    count = 1 if dummy else sum(DEVICES[name][3] for name in name_list)
    info = rotated(top, lambda cell: kit.mos(cell, 0, 0, finger, length, nf=count, kind=kind, extend_top=0.45, extend_bottom=0.45, metal=True), x_left + finger, y_bottom)
    strips = [y_bottom + value for value in info["strips"]]
    gates = [y_bottom + (low + high) / 2 for low, high in info["gates"]]
    top_edge = y_bottom + count * length + (count + 1) * kit.SOURCE_DRAIN
    return {"strips": strips, "gates": gates, "left": x_left, "right": x_left + finger, "top": top_edge}


def gate_tap(top, x, ys):
    """Contact gates at one x and join them with li; returns the li line's box."""
    for y in ys:
        kit.poly_contact(top, x, y)
    return rect(top, "li", x - 0.085, min(ys) - 0.085, x + 0.085, max(ys) + 0.085)


def draw_quad_column(top, x_left, names, nets, gate_side):
    """One column: tail, dummy, four input fingers in ABBA order, dummy; returns port points."""
    # device rows from the bottom up
    main_names = names["pair"]
    if [DEVICES[name][3] for name in main_names] != [2, 2]:
        raise ValueError("the ABBA column is drawn for two fingers a device")
    finger = finger_width(main_names[0])
    centre = x_left + finger / 2
    tail_width = finger_width(names["tail"])
    tail = vertical_device(top, [names["tail"]], centre - tail_width / 2, 0.9)
    dummy_low = vertical_device(top, [main_names[0]], x_left, tail["top"] + COLUMN_STEP, dummy=True)
    main = vertical_device(top, main_names, x_left, dummy_low["top"] + COLUMN_STEP)
    dummy_high = vertical_device(top, [main_names[0]], x_left, main["top"] + COLUMN_STEP, dummy=True)

    rect(top, "nsdm", x_left - 0.125, tail["strips"][0] - 0.27, x_left + finger + 0.125, dummy_high["top"] + 0.125)

    # gates in ABBA order: outer fingers take the hold node, inner ones the tap
    outer_x = x_left - CONTACT_OFFSET if gate_side == "left" else x_left + finger + CONTACT_OFFSET
    inner_x = x_left + finger + CONTACT_OFFSET if gate_side == "left" else x_left - CONTACT_OFFSET
    gate_tap(top, outer_x, [main["gates"][0], main["gates"][3]])
    gate_tap(top, inner_x, [main["gates"][1], main["gates"][2]])
    hold_point = (outer_x, (main["gates"][1] + main["gates"][2]) / 2)
    tap_point = (inner_x, (main["gates"][1] + main["gates"][2]) / 2)
    for x, y in (hold_point, tap_point):
        kit.mcon(top, x, y)

    # dummies: gate, source and drain on li
    for dummy in (dummy_low, dummy_high):
        x = x_left - CONTACT_OFFSET
        kit.poly_contact(top, x, dummy["gates"][0])
        rect(top, "li", x - 0.165, dummy["strips"][0] - 0.085, x_left + 0.25, dummy["strips"][1] + 0.085)

    # tail gate toward the other column
    tail_x = tail["right"] + CONTACT_OFFSET if gate_side == "left" else tail["left"] - CONTACT_OFFSET
    kit.poly_contact(top, tail_x, tail["gates"][0])
    pre_pad = kit.mcon(top, tail_x, tail["gates"][0], vertical=False)

    # straps over the column
    straps = {
        nets["left"]: centre - 1.6,
        "vssa": centre - 0.3,
        nets["source"]: centre + 0.3,
        nets["right"]: centre + 1.6,
    }
    ends = {name: [] for name in straps}
    strip_nets = [nets["outer"], nets["source"], nets["inner"], nets["source"], nets["outer"]]
    for y, net in zip(main["strips"], strip_nets):
        kit.via1(top, straps[net], y)
        ends[net].append(y)
    for dummy in (dummy_low, dummy_high):
        for y in dummy["strips"]:
            kit.via1(top, straps["vssa"], y)
            ends["vssa"].append(y)
    kit.via1(top, straps["vssa"], tail["strips"][0])
    kit.via1(top, straps[nets["source"]], tail["strips"][1])
    ends[nets["source"]].append(tail["strips"][1])
    kit.via1(top, straps["vssa"], sum(RAIL_VSSA) / 2)
    ends["vssa"] += [sum(RAIL_VSSA) / 2, tail["strips"][0]]
    for net, rail_y in (("pp", PP_Y), ("pn", PN_Y)):
        kit.via2(top, straps[net], rail_y)
        ends[net].append(rail_y)
    for net, x in straps.items():
        rect(top, "met2", x - 0.07, min(ends[net]) - 0.16, x + 0.07, max(ends[net]) + 0.16)

    # neutralisation caps over the column, each centred on the strap of its top plate's net
    middle = (main["strips"][0] + main["strips"][-1]) / 2
    plates = []
    for name in names["caps"]:
        width, length, top_net, bottom_net = CAPACITORS[name]
        if bottom_net != names["hold"] or top_net not in ("pp", "pn"):
            raise ValueError(f"{name} does not fit the column of {names['hold']}")
        x = straps[top_net]
        x0, y0 = x - width / 2, middle - length / 2
        plates.append(kit.cap_mim_m3_1(top, x0, y0, width, length)[0])

        # take the top plate down to its met3 line in met4
        line_y = PP_Y if top_net == "pp" else PN_Y
        rect(top, "met4", x - 0.15, line_y, x + 0.15, y0 + 0.1)
        kit.via3(top, x, line_y)

    # join the bottom plates to the hold node
    kit.via1(top, *hold_point)
    kit.via2(top, *hold_point)
    rect(top, "met3", min([hold_point[0] - 0.25] + [plate[0] for plate in plates]), min(plate[1] for plate in plates),
         max([hold_point[0] + 0.25] + [plate[2] for plate in plates]), max(plate[3] for plate in plates))
    return {"hold": hold_point, "tap": tap_point, "pre": pre_pad, "right": x_left + finger + CONTACT_OFFSET + 0.3}


def draw_resistors(top, x_left, rail_vdda):
    """Two loads between two dummies, all the same way round; returns the pp and pn head points."""
    width, length = RESISTORS["xrlp"]
    if RESISTORS["xrln"] != (width, length):
        raise ValueError("xrlp and xrln must match")
    body_left = x_left + 2.0 + 0.08
    bars = ["vssa", "pn", "pp", "vdda"]
    heads = {}
    for index, net in enumerate(bars):
        y = RESISTOR_BOTTOM + index * RESISTOR_PITCH
        heads[net] = kit.res_high_po(top, body_left, y, width, length)

    # one implant and one marker over the four bars, because their gaps are under the minimum spacing
    low_y = RESISTOR_BOTTOM - width / 2
    high_y = RESISTOR_BOTTOM + (len(bars) - 1) * RESISTOR_PITCH + width / 2
    ends = (body_left - 2.08, body_left + length + 2.08)
    rect(top, "rpm", ends[0] - 0.2, low_y - 0.2, ends[1] + 0.2, high_y + 0.2)
    rect(top, "psdm", ends[0] - 0.11, low_y - 0.11, ends[1] + 0.11, high_y + 0.11)

    # tie the dummies to their own rail at both ends and the loads to vdda on the left
    for head in heads["vssa"]:
        rect(top, "met1", head[0], RAIL_VSSA[0], head[2], head[3])
    for head in heads["vdda"]:
        rect(top, "met1", head[0], head[1], head[2], rail_vdda[1])
    left = heads["pn"][0]
    rect(top, "met1", left[0], left[1], left[2], rail_vdda[1])

    # take the loads to the met3 lines, pp from the head's left part and pn from its right part
    points = {}
    for net, rail_y, fraction in (("pp", PP_Y, 0.25), ("pn", PN_Y, 0.8)):
        head = heads[net][1]
        x = head[0] + fraction * (head[2] - head[0])
        y = (head[1] + head[3]) / 2
        kit.via1(top, x, y)
        kit.via2(top, x, y)
        rect(top, "met3", x - 0.15, min(y, rail_y) - 0.15, x + 0.15, max(y, rail_y) + 0.15)
        points[net] = x
    return points, heads["vdda"][1][2]


def latch_terminals(top, strings, kind, x_start, edge_y, sense, gaps, rail_vdda_y=None):
    """Draw one band of latch diffusions and return the terminals that need the channel."""
    terminals, extent = [], []
    x = x_start
    for index, string in enumerate(strings):
        gate_names = [item[1] for item in string[1::2]]
        widths = {finger_width(name) for name in gate_names}
        if len(widths) != 1:
            raise ValueError(f"{gate_names} share a diffusion and need one width")
        finger = widths.pop()
        lengths = [DEVICES[name][2] for name in gate_names]
        y0 = edge_y - finger if sense == "n" else edge_y
        offset = CONTACT_OFFSET if sense == "n" else P_CONTACT_OFFSET
        extend = offset + 0.14
        # End strips are drawn narrow to keep their junctions small; their drops stay where a
        # full strip would put them, so the pitch of the drops is unchanged.
        trim = LATCH_SOURCE_DRAIN - kit.SOURCE_DRAIN
        info = kit.diffusion_string(
            top, x + trim, y0, finger, lengths, kind=kind, source_drain=LATCH_SOURCE_DRAIN,
            extend_top=extend if sense == "n" else 0.13, extend_bottom=extend if sense == "p" else 0.13,
            end_width=kit.SOURCE_DRAIN)
        contact_y = edge_y + offset if sense == "n" else edge_y - offset
        drops = list(info["strips"])
        drops[0] = x + LATCH_SOURCE_DRAIN / 2
        drops[-1] = info["diff"][2] + trim - LATCH_SOURCE_DRAIN / 2
        for strip_x, drop_x, net in zip(info["strips"], drops, string[0::2]):
            if net in INTERNAL:
                continue
            if net in ("vssa", "vdda"):
                rail_y = sum(RAIL_VSSA) / 2 if sense == "n" else rail_vdda_y
                rect(top, "li", strip_x - 0.085, min(rail_y, y0), strip_x + 0.085, max(rail_y, y0 + finger))
                continue
            kit.mcon(top, strip_x, y0 + finger / 2)
            rect(top, "met1", min(strip_x, drop_x) - 0.13, y0 + finger / 2 - 0.16, max(strip_x, drop_x) + 0.13, y0 + finger / 2 + 0.16)
            terminals.append((net, drop_x, y0 + finger / 2))
        for (low, high), (net, name) in zip(info["gates"], string[1::2]):
            gate_x = (low + high) / 2
            kit.poly_contact(top, gate_x, contact_y)
            kit.mcon(top, gate_x, contact_y)
            terminals.append((net, gate_x, contact_y))
        extent.append(info["diff"])
        if index < len(strings) - 1:
            x = info["diff"][2] + trim + gaps[index]
    return terminals, extent


def string_terminals(strings, x_start, gaps):
    """Terminal x positions of a band of diffusions, without drawing it."""
    terminals, x = [], x_start
    for index, string in enumerate(strings):
        gates = string[1::2]
        for position, net in enumerate(string[0::2]):
            if net not in INTERNAL | {"vssa", "vdda"}:
                terminals.append((net, x + LATCH_SOURCE_DRAIN / 2, 0.0))
            x += LATCH_SOURCE_DRAIN
            if position < len(gates):
                length = DEVICES[gates[position][1]][2]
                if gates[position][0] not in ("pp", "pn"):
                    terminals.append((gates[position][0], x + length / 2, 0.0))
                x += length
        if index < len(strings) - 1:
            x += gaps[index]
    return terminals, x - x_start


def spread_gaps(lower):
    """Find the narrowest gaps and inward shift of the p diffusions that leave the channel routable."""
    free = len(LATCH_P) - 1
    steps = [round(LATCH_GAP + 0.2 * step, 2) for step in range(13)]
    shifts = [round(0.2 * step, 2) for step in range(11)]
    choices = itertools.product(shifts, itertools.product(steps, repeat=free))
    for shift, gaps in sorted(choices, key=lambda choice: (choice[0] + sum(choice[1]), choice)):
        _, width = string_terminals(LATCH_P, 0.0, gaps)
        upper, _ = string_terminals(LATCH_P, -CENTRE_GAP / 2 - shift - width, gaps)
        try:
            order_tracks(lower, upper)
        except RuntimeError:
            continue
        return list(gaps), width, shift
    raise RuntimeError("no spacing of the p diffusions leaves the channel routable")


def order_tracks(lower, upper):
    """Order the channel's nets so that no rising line meets a falling one of another net.

    The two tracks of a cross-coupled pair are at most one track apart, and that track must
    belong to a net that does not cross, so that the crossings at the centre line stay clear
    of each other. Among the orders left, neighbours that couple badly are avoided.
    """
    nets = sorted({net for net, _, _ in lower + upper})
    below = set()
    for net_low, x_low, _ in lower:
        for net_high, x_high, _ in upper:
            if net_low != net_high and abs(x_low - x_high) < 0.5:
                below.add((net_low, net_high))
    paired = {net for pair in CROSSINGS for net in pair}
    remaining = set(nets)
    while remaining:
        free = [net for net in remaining if not any(high == net and low in remaining for low, high in below)]
        if not free:
            raise RuntimeError("channel constraints form a loop")
        remaining -= set(free)
    best = None
    for order in itertools.permutations(nets):
        position = {net: index for index, net in enumerate(order)}
        if not all(position[low] < position[high] for low, high in below):
            continue

        # a crossing may span one track of a net that crosses nothing, and crossings must not overlap
        spans = []
        for first, second in CROSSINGS:
            low, high = sorted((position[first], position[second]))
            if high - low > 2 or (high - low == 2 and order[low + 1] in paired):
                break
            spans.append((low, high))
        else:
            # keep each outer crossing's met3 run clear of the next inner crossing's met3 riser
            ordered = sorted(CROSSINGS, key=lambda pair: CROSSINGS[pair][0])
            if any(min(position[net] for net in inner) - 1 <= position[outer[1]] <= max(position[net] for net in inner) + 1
                   for inner, outer in zip(ordered, ordered[1:])):
                continue
            spans.sort()
            if all(spans[index][1] < spans[index + 1][0] for index in range(len(spans) - 1)):
                # keep the clock and the partner away from the latch's inner nodes
                cost = sum(QUIET.get(frozenset(pair), 0) for pair in zip(order, order[1:]))
                if best is None or cost < best[0]:
                    best = (cost, list(order))
    if best is not None:
        return best[1]
    raise RuntimeError("the channel cannot be ordered")


def draw_latch_half(half, p_gaps, p_shift, p_bottom, well_tap_y):
    """Draw the left half of the latch about x = 0, with its channel."""
    n_gaps = [LATCH_GAP] * (len(LATCH_N) - 1)
    _, n_width = string_terminals(LATCH_N, 0.0, n_gaps)
    _, p_width = string_terminals(LATCH_P, 0.0, p_gaps)
    lower, n_boxes = latch_terminals(half, LATCH_N, "n", -CENTRE_GAP / 2 - n_width, N_TOP, "n", n_gaps)
    upper, p_boxes = latch_terminals(half, LATCH_P, "p", -CENTRE_GAP / 2 - p_shift - p_width, p_bottom, "p", p_gaps, well_tap_y)

    # input pair gates drop to the met3 lines below the band
    rising, input_gates = [], []
    for net, x_point, y_point in lower:
        if net in ("pp", "pn"):
            kit.via1(half, x_point, y_point)
            rect(half, "met2", x_point - 0.07, PP_Y - 0.185, x_point + 0.07, y_point)
            input_gates.append(x_point)
        else:
            rising.append((net, x_point, y_point))

    order = order_tracks(rising, upper)
    track_y = {net: TRACK_BOTTOM + index * TRACK_PITCH for index, net in enumerate(order)}
    span, landed = {}, {}
    for net, x_point, y_point in rising + upper:
        y = track_y[net]
        kit.via1_narrow(half, x_point, y_point)
        rect(half, "met2", x_point - 0.07, min(y, y_point), x_point + 0.07, max(y, y_point))

        # lines of one net closer than a via pitch share one via on the track
        near = [x for x in landed.setdefault(net, []) if abs(x - x_point) < 0.5]
        if near:
            rect(half, "met2", min(near[0], x_point) - 0.07, y - 0.16, max(near[0], x_point) + 0.07, y + 0.16)
        else:
            kit.via1_narrow(half, x_point, y)
            landed[net].append(x_point)
        low, high = span.get(net, (x_point, x_point))
        span[net] = (min(low, x_point), max(high, x_point))

    # tracks: centre nets meet their mirror image, crossing nets stop where their crossing starts
    ends = {net: 0.0 for net in CENTRE_NETS}
    for (first, second), (near_x, far_x) in CROSSINGS.items():
        ends[first], ends[second] = -near_x - 0.13, -far_x - 0.13
    for net, (low, high) in span.items():
        rect(half, "met1", low - 0.13, track_y[net] - 0.085, ends.get(net, high) + 0.13, track_y[net] + 0.085)
    return {
        "order": order, "track_y": track_y, "span": span, "input_gates": input_gates,
        "n_width": n_width, "p_width": p_width,
        "n_bottom": min(box[1] for box in n_boxes),
    }


def draw_crossing(top, centre, y_first, y_second, near_x, far_x):
    """Swap two tracks at the centre line: the first net jogs in met2, the second in met3."""
    kit.via1(top, centre - near_x, y_first)
    kit.via1(top, centre - near_x, y_second)
    rect(top, "met2", centre - near_x - 0.07, min(y_first, y_second), centre - near_x + 0.07, max(y_first, y_second))
    rect(top, "met1", centre - near_x - 0.16, y_second - 0.085, centre + far_x, y_second + 0.085)

    kit.via1(top, centre - far_x, y_second)
    kit.via2(top, centre - far_x, y_second)
    kit.via1(top, centre + near_x, y_first)
    kit.via2(top, centre + near_x, y_first)
    rect(top, "met3", centre - far_x - 0.15, y_second - 0.15, centre + near_x + 0.15, y_second + 0.15)
    rect(top, "met3", centre + near_x - 0.25, min(y_first, y_second) - 0.25, centre + near_x + 0.25, max(y_first, y_second) + 0.25)


def check_mirror():
    """The right half is drawn as a mirror image, so every device must equal its partner."""
    for left, right in MIRROR_DEVICES.items():
        if DEVICES[left] != DEVICES[right]:
            raise ValueError(f"{left} and {right} must be equal, because the latch is drawn mirrored")


def build(path):
    library = gdstk.Library("nwf_comparator")
    top = library.new_cell("nwf_comparator")

    # loads on the left
    x = 0.4
    track_count = len({net for string in LATCH_N + LATCH_P for net in string[0::2] if net not in INTERNAL | {"vssa", "vdda"}}
                      | {item[0] for string in LATCH_N + LATCH_P for item in string[1::2]} - {"pp", "pn"})
    p_contact = TRACK_BOTTOM + (track_count - 1) * TRACK_PITCH + 0.16 + 0.14 + 0.175
    p_bottom = p_contact + P_CONTACT_OFFSET
    p_top = p_bottom + max(finger_width(item[1]) for string in LATCH_P for item in string[1::2])
    well_tap = (p_top + 0.3, p_top + 0.71)
    rail_vdda_y = (well_tap[0] - 0.06, well_tap[1] + 0.04)
    load_points, load_right = draw_resistors(top, x, rail_vdda_y)

    # input pairs, pair A in one column and pair B in the next
    quad_left = load_right + 2.4
    finger = finger_width("xmia")
    column_a = draw_quad_column(
        top, quad_left,
        {"pair": ["xmia", "xmra"], "tail": "xmta", "hold": "hp", "caps": ["xcnsp", "xcnxp"]},
        {"outer": "pn", "inner": "pp", "source": "sa", "left": "pn", "right": "pp"}, "left")
    column_b = draw_quad_column(
        top, quad_left + finger + 2 * CONTACT_OFFSET + QUAD_GAP,
        {"pair": ["xmib", "xmrb"], "tail": "xmtb", "hold": "hn", "caps": ["xcnsn", "xcnxn"]},
        {"outer": "pp", "inner": "pn", "source": "sb", "left": "pp", "right": "pn"}, "right")
    pre_a, pre_b = column_a["pre"], column_b["pre"]
    pre_line = rect(top, "met1", pre_a[0], pre_a[1], pre_b[2], pre_a[3])

    # latch: left half drawn once, right half as its mirror image
    check_mirror()
    channel_lower, n_width = string_terminals(LATCH_N, 0.0, [LATCH_GAP] * (len(LATCH_N) - 1))
    channel_lower = [(net, x - CENTRE_GAP / 2 - n_width, y) for net, x, y in channel_lower]
    p_gaps, p_width, p_shift = spread_gaps(channel_lower)
    p_width += p_shift
    centre = column_b["right"] + 1.5 + max(n_width, p_width) + CENTRE_GAP / 2
    half = gdstk.Cell("latch_half")
    latch = draw_latch_half(half, p_gaps, p_shift, p_bottom, sum(well_tap) / 2)
    for polygon in half.polygons:
        left = polygon.copy()
        left.translate(centre, 0)
        right = polygon.copy()
        right.mirror((0, 0), (0, 1))
        right.translate(centre, 0)
        top.add(left, right)
    track_y, order = latch["track_y"], latch["order"]
    if min(track_y[net] for pair in CROSSINGS for net in pair) - 0.25 < PN_Y + 0.15 + 0.3:
        raise RuntimeError("a track crossing would meet the pn line in met3")
    for (first, second), (near_x, far_x) in CROSSINGS.items():
        draw_crossing(top, centre, track_y[first], track_y[second], near_x, far_x)

    # input pair gates on the lower met3 line, pp on the left and pn on the right
    latch_right = centre + CENTRE_GAP / 2 + max(n_width, p_width)
    for x in latch["input_gates"]:
        kit.via2(top, centre + x, PP_Y)
        kit.via2(top, centre - x, PP_Y)

    # pp and pn swap lines at the centre, so that each half sees the same line above the same nodes
    rect(top, "met3", load_points["pp"] - 0.15, PP_Y - 0.15, centre + 1.15, PP_Y + 0.15)
    rect(top, "met3", centre + 0.85, PP_Y - 0.15, centre + 1.15, PN_Y + 0.15)
    rect(top, "met3", centre + 0.85, PN_Y - 0.15, latch_right, PN_Y + 0.15)
    rect(top, "met3", load_points["pn"] - 0.15, PN_Y - 0.15, centre - 1.0, PN_Y + 0.15)
    kit.via3(top, centre - 1.0, PN_Y)
    rect(top, "met4", centre - 1.15, PP_Y - 0.15, centre - 0.85, PN_Y + 0.15)
    rect(top, "met4", centre - 1.15, PP_Y - 0.15, centre + 2.0, PP_Y + 0.15)
    kit.via3(top, centre + 2.0, PP_Y)
    rect(top, "met3", centre + 2.0, PP_Y - 0.15, latch_right, PP_Y + 0.15)

    # well over the p band, implants over each band, ties and rails
    right = latch_right + 1.2
    latch_left = centre - CENTRE_GAP / 2 - max(n_width, p_width)
    well_left, well_right = latch_left - 0.6, latch_right + 0.6
    rect(top, "nwell", well_left, p_bottom - 0.3, well_right, rail_vdda_y[1] + 0.14)
    n_half = CENTRE_GAP / 2 + n_width + 0.125
    p_half = CENTRE_GAP / 2 + p_width + 0.125
    rect(top, "nsdm", centre - n_half, latch["n_bottom"] - 0.125, centre + n_half, N_TOP + 0.125)
    rect(top, "psdm", centre - p_half, p_bottom - 0.125, centre + p_half, p_top + 0.125)
    kit.tap(top, well_left + 0.3, well_tap[0], well_right - 0.3, well_tap[1], "n")
    kit.cuts(top, "mcon", well_left + 0.4, well_tap[0] + 0.05, well_right - 0.4, well_tap[1] - 0.05, kit.CONTACT, kit.MCON_PITCH)
    kit.tap(top, 0.2, 0.04, right - 0.2, 0.45, "p")
    kit.cuts(top, "mcon", 0.3, 0.09, right - 0.3, 0.4, kit.CONTACT, kit.MCON_PITCH)
    rect(top, "met1", 0.0, RAIL_VSSA[0], right, RAIL_VSSA[1])
    rect(top, "met1", 0.0, rail_vdda_y[0], right, rail_vdda_y[1])

    # port labels on metal
    kit.label(top, "vssa", "met1", 1.0, sum(RAIL_VSSA) / 2)
    kit.label(top, "vdda", "met1", 1.0, sum(rail_vdda_y) / 2)
    kit.label(top, "hp", "met1", *column_a["hold"])
    kit.label(top, "tp", "met1", *column_a["tap"])
    kit.label(top, "hn", "met1", *column_b["hold"])
    kit.label(top, "tn", "met1", *column_b["tap"])
    kit.label(top, "pre", "met1", (pre_line[0] + pre_line[2]) / 2, (pre_line[1] + pre_line[3]) / 2)
    for net in ("lat", "q", "qb"):
        kit.label(top, net, "met1", centre + latch["span"][net][0], track_y[net])

    library.write_gds(path)
    width = right
    print(f"nwf_comparator: {width:.2f} x {rail_vdda_y[1]:.2f} um, latch centre at x = {centre:.2f} um, channel order {' '.join(order)}")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/nwf_comparator.gds")
