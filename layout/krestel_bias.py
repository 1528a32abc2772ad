import math
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
LABEL_PURPOSE = 5
METALS = ["li", "met1", "met2", "met3", "met4"]

# cut between METALS[i] and METALS[i + 1]: layer, size, space, and the enclosure
# that both metals need on every side and on the two ends of a stack's long axis
CUTS = [("mcon", 0.17, 0.19, 0.03, 0.06), ("via", 0.15, 0.17, 0.055, 0.085),
        ("via2", 0.2, 0.2, 0.065, 0.085), ("via3", 0.2, 0.2, 0.065, 0.09)]
MIN_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}
MIN_AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}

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
    """Cuts and pads from metal `bottom` up to metal `top` (li, met1 .. met4) over box."""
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


def strap(cell, device, columns, y0, y1, layer_top="met2"):
    """Join some of a device's source/drain columns on met2 between y0 and y1.

    A column is stretched on met1 when the strap lies beyond the diffusion.
    """
    boxes = [device["sd"][i] for i in columns]
    for box in boxes:
        rect(cell, "met1", box[0], min(box[1], y0), box[2], max(box[3], y1))
        via_stack(cell, (box[0], y0, box[2], y1), "met1", layer_top)
    return rect(cell, layer_top, boxes[0][0], y0, boxes[-1][2], y1)


def draw_core():
    cell = layout.create_cell("krestel_core")

    # divider array: 2 dummies, 64 strips in A B B A order, 2 dummies
    pitch, strip_w, strip_l = 0.83, 0.35, 250
    count = 68
    first_x, body_y = 0.29 + 0.48, 0.29 + 0.48 + 2.08
    strips = [res_high_po(cell, first_x + i * pitch, body_y, strip_w, strip_l) for i in range(count)]
    array_ring = ring(cell, "p", (first_x - 0.48, body_y - 2.56,
                                  first_x + (count - 1) * pitch + strip_w + 0.48, body_y + strip_l + 2.56))
    rect(cell, "psdm", *grow(array_ring, 0.125))
    rect(cell, "rpm", first_x - 0.46, body_y - 2.28, first_x + (count - 1) * pitch + strip_w + 0.46,
         body_y + strip_l + 2.28)

    def head(k, end):
        return strips[k + 2][end]

    def bridge(k, end):
        a, b = head(k, end), head(k + 1, end)
        return rect(cell, "met1", a[0], a[1], b[2], b[3])

    def jump(k, end):
        a, b = head(k, end), head(k + 3, end)
        via_stack(cell, a, "met1", "met2")
        via_stack(cell, b, "met1", "met2")
        return rect(cell, "met2", a[0], a[1], b[2], b[3])

    # serpentines: divider a takes k = 0, 3, 4, 7, 8 .. and divider b k = 1, 2, 5, 6 ..,
    # so each end alternates met1 bridges of neighbours with met2 jumps over two strips.
    # ga is a's 11th link (bottom jump k 20 to 23), gb b's 2nd (top jump k 2 to 5).
    for j in range(31):
        if j % 2:
            bridge(2 * j + 1, "top")
            jump(2 * j, "top")
        else:
            jump(2 * j, "bottom")
            bridge(2 * j + 1, "bottom")
    x_node = bridge(0, "top")
    tap_node = bridge(62, "top")

    # dummies tied to the ring at both heads
    inner = grow(array_ring, -0.29)
    for end in ("bottom", "top"):
        left, right = strips[1][end], strips[count - 2][end]
        rect(cell, "met1", inner[0], left[1], left[2], left[3])
        rect(cell, "met1", right[0], right[1], inner[2], right[3])

    def strip_x(i):
        return first_x + i * pitch

    # mim field right of the ga channel: cgb's halves under the row, cga below them on their x plate,
    # the dampers beside cga on a vss plate of their own. Keep every capm off the array: the kit's
    # capm.10 allows no poly, li or met1 edge under a capm, and the deck that signoff runs does not check it
    top_edge = array_ring[3] + 4.3
    row_y = top_edge - 18.0
    column_x, cga_side = 62.5, 24
    cgb_w, cgb_l = 63, 56
    cgb_high = cap_mim(cell, column_x, row_y - 3.0 - cgb_l, cgb_w, cgb_l)
    cgb_low = cap_mim(cell, column_x, row_y - 4.0 - 2 * cgb_l, cgb_w, cgb_l)
    cga = cap_mim(cell, column_x, row_y - 5.0 - 2 * cgb_l - cga_side, cga_side, cga_side)
    damper_x = column_x + cga_side + 2.0
    cd2 = cap_mim(cell, damper_x, 1.5, 40, 50)
    cd1 = cap_mim(cell, damper_x, 52.5, 40, 50)
    right_edge = cd1["bottom"][2]

    # shared plates: met3 across the gaps between capms on one net
    for below, above in ((cga, cgb_low), (cgb_low, cgb_high), (cd2, cd1)):
        rect(cell, "met3", min(below["bottom"][0], above["bottom"][0]), below["bottom"][3] - 0.2,
             max(below["bottom"][2], above["bottom"][2]), above["bottom"][1] + 0.2)
    rect(cell, "met4", cgb_low["top"][0], cgb_low["top"][3] - 0.5, cgb_low["top"][0] + 2.0, cgb_high["top"][1] + 0.5)

    # ma and mb: d b b a b b d, each its own diffusion
    row_x, unit_pitch = 64.0, 5.18
    units = [mos(cell, "n", row_x + d * unit_pitch, row_y, 10, 4) for d in range(7)]
    dummy_l, b1, b2, ma, b3, b4, dummy_r = units
    rect(cell, "nsdm", row_x - 0.125, row_y - 0.125, units[-1]["box"][2] + 0.125, row_y + 10.125)
    row_inner = (units[0]["ring"][0], units[0]["ring"][1], units[-1]["ring"][2], units[0]["ring"][3])
    ring(cell, "p", row_inner)

    rect(cell, "met1", row_inner[0], row_y + 8.0, dummy_l["sd"][1][2], row_y + 8.5)
    rect(cell, "met1", dummy_r["sd"][0][0], row_y + 8.0, row_inner[2], row_y + 8.5)
    for dummy in (dummy_l, dummy_r):
        middle = (dummy["gate"][0] + dummy["gate"][2]) / 2
        rect(cell, "met1", middle - 0.25, dummy["gate"][1], middle + 0.25, row_inner[3])

    def tie(columns, y0, y1, x0, x1):
        for column in columns:
            via_stack(cell, (column[0], y0, column[2], y1), "met1", "met2")
        return rect(cell, "met2", x0, y0, x1, y1)

    # source and drain tracks, mirrored about ma; each pair of b units shares
    # its facing drains so that vp's met1 borders only vp and gb, because
    # every femtofarad from vp to ground costs supply rejection
    vp_cols = [b1["sd"][1], b2["sd"][0], b3["sd"][1], b4["sd"][0]]
    sb_cols = [b1["sd"][0], b2["sd"][1], b3["sd"][0], b4["sd"][1]]
    tie(vp_cols, row_y + 1.0, row_y + 1.32, vp_cols[0][0], 101.5)
    tie(sb_cols, row_y + 2.5, row_y + 2.82, sb_cols[0][0], 103.5)
    tie([dummy_l["sd"][0], dummy_l["sd"][1], ma["sd"][0]], row_y + 4.0, row_y + 4.5, array_ring[2] - 0.29,
        ma["sd"][0][2])
    via_stack(cell, (array_ring[2] - 0.29, row_y + 4.0, array_ring[2], row_y + 4.5), "met1", "met2")
    tie([ma["sd"][1]], row_y + 5.5, row_y + 6.0, ma["sd"][1][0], right_edge)

    # gate stubs: gb on met4 above the row, ga on met3
    def stub(device, height, top):
        middle = (device["gate"][0] + device["gate"][2]) / 2
        box = (middle - 0.3, device["gate"][1], middle + 0.3, device["gate"][3])
        via_stack(cell, box, "met1", "met2")
        rect(cell, "met2", box[0], box[1], box[2], height)
        return via_stack(cell, (box[0], height - 0.5, box[2], height), "met2", top)

    gb_stubs = [stub(device, top_edge - 3.3, "met4") for device in (b1, b2, b3, b4)]
    ga_stub = stub(ma, top_edge - 5.5, "met3")

    # x: array top to the right-hand met4 drop, ma's drain, the gate caps' met3 and the dampers' capm
    via_stack(cell, x_node, "met1", "met4")
    rect(cell, "met4", x_node[0], x_node[1], x_node[2], top_edge)
    rect(cell, "met4", x_node[0], top_edge - 2.4, right_edge, top_edge - 1.9)
    rect(cell, "met4", right_edge - 1.0, cd2["top"][1], right_edge, top_edge - 1.9)
    via_stack(cell, (right_edge - 1.0, row_y + 5.5, right_edge, row_y + 6.0), "met2", "met4")
    for cap in (cgb_low, cgb_high):
        middle = (cap["bottom"][1] + cap["bottom"][3]) / 2
        rect(cell, "met3", cap["bottom"][2] - 0.1, middle - 0.5, right_edge, middle + 0.5)
        via_stack(cell, (right_edge - 1.0, middle - 0.5, right_edge, middle + 0.5), "met3", "met4")
    x_port = via_stack(cell, (x_node[0], top_edge - 1.1, x_node[2], top_edge), "met3", "met4")

    # gb: array top to the mb stubs, down beside the row to cgb's capm
    gb_via = (strip_x(5), top_edge - 6.8, strip_x(6) + strip_w, top_edge - 5.5)
    via_stack(cell, gb_via, "met2", "met4")
    rect(cell, "met4", gb_via[0], gb_via[1], gb_via[2], top_edge - 3.3)
    rect(cell, "met4", gb_via[0], top_edge - 3.8, gb_stubs[-1][2], top_edge - 3.3)
    gb_y = (cgb_high["top"][1] + cgb_high["top"][3]) / 2
    rect(cell, "met4", 60.5, gb_y - 0.5, 61.5, top_edge - 3.3)
    rect(cell, "met4", 60.5, gb_y - 0.5, cgb_high["top"][0] + 0.3, gb_y + 0.5)

    # ga: array bottom, up the channel to cga's capm and ma's stub
    ga_via = (strip_x(23), 1.3, strip_x(24) + strip_w, 2.3)
    via_stack(cell, ga_via, "met2", "met3")
    rect(cell, "met3", ga_via[0], 1.3, 59.8, 1.9)
    rect(cell, "met3", 59.2, 1.3, 59.8, top_edge - 5.5)
    rect(cell, "met3", 59.2, top_edge - 6.0, ga_stub[2], top_edge - 5.5)
    ga_y = (cga["top"][1] + cga["top"][3]) / 2
    via_stack(cell, (59.2, ga_y - 0.5, 59.8, ga_y + 0.5), "met3", "met4")
    rect(cell, "met4", 59.2, ga_y - 0.5, cga["top"][0] + 0.3, ga_y + 0.5)

    # a met1 plate on x under the ga channel and the gb drop, tied to x's met4 at the top.
    # 57 fF from ga to the substrate left a 1.8% tail in the outputs that took 20 us to settle
    # at ss 85 C 1.62 V high R; the same capacitance to x does no harm
    rect(cell, "met1", 58.4, 2.0, 61.6, top_edge - 1.9)
    via_stack(cell, (58.4, top_edge - 2.4, 59.2, top_edge - 1.9), "met1", "met4")

    # damper plate to the array ring along the bottom edge, clear of the ga channel
    rect(cell, "met1", array_ring[2] - 0.29, 0.0, damper_x + 3.0, 0.6)
    via_stack(cell, (damper_x - 0.2, 0.0, damper_x + 3.0, 0.6), "met1", "met3")
    rect(cell, "met3", damper_x - 0.2, 0.0, damper_x + 3.0, cd2["bottom"][1] + 0.1)

    # ports on met3 at the top edge
    via_stack(cell, tap_node, "met1", "met3")
    rect(cell, "met3", tap_node[0], tap_node[1], tap_node[2], top_edge)
    via_stack(cell, (98.5, row_inner[3], 99.3, row_inner[3] + 0.6), "met1", "met3")
    rect(cell, "met3", 98.5, row_inner[3], 99.3, top_edge)
    via_stack(cell, (101.0, row_y + 1.0, 101.5, row_y + 1.5), "met2", "met3")
    rect(cell, "met3", 101.0, row_y + 1.0, 101.5, top_edge)
    via_stack(cell, (103.0, row_y + 2.5, 103.5, row_y + 3.0), "met2", "met3")
    rect(cell, "met3", 103.0, row_y + 2.5, 103.5, top_edge)
    for name, x in (("x", (x_port[0] + x_port[2]) / 2), ("tap", (tap_node[0] + tap_node[2]) / 2),
                    ("vss", 98.9), ("vp", 101.25), ("sb", 103.25)):
        label(cell, "met3", x, top_edge - 0.3, name)
    return cell


def draw_mirror():
    cell = layout.create_cell("krestel_mirror")
    port_metal = "met3"

    def tie(column, gate):
        rect(cell, "met1", column[0], column[3] - 0.1, column[2], gate[3])
        rect(cell, "met1", min(column[0], gate[0]), gate[1], max(column[2], gate[2]), gate[3])

    # unit rows: row 1 holds slots -5..5 left to right, row 2 the same units turned about the centre
    row_units = ["mo3b", "mo2b", "mo1a", "mo0a", "mpa", "mob", "mpb", "mo3a", "mo2a", "mo1b", "mo0b"]
    drain_net = {"mpa": "na", "mpb": "nd", "mob": "vn"}
    for k in range(4):
        drain_net[f"mo{k}a"] = drain_net[f"mo{k}b"] = f"no{k}"
    tracks = ["na", "nd", "vn", "no0", "no1", "no2", "no3"]
    unit_w, unit_l = 16, 6.4
    finger = unit_l + 0.29
    track_pitch, track_w = 0.8, 0.4
    shield_w, shield_space = 0.4, 0.3
    shielded = ["vn", "no0", "no1", "no2", "no3"]

    def spaced(order):
        """Offsets of the nets in order, with room for a shield between two shielded neighbours; and the
        shields' offsets, each keyed by the pair it parts as ordered in tracks."""
        place, shields = {order[0]: 0.0}, {}
        for before, after in zip(order, order[1:]):
            if before in shielded and after in shielded:
                pair = tuple(sorted((before, after), key=tracks.index))
                shields[pair] = place[before] + track_w + shield_space
                place[after] = shields[pair] + shield_w + shield_space
            else:
                place[after] = place[before] + track_pitch
        return place, shields

    # frame: p ring outside, n ring around every pfet
    p_inner_x0, p_inner_y0 = 0.415, 0.415
    n_inner_x0 = n_inner_y0 = p_inner_x0 + 0.5 + 0.18 + 0.29
    across, bus_shields = spaced(tracks)
    bus_x = [n_inner_x0 + 0.5 + across[net] for net in tracks]
    bus_shields = {pair: n_inner_x0 + 0.5 + offset for pair, offset in bus_shields.items()}
    array_x0 = bus_x[-1] + track_w + 0.7

    # channel 2 below row 2, channel 1 between the rows
    strap_y = n_inner_y0 + 0.5
    rising, rising_shields = spaced(tracks[::-1])
    channel2 = {net: n_inner_y0 + 1.5 + offset for net, offset in rising.items()}
    shields2 = {pair: n_inner_y0 + 1.5 + offset for pair, offset in rising_shields.items()}
    row2_y = max(channel2.values()) + track_w + 0.6
    tap1_y = row2_y + unit_w + 0.835
    channel1 = {net: tap1_y + 1.1 + offset for net, offset in rising.items()}
    shields1 = {pair: tap1_y + 1.1 + offset for pair, offset in rising_shields.items()}
    row1_y = max(channel1.values()) + track_w + 0.6
    n_inner_y1 = row1_y + unit_w + 0.885

    # unit rows
    array_x1 = array_x0 + 24 * finger + 0.29
    vp_straps = []
    for row_y, units, channel in ((row1_y, row_units, channel1), (row2_y, row_units[::-1], channel2)):
        top = row_y + unit_w
        left = mos(cell, "p", array_x0, row_y, unit_w, unit_l)
        right = mos(cell, "p", array_x0 + 23 * finger, row_y, unit_w, unit_l)
        halves = [mos(cell, "p", array_x0 + (1 + 2 * i) * finger, row_y, unit_w, unit_l, nf=2)
                  for i in range(len(units))]
        for half, unit in zip(halves, units):
            net = drain_net[unit]
            strap(cell, half, [1], channel[net], channel[net] + track_w)
        sources = [left["sd"][0]] + [half["sd"][0] for half in halves] + [halves[-1]["sd"][2], right["sd"][1]]
        floor = n_inner_y0 - 0.1 if channel is channel2 else tap1_y + 0.1
        for box in sources:
            rect(cell, "met1", box[0], floor, box[2], box[1])
            # shields tied to each source
            for shield_y in (shields2 if channel is channel2 else shields1).values():
                via_stack(cell, (box[0], shield_y, box[2], shield_y + shield_w), "met1", "met2")

        # dummies: gate tied to their outer source
        tie(left["sd"][0], left["gate"])
        tie(right["sd"][1], right["gate"])

        # vp: one poly line over the units, met1 on top of it
        first, last = halves[0]["gate"], halves[-1]["gate"]
        rect(cell, "poly", array_x0 + finger + 0.29, top + 0.155, array_x0 + 23 * finger, top + 0.485)
        vp_straps.append(rect(cell, "met1", first[0], first[1], last[2], last[3]))

    # cascodes beside row 2, their sources on channel 2
    spine_x0 = array_x1 + 0.7
    spine_x1 = spine_x0 + 1.0
    cascode_x = spine_x1 + 0.8
    cascode_sizes = [("mpcb", "nd", 4), ("mpca", "na", 4), ("mc0", "no0", 8), ("mc1", "no1", 8),
                     ("mc2", "no2", 8), ("mc3", "no3", 8)]
    cascodes = {}
    x = cascode_x
    for name, net, nf in cascode_sizes:
        device = mos(cell, "p", x, row2_y, 10, 1, nf=nf)
        cascodes[name] = device
        strap(cell, device, list(range(0, nf + 1, 2)), channel2[net], channel2[net] + track_w)
        strap(cell, device, list(range(1, nf, 2)), strap_y, strap_y + 0.5)
        x = device["box"][2] + 1.0
    bias = mos(cell, "p", x, row2_y + 2, 8, 4)
    n_inner_x1 = bias["box"][2] + 0.8

    # channel 1 tap strip reaches the n ring on the right, clear of the bus
    tap_strip(cell, "n", (bus_x[-1] + track_w + 0.4, tap1_y, n_inner_x1, tap1_y + 0.6))
    frame_n = ring(cell, "n", (n_inner_x0, n_inner_y0, n_inner_x1, n_inner_y1))

    # sink bias: mnd and mns share their source
    sink_x = frame_n[2] + 0.18 + 1.0
    sink = mos(cell, "n", sink_x, row2_y + 2, 8, 4, nf=2)
    vn_col, vss_col, vc_col = sink["sd"]
    tie(vn_col, sink["gate"])
    strap(cell, sink, [0], channel2["vn"], channel2["vn"] + track_w)

    # output switches mst0 .. mst3 under the sink, two in each gap between its columns; each
    # drain drops to its output's track in channel 2, which runs on across the n ring to it
    steer_y = channel2["vn"] + track_w + 0.5
    steer_x = [vn_col[2] + 0.4, vn_col[2] + 2.3, vss_col[2] + 0.5, vss_col[2] + 2.4]
    steers = [mos(cell, "n", x, steer_y, 2, 0.5) for x in steer_x]
    for k, device in enumerate(steers):
        drain, net = device["sd"][1], f"no{k}"
        rect(cell, "met1", drain[0], channel2[net], drain[2], drain[1])
        via_stack(cell, (drain[0], channel2[net], drain[2], channel2[net] + track_w), "met1", "met2")
        rect(cell, "met2", cascodes[f"mc{k}"]["box"][2], channel2[net], drain[2], channel2[net] + track_w)

    # bus: joins each drain net's tracks in both channels
    for net, bx in zip(tracks, bus_x):
        rect(cell, "met1", bx, channel2[net], bx + track_w, channel1[net] + track_w)
        for channel in (channel1, channel2):
            via_stack(cell, (bx, channel[net], bx + track_w, channel[net] + track_w), "met1", "met2")
    ends = {net: cascodes[name]["box"][2] for name, net, _ in cascode_sizes}
    ends["vn"] = vn_col[2]
    for net, bx in zip(tracks, bus_x):
        rect(cell, "met2", bx, channel1[net], array_x1, channel1[net] + track_w)
        rect(cell, "met2", bx, channel2[net], ends[net], channel2[net] + track_w)

    # vdd shields between the outputs and between vn and no0
    # Switching an output off drops its drain to vss within 50 ns. The 31 fF between neighbouring
    # output tracks moved the next output by 15% then, so a vdd line parts each two, buses included.
    # In channel 2 a shield runs as far as the shorter of its two tracks.
    reach = {f"no{k}": device["sd"][1][2] for k, device in enumerate(steers)}
    reach["vn"] = vn_col[2]
    for pair, sx in bus_shields.items():
        rect(cell, "met1", sx, n_inner_y0, sx + shield_w, n_inner_y1)
        end2 = min(reach[net] for net in pair)
        for shield_y, end in ((shields1[pair], array_x1), (shields2[pair], end2)):
            rect(cell, "met2", sx, shield_y, end, shield_y + shield_w)
            via_stack(cell, (sx, shield_y, sx + shield_w, shield_y + shield_w), "met1", "met2")
        ring_x = frame_n[2] - 0.29
        via_stack(cell, (ring_x, shields2[pair], frame_n[2], shields2[pair] + shield_w), "met1", "met2")

    # cascode gates and bias diode on vc
    gates = [cascodes[name]["gate"] for name, _, _ in cascode_sizes] + [bias["gate"]]
    vc = rect(cell, "met1", gates[0][0], gates[0][1], gates[-1][2], gates[0][3])
    tie(bias["sd"][1], bias["gate"])
    source = bias["sd"][0]
    rect(cell, "met1", source[0], n_inner_y0 - 0.1, source[2], source[1])

    # vc crosses the n ring on met2 to the sink's drain
    hop_y = row2_y + 0.6
    strap(cell, sink, [2], hop_y, hop_y + 0.5)
    riser_x = vc_col[2] + 0.6
    via_stack(cell, (vc[2] - 0.5, vc[1], vc[2], vc[3]), "met1", "met2")
    rect(cell, "met2", vc[2] - 0.5, vc[1] - 0.05, riser_x + 0.5, vc[3] + 0.05)
    rect(cell, "met2", riser_x, hop_y, riser_x + 0.5, vc[3] + 0.05)
    rect(cell, "met2", vc_col[0], hop_y, riser_x + 0.5, hop_y + 0.5)
    p_inner_x1 = riser_x + 1.0

    # vp spine: cascode diode drain, both rows' gates, the mim
    spine_top = n_inner_y1 + 1.2
    rect(cell, "met3", spine_x0, strap_y, spine_x1, spine_top)
    diode = cascodes["mpcb"]["sd"]
    rect(cell, "met2", spine_x0, strap_y, diode[1][2], strap_y + 0.5)
    via_stack(cell, (spine_x0, strap_y, spine_x1, strap_y + 0.5), "met2", "met3")
    for strap_box in vp_straps:
        middle = (strap_box[1] + strap_box[3]) / 2
        via_stack(cell, (strap_box[2] - 0.6, strap_box[1], strap_box[2], strap_box[3]), "met1", "met2")
        rect(cell, "met2", strap_box[2] - 0.6, middle - 0.25, spine_x1, middle + 0.25)
        via_stack(cell, (spine_x0, middle - 0.25, spine_x1, middle + 0.25), "met2", "met3")

    # vp mim: capm on vp through met4, met3 plate on vdd
    # capm.10 allows no diff, poly, li or met1 edge under a capm, so the mim sits above the array.
    # The n-well runs on under the mim so that the fringe of the row 1 gate line lands on vdd,
    # not on the substrate.
    cap_size, cap_space, shield = 50, 1.0, 1.0
    cap_y = n_inner_y1 + 2.6
    cap_x0 = n_inner_x0 + shield
    plates = [cap_mim(cell, cap_x0 + i * (cap_size + cap_space), cap_y, cap_size, cap_size) for i in range(4)]
    bottom = (cap_x0 - shield, n_inner_y1 + 1.6, plates[-1]["top"][2] + shield, cap_y + cap_size + shield)
    rect(cell, "met3", *bottom)
    flanges = [(bottom[0], spine_x0 - 1.0)]
    if bottom[2] > spine_x1 + 1.0:
        flanges.append((spine_x1 + 1.0, bottom[2]))
    for x0, x1 in flanges:
        rect(cell, "met3", x0, n_inner_y1 - 0.2, x1, bottom[1])
        via_stack(cell, (max(x0, n_inner_x0) + 0.5, n_inner_y1 - 0.055, x1 - 0.5, n_inner_y1 + 0.345), "met1", "met3")
    tops = [plate["top"] for plate in plates]
    rect(cell, "met4", tops[0][0], tops[0][1], tops[-1][2], tops[0][1] + 2.0)
    rect(cell, "met4", spine_x0, spine_top - 1.0, spine_x1, tops[0][1] + 2.0)
    via_stack(cell, (spine_x0, spine_top - 1.0, spine_x1, spine_top), "met3", "met4")
    well = rect(cell, "nwell", frame_n[0] - 0.18, n_inner_y1, bottom[2] + 1.0, bottom[3] + 1.0)

    # vc mims (4 x 45 x 45 um): capm on vc through met4, met3 plate on vdd, in a row above the
    # vp mims at the right, their plates on the vp mims' sheet and their n-well on its well.
    # vc reaches them on met4 from the top of its riser, up the right-hand side
    vc_size = 45
    vc_y = cap_y + cap_size + 2.0
    vc_x = riser_x - 1.5 - vc_size
    vc_caps = [cap_mim(cell, vc_x - i * (vc_size + 2.0), vc_y, vc_size, vc_size) for i in (3, 2, 1, 0)]
    vc_sheet = rect(cell, "met3", vc_caps[0]["bottom"][0], bottom[3] - 0.1, vc_caps[-1]["bottom"][2],
                    vc_caps[-1]["bottom"][3])
    vc_well = rect(cell, "nwell", vc_sheet[0] - 1.0, bottom[3], vc_sheet[2] + 1.0, vc_sheet[3] + 1.0)
    vc_tops = [cap["top"] for cap in vc_caps]
    middle = snap(vc_y + vc_size / 2)
    rect(cell, "met4", vc_tops[0][0], middle - 1.0, riser_x + 0.5, middle + 1.0)
    rect(cell, "met4", riser_x, vc[1] - 0.05, riser_x + 0.5, middle + 1.0)
    via_stack(cell, (riser_x, vc[1] - 0.3, riser_x + 0.5, vc[3] + 0.05), "met2", "met4")
    p_inner_y1 = max(well[3], vc_well[3]) + 0.5

    frame_p = ring(cell, "p", (p_inner_x0, p_inner_y0, p_inner_x1, p_inner_y1))
    rect(cell, "met1", vss_col[0], frame_p[1], vss_col[2], vss_col[1])
    for device in steers:
        source = device["sd"][0]
        rect(cell, "met1", source[0], frame_p[1], source[2], source[1])

    # ports on met3 at the bottom edge; vp is the spine's own foot
    edge = frame_p[1] - 0.125
    rect(cell, port_metal, spine_x0, edge, spine_x1, strap_y)
    label(cell, port_metal, (spine_x0 + spine_x1) / 2, edge + 0.2, "vp")
    ports = [("x", cascodes["mpca"])] + [(f"iout{k}", cascodes[f"mc{k}"]) for k in range(4)]
    for name, device in ports:
        middle = snap((device["box"][0] + device["box"][2]) / 2)
        via_stack(cell, (middle - 0.3, strap_y, middle + 0.3, strap_y + 0.5), "met2", port_metal)
        rect(cell, port_metal, middle - 0.3, edge, middle + 0.3, strap_y + 0.5)
        label(cell, port_metal, middle, edge + 0.2, name)
    vdd_x = array_x0 + 3.0
    via_stack(cell, (vdd_x, n_inner_y0 - 0.29, vdd_x + 1.0, n_inner_y0 + 0.05), "met1", port_metal)
    rect(cell, port_metal, vdd_x, edge, vdd_x + 1.0, n_inner_y0 + 0.05)
    label(cell, port_metal, vdd_x + 0.5, edge + 0.2, "vdd")
    vss_x = array_x0 + 6.0
    via_stack(cell, (vss_x, frame_p[1] - 0.05, vss_x + 1.0, frame_p[1] + 0.29), "met1", port_metal)
    rect(cell, port_metal, vss_x, edge, vss_x + 1.0, frame_p[1] + 0.29)
    label(cell, port_metal, vss_x + 0.5, edge + 0.2, "vss")
    for k, device in enumerate(steers):
        gate = device["gate"]
        middle = snap((gate[0] + gate[2]) / 2)
        via_stack(cell, (middle - 0.25, gate[1], middle + 0.25, gate[3] + 0.12), "met1", port_metal)
        rect(cell, port_metal, middle - 0.25, edge, middle + 0.25, gate[3] + 0.12)
        label(cell, port_metal, middle, edge + 0.2, f"off{k}")

    # vc for the start-up's sink, down from the foot of its riser
    via_stack(cell, (riser_x, hop_y, riser_x + 0.5, hop_y + 0.5), "met2", port_metal)
    rect(cell, port_metal, riser_x, edge, riser_x + 0.5, hop_y + 0.5)
    label(cell, port_metal, riser_x + 0.25, edge + 0.2, "vc")
    return cell


def draw_trim():
    cell = layout.create_cell("krestel_trim")
    top_edge = 510.0

    def centre(box):
        return snap((box[0] + box[2]) / 2)

    def bridge(a, b):
        return rect(cell, "met1", min(a[0], b[0]), a[1], max(a[2], b[2]), a[3])

    def serpentine(strips, first_end):
        """Joins strips in list order, the first entered at first_end; returns each junction's end."""
        end, ends = first_end, []
        for a, b in zip(strips, strips[1:]):
            end = "top" if end == "bottom" else "bottom"
            bridge(a[end], b[end])
            ends.append(end)
        return ends

    def strip_array(x0, y0, w, l, pitch, count, inner=None):
        strips = [res_high_po(cell, x0 + i * pitch, y0, w, l) for i in range(count)]
        rect(cell, "rpm", x0 - 0.46, y0 - 2.28, x0 + (count - 1) * pitch + w + 0.46, y0 + l + 2.28)
        if inner is None:
            inner = (x0 - 0.48, y0 - 2.56, x0 + (count - 1) * pitch + w + 0.48, y0 + l + 2.56)
        outer = ring(cell, "p", inner)
        rect(cell, "psdm", *grow(outer, 0.125))
        for end in ("bottom", "top"):
            left, right = strips[1][end], strips[-2][end]
            rect(cell, "met1", inner[0], left[1], left[2], left[3])
            rect(cell, "met1", right[0], right[1], inner[2], right[3])
        return strips, outer

    # feed-forward: 2 dummies, 16 strips from vdd to sb, 2 dummies
    feed, feed_ring = strip_array(0.29 + 0.48, 0.29 + 0.48 + 2.08, 0.35, 500, 0.83, 20)
    serpentine(feed[2:18], "top")

    # every ring of the right-hand column starts at column_x, on a vss spine
    column_x = feed_ring[2] + 1.0
    inner_x = column_x + 0.29
    channel_x = snap((feed_ring[2] + column_x) / 2)

    # r1 switches sw4 .. sw0, nf 8 of 5 um. Even columns strap on the lower band
    # and odd ones on the upper, so that neighbours share a strap and the
    # switch current stays inside the row.
    r1_pitch, r1_w, r1_l = 1.89, 1.41, 8.8
    r1_x = inner_x + 0.48
    r1_centre = r1_x + 14 * r1_pitch + snap(r1_w / 2)
    switch_y, switch_w = 496.5, 5.0
    switch_size = 8 * 0.15 + 9 * (0.12 + 0.53)
    # the row sits 4.1 um right of the array's centre to clear sb's met3 at unit 4
    switch_x = r1_centre + 4.1 - 2.5 * switch_size - 2.0
    switches = [mos(cell, "n", switch_x + i * (switch_size + 1.0), switch_y, switch_w, 0.15, nf=8,
                    contact_width=0.53) for i in range(5)]
    even, odd = [0, 2, 4, 6, 8], [1, 3, 5, 7]
    band_low = (switch_y + 0.3, switch_y + 2.2)
    band_high = (switch_y + 2.8, switch_y + 4.7)
    for device in switches:
        strap(cell, device, even, *band_low)
        strap(cell, device, odd, *band_high)
    for i, (columns, band) in enumerate(((odd, band_high), (even, band_low), (odd, band_high), (even, band_low))):
        rect(cell, "met2", switches[i]["sd"][columns[0]][0], band[0],
             switches[i + 1]["sd"][columns[-1]][2], band[1])
    switch_inner = (inner_x, switch_y - 0.34, switches[-1]["box"][2] + 1.2, switch_y + switch_w + 1.5)
    switch_ring = ring(cell, "p", switch_inner)
    rect(cell, "met2", switches[-1]["sd"][7][0], band_high[0], switch_ring[2], band_high[1])
    via_stack(cell, (switch_inner[2], band_high[0], switch_ring[2], band_high[1]), "met1", "met2")

    # r1's current leaves on its own met3 straight above sw0, not round the thin ring
    vss_x = switches[-1]["box"][2] + 0.6
    via_stack(cell, (vss_x - 0.4, band_high[0], vss_x + 0.4, band_high[1]), "met2", "met3")
    rect(cell, "met3", vss_x - 0.4, band_high[0], vss_x + 0.4, top_edge)

    ports = []
    for bit, device in zip(range(4, -1, -1), switches):
        middle = centre(device["gate"])
        rect(cell, "met1", middle - 0.3, device["gate"][1], middle + 0.3, switch_y + switch_w + 1.2)
        stack = via_stack(cell, (middle - 0.3, switch_y + switch_w + 0.6, middle + 0.3, switch_y + switch_w + 1.2),
                          "met1", "met3")
        rect(cell, "met3", stack[0], stack[1], stack[2], top_edge)
        ports.append((f"r1{bit}", middle))

    # r1 array: 2 dummies, 25 units with the base and the segments interleaved
    # about s2, 2 dummies; each unit is given as the nets of its top and bottom heads
    units = [("n0", "vss"), ("n4", "nh"), ("n0", "vss"), ("b1", "sb"), ("n0", "n1"), ("b1", "b2"),
             ("n4", "a1"), ("b3", "b2"), ("n3", "c1"), ("b3", "b4"), ("a2", "a1"), ("b5", "b4"),
             ("n2", "n1"), ("b5", "b6"), ("a2", "a3"), ("b7", "b6"), ("n2", "c1"), ("b7", "b8"),
             ("n3", "a3"), ("b9", "b8"), ("n0", "n1"), ("b9", "nh"), ("n0", "vss"), ("n4", "nh"),
             ("n0", "vss")]
    exits = {"n4": centre(switches[0]["box"])}
    for net, device in zip(("n3", "n2", "n1", "n0"), switches[1:]):
        exits[net] = device["box"][0] - 0.5
    track_h, track_pitch, stub = 0.8, 1.2, 0.6

    def unit_x(position):
        return r1_x + (position + 2) * r1_pitch + snap(r1_w / 2)

    def assign(side):
        spans = {}
        for position, nets in enumerate(units):
            net = nets[0 if side == "top" else 1]
            if net not in ("vss", "sb"):
                low, high = spans.get(net, (unit_x(position),) * 2)
                spans[net] = (min(low, unit_x(position)), max(high, unit_x(position)))
        for net, x in exits.items():
            if net in spans:
                spans[net] = (min(spans[net][0], x), max(spans[net][1], x))
        tracks, ends = {}, []
        for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
            index = next((i for i, end in enumerate(ends) if low > end + 1e-6), len(ends))
            if index == len(ends):
                ends.append(high)
            ends[index] = high
            tracks[net] = (index, low, high)
        return tracks, len(ends)

    top_tracks, top_count = assign("top")
    bottom_tracks, bottom_count = assign("bottom")
    heads_top = switch_ring[1] - 1.0 - 0.29 - 0.4 - top_count * track_pitch
    r1_y = heads_top - 10.85
    heads_bottom = r1_y - 2.055
    r1_inner = (inner_x, heads_bottom - bottom_count * track_pitch - 0.4,
                r1_x + 28 * r1_pitch + r1_w + 0.48, heads_top + 0.4 + top_count * track_pitch)
    r1_strips, r1_ring = strip_array(r1_x, r1_y, r1_w, r1_l, r1_pitch, 29, r1_inner)

    track_boxes = {}
    for side, tracks in (("top", top_tracks), ("bottom", bottom_tracks)):
        for net, (index, low, high) in tracks.items():
            if side == "top":
                y0 = heads_top + 0.4 + index * track_pitch
            else:
                y0 = heads_bottom - 0.4 - index * track_pitch - track_h
            track_boxes[net, side] = rect(cell, "met2", low - stub, y0, high + stub, y0 + track_h)
    for position, nets in enumerate(units):
        x = unit_x(position)
        for side, net in zip(("top", "bottom"), nets):
            head = r1_strips[position + 2][side]
            if net == "vss":
                rect(cell, "met1", x - stub, r1_inner[1], x + stub, head[3])
            elif net == "sb":
                sb_stack = via_stack(cell, (x - 0.5, head[1] + 0.3, x + 0.5, head[3] - 0.3), "met1", "met3")
            else:
                track = track_boxes[net, side]
                rect(cell, "met1", x - stub, min(head[1], track[1]), x + stub, max(head[3], track[3]))
                via_stack(cell, (x - stub, track[1], x + stub, track[3]), "met1", "met2")

    # each segment node up to its switch strap on 1 um of met3
    for net, x in exits.items():
        track = track_boxes.get((net, "top")) or track_boxes[net, "bottom"]
        band = band_low if net in ("n4", "n2", "n0") else band_high
        via_stack(cell, (x - 0.5, track[1], x + 0.5, track[3]), "met2", "met3")
        rect(cell, "met3", x - 0.5, track[1], x + 0.5, band[1])
        via_stack(cell, (x - 0.5, band[0], x + 0.5, band[1]), "met2", "met3")

    # sb: r1's top to the port, the feed's end across on met4
    sb_x = centre(sb_stack)
    rect(cell, "met3", sb_x - 0.5, sb_stack[1], sb_x + 0.5, top_edge)
    feed_sb_x = centre(feed[17]["top"])
    via_stack(cell, (feed_sb_x - 0.2, 503.5, feed_sb_x + 0.2, 504.5), "met1", "met4")
    rect(cell, "met4", feed_sb_x - 0.2, 503.5, sb_x + 0.5, 504.5)
    via_stack(cell, (sb_x - 0.5, 503.5, sb_x + 0.5, 504.5), "met3", "met4")
    ports.append(("sb", sb_x))

    # tap tree, drawn growing down and mirrored onto the step tier below r1
    tc_pitch, tc_w, tc_l = 1.66, 0.35, 38.4
    tc_x = inner_x + 0.48

    def tc_strip_x(index):
        return tc_x + index * tc_pitch + snap(tc_w / 2)

    tap_x = [tc_strip_x(32.5 - k) for k in range(32)]
    positions = [tap_x]
    for level in range(1, 5):
        below = positions[-1]
        positions.append([snap((below[2 * j] + below[2 * j + 1]) / 2 + 0.79) for j in range(len(below) // 2)])
    row_pitch = 3.765
    inverter_x = max(tap_x) + 0.935 + 1.0
    pfet_x = inverter_x + 2.4
    ntap_x = pfet_x + 1.48
    tap_port_x = ntap_x + 1.5
    bus_x = [tap_port_x + 0.9 * (5 - level) for level in range(5)]

    part = layout.create_cell("krestel_trim_tree")
    for level in range(5):
        row_top = -level * row_pitch
        tc_line, tcb_line = (row_top - 0.35, row_top), (row_top - 1.0, row_top - 0.65)
        diff_top, diff_bottom = row_top - 1.765, row_top - 2.265
        join_band = (diff_bottom - 1.0, diff_bottom - 0.6)
        devices = [mos(part, "n", x - 0.145, diff_bottom, 0.5, 0.5) for x in positions[level]]
        rect(part, "nsdm", min(d["box"][0] for d in devices) - 0.125, diff_bottom - 0.125,
             max(d["box"][2] for d in devices) + 0.125, diff_top + 0.125)

        # sources arrive on met3; gates of odd index on tc, even on tcb
        for x in positions[level]:
            via_stack(part, (x - 0.165, diff_bottom, x + 0.165, diff_top), "met1", "met3")
        for index, device in enumerate(devices):
            line = tc_line if index % 2 else tcb_line
            gate = device["gate"]
            rect(part, "met1", gate[0], gate[1], gate[2], line[1] + 0.05)
            via_stack(part, (gate[0], line[0], gate[2], line[1]), "met1", "met2")

        # drains down to the join band, each pair joined there and passed on
        for device in devices:
            drain = device["sd"][1]
            rect(part, "met1", drain[0], join_band[0], drain[2], diff_bottom)
            via_stack(part, (drain[0], join_band[0], drain[2], join_band[1]), "met1", "met2")
        for j in range(len(devices) // 2):
            left, right = devices[2 * j + 1]["sd"][1], devices[2 * j]["sd"][1]
            rect(part, "met2", left[0], join_band[0], right[2], join_band[1])
            if level < 4:
                x = positions[level + 1][j]
                via_stack(part, (x - 0.165, join_band[0], x + 0.165, join_band[1]), "met2", "met3")
                rect(part, "met3", x - 0.2, row_top - row_pitch - 2.0, x + 0.2, join_band[1])
            else:
                rect(part, "met2", left[0], join_band[0], tap_port_x + 0.2, join_band[1])
                tap_via = via_stack(part, (tap_port_x - 0.2, join_band[0], tap_port_x + 0.2, join_band[1]),
                                    "met2", "met3")

        # complement inverter at the row's end: nfet inside the ring, pfet in the n-well beyond it
        nfet = mos(part, "n", inverter_x, diff_bottom, 0.5, 0.5)
        pfet = mos(part, "p", pfet_x, diff_top - 1.0, 1.0, 0.5)
        rect(part, "met1", nfet["sd"][1][0], diff_bottom, inverter_x + 1.08 + 0.34 + 0.1, diff_top)
        rect(part, "met1", pfet["sd"][1][0], diff_top - 1.0, ntap_x + 0.1, diff_top)
        out_n, out_p = nfet["sd"][0], pfet["sd"][0]
        via_stack(part, (out_n[0], diff_bottom, out_n[2], diff_top), "met1", "met2")
        via_stack(part, (out_p[0], diff_bottom, out_p[2], diff_top), "met1", "met2")
        rect(part, "met2", out_n[0], diff_bottom, out_p[2], diff_top)
        rect(part, "met2", out_n[0], diff_bottom, out_n[2], tcb_line[1])
        for device in (nfet, pfet):
            gate = device["gate"]
            rect(part, "met1", gate[0], gate[1], gate[2], tc_line[1] + 0.05)
            via_stack(part, (gate[0], tc_line[0], gate[2], tc_line[1]), "met1", "met2")
        rect(part, "met2", min(d["gate"][0] for d in devices[0::2]), tcb_line[0], out_n[2], tcb_line[1])
        rect(part, "met2", min(d["gate"][0] for d in devices[1::2]), tc_line[0], bus_x[level] + 0.2, tc_line[1])
        via_stack(part, (bus_x[level] - 0.2, tc_line[0], bus_x[level] + 0.2, tc_line[1]), "met2", "met3")

    last_row = -4 * row_pitch
    tree_inner = (inner_x, last_row - 3.265 - 0.4, inverter_x + 1.08 + 0.34, 0.4)
    ring(part, "p", tree_inner)
    ntap = (ntap_x, last_row - 1.765 - 1.3, ntap_x + 0.5, -1.465)
    tap_strip(part, "n", ntap)
    rect(part, "nwell", pfet_x - 0.18, ntap[1] - 0.18, ntap[2] + 0.18, ntap[3] + 0.18)
    vdd_via = via_stack(part, (ntap[0], ntap[3] - 0.6, ntap[2], ntap[3]), "met1", "met3")

    dy = r1_ring[1] - 1.0 - (3.265 + 0.4 + 0.29 - last_row)

    def lift(y):
        return dy - y

    cell.insert(db.CellInstArray(part.cell_index(), db.Trans(db.Trans.M0, db.Vector(0, nm(dy)))))
    for level in range(5):
        y = lift(-level * row_pitch - 0.175)
        rect(cell, "met3", bus_x[level] - 0.2, y, bus_x[level] + 0.2, top_edge)
        ports.append((f"tc{level}", bus_x[level]))
    rect(cell, "met3", tap_port_x - 0.2, lift(tap_via[3]), tap_port_x + 0.2, top_edge)
    ports.append(("tap", tap_port_x))

    # tc string: step tier under the tree, then rbot, rtop b and rtop a
    # rbot's 15 units end under s0, and rtop's 58 split 30 in b and 28 in a, since each tier needs an even count
    tier_height = tc_l + 2 * 2.56 + 2 * 0.29
    step_y = lift(0.4 + 0.29) - 1.0 - 0.29 - 2.56 - tc_l
    step, step_ring = strip_array(tc_x, step_y, tc_w, tc_l, tc_pitch, 35)
    bottom_y = step_y - tier_height - 1.0
    lower, lower_ring = strip_array(tc_x + 16 * tc_pitch, bottom_y, tc_w, tc_l, tc_pitch, 19)
    upper_b_y = bottom_y - tier_height - 1.0
    upper_b, upper_b_ring = strip_array(tc_x, upper_b_y, tc_w, tc_l, tc_pitch, 34)
    upper_a_y = upper_b_y - tier_height - 1.0
    upper_a, upper_a_ring = strip_array(tc_x, upper_a_y, tc_w, tc_l, tc_pitch, 32)

    def head_via(x, y, bottom, top, half=0.25):
        return via_stack(cell, (x - half, y, x + half, y + 1.0), bottom, top)

    # step tier: s31 enters at the top of its first unit, the taps alternate top and bottom
    active = step[2:33]
    ends = serpentine(active, "top")
    low_y, high_y = step_y - 1.5, step_y + tc_l + 0.6
    first, last = active[0]["top"], active[-1]["bottom"]
    rect(cell, "met1", tap_x[31] - 0.25, first[1], first[2], first[3])
    rect(cell, "met1", last[0], last[1], tap_x[0] + 0.25, last[3])
    for k in range(32):
        x = tap_x[k]
        end = "top" if k == 31 else ("bottom" if k == 0 else ends[30 - k])
        if end == "top":
            head_via(x, high_y, "met1", "met3")
        else:
            head_via(x, low_y, "met1", "met2")
            rect(cell, "met2", x - 0.25, low_y, x + 0.25, high_y + 1.0)
            head_via(x, high_y, "met2", "met3")
        rect(cell, "met3", x - 0.2, high_y + 0.5, x + 0.2, lift(-2.015))

    # rbot: entered at the top of its right-hand unit, right under s0, and ends on vss
    active = lower[2:-2]
    serpentine(active[::-1], "top")
    link_x = centre(active[-1]["top"])
    head_via(link_x, low_y, "met1", "met2", 0.16)
    head_via(link_x, bottom_y + tc_l + 0.6, "met1", "met2", 0.16)
    rect(cell, "met2", link_x - 0.16, bottom_y + tc_l + 0.6, link_x + 0.16, low_y + 1.0)
    rect(cell, "met1", lower[1]["bottom"][0], lower[1]["bottom"][1], active[0]["bottom"][2], lower[1]["bottom"][3])

    # rtop b: from rtop a at its right-hand unit, out at its left to s31
    active = upper_b[2:-2]
    serpentine(active[::-1], "bottom")
    out = active[0]["bottom"]
    rect(cell, "met1", tap_x[31] - 0.25, out[1], out[2], out[3])
    head_via(tap_x[31], upper_b_y - 1.5, "met1", "met3")
    rect(cell, "met3", tap_x[31] - 0.2, upper_b_y - 1.0, tap_x[31] + 0.2, high_y + 0.5)

    # rtop a: x at its left-hand unit
    active = upper_a[2:-2]
    serpentine(active, "top")
    link_x = centre(active[-1]["top"])
    entry_x = centre(upper_b[-3]["bottom"])
    jog_y = upper_a_y + tc_l + 3.1
    head_via(link_x, upper_a_y + tc_l + 0.6, "met1", "met2", 0.16)
    head_via(entry_x, upper_b_y - 1.5, "met1", "met2", 0.16)
    rect(cell, "met2", link_x - 0.16, upper_a_y + tc_l + 0.6, link_x + 0.16, jog_y + 0.5)
    rect(cell, "met2", link_x - 0.16, jog_y, entry_x + 0.16, jog_y + 0.5)
    rect(cell, "met2", entry_x - 0.16, jog_y, entry_x + 0.16, upper_b_y - 0.5)
    start = active[0]["top"]
    rect(cell, "met1", tap_x[31] - 0.25, start[1], start[2], start[3])
    head_via(tap_x[31], upper_a_y + tc_l + 0.6, "met1", "met3")
    rect(cell, "met3", channel_x - 0.25, upper_a_y + tc_l + 0.6, tap_x[31] + 0.25, upper_a_y + tc_l + 1.6)
    rect(cell, "met3", channel_x - 0.25, upper_a_y + tc_l + 0.6, channel_x + 0.25, top_edge)
    ports.append(("x", channel_x))

    # vss spine, and bridges to the right-aligned rbot ring
    rect(cell, "met1", feed_ring[2] - 0.1, upper_a_ring[1], column_x + 0.1, switch_ring[3])
    rect(cell, "met1", step_ring[2] - 0.29, lower_ring[3] - 0.1, step_ring[2], step_ring[1] + 0.1)
    rect(cell, "met1", lower_ring[0], upper_b_ring[3] - 0.1, lower_ring[0] + 0.29, lower_ring[1] + 0.1)
    ports.append(("vss", vss_x))

    # feed switch above the feed's top: drain on the feed's first head, gate on stby,
    # source on an n-well tap beside it
    feed_x = centre(feed[2]["top"])
    switch = mos(cell, "p", 4.0, 506.4, 1.0, 0.5)
    feed_tap = (5.6, 506.4, 6.1, 508.4)
    tap_strip(cell, "n", feed_tap)
    rect(cell, "nwell", switch["box"][0] - 0.18, 506.22, feed_tap[2] + 0.18, feed_tap[3] + 0.18)
    via_stack(cell, (feed_x - 0.16, 503.5, feed_x + 0.16, 504.5), "met1", "met2")
    drain = switch["sd"][0]
    via_stack(cell, drain, "met1", "met2")
    rect(cell, "met2", feed_x - 0.16, 503.5, feed_x + 0.16, 507.2)
    rect(cell, "met2", feed_x - 0.16, 506.6, drain[2], 507.2)
    source = switch["sd"][1]
    rect(cell, "met1", source[0], source[1] + 0.1, feed_tap[0], source[3] - 0.1)
    gate = switch["gate"]
    middle = centre(gate)
    rect(cell, "met1", middle - 0.145, gate[1], middle + 0.145, 508.5)
    stby = via_stack(cell, (middle - 0.25, 508.0, middle + 0.25, 508.5), "met1", "met3")
    rect(cell, "met3", stby[0], stby[1], stby[2], top_edge)
    ports.append(("stby", middle))

    # vdd: the feed switch's tap, and across on met4 to the inverters' n-tap
    vdd_x = centre(feed_tap)
    via_stack(cell, (feed_tap[0], 507.6, feed_tap[2], 508.4), "met1", "met4")
    rect(cell, "met3", feed_tap[0], 507.6, feed_tap[2], top_edge)
    rect(cell, "met4", feed_tap[0], 507.6, ntap[2], 508.4)
    rect(cell, "met3", ntap[0], lift(vdd_via[3]), ntap[2], 508.4)
    via_stack(cell, (ntap[0], 507.6, ntap[2], 508.4), "met3", "met4")
    ports.append(("vdd", vdd_x))

    cell.flatten(True)
    if layout.has_cell("krestel_trim_tree"):
        layout.delete_cell(part.cell_index())
    for name, x in ports:
        label(cell, "met3", x, top_edge - 0.3, name)
    return cell


def draw_startup():
    cell = layout.create_cell("krestel_startup")

    def centre(box):
        return snap((box[0] + box[2]) / 2)

    def tie(column, gate):
        rect(cell, "met1", column[0], column[3] - 0.1, column[2], gate[3])
        rect(cell, "met1", min(column[0], gate[0]), gate[1], max(column[2], gate[2]), gate[3])

    def drop(box, floor):
        rect(cell, "met1", box[0], floor, box[2], box[1])

    def hop(a, b):
        """Two columns one above the other joined on met2."""
        via_stack(cell, a, "met1", "met2")
        via_stack(cell, b, "met1", "met2")
        rect(cell, "met2", a[0], min(a[1], b[1]), a[2], max(a[3], b[3]))

    def gate_via(device):
        middle = centre(device["gate"])
        return via_stack(cell, (middle - 0.2, device["gate"][1], middle + 0.2, device["gate"][3]), "met1", "met2")

    # resistor array, all strips top-aligned: rkt 0..7, rht 8..15, rcs 16..18, rinj, rvs, rsk
    pitch, strip_w, strip_x0, body_top = 0.83, 0.35, 0.77, 252.85
    lengths = [250] * 19 + [150, 64, 32]
    strips = [res_high_po(cell, strip_x0 + i * pitch, body_top - length, strip_w, length)
              for i, length in enumerate(lengths)]
    array_ring = ring(cell, "p", (strip_x0 - 0.48, body_top - 252.56,
                                  strip_x0 + 21 * pitch + strip_w + 0.48, body_top + 2.56))
    rect(cell, "psdm", *grow(array_ring, 0.125))
    rect(cell, "rpm", strip_x0 - 0.46, body_top - 252.28, strip_x0 + 18 * pitch + strip_w + 0.46, body_top + 2.28)

    def bridge(i, end):
        a, b = strips[i][end], strips[i + 1][end]
        rect(cell, "met1", a[0], a[1], b[2], b[3])

    for first in (0, 8):
        for k in (0, 2, 4, 6):
            bridge(first + k, "bottom")
        for k in (1, 3, 5):
            bridge(first + k, "top")
    bridge(16, "bottom")
    bridge(17, "top")
    end = strips[18]["bottom"]
    rect(cell, "met1", end[0], array_ring[1] + 0.1, end[2], end[3])

    def head_via(i, end):
        head, middle = strips[i][end], snap(strip_x0 + i * pitch + strip_w / 2)
        return via_stack(cell, (middle - 0.2, head[1] + 0.3, middle + 0.2, head[3] - 0.3), "met1", "met2")

    # n-well ring: the vp copy and the vp sink's copy with its switch on top, the pull-up in
    # six rows of two below them, and the nand's pfets, hold_p and the det mim in the right-hand bay
    n_x0, n_x1, copy_y = 21.0, 62.3, 251.69
    copy = mos(cell, "p", n_x0 + 0.34, copy_y, 2, 6.4, nf=3)
    sink_copy = mos(cell, "p", copy["box"][2] + 1.0, copy_y - 2.0, 4, 3.2, nf=4)
    sink_switch = mos(cell, "p", sink_copy["box"][2] + 1.0, copy_y - 1.0, 1, 0.5)
    n_y1 = copy["ring"][3]
    rows = [mos(cell, "p", n_x0 + 0.34, copy_y - 3.9 - 2.0 * r, 0.5, 15, nf=2) for r in range(6)]
    bottom_y = rows[-1]["box"][1]
    n_y0 = bottom_y - 0.34
    bay_x = rows[0]["box"][2] + 0.28
    inverter_p = mos(cell, "p", bay_x, bottom_y, 0.42, 1)
    run_p = mos(cell, "p", bay_x + 4.6, bottom_y + 2.5, 0.42, 1)
    hold_p = mos(cell, "p", bay_x + 6.5, bottom_y + 2.5, 0.42, 1)
    rect(cell, "psdm", run_p["box"][0] - 0.125, bottom_y + 2.375, hold_p["box"][2] + 0.125, bottom_y + 3.045)
    rect(cell, "psdm", rows[-1]["box"][2], bottom_y - 0.125, bay_x, bottom_y + 0.545)
    n_ring = ring(cell, "n", (n_x0, n_y0, n_x1, n_y1))

    # substrate ring below: the detector and the nand's nfets, inverter_n (det) with its top
    # level with the detector's and run_n beside it; their shared node nr joins them under the row
    device_y = n_ring[1] - 0.18 - 0.6 - 0.29 - 1.65
    detector = mos(cell, "n", bay_x - 22.45, device_y, 1, 5, nf=4)
    inverter_n = mos(cell, "n", bay_x, device_y + 0.16, 0.84, 1)
    run_n = mos(cell, "n", bay_x + 2.0, device_y + 0.16, 0.84, 1)
    rect(cell, "nsdm", bay_x - 0.125, device_y + 0.035, run_n["box"][2] + 0.125, device_y + 1.125)
    p_ring = ring(cell, "p", (n_x0, device_y - 1.1, n_x1, device_y + 1.65))

    # vss: the substrate ring to the array's ring
    rect(cell, "met1", array_ring[2] - 0.29, device_y, p_ring[0] + 0.29, device_y + 0.42)

    # vdd_su: sources to the n ring
    for column in (copy["sd"][0], rows[0]["sd"][0]):
        rect(cell, "met1", n_ring[0], column[1], column[2], column[3])
    for column in (inverter_p["sd"][0], run_p["sd"][0], hold_p["sd"][1]):
        drop(column, n_y0 - 0.1)

    # vp copies: one gate line over both; the sink copy's sources up to the ring on met2,
    # its drains along its foot to the switch
    rect(cell, "met1", copy["gate"][2] - 0.1, copy["gate"][1], sink_copy["gate"][0] + 0.1, copy["gate"][3])
    vdd_columns = [sink_copy["sd"][i] for i in (0, 2, 4)]
    for column in vdd_columns:
        via_stack(cell, (column[0], copy_y + 0.9, column[2], copy_y + 1.3), "met1", "met2")
    rect(cell, "met2", vdd_columns[0][0], copy_y + 0.9, vdd_columns[-1][2], copy_y + 1.3)
    middle = vdd_columns[1]
    rect(cell, "met2", middle[0], copy_y + 0.9, middle[2], n_y1 + 0.29)
    via_stack(cell, (middle[0] - 0.07, n_y1, middle[2] + 0.07, n_y1 + 0.29), "met1", "met2")
    cs1_y = copy_y - 1.8
    cs1 = sink_switch["sd"][0]
    rect(cell, "met1", cs1[0], cs1_y, cs1[2], cs1[3])
    for column in (sink_copy["sd"][1], sink_copy["sd"][3], cs1):
        via_stack(cell, (column[0], cs1_y, column[2], cs1_y + 0.4), "met1", "met2")
    rect(cell, "met2", sink_copy["sd"][1][0], cs1_y, cs1[2], cs1_y + 0.4)

    # pull-up chain: rows joined at alternate ends, gates on a vss spine down the middle
    for r in range(len(rows) - 1):
        end = 0 if r % 2 else 2
        hop(rows[r + 1]["sd"][end], rows[r]["sd"][end])
    spine_x = centre(rows[0]["gate"])
    for row in rows:
        gate_via(row)
    rect(cell, "met2", spine_x - 0.2, p_ring[3] - 0.29, spine_x + 0.2, rows[0]["gate"][3])
    via_stack(cell, (spine_x - 0.2, p_ring[3] - 0.29, spine_x + 0.2, p_ring[3]), "met1", "met2")

    # detector: det, vss, det, vss, nd from the left; the diode finger is the last
    det_c0, vss_c1, det_c2, vss_c3, nd_c4 = detector["sd"]
    tie(nd_c4, detector["gate"])
    for column in (vss_c1, vss_c3, run_n["sd"][1]):
        drop(column, device_y - 1.2)
    nr_det, nr_run = inverter_n["sd"][0], run_n["sd"][0]
    drop(nr_det, device_y - 0.6)
    drop(nr_run, device_y - 0.6)
    rect(cell, "met1", nr_det[0], device_y - 0.6, nr_run[2], device_y - 0.3)

    # det: the chain's end, the detector drains, both inverter gates and the mim's capm
    det_line = (rows[-1]["sd"][0][0], detector["gate"][1], gate_via(inverter_n)[2], detector["gate"][3])
    rect(cell, "met2", *det_line)
    for column in (rows[-1]["sd"][0], det_c0, det_c2):
        via_stack(cell, column, "met1", "met2")
        rect(cell, "met2", column[0], min(column[1], det_line[1]), column[2], max(column[3], det_line[3]))
    det_p = gate_via(inverter_p)
    jog_y = bottom_y + 5.5
    cap_x = bay_x + 1.0
    rect(cell, "met2", det_p[0], det_line[1], det_p[2], jog_y + 0.4)
    rect(cell, "met2", det_p[0], jog_y, cap_x + 1.5, jog_y + 0.4)
    via_stack(cell, (cap_x + 1.1, jog_y, cap_x + 1.5, jog_y + 0.4), "met2", "met4")
    det_cap = cap_mim(cell, cap_x, bottom_y + 7.5, 5, 5)
    rect(cell, "met4", cap_x + 1.1, jog_y, cap_x + 1.5, det_cap["top"][1] + 0.5)

    # det held high in standby: hold_p's drain up to det's jog to the mim
    held = hold_p["sd"][0]
    via_stack(cell, held, "met1", "met2")
    rect(cell, "met2", held[0], held[1], held[2], jog_y + 0.4)
    rect(cell, "met2", det_p[0], jog_y, held[2], jog_y + 0.4)

    # en: the nand's drains, then up the right-hand side of the bay past the sink switch's gate
    en_x = n_x1 - 1.05
    en_n, en_p, en_run = inverter_n["sd"][1], inverter_p["sd"][1], run_p["sd"][1]
    hop(en_n, en_p)
    en_y = bottom_y + 1.0
    rect(cell, "met2", en_p[0], en_p[1], en_p[2], en_y + 0.4)
    rect(cell, "met2", en_p[0], en_y, en_x + 0.3, en_y + 0.4)
    via_stack(cell, en_run, "met1", "met2")
    rect(cell, "met2", en_run[0], en_y, en_run[2], en_run[3])
    gate = sink_switch["gate"]
    rect(cell, "met1", gate[0], gate[1], en_x + 0.3, gate[3])
    via_stack(cell, (en_x - 0.1, gate[1], en_x + 0.3, gate[3]), "met1", "met2")

    # run: the nand's gates and hold_p's to a met3 riser right of the det mim, 1.34 um clear of its capm
    run_x = bay_x + 7.7
    gate = run_n["gate"]
    middle = centre(gate)
    run_via = via_stack(cell, (middle - 0.25, gate[1] - 0.14, middle + 0.25, gate[3]), "met1", "met3")
    rect(cell, "met3", run_via[0], run_via[1], run_x + 0.3, run_via[3])
    gate = run_p["gate"]
    rect(cell, "met1", gate[0], gate[1], run_x + 0.3, gate[3])
    via_stack(cell, (run_x - 0.3, gate[1], run_x + 0.3, gate[3] + 0.2), "met1", "met3")

    # nd on met4: the copy's drain down past the pull-up and across to the diode
    nd = copy["sd"][-1]
    nd_x = centre(nd)
    via_stack(cell, (nd_x - 0.2, copy_y + 0.3, nd_x + 0.2, copy_y + 1.3), "met1", "met4")
    diode_x = centre(nd_c4)
    via_stack(cell, (diode_x - 0.2, device_y, diode_x + 0.2, device_y + 0.42), "met1", "met4")
    rect(cell, "met4", nd_x - 0.25, device_y - 0.05, nd_x + 0.25, copy_y + 1.3)
    rect(cell, "met4", nd_x - 0.25, device_y - 0.05, diode_x + 0.25, device_y + 0.45)

    # vdd_su: the det mim's plate to the n ring
    su_x = cap_x + 2.6
    via_stack(cell, (su_x - 0.3, n_y1, su_x + 0.3, n_y1 + 0.6), "met1", "met3")
    rect(cell, "met3", su_x - 0.5, det_cap["bottom"][3] - 0.5, su_x + 0.5, n_y1 + 0.6)

    # logic row over the array's top: nfets over a substrate tap, pfets under an n-well tap, and
    # between them nine met3 buses that run on left over the array to the strips' heads
    logic_x0, logic_x1 = array_ring[2], n_x1 + 0.7
    ptap = (logic_x0, array_ring[3] - 0.29, logic_x1, array_ring[3])
    row_n = ptap[3] + 0.8
    bus_names = ["kt", "ht", "inj", "en", "sk", "skb", "cs", "nsk", "nvs"]
    bus_y = {name: row_n + 2.9 + i for i, name in enumerate(bus_names)}
    row_p = row_n + 12.2
    ntap = (logic_x0 + 0.6, row_p + 2.9, logic_x1, row_p + 3.4)
    top_edge = ntap[3] + 1.5
    tap_strip(cell, "p", ptap)
    tap_strip(cell, "n", ntap)
    rect(cell, "nwell", ntap[0] - 0.18, row_p - 0.5, ntap[2] + 0.18, ntap[3] + 0.18)

    # columns left to right: nfet (w, l, nf) and pfet (w, l); a column's pair shares its gate poly
    space = 1.4
    standard = (0.42, 0.5, 1), (0.84, 0.5)
    plan = [("inj2", None, (2, 1)), ("inj", None, (2, 1)), ("inj_inverter", *standard),
            ("kt_reset", standard[0], None), ("sk_en", *standard), ("sk_cs", *standard),
            ("skb_inverter", *standard), ("vp_sink", (2, 0.5, 2), None), ("vc_sink", (2, 0.5, 1), None),
            ("hold_ht", *standard), ("hold_kt", *standard), ("ht_reset", standard[0], None)]
    columns = {}
    x = logic_x0 + 0.865
    for name, n_size, p_size in plan:
        nfet = mos(cell, "n", x, row_n, n_size[0], n_size[1], nf=n_size[2]) if n_size else None
        pfet = mos(cell, "p", x, row_p, p_size[0], p_size[1]) if p_size else None
        if nfet and pfet:
            rect(cell, "poly", x + 0.29, row_n + n_size[0] + 0.3, x + 0.29 + n_size[1], row_p - 0.05)
        columns[name] = (x, nfet, pfet)
        x = (nfet or pfet)["box"][2] + space

    stops = {name: [] for name in bus_names}

    def bus_via(x, name, bottom="met2"):
        stops[name] += [x - 0.2, x + 0.2]
        return via_stack(cell, (x - 0.2, bus_y[name], x + 0.2, bus_y[name] + 0.5), bottom, "met3")

    def gate_out(name, bus):
        """The column's gate, at its nfet's bar, to a bus on met1 left of the column."""
        x, nfet, _ = columns[name]
        gate, x = nfet["gate"], x - space / 2
        rect(cell, "met1", x - 0.15, gate[1], gate[2], gate[3])
        rect(cell, "met1", x - 0.15, gate[1], x + 0.15, bus_y[bus] + 0.5)
        bus_via(x, bus, "met1")

    def gate_below(name, bus):
        """A contact on a lone pfet's gate below its diffusion, down to a bus on met1."""
        x, _, pfet = columns[name]
        gx0, gx1, y = x + 0.29, pfet["box"][2] - 0.29, row_p
        rect(cell, "poly", gx0, y - 0.485, gx1, y - 0.13)
        xs, _ = cuts(cell, "licon", (gx0, y - 0.405, gx1, y - 0.235), 0.17, 0.17, 0.06, 0)
        rect(cell, "npc", xs[0] - 0.1, y - 0.505, xs[-1] + 0.27, y - 0.135)
        li = rect(cell, "li", xs[0] - 0.085, y - 0.405, xs[-1] + 0.255, y - 0.235)
        mx, _ = cuts(cell, "mcon", li, 0.17, 0.19, 0, 0)
        rect(cell, "met1", mx[0] - 0.06, y - 0.465, mx[-1] + 0.23, y - 0.175)
        middle = snap((gx0 + gx1) / 2)
        rect(cell, "met1", middle - 0.15, bus_y[bus], middle + 0.15, y - 0.175)
        bus_via(middle, bus, "met1")

    def riser(name, to=1):
        """Met2 from the nfet's left column up to the pfet's column `to`, across the pfet's foot."""
        _, nfet, pfet = columns[name]
        low, high = nfet["sd"][0], pfet["sd"][to]
        via_stack(cell, low, "met1", "met2")
        via_stack(cell, high, "met1", "met2")
        rect(cell, "met2", low[0], low[1], low[2], row_p + 0.74)
        rect(cell, "met2", low[0], row_p + 0.3, high[2], row_p + 0.74)
        return low

    def up_to(column, name):
        """A column's own met2 straight to a bus."""
        via_stack(cell, column, "met1", "met2")
        y0, y1 = sorted((column[1], bus_y[name] + 0.5))
        rect(cell, "met2", column[0], y0, column[2], max(y1, column[3]))
        bus_via(centre(column), name)

    def to_ptap(column):
        rect(cell, "met1", column[0], ptap[1], column[2], column[3])

    def to_ntap(column, x):
        rect(cell, "met1", min(column[0], x - 0.15), column[1] + 0.1, max(column[2], x + 0.15), column[3] - 0.1)
        rect(cell, "met1", x - 0.15, column[1] + 0.1, x + 0.15, ntap[3])

    def under_n(a, b):
        """Two nfet columns joined under the row."""
        for column in (a, b):
            rect(cell, "met1", column[0], row_n - 0.5, column[2], column[3])
        rect(cell, "met1", a[0], row_n - 0.5, b[2], row_n - 0.2)

    def over_p(a, b):
        rect(cell, "met1", a[0], row_p + 0.1, b[2], row_p + 0.74)

    def left(name):
        return columns[name][0] - space / 2

    def right(name):
        _, nfet, pfet = columns[name]
        return (nfet or pfet)["box"][2] + space / 2

    # injector: minj (en) and minj2 (skb) in series from vdd_su, ni2 down the corridor to rinj
    inj2, inj = columns["inj2"][2], columns["inj"][2]
    over_p(inj2["sd"][1], inj["sd"][0])
    to_ntap(inj["sd"][1], right("inj"))
    gate_below("inj", "en")
    gate_below("inj2", "skb")

    # inj = not en
    _, nfet, pfet = columns["inj_inverter"]
    bus_via(centre(riser("inj_inverter", 0)), "inj")
    to_ptap(nfet["sd"][1])
    to_ntap(pfet["sd"][1], right("inj_inverter"))
    gate_out("inj_inverter", "en")

    # kt reset
    _, nfet, _ = columns["kt_reset"]
    up_to(nfet["sd"][0], "kt")
    to_ptap(nfet["sd"][1])
    gate_out("kt_reset", "en")

    def nor(first, second):
        """Two columns as a nor: pfets in series, nfets joined under the row; the output riser and the
        second pfet."""
        _, na, pa = columns[first]
        _, nb, pb = columns[second]
        to_ptap(na["sd"][0])
        to_ptap(nb["sd"][1])
        under_n(na["sd"][1], nb["sd"][0])
        over_p(pa["sd"][1], pb["sd"][0])
        to_ntap(pa["sd"][0], left(first))
        return riser(second, 1), pb

    # sk = nor(en, cs)
    sk, _ = nor("sk_en", "sk_cs")
    bus_via(centre(sk), "sk")
    gate_out("sk_en", "en")
    gate_out("sk_cs", "cs")

    # skb = not sk
    _, nfet, pfet = columns["skb_inverter"]
    skb = riser("skb_inverter", 0)
    bus_via(centre(skb), "skb")
    to_ptap(nfet["sd"][1])
    to_ntap(pfet["sd"][1], right("skb_inverter"))
    gate_out("skb_inverter", "sk")

    # vp and vc sinks: drains on the ports' risers, sources up to their buses
    _, sink, _ = columns["vp_sink"]
    vp_column, nsk, vp_far = sink["sd"]
    for column in (vp_column, vp_far):
        via_stack(cell, (column[0], row_n + 0.2, column[2], row_n + 0.6), "met1", "met2")
    rect(cell, "met2", vp_column[0], row_n + 0.2, vp_far[2], row_n + 0.6)
    via_stack(cell, (nsk[0], row_n + 1.2, nsk[2], row_n + 2.0), "met1", "met2")
    rect(cell, "met2", nsk[0], row_n + 1.2, nsk[2], bus_y["nsk"] + 0.5)
    bus_via(centre(nsk), "nsk")
    gate_out("vp_sink", "sk")
    _, vc_sink, _ = columns["vc_sink"]
    vc_column = vc_sink["sd"][0]
    via_stack(cell, vc_column, "met1", "met2")
    up_to(vc_sink["sd"][1], "nvs")
    gate_out("vc_sink", "sk")

    # hold = nor(ht, kt)
    _, pb = nor("hold_ht", "hold_kt")
    hold = pb["sd"][1]
    gate_out("hold_ht", "ht")
    gate_out("hold_kt", "kt")

    # ht reset
    _, nfet, _ = columns["ht_reset"]
    up_to(nfet["sd"][0], "ht")
    to_ptap(nfet["sd"][1])
    gate_out("ht_reset", "inj")

    # array heads up to their buses
    for i, name in ((0, "inj"), (7, "kt"), (8, "en"), (15, "ht"), (16, "cs"), (20, "nvs"), (21, "nsk")):
        head = head_via(i, "top")
        rect(cell, "met2", head[0], head[1], head[2], bus_y[name] + 0.5)
        bus_via(centre(head), name)

    # risers from the n ring: cs from the sink switch and en from the bay
    cs = sink_switch["sd"][1]
    via_stack(cell, cs, "met1", "met2")
    rect(cell, "met2", cs[0], cs[1], cs[2], bus_y["cs"] + 0.5)
    bus_via(centre(cs), "cs")
    rect(cell, "met2", en_x, en_y, en_x + 0.3, bus_y["en"] + 0.5)
    bus_via(en_x + 0.15, "en")

    # buses, each from its leftmost to its rightmost stop
    for name, y in bus_y.items():
        rect(cell, "met3", min(stops[name]), y, max(stops[name]), y + 0.5)

    # ni2: the injector's drain down the corridor to rinj's bottom head
    ni2 = inj2["sd"][0]
    head = head_via(19, "bottom")
    via_stack(cell, ni2, "met1", "met2")
    rect(cell, "met2", ni2[0], head[1], ni2[2], ni2[3])
    rect(cell, "met2", head[0], head[1], ni2[2], head[1] + 0.4)

    # vss_su: rvs's and rsk's bottom heads up the corridor
    su_x0 = array_ring[2] + 0.2
    for i in (20, 21):
        head = head_via(i, "bottom")
        rect(cell, "met2", head[0], head[1], su_x0 + 0.3, head[1] + 0.4)
    su_y0 = strips[20]["bottom"][1] + 0.3

    # timer mims below the substrate ring, plates on one met3 sheet tied to the array's ring;
    # ht and kt come down from their buses on met4
    mim_x, mim_size = n_x0 + 2.0, 32
    mim_top = p_ring[1] - 2.0
    mims = [cap_mim(cell, mim_x, mim_top - mim_size - k * (mim_size + 2.0), mim_size, mim_size) for k in range(4)]
    sheet = rect(cell, "met3", mims[-1]["bottom"][0], mims[-1]["bottom"][1], mims[0]["bottom"][2],
                 mims[0]["bottom"][3])
    tie_y = snap((mims[2]["bottom"][1] + mims[2]["bottom"][3]) / 2)
    via_stack(cell, (array_ring[2] - 0.29, tie_y - 0.5, array_ring[2] + 0.3, tie_y + 0.5), "met1", "met3")
    rect(cell, "met3", array_ring[2] - 0.29, tie_y - 0.5, sheet[0] + 0.1, tie_y + 0.5)
    for name, drop_x, targets in (("kt", array_ring[2] - 0.7, mims[1:]), ("ht", array_ring[2] + 0.3, mims[:1])):
        via_stack(cell, (drop_x, bus_y[name], drop_x + 0.6, bus_y[name] + 0.5), "met3", "met4")
        middles = [snap((mim["top"][1] + mim["top"][3]) / 2) for mim in targets]
        rect(cell, "met4", drop_x, middles[-1] - 0.3, drop_x + 0.6, bus_y[name] + 0.5)
        for middle, mim in zip(middles, targets):
            rect(cell, "met4", drop_x, middle - 0.3, mim["top"][0] + 1.0, middle + 0.3)

    # ports on met3 at the top edge; vp lands on the copies' gate line, vc and hold on their columns
    ports = []
    gate = copy["gate"]
    vp_x = centre(vp_column)
    via_stack(cell, (vp_x - 0.2, gate[1], vp_x + 0.2, gate[3]), "met1", "met2")
    ports.append(("vp", vp_column[0], gate[1], vp_column[2]))
    ports.append(("vc", vc_column[0], vc_column[1], vc_column[2]))
    ports.append(("hold", hold[0], hold[1], hold[2]))
    head = head_via(19, "top")
    ports.append(("x", head[0], head[1], head[2]))
    ports.append(("vss_su", su_x0, su_y0, su_x0 + 0.3))
    vss = (array_ring[0] + 0.05, array_ring[3] - 0.29, array_ring[0] + 0.45, array_ring[3] + 0.1)
    via_stack(cell, vss, "met1", "met2")
    ports.append(("vss", vss[0], vss[1], vss[2]))
    run_top = ptap[1] - 0.7
    via_stack(cell, (run_x - 0.3, run_top - 0.5, run_x + 0.3, run_top), "met2", "met3")
    rect(cell, "met3", run_x - 0.3, run_via[1], run_x + 0.3, run_top)
    ports.append(("run", run_x - 0.15, run_top - 0.5, run_x + 0.15))
    for name, x0, y0, x1 in ports:
        rect(cell, "met2", x0, y0, x1, top_edge - 0.2)
        middle = snap((x0 + x1) / 2)
        via_stack(cell, (middle - 0.25, top_edge - 0.8, middle + 0.25, top_edge - 0.2), "met2", "met3")
        rect(cell, "met3", middle - 0.25, top_edge - 0.8, middle + 0.25, top_edge)
        label(cell, "met3", middle, top_edge - 0.3, name)

    # vdd_su: the logic's n-well tap to the port and down to the n ring
    vdd_x = logic_x1 - 0.5
    via_stack(cell, (vdd_x - 0.25, ntap[1], vdd_x + 0.25, ntap[3]), "met1", "met2")
    via_stack(cell, (n_x1, n_y1 - 1.0, n_x1 + 0.29, n_y1), "met1", "met2")
    rect(cell, "met2", n_x1, n_y1 - 1.0, n_x1 + 0.29, ntap[3])
    port_x = ntap[0] + 36.0
    via_stack(cell, (port_x - 0.25, ntap[1], port_x + 0.25, ntap[3]), "met1", "met3")
    rect(cell, "met3", port_x - 0.25, ntap[1], port_x + 0.25, top_edge)
    label(cell, "met3", port_x, top_edge - 0.3, "vdd_su")
    return cell


def draw_enable():
    cell = layout.create_cell("krestel_enable")

    def centre(box):
        return snap((box[0] + box[2]) / 2)

    # resistor column at the left: ro0 .. ro3, sw at the top heads, off at the bottom heads
    strip_w, strip_l, strip_pitch = 0.35, 250, 0.83
    strip_x, body_y = 1.07, 7.15
    strips = [res_high_po(cell, strip_x + i * strip_pitch, body_y, strip_w, strip_l) for i in range(4)]
    res_inner = (strip_x - 0.48, body_y - 2.56, strip_x + 3 * strip_pitch + strip_w + 0.48, body_y + strip_l + 2.56)
    res_ring = ring(cell, "p", res_inner)
    rect(cell, "psdm", *grow(res_ring, 0.125))
    rect(cell, "rpm", strip_x - 0.46, body_y - 2.28, strip_x + 3 * strip_pitch + strip_w + 0.46,
         body_y + strip_l + 2.28)

    # off0 .. off3 rise on met3 beside the ring; each bottom head reaches its own on a met2 level
    # below the ring, the rightmost strip on the highest level, so that no level crosses a drop
    off_x = [res_ring[2] + 0.6 + 0.9 * k for k in range(4)]
    for k, strip in enumerate(strips):
        head, level = strip["bottom"], 0.3 + 1.0 * k
        via_stack(cell, (head[0], head[1] + 0.3, head[2], head[3] - 0.3), "met1", "met2")
        rect(cell, "met2", head[0], level, head[2], head[3] - 0.3)
        rect(cell, "met2", head[0], level, off_x[k] + 0.5, level + 0.5)
        via_stack(cell, (off_x[k], level, off_x[k] + 0.5, level + 0.5), "met2", "met3")

    # logic: fourteen columns, nfets on a row over a substrate tap, pfets on a row under an n-well tap.
    # A column's nfet and pfet share one poly gate, contacted at the nfet's bar, and the gate leaves
    # on met1 to the left of the column. Drains rise on met2 from the nfet's left column to the
    # pfet's, and the pfets' sources step aside on met1 to rise to the n-well tap between columns.
    x0, space = 11.5, 1.4
    column_x = [x0 + c * (1.08 + space) for c in range(14)]
    track_y = [260.5 + 1.0 * (3 - i) for i in range(4)]
    ptap = (res_ring[2] - 0.29, 264.6, column_x[13] + 2.0, 265.1)
    row_n = ptap[3] + 0.8
    stby_y, go_y, run_y, land_y = row_n + 2.0, row_n + 3.0, row_n + 4.0, row_n + 5.0
    row_p = row_n + 6.4
    ntap = (x0 - 2.6, row_p + 2.0, column_x[13] + 2.0, row_p + 2.5)
    top_edge = row_p + 3.5
    tap_strip(cell, "p", ptap)
    tap_strip(cell, "n", ntap)
    rect(cell, "nwell", x0 - 3.0, row_p - 0.5, ntap[2] + 0.18, ntap[3] + 0.18)

    # the resistors' ring joins the substrate tap
    rect(cell, "met1", res_ring[2] - 0.29, res_ring[3] - 0.29, res_ring[2], ptap[3])

    # per column: nfet width and pfet width (0 for none)
    sizes = [(0.42, 0.84), (0.42, 0.84)] + [(0.84, 0.84)] * 8 + [(0, 1.0), (1.0, 0)] + [(0.42, 0.84)] * 2
    nfets, pfets = [], []
    for x, (wn, wp) in zip(column_x, sizes):
        nfets.append(mos(cell, "n", x, row_n, wn, 0.5) if wn else None)
        pfets.append(mos(cell, "p", x, row_p, wp, 0.5) if wp else None)
        if wn and wp:
            rect(cell, "poly", x + 0.29, row_n + wn + 0.3, x + 0.79, row_p - 0.05)

    def gate_out(c, y):
        """The nfet's gate of column c to a met1 to met3 stack left of the column at height y."""
        gate, x = nfets[c]["gate"], column_x[c] - space / 2
        rect(cell, "met1", x - 0.15, gate[1], gate[2], gate[3])
        rect(cell, "met1", x - 0.15, gate[1], x + 0.15, y + 0.5)
        return via_stack(cell, (x - 0.2, y, x + 0.2, y + 0.5), "met1", "met3")

    def riser(c, low, high):
        """Met2 from the nfet's left column (or from low) to the pfet's left column (or to high)."""
        for device in (nfets[c], pfets[c]):
            if device:
                via_stack(cell, device["sd"][0], "met1", "met2")
        x = column_x[c]
        bottom = nfets[c]["box"][1] if low is None else low
        top = pfets[c]["box"][3] if high is None else high
        return rect(cell, "met2", x + 0.015, bottom, x + 0.275, top)

    def to_bus(c, y):
        x = column_x[c]
        return via_stack(cell, (x - 0.05, y, x + 0.34, y + 0.5), "met2", "met3")

    def to_ptap(column):
        rect(cell, "met1", column[0], ptap[1], column[2], column[3])

    def to_ntap(c, side):
        """A pfet's source column steps aside on met1 and rises to the n-well tap."""
        column = pfets[c]["sd"][side]
        x = column_x[c] - space / 2 if side == 0 else column_x[c] + 1.08 + space / 2
        rect(cell, "met1", min(column[0], x - 0.15), column[1] + 0.1, max(column[2], x + 0.15), column[3] - 0.1)
        rect(cell, "met1", x - 0.15, column[1] + 0.1, x + 0.15, ntap[3])

    ports = []

    # inverters: stby = not ena in column 0, run = not stby in column 1
    for c in (0, 1):
        riser(c, None, None)
        to_ptap(nfets[c]["sd"][1])
        to_ntap(c, 1)
    stby_via = to_bus(0, stby_y)
    run_via = to_bus(1, run_y)
    ena = gate_out(0, land_y)
    ports.append(("ena", centre(ena), land_y))
    stby = gate_out(1, stby_y)
    ports.append(("stby", centre(stby), stby_y))

    # nands: nb (go) under pa (go) in column a, na (en) under pb (en) in column b. The nfets'
    # shared node o joins their right columns under the row; sw rises from na's left column
    sw_risers = []
    for i in range(4):
        a, b = 2 + 2 * i, 3 + 2 * i
        nb, na, pa, pb = nfets[a], nfets[b], pfets[a], pfets[b]
        to_ptap(nb["sd"][0])
        o_left, o_right = nb["sd"][1], na["sd"][1]
        rect(cell, "met1", o_left[0], row_n - 0.5, o_left[2], o_left[3])
        rect(cell, "met1", o_right[0], row_n - 0.5, o_right[2], o_right[3])
        rect(cell, "met1", o_left[0], row_n - 0.5, o_right[2], row_n - 0.2)
        rect(cell, "met1", pa["sd"][1][0], row_p + 0.1, pb["sd"][0][2], row_p + 0.74)
        to_ntap(a, 0)
        to_ntap(b, 1)
        sw_risers.append(riser(b, track_y[i], None))
        gate_out(a, go_y)
        en = gate_out(b, land_y)
        ports.append((f"en{i}", centre(en), land_y))

    # sw: each riser on its own met2 track to its strip's top head; track 0 is the highest and
    # ends furthest left, so no track crosses another's riser or drop
    for i, (strip, sw) in enumerate(zip(strips, sw_risers)):
        head = strip["top"]
        via_stack(cell, (head[0], head[1] + 0.3, head[2], head[3] - 0.3), "met1", "met2")
        rect(cell, "met2", head[0], head[1] + 0.3, head[2], track_y[i] + 0.5)
        rect(cell, "met2", head[0], track_y[i], sw[2], track_y[i] + 0.5)

    # standby switches: mvp (vp to vdd, gate run) in column 10, mx (x to vss, gate stby) in column 11;
    # mvp's gate leaves to the right, onto run's riser, and vp rises from its drain over the n-well
    mvp, mx = pfets[10], nfets[11]
    to_ntap(10, 0)
    run_x = column_x[11] - space / 2
    gate = mvp["gate"]
    rect(cell, "met1", gate[0], gate[1], run_x + 0.2, gate[3])
    via_stack(cell, (run_x - 0.25, gate[1] - 0.1, run_x + 0.25, gate[3] + 0.1), "met1", "met3")
    column = mvp["sd"][1]
    vp = via_stack(cell, (column[0] - 0.07, column[1], column[2] + 0.07, column[3]), "met1", "met3")
    ports.append(("vp", centre(vp), vp[1]))
    gate_out(11, stby_y)
    to_ptap(mx["sd"][0])
    x_col = mx["sd"][1]
    via_stack(cell, x_col, "met1", "met2")
    x_x = centre(x_col)
    rect(cell, "met2", x_col[0], x_col[1], x_col[2], top_edge - 0.2)
    via_stack(cell, (x_x - 0.25, top_edge - 0.8, x_x + 0.25, top_edge - 0.2), "met2", "met3")
    ports.append(("x", x_x, top_edge - 0.8))

    # nor: go = nor(stby, hold), gp1 over gn1 (stby) in column 12, gp2 over gn2 (hold) in column 13.
    # The pfets' shared node gp joins their inner columns; go is both nfets' right columns, joined on
    # met2 along the row, and rises on met2 from gn2's right column to gp2's
    gn1, gn2, gp1, gp2 = nfets[12], nfets[13], pfets[12], pfets[13]
    to_ptap(gn1["sd"][0])
    to_ptap(gn2["sd"][0])
    to_ntap(12, 0)
    rect(cell, "met1", gp1["sd"][1][0], row_p + 0.1, gp2["sd"][0][2], row_p + 0.74)
    for device in (gn1, gn2, gp2):
        via_stack(cell, device["sd"][1], "met1", "met2")
    rect(cell, "met2", gn1["sd"][1][0], row_n, gn2["sd"][1][2], row_n + 0.42)
    rect(cell, "met2", gn2["sd"][1][0], row_n, gn2["sd"][1][2], gp2["box"][3])
    go_x = gn2["sd"][1][0]
    go_via = via_stack(cell, (go_x - 0.065, go_y, go_x + 0.325, go_y + 0.5), "met2", "met3")
    stby_gate = gate_out(12, stby_y)
    hold = gate_out(13, land_y)
    ports.append(("hold", centre(hold), land_y))

    # stby, go and run buses on met3 between the rows; go stays under run, which rises to its port at run_x
    rect(cell, "met3", stby_via[0], stby_y, stby_gate[2], stby_y + 0.5)
    rect(cell, "met3", column_x[2] - space / 2 - 0.2, go_y, go_via[2], go_y + 0.5)
    rect(cell, "met3", run_via[0], run_y, run_x + 0.25, run_y + 0.5)
    ports.append(("run", run_x, run_y))

    # off: each mim's capm to its track on met4, the plates on one met3 sheet on vss;
    # a capm keeps 1.34 um from other nets' met3
    mim_x, mim_size = off_x[-1] + 0.5 + 1.5, 32
    mims = [cap_mim(cell, mim_x, track_y[3] - 1.0 - mim_size - k * (mim_size + 2.0), mim_size, mim_size)
            for k in range(4)]
    for k, mim in enumerate(mims):
        middle = snap((mim["top"][1] + mim["top"][3]) / 2)
        rect(cell, "met4", off_x[k], middle - 0.3, mim["top"][0] + 1.0, middle + 0.3)
        via_stack(cell, (off_x[k], middle - 0.3, off_x[k] + 0.5, middle + 0.3), "met3", "met4")
    sheet = rect(cell, "met3", mims[-1]["bottom"][0], mims[-1]["bottom"][1], mims[0]["bottom"][2],
                 mims[0]["bottom"][3])
    for k in range(4):
        rect(cell, "met3", off_x[k], 0.3 + 1.0 * k, off_x[k] + 0.5, top_edge)
        ports.append((f"off{k}", off_x[k] + 0.25, None))

    # vss: the sheet rises on met3 through the substrate tap to the port
    vss_x = x0 - 1.6
    rect(cell, "met3", vss_x - 0.25, sheet[3] - 1.0, vss_x + 0.25, top_edge)
    via_stack(cell, (vss_x - 0.25, ptap[1], vss_x + 0.25, ptap[3]), "met1", "met3")
    ports.append(("vss", vss_x, None))

    # vdd from the n-well tap
    vdd_x = column_x[11] + 2.5
    via_stack(cell, (vdd_x - 0.25, ntap[1], vdd_x + 0.25, ntap[3]), "met1", "met3")
    ports.append(("vdd", vdd_x, ntap[1]))

    for name, x, y in ports:
        if y is not None:
            rect(cell, "met3", x - 0.25, y, x + 0.25, top_edge)
        label(cell, "met3", x, top_edge - 0.3, name)
    return cell


def ports_of(cell):
    """Port name and position of each met3 label of a block."""
    found = {}
    for shape in cell.shapes(layer("met3", LABEL_PURPOSE)).each():
        text = shape.text
        found[text.string] = (text.x / 1000, text.y / 1000)
    return found


def draw_top(blocks):
    """Blocks side by side, port edges level; a channel of met2 tracks above them joins the shared nets.

    Each block brings its ports to one edge on met3, and a block with them on
    its bottom edge is turned by 180 degrees. A net that joins blocks gets a met2 track across
    the channel; a port that is also a pin of the top cell runs on up to the
    top cell's edge and is labelled there.
    """
    cell = layout.create_cell("krestel_bias")
    gap = 8.0
    edge = 0.0

    stubs = {}
    x = 0.0
    for block in blocks:
        box = block.bbox()
        ports = ports_of(block)
        flipped = all(py - box.bottom / 1000 < box.top / 1000 - py for _, py in ports.values())
        if flipped:
            trans = db.Trans(db.Trans.R180, db.Vector(nm(snap(x)) + box.right, box.bottom))
        else:
            trans = db.Trans(db.Vector(nm(snap(x)) - box.left, -box.top))
        cell.insert(db.CellInstArray(block.cell_index(), trans))
        for name, (px, _) in ports.items():
            stubs.setdefault(name, []).append(snap((-px if flipped else px) + trans.disp.x / 1000))
        x += box.width() / 1000 + gap

    # vp, the ripple-critical net, runs between two vdd tracks; vc, which hangs from vdd, and the
    # enable block's lines lie above them, run (at vdd, with its ripple) away from tap, sb and x
    tracks = ["tap", "sb", "x", "vss", "vdd", "vp", "vdd", "vc", "run", "stby", "hold",
              "off0", "off1", "off2", "off3"]
    pins = ["vdd", "vdd_su", "vss", "iout0", "iout1", "iout2", "iout3",
            "tc4", "tc3", "tc2", "tc1", "tc0", "r14", "r13", "r12", "r11", "r10", "ena", "en0", "en1", "en2", "en3",
            "vss_su"]
    pitch, width = 1.6, 0.6
    levels = {}
    for index, name in enumerate(tracks):
        levels.setdefault(name, []).append(edge + 2.0 + index * pitch)
    top_edge = edge + 2.0 + len(tracks) * pitch + 1.0

    # a pin with a track leaves the channel only at its labelled stub, so that the
    # start-up's vss does not cross the vp track on its way to the edge
    for name, xs in stubs.items():
        for index, px in enumerate(xs):
            if name in pins and (index == 0 or name not in levels):
                reach = top_edge
            else:
                reach = max(levels.get(name, [edge])) + width / 2
            rect(cell, "met3", px - 0.25, edge - 0.5, px + 0.25, reach)
        for y in levels.get(name, []):
            if len(xs) > 1 or name in pins:
                rect(cell, "met2", min(xs) - 0.3, y - width / 2, max(xs) + 0.3, y + width / 2)
                for px in xs:
                    via_stack(cell, (px - 0.25, y - width / 2, px + 0.25, y + width / 2), "met2", "met3")
        if name in pins:
            label(cell, "met3", xs[0], top_edge - 0.3, name)

    # a met1 vdd plate under the vp track and its two vdd neighbours, so that vp's
    # wiring faces vdd and not the substrate
    low, high = levels["vdd"][0] - width / 2, levels["vdd"][1] + width / 2
    shield = rect(cell, "met1", min(stubs["vp"]) - 0.3, low, max(stubs["vp"]) + 0.3, high)
    for y in levels["vdd"]:
        via_stack(cell, (shield[0], y - width / 2, shield[2], y + width / 2), "met1", "met2")
    return cell


def write(cell, folder):
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(os.path.join(folder, cell.name + ".gds"), options)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(folder, exist_ok=True)
    blocks = [draw() for draw in BLOCKS]
    for block in blocks:
        write(block, folder)
    write(draw_top(blocks), folder)


# left to right in the top cell: the trim network beside the core, the start-up and the enable block
# between the core and the mirror, so that the vp track stays short
BLOCKS = [draw_trim, draw_core, draw_startup, draw_enable, draw_mirror]

if __name__ == "__main__":
    main()
