# ----------------------------------------------------------------------------
# pair.py      kobolt_pair, switching pair with interleaved replica
# ----------------------------------------------------------------------------

from primitives import box, contact_column, mos_island, port_label, strap_via, tap

# Row from left to right, one diffusion island to a tuple, with the source and
# drain nets between its gates. A and B are fingers of M1 and M2, which share
# cs. R is a replica finger and D an end dummy. Each island break holds one
# dummy poly over field, so every finger sees the same poly pitch and
# neighbours. A, B and R each have their centroid at the row's centre, and the
# row turned through 180 degrees swaps A with B, so the ifp and ifn routes are
# mirror images through the centre.
#
# Every island of M1, M2 and MR holds two fingers with the same end and gap,
# so each finger has 0.30 um of diffusion on its outer side and 0.85 um on its
# inner side. The kit's nfet_01v8 gives a lone finger about 14 mV more V_GS at
# 2.5 uA than one of a pair, and no extraction writes sa and sb, so a replica
# drawn alone would sit off the switches unseen.
SWITCH_P = ("ifp", "A", "cs", "B", "ifn")
SWITCH_N = ("ifn", "B", "cs", "A", "ifp")
REPLICA  = ("vss", "R", "vrep", "R", "vss")
DUMMY    = ("vss", "D", "vss")

PAIR_ROW = [
    DUMMY,
    SWITCH_P, REPLICA, SWITCH_N, SWITCH_P, REPLICA, SWITCH_N,
    SWITCH_N, REPLICA, SWITCH_P, SWITCH_N, REPLICA, SWITCH_P,
    DUMMY,
]

PAIR_SWITCHES = {"A": "gp", "B": "gn"}

# island geometry, um
FINGER_WIDTH  = 6.0
FINGER_LENGTH = 0.15
ISLAND_END    = 0.30          # outer column, gate to diffusion edge
ISLAND_GAP    = 0.40          # shared column between two gates
ISLAND_FIELD  = 0.10          # diffusion edge to the dummy poly at a break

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
    width = FINGER_WIDTH
    length = FINGER_LENGTH
    field = ISLAND_FIELD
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
            cell, x + length + field, 0.0, width, len(fingers), length, ISLAND_GAP, ISLAND_END)
        islands.append(diffusion)
        gates += zip(fingers, gate_boxes)
        nets = island[0::2]

        # switch columns, met1 over the whole finger
        if fingers[0] in PAIR_SWITCHES:
            for net, strip in zip(nets, strips):
                metal = contact_column(cell, strip.left, strip.bottom, strip.right, strip.top)
                columns.append((net, metal))

        # replica and dummy columns
        # These carry at most I_rep/4, so met1 covers only the span that
        # reaches their strap or gate tie, to keep it out of the drain straps.
        # Replica gates are tied to their shared drain, a dummy gate to its
        # outer column.
        else:
            pad = gate_boxes[0]
            if fingers[0] == "R":
                tie = 1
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
                        max(gate_boxes[-1].right, metal.right), pad.top)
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
