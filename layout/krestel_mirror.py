"""Layout of krestel_mirror (cells/krestel_mirror.spice): the common-centroid PMOS array, cascodes, output switches and the vp and vc capacitors."""

import klayout.db as db

from devices import layout, layer, nm, snap, rect, label, via_stack, mos, tap_strip, ring, cap_mim2, strap


def draw_array(cell):
    """The transistors, drawn along x with their port pads on the bottom side; returns the boxes that the
    block's own wiring reaches, in this cell's frame."""
    pads = {}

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
    tap1 = (bus_x[-1] + track_w + 0.4, tap1_y, n_inner_x1, tap1_y + 0.6)
    tap_strip(cell, "n", tap1)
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

    # the n-well runs on 8 um past row 1's gate line, so that the line's fringe lands on vdd, not on the substrate
    well_y1 = n_inner_y1 + 8.0
    rect(cell, "nwell", frame_n[0] - 0.18, n_inner_y1, frame_n[2] + 0.18, well_y1)
    p_inner_y1 = well_y1 + 0.5

    # vp spine: cascode diode drain and both rows' gates
    middles = [(box[1] + box[3]) / 2 for box in vp_straps]
    spine = rect(cell, "met3", spine_x0, strap_y, spine_x1, max(middles) + 0.25)
    diode = cascodes["mpcb"]["sd"]
    rect(cell, "met2", spine_x0, strap_y, diode[1][2], strap_y + 0.5)
    via_stack(cell, (spine_x0, strap_y, spine_x1, strap_y + 0.5), "met2", "met3")
    for strap_box, middle in zip(vp_straps, middles):
        via_stack(cell, (strap_box[2] - 0.6, strap_box[1], strap_box[2], strap_box[3]), "met1", "met2")
        rect(cell, "met2", strap_box[2] - 0.6, middle - 0.25, spine_x1, middle + 0.25)
        via_stack(cell, (spine_x0, middle - 0.25, spine_x1, middle + 0.25), "met2", "met3")

    frame_p = ring(cell, "p", (p_inner_x0, p_inner_y0, p_inner_x1, p_inner_y1))
    rect(cell, "met1", vss_col[0], frame_p[1], vss_col[2], vss_col[1])
    for device in steers:
        source = device["sd"][0]
        rect(cell, "met1", source[0], frame_p[1], source[2], source[1])

    # port pads: the met2 drain straps of mpca and the output cascodes, met3 over the switch gates
    for name, device in [("x", cascodes["mpca"])] + [(f"iout{k}", cascodes[f"mc{k}"]) for k in range(4)]:
        middle = snap((device["box"][0] + device["box"][2]) / 2)
        pads[name] = (middle - 0.3, strap_y, middle + 0.3, strap_y + 0.5)
    for k, device in enumerate(steers):
        gate = device["gate"]
        middle = snap((gate[0] + gate[2]) / 2)
        pads[f"off{k}"] = via_stack(cell, (middle - 0.25, gate[1], middle + 0.25, gate[3] + 0.12), "met1", "met3")
    pads["vc"] = via_stack(cell, (riser_x, hop_y, riser_x + 0.5, hop_y + 0.5), "met2", "met3")
    pads["riser"] = (riser_x, hop_y, riser_x + 0.5, vc[3] + 0.05)
    pads["spine"] = spine
    pads["tap"] = tap1
    pads["n_ring"] = frame_n
    pads["p_ring"] = frame_p
    pads["edge"] = frame_p[2] + 0.125
    return pads


def draw_mirror():
    """The array turned upright under one met4 sheet on vdd that carries the vp and vc capacitors;
    ports on met3 along the bottom edge."""
    cell = layout.create_cell("krestel_mirror")
    array = layout.create_cell("krestel_mirror_array")
    pads = draw_array(array)
    height = pads["edge"]
    cell.insert(db.CellInstArray(array.cell_index(), db.Trans(db.Trans.R270, db.Vector(0, nm(height)))))

    def turn(box):
        return (box[1], height - box[2], box[3], height - box[0])

    spine, tap1 = turn(pads["spine"]), turn(pads["tap"])
    n_ring, p_ring = turn(pads["n_ring"]), turn(pads["p_ring"])
    n_bottom = (n_ring[1], n_ring[1] + 0.29)
    p_bottom = (p_ring[1], p_ring[1] + 0.29)

    # port columns left of the p ring, the highest pad outermost so that no two cross
    # The outputs and x run on met2 under a met3 plate on vss, with a vss line between each two. Under
    # the vdd sheet alone an output had 10 fF to vdd, which adds supply ripple, and two neighbours shared 7 fF.
    names = sorted(["vc", "x"] + [f"iout{k}" for k in range(4)] + [f"off{k}" for k in range(4)],
                   key=lambda name: turn(pads[name])[1])
    column_w, column_pitch, shield_w = 0.4, 0.8, 0.35
    shielded = [f"iout{k}" for k in range(4)] + ["x"]
    middle, shields = -0.6, []
    for index, name in enumerate(names):
        pad = turn(pads[name])
        if name not in shielded:
            if index:
                middle -= column_pitch
            rect(cell, "met3", middle - column_w / 2, pad[1], pad[2], pad[3])
            rect(cell, "met3", middle - column_w / 2, 0, middle + column_w / 2, pad[3])
        else:
            # 0.4 um from the switch gates' columns, as m3.3cd wants beside the plate
            shield_x = middle - column_w / 2 - (0.3 if shields else 0.4) - shield_w
            shields.append(rect(cell, "met2", shield_x, 0.8, shield_x + shield_w, pad[1] - 0.4))
            middle = shield_x - 0.3 - column_w / 2
            rect(cell, "met2", middle - column_w / 2, pad[1], pad[2], pad[3])
            rect(cell, "met2", middle - column_w / 2, 0.3, middle + column_w / 2, pad[3])
            via_stack(cell, (middle - column_w / 2, 0.3, middle + column_w / 2, 1.2), "met2", "met3")
            rect(cell, "met3", middle - column_w / 2, 0, middle + column_w / 2, 1.2)
        label(cell, "met3", middle, 0.2, name)
    left = middle - column_w / 2 - 0.5
    rect(cell, "met1", shields[-1][0], 0.8, p_ring[0] + 0.29, 1.6)
    cover = rect(cell, "met3", left + 0.2, 2.0, shields[0][2], turn(pads["x"])[3] + 0.5)
    rect(cell, "met3", cover[0], max(turn(pads[name])[3] for name in names if name not in shielded) + 0.4,
         1.5, cover[3])
    for shield in shields:
        via_stack(cell, (shield[0], 0.8, shield[2], 1.6), "met1", "met2")
        via_stack(cell, (shield[0], cover[1], shield[2], shield[3]), "met2", "met3")

    # vss from the p ring
    vss_x = 35.0
    via_stack(cell, (vss_x, p_bottom[0] - 0.05, vss_x + 1.0, p_bottom[1]), "met1", "met3")
    rect(cell, "met3", vss_x, 0, vss_x + 1.0, p_bottom[1])
    label(cell, "met3", vss_x + 0.5, 0.2, "vss")

    # vp runs down from the spine to the edge over a met2 plate on vdd, which covers the p ring and
    # the substrate between the rings, so that vp's track faces vdd below as well as above
    vdd_x, vp_x = 40.0, 45.5
    floor = rect(cell, "met2", vdd_x, 0, vp_x + 4.0, n_bottom[1])
    via_stack(cell, (floor[0], n_bottom[0], floor[2], n_bottom[1]), "met1", "met2")
    rect(cell, "met3", vdd_x, 0, vdd_x + 1.0, 3.0)
    via_stack(cell, (vdd_x, 0.6, vdd_x + 1.0, 3.0), "met2", "met4")
    label(cell, "met3", vdd_x + 0.5, 0.2, "vdd")
    rect(cell, "met3", vp_x, 0, vp_x + 1.0, spine[3])
    label(cell, "met3", vp_x + 0.5, 0.2, "vp")

    # drops to met5 under the capacitors: vc from the riser, vp from its track 4.5 um off the edge,
    # away from the top cell's channel
    drop = 2.2
    vp_drop = via_stack(cell, (vp_x + 0.5 - drop / 2, 4.5, vp_x + 0.5 + drop / 2, 4.5 + drop), "met3", "met5")
    riser = turn(pads["riser"])
    middle_x, middle_y = snap((riser[0] + riser[2]) / 2), snap((riser[1] + riser[3]) / 2)
    vc_drop = via_stack(cell, (middle_x - drop / 2, middle_y - drop / 2, middle_x + drop / 2, middle_y + drop / 2),
                        "met2", "met5")

    # capacitors: vc on the left, vp on the right, a met5 line on vdd between them over the tap strip
    # Magic wants 1.34 um from a cap2m to unrelated met4, so the drops' islands keep 1.5 um.
    cap_l, cap_gap = 60.4, 1.0
    vc_w, vp_w = 33.515, 41.385
    guard_x = snap((tap1[0] + tap1[2]) / 2)
    columns = []
    for x0, w, drop_box in ((guard_x - 2.4 - vc_w, vc_w, vc_drop), (guard_x + 2.4, vp_w, vp_drop)):
        y0 = snap(drop_box[3] + 1.5)
        caps = [cap_mim2(cell, x0, y0 + i * (cap_l + cap_gap), w, cap_l) for i in range(4)]
        # the top plates merge into one met5 plate per net, since m5.2 wants 1.6 um between two
        for lower, upper in zip(caps, caps[1:]):
            rect(cell, "met5", lower["top"][0], lower["top"][3] - 1.0, lower["top"][2], upper["top"][1] + 1.0)
        rect(cell, "met5", drop_box[0], drop_box[1], drop_box[2], caps[0]["top"][1] + 1.0)
        columns.append(caps)
    guard = rect(cell, "met5", guard_x - 0.8, columns[0][0]["top"][1], guard_x + 0.8, columns[1][-1]["top"][3])
    for y in range(int(guard[1]) + 2, int(guard[3]) - 3, 8):
        via_stack(cell, (guard[0], y, guard[2], y + 2.6), "met4", "met5")

    # a met5 ring on vdd round vp's plate, open only where its drop comes in
    # Magic puts the fringe of a plate edge near the sheet's edge on the substrate, about 8 fF of
    # vp to vss without the ring.
    vp_plate = (columns[1][0]["top"][0], columns[1][0]["top"][1], columns[1][-1]["top"][2],
                columns[1][-1]["top"][3])
    outer = (guard[0], vp_plate[1] - 3.2, vp_plate[2] + 3.2, vp_plate[3] + 3.2)
    sides = [(vp_plate[2] + 1.6, outer[1], outer[2], outer[3]),
             (outer[0], vp_plate[3] + 1.6, outer[2], outer[3]),
             (outer[0], outer[1], vp_drop[0] - 1.6, vp_plate[1] - 1.6),
             (vp_drop[2] + 1.6, outer[1], outer[2], vp_plate[1] - 1.6)]
    for side in sides:
        rect(cell, "met5", *side)
    for y in range(int(outer[1]) + 2, int(outer[3]) - 3, 8):
        via_stack(cell, (sides[0][0], y, sides[0][2], y + 2.6), "met4", "met5")
    for x in range(int(outer[0]) + 2, int(outer[2]) - 3, 8):
        via_stack(cell, (x, sides[1][1], x + 2.6, sides[1][3]), "met4", "met5")

    # the sheet: met4 on vdd over the whole block, with a hole round each drop
    right = outer[2] + 0.5
    top = max(height, outer[3] + 0.5)
    sheet = db.Region(db.Box(nm(left), 0, nm(right), nm(top)))
    for drop_box in (vp_drop, vc_drop):
        x0, y0, x1, y1 = drop_box
        sheet -= db.Region(db.Box(nm(x0 - 0.5), nm(y0 - 0.5), nm(x1 + 0.5), nm(y1 + 0.5)))
    cell.shapes(layer("met4")).insert(sheet)

    # the sheet reaches vdd through the tap strip between the rows, clear of the cap2m and of vp's hops
    for y in range(int(tap1[1]) + 2, int(tap1[3]) - 2, 20):
        if abs(y + 1 - (spine[1] + spine[3]) / 2) > 6:
            via_stack(cell, (tap1[0], y, tap1[2], y + 2.0), "met1", "met4")
    return cell
