# ----------------------------------------------------------------------------
# lo.py      kobolt_lo, LO coupling capacitors and gate bias resistors
# ----------------------------------------------------------------------------

import klayout.db as db

from primitives import box, cap_mim_m3_1, mirror_x, port_label, res_high_po, tap, via_stack

LO_RES_WIDTH  = 0.35
LO_RES_LENGTH = 29.0
LO_RES_GAP    = 1.0           # resistor body from the centre line
LO_CAP_SIDE   = 27.2
LO_CAP_GAP    = 2.9           # capm edge from the centre line, 1.34 um clear of the gate stack
LO_STACK      = 0.6           # width of the gate via stack
LO_GATE_BAR   = 0.5           # met4 from the top plate to the stack
LO_TAB        = 2.0           # width of the driven plate's met3 tab
LO_TAP        = (-3.4, -2.9)


def draw_lo(layout):
    cell = layout.create_cell("kobolt_lo")

    # gp half, resistor beside the centre line; the gn half is its mirror image
    body = -LO_RES_GAP - LO_RES_WIDTH
    bottom_head, top_head = res_high_po(cell, body, 0.0, LO_RES_WIDTH, LO_RES_LENGTH)

    # The gate stack is drawn wider than the head, because via1 does not fit
    # on the met1 of a 0.35 um resistor head.
    middle = body + LO_RES_WIDTH / 2
    stack = via_stack(cell, middle - LO_STACK / 2, top_head.bottom, middle + LO_STACK / 2, top_head.top,
                      "met1", "met4")

    # capacitor with its top plate just below the gate bar
    bar_bottom = stack.top - LO_GATE_BAR
    capm_top = bar_bottom - 0.3
    strip, plate, capm = cap_mim_m3_1(cell, -LO_CAP_GAP - LO_CAP_SIDE, capm_top - LO_CAP_SIDE,
                                      LO_CAP_SIDE, LO_CAP_SIDE)

    # top plate to the stack, clear of the bottom plate
    box(cell, "met4", strip.left, strip.top, strip.right, stack.top)
    box(cell, "met4", strip.left, bar_bottom, stack.right, stack.top)

    # bottom plate down to the driven side
    centre = capm.center().x
    box(cell, "met3", centre - LO_TAB / 2, LO_TAP[0], centre + LO_TAB / 2, plate.bottom)

    mirror_x(cell)

    # V_G between the halves
    vg = box(cell, "met1", bottom_head.left, bottom_head.bottom + 0.5, -bottom_head.left, bottom_head.top - 0.5)

    # substrate tap
    rail = tap(cell, -2.6, LO_TAP[0], 2.6, LO_TAP[1])

    # ports
    gate = db.DPoint(middle, stack.top - LO_GATE_BAR / 2)
    driven = db.DPoint(centre, LO_TAP[0] + 0.5)
    port_label(cell, "met4", gate, "gp")
    port_label(cell, "met4", db.DPoint(-gate.x, gate.y), "gn")
    port_label(cell, "met3", driven, "lop")
    port_label(cell, "met3", db.DPoint(-driven.x, driven.y), "lon")
    port_label(cell, "met1", vg.center(), "vg")
    port_label(cell, "met1", rail.center(), "vss")
    return cell
