"""Layout of krestel_core (cells/krestel_core.spice): the divider array, MA and MB, and the gate and damping capacitors."""

from devices import layout, rect, label, grow, via_stack, mos, ring, res_high_po, cap_mim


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
