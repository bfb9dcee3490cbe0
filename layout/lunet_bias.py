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

# SLEEP SWITCHES
# The ibias switch and the inverter's NMOS share a strip above the mirror, and the pbias and ib_comp
# switches share one with the inverter's PMOS in a small n-well above that. The switches of the
# NMOS-fed outputs sit east of the output straps, two to a strip, between the runs that they pull down.
SWITCH_LENGTH = 1.0
SWITCH_P = (9.0, 14.0)  # lower left corners of the diffusion
SWITCH_N = (SWITCH_P[0] + 2 * (SWITCH_LENGTH + 0.29), 9.0)  # both inverter drains on one column
SWITCH_N_COLUMNS = ["sleep", "vss", "ibias"]
SWITCH_P_COLUMNS = ["pbias", "vdd", "sleep", "vdd", "ib_comp"]
SWITCH_BUS = (0.25, 0.75)  # met2 bus over a 1 um strip
ENABLE_Y = (12.0, 12.5)
ENABLE_X = 9.1  # west end of the met1 run to the gates
SLEEP_Y = (11.0, 11.45)  # met1 run east to the output switches
SWITCH_VSS_X = (25.75, 26.05)  # met1 down to the ring, between the mirror and the ib_comp riser
EAST_X = 57.95
EAST_WIDTH = 0.42
EAST_LENGTH = 0.5
EAST_STRIPS = ((40.5, "D", "E"), (46.5, "B", "C"))
EAST_SLEEP_X = (57.45, 57.75)
EAST_VSS_X = (60.2, 60.5)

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


def sleep_switches(cell):
    x, y = SWITCH_N
    lower = transistors(cell, x, y, "nfet", 1.0, SWITCH_LENGTH, SWITCH_N_COLUMNS, [([0], 1, True, 0), ([1], 1, True, 0)])
    x, y = SWITCH_P
    upper = transistors(cell, x, y, "pfet", 1.0, SWITCH_LENGTH, SWITCH_P_COLUMNS, [(range(4), -1, True, 0)])
    sleep_x, vss_x, ibias_x = lower
    low, high = SWITCH_N[1] + SWITCH_BUS[0], SWITCH_N[1] + SWITCH_BUS[1]
    p_low, p_high = SWITCH_P[1] + SWITCH_BUS[0], SWITCH_P[1] + SWITCH_BUS[1]
    n_top, p_top = SWITCH_N[1] + 1.0, SWITCH_P[1] + 1.0

    # n-well with its tap on vdd, joined to the vdd line brought down on met3
    right = upper[-1] + 0.145
    tap(cell, SWITCH_P[0] - 0.25, p_top + 0.6, right + 0.25, p_top + 1.01, "n", metal=True)
    rect(cell, "nwell", SWITCH_P[0] - 0.45, SWITCH_P[1] - 0.25, right + 0.45, p_top + 1.2)
    for x, name in zip(upper, SWITCH_P_COLUMNS):
        if name == "vdd":
            rect(cell, "met1", x - 0.13, p_top - 0.09, x + 0.13, p_top + 0.7)
    rect(cell, "met1", VDD_X[0], p_top + 0.6, SWITCH_P[0], p_top + 1.01)
    stack(cell, VDD_X[0], p_top + 0.5, VDD_X[1], p_top + 1.1, "met1", "met3")
    rect(cell, "met3", VDD_X[0], p_top + 0.5, VDD_X[1], ROWS[0][0] + 0.3)

    # pbias west to its line, ib_comp east to its riser
    bus(cell, upper, SWITCH_P_COLUMNS, "pbias", p_low, p_high, PBIAS_X[0], upper[0] + 0.2)
    cuts(cell, "via1", PBIAS_X[0], p_low, PBIAS_X[1], p_high, 0.085)
    bus(cell, upper, SWITCH_P_COLUMNS, "ib_comp", p_low, p_high, upper[-1] - 0.2, IB_COMP_X[1])

    # ibias straight down onto the master's gate bar
    _, _, bar, _ = gate_bar([N_X], 2.0, [0], N_Y, 2.0, 1)
    rect(cell, "met1", ibias_x - 0.13, bar, ibias_x + 0.13, SWITCH_N[1] + 0.09)

    # vss on a bus over the strip, out east and down to the ring, with a p-tap beside the strip
    tap_x = ibias_x + 0.445
    tap(cell, tap_x, SWITCH_N[1], tap_x + 0.41, n_top, "p", metal=True)
    cuts(cell, "via1", tap_x, low, tap_x + 0.41, high, 0.085)
    bus(cell, lower, SWITCH_N_COLUMNS, "vss", low, high, vss_x - 0.2, SWITCH_VSS_X[1])
    cuts(cell, "via1", SWITCH_VSS_X[0], low, SWITCH_VSS_X[1], high, 0.075)
    rect(cell, "met1", SWITCH_VSS_X[0], 0.1, SWITCH_VSS_X[1], high)

    # inverter output on a met2 riser from drain to drain, joined by the ibias switch's gate
    rect(cell, "met2", sleep_x - 0.135, low, sleep_x + 0.135, p_high)
    cuts(cell, "via1", sleep_x - 0.075, low, sleep_x + 0.075, high, 0.085)
    cuts(cell, "via1", sleep_x - 0.075, p_low, sleep_x + 0.075, p_high, 0.085)
    start, end, pad, _ = gate_bar(lower, SWITCH_LENGTH, [1], SWITCH_N[1], 1.0, 1)
    rect(cell, "met1", start, pad, end, SLEEP_Y[1])
    cuts(cell, "via1", start, SLEEP_Y[0], end, SLEEP_Y[1], 0.085)
    rect(cell, "met2", sleep_x - 0.135, SLEEP_Y[0], end, SLEEP_Y[1])

    # sleep east under the capacitor to the output switches
    rect(cell, "met1", start, SLEEP_Y[0], EAST_SLEEP_X[1], SLEEP_Y[1])
    rect(cell, "met1", EAST_SLEEP_X[0], SLEEP_Y[0], EAST_SLEEP_X[1], EAST_STRIPS[-1][0])

    # enable from the west pin to both gate bars
    start, end, pad, _ = gate_bar(lower, SWITCH_LENGTH, [0], SWITCH_N[1], 1.0, 1)
    _, _, _, p_bar = gate_bar(upper, SWITCH_LENGTH, [0], SWITCH_P[1], 1.0, -1)
    rect(cell, "met1", start, pad, end, p_bar)
    rect(cell, "met1", ENABLE_X, ENABLE_Y[0], end, ENABLE_Y[1])
    stack(cell, ENABLE_X, ENABLE_Y[0], ENABLE_X + 0.4, ENABLE_Y[1], "met1", "met2")
    rect(cell, "met2", 0.0, ENABLE_Y[0], ENABLE_X + 0.4, ENABLE_Y[1])
    pin(cell, "met2", "enable", 0.0, ENABLE_Y[0], 1.0, ENABLE_Y[1])


def output_switches(cell):
    # drains up to their outputs' runs, the shared source up and east to a vss line down to the ring
    runs = {letter: ROWS[row][0] + offset for letter, (row, offset) in PORTS.items()}
    for y, first, second in EAST_STRIPS:
        columns = [NETS[first], "vss", NETS[second]]
        centres = transistors(cell, EAST_X, y, "nfet", EAST_WIDTH, EAST_LENGTH, columns, [([0, 1], -1, True, 0)])
        start, _, bar_low, bar_high = gate_bar(centres, EAST_LENGTH, [0, 1], y, EAST_WIDTH, -1)
        rect(cell, "met1", EAST_SLEEP_X[0], bar_low, start, bar_high)
        for x, letter in ((centres[0], first), (centres[2], second)):
            rect(cell, "met1", x - 0.145, y + 0.09, x + 0.145, runs[letter] + 0.5)
            cuts(cell, "via1", x - 0.075, runs[letter], x + 0.075, runs[letter] + 0.5, 0.085)
        source = y + EAST_WIDTH + 0.4
        rect(cell, "met1", centres[1] - 0.145, y + 0.09, centres[1] + 0.145, source + 0.5)
        cuts(cell, "via1", centres[1] - 0.075, source, centres[1] + 0.075, source + 0.5, 0.085)
        rect(cell, "met2", centres[1] - 0.145, source, EAST_VSS_X[1], source + 0.5)
        cuts(cell, "via1", EAST_VSS_X[0], source, EAST_VSS_X[1], source + 0.5, 0.075)
    rect(cell, "met1", EAST_VSS_X[0], 0.1, EAST_VSS_X[1], EAST_STRIPS[-1][0] + EAST_WIDTH + 0.9)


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
    sleep_switches(top)
    output_switches(top)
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
