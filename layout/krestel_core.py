"""Layout of krestel_core (cells/krestel_core.spice): the divider array, MA and MB, and the gate capacitors."""

import klayout.db as db

from devices import layout, nm, rect, label, grow, via_stack, mos, ring, res_high_po, cap_mim2


def draw_pair_row(row):
    """MA and MB as one row (dummy b b a b b dummy) mirrored about MA, which the core turns into a column."""
    unit_pitch = 5.18
    units = [mos(row, "n", d * unit_pitch, 0.0, 10, 4) for d in range(7)]
    dummy_l, dummy_r = units[0], units[-1]
    rect(row, "nsdm", -0.125, -0.125, units[-1]["box"][2] + 0.125, 10.125)
    inner = (units[0]["ring"][0], units[0]["ring"][1], units[-1]["ring"][2], units[0]["ring"][3])
    outer = ring(row, "p", inner)

    rect(row, "met1", inner[0], 8.0, dummy_l["sd"][1][2], 8.5)
    rect(row, "met1", dummy_r["sd"][0][0], 8.0, inner[2], 8.5)
    for dummy in (dummy_l, dummy_r):
        middle = (dummy["gate"][0] + dummy["gate"][2]) / 2
        rect(row, "met1", middle - 0.25, dummy["gate"][1], middle + 0.25, inner[3])
    return units, outer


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

    top_edge = array_ring[3] + 4.3
    head_y0, head_y1 = x_node[1], x_node[3]

    # ma and mb turned into a column right of the array, gates towards it and top level with it,
    # so that the tie tracks rise straight to the ports with vp's nearest the right-hand edge
    row = layout.create_cell("krestel_core_pairs")
    units, row_outer = draw_pair_row(row)
    dummy_l, b1, b2, ma, b3, b4, dummy_r = units
    column_x = array_ring[2] + 0.4 + row_outer[3]
    column_y = array_ring[3] - row_outer[2]
    cell.insert(db.CellInstArray(row.cell_index(), db.Trans(db.Trans.R90, db.Vector(nm(column_x), nm(column_y)))))

    def turned(box):
        return (column_x - box[3], column_y + box[0], column_x - box[1], column_y + box[2])

    def across(row_y):
        return column_x - row_y

    # implant across the gap between the rings, and met1 ties joining them
    column = turned(row_outer)
    rect(cell, "psdm", array_ring[2], column[1] - 0.125, column[0] + 0.125, column[3] + 0.125)
    for y in (column[1] + 1.2, column[3] - 1.2):
        rect(cell, "met1", array_ring[2] - 0.1, y - 0.25, column[0] + 0.1, y + 0.25)

    def tie(columns, y0, y1, x0, x1):
        for sd in columns:
            via_stack(row, (sd[0], y0, sd[2], y1), "met1", "met2")
        return rect(row, "met2", x0, y0, x1, y1)

    # source and drain tracks, mirrored about ma; each pair of b units shares
    # its facing drains so that vp's met1 borders only vp and gb, because
    # every femtofarad from vp to ground costs supply rejection
    riser = row_outer[2] + 1.0
    vp_cols = [b1["sd"][1], b2["sd"][0], b3["sd"][1], b4["sd"][0]]
    sb_cols = [b1["sd"][0], b2["sd"][1], b3["sd"][0], b4["sd"][1]]
    tie(vp_cols, 1.0, 1.32, vp_cols[0][0], riser)
    tie(sb_cols, 2.5, 2.82, sb_cols[0][0], riser)
    tie([dummy_l["sd"][0], dummy_l["sd"][1], ma["sd"][0]], 4.0, 4.5, dummy_l["sd"][0][0], ma["sd"][0][2])
    x_drain = turned(tie([ma["sd"][1]], 5.5, 6.0, row_outer[0] - 2.0, ma["sd"][1][2]))

    # gate stubs out over the ring: gb to a met4 bus beside the column, ga to met3
    gb_bus_x, ga_stub_x = array_ring[2] - 2.1, array_ring[2] - 1.0

    def stub(device, reach, top):
        middle = (device["gate"][0] + device["gate"][2]) / 2
        box = (middle - 0.3, device["gate"][1], middle + 0.3, device["gate"][3])
        via_stack(row, box, "met1", "met2")
        rect(row, "met2", box[0], box[1], box[2], across(reach))
        return turned(via_stack(row, (box[0], across(reach) - 0.6, box[2], across(reach)), "met2", top))

    gb_stubs = [stub(device, gb_bus_x, "met4") for device in (b1, b2, b3, b4)]
    ga_stub = stub(ma, ga_stub_x, "met3")

    # x plate on met4 over the array and the clear strip under the column, the bottom plate of every
    # gate capacitor. Only x may face the dividers, because a plate over a strip sets which node its
    # gate feels. It stops short of the heads, where ga and gb drop to met2
    foot_y0, foot_y1 = strips[0]["bottom"][1], strips[0]["bottom"][3]
    plate = rect(cell, "met4", array_ring[0], foot_y1 + 0.4, gb_bus_x - 0.9, head_y0 - 0.45)
    via_stack(cell, x_node, "met1", "met4")
    rect(cell, "met4", x_node[0], plate[3] - 0.5, x_node[2], x_node[3])
    rect(cell, "met3", x_node[0], x_node[1], x_node[2], top_edge)
    via_stack(cell, (x_drain[0], x_drain[1], x_drain[2], x_drain[1] + 1.0), "met2", "met4")
    rect(cell, "met4", plate[2] - 0.5, plate[1], column[2] - 0.1, x_drain[1] + 1.0)

    # gate capacitors on cap_mim_m3_2 over the array, their met5 plates on the gates: cgb's halves
    # at the top under gb's line, cga at the foot, and ga's line up the right-hand side of the plate.
    # Each cap2m keeps 1.4 um from the drops' met4, since Magic asks 1.34 um to unrelated met4
    cap_x, cgb_w, cgb_l, cga_w, cga_l = 1.0, 48, 73.49, 52, 11.03
    cgb_high = cap_mim2(cell, cap_x, head_y0 - 1.4 - cgb_l, cgb_w, cgb_l)
    cgb_low = cap_mim2(cell, cap_x, cgb_high["top"][1] - 2.08 - cgb_l, cgb_w, cgb_l)
    cga = cap_mim2(cell, cap_x, foot_y1 + 1.4, cga_w, cga_l)

    # gb: a met5 line over the top heads from b's second jump to the bus, the cgb plates hanging from it
    gb_drop = (strip_x(5) - 0.5, head_y0, strip_x(6) + strip_w + 0.5, head_y1)
    via_stack(cell, gb_drop, "met2", "met5")
    bus_drop = via_stack(cell, (gb_bus_x - 0.4, head_y0, gb_bus_x + 2.0, head_y1), "met4", "met5")
    rect(cell, "met5", gb_drop[0], head_y0, bus_drop[2], head_y1)
    rect(cell, "met5", cgb_high["top"][0], cgb_high["top"][3] - 0.5, cgb_high["top"][2], head_y0 + 0.1)
    rect(cell, "met5", cgb_low["top"][0], cgb_low["top"][3] - 0.5, cgb_low["top"][2], cgb_high["top"][1] + 0.5)
    rect(cell, "met4", gb_bus_x, gb_stubs[0][1], gb_bus_x + 0.6, head_y1)

    # ga: a's 11th link up to cga's plate, then a met5 line over the x plate to ma's stub.
    # 57 fF from ga to the substrate left a 1.8% tail in the outputs that took 20 us to settle
    # at ss 85 C 1.62 V high R, so ga runs over x wherever it can; capacitance to x does no harm
    ga_via = (strip_x(23) - 0.5, foot_y0, strip_x(24) + strip_w + 0.5, foot_y1)
    via_stack(cell, ga_via, "met2", "met5")
    rect(cell, "met5", ga_via[0], ga_via[1], ga_via[2], cga["top"][1] + 0.5)
    ga_y = (ga_stub[1] + ga_stub[3]) / 2
    ga_drop = via_stack(cell, (ga_stub[0] - 0.1, ga_y - 1.2, ga_stub[0] + 2.3, ga_y + 1.2), "met3", "met5")
    ga_line = rect(cell, "met5", cga["top"][2] - 1.8, cga["top"][3] - 0.5, cga["top"][2], ga_drop[3])
    rect(cell, "met5", ga_line[0], ga_drop[1], ga_drop[2], ga_drop[3])

    # ports on met3 at the top edge, vp at the right-hand end facing the start-up
    via_stack(cell, tap_node, "met1", "met3")
    rect(cell, "met3", tap_node[0], tap_node[1], tap_node[2], top_edge)
    vss_port = via_stack(cell, (column[0] + 0.7, column[3] - 0.29, column[0] + 1.5, column[3] + 0.31), "met1", "met3")
    rect(cell, "met3", vss_port[0], vss_port[1], vss_port[2], top_edge)
    risers = {}
    for name, track in (("vp", 1.0), ("sb", 2.5)):
        box = turned(via_stack(row, (riser - 0.5, track, riser, track + 0.5), "met2", "met3"))
        risers[name] = rect(cell, "met3", box[0], box[1], box[2], top_edge)
    for name, box in (("x", x_node), ("tap", tap_node), ("vss", vss_port), ("vp", risers["vp"]),
                      ("sb", risers["sb"])):
        label(cell, "met3", (box[0] + box[2]) / 2, top_edge - 0.3, name)

    cell.flatten(True)
    return cell
