"""Layout of krestel_enable (cells/krestel_enable.spice): the standby logic, the output enables and their edge capacitors."""

from devices import layout, snap, rect, label, grow, cuts, via_stack, mos, tap_strip, ring, res_high_po, cap_mim2


def draw_enable():
    cell = layout.create_cell("krestel_enable")

    def centre(box):
        return snap((box[0] + box[2]) / 2)

    # resistor column at the left: ro0 .. ro3, sw at the top heads, off at the bottom heads
    strip_w, strip_l, strip_pitch = 0.35, 250, 0.83
    strip_x, body_y = 0.77, 2.85
    strips = [res_high_po(cell, strip_x + i * strip_pitch, body_y, strip_w, strip_l) for i in range(4)]
    res_inner = (strip_x - 0.48, body_y - 2.56, strip_x + 3 * strip_pitch + strip_w + 0.48, body_y + strip_l + 2.56)
    res_ring = ring(cell, "p", res_inner)
    rect(cell, "psdm", *grow(res_ring, 0.125))
    rect(cell, "rpm", strip_x - 0.46, body_y - 2.28, strip_x + 3 * strip_pitch + strip_w + 0.46,
         body_y + strip_l + 2.28)
    top_edge = 265.8

    # logic in three bands beside the strips: nfets over a substrate tap, pfets under an n-well tap, and
    # a column's nfet and pfet on one poly gate contacted at the nfet's bar
    space = 1.4
    column_x = [res_ring[2] + 1.5 + c * (1.08 + space) for c in range(6)]
    tap_x1 = 21.1
    nwell_x0 = res_ring[2] + 0.3

    def band(y, sizes):
        ptap = (res_ring[2] + 0.3, y, tap_x1, y + 0.5)
        rect(cell, "met1", res_ring[2] - 0.29, y, ptap[0] + 0.1, ptap[3])
        rect(cell, "psdm", res_ring[2], y - 0.125, ptap[0], ptap[3] + 0.125)
        row_n = y + 1.3
        row_p = row_n + 6.4
        ntap = (nwell_x0 + 0.18, row_p + 2.0, tap_x1, row_p + 2.5)
        tap_strip(cell, "p", ptap)
        tap_strip(cell, "n", ntap)
        rect(cell, "nwell", nwell_x0, row_p - 0.5, ntap[2] + 0.18, ntap[3] + 0.18)
        nfets, pfets = [], []
        for x, (wn, wp) in zip(column_x, sizes):
            nfets.append(mos(cell, "n", x, row_n, wn, 0.5) if wn else None)
            pfets.append(mos(cell, "p", x, row_p, wp, 0.5) if wp else None)
            if wn and wp:
                rect(cell, "poly", x + 0.29, row_n + wn + 0.3, x + 0.79, row_p - 0.05)
        return {"n": nfets, "p": pfets, "ptap": ptap, "ntap": ntap, "row_n": row_n, "row_p": row_p,
                "stby": row_n + 2.0, "go": row_n + 3.0, "run": row_n + 4.0, "land": row_n + 5.0}

    def left(c):
        return column_x[c] - space / 2

    def gate_out(b, c, y):
        """The nfet's gate of column c to a met1 to met3 stack left of the column at height y."""
        gate, x = b["n"][c]["gate"], left(c)
        rect(cell, "met1", x - 0.15, gate[1], gate[2], gate[3])
        rect(cell, "met1", x - 0.15, gate[1], x + 0.15, y + 0.5)
        return via_stack(cell, (x - 0.2, y, x + 0.2, y + 0.5), "met1", "met3")

    def riser(b, c, high=None):
        """Met2 from the nfet's left column to the pfet's left column (or on to high)."""
        for device in (b["n"][c], b["p"][c]):
            if device:
                via_stack(cell, device["sd"][0], "met1", "met2")
        x = column_x[c]
        top = b["p"][c]["box"][3] if high is None else high
        return rect(cell, "met2", x + 0.015, b["n"][c]["box"][1], x + 0.275, top)

    def to_bus(c, y):
        x = column_x[c]
        return via_stack(cell, (x - 0.05, y, x + 0.34, y + 0.5), "met2", "met3")

    def to_ptap(b, column):
        rect(cell, "met1", column[0], b["ptap"][1], column[2], column[3])

    def to_ntap(b, c, side):
        """A pfet's source column steps aside on met1 and rises to the n-well tap."""
        column = b["p"][c]["sd"][side]
        x = left(c) if side == 0 else column_x[c] + 1.08 + space / 2
        rect(cell, "met1", min(column[0], x - 0.15), column[1] + 0.1, max(column[2], x + 0.15), column[3] - 0.1)
        rect(cell, "met1", x - 0.15, column[1] + 0.1, x + 0.15, b["ntap"][3])

    def to_riser(x, y):
        return via_stack(cell, (x - 0.25, y, x + 0.25, y + 0.5), "met3", "met4")

    # from the bottom: the inverters and the nor, nand2 and nand3, then nand0, nand1 and the standby
    # switches under the top edge
    standby = band(229.1, [(0.42, 0.84)] * 4)
    nand_low = band(239.8, [(0.84, 0.84)] * 4)
    nand_top = band(252.3, [(0.84, 0.84)] * 4 + [(0, 1.0), (1.0, 0)])

    # sw tracks on met2: sw0 and sw1 over the top band, sw2 and sw3 under it
    track_y = [nand_top["ntap"][3] + 1.4, nand_top["ntap"][3] + 0.4, nand_low["ntap"][3] + 0.3,
               nand_low["ntap"][3] + 1.3]

    # met4 risers from the lower bands over the top band, each from its bus; run and stby also reach
    # the standby switches, and go ends at the top band
    risers = {"ena": (left(0) + 0.4, standby["land"]), "en2": (8.6, nand_low["land"]),
              "stby": (9.5, standby["stby"]), "go": (10.4, standby["go"]), "hold": (11.3, standby["land"]),
              "en3": (13.6, nand_low["land"]), "run": (left(5), standby["run"])}
    riser_x = {name: x for name, (x, _) in risers.items()}
    ports = []

    # inverters: stby = not ena in column 0, run = not stby in column 1
    for c in (0, 1):
        riser(standby, c)
        to_ptap(standby, standby["n"][c]["sd"][1])
        to_ntap(standby, c, 1)
    stby_via = to_bus(0, standby["stby"])
    run_via = to_bus(1, standby["run"])
    ena = gate_out(standby, 0, standby["land"])
    gate_out(standby, 1, standby["stby"])

    # nor: go = nor(stby, hold), gp1 over gn1 (stby) in column 2, gp2 over gn2 (hold) in column 3.
    # The pfets' shared node gp joins their inner columns; go is both nfets' right columns, joined on
    # met2 along the row, and rises on met2 from gn2's right column to gp2's
    gn1, gn2, gp1, gp2 = standby["n"][2], standby["n"][3], standby["p"][2], standby["p"][3]
    to_ptap(standby, gn1["sd"][0])
    to_ptap(standby, gn2["sd"][0])
    to_ntap(standby, 2, 0)
    rect(cell, "met1", gp1["sd"][1][0], standby["row_p"] + 0.1, gp2["sd"][0][2], standby["row_p"] + 0.74)
    for device in (gn1, gn2, gp2):
        via_stack(cell, device["sd"][1], "met1", "met2")
    rect(cell, "met2", gn1["sd"][1][0], standby["row_n"], gn2["sd"][1][2], standby["row_n"] + 0.42)
    rect(cell, "met2", gn2["sd"][1][0], standby["row_n"], gn2["sd"][1][2], gp2["box"][3])
    go_x = gn2["sd"][1][0]
    go_via = via_stack(cell, (go_x - 0.065, standby["go"], go_x + 0.325, standby["go"] + 0.5), "met2", "met3")
    stby_gate = gate_out(standby, 2, standby["stby"])
    hold = gate_out(standby, 3, standby["land"])

    # the standby band's buses out to their risers
    rect(cell, "met3", stby_via[0], standby["stby"], stby_gate[2], standby["stby"] + 0.5)
    rect(cell, "met3", riser_x["go"] - 0.2, standby["go"], go_via[2], standby["go"] + 0.5)
    rect(cell, "met3", run_via[0], standby["run"], riser_x["run"] + 0.2, standby["run"] + 0.5)
    rect(cell, "met3", riser_x["hold"] - 0.2, standby["land"], hold[2], standby["land"] + 0.5)
    rect(cell, "met3", ena[0], standby["land"], riser_x["ena"] + 0.2, standby["land"] + 0.5)
    for name in ("ena", "stby", "go", "run", "hold"):
        to_riser(*risers[name])

    # nands: nb (go) under pa (go) in column a, na (en) under pb (en) in column b. The nfets' shared
    # node o joins their right columns under the row; sw rises from na's left column to its track
    def nand(b, i, a, en_top):
        nb, na, pa, pb = b["n"][a], b["n"][a + 1], b["p"][a], b["p"][a + 1]
        to_ptap(b, nb["sd"][0])
        o_left, o_right = nb["sd"][1], na["sd"][1]
        row_n, row_p = b["row_n"], b["row_p"]
        rect(cell, "met1", o_left[0], row_n - 0.5, o_left[2], o_left[3])
        rect(cell, "met1", o_right[0], row_n - 0.5, o_right[2], o_right[3])
        rect(cell, "met1", o_left[0], row_n - 0.5, o_right[2], row_n - 0.2)
        rect(cell, "met1", pa["sd"][1][0], row_p + 0.1, pb["sd"][0][2], row_p + 0.74)
        to_ntap(b, a, 0)
        to_ntap(b, a + 1, 1)
        sw = riser(b, a + 1, track_y[i] + 0.5)
        gate_out(b, a, b["go"])
        en = gate_out(b, a + 1, b["land"])
        if en_top:
            ports.append((f"en{i}", centre(en), b["land"]))
        else:
            rect(cell, "met3", en[0], b["land"], riser_x[f"en{i}"] + 0.2, b["land"] + 0.5)
            to_riser(*risers[f"en{i}"])
        return sw

    # above the heads the left strip takes the outer track and the far riser, below them the lower
    # track and the near riser, so no track crosses a riser or a drop
    sw_risers = [nand(nand_top, 0, 2, True), nand(nand_top, 1, 0, True),
                 nand(nand_low, 2, 0, False), nand(nand_low, 3, 2, False)]
    for b in (nand_low, nand_top):
        rect(cell, "met3", left(0) - 0.2, b["go"], riser_x["go"] + 0.2, b["go"] + 0.5)
        to_riser(riser_x["go"], b["go"])

    # sw: each riser on its own met2 track to its strip's top head
    for i, (strip, sw) in enumerate(zip(strips, sw_risers)):
        head = strip["top"]
        via_stack(cell, (head[0], head[1] + 0.3, head[2], head[3] - 0.3), "met1", "met2")
        rect(cell, "met2", head[0], min(head[1] + 0.3, track_y[i]), head[2], max(head[3] - 0.3, track_y[i] + 0.5))
        rect(cell, "met2", head[0], track_y[i], sw[2], track_y[i] + 0.5)

    # standby switches: mvp (vp to vdd, gate run) in column 4, mx (x to vss, gate stby) in column 5 of
    # the top band; mvp's gate leaves to the right onto run's riser, and vp and x rise from their drains
    mvp, mx = nand_top["p"][4], nand_top["n"][5]
    to_ntap(nand_top, 4, 0)
    gate = mvp["gate"]
    rect(cell, "met1", gate[0], gate[1], riser_x["run"] + 0.2, gate[3])
    via_stack(cell, (riser_x["run"] - 0.2, gate[1] - 0.1, riser_x["run"] + 0.2, gate[3] + 0.1), "met1", "met4")
    column = mvp["sd"][1]
    vp = via_stack(cell, (column[0] - 0.07, column[1], column[2] + 0.07, column[3]), "met1", "met3")
    ports.append(("vp", centre(vp), vp[1]))
    stby_gate = gate_out(nand_top, 5, nand_top["stby"])
    rect(cell, "met3", riser_x["stby"] - 0.2, nand_top["stby"], stby_gate[2], nand_top["stby"] + 0.5)
    to_riser(riser_x["stby"], nand_top["stby"])
    to_ptap(nand_top, mx["sd"][0])
    x_col = mx["sd"][1]
    via_stack(cell, x_col, "met1", "met2")
    x_x = centre(x_col)
    rect(cell, "met2", x_col[0], x_col[1], x_col[2], top_edge - 0.2)
    via_stack(cell, (x_x - 0.25, top_edge - 0.8, x_x + 0.25, top_edge - 0.2), "met2", "met3")
    ports.append(("x", x_x, top_edge - 0.8))

    # the risers, all but go back down to met3 at the top edge
    for name, (x, low) in risers.items():
        high = nand_top["go"] + 0.5 if name == "go" else top_edge
        rect(cell, "met4", x - 0.2, low, x + 0.2, high)
        if name != "go":
            via_stack(cell, (x - 0.25, top_edge - 0.8, x + 0.25, top_edge - 0.2), "met3", "met4")
            ports.append((name, x, top_edge - 0.8))

    # vdd: the n-well taps joined on met2 at the right end, up to the port
    vdd_x = tap_x1 - 0.45
    for b in (standby, nand_low, nand_top):
        via_stack(cell, (vdd_x - 0.15, b["ntap"][1], vdd_x + 0.15, b["ntap"][3]), "met1", "met2")
    rect(cell, "met2", vdd_x - 0.15, standby["ntap"][1], vdd_x + 0.15, nand_top["ntap"][3])
    via_stack(cell, (vdd_x - 0.25, nand_top["ntap"][1], vdd_x + 0.25, nand_top["ntap"][3]), "met2", "met3")
    ports.append(("vdd", vdd_x, nand_top["ntap"][1]))

    # vss from the ring's top right corner
    vss_x = res_ring[2] + 0.02
    via_stack(cell, (vss_x - 0.25, res_ring[3] - 0.29, vss_x + 0.25, res_ring[3] + 0.2), "met1", "met3")
    ports.append(("vss", vss_x, res_ring[3] - 0.29))

    # edge capacitors: cap_mim_m3_2 in a column over the strips, off_i on met5 and vss on the met4
    # plates, which join on a spine at the right that ties to the standby band's substrate tap.
    # Each off_i drops to its riser in the gap under its plate, 1.34 um clear of both cap2m edges
    mim_w, mim_l, gap = 19.5, 52.45, 5.0
    mim_x = strip_x - 0.17
    mim_top = standby["ptap"][1] - 1.3
    spine = rect(cell, "met4", mim_x + mim_w + 0.4, mim_top - 4 * mim_l - 3 * gap - 0.4, tap_x1, standby["ptap"][3])
    via_stack(cell, (spine[0], standby["ptap"][1], spine[2], standby["ptap"][3]), "met1", "met4")
    off_x = [snap(strip_x + k * strip_pitch + strip_w / 2) for k in range(4)]
    for k, strip in enumerate(strips):
        y = mim_top - mim_l - k * (mim_l + gap)
        mim = cap_mim2(cell, mim_x, y, mim_w, mim_l)
        # the via4 sits right of the riser, so that the met5 tab stays within the plate's width
        drop_y = y - 1.34 - 1.5
        x = off_x[k]
        rect(cell, "met5", x - 0.2, drop_y - 0.3, x + 1.4, mim["top"][1] + 0.5)
        rect(cell, "met4", x - 0.25, drop_y, x + 1.2, drop_y + 1.5)
        cuts(cell, "via4", (x + 0.2, drop_y, x + 1.0, drop_y + 1.5), 0.8, 0.8, 0.0, 0.35)
        cuts(cell, "via3", (x - 0.25, drop_y, x + 0.25, drop_y + 1.5), 0.2, 0.2, 0.065, 0.09)

        # off_i rises on met3 over its own strip from the bottom head past the drop to the top edge
        head = strip["bottom"]
        via_stack(cell, (x - 0.25, head[1] + 0.3, x + 0.25, head[3] - 0.3), "met1", "met3")
        rect(cell, "met3", x - 0.25, min(drop_y, head[1] + 0.3), x + 0.25, top_edge)

    for name, x, y in ports:
        if y is not None:
            rect(cell, "met3", x - 0.25, y, x + 0.25, top_edge)
        label(cell, "met3", x, top_edge - 0.3, name)
    for k in range(4):
        label(cell, "met3", off_x[k], top_edge - 0.3, f"off{k}")
    return cell
