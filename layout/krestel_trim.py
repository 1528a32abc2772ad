"""Layout of krestel_trim (cells/krestel_trim.spice): the feed-forward string under the dampers, R1 with its switches, and the TC string with its tap tree."""

import klayout.db as db

from devices import layout, nm, snap, rect, label, grow, via_stack, mos, tap_strip, ring, res_high_po, cap_mim2, strap


def draw_trim():
    cell = layout.create_cell("krestel_trim")
    top_edge = 260.0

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

    # feed-forward: 2 dummies, 32 strips from vdd to sb, 2 dummies
    feed, feed_ring = strip_array(0.29 + 0.48, 0.29 + 0.48 + 2.08, 0.35, 250, 0.83, 36)
    serpentine(feed[2:34], "top")

    # every ring of the right-hand column starts at column_x, on a vss spine; x runs down over the gap
    column_x = feed_ring[2] + 0.3
    inner_x = column_x + 0.29
    channel_x = inner_x - 0.95

    # r1 switches sw4 .. sw0, nf 8 of 5 um. Even columns strap on the lower band
    # and odd ones on the upper, so that neighbours share a strap and the
    # switch current stays inside the row.
    r1_pitch, r1_w, r1_l = 1.89, 1.41, 8.8
    r1_x = inner_x + 0.48
    r1_centre = r1_x + 14 * r1_pitch + snap(r1_w / 2)
    switch_y, switch_w = 246.5, 5.0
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

    # sb: r1's top to the port, the feed's end across on met2, under x
    sb_x = centre(sb_stack)
    rect(cell, "met3", sb_x - 0.5, sb_stack[1], sb_x + 0.5, top_edge)
    feed_sb_x = centre(feed[33]["top"])
    via_stack(cell, (feed_sb_x - 0.2, 253.5, feed_sb_x + 0.2, 254.5), "met1", "met2")
    rect(cell, "met2", feed_sb_x - 0.2, 253.5, sb_x + 0.5, 254.5)
    via_stack(cell, (sb_x - 0.5, 253.5, sb_x + 0.5, 254.5), "met2", "met3")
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
    last_row = -4 * row_pitch

    # the code inverters stand in a band between r1 and the tree at the left, and each level's
    # tc and tcb come down on met3 beside them, the lowest level furthest left
    tree_top = r1_ring[1] - 4.6
    dy = tree_top - (3.265 + 0.4 + 0.29 - last_row)

    def lift(y):
        return dy - y

    inverter_x = [inner_x + 0.75 + 2.05 * bit for bit in range(5)]
    code_x = [(x - 0.35, x + 0.935) for x in inverter_x]
    landings = []
    tap_port_x = vss_x + 1.0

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

        # tc and tcb lines from their drops; each drop's met3 ends on its line
        tc_drop, tcb_drop = code_x[level]
        rect(part, "met2", tcb_drop - 0.3, tcb_line[0], max(d["gate"][2] for d in devices[0::2]), tcb_line[1])
        rect(part, "met2", tc_drop - 0.3, tc_line[0], max(d["gate"][2] for d in devices[1::2]), tc_line[1])
        for x, line in ((tc_drop, tc_line), (tcb_drop, tcb_line)):
            rect(part, "via2", x - 0.1, line[0] + 0.075, x + 0.1, line[1] - 0.075)
        landings.append((lift(tc_line[1]), lift(tcb_line[1])))

    tree_inner = (inner_x, last_row - 3.265 - 0.4, tc_x + 34 * tc_pitch + tc_w + 0.48, 0.4)
    ring(part, "p", tree_inner)

    cell.insert(db.CellInstArray(part.cell_index(), db.Trans(db.Trans.M0, db.Vector(0, nm(dy)))))
    rect(cell, "met3", tap_port_x - 0.2, lift(tap_via[3]), tap_port_x + 0.2, top_edge)
    ports.append(("tap", tap_port_x))

    # code inverters: nfets over the tree's ring, which is their substrate tap, and pfets under an
    # n-well tap. Each pfet's source steps left to rise to the tap, past its gate's contact
    row_n = tree_top + 0.34
    row_p = row_n + 1.3
    code_tap = (inverter_x[0] - 0.5, row_p + 1.7, inverter_x[-1] + 1.28, row_p + 2.2)
    tap_strip(cell, "n", code_tap)
    rect(cell, "nwell", code_tap[0] - 0.18, row_p - 0.18, code_tap[2] + 0.18, code_tap[3] + 0.18)
    code_vdd_x = inverter_x[1] + 1.55
    via_stack(cell, (code_vdd_x - 0.25, code_tap[1], code_vdd_x + 0.25, code_tap[3]), "met1", "met4")
    for bit, x in enumerate(inverter_x):
        nfet = mos(cell, "n", x, row_n, 0.5, 0.5)
        pfet = mos(cell, "p", x, row_p, 1.0, 0.5)
        rect(cell, "poly", x + 0.29, row_n + 0.8, x + 0.79, row_p - 0.05)
        source = nfet["sd"][0]
        rect(cell, "met1", source[0], tree_top - 0.29, source[2], source[3])
        source = pfet["sd"][0]
        rect(cell, "met1", x - 0.5, source[1] + 0.1, source[2], source[3] - 0.1)
        rect(cell, "met1", x - 0.5, source[1] + 0.1, x - 0.2, code_tap[3])
        for device in (nfet, pfet):
            via_stack(cell, device["sd"][1], "met1", "met2")
        drain = nfet["sd"][1]
        rect(cell, "met2", drain[0], row_n, drain[2], row_p + 1.0)

        # tc from the gate and tcb from the drain, down to their level of the tree
        tc_drop, tcb_drop = code_x[bit]
        gate = nfet["gate"]
        rect(cell, "met1", tc_drop - 0.2, gate[1], gate[2], gate[3])
        tc_stack = via_stack(cell, (tc_drop - 0.2, gate[1] - 0.1, tc_drop + 0.2, gate[3] + 0.2), "met1", "met3")
        tcb_stack = via_stack(cell, (tcb_drop - 0.2, row_n, tcb_drop + 0.2, row_n + 0.5), "met2", "met3")
        tc_bottom, tcb_bottom = landings[bit]
        rect(cell, "met3", tc_drop - 0.2, tc_bottom, tc_drop + 0.2, tc_stack[3])
        rect(cell, "met3", tcb_drop - 0.2, tcb_bottom, tcb_drop + 0.2, tcb_stack[3])

    # tc4 .. tc0 come down beside tap and cross the tree's top on met4 to their inverters
    for bit in range(5):
        x = tap_port_x + 0.9 * (5 - bit)
        y = tree_top - 4.5 + 1.0 * bit
        tc_drop = code_x[bit][0]
        rect(cell, "met3", x - 0.2, y, x + 0.2, top_edge)
        via_stack(cell, (x - 0.2, y, x + 0.2, y + 0.6), "met3", "met4")
        rect(cell, "met4", tc_drop - 0.2, y, x + 0.2, y + 0.6)
        via_stack(cell, (tc_drop - 0.2, y, tc_drop + 0.2, y + 0.6), "met3", "met4")
        ports.append((f"tc{bit}", x))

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

    # vss spine, one implant over the gap, and bridges to the right-aligned rbot ring
    rect(cell, "met1", feed_ring[2] - 0.1, upper_a_ring[1], column_x + 0.1, switch_ring[3])
    rect(cell, "psdm", feed_ring[2], upper_a_ring[1] - 0.125, column_x, switch_ring[3] + 0.125)
    rect(cell, "met1", step_ring[2] - 0.29, lower_ring[3] - 0.1, step_ring[2], step_ring[1] + 0.1)
    rect(cell, "met1", lower_ring[0], upper_b_ring[3] - 0.1, lower_ring[0] + 0.29, lower_ring[1] + 0.1)
    ports.append(("vss", vss_x))

    # feed switch above the feed's top: drain on the feed's first head, gate on stby,
    # source on an n-well tap beside it
    feed_x = centre(feed[2]["top"])
    switch = mos(cell, "p", 4.0, 256.4, 1.0, 0.5)
    feed_tap = (5.6, 256.4, 6.1, 258.4)
    tap_strip(cell, "n", feed_tap)
    rect(cell, "nwell", switch["box"][0] - 0.18, 256.22, feed_tap[2] + 0.18, feed_tap[3] + 0.18)
    via_stack(cell, (feed_x - 0.16, 253.5, feed_x + 0.16, 254.5), "met1", "met2")
    drain = switch["sd"][0]
    via_stack(cell, drain, "met1", "met2")
    rect(cell, "met2", feed_x - 0.16, 253.5, feed_x + 0.16, 257.2)
    rect(cell, "met2", feed_x - 0.16, 256.6, drain[2], 257.2)
    source = switch["sd"][1]
    rect(cell, "met1", source[0], source[1] + 0.1, feed_tap[0], source[3] - 0.1)
    gate = switch["gate"]
    middle = centre(gate)
    rect(cell, "met1", middle - 0.145, gate[1], middle + 0.145, 258.5)
    stby = via_stack(cell, (middle - 0.25, 258.0, middle + 0.25, 258.5), "met1", "met3")
    rect(cell, "met3", stby[0], stby[1], stby[2], top_edge)
    ports.append(("stby", middle))

    # vdd: the feed switch's tap, and across on met4 to the code inverters' n-tap
    vdd_x = centre(feed_tap)
    via_stack(cell, (feed_tap[0], 257.6, feed_tap[2], 258.4), "met1", "met4")
    rect(cell, "met3", feed_tap[0], 257.6, feed_tap[2], top_edge)
    rect(cell, "met4", feed_tap[0], 257.6, code_vdd_x + 0.25, 258.4)
    rect(cell, "met4", code_vdd_x - 0.25, code_tap[1], code_vdd_x + 0.25, 258.4)
    ports.append(("vdd", vdd_x))

    # dampers over the feed string: x on met5, dropping onto its channel over the gap, and
    # vss on the met4 plate, which drops to the ring's left side
    for bottom in (1.0, 72.5):
        damper = cap_mim2(cell, 0.5, bottom, 28.8, 69.4)
        plate = damper["bottom"]
        for y in range(int(plate[1]) + 4, int(plate[3]) - 1, 10):
            via_stack(cell, (0.0, y, 0.45, y + 1.0), "met1", "met4")
        middle = snap(bottom + 34.7)
        drop = via_stack(cell, (plate[2] + 1.0, middle - 1.0, plate[2] + 3.1, middle + 1.0), "met3", "met5")
        rect(cell, "met5", damper["top"][2] - 2.0, drop[1], drop[2], drop[3])
        rect(cell, "met3", channel_x - 0.25, drop[1], channel_x + 0.25, upper_a_y + tc_l + 0.6)

    cell.flatten(True)
    if layout.has_cell("krestel_trim_tree"):
        layout.delete_cell(part.cell_index())
    for name, x in ports:
        label(cell, "met3", x, top_edge - 0.3, name)
    return cell
