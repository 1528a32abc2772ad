"""Layout of krestel_mirror (cells/krestel_mirror.spice): the common-centroid PMOS array, cascodes, output switches and the vp and vc capacitors."""

from devices import layout, snap, rect, label, via_stack, mos, tap_strip, ring, cap_mim, strap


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
