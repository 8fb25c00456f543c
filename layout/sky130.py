"""SKY130 drawing helpers for gdstk"""
import math

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "rpm": (86, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
}

# text and pin purposes of the routing layers
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

CONTACT = 0.17
CONTACT_PITCH = 0.34
MCON_PITCH = 0.36
SOURCE_DRAIN = 0.29


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    """Draw one rectangle on a named layer and return its snapped corners."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return (x0, y0, x1, y1)


def cuts(cell, layer, x0, y0, x1, y1, size, pitch):
    """Fill a box with a centred array of square cuts; at least one cut is drawn."""
    across = max(1, int(math.floor((x1 - x0 - size) / pitch + 1e-6)) + 1)
    up = max(1, int(math.floor((y1 - y0 - size) / pitch + 1e-6)) + 1)
    start_x = (x0 + x1) / 2 - ((across - 1) * pitch + size) / 2
    start_y = (y0 + y1) / 2 - ((up - 1) * pitch + size) / 2
    for i in range(across):
        for j in range(up):
            x = start_x + i * pitch
            y = start_y + j * pitch
            rect(cell, layer, x, y, x + size, y + size)
    return across * up


def label(cell, text, layer, x, y, pin=None):
    """Label a port on a routing layer, optionally with a pin shape under the text."""
    number, texttype = LABELS[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))
    if pin is not None:
        number, datatype = PINS[layer]
        x0, y0, x1, y1 = pin
        cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype))


# contacts and vias, each centred on (x, y)

def mcon(cell, x, y, vertical=True):
    """li to met1, with the met1 end enclosure along the given direction."""
    half = CONTACT / 2
    rect(cell, "li", x - half, y - half, x + half, y + half)
    rect(cell, "mcon", x - half, y - half, x + half, y + half)
    long_side, short_side = half + 0.06, half + 0.03
    if vertical:
        return rect(cell, "met1", x - short_side - 0.03, y - long_side - 0.03, x + short_side + 0.03, y + long_side + 0.03)
    return rect(cell, "met1", x - long_side - 0.03, y - short_side - 0.03, x + long_side + 0.03, y + short_side + 0.03)


def via1(cell, x, y):
    """met1 to met2."""
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, "met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    return rect(cell, "met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(cell, x, y):
    """met2 to met3."""
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    return rect(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via3(cell, x, y):
    """met3 to met4."""
    rect(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    return rect(cell, "met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def stack(cell, x, y, top):
    """Stack contacts from li up to the named metal at one point."""
    order = ["met1", "met2", "met3", "met4"]
    steps = [mcon, via1, via2, via3]
    shape = None
    for metal, step in zip(order, steps):
        shape = step(cell, x, y)
        if metal == top:
            return shape
    raise ValueError(f"unknown metal {top}")


def poly_contact(cell, x, y):
    """Poly pad with one licon and an li pad, centred on (x, y); keep it 0.19 um from diffusion."""
    half = CONTACT / 2
    rect(cell, "poly", x - half - 0.08, y - half - 0.05, x + half + 0.08, y + half + 0.05)
    rect(cell, "licon", x - half, y - half, x + half, y + half)
    rect(cell, "npc", x - half - 0.1, y - half - 0.1, x + half + 0.1, y + half + 0.1)
    return rect(cell, "li", x - half - 0.08, y - half, x + half + 0.08, y + half)


# devices

def mos(cell, x0, y0, w, l, nf=1, kind="n", extend_top=0.13, extend_bottom=0.13, metal=False):
    """Multi-finger MOS with vertical gates and contacted diffusion.

    The diffusion's lower left corner is at (x0, y0). Returns the x centre of every source
    and drain strip (left to right), the x extent of every gate and the diffusion's box.
    """
    pitch = l + SOURCE_DRAIN
    width = nf * l + (nf + 1) * SOURCE_DRAIN
    diffusion = rect(cell, "diff", x0, y0, x0 + width, y0 + w)
    implant = "nsdm" if kind == "n" else "psdm"
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y0 + w + 0.125)
    if kind == "p":
        rect(cell, "nwell", x0 - 0.18, y0 - 0.18, x0 + width + 0.18, y0 + w + 0.18)

    gates = []
    for finger in range(nf):
        left = x0 + SOURCE_DRAIN + finger * pitch
        rect(cell, "poly", left, y0 - extend_bottom, left + l, y0 + w + extend_top)
        gates.append((snap(left), snap(left + l)))

    strips = []
    half = CONTACT / 2
    for strip in range(nf + 1):
        x = x0 + SOURCE_DRAIN / 2 + strip * pitch
        count = max(1, int(math.floor((w - 0.12 - CONTACT) / CONTACT_PITCH + 1e-6)) + 1)
        span = (count - 1) * CONTACT_PITCH + CONTACT
        bottom = y0 + (w - span) / 2
        for j in range(count):
            y = bottom + j * CONTACT_PITCH
            rect(cell, "licon", x - half, y, x + half, y + CONTACT)
        li_bottom = min(bottom - 0.08, y0 + w / 2 - 0.25)
        li_top = max(bottom + span + 0.08, y0 + w / 2 + 0.25)
        rect(cell, "li", x - half, li_bottom, x + half, li_top)
        if metal:
            mcon_count = max(1, int(math.floor((li_top - li_bottom - CONTACT) / MCON_PITCH + 1e-6)) + 1)
            mcon_span = (mcon_count - 1) * MCON_PITCH + CONTACT
            mcon_bottom = (li_bottom + li_top) / 2 - mcon_span / 2
            for j in range(mcon_count):
                y = mcon_bottom + j * MCON_PITCH
                rect(cell, "mcon", x - half, y, x + half, y + CONTACT)
            rect(cell, "met1", x - 0.115, mcon_bottom - 0.06, x + 0.115, mcon_bottom + mcon_span + 0.06)
        strips.append(snap(x))
    return {"strips": strips, "gates": gates, "diff": diffusion, "y0": snap(y0), "y1": snap(y0 + w)}


def tap(cell, x0, y0, x1, y1, kind="p"):
    """Substrate (p) or well (n) tie with licons and li over it; returns the li box."""
    box = rect(cell, "tap", x0, y0, x1, y1)
    implant = "psdm" if kind == "p" else "nsdm"
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if kind == "n":
        rect(cell, "nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    cuts(cell, "licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, CONTACT, CONTACT_PITCH)
    if (x1 - x0) >= (y1 - y0):
        return rect(cell, "li", x0, y0 + 0.04, x1, y1 - 0.04)
    return rect(cell, "li", x0 + 0.04, y0, x1 - 0.04, y1)


def res_high_po(cell, x0, y_centre, w, l, head=2.0, dummy=False):
    """Horizontal res_high_po body of width w and length l between two contact heads.

    The body starts at x0. Returns the met1 box of the left and right head.
    """
    body_left = x0
    body_right = x0 + l
    bottom = y_centre - w / 2
    top = y_centre + w / 2

    # body, heads and marker; Magic reads l as the marker's length
    left_end = body_left - head - 0.08
    right_end = body_right + head + 0.08
    rect(cell, "poly", left_end, bottom, right_end, top)

    # A dummy keeps every implant and loses only the poly.res marker, so that Magic reads the
    # whole bar as contact head, a wire and no resistor. Its heads take square licons, because
    # the kit allows licon slots only in a marked resistor.
    if not dummy:
        rect(cell, "polyres", body_left, bottom, body_right, top)
    rect(cell, "rpm", left_end - 0.2, bottom - 0.2, right_end + 0.2, top + 0.2)
    rect(cell, "psdm", left_end - 0.11, bottom - 0.11, right_end + 0.11, top + 0.11)
    rect(cell, "npc", left_end - 0.095, bottom - 0.095, right_end + 0.095, top + 0.095)

    heads = []
    for slot_left in (body_left - head, body_right):
        slot_right = slot_left + head

        # slots of 0.19 um along the body, two on a wide body as in the kit's own heads
        rows = (top - 0.26 - 0.19, bottom + 0.26) if w >= 1.0 else (y_centre - 0.095,)
        for y in rows:
            if dummy:
                cuts(cell, "licon", slot_left, y, slot_right, y + 0.19, CONTACT, CONTACT_PITCH)
            else:
                rect(cell, "licon", slot_left, y, slot_right, y + 0.19)
        li_left, li_right = slot_left - 0.08, slot_right + 0.08
        rect(cell, "li", li_left, bottom, li_right, top)
        cuts(cell, "mcon", li_left + 0.06, bottom + 0.06, li_right - 0.06, top - 0.06, CONTACT, MCON_PITCH)
        heads.append(rect(cell, "met1", li_left + 0.025, bottom + 0.05, li_right - 0.025, top - 0.05))
    return heads


def cap_mim_m3_1(cell, x0, y0, w, l):
    """MIM capacitor of w by l on met3; returns the met3 (bottom) and met4 (top) boxes."""
    rect(cell, "capm", x0, y0, x0 + w, y0 + l)
    bottom = rect(cell, "met3", x0 - 0.14, y0 - 0.14, x0 + w + 0.14, y0 + l + 0.14)
    cuts(cell, "via3", x0 + 0.2, y0 + 0.2, x0 + w - 0.2, y0 + l - 0.2, 0.2, 0.4)
    top = rect(cell, "met4", x0, y0, x0 + w, y0 + l)
    return bottom, top


def diffusion_string(cell, x0, y0, w, lengths, kind="n", source_drain=SOURCE_DRAIN, extend_top=0.13, extend_bottom=0.13,
                     end_width=None):
    """Several gates of their own lengths on one diffusion of width w, with contacted strips.

    The two end strips can be narrower than the inner ones (end_width). Returns the same fields as mos.
    """
    widths = [source_drain] * (len(lengths) + 1)
    if end_width is not None:
        widths[0] = widths[-1] = end_width
    width = sum(lengths) + sum(widths)
    diffusion = rect(cell, "diff", x0, y0, x0 + width, y0 + w)
    implant = "nsdm" if kind == "n" else "psdm"
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y0 + w + 0.125)
    if kind == "p":
        rect(cell, "nwell", x0 - 0.18, y0 - 0.18, x0 + width + 0.18, y0 + w + 0.18)

    half = CONTACT / 2
    count = max(1, int(math.floor((w - 0.12 - CONTACT) / CONTACT_PITCH + 1e-6)) + 1)
    span = (count - 1) * CONTACT_PITCH + CONTACT
    bottom = y0 + (w - span) / 2
    strips, gates = [], []
    x = x0
    for index in range(len(lengths) + 1):
        centre = x + widths[index] / 2
        for j in range(count):
            y = bottom + j * CONTACT_PITCH
            rect(cell, "licon", centre - half, y, centre + half, y + CONTACT)
        rect(cell, "li", centre - half, min(bottom - 0.08, y0 + w / 2 - 0.25), centre + half, max(bottom + span + 0.08, y0 + w / 2 + 0.25))
        strips.append(snap(centre))
        x += widths[index]
        if index < len(lengths):
            rect(cell, "poly", x, y0 - extend_bottom, x + lengths[index], y0 + w + extend_top)
            gates.append((snap(x), snap(x + lengths[index])))
            x += lengths[index]
    return {"strips": strips, "gates": gates, "diff": diffusion, "y0": snap(y0), "y1": snap(y0 + w)}


def via1_narrow(cell, x, y):
    """met1 to met2 pad of 0.26 by 0.32 um, for vertical met2 lines at a tight pitch."""
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    return rect(cell, "met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
