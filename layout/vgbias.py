# ----------------------------------------------------------------------------
# vgbias.py      kobolt_vgbias, switch gate bias and trim string
# ----------------------------------------------------------------------------

import klayout.db as db

from primitives import (box, cap_mim_m3_1, gate_bar, gate_contact, link, mos_row, port_label,
                        res_high_po, tap, via_stack)

# resistor lengths, um
FIXED_RES_LENGTH = 12.43
UNIT_RES_LENGTH  = 7.47
ZERO_RES_LENGTH  = 20.5
PORT_RES_LENGTH  = 19.1
CAS_RES_LENGTH   = 1.6

STRING_RES_WIDTH = 1.41
ZERO_RES_WIDTH   = 1.41
PORT_RES_WIDTH   = 0.35
CAS_RES_WIDTH    = 0.69
STRING_PITCH     = 2.0

# Rows from left to right, one diffusion island to a tuple, with the strip nets
# between its fingers. Every island holds two fingers with the same end and
# gap, so every finger of a matched device has the same (sa, sb): the kit's
# model shifts the threshold with them and no extraction writes them.
MIRROR_ROW = [
    ("vdd",        "dummy",   "vdd", "dummy",   "vdd"),
    ("pref_mid",   "xpref",   "vdd", "xpref",   "pref_mid"),
    ("rep_mid",    "xrep",    "vdd", "xrep",    "rep_mid"),
    ("pref_mid",   "xpref",   "vdd", "xpref",   "pref_mid"),
    ("source_mid", "xsource", "vdd", "xstr",    "str_mid"),
    ("pref_mid",   "xpref",   "vdd", "xpref",   "pref_mid"),
    ("tail",       "xtail",   "vdd", "xsource", "source_mid"),
    ("pref_mid",   "xpref",   "vdd", "xpref",   "pref_mid"),
    ("rep_mid",    "xrep",    "vdd", "xrep",    "rep_mid"),
    ("pref_mid",   "xpref",   "vdd", "xpref",   "pref_mid"),
    ("vdd",        "dummy",   "vdd", "dummy",   "vdd"),
]
PAIR_ROW = [
    ("amp_a", "xinm", "tail", "xinp", "amp_b"),
    ("amp_b", "xinp", "tail", "xinm", "amp_a"),
    ("amp_a", "xinm", "tail", "xinp", "amp_b"),
    ("amp_b", "xinp", "tail", "xinm", "amp_a"),
]
LOAD_ROW = [
    ("amp_a", "xloada", "vss", "xloadb", "amp_b"),
]

# island geometry, um: end column, shared column, gate length, finger width
MIRROR_ISLAND = {"end": 0.29, "gap": 0.29, "length": 2.0, "width": 10.0}
PAIR_ISLAND   = {"end": 0.29, "gap": 0.29, "length": 1.0, "width": 4.0}
LOAD_ISLAND   = {"end": 0.29, "gap": 0.29, "length": 1.0, "width": 4.0}

MATCHED = {
    "mirror": (MIRROR_ROW, MIRROR_ISLAND, ("xpref", "xrep", "xstr", "xtail", "xsource")),
    "pair":   (PAIR_ROW, PAIR_ISLAND, ("xinm", "xinp")),
    "load":   (LOAD_ROW, LOAD_ISLAND, ("xloada", "xloadb")),
}

# cascodes: device, source, drain, fingers of w=10 l=0.5
CASCODE_ROW = [
    ("xprefcas",   "pref_mid",   "pgate", 40),
    ("xrepcas",    "rep_mid",    "vrep",  16),
    ("xsourcecas", "source_mid", "vga",   8),
    ("xstrcas",    "str_mid",    "tap31", 4),
]

# met2 tracks, um
LOWER_BUS = {"pref_mid": 12.6, "rep_mid": 13.2, "str_mid": 13.8, "source_mid": 14.4, "tail": 15.0}
UPPER_BUS = {"pref_mid": 15.6, "rep_mid": 16.2, "str_mid": 16.8, "source_mid": 17.4}
TOP_BUS   = {"pgate": 29.2, "vrep": 29.8, "tap31": 30.4, "vga": 31.0}
AMP_BUS   = {"sink_mid": 39.1, "sink_top": 39.7, "pcas": 40.3, "amp_a": 40.9,
             "amp_b": 41.5, "vga": 42.1, "tail": 42.7}

# met1 risers, um
JOINER = {"pref_mid": 68.0, "rep_mid": 68.6, "str_mid": 69.2, "source_mid": 69.8}
RISER  = {"vga_zero": 0.5, "vdd": 2.0, "pgate": 5.5, "pcas": 6.2, "vss_bank": 7.425,
          "vrep": 70.4, "vga": 71.0, "tail": 71.6, "tap31": 78.0, "vss": 78.6}

# rows, um
MIRROR_Y  = 2.0
CASCODE_Y = 18.6
AMP_Y     = 33.5
PAIR_Y    = 43.1
BANK_Y    = 44.2
TREE_Y    = 48.6
LEVEL_PITCH = 3.9
ROW_X     = 8.0
STRING_X  = 14.0


def island_width(size, fingers):
    return 2 * size["end"] + fingers * size["length"] + (fingers - 1) * size["gap"]


def draw_island(cell, x, y, island, size, kind):
    row = mos_row(cell, x, y, size["width"], size["length"], len(island) // 2, kind,
                  sd=size["gap"], sd_end=size["end"], lvt=True)
    return list(zip(island[0::2], row["strips"])), list(zip(island[1::2], row["gates"]))


def to_track(cell, strips, y, reach=()):
    """Joins met1 strips and riser positions to one met2 track at y."""
    xs = list(reach)
    for strip in strips:
        box(cell, "met1", strip.left, min(strip.bottom, y - 0.16), strip.right, max(strip.top, y + 0.16))
        xs.append(strip.center().x)
    for x in xs:
        link(cell, x, y)
    return box(cell, "met2", min(xs) - 0.16, y - 0.16, max(xs) + 0.16, y + 0.16)


def riser(cell, x, low, high):
    return box(cell, "met1", x - 0.13, low - 0.16, x + 0.13, high + 0.16)


def of(strips, net):
    return [strip for name, strip in strips if name == net]


def draw_vgbias(layout):
    cell = layout.create_cell("kobolt_vgbias")

    # ------------------------------------------------------------------------
    # pmos mirror units
    # ------------------------------------------------------------------------

    mirror = []
    active_gates = []
    x = ROW_X
    for island in MIRROR_ROW:
        strips, gates = draw_island(cell, x, MIRROR_Y, island, MIRROR_ISLAND, "p")
        mirror += strips
        if island[1] == "dummy":
            pad = gate_bar(cell, [gate for _, gate in gates], MIRROR_Y + MIRROR_ISLAND["width"], 1,
                           strips[0][1].center().x)
            strip = strips[0][1]
            box(cell, "met1", strip.left, strip.top, strip.right, pad.top)
        else:
            active_gates += [gate for _, gate in gates]
        x += island_width(MIRROR_ISLAND, 2) + 0.5
    mirror_right = x - 0.5
    box(cell, "psdm", ROW_X - 0.125, MIRROR_Y - 0.125, mirror_right + 0.125, MIRROR_Y + 10.125)
    pgate_pad = gate_bar(cell, active_gates, MIRROR_Y, -1, ROW_X - 0.4)

    # ------------------------------------------------------------------------
    # pmos cascodes
    # ------------------------------------------------------------------------

    cascode = []
    cascode_gates = []
    x = ROW_X
    for _, source, drain, fingers in CASCODE_ROW:
        nets = [source if i % 2 == 0 else drain for i in range(fingers + 1)]
        row = mos_row(cell, x, CASCODE_Y, 10.0, 0.5, fingers, "p", lvt=True)
        cascode += list(zip(nets, row["strips"]))
        cascode_gates += row["gates"]
        x += (fingers + 1) * 0.29 + fingers * 0.5 + 0.6
    cascode_right = x - 0.6
    box(cell, "psdm", ROW_X - 0.125, CASCODE_Y - 0.125, cascode_right + 0.125, CASCODE_Y + 10.125)
    pcas_pad = gate_bar(cell, cascode_gates, CASCODE_Y, -1, ROW_X - 0.4)

    # well, n-taps and vdd rail
    # The tap above the cascodes stops at li, because every drain crosses it
    # in met1; it reaches vdd through the tap column at the right end.
    column_left = mirror_right + 0.33
    box(cell, "nwell", ROW_X - 0.25, 0.05, column_left + 0.65, CASCODE_Y + 11.0)
    tap(cell, ROW_X, 0.3, column_left, 0.75, "n")
    tap(cell, column_left, 0.3, column_left + 0.45, CASCODE_Y + 10.75, "n")
    tap(cell, ROW_X, CASCODE_Y + 10.3, column_left, CASCODE_Y + 10.75, "n", metal=False)
    vdd_rail = box(cell, "met1", RISER["vdd"] - 0.13, 0.2, mirror_right, 0.85)
    for strip in of(mirror, "vdd"):
        box(cell, "met1", strip.left, 0.5, strip.right, strip.bottom)

    # mirror drains to cascode sources
    for net, y in LOWER_BUS.items():
        reach = [JOINER[net]] if net in JOINER else [RISER["tail"]]
        to_track(cell, of(mirror, net), y, reach)
    for net, y in UPPER_BUS.items():
        to_track(cell, of(cascode, net), y, [JOINER[net]])
        riser(cell, JOINER[net], LOWER_BUS[net], y)

    # cascode drains
    tracks = {}
    for net, y in TOP_BUS.items():
        tracks[net] = to_track(cell, of(cascode, net), y, [RISER[net]])

    # pgate: mirror gates, xprefcas drains, xrcas
    riser(cell, RISER["pgate"], pgate_pad.center().y, TOP_BUS["pgate"])
    link(cell, pgate_pad.center().x, pgate_pad.center().y)
    link(cell, RISER["pgate"], pgate_pad.center().y)
    box(cell, "met2", RISER["pgate"], pgate_pad.bottom + 0.03, pgate_pad.center().x, pgate_pad.top - 0.03)
    rcas = res_high_po(cell, 3.2, 10.0, CAS_RES_WIDTH, CAS_RES_LENGTH)
    rcas_top = rcas[1].center().y
    box(cell, "met1", rcas[1].left, rcas_top - 0.16, RISER["pgate"] + 0.13, rcas_top + 0.16)

    # pcas: cascode gates, xrcas, xsinkreg drains
    rcas_x, rcas_low = rcas[0].center().x, rcas[0].center().y
    riser(cell, RISER["pcas"], rcas_low, AMP_BUS["pcas"])
    for x in (rcas_x, RISER["pcas"]):
        link(cell, x, rcas_low)
    box(cell, "met2", rcas_x, rcas_low - 0.13, RISER["pcas"], rcas_low + 0.13)
    link(cell, pcas_pad.center().x, pcas_pad.center().y)
    link(cell, RISER["pcas"], pcas_pad.center().y)
    box(cell, "met2", RISER["pcas"], pcas_pad.bottom + 0.03, pcas_pad.center().x, pcas_pad.top - 0.03)

    # ------------------------------------------------------------------------
    # nmos sink, loads and output device
    # ------------------------------------------------------------------------

    vss_tap = tap(cell, RISER["vss_bank"] - 0.225, 31.9, 66.0, 32.35, "p")
    amp = []
    pads = {}
    nmos = [
        ("xsink",    9.0,  ["vss", "sink_mid", "vss"], 2.5, 0.15, False, "nbias"),
        ("xsinkcas", 11.4, ["sink_mid", "sink_top", "sink_mid"], 2.5, 0.15, False, "ncas"),
        ("xsinkreg", 13.8, ["sink_top", "pcas"] * 2 + ["sink_top"], 5.0, 0.35, True, "ncas"),
        ("xload",    17.9, list(LOAD_ROW[0][0::2]), 4.0, 1.0, True, "amp_a"),
        ("xout",     22.0, ["vss", "vga"] * 4 + ["vss"], 4.0, 1.0, True, "amp_b"),
    ]
    for name, x, nets, width, length, lvt, gate in nmos:
        row = mos_row(cell, x, AMP_Y, width, length, len(nets) - 1, "n", lvt=lvt)
        amp += list(zip(nets, row["strips"]))
        pads[name] = gate_bar(cell, row["gates"], AMP_Y, -1, x - 0.4)
    for strip in of(amp, "vss"):
        box(cell, "met1", strip.left, vss_tap.center().y, strip.right, strip.bottom)
    ncas_join = box(cell, "met1", pads["xsinkcas"].left, pads["xsinkcas"].bottom,
                    pads["xsinkreg"].right, pads["xsinkreg"].top)

    # ------------------------------------------------------------------------
    # input pair, own well on tail
    # ------------------------------------------------------------------------

    pair = []
    pair_gates = {"xinm": [], "xinp": []}
    x = 45.5
    for island in PAIR_ROW:
        strips, gates = draw_island(cell, x, PAIR_Y, island, PAIR_ISLAND, "p")
        pair += strips
        for name, gate in gates:
            pair_gates[name].append(gate)
        x += island_width(PAIR_ISLAND, 2) + 0.5
    pair_right = x - 0.5
    box(cell, "psdm", 45.5 - 0.125, PAIR_Y - 0.125, pair_right + 0.125, PAIR_Y + 4.125)
    tap_pad = gate_bar(cell, sorted(pair_gates["xinm"], key=lambda g: g.left), PAIR_Y, -1, 45.1)
    vrep_pad = gate_bar(cell, sorted(pair_gates["xinp"], key=lambda g: g.left), PAIR_Y + 4.0, 1,
                        pair_right + 1.5)
    tail_tap = tap(cell, pair_right + 0.4, PAIR_Y, pair_right + 0.85, PAIR_Y + 4.0, "n")
    box(cell, "nwell", 45.2, PAIR_Y - 0.3, pair_right + 1.15, PAIR_Y + 4.3)
    pair.append(("tail", tail_tap))

    # amplifier tracks
    reach = {"pcas": [RISER["pcas"]], "amp_a": [pads["xload"].center().x],
             "amp_b": [pads["xout"].center().x], "vga": [RISER["vga_zero"], RISER["vga"]],
             "tail": [RISER["tail"]]}
    for net, y in AMP_BUS.items():
        tracks["amp_" + net] = to_track(cell, of(amp + pair, net), y, reach.get(net, []))
    for name in ("xload", "xout"):
        pad = pads[name]
        net = "amp_a" if name == "xload" else "amp_b"
        riser(cell, pad.center().x, pad.center().y, AMP_BUS[net])
    riser(cell, RISER["vga"], TOP_BUS["vga"], AMP_BUS["vga"])
    riser(cell, RISER["tail"], LOWER_BUS["tail"], AMP_BUS["tail"])
    riser(cell, RISER["vrep"], TOP_BUS["vrep"], vrep_pad.center().y)
    link(cell, vrep_pad.center().x, vrep_pad.center().y)
    link(cell, RISER["vrep"], vrep_pad.center().y)
    box(cell, "met2", vrep_pad.center().x, vrep_pad.bottom + 0.03, RISER["vrep"], vrep_pad.top - 0.03)

    # ------------------------------------------------------------------------
    # code inverters
    # ------------------------------------------------------------------------

    bank_left = 8.5
    box(cell, "nwell", 8.0, BANK_Y - 1.25, bank_left + 10.4, BANK_Y + 1.1)
    bank_tap = tap(cell, 8.2, BANK_Y - 1.0, bank_left + 9.9, BANK_Y - 0.55, "n")
    inverters = []
    for bit in range(5):
        x = bank_left + 2.0 * bit
        pmos = mos_row(cell, x, BANK_Y, 0.84, 0.15, 1, "p", sd_end=0.7)
        nmos = mos_row(cell, x, BANK_Y + 1.5, 0.42, 0.15, 1, "n", sd_end=0.7)
        gate = pmos["gates"][0]
        box(cell, "poly", gate.left, BANK_Y + 0.84, gate.right, BANK_Y + 1.5)
        box(cell, "poly", gate.left, BANK_Y + 1.92, gate.right, BANK_Y + 2.12)
        pad = gate_contact(cell, gate.center().x, BANK_Y + 2.45)
        source = pmos["strips"][0]
        box(cell, "met1", source.left, bank_tap.center().y, source.right, source.bottom)
        link(cell, nmos["strips"][0].center().x, BANK_Y + 1.71)
        inverters.append((pad, pmos["strips"][1]))
    box(cell, "psdm", bank_left - 0.125, BANK_Y - 0.125, bank_left + 9.675, BANK_Y + 0.965)
    box(cell, "nsdm", bank_left - 0.125, BANK_Y + 1.375, bank_left + 9.675, BANK_Y + 2.045)
    bank_vss = tap(cell, RISER["vss_bank"] - 0.225, BANK_Y + 1.3, RISER["vss_bank"] + 0.225, BANK_Y + 2.1, "p")
    box(cell, "met1", bank_vss.left, vss_tap.bottom, bank_vss.right, bank_vss.top)
    link(cell, RISER["vss_bank"], BANK_Y + 1.71)
    box(cell, "met2", RISER["vss_bank"] - 0.16, BANK_Y + 1.55, bank_left + 9.3, BANK_Y + 1.87)

    # vdd to the bank
    vdd_y = bank_tap.center().y
    riser(cell, RISER["vdd"], vdd_rail.center().y, vdd_y)
    link(cell, RISER["vdd"], vdd_y)
    link(cell, 8.6, vdd_y)
    box(cell, "met2", RISER["vdd"], vdd_y - 0.13, 8.6, vdd_y + 0.13)

    # ------------------------------------------------------------------------
    # pass-gate tree
    # ------------------------------------------------------------------------

    # Level 0 sits under the string, one island to two taps; each level
    # below is centred between its two children. Gates are contacted on top
    # of every island, the output strip leaves at the bottom.
    middles = {}
    outers = {}
    for level in range(5):
        y = TREE_Y + (4 - level) * LEVEL_PITCH
        line_a, line_b = y + 2.06, y + 2.66
        pads_a, pads_b = [], []
        for index in range(16 >> level):
            centre = STRING_X + (4 << level) * index + ((2 << level) - 2)
            row = mos_row(cell, centre - 1.6, y, 1.0, 0.15, 2, "n", sd=0.5, sd_end=1.2, lvt=True)
            for gate, pads_list in zip(row["gates"], (pads_a, pads_b)):
                box(cell, "poly", gate.left, y + 1.0, gate.right, y + 1.2)
                pads_list.append(gate_contact(cell, gate.center().x, y + 1.53))
            box(cell, "npc", centre - 0.6, y + 1.18, centre + 0.6, y + 1.55)
            middles[level, index] = row["strips"][1]
            outers[level, index] = (row["strips"][0], row["strips"][2])

            # children's outputs down to the outer strips
            if level:
                for child, strip in zip((2 * index, 2 * index + 1), outers[level, index]):
                    child_x = middles[level - 1, child].center().x
                    strip_x = strip.center().x
                    box(cell, "met1", strip_x - 0.13, strip.bottom, strip_x + 0.13, y + 3.36)
                    box(cell, "met1", min(strip_x, child_x) - 0.13, y + 3.1, max(strip_x, child_x) + 0.13, y + 3.36)
                    box(cell, "met1", child_x - 0.13, y + 3.1, child_x + 0.13, middles[level - 1, child].top)

        # code lines, trim_b to the left gates, trim to the right gates
        pad, drain = inverters[level]
        gate_x = pad.center().x
        drain_x = drain.center().x
        box(cell, "met1", drain_x - 0.13, drain.bottom, drain_x + 0.13, line_a + 0.16)
        box(cell, "met1", gate_x - 0.13, pad.bottom, gate_x + 0.13, line_b + 0.16)
        for name, x, y_line, group in (("a", drain_x, line_a, pads_a), ("b", gate_x, line_b, pads_b)):
            link(cell, x, y_line)
            for gate_pad in group:
                gx = gate_pad.center().x
                box(cell, "met1", gx - 0.13, gate_pad.bottom, gx + 0.13, y_line + 0.16)
                link(cell, gx, y_line)
            tracks[f"trim{level}_{name}"] = box(cell, "met2", x - 0.16, y_line - 0.16,
                                                group[-1].center().x + 0.16, y_line + 0.16)

    # substrate tap across the tree, under the level 2 code lines
    tree_tap_y = TREE_Y + 2 * LEVEL_PITCH + 1.9
    tree_tap = tap(cell, 12.0, tree_tap_y, 77.0, tree_tap_y + 0.45, "p", metal=False)
    box(cell, "mcon", 76.6, tree_tap_y + 0.14, 76.77, tree_tap_y + 0.31)
    box(cell, "met1", 76.54, tree_tap.bottom, 76.83, tree_tap.top)

    # tree output to the inverting input
    out = middles[4, 0]
    out_x = out.center().x
    box(cell, "met1", out_x - 0.13, tap_pad.bottom, out_x + 0.13, out.top)
    box(cell, "met1", out_x - 0.13, tap_pad.bottom, tap_pad.right, tap_pad.top)

    # ------------------------------------------------------------------------
    # trim string
    # ------------------------------------------------------------------------

    # A dummy stands at each end of the row with both heads on vss.
    string_y = TREE_Y + 4 * LEVEL_PITCH + 5.5
    columns = {}
    for column in range(-5, 32):
        length = FIXED_RES_LENGTH if column < 0 else UNIT_RES_LENGTH
        centre = STRING_X + STRING_PITCH * column
        columns[column] = res_high_po(cell, centre - STRING_RES_WIDTH / 2, string_y, STRING_RES_WIDTH, length)
    row_left = STRING_X - 5 * STRING_PITCH - STRING_RES_WIDTH / 2 - 0.29
    row_right = STRING_X + 31 * STRING_PITCH + STRING_RES_WIDTH / 2 + 0.29
    fixed_right = STRING_X - STRING_PITCH + STRING_RES_WIDTH / 2 + 0.29
    for layer, margin, head in (("rpm", 0.29, 2.3), ("psdm", 0.11, 2.21)):
        left = row_left + 0.29 - margin
        box(cell, layer, left, string_y - head, row_right - 0.29 + margin, string_y + UNIT_RES_LENGTH + head)
        box(cell, layer, left, string_y - head, fixed_right - 0.29 + margin, string_y + FIXED_RES_LENGTH + head)

    # head joints: the string runs up one resistor and down the next
    for first in range(-4, 30):
        end = 1 if first % 2 == 0 else 0
        a, b = columns[first][end], columns[first + 1][end]
        box(cell, "met1", a.left, a.bottom, b.right, a.top)

    # taps down to the tree
    for k in range(32):
        tap_x = STRING_X + STRING_PITCH * k - STRING_PITCH / 2
        strip = outers[0, k // 2][k % 2]
        if k % 2 == 0:
            top = string_y - 1.0
        else:
            top = string_y + UNIT_RES_LENGTH + 1.0
        box(cell, "met1", tap_x - 0.13, strip.bottom, tap_x + 0.13, top)
    head = columns[30][1]
    box(cell, "met1", head.left, head.bottom + 0.8, tap_x + 0.13, head.bottom + 1.2)

    # tap31 from xstrcas
    riser(cell, RISER["tap31"], TOP_BUS["tap31"], head.center().y)
    link(cell, RISER["tap31"], head.center().y)
    link(cell, head.center().x, head.center().y)
    box(cell, "met2", head.center().x, head.center().y - 0.13, RISER["tap31"], head.center().y + 0.13)

    # dummies to vss
    vss_y = columns[-5][1].center().y
    for column in (-5, 31):
        low, high = columns[column]
        box(cell, "met1", low.left, low.bottom, high.right, high.top)
    right_dummy = columns[31][0]
    dummy_y = string_y + 1.3
    link(cell, right_dummy.center().x, dummy_y)
    link(cell, RISER["vss"], dummy_y)
    box(cell, "met2", right_dummy.center().x, dummy_y - 0.13, RISER["vss"], dummy_y + 0.13)
    link(cell, columns[-5][1].center().x, vss_y)
    link(cell, RISER["vss"], vss_y)
    box(cell, "met2", columns[-5][1].center().x, vss_y - 0.13, RISER["vss"], vss_y + 0.13)
    link(cell, 76.685, tree_tap.center().y)
    link(cell, RISER["vss"], tree_tap.center().y)
    box(cell, "met2", 76.685, tree_tap.center().y - 0.13, RISER["vss"], tree_tap.center().y + 0.13)
    rail_y = vss_tap.center().y
    riser(cell, RISER["vss"], rail_y, vss_y)
    link(cell, RISER["vss"], rail_y)
    link(cell, vss_tap.right - 0.3, rail_y)
    box(cell, "met2", vss_tap.right - 0.3, rail_y - 0.13, RISER["vss"], rail_y + 0.13)

    # ------------------------------------------------------------------------
    # zero and port resistors
    # ------------------------------------------------------------------------

    zero = res_high_po(cell, 0.0, 52.0, ZERO_RES_WIDTH, ZERO_RES_LENGTH)
    riser(cell, RISER["vga_zero"], AMP_BUS["vga"], zero[0].center().y)
    port = res_high_po(cell, 84.0, 56.0, PORT_RES_WIDTH, PORT_RES_LENGTH)

    # ------------------------------------------------------------------------
    # capacitors
    # ------------------------------------------------------------------------

    cc_strip, cc_plate, _ = cap_mim_m3_1(cell, 1.0, 1.0, 40.0, 50.0)
    dec_strip, dec_plate, _ = cap_mim_m3_1(cell, 43.4, 1.0, 50.0, 50.0)

    # Both bottom plates are reached through a met3 tab beyond their capm,
    # because no via2 may sit under capm.
    amp_b_y = AMP_BUS["amp_b"]
    box(cell, "met2", cc_plate.right - 0.3, amp_b_y - 0.16, cc_plate.right + 0.7, amp_b_y + 0.16)
    via_stack(cell, cc_plate.right - 0.1, amp_b_y - 0.3, cc_plate.right + 0.6, amp_b_y + 0.3, "met2", "met3")
    box(cell, "met3", cc_plate.right - 0.3, amp_b_y - 0.3, cc_plate.right + 0.6, amp_b_y + 0.3)
    box(cell, "met2", RISER["vss"], rail_y - 0.13, dec_plate.right + 0.7, rail_y + 0.13)
    via_stack(cell, dec_plate.right, rail_y - 0.35, dec_plate.right + 0.7, rail_y + 0.35, "met2", "met3")
    box(cell, "met3", dec_plate.right - 0.3, rail_y - 0.35, dec_plate.right + 0.7, rail_y + 0.35)

    # comp: zero resistor to the Miller top plate
    top = zero[1]
    via_stack(cell, top.left, top.bottom, top.right, top.top, "met1", "met4")
    box(cell, "met4", top.left, 52.5, top.right, top.top)
    box(cell, "met4", top.left, 52.5, cc_strip.right, 53.5)
    box(cell, "met4", cc_strip.left, cc_strip.top - 0.3, cc_strip.right, 53.5)

    # vg: string end, decoupling top plate, port resistor
    vg_head = columns[-4][0]
    via_stack(cell, vg_head.left, vg_head.bottom, vg_head.right, vg_head.top, "met1", "met4")
    port_top = port[1]
    box(cell, "met1", port_top.left, port_top.bottom, port_top.right + 0.6, port_top.top)
    via_stack(cell, port_top.left, port_top.bottom + 0.4, port_top.right + 0.6, port_top.bottom + 1.2,
              "met1", "met4")
    vg_line = box(cell, "met4", vg_head.left, 68.0, port_top.right + 0.6, 69.0)
    box(cell, "met4", dec_strip.left, dec_strip.top - 0.3, dec_strip.right, vg_line.top)
    box(cell, "met4", port_top.left, vg_line.bottom, port_top.right + 0.6, port_top.bottom + 1.2)

    # ------------------------------------------------------------------------
    # ports
    # ------------------------------------------------------------------------

    port_label(cell, "met1", db.DPoint(30.0, vdd_rail.center().y), "vdd")
    port_label(cell, "met1", db.DPoint(30.0, vss_tap.center().y), "vss")
    port_label(cell, "met1", pads["xsink"].center(), "nbias")
    port_label(cell, "met1", ncas_join.center(), "ncas")
    for bit in range(5):
        line = tracks[f"trim{bit}_b"]
        port_label(cell, "met2", db.DPoint(line.left + 0.3, line.center().y), f"trim{bit}")
    port_label(cell, "met2", db.DPoint(tracks["vrep"].right - 0.3, tracks["vrep"].center().y), "vrep")
    port_label(cell, "met2", db.DPoint(tracks["vga"].right - 0.3, tracks["vga"].center().y), "vga")
    port_label(cell, "met1", vg_head.center(), "vg")
    port_label(cell, "met1", port[0].center(), "vg_port")
    return cell
