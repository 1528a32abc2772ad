"""Device and wiring helpers that every block's layout script shares, drawn from layers (the kit's
KLayout PCell library does not load here), and the one Layout that they all draw into."""

import math
import os

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "via4": (71, 44), "met5": (72, 20), "cap2m": (97, 44),
    "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
LABEL_PURPOSE = 5
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# cut between METALS[i] and METALS[i + 1]: layer, size, space, and the enclosure
# that both metals need on every side and on the two ends of a stack's long axis
CUTS = [("mcon", 0.17, 0.19, 0.03, 0.06), ("via", 0.15, 0.17, 0.055, 0.085),
        ("via2", 0.2, 0.2, 0.065, 0.085), ("via3", 0.2, 0.2, 0.065, 0.09), ("via4", 0.8, 0.8, 0.31, 0.31)]
MIN_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}
MIN_AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24, "met5": 4.0}

layout = db.Layout()
layout.dbu = 0.001


def nm(value):
    result = round(value * 1000)
    if result % 5:
        raise ValueError(f"{value} um is off the 5 nm grid")
    return result


def snap(value):
    return math.floor(round(value * 1000) / 5) * 5 / 1000


def layer(name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def rect(cell, name, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    cell.shapes(layer(name)).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))
    return (x0, y0, x1, y1)


def wire(cell, name, points, width):
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError("wires are manhattan")
        rect(cell, name, min(xa, xb) - half, min(ya, yb) - half,
             max(xa, xb) + half, max(ya, yb) + half)


def label(cell, name, x, y, text):
    cell.shapes(layer(name, LABEL_PURPOSE)).insert(db.Text(text, db.Trans(nm(snap(x)), nm(snap(y)))))


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def span(low, high, size, space, margin):
    """Cut positions that fit in [low, high] with margin at both ends, centred."""
    room = high - low - 2 * margin - size
    if room < -1e-9:
        return []
    count = int(math.floor(room / (size + space) + 1e-9)) + 1
    start = low + margin + snap((room - (count - 1) * (size + space)) / 2)
    return [start + i * (size + space) for i in range(count)]


def cuts(cell, name, box, size, space, margin_x, margin_y=None):
    margin_y = margin_x if margin_y is None else margin_y
    xs = span(box[0], box[2], size, space, margin_x)
    ys = span(box[1], box[3], size, space, margin_y)
    if not xs or not ys:
        raise ValueError(f"no {name} fits in {box}")
    for x in xs:
        for y in ys:
            rect(cell, name, x, y, x + size, y + size)
    return xs, ys


def pad(cell, name, box):
    """A metal rectangle grown to its layer's minimum width and area."""
    x0, y0, x1, y1 = box
    while x1 - x0 < MIN_WIDTH[name] - 1e-9:
        x0, x1 = x0 - 0.005, x1 + 0.005
    while y1 - y0 < MIN_WIDTH[name] - 1e-9:
        y0, y1 = y0 - 0.005, y1 + 0.005
    while (x1 - x0) * (y1 - y0) < MIN_AREA[name] + 1e-6:
        x0, y0, x1, y1 = x0 - 0.005, y0 - 0.005, x1 + 0.005, y1 + 0.005
    return rect(cell, name, x0, y0, x1, y1)


def via_stack(cell, box, bottom, top):
    """Cuts and pads from metal `bottom` up to metal `top` (li, met1 .. met5) over box."""
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high + 1):
        pad(cell, METALS[level], box)
    along_x = box[2] - box[0] >= box[3] - box[1]
    for level in range(low, high):
        name, size, space, side, end = CUTS[level]
        cuts(cell, name, box, size, space, *((end, side) if along_x else (side, end)))
    return box


def mos(cell, kind, x, y, w, l, nf=1, contact_width=0.17):
    """nfet_01v8 ('n') or pfet_01v8 ('p') with nf fingers on one diffusion.

    (x, y) is the diffusion's lower left corner; the fingers run up, and a
    poly bar above the diffusion joins their gates. Source and drain columns
    alternate from the left, each on met1 over the diffusion's height.
    Neighbouring devices closer than 0.63 um need one implant drawn over
    them all, because their own implants would sit under 0.38 um apart.
    A contact_width of 0.53 puts two licon and two mcon columns in every
    source and drain, for switches whose contact resistance matters.
    """
    contact = 0.17
    gap = 0.06 + contact_width + 0.06
    pitch = l + gap
    x1 = x + nf * l + (nf + 1) * gap
    top = y + w
    rect(cell, "diff", x, y, x1, top)
    rect(cell, "nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x1 + 0.125, top + 0.125)
    if kind == "p":
        rect(cell, "nwell", x - 0.18, y - 0.18, x1 + 0.18, top + 0.18)

    columns = []
    for i in range(nf + 1):
        cx = x + i * pitch + 0.06
        _, ys = cuts(cell, "licon", (cx, y, cx + contact_width, top), contact, contact, 0, 0.06)
        li = rect(cell, "li", cx, ys[0] - 0.08, cx + contact_width, ys[-1] + contact + 0.08)
        cuts(cell, "mcon", (cx, max(li[1], y + 0.06), cx + contact_width, min(li[3], top - 0.06)),
             contact, 0.19, 0, 0)
        columns.append(rect(cell, "met1", cx - 0.045, y, cx + contact_width + 0.045, top))

    gates = [x + gap + i * pitch for i in range(nf)]
    for gx in gates:
        rect(cell, "poly", gx, y - 0.13, gx + l, top + 0.155)
    bar_x0, bar_x1 = gates[0], gates[-1] + l
    if bar_x1 - bar_x0 < 0.4:
        middle = (bar_x0 + bar_x1) / 2
        bar_x0, bar_x1 = snap(middle - 0.2), snap(middle - 0.2) + 0.4
    rect(cell, "poly", bar_x0, top + 0.155, bar_x1, top + 0.485)
    xs, _ = cuts(cell, "licon", (bar_x0, top + 0.235, bar_x1, top + 0.405), contact, contact, 0.06, 0)
    rect(cell, "npc", xs[0] - 0.1, top + 0.135, xs[-1] + contact + 0.1, top + 0.505)
    li = rect(cell, "li", xs[0] - 0.085, top + 0.235, xs[-1] + contact + 0.085, top + 0.405)
    mx, _ = cuts(cell, "mcon", li, contact, 0.19, 0, 0)
    gate = rect(cell, "met1", mx[0] - 0.06, top + 0.175, mx[-1] + contact + 0.06, top + 0.465)
    # ring: the closest inner edge of a tap ring around this device alone
    return {"sd": columns, "gate": gate, "box": (x, y, x1, top),
            "ring": (x - 0.34, y - 0.34, x1 + 0.34, top + 0.65)}


def tap_strip(cell, kind, box):
    """Substrate ('p') or n-well ('n') tap with licon, li, mcon and met1 over its length."""
    x0, y0, x1, y1 = box
    rect(cell, "tap", *box)
    rect(cell, "psdm" if kind == "p" else "nsdm", *grow(box, 0.125))
    along_x = x1 - x0 >= y1 - y0
    margins = (0.12, 0.06) if along_x else (0.06, 0.12)
    cuts(cell, "licon", box, 0.17, 0.17, *margins)
    rect(cell, "li", *box)
    cuts(cell, "mcon", box, 0.17, 0.19, *margins)
    rect(cell, "met1", *box)
    if kind == "n":
        rect(cell, "nwell", *grow(box, 0.18))


def ring(cell, kind, box, width=0.29):
    """A tap ring whose inner edge is box; an n ring also fills its inside with n-well."""
    x0, y0, x1, y1 = box
    tap_strip(cell, kind, (x0 - width, y0 - width, x1 + width, y0))
    tap_strip(cell, kind, (x0 - width, y1, x1 + width, y1 + width))
    for side_x0, side_x1 in ((x0 - width, x0), (x1, x1 + width)):
        rect(cell, "tap", side_x0, y0, side_x1, y1)
        rect(cell, "li", side_x0, y0, side_x1, y1)
        rect(cell, "met1", side_x0, y0, side_x1, y1)
        # keep the side's cuts a cut space clear of the corner strips' own
        clear = (side_x0, y0 + 0.11, side_x1, y1 - 0.11)
        cuts(cell, "licon", clear, 0.17, 0.17, 0.06, 0.12)
        cuts(cell, "mcon", clear, 0.17, 0.19, 0.06, 0.12)
    implant = "psdm" if kind == "p" else "nsdm"
    outer = grow(box, width)
    for x_low, x_high in ((outer[0] - 0.125, x0 + 0.125), (x1 - 0.125, outer[2] + 0.125)):
        rect(cell, implant, x_low, outer[1] - 0.125, x_high, outer[3] + 0.125)
    if kind == "n":
        rect(cell, "nwell", *grow(outer, 0.18))
    return outer


def res_high_po(cell, x, y, w, l):
    """res_high_po strip; (x, y) is the body's lower left corner, heads above and below.

    Returns the met1 of the bottom and top heads and the closest inner edge
    of a guard ring. The rpm and psdm drawn here are each strip's own; an
    array merges them, and psdm drawn over the whole guard ring keeps the
    ring's own implant from landing just short of the strips'.
    """
    head = 2.08
    rect(cell, "poly", x, y - head, x + w, y + l + head)
    rect(cell, "polyres", x, y, x + w, y + l)
    rect(cell, "npc", x - 0.095, y - head - 0.095, x + w + 0.095, y + l + head + 0.095)
    rect(cell, "rpm", x - 0.46, y - head - 0.2, x + w + 0.46, y + l + head + 0.2)
    rect(cell, "psdm", x - 0.46, y - head - 0.2, x + w + 0.46, y + l + head + 0.2)
    slots = span(x, x + w, 0.19, 0.52, 0.08)
    heads = []
    for low, high in ((y - head, y + 0.08), (y + l - 0.08, y + l + head)):
        end = y - 2.0 if low < y else y + l
        for sx in slots:
            rect(cell, "licon", sx, end, sx + 0.19, end + 2.0)
        li = rect(cell, "li", x, low, x + w, high)
        cuts(cell, "mcon", (x, low + 0.09, x + w, high - 0.1), 0.17, 0.19, 0, 0)
        middle = x + snap(w / 2)
        half = max(0.16, snap(w / 2 - 0.015))
        heads.append(rect(cell, "met1", middle - half, low + 0.025, middle + half, high - 0.03))
    return {"bottom": heads[0], "top": heads[1],
            "ring": (x - 0.48, y - head - 0.48, x + w + 0.48, y + l + head + 0.48)}


def cap_mim(cell, x, y, w, l):
    """cap_mim_m3_1 of w by l; (x, y) is the capm's lower left corner.

    The top plate (capm, first terminal) is reached on met4 over it, the
    bottom plate on the met3 that surrounds it.
    """
    rect(cell, "capm", x, y, x + w, y + l)
    plate = rect(cell, "met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    top = rect(cell, "met4", x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    cuts(cell, "via3", (x, y, x + w, y + l), 0.2, 0.6, 0.3)
    return {"top": top, "bottom": plate}


def cap_mim2(cell, x, y, w, l):
    """cap_mim_m3_2 of w by l; (x, y) is the cap2m's lower left corner.

    The second MIM, between met4 and met5: its bottom plate is the met4 that
    surrounds the cap2m by 0.4 um, its top plate (first terminal) the met5 over
    it. Unlike capm, the kit's rules allow any layer under it, so it may cover
    devices and resistor arrays; the plate that faces them is the met4 one.
    Reach the top plate on met5 and drop to met4 at least 1 um off the cap2m.
    """
    rect(cell, "cap2m", x, y, x + w, y + l)
    plate = rect(cell, "met4", x - 0.4, y - 0.4, x + w + 0.4, y + l + 0.4)
    top = rect(cell, "met5", x + 0.08, y + 0.08, x + w - 0.08, y + l - 0.08)
    cuts(cell, "via4", (x, y, x + w, y + l), 0.8, 0.8, 0.4)
    return {"top": top, "bottom": plate}


def strap(cell, device, columns, y0, y1, layer_top="met2"):
    """Join some of a device's source/drain columns on met2 between y0 and y1.

    A column is stretched on met1 when the strap lies beyond the diffusion.
    """
    boxes = [device["sd"][i] for i in columns]
    for box in boxes:
        rect(cell, "met1", box[0], min(box[1], y0), box[2], max(box[3], y1))
        via_stack(cell, (box[0], y0, box[2], y1), "met1", layer_top)
    return rect(cell, layer_top, boxes[0][0], y0, boxes[-1][2], y1)


def ports_of(cell):
    """Port name and position of each met3 label of a block."""
    found = {}
    for shape in cell.shapes(layer("met3", LABEL_PURPOSE)).each():
        text = shape.text
        found[text.string] = (text.x / 1000, text.y / 1000)
    return found


def write(cell, folder):
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(os.path.join(folder, cell.name + ".gds"), options)
