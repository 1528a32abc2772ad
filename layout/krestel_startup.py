"""Layout of krestel_startup (cells/krestel_startup.spice): the injector, detector, sinks and timers."""

from devices import layout, snap, rect, label, grow, cuts, via_stack, mos, tap_strip, ring, res_high_po, cap_mim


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
