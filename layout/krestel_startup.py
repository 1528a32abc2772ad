"""Layout of krestel_startup (cells/krestel_startup.spice): the injector, detector, sinks and timers."""

from devices import (layout, snap, rect, label, grow, cuts, via_stack, mos, tap_strip, ring, res_high_po, cap_mim,
                     cap_mim2)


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

    def gate_via(device, x=None):
        middle = centre(device["gate"]) if x is None else x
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

    # the right-hand column, from the top: two logic bands, the n-well ring and the substrate ring.
    # A corridor between it and the array carries vss_su and ni2 on met2
    top_edge = 265.6
    su_x, ni2_x = 19.45, 19.95
    logic_x0, logic_x1 = array_ring[2] + 0.3, 41.4
    nwell_x0 = array_ring[2] + 0.13
    en_x, run_x, sk_x, vdd_x = 39.3, 39.9, 40.5, 41.1

    def band(y, names, ntap_gap):
        """Nfets over a substrate tap, pfets under an n-well tap, and a met3 bus for each name between them."""
        ptap = (logic_x0, y, logic_x1, y + 0.34)
        rect(cell, "met1", array_ring[2] - 0.29, y, logic_x0 + 0.1, ptap[3])
        rect(cell, "psdm", array_ring[2], y - 0.125, logic_x0, ptap[3] + 0.125)
        row_n = ptap[3] + 0.8
        bus_y = {name: row_n + 2.9 + i for i, name in enumerate(names)}
        row_p = row_n + 2.9 + len(names) + 0.3
        ntap = (nwell_x0 + 0.18, row_p + ntap_gap, logic_x1, row_p + ntap_gap + 0.5)
        tap_strip(cell, "p", ptap)
        tap_strip(cell, "n", ntap)
        rect(cell, "nwell", nwell_x0, row_p - 0.5, ntap[2] + 0.18, ntap[3] + 0.18)
        return {"ptap": ptap, "ntap": ntap, "row_n": row_n, "row_p": row_p, "bus": bus_y,
                "stops": {name: [] for name in names}}

    top = band(250.36, ["kt", "ht", "inj", "en", "sk", "nsk", "nvs"], 1.9)
    low = band(238.16, ["en", "cs", "sk", "skb"], 3.05)

    # columns left to right: nfet (w, l, nf) and pfet (w, l); a column's pair shares its gate poly
    space = 1.4
    standard = (0.42, 0.5, 1), (0.84, 0.5)
    plans = [(top, [("hold_ht", *standard), ("hold_kt", *standard), ("kt_reset", standard[0], None),
                    ("ht_reset", standard[0], None), ("inj_inverter", *standard), ("vp_sink", (2, 0.5, 2), None),
                    ("vc_sink", (2, 0.5, 1), None)]),
             (low, [("inj2", None, (2, 1)), ("inj", None, (2, 1)), ("sk_en", *standard), ("sk_cs", *standard),
                    ("skb_inverter", *standard)])]
    columns = {}
    for b, plan in plans:
        x = logic_x0 + 1.47
        for name, n_size, p_size in plan:
            nfet = mos(cell, "n", x, b["row_n"], n_size[0], n_size[1], nf=n_size[2]) if n_size else None
            pfet = mos(cell, "p", x, b["row_p"], p_size[0], p_size[1]) if p_size else None
            if nfet and pfet:
                rect(cell, "poly", x + 0.29, b["row_n"] + n_size[0] + 0.3, x + 0.29 + n_size[1], b["row_p"] - 0.05)
            columns[name] = (x, nfet, pfet, b)
            x = (nfet or pfet)["box"][2] + space

    def bus_via(x, b, name, bottom="met2"):
        b["stops"][name] += [x - 0.2, x + 0.2]
        y = b["bus"][name]
        return via_stack(cell, (x - 0.2, y, x + 0.2, y + 0.5), bottom, "met3")

    def gate_out(name, bus):
        """The column's gate, at its nfet's bar, to a bus on met1 left of the column."""
        x, nfet, _, b = columns[name]
        gate, x = nfet["gate"], x - space / 2
        rect(cell, "met1", x - 0.15, gate[1], gate[2], gate[3])
        rect(cell, "met1", x - 0.15, gate[1], x + 0.15, b["bus"][bus] + 0.5)
        bus_via(x, b, bus, "met1")

    def gate_below(name, bus):
        """A contact on a lone pfet's gate below its diffusion, down to a bus on met1."""
        x, _, pfet, b = columns[name]
        gx0, gx1, y = x + 0.29, pfet["box"][2] - 0.29, b["row_p"]
        rect(cell, "poly", gx0, y - 0.485, gx1, y - 0.13)
        xs, _ = cuts(cell, "licon", (gx0, y - 0.405, gx1, y - 0.235), 0.17, 0.17, 0.06, 0)
        rect(cell, "npc", xs[0] - 0.1, y - 0.505, xs[-1] + 0.27, y - 0.135)
        li = rect(cell, "li", xs[0] - 0.085, y - 0.405, xs[-1] + 0.255, y - 0.235)
        mx, _ = cuts(cell, "mcon", li, 0.17, 0.19, 0, 0)
        rect(cell, "met1", mx[0] - 0.06, y - 0.465, mx[-1] + 0.23, y - 0.175)
        middle = snap((gx0 + gx1) / 2)
        rect(cell, "met1", middle - 0.15, b["bus"][bus], middle + 0.15, y - 0.175)
        bus_via(middle, b, bus, "met1")

    def riser(name, to=1):
        """Met2 from the nfet's left column up to the pfet's column `to`, across the pfet's foot."""
        _, nfet, pfet, b = columns[name]
        low_column, high = nfet["sd"][0], pfet["sd"][to]
        via_stack(cell, low_column, "met1", "met2")
        via_stack(cell, high, "met1", "met2")
        rect(cell, "met2", low_column[0], low_column[1], low_column[2], b["row_p"] + 0.74)
        rect(cell, "met2", low_column[0], b["row_p"] + 0.3, high[2], b["row_p"] + 0.74)
        return low_column

    def up_to(column, b, name):
        """A column's own met2 straight to a bus."""
        via_stack(cell, column, "met1", "met2")
        y0, y1 = sorted((column[1], b["bus"][name] + 0.5))
        rect(cell, "met2", column[0], y0, column[2], max(y1, column[3]))
        bus_via(centre(column), b, name)

    def to_ptap(column, b):
        rect(cell, "met1", column[0], b["ptap"][1], column[2], column[3])

    def to_ntap(column, x, b):
        rect(cell, "met1", min(column[0], x - 0.15), column[1] + 0.1, max(column[2], x + 0.15), column[3] - 0.1)
        rect(cell, "met1", x - 0.15, column[1] + 0.1, x + 0.15, b["ntap"][3])

    def under_n(a, b, row_n):
        """Two nfet columns joined under the row."""
        for column in (a, b):
            rect(cell, "met1", column[0], row_n - 0.5, column[2], column[3])
        rect(cell, "met1", a[0], row_n - 0.5, b[2], row_n - 0.2)

    def over_p(a, b, row_p):
        rect(cell, "met1", a[0], row_p + 0.1, b[2], row_p + 0.74)

    def left(name):
        return columns[name][0] - space / 2

    def right(name):
        _, nfet, pfet, _ = columns[name]
        return (nfet or pfet)["box"][2] + space / 2

    # injector: minj (en) and minj2 (skb) in series from vdd_su, ni2 into the corridor
    inj2, inj = columns["inj2"][2], columns["inj"][2]
    over_p(inj2["sd"][1], inj["sd"][0], low["row_p"])
    to_ntap(inj["sd"][1], right("inj"), low)
    gate_below("inj", "en")
    gate_below("inj2", "skb")

    # inj = not en
    _, nfet, pfet, _ = columns["inj_inverter"]
    bus_via(centre(riser("inj_inverter", 0)), top, "inj")
    to_ptap(nfet["sd"][1], top)
    to_ntap(pfet["sd"][1], right("inj_inverter"), top)
    gate_out("inj_inverter", "en")

    # kt reset
    _, nfet, _, _ = columns["kt_reset"]
    up_to(nfet["sd"][0], top, "kt")
    to_ptap(nfet["sd"][1], top)
    gate_out("kt_reset", "en")

    def nor(first, second):
        """Two columns as a nor: pfets in series, nfets joined under the row; the output riser and the
        second pfet."""
        _, na, pa, b = columns[first]
        _, nb, pb, _ = columns[second]
        to_ptap(na["sd"][0], b)
        to_ptap(nb["sd"][1], b)
        under_n(na["sd"][1], nb["sd"][0], b["row_n"])
        over_p(pa["sd"][1], pb["sd"][0], b["row_p"])
        to_ntap(pa["sd"][0], left(first), b)
        return riser(second, 1), pb

    # sk = nor(en, cs)
    sk, _ = nor("sk_en", "sk_cs")
    bus_via(centre(sk), low, "sk")
    gate_out("sk_en", "en")
    gate_out("sk_cs", "cs")

    # skb = not sk
    _, nfet, pfet, _ = columns["skb_inverter"]
    skb = riser("skb_inverter", 0)
    bus_via(centre(skb), low, "skb")
    to_ptap(nfet["sd"][1], low)
    to_ntap(pfet["sd"][1], right("skb_inverter"), low)
    gate_out("skb_inverter", "sk")

    # vp and vc sinks: drains on the ports' risers, sources up to their buses
    row_n = top["row_n"]
    _, sink, _, _ = columns["vp_sink"]
    vp_column, nsk, vp_far = sink["sd"]
    for column in (vp_column, vp_far):
        via_stack(cell, (column[0], row_n + 0.2, column[2], row_n + 0.6), "met1", "met2")
    rect(cell, "met2", vp_column[0], row_n + 0.2, vp_far[2], row_n + 0.6)
    via_stack(cell, (nsk[0], row_n + 1.2, nsk[2], row_n + 2.0), "met1", "met2")
    rect(cell, "met2", nsk[0], row_n + 1.2, nsk[2], top["bus"]["nsk"] + 0.5)
    bus_via(centre(nsk), top, "nsk")
    gate_out("vp_sink", "sk")
    _, vc_sink, _, _ = columns["vc_sink"]
    vc_column = vc_sink["sd"][0]
    via_stack(cell, vc_column, "met1", "met2")
    up_to(vc_sink["sd"][1], top, "nvs")
    gate_out("vc_sink", "sk")

    # hold = nor(ht, kt)
    _, pb = nor("hold_ht", "hold_kt")
    hold = pb["sd"][1]
    gate_out("hold_ht", "ht")
    gate_out("hold_kt", "kt")

    # ht reset
    _, nfet, _, _ = columns["ht_reset"]
    up_to(nfet["sd"][0], top, "ht")
    to_ptap(nfet["sd"][1], top)
    gate_out("ht_reset", "inj")

    # array heads up to their buses
    for i, b, name in ((0, top, "inj"), (7, top, "kt"), (8, top, "en"), (15, top, "ht"), (16, low, "cs"),
                       (20, top, "nvs"), (21, top, "nsk")):
        head = head_via(i, "top")
        y0, y1 = sorted((head[1], b["bus"][name] + 0.5))
        rect(cell, "met2", head[0], y0, head[2], max(y1, head[3]))
        bus_via(centre(head), b, name)

    # n-well ring on vdd_su: the vp copy (two units on one diffusion over the third) with the sink's
    # switch beside it, the sink's copy, the pull-up in twelve rows, and under them a bay with the
    # nand's pfets, hold_p and the det mim
    n_x0, n_x1 = 21.0, 37.3
    n_y1 = low["ptap"][1] - 0.6
    device_x = n_x0 + 0.34
    copy_y = n_y1 - 2.65
    copy = mos(cell, "p", device_x, copy_y, 2, 6.4, nf=2)
    sink_switch = mos(cell, "p", n_x1 - 0.34 - 1.08, copy_y + 1.0, 1, 0.5)
    copy3_y = copy_y - 3.2
    copy3 = mos(cell, "p", device_x, copy3_y, 2, 6.4)
    sink_y = copy3_y - 5.2
    sink_copy = mos(cell, "p", device_x, sink_y, 4, 3.2, nf=4)
    rows = [mos(cell, "p", device_x, sink_y - 2.0 - 2.0 * r, 0.5, 15) for r in range(12)]
    bottom_y = rows[-1]["box"][1] - 14.0
    n_y0 = bottom_y - 0.34
    bay_x = device_x + 0.66
    inverter_p = mos(cell, "p", bay_x, bottom_y, 0.42, 1)
    run_p = mos(cell, "p", bay_x + 4.6, bottom_y + 2.5, 0.42, 1)
    hold_p = mos(cell, "p", bay_x + 6.5, bottom_y + 2.5, 0.42, 1)
    rect(cell, "psdm", run_p["box"][0] - 0.125, bottom_y + 2.375, hold_p["box"][2] + 0.125, bottom_y + 3.045)
    n_ring = ring(cell, "n", (n_x0, n_y0, n_x1, n_y1))

    # vdd_su: the copy's source, the pull-up's first and the bay's sources to the ring
    source = copy["sd"][2]
    via_stack(cell, source, "met1", "met2")
    rect(cell, "met2", source[0], source[1], source[2], n_y1 + 0.29)
    via_stack(cell, (source[0] - 0.07, n_y1, source[2] + 0.07, n_y1 + 0.29), "met1", "met2")
    first = rows[0]["sd"][0]
    rect(cell, "met1", n_ring[0], first[1], first[2], first[3])
    for column in (inverter_p["sd"][0], run_p["sd"][0], hold_p["sd"][1]):
        drop(column, n_y0 - 0.1)

    # vp: one met2 spine over the three gate lines; cp2 hops down from the pair to the third unit
    spine = snap(device_x + 3.5)
    for device in (copy, copy3, sink_copy):
        gate_via(device, spine)
    rect(cell, "met2", spine - 0.2, sink_copy["gate"][1], spine + 0.2, copy["gate"][3])
    hop(copy["sd"][0], copy3["sd"][0])

    # the sink copy: sources on a met2 strap to the ring's right side, drains on a strap above it that
    # rises to the switch
    vdd_columns = [sink_copy["sd"][i] for i in (0, 2, 4)]
    cs1_columns = [sink_copy["sd"][i] for i in (1, 3)]
    strap_y, cs1_y = sink_y + 0.7, sink_y + 2.6
    for column in vdd_columns:
        via_stack(cell, (column[0], strap_y, column[2], strap_y + 0.4), "met1", "met2")
    rect(cell, "met2", vdd_columns[0][0], strap_y, n_x1 + 0.29, strap_y + 0.4)
    via_stack(cell, (n_x1, strap_y, n_x1 + 0.29, strap_y + 0.4), "met1", "met2")
    cs1 = sink_switch["sd"][0]
    for column in cs1_columns:
        via_stack(cell, (column[0], cs1_y, column[2], cs1_y + 0.4), "met1", "met2")
    via_stack(cell, cs1, "met1", "met2")
    rect(cell, "met2", cs1_columns[0][0], cs1_y, cs1[2], cs1_y + 0.4)
    rect(cell, "met2", cs1[0], cs1_y, cs1[2], cs1[3])

    # pull-up chain: rows joined at alternate ends, gates on a vss spine on met4
    for r in range(len(rows) - 1):
        end = 0 if r % 2 else 1
        hop(rows[r + 1]["sd"][end], rows[r]["sd"][end])
    pull_x = n_x1 - 3.3
    for row in rows:
        gate = row["gate"]
        via_stack(cell, (pull_x - 0.25, gate[1] - 0.1, pull_x + 0.25, gate[3] + 0.1), "met1", "met4")

    # substrate ring below: the detector in two rows, det1 and det2 over det3 and the diode, whose
    # gates join through poly, then the nand's nfets, inverter_n (det) level with the detector and
    # run_n beside it; their shared node nr joins them under the row
    p_y1 = n_ring[1] - 0.18 - 0.13 - 0.29
    d1_y = p_y1 - 1.65
    d2_y = d1_y - 2.6
    detector = mos(cell, "n", device_x, d1_y, 1, 5, nf=2)
    detector2 = mos(cell, "n", device_x, d2_y, 1, 5, nf=2)
    for gate_x in (device_x + 0.29, device_x + 0.29 + 5.29):
        rect(cell, "poly", gate_x, d2_y + 1.3, gate_x + 5, d1_y)
    inverter_n = mos(cell, "n", device_x + 11.56, d1_y + 0.16, 0.84, 1)
    run_n = mos(cell, "n", device_x + 13.56, d1_y + 0.16, 0.84, 1)
    rect(cell, "nsdm", inverter_n["box"][0] - 0.125, d1_y + 0.035, run_n["box"][2] + 0.125, d1_y + 1.125)
    p_y0 = d2_y - 1.5
    p_ring = ring(cell, "p", (n_x0, p_y0, n_x1, p_y1))
    via_stack(cell, (pull_x - 0.25, p_y1, pull_x + 0.25, p_y1 + 0.45), "met1", "met4")
    rect(cell, "met4", pull_x - 0.25, p_y1, pull_x + 0.25, rows[0]["gate"][3] + 0.1)

    # vss: the substrate ring to the array's ring
    rect(cell, "met1", array_ring[2] - 0.29, p_y0 - 0.29, p_ring[0] + 0.29, p_y0)

    # detector: det, vss, det in the first row and det, vss, nd in the second; the diode is the last
    det1, vss1, det2 = detector["sd"]
    det3, vss2, nd_c = detector2["sd"]
    tie(nd_c, detector2["gate"])
    hop(vss1, vss2)
    for column in (vss2, run_n["sd"][1]):
        drop(column, p_y0 - 0.1)
    nr_det, nr_run = inverter_n["sd"][0], run_n["sd"][0]
    drop(nr_det, d1_y - 0.45)
    drop(nr_run, d1_y - 0.45)
    rect(cell, "met1", nr_det[0], d1_y - 0.45, nr_run[2], d1_y - 0.15)

    # det: the chain's end, the detector drains, both inverter gates and the mim's capm
    det_line = (rows[-1]["sd"][0][0], detector["gate"][1], gate_via(inverter_n)[2], detector["gate"][3])
    rect(cell, "met2", *det_line)
    for column in (rows[-1]["sd"][0], det1, det2):
        via_stack(cell, column, "met1", "met2")
        rect(cell, "met2", column[0], min(column[1], det_line[1]), column[2], max(column[3], det_line[3]))
    hop(det3, det1)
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

    # vdd_su: the det mim's plate down to the n ring's bottom side
    su_plate_x = cap_x + 2.5
    via_stack(cell, (su_plate_x - 0.3, n_y0 - 0.29, su_plate_x + 0.3, n_y0 + 0.3), "met1", "met3")
    rect(cell, "met3", su_plate_x - 0.3, n_y0 - 0.29, su_plate_x + 0.3, det_cap["bottom"][1] + 0.5)

    # en: the nand's drains out to the riser at the right edge, which climbs to both bands past the
    # sink switch's gate
    en_n, en_p, en_run = inverter_n["sd"][1], inverter_p["sd"][1], run_p["sd"][1]
    en_y = bottom_y + 1.0
    for column in (en_n, en_p, en_run):
        via_stack(cell, column, "met1", "met2")
    rect(cell, "met2", en_p[0], en_p[1], en_p[2], en_y + 0.4)
    rect(cell, "met2", en_p[0], en_y, en_x + 0.3, en_y + 0.4)
    rect(cell, "met2", en_run[0], en_y, en_run[2], en_run[3])
    en_low = d1_y + 0.3
    rect(cell, "met2", en_n[0], en_low, en_x + 0.3, en_low + 0.4)
    rect(cell, "met2", en_x, en_low, en_x + 0.3, top["bus"]["en"] + 0.5)
    for b in (low, top):
        bus_via(en_x + 0.15, b, "en")

    # the sink switch's gate reaches en from the left, between the copy's source and the switch
    gate = sink_switch["gate"]
    switch_x = sink_switch["box"][0] - 0.5
    rect(cell, "met1", switch_x - 0.2, gate[1], gate[2], gate[3])
    via_stack(cell, (switch_x - 0.2, gate[1], switch_x + 0.2, gate[3]), "met1", "met2")
    rect(cell, "met2", switch_x - 0.15, gate[1], switch_x + 0.15, low["bus"]["en"] + 0.5)
    bus_via(switch_x, low, "en")

    # run: the nand's gates and hold_p's on met3 out to the riser at the right edge, 1.34 um clear of
    # the det mim's capm
    run_local = bay_x + 7.7
    gate = run_n["gate"]
    middle = centre(gate)
    run_via = via_stack(cell, (middle - 0.25, gate[1] - 0.14, middle + 0.25, gate[3]), "met1", "met3")
    rect(cell, "met3", run_via[0], run_via[1], run_x + 0.3, run_via[3])
    via_stack(cell, (run_x - 0.05, run_via[1], run_x + 0.35, run_via[3]), "met2", "met3")
    gate = run_p["gate"]
    rect(cell, "met1", gate[0], gate[1], run_local + 0.3, gate[3])
    bay_run = via_stack(cell, (run_local - 0.3, gate[1], run_local + 0.3, gate[3] + 0.2), "met1", "met3")
    rect(cell, "met3", bay_run[0], bay_run[1], run_x + 0.3, bay_run[3])
    via_stack(cell, (run_x - 0.05, bay_run[1], run_x + 0.35, bay_run[3]), "met2", "met3")

    # sk from the lower band to the sinks' gates in the top band
    for b in (low, top):
        bus_via(sk_x + 0.15, b, "sk")
    rect(cell, "met2", sk_x, low["bus"]["sk"], sk_x + 0.3, top["bus"]["sk"] + 0.5)

    # cs from the sink switch up to the lower band
    cs = sink_switch["sd"][1]
    via_stack(cell, cs, "met1", "met2")
    rect(cell, "met2", cs[0], cs[1], cs[2], low["bus"]["cs"] + 0.5)
    bus_via(centre(cs), low, "cs")

    # nd on met4: the third copy's drain across and down past the pull-up and the bay to the diode
    nd = copy3["sd"][1]
    nd_x = n_x1 - 4.3
    via_stack(cell, (nd[0] - 0.07, copy3_y + 0.3, nd[2] + 0.07, copy3_y + 1.7), "met1", "met4")
    rect(cell, "met4", nd[0] - 0.07, copy3_y + 0.3, nd_x + 0.25, copy3_y + 1.0)
    diode_x = centre(nd_c)
    via_stack(cell, (diode_x - 0.2, d2_y, diode_x + 0.2, d2_y + 0.6), "met1", "met4")
    rect(cell, "met4", nd_x - 0.25, d2_y, nd_x + 0.25, copy3_y + 1.0)
    rect(cell, "met4", diode_x - 0.2, d2_y, nd_x + 0.25, d2_y + 0.6)

    # ni2: the injector's drain along its foot into the corridor and down to rinj's bottom head
    ni2 = inj2["sd"][0]
    via_stack(cell, ni2, "met1", "met2")
    rect(cell, "met2", ni2_x, ni2[1], ni2[2], ni2[1] + 0.4)
    head = head_via(19, "bottom")
    rect(cell, "met2", ni2_x, head[1], ni2_x + 0.3, ni2[1] + 0.4)
    rect(cell, "met2", head[0], head[1], ni2_x + 0.3, head[1] + 0.4)

    # vss_su: rvs's and rsk's bottom heads into the corridor and up to the port
    for i in (20, 21):
        head = head_via(i, "bottom")
        rect(cell, "met2", head[0], head[1], su_x + 0.3, head[1] + 0.4)
    su_y0 = strips[20]["bottom"][1] + 0.3

    # timer capacitors: cap_mim_m3_2 over the array, ht and kt on met5 and vss on the met4 plates.
    # ckt3, ckt2 and ckt1 stand on one plate with their tops joined on met5; kt drops in the gap under
    # cht and runs up under it on met3, ht drops above cht, and both rise on met4 to their buses
    mim_x, mim_w, mim_l = strip_x0 - 0.22, 18.2, 56.18
    kt_x, ht_x = 9.0, 11.0
    y = 2.0
    kt_mims = []
    for k in range(3):
        kt_mims.append(cap_mim2(cell, mim_x, y, mim_w, mim_l))
        y += mim_l + 1.0
    cht_y = kt_mims[-1]["top"][3] + 0.08 + 5.0
    cht = cap_mim2(cell, mim_x, cht_y, mim_w, mim_l)
    rect(cell, "met4", mim_x - 0.4, 1.6, mim_x + mim_w + 0.4, kt_mims[-1]["bottom"][3])
    rect(cell, "met4", mim_x - 0.4, kt_mims[-1]["bottom"][3], mim_x + 0.6, cht["bottom"][1])
    rect(cell, "met5", kt_mims[0]["top"][0], kt_mims[0]["top"][1], kt_mims[0]["top"][2], kt_mims[-1]["top"][3])
    via_stack(cell, (array_ring[2] - 0.29, 20.0, array_ring[2] + 0.3, 21.0), "met1", "met4")

    # kt's drop and its met3 under cht
    cht_top = cht_y + mim_l
    drop_y = kt_mims[-1]["top"][3] + 0.08 + 1.4
    rect(cell, "met5", kt_x - 0.2, kt_mims[-1]["top"][3] - 0.5, kt_x + 1.4, drop_y + 1.8)
    rect(cell, "met4", kt_x - 0.25, drop_y, kt_x + 1.2, drop_y + 1.5)
    cuts(cell, "via4", (kt_x + 0.2, drop_y, kt_x + 1.0, drop_y + 1.5), 0.8, 0.8, 0.0, 0.35)
    cuts(cell, "via3", (kt_x - 0.25, drop_y, kt_x + 0.25, drop_y + 1.5), 0.2, 0.2, 0.065, 0.09)
    rise_y = cht_top + 1.4
    rect(cell, "met3", kt_x - 0.25, drop_y, kt_x + 0.25, rise_y + 1.5)
    cuts(cell, "via3", (kt_x - 0.25, rise_y, kt_x + 0.25, rise_y + 1.5), 0.2, 0.2, 0.065, 0.09)
    rect(cell, "met4", kt_x - 0.25, rise_y, kt_x + 0.25, top["bus"]["kt"] + 0.5)

    # ht's drop above cht
    rect(cell, "met5", ht_x - 0.2, cht["top"][3] - 0.5, ht_x + 1.4, rise_y + 1.8)
    rect(cell, "met4", ht_x - 0.25, rise_y, ht_x + 1.2, rise_y + 1.5)
    cuts(cell, "via4", (ht_x + 0.2, rise_y, ht_x + 1.0, rise_y + 1.5), 0.8, 0.8, 0.0, 0.35)
    rect(cell, "met4", ht_x - 0.25, rise_y, ht_x + 0.25, top["bus"]["ht"] + 0.5)
    for x, name in ((kt_x, "kt"), (ht_x, "ht")):
        y = top["bus"][name]
        via_stack(cell, (x - 0.25, y, x + 0.25, y + 0.5), "met3", "met4")
        top["stops"][name] += [x - 0.25, x + 0.25]

    # buses, each from its leftmost to its rightmost stop
    for b in (top, low):
        for name, y in b["bus"].items():
            rect(cell, "met3", min(b["stops"][name]), y, max(b["stops"][name]), y + 0.5)

    # ports on met3 at the top edge; vp lands on the copy's gate line, vc and hold on their columns
    ports = []
    gate = copy["gate"]
    vp_x = centre(vp_column)
    via_stack(cell, (vp_x - 0.2, gate[1], vp_x + 0.2, gate[3]), "met1", "met2")
    ports.append(("vp", vp_column[0], gate[1], vp_column[2]))
    ports.append(("vc", vc_column[0], vc_column[1], vc_column[2]))
    ports.append(("hold", hold[0], hold[1], hold[2]))
    head = head_via(19, "top")
    ports.append(("x", head[0], head[1], head[2]))
    ports.append(("vss_su", su_x, su_y0, su_x + 0.3))
    vss = (array_ring[0] + 0.05, array_ring[3] - 0.29, array_ring[0] + 0.45, array_ring[3] + 0.1)
    via_stack(cell, vss, "met1", "met2")
    ports.append(("vss", vss[0], vss[1], vss[2]))
    ports.append(("run", run_x, run_via[1], run_x + 0.3))
    for name, x0, y0, x1 in ports:
        rect(cell, "met2", x0, y0, x1, top_edge - 0.2)
        middle = snap((x0 + x1) / 2)
        via_stack(cell, (middle - 0.25, top_edge - 0.8, middle + 0.25, top_edge - 0.2), "met2", "met3")
        rect(cell, "met3", middle - 0.25, top_edge - 0.8, middle + 0.25, top_edge)
        label(cell, "met3", middle, top_edge - 0.3, name)

    # vdd_su: the n ring's top side out to a riser at the right edge that joins both bands' n-well taps
    rect(cell, "met1", n_x1, n_y1, vdd_x + 0.3, n_y1 + 0.29)
    via_stack(cell, (vdd_x - 0.05, n_y1, vdd_x + 0.35, n_y1 + 0.29), "met1", "met2")
    rect(cell, "met2", vdd_x, n_y1, vdd_x + 0.3, top["ntap"][3])
    for b in (low, top):
        via_stack(cell, (vdd_x - 0.05, b["ntap"][1], vdd_x + 0.35, b["ntap"][3]), "met1", "met2")
    via_stack(cell, (vdd_x - 0.1, top["ntap"][1], vdd_x + 0.4, top["ntap"][3]), "met2", "met3")
    rect(cell, "met3", vdd_x - 0.1, top["ntap"][1], vdd_x + 0.4, top_edge)
    label(cell, "met3", vdd_x + 0.15, top_edge - 0.3, "vdd_su")
    return cell
