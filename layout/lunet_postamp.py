import sys

import klayout.db as db

from draw import HEAD, bus, cuts, gate_bar, pin, rect, resistor, resistor_implants, ring, stack, tap, transistors

DEGENERATION = 3.05  # total length of xr_deg
LOAD = 16.6  # length of each load

# The mirror axis is x = 0. Long vertical nets run on met3 straps: src_p at -0.45 and src_n at
# 0.45 from the tails up to the degeneration heads, out_p at -2.41 and out_n at 2.41 from the
# pair up to the load heads.
SRC_P, SRC_N = -0.45, 0.45
RES_PITCH = 2.41
OUT_P, OUT_N = -RES_PITCH, RES_PITCH

# TAIL MIRROR
TAIL_L = 4.0
TAIL_W = 4.0
TAIL_PITCH = TAIL_L + 0.29
LOWER = 1.5  # bottom of the lower tail row
UPPER = LOWER + TAIL_W + 1.1
LOWER_COLUMNS = ["vss", "src_n", "vss", "src_p", "vss", "src_n", "vss", "src_p", "vss", "src_n", "vss"]
UPPER_COLUMNS = ["vss", "src_p", "vss", "src_n", "vss", "src_p", "vss", "src_n", "vss", "src_p", "vss", "ibn"]
TAIL_X0 = -(10 * TAIL_PITCH + 0.29) / 2

# INPUT PAIR
PAIR_W = 15.0
PAIR_L = 0.5
PAIR = UPPER + TAIL_W + 2.4
STRIP_CENTRES = {"A0": -6.75, "B1": -2.25, "B2": 2.25, "A3": 6.75}

# RESISTOR ROW
ROW = PAIR + PAIR_W + 2.0
TALLEST = 2 * HEAD + max(LOAD, DEGENERATION)

LEFT = -27.0
RIGHT = 32.41
RISER = 31.0  # ibn riser beyond the tail rows
RAIL = ROW + TALLEST + 0.55  # bottom of the vdd rail
TOP = RAIL + 1.6


def via_stack(cell, x, y, low, high, half=0.25):
    stack(cell, x - half, y - half, x + half, y + half, low, high)


def strap(cell, x, y1, y2):
    rect(cell, "met3", x - 0.2, y1, x + 0.2, y2)


def tails(cell):
    rows = []
    for y0, columns, side in ((LOWER, LOWER_COLUMNS, -1), (UPPER, UPPER_COLUMNS, 1)):
        fingers = range(len(columns) - 1)
        centres = transistors(cell, TAIL_X0, y0, "nfet", TAIL_W, TAIL_L, columns, [(fingers, side, True, 0)], dummies=side)
        rows.append(centres)

        # drains on met2 buses, joined to the straps
        for net, offset, x in (("src_p", 0.4, SRC_P), ("src_n", 2.4, SRC_N)):
            low = y0 + offset
            bus(cell, centres, columns, net, low, low + 1.2, centres[0] - 0.2, centres[10] + 0.2)
            stack(cell, x - 0.2, low, x + 0.2, low + 1.2, "met2", "met3")

        # sources down or up to the tap strip between the rows
        for x, name in zip(centres, columns):
            if name != "vss":
                continue
            if side < 0:
                rect(cell, "met1", x - 0.13, y0 + TAIL_W - 0.09, x + 0.13, LOWER + TAIL_W + 0.8)
            else:
                rect(cell, "met1", x - 0.13, LOWER + TAIL_W + 0.3, x + 0.13, y0 + 0.09)

    # VSS RAIL
    # The tap strip between the rows collects every source on met1 and feeds the rail through via1.
    middle = LOWER + TAIL_W + 0.3
    tap(cell, LEFT + 0.41, middle, RIGHT - 0.41, middle + 0.5, "p")
    rect(cell, "met1", LEFT + 0.41, middle, RISER - 0.5, middle + 0.5)
    cuts(cell, "mcon", LEFT + 0.41, middle, RISER - 0.5, middle + 0.5, 0.12)
    cuts(cell, "via1", LEFT + 0.6, middle, RISER - 0.7, middle + 0.5, 0.1, 0.64)
    rect(cell, "met2", LEFT, middle - 0.2, RIGHT, middle + 0.7)
    pin(cell, "met2", "vss", LEFT + 0.5, middle - 0.2, LEFT + 1.5, middle + 0.7)

    # BIAS
    # The diode drain rises to the upper gate bar, and a met1 riser beyond the row ends joins both bars.
    _, end_bar, low_bar, high_bar = gate_bar(rows[0], TAIL_L, range(10), LOWER, TAIL_W, -1)
    rect(cell, "met1", end_bar - 0.2, low_bar, RISER + 0.5, high_bar)
    _, end_top, low_top, high_top = gate_bar(rows[1], TAIL_L, range(11), UPPER, TAIL_W, 1)
    diode = rows[1][-1]
    rect(cell, "met1", diode - 0.13, UPPER + TAIL_W - 0.09, diode + 0.13, high_top)
    rect(cell, "met1", end_top - 0.2, low_top, RISER + 0.5, high_top)
    rect(cell, "met1", RISER, low_bar, RISER + 0.5, high_top)
    via_stack(cell, RISER + 0.25, LOWER + 1.5, "met1", "met3")
    pin(cell, "met3", "ibn", RISER, LOWER + 1.25, RISER + 0.5, LOWER + 2.25)


def pair(cell):
    # ABBA strips, each a unit of two fingers round its drain with a dummy at each end. A and B share
    # no net, so every unit sits on its own diffusion; in_p gates below, in_n gates above.
    nets = {"A": ("src_p", "out_p", -1), "B": ("src_n", "out_n", 1)}
    centres, columns, bars = [], [], {}
    for name, middle in STRIP_CENTRES.items():
        source, drain, side = nets[name[0]]
        x0 = middle - (2 * (PAIR_L + 0.29) + 0.29) / 2
        strip = [source, drain, source]
        found = transistors(cell, x0, PAIR, "nfet_lvt", PAIR_W, PAIR_L, strip, [([0, 1], side, True, 0)], dummies=side)
        centres += found
        columns += strip
        bars.setdefault(side, []).append(gate_bar(found, PAIR_L, [0, 1], PAIR, PAIR_W, side))
    rect(cell, "lvtn", -8.8, PAIR - 0.7, 8.8, PAIR + PAIR_W + 0.7)

    # source and drain buses
    span = (centres[0] - 0.2, centres[-1] + 0.2)
    inner = (centres[3] - 0.2, centres[8] + 0.2)
    bus(cell, centres, columns, "src_p", PAIR + 0.4, PAIR + 1.6, *span)
    bus(cell, centres, columns, "src_n", PAIR + 2.2, PAIR + 3.4, *inner)
    bus(cell, centres, columns, "out_n", PAIR + 11.6, PAIR + 12.8, *span)  # full span, so both outputs carry the same bus
    bus(cell, centres, columns, "out_p", PAIR + 13.4, PAIR + 14.6, *span)
    stack(cell, SRC_P - 0.2, PAIR + 0.4, SRC_P + 0.2, PAIR + 1.6, "met2", "met3")
    stack(cell, SRC_N - 0.2, PAIR + 2.2, SRC_N + 0.2, PAIR + 3.4, "met2", "met3")
    stack(cell, OUT_N - 0.2, PAIR + 11.6, OUT_N + 0.2, PAIR + 12.8, "met2", "met3")
    stack(cell, OUT_P - 0.2, PAIR + 13.4, OUT_P + 0.2, PAIR + 14.6, "met2", "met3")

    # gate lines out to the input ports
    for side, name, end in ((-1, "in_p", -10.8), (1, "in_n", 10.8)):
        low, high = bars[side][0][2], bars[side][0][3]
        rect(cell, "met1", min(end, bars[side][0][0]), low, max(end, bars[side][-1][1]), high)
        y = (low + high) / 2
        via_stack(cell, end, y, "met1", "met3")
        pin(cell, "met3", name, end - 0.25, y - 0.5, end + 0.25, y + 0.5)


def resistors(cell):
    # Row D A R B D: the loads mirrored about the degeneration, grounded dummies at the ends. Each load
    # stays one segment, because the kit's model adds an end resistance for every segment.
    kinds = "DARBD"
    xs = [(index - 2) * RES_PITCH for index in range(5)]
    for x, kind in zip(xs, kinds):
        resistor(cell, x, ROW, DEGENERATION if kind == "R" else LOAD, implants=False)
    resistor_implants(cell, xs[0] - 0.705, ROW, xs[-1] + 0.705, ROW + TALLEST)

    def top_head(length):
        return ROW + 2 * HEAD + length - 1.08

    # degeneration heads, reached by the src straps from the tails
    via_stack(cell, SRC_P, ROW + 1.08, "met1", "met3", 0.2)
    via_stack(cell, SRC_N, top_head(DEGENERATION), "met1", "met3", 0.2)
    strap(cell, SRC_P, LOWER + 0.4, ROW + 1.28)
    strap(cell, SRC_N, LOWER + 2.4, top_head(DEGENERATION) + 0.2)

    # outputs on the bottom heads, vdd on the top ones
    for x, name, bottom in ((OUT_P, "out_p", PAIR + 13.4), (OUT_N, "out_n", PAIR + 11.6)):
        strap(cell, x, bottom, ROW + 1.28)
        via_stack(cell, x, ROW + 1.08, "met1", "met3", 0.6)
        pin(cell, "met3", name, x - 0.2, ROW - 0.7, x + 0.2, ROW + 0.3)
        rect(cell, "met1", x - 0.655, top_head(LOAD), x + 0.655, RAIL + 1.2)
        stack(cell, x - 0.655, RAIL, x + 0.655, RAIL + 1.2, "met1", "met2")

    # dummies tied to the tap strip below the row, top head to bottom head on met1
    for x in (xs[0], xs[-1]):
        rect(cell, "li", x - 0.5, ROW - 1.0, x + 0.5, ROW + 0.5)
        rect(cell, "met1", x - 0.655, ROW + 0.05, x + 0.655, ROW + 2 * HEAD + LOAD - 0.05)


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lunet_postamp")

    tails(top)
    pair(top)
    resistors(top)

    # SUBSTRATE TAPS
    tap(top, LEFT + 0.41, PAIR - 1.4, RIGHT - 0.41, PAIR - 0.99, "p")
    tap(top, LEFT + 0.41, ROW - 1.1, RIGHT - 0.41, ROW - 0.69, "p")
    ring(top, LEFT, 0.0, RIGHT, TOP, "p")

    # VDD RAIL
    rect(top, "met2", LEFT, RAIL, RIGHT, RAIL + 1.2)
    pin(top, "met2", "vdd", LEFT + 0.5, RAIL, LEFT + 1.5, RAIL + 1.2)

    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
