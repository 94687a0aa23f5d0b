# ----------------------------------------------------------------------------
# top.py      kobolt, the five drawn blocks joined
# ----------------------------------------------------------------------------

import klayout.db as db

from primitives import box, port_label, via1, via_stack

# placements, um
GM_ORIGIN     = (0.0, 49.8)
VGBIAS_ORIGIN = (108.0, -8.0)
PAIR_ORIGIN   = (103.775, 94.63)   # mirrored in y, gate straps on top
LO_TOP_HEAD   = 128.3              # lo origin, mirrored in y above the pair
LOAD_ORIGIN   = 150.8              # load turned about its diagonal, on the IF centre line

# straps and channels, um
VDD_STRAP  = (-12.0, -10.0)
VSS_STRAP  = (-15.0, -13.0)
RIGHT_EDGE = 202.3
VSS_RISER  = (199.8, RIGHT_EDGE)
NBIAS_RUN  = (-3.6, -3.0)
NCAS_RUN   = (-5.4, -4.8)
CHANNEL    = {"nbias": 103.0, "ncas": 103.6, "trim0": 104.2, "trim1": 104.8, "trim2": 105.4,
              "trim3": 106.0, "trim4": 106.6, "vrep": 107.0}
WIRE       = 0.3


def place(top, child, trans):
    top.insert(db.DCellInstArray(child.cell_index(), trans))
    return trans


def draw_top(layout, cells):
    top = layout.create_cell("kobolt")
    gm = place(top, cells["kobolt_gm"], db.DTrans(*GM_ORIGIN))
    vgbias = place(top, cells["kobolt_vgbias"], db.DTrans(*VGBIAS_ORIGIN))
    pair = place(top, cells["kobolt_pair"], db.DTrans(db.DTrans.M0, *PAIR_ORIGIN))
    centre = PAIR_ORIGIN[0] + 11.075
    lo = place(top, cells["kobolt_lo"], db.DTrans(db.DTrans.M0, centre, LO_TOP_HEAD))
    axis = PAIR_ORIGIN[1] - 3.0
    load = place(top, cells["kobolt_load"], db.DTrans(db.DTrans.M45, LOAD_ORIGIN, axis))

    def at(trans, x, y):
        return trans * db.DPoint(x, y)

    def rect(trans, left, bottom, right, upper):
        return trans * db.DBox(left, bottom, right, upper)

    # ------------------------------------------------------------------------
    # supply straps
    # ------------------------------------------------------------------------

    box(top, "met2", 0.0, VDD_STRAP[0], RIGHT_EDGE, VDD_STRAP[1])
    box(top, "met2", 0.0, VSS_STRAP[0], RIGHT_EDGE, VSS_STRAP[1])

    # vdd from the Cf bottom plate of kobolt_gm and the rail of kobolt_vgbias
    for x in (80.0, 92.0):
        box(top, "met3", x, VDD_STRAP[0], x + 2.0, gm.disp.y - 49.8 + 0.5)
        via_stack(top, x, VDD_STRAP[0], x + 2.0, VDD_STRAP[1], "met2", "met3")
    rail = rect(vgbias, 1.87, 0.20, 67.35, 0.85)
    for x in (rail.left + 2.0, rail.center().x, rail.right - 3.0):
        box(top, "met1", x, VDD_STRAP[0], x + 1.0, rail.top)
        via_stack(top, x, VDD_STRAP[0], x + 1.0, VDD_STRAP[1], "met1", "met2")

    # vss from the Cnc bottom plate, the vgbias decoupling plate and the riser
    cnc = rect(gm, 28.0, -36.9, 31.0, -36.5)
    box(top, "met3", cnc.left, VSS_STRAP[0], cnc.right, cnc.top)
    via_stack(top, cnc.left, VSS_STRAP[0], cnc.right, VSS_STRAP[1], "met2", "met3")
    plate = rect(vgbias, 60.0, 0.8, 63.0, 1.4)
    box(top, "met3", plate.left, VSS_STRAP[0], plate.right, plate.top)
    via_stack(top, plate.left, VSS_STRAP[0], plate.right, VSS_STRAP[1], "met2", "met3")
    lo_top = lo.disp.y + 3.525
    box(top, "met3", VSS_RISER[0], VSS_STRAP[0], VSS_RISER[1], lo_top)
    via_stack(top, VSS_RISER[0], VSS_STRAP[0], VSS_RISER[1], VSS_STRAP[1], "met2", "met3")

    # ------------------------------------------------------------------------
    # transconductor inputs
    # ------------------------------------------------------------------------

    # rf on met3 into the Cin bottom plate, above the vss column
    rf = box(top, "met3", 0.0, gm.disp.y + 34.0, 21.8, gm.disp.y + 37.0)

    # ibias on met4 from the reference line, clear of the g3 run above it
    stack = rect(gm, 24.5, 3.4, 25.1, 4.7)
    box(top, "met1", stack.left, stack.bottom, stack.right, stack.top)
    via_stack(top, stack.left, stack.bottom, stack.right, stack.top, "met1", "met4")
    ibias = box(top, "met4", 0.0, stack.bottom, stack.right, stack.bottom + 0.6)

    # f4 to g4, down the gap between Cin and Cc
    head = rect(gm, 56.05, 44.6, 57.6, 45.6)
    box(top, "met1", head.left, head.bottom, head.right, head.top)
    via_stack(top, head.right - 0.6, head.bottom, head.right, head.top, "met1", "met3")
    box(top, "met3", head.right - 0.6, gm.disp.y - 1.1, head.right, head.top)
    via_stack(top, head.right - 0.6, gm.disp.y - 1.1, head.right, gm.disp.y - 0.5, "met3", "met4")

    # ------------------------------------------------------------------------
    # bias lines to kobolt_vgbias
    # ------------------------------------------------------------------------

    # Both leave kobolt_gm through the top plate strips of Cnb and Cnc, which
    # run down into the empty corner below them, and enter kobolt_vgbias from
    # the channel on met2.
    for net, strip_x, run in (("nbias", 11.6, NBIAS_RUN), ("ncas", 40.15, NCAS_RUN)):
        x = gm.disp.x + strip_x
        box(top, "met4", x - 0.8, run[0], x + 0.8, gm.disp.y - 26.0)
        via_stack(top, x - 0.8, run[0], x + 0.8, run[1], "met2", "met4")
        channel = CHANNEL[net]
        box(top, "met2", x - 0.8, run[0], channel + WIRE, run[1])
        box(top, "met1", channel, run[0], channel + WIRE, run[1])
        via_stack(top, channel - 0.03, run[0], channel + WIRE + 0.03, run[1], "met1", "met2")

    pad = rect(vgbias, 8.46, 32.79, 8.75, 33.11)
    entry = pad.center().y
    channel = CHANNEL["nbias"]
    box(top, "met1", channel, NBIAS_RUN[0], channel + WIRE, entry + 0.3)
    via_stack(top, channel - 0.03, entry - 0.3, channel + WIRE + 0.03, entry + 0.3, "met1", "met2")
    box(top, "met2", channel, entry - 0.16, pad.right, entry + 0.16)
    via1(top, pad.center())

    pad = rect(vgbias, 12.9, 32.79, 13.5, 33.11)
    entry = vgbias.disp.y + 31.3
    channel = CHANNEL["ncas"]
    box(top, "met1", channel, NCAS_RUN[0], channel + WIRE, entry + 0.3)
    via_stack(top, channel - 0.03, entry - 0.3, channel + WIRE + 0.03, entry + 0.3, "met1", "met2")
    box(top, "met2", channel, entry - 0.16, pad.right, entry + 0.16)
    box(top, "met2", pad.left, entry - 0.16, pad.right, pad.top)
    via1(top, pad.center())

    # trims down the channel to the bottom edge, highest bit innermost
    trims = {}
    for bit, (left, low, high) in enumerate([(9.12, 66.70, 67.02), (11.12, 62.80, 63.12),
                                             (13.12, 58.90, 59.22), (15.12, 55.00, 55.32),
                                             (17.12, 51.10, 51.42)]):
        line = rect(vgbias, left, low, left + 0.3, high)
        channel = CHANNEL[f"trim{bit}"]
        box(top, "met2", channel, line.bottom, line.right, line.top)
        via_stack(top, channel - 0.03, line.bottom - 0.1, channel + WIRE + 0.03, line.top + 0.1, "met1", "met2")
        trims[bit] = box(top, "met1", channel, VSS_STRAP[0], channel + WIRE, line.top + 0.1)

    # vga to vg inside the left margin of kobolt_vgbias, on met3 over the trims
    # The stack sits 1.3 um above the Miller capacitor's bottom plate (capm.2b).
    column = rect(vgbias, 0.22, 52.5, 1.19, 53.5)
    box(top, "met1", column.left, column.bottom - 1.0, column.right, column.top)
    via_stack(top, column.left, column.bottom, column.right, column.top, "met1", "met3")
    stack = rect(vgbias, 5.51, 68.1, 6.49, 69.1)
    box(top, "met3", column.left, column.bottom, column.right, stack.top)
    box(top, "met3", column.left, stack.bottom, stack.right, stack.top)

    # ------------------------------------------------------------------------
    # switching pair
    # ------------------------------------------------------------------------

    # cs from the strap under the row to the Cc bottom plate
    strap = rect(pair, 1.89, 6.45, 2.89, 6.95)
    via_stack(top, strap.left, strap.bottom, strap.right, strap.top, "met1", "met3")
    box(top, "met3", gm.disp.x + 102.2, strap.bottom, strap.right, strap.top)

    # vrep down the channel, into the bus of kobolt_vgbias and on to the right edge
    line = rect(pair, 3.225, 0.30, 3.825, 0.82)
    channel = CHANNEL["vrep"]
    via_stack(top, line.left, line.bottom, line.right, line.top, "met2", "met3")
    bus = rect(vgbias, 41.27, 29.64, 94.3, 29.96)
    box(top, "met3", channel, bus.bottom - 0.14, channel + 0.6, line.top)
    via_stack(top, channel, bus.bottom - 0.14, channel + 0.6, bus.top + 0.14, "met2", "met3")
    vrep = box(top, "met2", channel, bus.bottom, RIGHT_EDGE, bus.top)

    # gp and gn from the gate stacks of kobolt_lo, drawn alike
    for net, side in (("gp", -1), ("gn", 1)):
        stack = rect(lo, side * 0.88, 29.03, side * 1.48, 31.13)
        strap = rect(pair, 0.0, -1.02, 1.0, -0.70) if net == "gp" else rect(pair, 0.0, -1.62, 1.0, -1.30)
        low = rect(pair, 0.0, -1.02, 1.0, -0.70).bottom - 0.1
        box(top, "met3", stack.left, low, stack.right, stack.top)
        box(top, "via2", stack.center().x - 0.1, strap.center().y - 0.1,
                  stack.center().x + 0.1, strap.center().y + 0.1)
        box(top, "met2", stack.left, strap.bottom, stack.right, strap.top)

    # gate bias from between the LO resistors, across the pair, to vg
    vg_pad = rect(lo, -0.3, -1.5, 0.3, -0.7)
    via_stack(top, vg_pad.left, vg_pad.bottom, vg_pad.right, vg_pad.top, "met1", "met2")
    lo_edge = lo.disp.y - 31.3
    box(top, "met2", vg_pad.left, lo_edge - 0.3, vg_pad.right, vg_pad.top)
    via_stack(top, vg_pad.left, lo_edge - 0.3, vg_pad.right, lo_edge + 0.3, "met2", "met3")
    below = rect(pair, 0.0, 0.0, 1.0, 7.6).bottom
    stack = rect(vgbias, 5.61, 69.0, 6.39, 69.67)
    box(top, "met3", vg_pad.left, below, vg_pad.right, lo_edge + 0.3)
    box(top, "met3", stack.left, below, vg_pad.right, below + 0.6)
    box(top, "met3", stack.left, stack.bottom, stack.right, below + 0.6)

    # ------------------------------------------------------------------------
    # IF outputs
    # ------------------------------------------------------------------------

    # Both lines fan out to the load heads as mirror images about the IF
    # centre line and leave on the top plate strips of the load capacitors.
    fan = LOAD_ORIGIN - 4.8
    outputs = {}
    for net, (low, high), side in (("ifp", (3.78, 4.10), -1), ("ifn", (1.90, 2.22), 1)):
        line = rect(pair, 22.5, low, 22.88, high)
        target = axis + side * 7.65
        box(top, "met2", line.left, line.bottom, fan + WIRE, line.top)
        box(top, "met2", fan, min(line.bottom, target - 0.16), fan + WIRE, max(line.top, target + 0.16))
        head = rect(load, side * 7.1, 18.3, side * 8.2, 20.2)
        box(top, "met2", fan, target - 0.16, head.center().x, target + 0.16)
        strip = rect(load, side * 6.85, 34.0, side * 8.45, 35.11)
        outputs[net] = box(top, "met4", strip.left, strip.bottom, RIGHT_EDGE, strip.top)

    # pair and load vss on met1, under the fan
    column = rect(pair, 22.45, 5.0, 22.90, 5.8)
    rail = rect(load, -1.0, -3.0, 1.0, -1.8)
    box(top, "met1", column.left, column.bottom, rail.right, column.top)

    # load plates to the vss riser
    for side in (-1, 1):
        edge = rect(load, side * 10.0, 35.0, side * 12.0, 35.5)
        box(top, "met3", edge.left, edge.bottom, VSS_RISER[1], edge.top)

    # lo tap along the top edge to the riser
    tap = rect(lo, 2.0, -3.4, 2.6, -2.9)
    box(top, "met1", tap.left, tap.bottom, VSS_RISER[1], tap.top)
    via_stack(top, VSS_RISER[0], tap.bottom, VSS_RISER[1], tap.top, "met1", "met3")

    # tester port of vg
    head = rect(vgbias, 84.05, 54.6, 84.30, 55.2)
    vg = box(top, "met1", head.left, head.bottom, RIGHT_EDGE, head.top)

    # ------------------------------------------------------------------------
    # ports
    # ------------------------------------------------------------------------

    port_label(top, "met2", db.DPoint(1.0, sum(VDD_STRAP) / 2), "vdd")
    port_label(top, "met2", db.DPoint(1.0, sum(VSS_STRAP) / 2), "vss")
    port_label(top, "met3", db.DPoint(0.3, rf.center().y), "rf")
    port_label(top, "met4", db.DPoint(0.3, ibias.center().y), "ibias")
    for net, x in (("lop", -16.5), ("lon", 16.5)):
        port_label(top, "met3", at(lo, x, -3.2), net)
    for bit, line in trims.items():
        port_label(top, "met1", db.DPoint(line.center().x, VSS_STRAP[0] + 0.2), f"trim{bit}")
    for net, strip in outputs.items():
        port_label(top, "met4", db.DPoint(RIGHT_EDGE - 0.3, strip.center().y), net)
    port_label(top, "met2", db.DPoint(RIGHT_EDGE - 0.3, vrep.center().y), "vrep")
    port_label(top, "met1", db.DPoint(RIGHT_EDGE - 0.3, vg.center().y), "vg")
    return top
