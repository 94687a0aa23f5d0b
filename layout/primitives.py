# ----------------------------------------------------------------------------
# primitives.py      layers, cuts and devices drawn from layers
# ----------------------------------------------------------------------------

import math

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


# ============================================================================
# shapes, cuts and passives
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


def tap(cell, left, bottom, right, top, kind="p", metal=True):
    """Substrate (p) or well (n) tap with li and met1 over it; returns the met1.

    With metal false the tap stops at li, so met1 can cross it anywhere;
    the li is returned.
    """
    box(cell, "tap", left, bottom, right, top)
    box(cell, "psdm" if kind == "p" else "nsdm",
        left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
    area = box(cell, "li", left, bottom, right, top)
    cut_array(cell, "licon", area, 0.12)
    if not metal:
        return area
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


def mos_island(cell, left, bottom, width, fingers, length, gap, end):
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
# gate bars and links
# ============================================================================

def gate_bar(cell, gates, edge, side, pad_x):
    """Poly bar 0.55 um beyond the diffusion edge (side -1 below, +1 above).

    The bar joins the given gates, contacts each of them to one li bar and
    holds an mcon at pad_x, clear of the strips; returns the met1 pad.
    """
    middle = edge + side * 0.55
    points = sorted({snap(gate.center().x) for gate in gates} | {snap(pad_x)})
    box(cell, "poly", min(gates[0].left, points[0] - 0.2), middle - 0.165,
        max(gates[-1].right, points[-1] + 0.2), middle + 0.165)
    for gate in gates:
        if side < 0:
            box(cell, "poly", gate.left, middle, gate.right, gate.bottom)
        else:
            box(cell, "poly", gate.left, gate.top, gate.right, middle)
    for x in points:
        box(cell, "licon", x - 0.085, middle - 0.085, x + 0.085, middle + 0.085)
    box(cell, "npc", points[0] - 0.185, middle - 0.185, points[-1] + 0.185, middle + 0.185)
    box(cell, "li", points[0] - 0.165, middle - 0.085, points[-1] + 0.165, middle + 0.085)
    box(cell, "mcon", pad_x - 0.085, middle - 0.085, pad_x + 0.085, middle + 0.085)
    return box(cell, "met1", pad_x - 0.145, middle - 0.16, pad_x + 0.145, middle + 0.16)


def link(cell, x, y):
    """via1 at (x, y) with its own met1 and met2 pads."""
    box(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, "met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
