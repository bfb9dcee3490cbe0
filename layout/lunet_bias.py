import sys

import klayout.db as db

from draw import HEAD, bus, capacitor, cuts, gate_bar, pin, rect, resistor, resistor_implants, ring, stack, tap, transistors

WIDTH = 61.41
HEIGHT = 57.01
VSS_RAIL = (0.0, 1.3)
VDD_RAIL = (55.0, 56.2)

# Long vertical nets west of the PMOS rows: pbias on met1, vdd on met3
PBIAS_X = (5.6, 6.0)
VDD_X = (6.6, 7.2)

# PMOS MIRROR
# Three strips of 1.715 um fingers, one n-well. A is the diode xp0, B to F the 10 uA outputs and
# G the two DAC fingers at the centre. Every device holds one unit of two fingers in each strip and
# one single finger at a strip end, which puts each centroid within 0.5 um of the array centre
# along the strips and 0.9 um across them.
P_WIDTH = 1.715
P_LENGTH = 2.0
P_PITCH = P_LENGTH + 0.29
ROWS = (  # bottom to top, drains only; vdd sits between them
    (37.0, "EFBDACEF"),
    (43.3, "AECDGABFD"),
    (49.6, "BFCDABEC"),
)
NETS = {"A": "pbias", "B": "ib_op_p", "C": "ib_op_n", "D": "ib_post", "E": "ib_buf", "F": "vref", "G": "ib_dac"}
CENTRE = 30.255  # x of the middle column of every strip
TRACK = 0.5  # drain bus pitch above each strip
STRAPS = {"B": 52.8, "C": 53.8, "D": 54.8, "E": 55.8, "F": 56.8}  # west edges of the met3 output straps
PORTS = {"B": (2, -0.35), "C": (2, 0.55), "D": (1, -0.35), "E": (1, 0.55), "F": (0, -0.35)}  # row, offset of the pin run

# NMOS MIRROR
# A BB CC A on one strip: the diode xn0 at both ends, xn1 and xn2 one pitch either side of the centre.
# The free area above the mirror, west of the capacitor, is kept for the sleep switches of ibias,
# pbias and ib_comp; those of the other outputs go east of the output straps.
N_Y = 2.9
N_X = 9.29
N_COLUMNS = ["ibias", "vss", "pbias", "vss", "ib_comp", "vss", "ibias"]
IB_COMP_X = (26.3, 26.7)
IB_COMP_Y = (34.8, 35.3)

# REPLICA
RES_X = 2.6
RES_Y = 10.0
RES_LENGTH = 37.6
RES_WIDTH = 0.35
RES_PITCH = 0.8
REPLICA_X = RES_X - 0.395  # drain column of xn3, so its gate sits under the resistor

# CAPACITOR
CAP_X = 28.5
CAP_Y = 2.6
CAP_SIDE = 30.0
ISLAND = (34.05, 34.55)  # met3 under the top plate's via3, 1.45 um beyond capm against capm.11


def pmos(cell):
    buses = []
    for y0, drains in ROWS:
        columns = [NETS[drains[0]]]
        for name in drains[1:]:
            columns += ["vdd", NETS[name]]
        x0 = CENTRE - 0.145 - (len(columns) - 1) / 2 * P_PITCH
        fingers = range(len(columns) - 1)
        centres = transistors(cell, x0, y0, "pfet", P_WIDTH, P_LENGTH, columns, [(fingers, -1, True, 0)], dummies=-1)
        top = y0 + P_WIDTH

        # sources on a met2 bus over the strip, out to the vdd strap
        bus(cell, centres, columns, "vdd", y0 + 0.3, y0 + 1.4, VDD_X[0], centres[-1])
        stack(cell, VDD_X[0], y0 + 0.3, VDD_X[1], y0 + 1.4, "met2", "met3")

        # drains up to their own tracks
        present = [letter for letter in "ABCDEFG" if letter in drains]
        for index, letter in enumerate(present):
            net = NETS[letter]
            low = top + 0.45 + index * TRACK
            high = low + 0.32
            xs = [x for x, name in zip(centres, columns) if name == net]
            for x in xs:
                rect(cell, "met1", x - 0.13, top - 0.09, x + 0.13, high)
            if letter == "A":
                bus(cell, centres, columns, net, low, high, PBIAS_X[0], xs[-1] + 0.2)
                cuts(cell, "via1", PBIAS_X[0], low, PBIAS_X[1], high, 0.085)
            elif letter == "G":
                bus(cell, centres, columns, net, low, high, 0.0, xs[-1] + 0.2)
                pin(cell, "met2", net, 0.0, low, 1.0, high)
            else:
                west = RES_X - 0.2 if letter == "F" and y0 == ROWS[-1][0] else xs[0] - 0.2
                east = STRAPS[letter] + 0.5
                bus(cell, centres, columns, net, low, high, west, east)
                stack(cell, STRAPS[letter], low, east, high, "met2", "met3")
                buses.append((letter, low, high))

        # gate bar out to the pbias line
        start, _, low, high = gate_bar(centres, P_LENGTH, fingers, y0, P_WIDTH, -1)
        rect(cell, "met1", PBIAS_X[0], low, start, high)

    # OUTPUT STRAPS
    # Each output joins its three buses on a met3 strap and leaves east on a met2 run at the level
    # of a strip, where no bus passes.
    for letter, x in STRAPS.items():
        row, offset = PORTS[letter]
        low = ROWS[row][0] + offset
        spans = [value for name, a, b in buses if name == letter for value in (a, b)] + [low, low + 0.5]
        bottom = ISLAND[0] if letter == "F" else min(spans) - 0.1
        rect(cell, "met3", x, bottom, x + 0.5, max(spans) + 0.1)
        stack(cell, x, low, x + 0.5, low + 0.5, "met2", "met3")
        rect(cell, "met2", x, low, WIDTH, low + 0.5)
        pin(cell, "met2", NETS[letter], WIDTH - 1.0, low, WIDTH, low + 0.5)

    # N-WELL
    bottom, top = ROWS[0][0] - 1.3, VDD_RAIL[0] + 0.41
    left, right = 8.4, 52.11
    ring(cell, left, bottom, right, top, "n", metal=("top",))
    rect(cell, "nwell", left - 0.18, bottom - 0.18, right + 0.18, top + 0.18)
    cuts(cell, "via1", left, top - 0.41, right, top, 0.1, 0.64)

    # pbias line down to the NMOS mirror
    rect(cell, "met1", PBIAS_X[0], N_Y + 0.2, PBIAS_X[1], ROWS[-1][0] + P_WIDTH + 0.77)


def nmos(cell):
    fingers = range(len(N_COLUMNS) - 1)
    centres = transistors(cell, N_X, N_Y, "nfet", 2.0, 2.0, N_COLUMNS, [(fingers, 1, True, 0)], dummies=1)
    top = N_Y + 2.0

    # sources down to the metal of the ring
    for x, name in zip(centres, N_COLUMNS):
        if name == "vss":
            rect(cell, "met1", x - 0.13, 0.1, x + 0.13, N_Y + 0.09)

    # diode: both end drains up to the gate bar, which leaves west to the ibias pin
    _, _, low, high = gate_bar(centres, 2.0, fingers, N_Y, 2.0, 1)
    for x in (centres[0], centres[-1]):
        rect(cell, "met1", x - 0.13, top - 0.09, x + 0.13, high)
    rect(cell, "met1", centres[0] - 0.13, low, centres[-1] + 0.13, high)
    stack(cell, centres[0] - 0.2, top - 0.1, centres[0] + 0.2, high + 0.15, "met1", "met2")
    rect(cell, "met2", 0.0, top + 0.2, centres[0] + 0.2, top + 0.6)
    pin(cell, "met2", "ibias", 0.0, top + 0.2, 1.0, top + 0.6)

    # pbias west to its line, ib_comp east and up to the run over the capacitor
    bus(cell, centres, N_COLUMNS, "pbias", N_Y + 0.2, N_Y + 0.6, PBIAS_X[0], centres[2] + 0.2)
    cuts(cell, "via1", PBIAS_X[0], N_Y + 0.2, PBIAS_X[1], N_Y + 0.6, 0.085)
    bus(cell, centres, N_COLUMNS, "ib_comp", N_Y + 1.2, N_Y + 1.6, centres[4] - 0.2, IB_COMP_X[1])
    rect(cell, "met2", IB_COMP_X[0], N_Y + 1.2, IB_COMP_X[1], IB_COMP_Y[1])
    rect(cell, "met2", IB_COMP_X[0], IB_COMP_Y[0], WIDTH, IB_COMP_Y[1])
    pin(cell, "met2", "ib_comp", WIDTH - 1.0, IB_COMP_Y[0], WIDTH, IB_COMP_Y[1])


def replica(cell):
    # xn3 under the resistor, its gate bar joined to the bottom head
    x0 = REPLICA_X - 0.145
    centres = transistors(cell, x0, N_Y, "nfet_lvt", 6.0, 0.5, ["replica", "vss"], [([0], 1, True, 0)], dummies=1)
    top = N_Y + 6.0
    start, end, low, high = gate_bar(centres, 0.5, [0], N_Y, 6.0, 1)
    rect(cell, "met1", centres[0] - 0.13, top - 0.09, centres[0] + 0.13, high)
    rect(cell, "met1", centres[0] - 0.13, low, end, high)
    rect(cell, "met1", start, low, end, RES_Y + 0.5)
    rect(cell, "met1", centres[1] - 0.13, 0.1, centres[1] + 0.13, N_Y + 0.09)

    # RESISTOR
    # One bar, so the kit's end resistance counts once, between two dummy bars tied to the p-taps
    xs = [RES_X - RES_PITCH, RES_X, RES_X + RES_PITCH]
    for x in xs:
        resistor(cell, x, RES_Y, RES_LENGTH, RES_WIDTH, implants=False)
    end = RES_Y + 2 * HEAD + RES_LENGTH
    resistor_implants(cell, xs[0] - RES_WIDTH / 2, RES_Y, xs[-1] + RES_WIDTH / 2, end)
    tap(cell, 4.4, RES_Y - 0.2, 4.81, end + 0.2, "p")
    for low in (RES_Y + 0.3, end - 1.8):
        rect(cell, "li", 0.3, low, xs[0], low + 1.5)
        rect(cell, "li", xs[-1], low, 4.5, low + 1.5)

    # top head to the vref bus of the upper strip
    stack(cell, RES_X - 0.2, end - 1.3, RES_X + 0.2, end - 0.7, "met1", "met2")
    rect(cell, "met2", RES_X - 0.2, end - 1.3, RES_X + 0.2, ROWS[-1][0] + P_WIDTH + 0.45 + 5 * TRACK + 0.32)


def filter_capacitor(cell):
    # vref on the top plate, brought up to the vref strap within 2 um of capm
    capacitor(cell, CAP_X, CAP_Y, CAP_SIDE)
    x = STRAPS["F"]
    rect(cell, "met4", x, CAP_Y + CAP_SIDE - 0.2, x + 0.5, ISLAND[1])
    stack(cell, x, ISLAND[0], x + 0.5, ISLAND[1], "met3", "met4")

    # bottom plate down to the vss rail
    rect(cell, "met3", CAP_X + 0.5, 0.1, CAP_X + CAP_SIDE - 0.5, CAP_Y)
    cuts(cell, "via2", CAP_X + 0.5, 0.1, CAP_X + CAP_SIDE - 0.5, 1.2, 0.1)


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lunet_bias")

    pmos(top)
    nmos(top)
    replica(top)
    filter_capacitor(top)

    # SUPPLIES
    ring(top, 0.0, 0.0, WIDTH, HEIGHT, "p", metal=("bottom",))
    cuts(top, "via1", 0.41, 0.0, WIDTH - 0.41, 0.41, 0.1, 0.64)
    rect(top, "met2", 0.0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
    rect(top, "met2", 0.0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])
    stack(top, VDD_X[0], VDD_RAIL[0], VDD_X[1], VDD_RAIL[1], "met2", "met3")
    rect(top, "met3", VDD_X[0], ROWS[0][0] + 0.3, VDD_X[1], VDD_RAIL[1])
    for x1, x2 in ((0.0, 1.0), (WIDTH - 1.0, WIDTH)):
        pin(top, "met2", "vss", x1, VSS_RAIL[0], x2, VSS_RAIL[1])
        pin(top, "met2", "vdd", x1, VDD_RAIL[0], x2, VDD_RAIL[1])

    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
