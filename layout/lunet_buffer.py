import sys

import klayout.db as db

from draw import bus, cuts, gate_bar, pin, rect, ring, stack, tap, transistors

HALF = 26.8  # outer edge of the guard ring
HEIGHT = 36.5
SINK = 2.5  # bottom of the sink strip
BIAS = 8.0
FOLLOWER_X = 7.5  # puts the two deep n-wells 6.35 um apart
FOLLOWER_Y = 16.0
VDD_RAIL = (25.0, 27.0)
VSS_RAIL = (0.6, 2.0)

# Follower well, in the local frame of the follower cell
HOLE = (-2.925, -0.6, 2.925, 16.0)
# The n-well ring straddles the deep n-well edge, 1.4 um inside and 0.6 um outside, against the
# 1.03 and 0.4 um of nwell.6 and nwell.5.
RING = 2.0
DNWELL = 1.4
OUT_BUS = (3.0, 4.2)
OUT_X = 2.375  # out strap over the outer p-tap


def via1_column(cell, x, y1, y2):
    cuts(cell, "via1", x - 0.075, y1, x + 0.075, y2, 0.085)


# FOLLOWER

def follower(layout):
    """Right-hand follower in its own isolated p-well. Local +x points away from the block axis."""
    cell = layout.create_cell("lunet_buffer_follower")
    width = 15.0
    top = width
    columns = ["out", "vdd", "out"]
    x0 = -0.935
    pitch = 0.79
    centres = transistors(cell, x0, 0.0, "nfet", width, 0.5, columns, [([0, 1], 1, True, 0)], dummies=1)
    dummies = [centres[0] - pitch, centres[-1] + pitch]

    # gate up to the in track
    start, end, low, _ = gate_bar(centres, 0.5, [0, 1], 0.0, width, 1)
    rect(cell, "met1", start, low, end, top + 1.0)
    cuts(cell, "via1", start, low, end, top + 1.0, 0.06)
    rect(cell, "met2", start, low, end, top + 1.0)
    rect(cell, "met2", -0.5, low, 0.5, HOLE[3] + RING + 1.5)

    # Body taps beside the strip, tied to the source by metal
    for left in (-2.625, 2.125):
        tap(cell, left, 0.0, left + 0.5, width, "p", metal=True)
    rect(cell, "met2", -2.625, OUT_BUS[0], 2.625, OUT_BUS[1])
    for x in dummies + [centres[0], centres[-1], -2.375, 2.375]:
        via1_column(cell, x, *OUT_BUS)
    stack(cell, OUT_X - 0.25, OUT_BUS[0], OUT_X + 0.25, OUT_BUS[1], "met2", "met3")

    # drain to the vdd rail, which crosses the strip
    rail = (VDD_RAIL[0] - FOLLOWER_Y, VDD_RAIL[1] - FOLLOWER_Y)
    via1_column(cell, centres[1], *rail)

    # ISOLATED P-WELL
    x1, y1, x2, y2 = HOLE
    rect(cell, "dnwell", x1 - DNWELL, y1 - DNWELL, x2 + DNWELL, y2 + DNWELL)
    for a, b, c, d in ((x1 - RING, y1 - RING, x2 + RING, y1), (x1 - RING, y2, x2 + RING, y2 + RING),
                       (x1 - RING, y1, x1, y2), (x2, y1, x2 + RING, y2)):
        rect(cell, "nwell", a, b, c, d)
    inner, outer_edge = 0.5, 1.0  # n-tap band within the ring
    tap(cell, x1 - outer_edge, y1 - outer_edge, x2 + outer_edge, y1 - inner, "n", metal=True)
    tap(cell, x1 - outer_edge, y2 + inner, x2 + outer_edge, y2 + outer_edge, "n", metal=True)
    tap(cell, x1 - outer_edge, y1 - inner, x1 - inner, y2 + inner, "n", metal=True)
    tap(cell, x2 + inner, y1 - inner, x2 + outer_edge, y2 + inner, "n", metal=True)
    for x in (x1 - 0.75, x2 + 0.75):
        cuts(cell, "via1", x - 0.25, rail[0], x + 0.25, rail[1], 0.06)
    return cell


# SINK MIRROR
# Units of two fingers round a shared drain, PNNPPNNPPN, so the strip is its own mirror image with
# out_p and out_n exchanged. The sources sit at the ends, so the dummies tie off to vss.

def sinks(cell):
    pattern = "PNNPPNNPPN"
    nets = {"P": "out_p", "N": "out_n"}
    columns = ["vss"]
    for unit in pattern:
        columns += [nets[unit], "vss"]
    width, length = 4.0, 2.0
    pitch = length + 0.29
    fingers = list(range(len(columns) - 1))
    x0 = -((len(columns) - 1) * pitch + 0.29) / 2
    centres = transistors(cell, x0, SINK, "nfet", width, length, columns, [(fingers, 1, True, 0)], dummies=1)

    # sources down to the vss strap, dummies included
    sources = [x for x, net in zip(centres, columns) if net == "vss"] + [centres[0] - pitch, centres[-1] + pitch]
    for x in sources:
        rect(cell, "met1", x - 0.13, VSS_RAIL[0], x + 0.13, SINK + 0.09)

    bus(cell, centres, columns, "out_p", SINK + 0.35, SINK + 1.55, centres[0] - 0.2, centres[-1] + 0.2)
    bus(cell, centres, columns, "out_n", SINK + 2.05, SINK + 3.25, centres[0] - 0.2, centres[-1] + 0.2)
    return gate_bar(centres, length, fingers, SINK, width, 1)


def bias(cell):
    width, length = 4.0, 2.0
    columns = ["vss", "ibn"]
    x0 = -1.29
    centres = transistors(cell, x0, BIAS, "nfet", width, length, columns, [([0], -1, True, 0)], dummies=-1)
    top = BIAS + width
    start, end, low, high = gate_bar(centres, length, [0], BIAS, width, -1)

    # diode connection
    ibn = centres[1]
    rect(cell, "met1", start, low, ibn + 0.13, high)
    rect(cell, "met1", ibn - 0.13, low, ibn + 0.13, BIAS + 0.09)

    # source up and over the sink strip to the vss rail on met3
    source = centres[0]
    rect(cell, "met1", source - 0.13, top - 0.09, source + 0.13, top + 0.9)
    stack(cell, source - 0.25, top + 0.3, source + 0.25, top + 0.9, "met1", "met3")
    rect(cell, "met3", source - 0.25, VSS_RAIL[0], source + 0.25, top + 0.9)
    stack(cell, source - 0.25, VSS_RAIL[0], source + 0.25, VSS_RAIL[1], "met2", "met3")

    # ibn port above the drain
    rect(cell, "met1", ibn - 0.13, top - 0.09, ibn + 0.13, top + 0.9)
    stack(cell, ibn - 0.25, top + 0.3, ibn + 0.25, top + 0.9, "met1", "met2")
    pin(cell, "met2", "ibn", ibn - 0.25, top + 0.3, ibn + 0.25, top + 0.9)
    return start, end, low, high


# TOP

def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lunet_buffer")

    # SINKS AND BIAS
    sink_gate = sinks(top)
    bias_gate = bias(top)
    rect(top, "met1", bias_gate[0], sink_gate[2], bias_gate[1], bias_gate[3])

    # FOLLOWERS
    cell = follower(layout)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(FOLLOWER_X, FOLLOWER_Y)))
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(-FOLLOWER_X, FOLLOWER_Y)) * db.DTrans.M90))

    # out straps down to the sink buses
    bus_y = {"out_p": SINK + 0.95, "out_n": SINK + 2.65}
    for sign, name in ((-1, "p"), (1, "n")):
        x = sign * (FOLLOWER_X + OUT_X)
        y = bus_y[f"out_{name}"]
        rect(top, "met3", x - 0.25, y - 0.6, x + 0.25, FOLLOWER_Y + OUT_BUS[1])
        stack(top, x - 0.25, y - 0.6, x + 0.25, y + 0.6, "met2", "met3")
        pin(top, "met3", f"out_{name}", x - 0.25, 10.0, x + 0.25, 11.0)
        gate = sign * FOLLOWER_X
        pin(top, "met2", f"in_{name}", gate - 0.5, HEIGHT - 2.5, gate + 0.5, HEIGHT - 1.5)

    # SUPPLIES
    rect(top, "met1", -HALF, 0.0, HALF, VSS_RAIL[1])
    rect(top, "met2", -HALF, VSS_RAIL[0], HALF, VSS_RAIL[1])
    cuts(top, "via1", -HALF + 0.5, VSS_RAIL[0], HALF - 0.5, VSS_RAIL[1], 0.085)
    pin(top, "met2", "vss", -HALF + 0.5, VSS_RAIL[0], -HALF + 2.5, VSS_RAIL[1])
    rect(top, "met2", -HALF, VDD_RAIL[0], HALF, VDD_RAIL[1])
    pin(top, "met2", "vdd", -HALF + 0.5, VDD_RAIL[0], -HALF + 2.5, VDD_RAIL[1])

    # GUARD RING
    ring(top, -HALF, 0.0, HALF, HEIGHT, "p", metal=("bottom",))

    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
