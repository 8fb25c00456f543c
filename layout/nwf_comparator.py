"""nwf_comparator slice layout"""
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
    "xmlt": ("n", 2.0, 0.15, 1),
    "xmlp": ("n", 2.0, 0.3, 1),
    "xmln": ("n", 2.0, 0.3, 1),
    "xmcp": ("n", 2.0, 0.3, 1),
    "xmcn": ("n", 2.0, 0.3, 1),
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

# latch devices drawn mirrored: left half device and its partner on the right
MIRROR_DEVICES = {
    "xmlp": "xmln", "xmcp": "xmcn", "xmpp": "xmpn", "xmrs": "xmrr", "xmrp": "xmrn", "xmsn": "xmtn",
    "xmsp": "xmtp", "xmb1": "xmq1", "xmb2": "xmq2", "xmb3": "xmq3", "xmb4": "xmq4",
}

# floorplan (um)
RAIL_VSSA = (0.0, 0.49)
QUAD_GAP = 0.8
LOAD_GAP = 1.4
LATCH_GAP = 0.9
COLUMN_STEP = 0.27
RESISTOR_PITCH = 1.9
RESISTOR_BOTTOM = 1.9
PP_Y = 0.6
PN_Y = 2.15
CONTACT_OFFSET = 0.275


def finger_width(name):
    kind, width, length, fingers = DEVICES[name]
    return width / fingers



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


def vertical_device(top, name_list, x_left, y_bottom):
    """Place a horizontal-gate device column part; returns strip and gate centres in y."""
    kind, width, length, fingers = DEVICES[name_list[0]]
    finger = width / fingers
    for name in name_list[1:]:
        if (DEVICES[name][0], finger_width(name), DEVICES[name][2]) != (kind, finger, length):
            raise ValueError(f"{name} differs from {name_list[0]} and cannot share its diffusion")
    count = sum(DEVICES[name][3] for name in name_list)
    info = rotated(top, lambda cell: kit.mos(cell, 0, 0, finger, length, nf=count, kind=kind, extend_top=0.45, extend_bottom=0.45), x_left + finger, y_bottom)
    strips = [y_bottom + value for value in info["strips"]]
    gates = [y_bottom + (low + high) / 2 for low, high in info["gates"]]
    top_edge = y_bottom + count * length + (count + 1) * kit.SOURCE_DRAIN
    return {"strips": strips, "gates": gates, "left": x_left, "right": x_left + finger, "top": top_edge}


def dummy_gate(top, name, x_left, y_bottom):
    """Poly stripe where a one-finger device's gate would be, over no diffusion; returns its centre and top."""
    length = DEVICES[name][2]
    low = y_bottom + kit.SOURCE_DRAIN
    rect(top, "poly", x_left - 0.45, low, x_left + finger_width(name) + 0.45, low + length)
    return {"gate": low + length / 2, "top": low + length + kit.SOURCE_DRAIN}


def strip_via(top, x, y):
    """Drop from a met2 strap to a source or drain strip.

    The strips carry li only, which keeps the long parallel drain and source strips off met1.
    """
    kit.mcon(top, x, y, vertical=False)
    kit.via1(top, x, y)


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
    dummy_low = dummy_gate(top, main_names[0], x_left, tail["top"] + COLUMN_STEP)
    main = vertical_device(top, main_names, x_left, dummy_low["top"] + COLUMN_STEP)
    dummy_high = dummy_gate(top, main_names[0], x_left, main["top"] + COLUMN_STEP)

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
        strip_via(top, straps[net], y)
        ends[net].append(y)
    strip_via(top, straps["vssa"], tail["strips"][0])
    strip_via(top, straps[nets["source"]], tail["strips"][1])
    ends[nets["source"]].append(tail["strips"][1])
    kit.via1(top, straps["vssa"], sum(RAIL_VSSA) / 2)
    ends["vssa"] += [sum(RAIL_VSSA) / 2, tail["strips"][0]]
    for net, rail_y in (("pp", PP_Y), ("pn", PN_Y)):
        kit.via2(top, straps[net], rail_y)
        ends[net].append(rail_y)

    # tie the dummy gates to the vssa strap
    for dummy in (dummy_low, dummy_high):
        kit.poly_contact(top, x_left - CONTACT_OFFSET, dummy["gate"])
        rect(top, "li", x_left - CONTACT_OFFSET, dummy["gate"] - 0.085, straps["vssa"], dummy["gate"] + 0.085)
        strip_via(top, straps["vssa"], dummy["gate"])
        ends["vssa"].append(dummy["gate"])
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

        # Land the top plate's met4 on its strap just outside the 1.34 um that every other met3
        # must keep from the MIM, rather than on the met3 line, to keep pp and pn short.
        land_y = y0 - 1.65
        rect(top, "met4", x - 0.15, land_y, x + 0.15, y0 + 0.1)
        kit.via3(top, x, land_y)
        kit.via2(top, x, land_y)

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
        heads[net] = kit.res_high_po(top, body_left, y, width, length, dummy=net in ("vssa", "vdda"))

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


# latch rows (um above the vssa rail's bottom edge), placed for these finger widths and lengths
LATCH_DRAWN = {
    "xmlt": (2.0, 0.15), "xmlp": (2.0, 0.3), "xmcp": (2.0, 0.3), "xmpp": (1.0, 0.15), "xmrp": (0.5, 0.15),
    "xmrs": (0.5, 0.15), "xmsn": (0.5, 0.15), "xmsp": (1.0, 0.15), "xmb1": (2.0, 0.15), "xmb2": (2.0, 0.15),
    "xmb3": (0.5, 0.15), "xmb4": (0.5, 0.15),
}
N1_Y = 1.3
OUT_N_Y = 3.5
P1_Y = 5.1
P2_Y = 6.6
WELL_BOTTOM = 4.65
LATCH_TAP = (7.8, 8.2)
LATCH_HALF = 6.295
CORE_LEFT = -3.11
INVERTER_LEFT = -4.11
NOR_LEFT = -6.16
TAIL_CONTACT = 0.345
STACK_Y = 3.65
SR_CONTACT_Y = 3.15
Q_Y = 4.5
QB_Y = 2.9
CROSS_LOW = 4.3
CROSS_HIGH = 4.77
LAT_TOP = 7.43


def string(cell, x0, y0, names, kind, source_drain=kit.SOURCE_DRAIN, end_width=None):
    """One diffusion of several gates, each device at its schematic finger width."""
    widths = {finger_width(name) for name in names}
    if len(widths) != 1:
        raise ValueError(f"{names} share a diffusion and need one width")
    lengths = [DEVICES[name][2] for name in names]
    return kit.diffusion_string(cell, x0, y0, widths.pop(), lengths, kind=kind, source_drain=source_drain, end_width=end_width)


def gate_contact(cell, x, y, gate, metal=True):
    """Poly contact at (x, y) joined to a vertical gate, with an mcon on top if asked."""
    low, high = gate
    kit.poly_contact(cell, x, y)
    rect(cell, "poly", min(low, x - 0.165), y - 0.135, max(high, x + 0.165), y + 0.135)
    if metal:
        kit.mcon(cell, x, y)


def draw_latch_half(half, tail):
    """Left half of the StrongARM, its output inverter and one SR latch gate, about x = 0."""
    # draw the cross-coupled NMOS and the input on one diffusion, ls at its inner end
    band = string(half, CORE_LEFT, N1_Y, ["xmcp", "xmlp"], "n")
    band_top = N1_Y + finger_width("xmlp")
    setb_x, xp_x, ls_x = band["strips"]
    cross_gate, pp_gate = band["gates"]

    # stack the cross-coupled and reset PMOS above, their setb strips over the band's
    p1 = string(half, CORE_LEFT, P1_Y, ["xmpp"], "p")
    p2 = string(half, CORE_LEFT, P2_Y, ["xmrs", "xmrp"], "p")
    if p1["gates"][0][0] != cross_gate[0] or p1["strips"][1] != p2["strips"][1]:
        raise ValueError("the PMOS rows no longer line up with the band")

    # run the cross gate up to the PMOS, narrowing to its length below the PMOS row
    rect(half, "poly", cross_gate[0], band_top, cross_gate[1], P1_Y - 0.1)

    # draw the output inverter on one gate
    out_n = string(half, INVERTER_LEFT, OUT_N_Y, ["xmsn"], "n")
    out_p = string(half, INVERTER_LEFT, P1_Y, ["xmsp"], "p")
    rect(half, "poly", out_n["gates"][0][0], OUT_N_Y, out_n["gates"][0][1], P1_Y)

    # run the NOR's q and set gates through both diffusions
    sr_n = string(half, NOR_LEFT, OUT_N_Y, ["xmb4", "xmb3"], "n", source_drain=0.75, end_width=kit.SOURCE_DRAIN)
    sr_p = string(half, NOR_LEFT, P1_Y, ["xmb2", "xmb1"], "p", source_drain=0.75, end_width=kit.SOURCE_DRAIN)
    for (low, high) in sr_n["gates"]:
        rect(half, "poly", low, OUT_N_Y, high, P1_Y)

    # cover each band with its implant and the PMOS with one well
    rect(half, "nsdm", NOR_LEFT - 0.125, N1_Y - 0.125, 0.0, OUT_N_Y + 0.5 + 0.125)
    rect(half, "psdm", NOR_LEFT - 0.125, P1_Y - 0.125, 0.0, P1_Y + 2.0 + 0.125)
    rect(half, "nwell", NOR_LEFT - 0.235, WELL_BOTTOM, 0.0, LATCH_TAP[1] + 0.18)

    # tie the supply strips to the rail and the well tap
    for x, low in ((out_n["strips"][0], OUT_N_Y), (sr_n["strips"][1], OUT_N_Y)):
        rect(half, "li", x - 0.085, 0.3, x + 0.085, low + 0.25)
    for x, low in ((p1["strips"][1], P1_Y), (out_p["strips"][0], P1_Y), (sr_p["strips"][2], P1_Y)):
        rect(half, "li", x - 0.085, low + 0.25, x + 0.085, sum(LATCH_TAP) / 2)

    # drop the tail's vssa strip to the rail in met1
    kit.cuts(half, "mcon", -tail["half"] + 0.1, tail["vssa"] - 0.085, -0.05, tail["vssa"] + 0.085, kit.CONTACT, kit.MCON_PITCH)
    rect(half, "met1", -tail["half"] + 0.15, RAIL_VSSA[0], 0.0, tail["vssa"] + 0.115)

    # join ls: the band's inner strip to the tail's upper strip
    kit.mcon(half, ls_x, tail["ls"], vertical=False)
    kit.mcon(half, -0.5, tail["ls"], vertical=False)
    rect(half, "met1", ls_x, tail["ls"] - 0.085, 0.0, tail["ls"] + 0.085)

    # take the pp gate down to the met3 line
    contact_y = N1_Y - 0.35
    pp_x = (pp_gate[0] + pp_gate[1]) / 2
    gate_contact(half, pp_x, contact_y, pp_gate, metal=False)
    rect(half, "poly", pp_gate[0], contact_y, pp_gate[1], N1_Y)
    kit.stack(half, pp_x, contact_y, "met3")

    # Contact the tail gate past its end and bring lat to the centre in li, clear of the
    # tail's strips, because the band's ls bar holds met1 above the gate.
    lat_x = -tail["half"] - TAIL_CONTACT
    kit.poly_contact(half, lat_x, tail["gate"])
    rect(half, "li", lat_x - 0.085, tail["gate"], lat_x + 0.085, STACK_Y + 0.085)
    rect(half, "li", lat_x - 0.085, STACK_Y - 0.085, 0.0, STACK_Y + 0.085)
    kit.stack(half, 0.0, STACK_Y, "met3")
    rect(half, "met3", -0.15, STACK_Y, 0.0, LAT_TOP)
    kit.via1(half, 0.0, LAT_TOP)
    kit.via2(half, 0.0, LAT_TOP)

    # feed lat to both reset gates through one poly bar
    reset_left, reset_right = p2["gates"]
    lat_contact = reset_right[1] + 0.135
    rect(half, "poly", reset_left[0], P2_Y + 0.6, lat_contact + 0.165, P2_Y + 0.75)
    kit.poly_contact(half, lat_contact, LAT_TOP)
    kit.mcon(half, lat_contact, LAT_TOP, vertical=False)
    rect(half, "met1", lat_contact, LAT_TOP - 0.085, 0.0, LAT_TOP + 0.085)

    # take xp up to the reset PMOS in met3, over the cross-coupling lines
    xp_reset = p2["strips"][2]
    rect(half, "li", xp_x - 0.085, band_top - 0.2, xp_x + 0.085, STACK_Y)
    kit.stack(half, xp_x, STACK_Y, "met3")
    kit.stack(half, xp_reset, P2_Y + 0.25, "met3")
    rect(half, "met3", xp_x - 0.15, STACK_Y, xp_x + 0.15, P2_Y + 0.4)
    rect(half, "met3", xp_x - 0.15, P2_Y + 0.1, xp_reset, P2_Y + 0.4)

    # strap setb
    for y in (band_top - 0.2, P1_Y + 0.5, P2_Y + 0.25):
        kit.mcon(half, setb_x, y)
    rect(half, "met1", setb_x - 0.085, band_top - 0.2, setb_x + 0.085, P2_Y + 0.25)

    # take setb to the inverter gate
    inverter_gate = out_p["gates"][0]
    setb_y = P1_Y + 1.35
    setb_contact = inverter_gate[1] + 0.225
    gate_contact(half, setb_contact, setb_y, inverter_gate)
    rect(half, "poly", inverter_gate[0], P1_Y + 1.0, inverter_gate[1], setb_y)
    kit.via1(half, setb_contact, setb_y)
    kit.via1(half, setb_x, setb_y)
    rect(half, "met1", setb_x - 0.16, setb_y, setb_x + 0.16, P2_Y + 0.25)
    rect(half, "met2", setb_contact, setb_y - 0.07, setb_x, setb_y + 0.07)

    # take set to the NOR
    set_x = out_n["strips"][1]
    kit.mcon(half, set_x, OUT_N_Y + 0.25)
    kit.mcon(half, set_x, P1_Y + 0.5)
    rect(half, "met1", set_x - 0.085, SR_CONTACT_Y - 0.085, set_x + 0.085, P1_Y + 0.5)
    q_gate, set_gate = sr_n["gates"]
    gate_contact(half, (set_gate[0] + set_gate[1]) / 2, SR_CONTACT_Y, set_gate, metal=False)
    kit.mcon(half, (set_gate[0] + set_gate[1]) / 2, SR_CONTACT_Y, vertical=False)
    rect(half, "met1", (set_gate[0] + set_gate[1]) / 2, SR_CONTACT_Y - 0.085, set_x + 0.085, SR_CONTACT_Y + 0.085)
    rect(half, "poly", set_gate[0], SR_CONTACT_Y, set_gate[1], OUT_N_Y)

    # contact the q gate for the other half's route
    gate_contact(half, (q_gate[0] + q_gate[1]) / 2, SR_CONTACT_Y, q_gate)
    rect(half, "poly", q_gate[0], SR_CONTACT_Y, q_gate[1], OUT_N_Y)
    kit.via1(half, (q_gate[0] + q_gate[1]) / 2, SR_CONTACT_Y)

    # join the NOR output
    qb_outer, _, qb_inner = sr_n["strips"]
    for x in (qb_outer, qb_inner):
        kit.mcon(half, x, OUT_N_Y + 0.25)
    kit.mcon(half, qb_outer, P1_Y + 1.0)
    rect(half, "met1", qb_outer - 0.085, OUT_N_Y + 0.165, qb_inner, OUT_N_Y + 0.335)
    rect(half, "met1", qb_outer - 0.085, OUT_N_Y + 0.25, qb_outer + 0.085, P1_Y + 1.0)
    return {"q_gate": (q_gate[0] + q_gate[1]) / 2, "qb": qb_outer, "setb": setb_x, "cross_gate": (cross_gate[0] + cross_gate[1]) / 2}


def draw_latch(top, centre):
    """The tail on the centre line, both halves about it, then the crossings that cannot be mirrored."""
    # draw the tail as one finger across the centre line, its ls strip at the band's top edge
    width, length = finger_width("xmlt"), DEVICES["xmlt"][2]
    tail_bottom = N1_Y + finger_width("xmlp") - 2 * kit.SOURCE_DRAIN - length
    tail = vertical_device(top, ["xmlt"], centre - width / 2, tail_bottom)

    half = gdstk.Cell("latch_half")
    points = draw_latch_half(half, {"vssa": tail["strips"][0], "ls": tail["strips"][1], "gate": tail["gates"][0], "half": width / 2})
    for polygon in half.polygons:
        left = polygon.copy()
        left.translate(centre, 0)
        right = polygon.copy()
        right.mirror((0, 0), (0, 1))
        right.translate(centre, 0)
        top.add(left, right)

    # Contact the two cross-coupled gates at different heights, so that their met1 runs can
    # pass each other. This crossing and the q and qb routes are the only unmirrored wiring.
    for sign, y in ((-1, CROSS_LOW), (1, CROSS_HIGH)):
        x_gate = centre - sign * points["cross_gate"]
        x_via = x_gate - sign * 0.3
        kit.poly_contact(top, x_gate, y)
        rect(top, "li", min(x_gate, x_via), y - 0.085, max(x_gate, x_via), y + 0.085)
        kit.mcon(top, x_via, y, vertical=False)
        rect(top, "met1", x_via, y - 0.085, centre + sign * points["setb"], y + 0.085)

    # cross q in met2 and qb in met3
    q_gate, qb_x = points["q_gate"], points["qb"]
    kit.via1(top, centre - qb_x, Q_Y)
    rect(top, "met2", centre + q_gate - 0.07, SR_CONTACT_Y, centre + q_gate + 0.07, Q_Y + 0.07)
    rect(top, "met2", centre + q_gate - 0.07, Q_Y - 0.07, centre - qb_x, Q_Y + 0.07)
    kit.via1(top, centre + qb_x, 5.0)
    kit.via2(top, centre + qb_x, 5.0)
    rect(top, "met3", centre + qb_x - 0.15, QB_Y - 0.15, centre + qb_x + 0.15, 5.0)
    rect(top, "met3", centre + qb_x - 0.15, QB_Y - 0.15, centre - q_gate + 0.15, QB_Y + 0.15)
    rect(top, "met3", centre - q_gate - 0.15, QB_Y - 0.15, centre - q_gate + 0.15, SR_CONTACT_Y)
    kit.via2(top, centre - q_gate, SR_CONTACT_Y)

    # tie the well
    kit.tap(top, centre - LATCH_HALF + 0.2, LATCH_TAP[0], centre + LATCH_HALF - 0.2, LATCH_TAP[1], "n")
    kit.cuts(top, "mcon", centre - LATCH_HALF + 0.3, LATCH_TAP[0] + 0.05, centre + LATCH_HALF - 0.3, LATCH_TAP[1] - 0.05, kit.CONTACT, kit.MCON_PITCH)
    return {"lat": (centre, 5.5), "q": (centre + 2.0, Q_Y), "qb": (centre + 2.0, QB_Y)}


def check_mirror():
    """The right half is drawn as a mirror image, so every device must equal its partner."""
    for left, right in MIRROR_DEVICES.items():
        if DEVICES[left] != DEVICES[right]:
            raise ValueError(f"{left} and {right} must be equal, because the latch is drawn mirrored")
    for name, drawn in LATCH_DRAWN.items():
        if (finger_width(name), DEVICES[name][2]) != drawn:
            raise ValueError(f"{name} differs from the {drawn[0]} by {drawn[1]} um finger the latch rows are placed for")


def build(path):
    library = gdstk.Library("nwf_comparator")
    top = library.new_cell("nwf_comparator")
    check_mirror()

    # draw the loads on the left
    rail_vdda_y = (8.9, 9.4)
    load_points, load_right = draw_resistors(top, 0.4, rail_vdda_y)

    # draw pair A in one column and pair B in the next
    quad_left = load_right + LOAD_GAP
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

    # place the latch right of the pairs
    centre = column_b["right"] + LATCH_GAP + LATCH_HALF
    ports = draw_latch(top, centre)

    # pp and pn swap lines at the centre, so that each half sees its own input on the lower line
    rect(top, "met3", load_points["pp"] - 0.15, PP_Y - 0.15, centre + 0.15, PP_Y + 0.15)
    rect(top, "met3", centre - 0.15, PP_Y - 0.15, centre + 0.15, PN_Y + 0.15)
    rect(top, "met3", centre - 0.15, PN_Y - 0.15, centre + LATCH_HALF, PN_Y + 0.15)
    rect(top, "met3", load_points["pn"] - 0.15, PN_Y - 0.15, centre - 0.75, PN_Y + 0.15)
    kit.via3(top, centre - 0.75, PN_Y)
    rect(top, "met4", centre - 0.9, PP_Y - 0.15, centre - 0.6, PN_Y + 0.15)
    rect(top, "met4", centre - 0.9, PP_Y - 0.15, centre + 0.9, PP_Y + 0.15)
    kit.via3(top, centre + 0.75, PP_Y)
    rect(top, "met3", centre + 0.5, PP_Y - 0.15, centre + LATCH_HALF, PP_Y + 0.15)

    # tie the substrate and run both rails, the vdda rail down over the latch's well tap
    right = centre + LATCH_HALF + 0.4
    kit.tap(top, 0.2, 0.04, right - 0.2, 0.45, "p")
    kit.cuts(top, "mcon", 0.3, 0.09, right - 0.3, 0.4, kit.CONTACT, kit.MCON_PITCH)
    rect(top, "met1", 0.0, RAIL_VSSA[0], right, RAIL_VSSA[1])
    rect(top, "met1", 0.0, rail_vdda_y[0], right, rail_vdda_y[1])
    rect(top, "met1", centre - LATCH_HALF + 0.2, LATCH_TAP[0] - 0.05, centre + LATCH_HALF - 0.2, rail_vdda_y[1])

    # label the ports on metal
    kit.label(top, "vssa", "met1", 1.0, sum(RAIL_VSSA) / 2)
    kit.label(top, "vdda", "met1", 1.0, sum(rail_vdda_y) / 2)
    kit.label(top, "hp", "met1", *column_a["hold"])
    kit.label(top, "tp", "met1", *column_a["tap"])
    kit.label(top, "hn", "met1", *column_b["hold"])
    kit.label(top, "tn", "met1", *column_b["tap"])
    kit.label(top, "pre", "met1", (pre_line[0] + pre_line[2]) / 2, (pre_line[1] + pre_line[3]) / 2)
    kit.label(top, "lat", "met3", *ports["lat"])
    kit.label(top, "q", "met2", *ports["q"])
    kit.label(top, "qb", "met3", *ports["qb"])

    library.write_gds(path)
    print(f"nwf_comparator: {right:.2f} x {rail_vdda_y[1]:.2f} um, latch centre at x = {centre:.2f} um")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/nwf_comparator.gds")
