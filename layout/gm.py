# ----------------------------------------------------------------------------
# gm.py      kobolt_gm, transconductor with its bias and capacitors
# ----------------------------------------------------------------------------

import klayout.db as db

from primitives import box, cap_mim_m3_1, mos_row, poly_contact, port_label, res_high_po, tap, via1, via_stack


def gm_stack(cell, x, y, strips, gates):
    """M3/M3c row with the mirror reference inside the same diffusion.

    strips holds one kind per strip: s (vss), z (vss, dummy tie), x (x3), d,
    r (xr), i (ibias); gates one net per gate: 3 (g3), c (ncas), b (ibias),
    v (vss dummy). Cascode gates join in pairs across each d or i strip below
    the row, common-source gates in pairs across each source strip above it,
    and dummy gates in pairs across each z strip above it.
    """
    # The shared x3 diffusion carries the current from finger to finger, so
    # its strips get one contact each, only to tie the node together. Each d
    # strip also gets one contact, because the fringe of a full column loads
    # d; a strip carries 50 uA, so the drop along its diffusion is under 10 mV.
    w = 2.5
    height = {"x": 0.24, "r": 0.72, "d": 1.35}
    single = {i: height[kind] for i, kind in enumerate(strips) if kind in height}
    row = mos_row(cell, x, y, w, 0.15, len(gates), "n", single=single)
    boxes = row["strips"]
    poly = row["gates"]
    low_pads = []
    g3_pads = []
    bias_pads = []
    for i, kind in enumerate(strips):
        strip = boxes[i]
        xc = strip.center().x
        neighbours = [g for g in (i - 1, i) if 0 <= g < len(gates)]
        if kind in "di":
            low_pads.append(poly_contact(cell, xc - 0.295, xc + 0.295, y - 0.32, [xc]))
            for g in neighbours:
                box(cell, "poly", poly[g].left, y - 0.485, poly[g].right, y)
        if kind in "xrd":
            via1(cell, db.DPoint(xc, y + height[kind]))
        if kind not in "sz":
            continue
        box(cell, "met1", strip.left, y - 1.0, strip.right, strip.top)

        # A dummy tie sits above the row, because below it the pad would
        # crowd the vss columns on either side, which run down to the tap.
        if kind == "z":
            pad = poly_contact(cell, xc - 0.295, xc + 0.295, y + w + 0.32, [xc])
            box(cell, "met1", strip.left, strip.top, strip.right, pad.bottom)
            for g in neighbours:
                box(cell, "poly", poly[g].left, y + w, poly[g].right, y + w + 0.485)
            continue
        if all(gates[g] == "3" for g in neighbours):
            g3_pads.append(poly_contact(cell, xc - 0.295, xc + 0.295, y + w + 0.32, [xc]))
            for g in neighbours:
                box(cell, "poly", poly[g].left, y + w, poly[g].right, y + w + 0.485)
            continue

        # A source strip between M3 and the reference has gates of two
        # nets, so the reference gate is contacted one level higher.
        for g in neighbours:
            gate = poly[g]
            gate_x = gate.center().x
            if gates[g] == "v":
                continue
            if gates[g] == "3":
                g3_pads.append(poly_contact(cell, gate.left - 0.06, gate.right + 0.06, y + w + 0.32, [gate_x]))
                box(cell, "poly", gate.left, y + w, gate.right, y + w + 0.2)
            else:
                bias_pads.append(poly_contact(cell, gate.left - 0.06, gate.right + 0.06, y + w + 0.97, [gate_x]))
                box(cell, "poly", gate.left, y + w, gate.right, y + w + 0.85)
    for pad in low_pads + g3_pads:
        via1(cell, pad.center())

    def line(kind, y1, y2):
        members = [boxes[i] for i, k in enumerate(strips) if k == kind]
        return box(cell, "met2", members[0].left - 0.1, y + y1, members[-1].right + 0.1, y + y2)

    return {"strips": boxes, "low_pads": low_pads, "g3_pads": g3_pads, "bias_pads": bias_pads,
            "x3": line("x", 0.08, 0.4), "xr": line("r", 0.56, 0.88), "drain": line("d", 1.1, 1.6),
            "ibias": boxes[strips.index("i")]}


def draw_gm(layout):
    cell = layout.create_cell("kobolt_gm")

    # ------------------------------------------------------------------------
    # transistor strip
    # ------------------------------------------------------------------------

    # The reference is one period of the M3/M3c pattern in the middle of the
    # same diffusion, so it copies 1:16 from the same 2.5 um units, with the
    # same diffusion around it and on the centroid of M3.
    #
    # Four dummy gates at each end keep every M3 finger at least 2 um from
    # the diffusion edge. Without them the kit's stress model (sa, sb) puts
    # the copy about 3% low at 32 fingers, and under 1% with them. No
    # extraction writes sa and sb, so no simulation shows either.
    half_strips = "sxdx" * 8
    half_gates = "3cc3" * 8
    strips = "szsz" + half_strips + "srir" + half_strips + "szszs"
    gates = "vvvv" + half_gates + "bccb" + half_gates + "vvvv"
    gm = gm_stack(cell, 14.3, 0, strips, gates)
    row_end = gm["strips"][-1].right

    # common-source gate line and cascode gate line
    g3_line = box(cell, "met2", gm["g3_pads"][0].left, 2.62, gm["g3_pads"][-1].right, 3.02)
    ncas_bus = box(cell, "met2", 2.4, -0.52, gm["low_pads"][-1].right, -0.12)

    # substrate tap and vss line
    tap(cell, 7.2, -1.55, row_end, -1.1)
    vss_bus = box(cell, "met1", 7.0, -1.65, row_end, -1.0)

    # bias sink and cascode diode
    mks = mos_row(cell, 8.8, 0, 1.2, 0.15, 1, "n", sd_end=0.8)
    mca = mos_row(cell, 11.5, 0, 1.5, 0.15, 1, "n", sd_end=0.8)
    mks_gate = mks["gates"][0]
    mca_gate = mca["gates"][0]
    mks_pad = poly_contact(cell, mks_gate.left - 0.06, mks_gate.right + 0.06, 1.2 + 0.32, [mks_gate.center().x])
    box(cell, "poly", mks_gate.left, 1.2, mks_gate.right, 1.2 + 0.2)
    mca_pad = poly_contact(cell, mca_gate.left - 0.06, mca_gate.right + 0.06, 1.5 + 0.32, [mca_gate.center().x])
    box(cell, "poly", mca_gate.left, 1.5, mca_gate.right, 1.5 + 0.2)

    # bias PMOS mirror, xmpc then xmpd
    pmos = mos_row(cell, 2.2, 0, 4.0, 1.0, 2, "p", sd_end=0.8, lvt=True)
    pmos_bar = poly_contact(cell, pmos["gates"][0].left, pmos["gates"][1].right, 4.32,
                            [gate.center().x for gate in pmos["gates"]])
    for gate in pmos["gates"]:
        box(cell, "poly", gate.left, 4.0, gate.right, 4.2)
    pmos_tap = tap(cell, 2.2, -1.55, 6.09, -1.1, "n")
    box(cell, "nwell", 2.02, -1.73, 6.27, 4.18)

    # M4 load, right against the strip to keep d short
    m4_left = row_end + 1.0
    m4 = mos_row(cell, m4_left, 0, 5.0, 0.5, 6, "p", lvt=True)
    m4_right = m4_left + 7 * 0.29 + 6 * 0.5
    m4_bar = poly_contact(cell, m4["gates"][0].left, m4["gates"][-1].right, -0.32,
                          [gate.center().x for gate in m4["gates"]])
    for gate in m4["gates"]:
        box(cell, "poly", gate.left, -0.2, gate.right, 0)
    m4_tap = tap(cell, m4_left, 5.5, m4_right, 5.95, "n")
    box(cell, "nwell", m4_left - 0.18, -0.18, m4_right + 0.18, 6.13)

    # ------------------------------------------------------------------------
    # resistors
    # ------------------------------------------------------------------------

    rb = res_high_po(cell, 12.68, 8.7, 0.35, 21.1)
    rgb_pad = gm["g3_pads"][0]
    rgb = res_high_po(cell, rgb_pad.center().x - 0.175, 8.7, 0.35, 19.1)
    rn = res_high_po(cell, rgb_pad.center().x + 2.3, 8.7, 0.35, 9.1)
    rf = res_high_po(cell, 56.0, 5.0, 0.35, 39.2)
    rs = res_high_po(cell, 60.5, 8.7, 1.41, 20.5)

    # ------------------------------------------------------------------------
    # capacitors
    # ------------------------------------------------------------------------

    cin_strip, cin_plate, _ = cap_mim_m3_1(cell, 21.8, 7.5, 31.5, 31.5)
    cc_strip, cc_plate, _ = cap_mim_m3_1(cell, 63.6, 7.5, 38.6, 38.6)
    cnb_strip, cnb_plate, _ = cap_mim_m3_1(cell, 0.5, -27.2, 22.2, 22.2)
    cnc_strip, cnc_plate, _ = cap_mim_m3_1(cell, 24.4, -36.5, 31.5, 31.5)
    cf_strip, cf_plate, _ = cap_mim_m3_1(cell, 57.6, -49.6, 44.6, 44.6)

    # ------------------------------------------------------------------------
    # d: M3c drains, M4 drains, Rf, Cc top plate
    # ------------------------------------------------------------------------

    # One met4 run joins the M4 drains, Rf and the strip of Cc. It passes
    # 2 um below the Cc bottom plate, where it adds no coupling to cs.
    for strip in m4["strips"][1::2]:
        xc = strip.center().x
        box(cell, "met1", xc - 0.13, 1.19, xc + 0.13, 1.51)
        via1(cell, db.DPoint(xc, 1.35))
    last_drain = m4["strips"][-2].center().x
    box(cell, "met2", gm["drain"].right - 0.1, 1.1, last_drain + 0.3, 1.6)
    via_stack(cell, last_drain - 0.3, 1.05, last_drain + 0.3, 1.65, "met2", "met4")
    box(cell, "met4", last_drain - 0.3, 1.05, last_drain + 0.3, 5.1)
    d_run = box(cell, "met4", last_drain - 0.3, 4.5, cc_strip.right, 5.1)
    box(cell, "met4", cc_strip.left, 4.5, cc_strip.right, cc_strip.bottom + 0.5)
    rf_x = rf[0].center().x
    via_stack(cell, rf_x - 0.3, d_run.bottom, rf_x + 0.3, d_run.top, "met1", "met4")

    # ------------------------------------------------------------------------
    # cs: Cc bottom plate, Rs
    # ------------------------------------------------------------------------

    via_stack(cell, rs[1].left, rs[1].bottom, rs[1].right, rs[1].top, "met1", "met3")
    box(cell, "met3", rs[1].left, 29.9, cc_plate.left + 0.1, 30.7)

    # ------------------------------------------------------------------------
    # vss: sources, taps, Rs, Rb, Cnb and Cnc bottom plates
    # ------------------------------------------------------------------------

    for strip in mks["strips"][1:]:
        box(cell, "met1", strip.left, -1.0, strip.right, strip.top)
    via_stack(cell, 7.0, -1.65, 7.8, -1.0, "met1", "met3")
    box(cell, "met3", 7.0, -3.5, 7.8, 31.6)
    via_stack(cell, 7.0, 30.9, 7.8, 31.6, "met1", "met3")
    box(cell, "met1", 7.0, 30.9, rb[1].right, 31.3)

    rs_x = rs[0].center().x
    via_stack(cell, rs[0].left, rs[0].bottom, rs[0].right, rs[0].top, "met1", "met3")
    box(cell, "met3", rs_x - 0.3, -3.5, rs_x + 0.3, rs[0].top)
    box(cell, "met3", cnb_plate.left, -3.5, rs_x + 0.3, -3.0)
    for plate in (cnb_plate, cnc_plate):
        xc = plate.center().x
        box(cell, "met3", xc - 0.5, plate.top - 0.1, xc + 0.5, -3.0)

    # ------------------------------------------------------------------------
    # vdd: PMOS sources, n-taps, Cf bottom plate
    # ------------------------------------------------------------------------

    source = pmos["strips"][1]
    box(cell, "met1", source.left, pmos_tap.bottom, source.right, source.top)
    for strip in m4["strips"][0::2]:
        box(cell, "met1", strip.left, strip.bottom, strip.right, m4_tap.top)
    cf_feed = rs_x + 2.3
    box(cell, "met2", 2.2, -2.6, cf_feed + 0.6, -2.0)
    box(cell, "met1", 2.2, -2.6, 2.8, pmos_tap.top)
    via_stack(cell, 2.2, -2.6, 2.8, -2.0, "met1", "met2")
    m4_feed = m4_right + 0.33
    box(cell, "met1", m4_tap.left, m4_tap.bottom, m4_feed + 0.6, m4_tap.top)
    via_stack(cell, m4_feed, m4_tap.bottom, m4_feed + 0.6, m4_tap.top, "met1", "met2")
    box(cell, "met2", m4_feed, -2.6, m4_feed + 0.6, m4_tap.top)
    via_stack(cell, cf_feed, -2.6, cf_feed + 0.6, -2.0, "met2", "met3")
    box(cell, "met3", cf_feed, cf_plate.top - 0.1, cf_feed + 0.6, -2.0)

    # ------------------------------------------------------------------------
    # g4: M4 gates, Cf top plate
    # ------------------------------------------------------------------------

    g4_x = m4_bar.center().x
    box(cell, "met1", g4_x - 0.3, -1.1, g4_x + 0.3, m4_bar.top)
    via_stack(cell, g4_x - 0.3, -1.1, g4_x + 0.3, -0.5, "met1", "met4")
    box(cell, "met4", g4_x - 0.3, -1.1, cf_strip.right, -0.5)
    box(cell, "met4", cf_strip.left, cf_strip.top - 0.5, cf_strip.right, -0.5)

    # ------------------------------------------------------------------------
    # ncas: cascode gates, xmca, xmpc drain, Cnc top plate
    # ------------------------------------------------------------------------

    for strip in (mca["strips"][0], pmos["strips"][0]):
        xc = strip.center().x
        box(cell, "met1", strip.left, -0.52, strip.right, strip.top)
        box(cell, "met1", xc - 0.13, -0.48, xc + 0.13, -0.16)
        via1(cell, db.DPoint(xc, -0.32))
    strip = mca["strips"][0]
    box(cell, "met1", strip.left, strip.top, strip.right, mca_pad.top)
    box(cell, "met1", strip.left, mca_pad.bottom, mca_pad.right, mca_pad.top)
    cnc_x = cnc_strip.center().x
    via_stack(cell, cnc_x - 0.3, -0.72, cnc_x + 0.3, -0.12, "met2", "met4")
    box(cell, "met4", cnc_strip.left, cnc_strip.top - 0.5, cnc_strip.right, -0.12)

    # ------------------------------------------------------------------------
    # pb: sink drain, PMOS diode
    # ------------------------------------------------------------------------

    strip = pmos["strips"][2]
    box(cell, "met1", strip.left, strip.top, strip.right, pmos_bar.top)
    strip = mks["strips"][0]
    box(cell, "met1", strip.left, strip.top, strip.right, pmos_bar.top)
    box(cell, "met1", pmos_bar.left, pmos_bar.bottom, strip.right, pmos_bar.top)

    # ------------------------------------------------------------------------
    # xn: cascode diode source, Rb
    # ------------------------------------------------------------------------

    strip = mca["strips"][1]
    box(cell, "met1", strip.left, strip.top, strip.right, rb[0].bottom + 0.1)
    box(cell, "met1", min(strip.left, rb[0].left), rb[0].bottom, max(strip.right, rb[0].right), rb[0].bottom + 0.4)

    # ------------------------------------------------------------------------
    # ibias: reference drain and gates, Rn
    # ------------------------------------------------------------------------

    bias_pads = gm["bias_pads"]
    box(cell, "met1", bias_pads[0].left, bias_pads[0].bottom, bias_pads[-1].right, bias_pads[-1].top)
    strip = gm["ibias"]
    ibias_line = box(cell, "met1", rn[0].left, 4.3, strip.right, 4.7)
    box(cell, "met1", strip.left, strip.top, strip.right, ibias_line.top)
    box(cell, "met1", rn[0].left, ibias_line.bottom, rn[0].right, rn[0].bottom + 0.1)

    # ------------------------------------------------------------------------
    # nbias: Rn, Rgb, sink gate, Cnb top plate
    # ------------------------------------------------------------------------

    pad = mks_pad.center()
    via1(cell, pad)
    box(cell, "met2", 0.0, pad.y - 0.2, pad.x + 0.2, pad.y + 0.2)
    via_stack(cell, 0.0, pad.y - 0.3, 0.8, pad.y + 0.3, "met2", "met3")
    box(cell, "met3", 0.0, -2.2, 0.8, 19.3)
    via_stack(cell, 0.0, 18.5, 0.8, 19.3, "met2", "met3")
    via_stack(cell, 0.0, -2.2, 0.8, -1.4, "met3", "met4")
    box(cell, "met4", 0.0, -2.2, cnb_strip.right, -1.4)
    box(cell, "met4", cnb_strip.left, cnb_strip.top - 0.5, cnb_strip.right, -1.4)
    rn_top = rn[1]
    rn_x = rn_top.center().x
    via_stack(cell, rn_x - 0.2, 18.6, rn_x + 0.2, 19.2, "met1", "met2")
    box(cell, "met2", 0.0, 18.6, rn_top.right, 19.2)
    box(cell, "met2", rn_top.left, 18.6, rn_top.right, 29.2)
    rgb_x = rgb[1].center().x
    box(cell, "met2", rgb_x - 0.2, 28.6, rn_top.right, 29.2)
    via_stack(cell, rgb_x - 0.2, 28.6, rgb_x + 0.2, 29.2, "met1", "met2")

    # ------------------------------------------------------------------------
    # g3: M3 gates, Rgb, Cin top plate
    # ------------------------------------------------------------------------

    box(cell, "met2", rgb_pad.left, rgb_pad.bottom, rgb_pad.right, rgb[0].bottom + 0.6)
    rgb_x = rgb[0].center().x
    via_stack(cell, rgb_x - 0.2, rgb[0].bottom + 0.1, rgb_x + 0.2, rgb[0].bottom + 0.6, "met1", "met2")
    box(cell, "met2", rgb_pad.left, 5.0, 20.2, 5.6)
    via_stack(cell, 19.6, 5.0, 20.2, 5.6, "met2", "met4")
    box(cell, "met4", 19.6, 5.0, cin_strip.right, 5.6)
    box(cell, "met4", cin_strip.left, 5.0, cin_strip.right, cin_strip.bottom + 0.5)

    # ------------------------------------------------------------------------
    # ports
    # ------------------------------------------------------------------------

    port_label(cell, "met1", m4_tap.center(), "vdd")
    port_label(cell, "met1", db.DPoint(40.0, vss_bus.center().y), "vss")
    port_label(cell, "met1", ibias_line.center(), "ibias")
    port_label(cell, "met3", db.DPoint(cin_plate.left + 0.1, cin_plate.center().y), "rf")
    port_label(cell, "met2", db.DPoint(40.0, gm["drain"].center().y), "d")
    port_label(cell, "met3", db.DPoint(cc_plate.right - 0.1, cc_plate.center().y), "cs")
    port_label(cell, "met1", rn[1].center(), "nbias")
    port_label(cell, "met2", db.DPoint(30.0, ncas_bus.center().y), "ncas")
    port_label(cell, "met1", m4_bar.center(), "g4")
    port_label(cell, "met1", rf[1].center(), "f4")

    # g3 is no port. Its label keeps the gate's name in the extracted netlist,
    # where the mixer benches probe it.
    port_label(cell, "met2", g3_line.center(), "g3")
    return cell
