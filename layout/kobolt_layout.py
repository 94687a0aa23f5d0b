#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# kobolt_layout.py      drawn cells of the kobolt mixer
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell":      (64, 20),
    "diff":       (65, 20),
    "tap":        (65, 44),
    "poly":       (66, 20),
    "poly_res":   (66, 13),
    "licon":      (66, 44),
    "li":         (67, 20),
    "mcon":       (67, 44),
    "met1":       (68, 20),
    "met1_label": (68, 5),
    "via1":       (68, 44),
    "met2":       (69, 20),
    "met2_label": (69, 5),
    "via2":       (69, 44),
    "met3":       (70, 20),
    "met3_label": (70, 5),
    "via3":       (70, 44),
    "met4":       (71, 20),
    "met4_label": (71, 5),
    "rpm":        (86, 20),
    "capm":       (89, 44),
    "nsdm":       (93, 44),
    "psdm":       (94, 20),
    "npc":        (95, 20),
    "lvtn":       (125, 44),
}

# cut: size, space
CUTS = {
    "licon": (0.17, 0.17),
    "mcon":  (0.17, 0.19),
    "via1":  (0.15, 0.17),
    "via2":  (0.20, 0.20),
    "via3":  (0.20, 0.20),
}

# metal below: cut above it, enclosure of that cut by both metals
VIAS = {
    "li":   ("mcon", 0.06),
    "met1": ("via1", 0.085),
    "met2": ("via2", 0.10),
    "met3": ("via3", 0.10),
}

METALS    = ["li", "met1", "met2", "met3", "met4"]
GRID      = 0.005
MIM_STRIP = 1.6

ROOT = Path(__file__).resolve().parent.parent


# ============================================================================
# primitives
# ============================================================================

def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, left, bottom, right, top):
    shape = db.DBox(snap(left), snap(bottom), snap(right), snap(top))
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(shape)
    return shape


def cut_array(cell, layer, area, margin, pitch=None):
    """Fills area with cuts, centred, margin clear of its edges; returns their extent."""
    size, space = CUTS[layer]
    pitch = pitch or size + space
    columns = int((area.width() - 2 * margin - size) / pitch + 1e-6) + 1
    rows = int((area.height() - 2 * margin - size) / pitch + 1e-6) + 1
    if columns < 1 or rows < 1:
        raise ValueError(f"no {layer} cut fits in {area}")
    left = snap(area.center().x - ((columns - 1) * pitch + size) / 2)
    bottom = snap(area.center().y - ((rows - 1) * pitch + size) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            box(cell, layer, x, y, x + size, y + size)
    return db.DBox(left, bottom, x + size, y + size)


def via_stack(cell, left, bottom, right, top, lower, upper):
    """Metals lower to upper on one rectangle, joined by full cut arrays."""
    levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
    area = box(cell, lower, left, bottom, right, top)
    for metal, above in zip(levels, levels[1:]):
        cut, enclosure = VIAS[metal]
        cut_array(cell, cut, area, enclosure)
        box(cell, above, left, bottom, right, top)
    return area


def strap_via(cell, met1, met2):
    """Places via1 cuts where a met1 strip crosses a met2 strap."""
    center = 0.5 * (max(met1.left, met2.left) + min(met1.right, met2.right))
    bottom = max(met1.bottom, met2.bottom) + 0.085
    top = min(met1.top, met2.top) - 0.085
    cuts = cut_array(cell, "via1", db.DBox(center - 0.075, bottom, center + 0.075, top), 0)
    box(cell, "met1", center - 0.13, cuts.bottom - 0.085, center + 0.13, cuts.top + 0.085)


def via1(cell, point):
    box(cell, "via1", point.x - 0.075, point.y - 0.075, point.x + 0.075, point.y + 0.075)


def port_label(cell, metal, point, name):
    layer = cell.layout().layer(*LAYERS[f"{metal}_label"])
    cell.shapes(layer).insert(db.DText(name, db.DTrans(db.DVector(snap(point.x), snap(point.y)))))


def tap(cell, left, bottom, right, top, kind="p"):
    """Substrate (p) or well (n) tap with li and met1 over it; returns the met1."""
    box(cell, "tap", left, bottom, right, top)
    box(cell, "psdm" if kind == "p" else "nsdm",
        left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
    area = box(cell, "li", left, bottom, right, top)
    cut_array(cell, "licon", area, 0.12)
    cut_array(cell, "mcon", area, 0.12)
    return box(cell, "met1", left, bottom, right, top)


def res_high_po(cell, x, y, width, length):
    """Vertical res_high_po with its body from (x, y); returns the met1 of the low and high head."""
    head = 2.16
    rpm_side = max(0.29, (1.27 - width) / 2)
    right = x + width

    # body and implants
    box(cell, "poly",     x, y - head, right, y + length + head)
    box(cell, "poly_res", x, y, right, y + length)
    box(cell, "rpm",      x - rpm_side, y - 2.3, right + rpm_side, y + length + 2.3)
    box(cell, "psdm",     x - 0.11, y - 2.21, right + 0.11, y + length + 2.21)
    box(cell, "npc",      x - 0.095, y - 2.195, right + 0.095, y + length + 2.195)

    # heads, 0.19 um licon slots at the kit's 0.71 um pitch
    slots = max(1, int((width - 0.16 + 0.52) / 0.71 + 1e-6))
    slot_start = x + (width - (slots * 0.19 + (slots - 1) * 0.52)) / 2
    heads = []
    for low in (y - head, y + length):
        for slot in range(slots):
            left = slot_start + slot * 0.71
            box(cell, "licon", left, low + 0.08, left + 0.19, low + head - 0.08)
        area = box(cell, "li", x, low, right, low + head)
        cuts = cut_array(cell, "mcon", area, 0.09)
        heads.append(box(cell, "met1", max(x + 0.05, cuts.left - 0.04), low + 0.03,
                         min(right - 0.05, cuts.right + 0.04), low + head - 0.03))
    return heads


def cap_mim_m3_1(cell, left, bottom, width, length):
    """MIM with capm from (left, bottom); returns the met4 strip, met3 bottom plate and capm."""
    capm = box(cell, "capm", left, bottom, left + width, bottom + length)
    plate = box(cell, "met3", left - 0.2, bottom - 0.2, left + width + 0.2, bottom + length + 0.2)

    # The top plate is joined by one met4 strip, because Magic counts met4 over
    # the bottom plate as wiring even where capm shields it.
    centre = capm.center().x
    strip = box(cell, "met4", centre - MIM_STRIP / 2, bottom + 0.195,
                centre + MIM_STRIP / 2, bottom + length - 0.195)
    cut_array(cell, "via3", strip, 0.1)
    return strip, plate, capm


def mirror_x(cell):
    """Adds the mirror image about x = 0 of every shape drawn so far."""
    for index in cell.layout().layer_indexes():
        shapes = cell.shapes(index)
        for shape in list(shapes.each()):
            shapes.insert(shape.dpolygon.transformed(db.DTrans.M90))


# ============================================================================
# transistors
# ============================================================================

def contact_column(cell, left, bottom, right, top, metal=None):
    """Contacts a diffusion strip up to met1 and returns the met1.

    With metal given as (bottom, top), met1 covers only that span and li
    carries the rest of the strip.
    """
    pitch = 0.36
    center = 0.5 * (left + right)
    column = db.DBox(center - 0.085, bottom, center + 0.085, top)
    cuts = cut_array(cell, "licon", column, 0.09, pitch)
    box(cell, "li", center - 0.085, cuts.bottom - 0.08, center + 0.085, cuts.top + 0.08)

    low, high = metal or (cuts.bottom, cuts.top)
    first = max(0, math.ceil((low - cuts.bottom) / pitch - 1e-6))
    last = math.floor((min(high, cuts.top) - 0.17 - cuts.bottom) / pitch + 1e-6)
    span = db.DBox(column.left, cuts.bottom + first * pitch, column.right, cuts.bottom + last * pitch + 0.17)
    mcon = cut_array(cell, "mcon", span, 0, pitch)
    return box(cell, "met1", center - 0.115, mcon.bottom - 0.06, center + 0.115, mcon.top + 0.06)


def gate_contact(cell, center, top):
    """Poly head below one finger, contacted up to met1; returns the met1."""
    box(cell, "poly", center - 0.135, top - 0.33, center + 0.135, top)
    box(cell, "licon", center - 0.085, top - 0.25, center + 0.085, top - 0.08)
    box(cell, "npc", center - 0.275, top - 0.35, center + 0.275, top + 0.02)
    box(cell, "li", center - 0.085, top - 0.33, center + 0.085, top)
    box(cell, "mcon", center - 0.085, top - 0.25, center + 0.085, top - 0.08)
    return box(cell, "met1", center - 0.13, top - 0.31, center + 0.13, top - 0.02)


def poly_contact(cell, left, right, middle, contacts):
    """Poly bar from left to right centred on middle, one licon at each x in contacts; returns its met1."""
    box(cell, "poly", left, middle - 0.165, right, middle + 0.165)
    for x in contacts:
        box(cell, "licon", x - 0.085, middle - 0.085, x + 0.085, middle + 0.085)
        box(cell, "mcon", x - 0.085, middle - 0.085, x + 0.085, middle + 0.085)
    first, last = min(contacts), max(contacts)
    box(cell, "npc", first - 0.185, middle - 0.185, last + 0.185, middle + 0.185)
    box(cell, "li", first - 0.165, middle - 0.165, last + 0.165, middle + 0.165)
    return box(cell, "met1", first - 0.2, middle - 0.2, last + 0.2, middle + 0.2)


def mos_island(cell, left, bottom, width, fingers, length=0.15, gap=0.40, end=0.30):
    """nfet fingers on one diffusion, gates contacted below.

    Returns the diffusion, the met1 of each gate and the diffusion strip of
    each source or drain column, from left to right.
    """
    right = left + 2 * end + fingers * length + (fingers - 1) * gap
    diffusion = box(cell, "diff", left, bottom, right, bottom + width)
    gates = []
    columns = [(left, left + end)]
    x = left + end
    for n in range(fingers):
        box(cell, "poly", x, bottom - 0.20, x + length, bottom + width + 0.15)
        gates.append(gate_contact(cell, x + 0.5 * length, bottom - 0.20))
        x += length
        columns.append((x, x + (gap if n < fingers - 1 else end)))
        x += gap
    strips = [db.DBox(a, bottom, b, bottom + width) for a, b in columns]
    return diffusion, gates, strips


def mos_row(cell, x, y, w, l, gates, kind, sd=0.29, sd_end=None, lvt=False, single=None):
    """Row of gates on one diffusion, every strip contacted up to met1.

    single maps a strip's index to a height above y where it gets one
    contact instead of a column. Returns the met1 of each strip and the
    poly of each gate.
    """
    single = single or {}
    sd_end = sd_end or sd
    strips = []
    poly = []
    cursor = x
    for i in range(gates + 1):
        length = sd_end if i in (0, gates) else sd
        strips.append((cursor, cursor + length))
        cursor += length
        if i < gates:
            poly.append((cursor, cursor + l))
            cursor += l

    box(cell, "diff", x, y, cursor, y + w)
    box(cell, "nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, cursor + 0.125, y + w + 0.125)
    if lvt:
        box(cell, "lvtn", poly[0][0] - 0.18, y - 0.18, poly[-1][1] + 0.18, y + w + 0.18)

    gate_boxes = [box(cell, "poly", x1, y - 0.13, x2, y + w + 0.13) for x1, x2 in poly]

    strip_boxes = []
    for i, (x1, x2) in enumerate(strips):
        middle = (x1 + x2) / 2
        if i in single:
            height = y + single[i]
            box(cell, "licon", middle - 0.085, height - 0.085, middle + 0.085, height + 0.085)
            box(cell, "li", middle - 0.085, height - 0.175, middle + 0.085, height + 0.175)
            box(cell, "mcon", middle - 0.085, height - 0.085, middle + 0.085, height + 0.085)
            strip_boxes.append(box(cell, "met1", middle - 0.13, height - 0.175, middle + 0.13, height + 0.175))
            continue
        column = db.DBox(middle - 0.085, y + 0.1, middle + 0.085, y + w - 0.1)
        cut_array(cell, "licon", column, 0)
        box(cell, "li", middle - 0.085, y + 0.02, middle + 0.085, y + w - 0.02)
        cut_array(cell, "mcon", column, 0)
        strip_boxes.append(box(cell, "met1", middle - 0.115, y + 0.04, middle + 0.115, y + w - 0.04))
    return {"strips": strip_boxes, "gates": gate_boxes}


# ============================================================================
# kobolt_gm
# ============================================================================

def gm_stack(cell, x, y, strips, gates):
    """M3/M3c row with the mirror reference inside the same diffusion.

    strips holds one kind per strip: s (vss), x (x3), d, r (xr), i (ibias);
    gates one net per gate: 3 (g3), c (ncas), b (ibias). Cascode gates join
    in pairs across each d or i strip below the row, common-source gates in
    pairs across each source strip above it.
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
        if kind != "s":
            continue
        box(cell, "met1", strip.left, y - 1.0, strip.right, strip.top)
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
    # same diffusion, so it copies 1:32 from the same 2.5 um units, with the
    # same diffusion around it and on the centroid of M3.
    half_strips = "sxdx" * 16
    half_gates = "3cc3" * 16
    strips = half_strips + "srir" + half_strips + "s"
    gates = half_gates + "bccb" + half_gates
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

    # M4 load
    m4 = mos_row(cell, 76.0, 0, 5.0, 0.5, 12, "p", lvt=True)
    m4_bar = poly_contact(cell, m4["gates"][0].left, m4["gates"][-1].right, -0.32,
                          [gate.center().x for gate in m4["gates"]])
    for gate in m4["gates"]:
        box(cell, "poly", gate.left, -0.2, gate.right, 0)
    m4_tap = tap(cell, 76.0, 5.5, 85.77, 5.95, "n")
    box(cell, "nwell", 75.82, -0.18, 85.95, 6.13)

    # ------------------------------------------------------------------------
    # resistors
    # ------------------------------------------------------------------------

    rb = res_high_po(cell, 12.68, 8.7, 0.35, 21.1)
    rgb_pad = gm["g3_pads"][1]
    rgb = res_high_po(cell, rgb_pad.center().x - 0.175, 8.7, 0.35, 19.1)
    rn = res_high_po(cell, rgb_pad.center().x + 2.3, 8.7, 0.35, 9.1)
    # Rf sits over a d strip, so its strap drops straight onto the drain.
    d_strips = [strip for strip, kind in zip(gm["strips"], strips) if kind == "d"]
    rf_strip = [strip for strip in d_strips if strip.center().x < 55.6][-1]
    rf = res_high_po(cell, rf_strip.center().x - 0.175, 8.7, 0.35, 39.2)
    rs = res_high_po(cell, 57.5, 8.7, 1.41, 20.5)

    # ------------------------------------------------------------------------
    # capacitors
    # ------------------------------------------------------------------------

    cin_strip, cin_plate, _ = cap_mim_m3_1(cell, 21.8, 7.5, 31.5, 31.5)
    cc_strip, cc_plate, _ = cap_mim_m3_1(cell, 66.2, 7.5, 38.6, 38.6)
    cnb_strip, cnb_plate, _ = cap_mim_m3_1(cell, 1.5, -27.2, 22.2, 22.2)
    cnc_strip, cnc_plate, _ = cap_mim_m3_1(cell, 26.1, -36.5, 31.5, 31.5)
    cf_strip, cf_plate, _ = cap_mim_m3_1(cell, 60.0, -49.6, 44.6, 44.6)

    # ------------------------------------------------------------------------
    # d: M3c drains, M4 drains, Rf, Cc top plate
    # ------------------------------------------------------------------------

    for strip in m4["strips"][1::2]:
        xc = strip.center().x
        box(cell, "met1", xc - 0.13, 1.19, xc + 0.13, 1.51)
        via1(cell, db.DPoint(xc, 1.35))
    box(cell, "met2", gm["drain"].right - 0.1, 1.1, m4["strips"][-2].right + 0.1, 1.6)
    via_stack(cell, 74.6, 1.05, 75.2, 1.65, "met2", "met4")
    box(cell, "met4", 74.6, 1.05, 75.2, 7.0)
    box(cell, "met4", 74.6, 6.4, cc_strip.right, 7.0)
    box(cell, "met4", cc_strip.left, 6.4, cc_strip.right, cc_strip.bottom + 0.5)
    box(cell, "met1", rf_strip.left, rf_strip.top, rf_strip.right, rf[0].bottom + 0.1)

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
    via_stack(cell, rs[0].left, rs[0].bottom, rs[0].right, rs[0].top, "met1", "met3")
    box(cell, "met3", 57.9, -1.6, 58.5, rs[0].top)
    via_stack(cell, 57.8, -1.65, 58.6, -1.0, "met1", "met3")

    via_stack(cell, 7.0, -1.65, 7.8, -1.0, "met1", "met3")
    box(cell, "met3", 7.0, -3.5, 7.8, 31.6)
    via_stack(cell, 7.0, 30.9, 7.8, 31.6, "met1", "met3")
    box(cell, "met1", 7.0, 30.9, rb[1].right, 31.3)
    box(cell, "met3", cnb_plate.left, -3.5, cnc_plate.right, -3.0)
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
    box(cell, "met2", 2.2, -2.6, 90.6, -2.0)
    box(cell, "met1", 2.2, -2.6, 2.8, pmos_tap.top)
    via_stack(cell, 2.2, -2.6, 2.8, -2.0, "met1", "met2")
    box(cell, "met1", m4_tap.left, m4_tap.bottom, 86.7, m4_tap.top)
    via_stack(cell, 86.1, m4_tap.bottom, 86.7, m4_tap.top, "met1", "met2")
    box(cell, "met2", 86.1, -2.6, 86.7, m4_tap.top)
    via_stack(cell, 90.0, -2.6, 90.6, -2.0, "met2", "met3")
    box(cell, "met3", 90.0, cf_plate.top - 0.1, 90.6, -2.0)

    # ------------------------------------------------------------------------
    # g4: M4 gates, Cf top plate
    # ------------------------------------------------------------------------

    box(cell, "met1", 80.6, -1.1, 81.2, m4_bar.top)
    via_stack(cell, 80.6, -1.1, 81.2, -0.5, "met1", "met4")
    box(cell, "met4", 80.6, -1.1, cf_strip.right, -0.5)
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
    via_stack(cell, 39.7, -0.72, 40.3, -0.12, "met2", "met4")
    box(cell, "met4", 39.7, -0.72, cnc_strip.right, -0.12)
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


# ============================================================================
# kobolt_pair
# ============================================================================

# Row from left to right, one diffusion island to a tuple, with the source and
# drain nets between its gates. A and B are fingers of M1 and M2, which share
# cs. R is a replica finger and D an end dummy. Each island break holds one
# dummy poly over field, so every finger sees the same poly pitch and
# neighbours. A, B and R each have their centroid at the row's centre, and the
# row turned through 180 degrees swaps A with B, so the ifp and ifn routes are
# mirror images through the centre.
PAIR_ROW = [
    ("vss",  "D", "vss"),
    ("ifp",  "A", "cs", "B", "ifn"),
    ("vss",  "R", "vrep"),
    ("ifn",  "B", "cs", "A", "ifp"),
    ("vss",  "R", "vrep"),
    ("ifp",  "A", "cs", "B", "ifn"),
    ("vss",  "R", "vrep"),
    ("ifn",  "B", "cs", "A", "ifp"),
    ("vss",  "R", "vrep"),
    ("vrep", "R", "vss"),
    ("ifn",  "B", "cs", "A", "ifp"),
    ("vrep", "R", "vss"),
    ("ifp",  "A", "cs", "B", "ifn"),
    ("vrep", "R", "vss"),
    ("ifn",  "B", "cs", "A", "ifp"),
    ("vrep", "R", "vss"),
    ("ifp",  "A", "cs", "B", "ifn"),
    ("vss",  "D", "vss"),
]

PAIR_SWITCHES = {"A": "gp", "B": "gn"}

# met2 straps, bottom and top in um from the diffusion edge
PAIR_STRAPS = {
    "gn":   (-1.62, -1.30),
    "gp":   (-1.02, -0.70),
    "vrep": (0.40, 0.72),
    "ifn":  (1.90, 2.22),
    "ifp":  (3.78, 4.10),
    "vss":  (5.28, 5.60),
}


def draw_pair(layout):
    cell = layout.create_cell("kobolt_pair")
    width = 6.0
    length = 0.15
    field = 0.10
    poly_bottom = -0.53
    poly_top = width + 0.15

    # fingers, with a dummy poly at every island break
    islands = []
    columns = []
    gates = []
    x = 0.0
    box(cell, "poly", x, poly_bottom, x + length, poly_top)
    for island in PAIR_ROW:
        fingers = island[1::2]
        diffusion, gate_boxes, strips = mos_island(
            cell, x + length + field, 0.0, width, len(fingers))
        islands.append(diffusion)
        gates += zip(fingers, gate_boxes)
        nets = island[0::2]

        # switch columns, met1 over the whole finger
        if fingers[0] in PAIR_SWITCHES:
            for net, strip in zip(nets, strips):
                metal = contact_column(cell, strip.left, strip.bottom, strip.right, strip.top)
                columns.append((net, metal))

        # replica and dummy columns
        # These carry at most I_rep/8, so met1 covers only the span that
        # reaches their strap or gate tie, to keep it out of the drain straps.
        # A replica gate is tied to its drain, a dummy gate to its outer column.
        else:
            pad = gate_boxes[0]
            if fingers[0] == "R":
                tie = 0 if nets[0] != "vss" else 1
            else:
                tie = 0 if len(islands) == 1 else 1
            for n, (net, strip) in enumerate(zip(nets, strips)):
                low, high = PAIR_STRAPS[net]
                if n == tie:
                    low = strip.bottom
                metal = contact_column(cell, strip.left, strip.bottom, strip.right, strip.top,
                                       metal=(low - 0.30, high + 0.30))
                columns.append((net, metal))
                if n == tie:
                    box(cell, "met1", min(pad.left, metal.left), pad.bottom,
                        max(pad.right, metal.right), pad.top)
                    box(cell, "met1", metal.left, pad.bottom, metal.right, metal.bottom)

        x = diffusion.right + field
        box(cell, "poly", x, poly_bottom, x + length, poly_top)
    row_right = x + length

    # n+ implant over every island
    box(cell, "nsdm", islands[0].left - 0.125, -0.125, islands[-1].right + 0.125, width + 0.125)

    # substrate taps at both ends
    taps = [tap(cell, -0.75, 0.0, -0.30, width),
            tap(cell, row_right + 0.30, 0.0, row_right + 0.75, width)]

    # straps across the row
    strap_left = taps[0].center().x - 0.20
    strap_right = taps[1].center().x + 0.20
    straps = {net: box(cell, "met2", strap_left, low, strap_right, high)
              for net, (low, high) in PAIR_STRAPS.items()}
    for substrate in taps:
        strap_via(cell, substrate, straps["vss"])

    # sources and drains
    cs_columns = []
    for net, column in columns:
        if net == "cs":
            cs_columns.append(box(cell, "met1", column.left, column.bottom,
                                  column.right, width + 0.95))
        else:
            strap_via(cell, column, straps[net])

    # common source strap above the row
    cs_strap = box(cell, "met1", cs_columns[0].left, width + 0.45,
                   cs_columns[-1].right, width + 0.95)

    # switch gates
    # Every stub runs across both gate straps, so gp and gn see the same
    # length and coupling at each finger.
    for finger, pad in gates:
        if finger in PAIR_SWITCHES:
            stub = box(cell, "met1", pad.left, PAIR_STRAPS["gn"][0] - 0.05, pad.right, pad.top)
            strap_via(cell, stub, straps[PAIR_SWITCHES[finger]])

    # ports
    for net in ("ifp", "ifn", "vrep", "vss", "gp", "gn"):
        port_label(cell, "met2", straps[net].center(), net)
    port_label(cell, "met1", cs_strap.center(), "cs")
    return cell


# ============================================================================
# kobolt_load
# ============================================================================

LOAD_RES_WIDTH  = 1.41
LOAD_RES_LENGTH = 5.3
LOAD_CAP_SIDE   = 23.3
LOAD_CAP_GAP    = 0.9         # capm edge from the centre line
LOAD_CAP_Y      = 14.0
LOAD_TAB        = (-1.9, -0.7)
LOAD_RAIL       = (-3.0, -1.8)


def draw_load(layout):
    cell = layout.create_cell("kobolt_load")

    # ifp half, resistor under the centre of its MIM; the ifn half is its mirror image
    left = -LOAD_CAP_GAP - LOAD_CAP_SIDE
    strip, plate, capm = cap_mim_m3_1(cell, left, LOAD_CAP_Y, LOAD_CAP_SIDE, LOAD_CAP_SIDE)
    bottom_head, top_head = res_high_po(cell, capm.center().x - LOAD_RES_WIDTH / 2, 2.16,
                                        LOAD_RES_WIDTH, LOAD_RES_LENGTH)

    # resistor to top plate
    via_stack(cell, top_head.left, top_head.bottom, top_head.right, top_head.top, "met1", "met4")
    box(cell, "met4", strip.left, top_head.bottom, strip.right, strip.bottom + 0.4)

    # resistor and bottom plate to the rail
    box(cell, "met1", bottom_head.left, LOAD_RAIL[0], bottom_head.right, bottom_head.top)
    box(cell, "met3", LOAD_TAB[0], LOAD_RAIL[0], LOAD_TAB[1], plate.bottom)
    via_stack(cell, LOAD_TAB[0], LOAD_RAIL[0], LOAD_TAB[1], LOAD_RAIL[1], "met1", "met3")

    mirror_x(cell)

    # shared rail and substrate tap
    box(cell, "met1", bottom_head.left, LOAD_RAIL[0], -bottom_head.left, LOAD_RAIL[1])
    tap(cell, -2.6, LOAD_RAIL[0] + 0.25, 2.6, LOAD_RAIL[1] - 0.25)

    # ports
    centre = capm.center()
    port_label(cell, "met4", centre, "ifp")
    port_label(cell, "met4", db.DPoint(-centre.x, centre.y), "ifn")
    port_label(cell, "met1", db.DPoint(0.0, sum(LOAD_RAIL) / 2), "vss")
    return cell


# ============================================================================
# output
# ============================================================================

def main():
    folder = ROOT / "build" / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    for draw in (draw_gm, draw_pair, draw_load):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        path = folder / f"{cell.name}.gds"
        layout.write(str(path))
        print(f"{path.relative_to(ROOT)}: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
