# ----------------------------------------------------------------------------
# load.py      kobolt_load, IF resistors and capacitors in mirror image
# ----------------------------------------------------------------------------

import klayout.db as db

from primitives import box, cap_mim_m3_1, mirror_x, port_label, res_high_po, tap, via_stack

LOAD_RES_WIDTH  = 1.41
LOAD_RES_LENGTH = 16.0
LOAD_CAP_SIDE   = 13.5
LOAD_CAP_GAP    = 0.9         # capm edge from the centre line
LOAD_CAP_Y      = 21.8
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
