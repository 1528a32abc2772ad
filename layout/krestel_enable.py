"""Layout of krestel_enable (cells/krestel_enable.spice): the standby logic, the output enables and their edge capacitors."""

from devices import layout, snap, rect, label, grow, via_stack, mos, tap_strip, ring, res_high_po, cap_mim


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
