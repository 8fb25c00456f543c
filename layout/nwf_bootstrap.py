#!/usr/bin/env python3
"""nwf_bootstrap layout"""
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sky130 as sky  # noqa: E402

# device sizes from spice/nwf_bootstrap.spice: kind, total width, length, fingers
DEVICES = {
    "xdly1": ("n", 0.42, 0.5, 1),
    "xdly2": ("p", 1.0, 0.5, 1),
    "xdly3": ("n", 4.0, 0.15, 1),
    "xdly4": ("p", 8.0, 0.18, 2),
    "xcpd1": ("n", 1.0, 0.15, 1),
    "xcpd2": ("p", 2.0, 0.18, 1),
    "xcpd3": ("n", 4.0, 0.15, 1),
    "xcpd4": ("p", 8.0, 0.18, 2),
    "xsw": ("n", 48.0, 0.15, 8),
    "xchg": ("p", 16.0, 0.18, 4),
    "xbot": ("n", 2.0, 0.15, 1),
    "xrst": ("n", 4.0, 0.15, 1),
    "xon": ("p", 7.0, 0.18, 2),
    "xpgn": ("n", 1.0, 0.15, 1),
    "xkick": ("n", 1.0, 0.15, 1),
    "xpgp": ("p", 2.0, 0.18, 1),
    "xlim": ("n", 32.0, 0.15, 8),
    "xoff": ("n", 8.0, 0.15, 2),
}

# MIM sizes, w by l in um
CAPACITORS = {
    "xcb": (24.0, 24.0),
    "xcmp": (4.0, 4.0),
}

TRACK = 0.32
PITCH = 0.6
PAD = 0.5
BAR = 0.27
BAR_GAP = 0.2


class Layout:
    """One cell with net-aware helpers for strips, gate bars and tracks."""

    def __init__(self, cell):
        self.cell = cell
        self.spans = {}

    def rect(self, layer, x0, y0, x1, y1):
        return sky.rect(self.cell, layer, x0, y0, x1, y1)

    def device(self, name, x0, y0, gate="bottom", pad="left", shift=0.0):
        """Draw a device with its fingers joined by a poly bar and one gate pad beyond the diffusion."""
        kind, width, length, fingers = DEVICES[name]
        finger = width / fingers
        top, bottom = (BAR_GAP + BAR, 0.13) if gate == "top" else (0.13, BAR_GAP + BAR)
        shape = sky.mos(self.cell, x0, y0, finger, length, fingers, kind, top, bottom, metal=True)
        y1 = shape["y1"]

        # join the fingers with a bar of poly and li above or below the diffusion
        if gate == "top":
            centre = sky.snap(y1 + BAR_GAP + BAR / 2)
        else:
            centre = sky.snap(y0 - BAR_GAP - BAR / 2)
        bar0, bar1 = centre - BAR / 2, centre + BAR / 2
        gates = shape["gates"]
        diff_x0, diff_x1 = shape["diff"][0], shape["diff"][2]
        pad_x = diff_x0 - 0.45 - shift if pad == "left" else diff_x1 + 0.45 + shift
        contacts = [pad_x] + [(g0 + g1) / 2 for g0, g1 in gates] if fingers > 1 else [pad_x]
        left = min(min(contacts) - 0.165, gates[0][0])
        right = max(max(contacts) + 0.165, gates[-1][1])
        self.rect("poly", left, bar0, right, bar1)
        for x in contacts:
            self.rect("licon", x - 0.085, centre - 0.085, x + 0.085, centre + 0.085)
        self.rect("li", min(contacts) - 0.165, centre - 0.085, max(contacts) + 0.165, centre + 0.085)
        self.rect("npc", min(contacts) - 0.185, centre - 0.185, max(contacts) + 0.185, centre + 0.185)
        sky.mcon(self.cell, pad_x, centre)
        shape["pad"] = (sky.snap(pad_x), sky.snap(centre))
        return shape

    def via_up(self, x, y, top):
        """Stack vias from met1 at one point up to the named metal."""
        steps = {"met2": [sky.via1], "met3": [sky.via1, sky.via2], "met4": [sky.via1, sky.via2, sky.via3]}
        for step in steps[top]:
            step(self.cell, x, y)

    def wire(self, layer, x0, y0, x1, y1, width):
        """Draw a straight wire of the given width between two points on one axis."""
        half = width / 2
        if abs(x1 - x0) < 1e-9:
            return self.rect(layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
        return self.rect(layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)

    def drop(self, net, x, y_from, y_track, width=0.23):
        """Run met1 from a strip or pad to a met2 track and put a via there."""
        self.wire("met1", x, y_from, x, y_track, width)
        sky.via1(self.cell, x, y_track)
        self.reach(net, y_track, x)

    def reach(self, net, y, x):
        """Extend the track of a net at height y to take in x."""
        low, high = self.spans.get((net, y), (x, x))
        self.spans[(net, y)] = (min(low, x), max(high, x))

    def tracks(self, rows):
        """Draw every met2 track over the span of the drops made to it."""
        for net, y in rows.items():
            if (net, y) in self.spans:
                low, high = self.spans[(net, y)]
                self.wire("met2", low, y, high, y, TRACK)

    def ptap(self, x, y):
        """Substrate tie under a met2 track, with a via up to it."""
        sky.tap(self.cell, x - 0.25, y - 0.25, x + 0.25, y + 0.25, "p")
        sky.mcon(self.cell, x, y)
        sky.via1(self.cell, x, y)


def strip_end(shape, side):
    """Return the y of a strip's met1 end inside the diffusion on one side."""
    return shape["y1"] - 0.3 if side == "top" else shape["y0"] + 0.3


def channel(bottom, nets):
    """Stack met2 tracks upwards from bottom, one net a track."""
    return {net: sky.snap(bottom + index * PITCH) for index, net in enumerate(nets)}


def draw_half(cell):
    """Draw the positive side above the centre line; the negative side is its mirror."""
    half = Layout(cell)

    # place the clocked switches in the first row, gates towards the centre line
    y1 = 2.0
    rst = half.device("xrst", 1.0, y1)
    off = half.device("xoff", rst["diff"][2] + 0.9, y1)
    lim_fingers = DEVICES["xlim"][3]
    lim_x = off["strips"][1] - sky.SOURCE_DRAIN / 2 - (lim_fingers // 2) * (DEVICES["xlim"][2] + sky.SOURCE_DRAIN)
    lim_last = lim_x + sky.SOURCE_DRAIN / 2 + lim_fingers * (DEVICES["xlim"][2] + sky.SOURCE_DRAIN)
    kick = half.device("xkick", max(off["diff"][2] + 1.15, lim_last - 0.2), y1)
    pgp = half.device("xpgp", kick["diff"][2] + 0.97, y1)
    half.rect("poly", kick["pad"][0], y1 - BAR_GAP - BAR, pgp["gates"][0][1], y1 - BAR_GAP)

    # tie the pass-gate pull-up's well to vdda
    well_top = pgp["y1"] + 1.48
    half.rect("nwell", pgp["diff"][0] - 0.18, y1 - 0.18, pgp["diff"][2] + 0.45, well_top)
    sky.tap(cell, pgp["strips"][1] - 0.215, well_top - 0.68, pgp["strips"][1] + 0.215, well_top - 0.18, "n")
    sky.mcon(cell, pgp["strips"][1], well_top - 0.43)

    # route the first channel, between the first and second rows
    c1 = channel(max(rst["y1"], off["y1"], kick["y1"], well_top) + 0.6,
                 ["vssa", "botp", "offp", "pgatep", "vdda", "vinp", "hp"])
    top = strip_end(rst, "top")
    half.drop("vssa", rst["strips"][0], top, c1["vssa"])
    half.drop("botp", rst["strips"][1], top, c1["botp"])
    for index, x in enumerate(off["strips"]):
        half.drop("offp" if index % 2 else "vssa", x, strip_end(off, "top"), c1["offp" if index % 2 else "vssa"])
    half.drop("botp", kick["strips"][0], strip_end(kick, "top"), c1["botp"])
    half.drop("pgatep", kick["strips"][1], strip_end(kick, "top"), c1["pgatep"])
    half.drop("pgatep", pgp["strips"][0], strip_end(pgp, "top"), c1["pgatep"])
    half.drop("vdda", pgp["strips"][1], strip_end(pgp, "top"), c1["vdda"])

    # tie the substrate under the ground track
    for x in ((rst["diff"][2] + off["diff"][0]) / 2, (off["diff"][2] + kick["pad"][0]) / 2):
        half.ptap(x, c1["vssa"])
        half.reach("vssa", c1["vssa"], x)

    # place the limiter, the switch and the bottom-plate switches in the second row, gates outwards
    y2 = c1["hp"] + 0.7
    lim = half.device("xlim", lim_x, y2, gate="bottom", pad="left")
    sw = half.device("xsw", lim["diff"][2] + 0.66, y2, gate="top", pad="right")
    bot = half.device("xbot", sw["diff"][2] + 1.05, y2, gate="top", pad="right")
    pgn = half.device("xpgn", bot["diff"][2] + 0.97, y2, gate="top", pad="right")

    half.drop("vdda", lim["pad"][0], lim["pad"][1], c1["vdda"], 0.29)
    for index, x in enumerate(sw["strips"]):
        net = "hp" if index % 2 else "vinp"
        half.drop(net, x, strip_end(sw, "bottom"), c1[net])
    half.drop("vinp", bot["strips"][0], strip_end(bot, "bottom"), c1["vinp"])
    half.drop("botp", bot["strips"][1], strip_end(bot, "bottom"), c1["botp"])
    half.drop("botp", pgn["strips"][0], strip_end(pgn, "bottom"), c1["botp"])
    half.drop("pgatep", pgn["strips"][1], strip_end(pgn, "bottom"), c1["pgatep"])

    # route the second channel, on the gate side of the second row
    c2 = channel(max(sw["y1"], lim["y1"]) + 0.8, ["gatep", "pgatep", "vdda"])
    for index, x in enumerate(lim["strips"]):
        if index % 2:
            half.drop("gatep", x, strip_end(lim, "top"), c2["gatep"])
        else:
            half.drop("offp", x, strip_end(lim, "bottom"), c1["offp"])
    for shape in (sw, bot, pgn):
        half.drop("gatep", shape["pad"][0], shape["pad"][1], c2["gatep"], 0.29)

    # place the boost charge and pass devices in their own well on topp
    y3 = c2["vdda"] + 1.0
    chg = half.device("xchg", 2.0, y3, gate="bottom", pad="left", shift=0.2)
    on = half.device("xon", chg["diff"][2] + 0.83, y3, gate="bottom", pad="left")
    c3 = channel(max(chg["y1"], on["y1"]) + 0.7, ["topp"])
    half.rect("nwell", chg["diff"][0] - 0.18, y3 - 0.18, on["strips"][-1] + 0.52, c3["topp"] + 0.4)
    sky.tap(cell, on["strips"][-1] - 0.215, c3["topp"] - 0.4, on["strips"][-1] + 0.215, c3["topp"], "n")
    sky.mcon(cell, on["strips"][-1], c3["topp"] - 0.2)

    half.drop("gatep", chg["pad"][0], chg["pad"][1], c2["gatep"], 0.29)
    half.drop("pgatep", on["pad"][0], on["pad"][1], c2["pgatep"], 0.29)
    for index, x in enumerate(chg["strips"]):
        if index % 2:
            half.drop("vdda", x, strip_end(chg, "bottom"), c2["vdda"])
        else:
            half.drop("topp", x, strip_end(chg, "bottom"), c3["topp"])
    for index, x in enumerate(on["strips"]):
        if index % 2:
            half.drop("gatep", x, strip_end(on, "bottom"), c2["gatep"])
        else:
            half.drop("topp", x, strip_end(on, "bottom"), c3["topp"])

    # link the channels, and strap the supplies across the centre line to the mirror
    right = pgn["pad"][0] + 0.72
    links = {"pgatep": right, "vdda": right + 0.6, "vssa": right + 1.2}
    half.drop("pgatep", links["pgatep"], c2["pgatep"], c1["pgatep"])
    half.drop("pgatep", links["pgatep"], c2["pgatep"], c2["pgatep"])
    half.drop("vdda", links["vdda"], 0.0, c1["vdda"])
    half.drop("vdda", links["vdda"], c1["vdda"], c2["vdda"])
    half.drop("vssa", links["vssa"], 0.0, c1["vssa"])

    # run the clock branches down to the centre line
    for shape in (rst, off, kick):
        half.wire("met1", shape["pad"][0], 0.0, shape["pad"][0], shape["pad"][1], 0.29)

    # place the compensation capacitor near the centre line, its bottom plate on hp
    cmp_w, cmp_l = CAPACITORS["xcmp"]
    cmp_x, cmp_y = pgp["diff"][2] + 1.14, 0.9
    sky.cap_mim_m3_1(cell, cmp_x, cmp_y, cmp_w, cmp_l)
    hp_x = sky.snap(cmp_x + cmp_w / 2)
    half.wire("met3", hp_x, cmp_y + cmp_l, hp_x, c1["hp"], PAD)
    sky.via2(cell, hp_x, c1["hp"])
    half.reach("hp", c1["hp"], hp_x)
    half.wire("met4", hp_x, 0.0, hp_x, cmp_y + 0.5, PAD)

    # place the boost capacitor beside the rows, its bottom plate (met3) on topp and its top plate on botp
    boost_w, boost_l = CAPACITORS["xcb"]
    boost_x, boost_y = links["vssa"] + 1.6, 1.0
    sky.cap_mim_m3_1(cell, boost_x, boost_y, boost_w, boost_l)
    topp_x = boost_x - 1.0
    join_y = min(c3["topp"], boost_y + boost_l - 1.0)
    half.wire("met2", topp_x, c3["topp"], topp_x, join_y, TRACK)
    sky.via2(cell, topp_x, join_y)
    half.wire("met3", topp_x, join_y, boost_x + 1.0, join_y, PAD)
    half.reach("topp", c3["topp"], topp_x)
    botp_x = links["vdda"] + 0.1
    sky.via2(cell, botp_x, c1["botp"])
    sky.via3(cell, botp_x, c1["botp"])
    half.wire("met4", botp_x, c1["botp"], boost_x + 1.0, c1["botp"], PAD)
    half.reach("botp", c1["botp"], botp_x)

    for rows in (c1, c2, c3):
        half.tracks(rows)
    return {"vinp": (half.spans[("vinp", c1["vinp"])][0], c1["vinp"]),
            "hp": (half.spans[("hp", c1["hp"])][0], c1["hp"]),
            "vdda": (links["vdda"], c2["vdda"]), "vssa": (links["vssa"], c1["vssa"]),
            "clock_x": {"hold_late": rst["pad"][0], "trkb": off["pad"][0], "trk": kick["pad"][0], "hold_comp": hp_x},
            "c1": c1}


def draw_clocks(cell, ports):
    """Draw the delayed hold clocks astride the centre line and run every clock along it."""
    centre = Layout(cell)
    gap = 1.6
    vdda_y, vssa_y = ports["c1"]["vdda"], -ports["c1"]["vssa"]
    clock_x = ports["clock_x"]

    def inverter(layout, x, n_name, p_name):
        """Place an inverter with its nfet below and its pfet above the line, drains aligned."""
        n_width, n_length, n_fingers = DEVICES[n_name][1:]
        p_length, p_fingers = DEVICES[p_name][2:]
        drain = x + sky.SOURCE_DRAIN / 2 + (n_length + sky.SOURCE_DRAIN)
        p_x = drain - sky.SOURCE_DRAIN / 2 - (p_length + sky.SOURCE_DRAIN)
        pad = min(x, p_x) - 0.45
        nfet = layout.device(n_name, x, -gap - n_width / n_fingers, gate="top", shift=x - 0.45 - pad)
        pfet = layout.device(p_name, p_x, gap, gate="bottom", shift=p_x - 0.45 - pad)

        # join the gates and the drains across the line
        layout.wire("met1", pad, nfet["pad"][1], pad, pfet["pad"][1], 0.29)
        layout.wire("met1", drain, strip_end(nfet, "top"), drain, strip_end(pfet, "bottom"), 0.23)

        # take the sources to the supply tracks
        layout.drop("vssa", nfet["strips"][0], strip_end(nfet, "bottom"), vssa_y)
        for index in range(0, p_fingers + 1, 2):
            layout.drop("vdda", pfet["strips"][index], strip_end(pfet, "top"), vdda_y)
        return {"pad": sky.snap(pad), "drain": sky.snap(drain), "left": pad - 0.2,
                "right": max(nfet["diff"][2], pfet["diff"][2]),
                "p_left": pfet["diff"][0], "p_right": pfet["diff"][2]}

    def place(layout, start):
        """Place the four inverters from start, each pad clear of the stage before."""
        x = start
        placed = []
        for n_name, p_name in (("xcpd1", "xcpd2"), ("xcpd3", "xcpd4"), ("xdly1", "xdly2"), ("xdly3", "xdly4")):
            stage = inverter(layout, x, n_name, p_name)
            placed.append(stage)
            x = stage["right"] + 1.35
        return placed

    # measure the row on scratch, then end it short of the first switch row
    trial = place(Layout(gdstk.Cell("scratch")), 0.0)
    placed = place(centre, -0.4 - trial[-1]["p_right"] - 0.18)

    # connect each first stage to its second stage along the line
    for first, second in ((placed[0], placed[1]), (placed[2], placed[3])):
        centre.wire("met1", first["drain"], 0.0, second["pad"], 0.0, 0.23)

    # feed trkb to both first stages and pass trk on to the kick and pass-gate devices
    left = placed[0]["left"] - 1.0
    centre.wire("met2", left, 0.0, clock_x["trkb"], 0.0, TRACK)
    for stage in (placed[0], placed[2]):
        sky.via1(cell, stage["pad"], 0.0)
    sky.via1(cell, clock_x["trkb"], 0.0)
    centre.wire("met3", left, 0.0, clock_x["trk"], 0.0, PAD)
    centre.via_up(clock_x["trk"], 0.0, "met3")

    # run hold_late on met1 to the reset devices and hold_comp on met4 to the compensation caps
    centre.wire("met1", placed[3]["drain"], 0.0, clock_x["hold_late"], 0.0, 0.23)
    stack_x = placed[1]["drain"]
    centre.via_up(stack_x, 0.9, "met4")
    centre.wire("met4", stack_x, 0.9, stack_x, 0.0, PAD)
    centre.wire("met4", stack_x, 0.0, clock_x["hold_comp"], 0.0, PAD)

    # tie the well and substrate, and extend the supply tracks over the inverters
    well_left = placed[0]["p_left"] - 0.18 - 1.0
    well_right = placed[3]["p_right"] + 0.18
    centre.rect("nwell", well_left, gap - 0.18, well_right, vdda_y + 0.5)
    sky.tap(cell, well_left + 0.4, vdda_y - 0.25, well_left + 0.9, vdda_y + 0.25, "n")
    sky.mcon(cell, well_left + 0.65, vdda_y)
    centre.drop("vdda", well_left + 0.65, vdda_y, vdda_y)
    centre.ptap(well_left + 0.65, vssa_y)
    centre.reach("vssa", vssa_y, 1.2)
    centre.reach("vdda", vdda_y, 1.2)
    centre.tracks({"vdda": vdda_y, "vssa": vssa_y})
    return {"trk": (left, 0.0), "trkb": (left, 0.0)}


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/nwf_bootstrap.gds")
    library = gdstk.Library("nwf_bootstrap", unit=1e-6, precision=1e-9)
    top = library.new_cell("nwf_bootstrap")

    # draw the positive half, then mirror it about the centre line
    half_cell = gdstk.Cell("half")
    ports = draw_half(half_cell)
    for polygon in half_cell.polygons:
        top.add(polygon.copy())
        mirrored = polygon.copy()
        mirrored.mirror((0, 0), (1, 0))
        top.add(mirrored)

    # draw the clock inverters and the centre-line wiring
    clocks = draw_clocks(top, ports)

    # label the ports
    sky.label(top, "trk", "met3", *clocks["trk"])
    sky.label(top, "trkb", "met2", *clocks["trkb"])
    sky.label(top, "vinp", "met2", *ports["vinp"])
    sky.label(top, "hp", "met2", *ports["hp"])
    sky.label(top, "vinn", "met2", ports["vinp"][0], -ports["vinp"][1])
    sky.label(top, "hn", "met2", ports["hp"][0], -ports["hp"][1])
    sky.label(top, "vdda", "met2", *ports["vdda"])
    sky.label(top, "vssa", "met2", *ports["vssa"])

    target.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(target)
    print(f"nwf_bootstrap: wrote {target}")


if __name__ == "__main__":
    main()
