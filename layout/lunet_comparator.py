import sys

import klayout.db as db

from draw import HEAD, bus, cuts, gate_bar, pin, rect, resistor, resistor_implants, ring, stack, tap, transistors

# PREAMPLIFIER PAIR
# Quarters A B B A, each in its own n-well on its device's source
FINGER = 40.0
PAIR_PITCH = 1.29
QUARTER = 8.6  # well pitch
QUARTER_X = 3.72  # first real column edge of the left quarter
PAIR_Y = 5.2
PAIR_TOP = PAIR_Y + FINGER
QUARTERS = "ABBA"
NETS = {"A": ("src_p", "pre_p", "in_p"), "B": ("src_n", "pre_n", "in_n")}

# Horizontal met2 buses over the quad and on to the loads and the latch
PRE_P = (PAIR_Y + 0.8, PAIR_Y + 1.4)
PRE_N = (PAIR_Y + 1.7, PAIR_Y + 2.3)
SRC_N = (PAIR_TOP - 2.6, PAIR_TOP - 2.0)
SRC_P = (PAIR_TOP - 1.6, PAIR_TOP - 1.0)
IN_P = (PAIR_Y - 3.2, PAIR_Y - 2.8)
IN_N = (PAIR_Y - 2.5, PAIR_Y - 2.1)

# TAIL MIRROR
TAIL_X = 2.97
TAIL_Y = PAIR_TOP + 2.6
DRAINS = ["src_p", "src_n", "src_p", "step", "src_n", "ibp", "src_p", "step", "src_n", "src_p", "src_n"]
TAIL_BUSES = {"src_p": 0.35, "src_n": 1.35, "step": 2.35}  # bottoms of the 0.6 um buses over the strip
TAIL_END = 31.2  # ibp port beyond the strip
VDD_RAIL = (TAIL_Y + 4.2, TAIL_Y + 5.4)
VSS_RAIL = (0.6, 1.8)

# LOADS
# Row D A B B A D, two segments a load, both ends of each string on the bottom heads
LOAD = 30.65
LOAD_X = 38.0
LOAD_Y = 5.5
RES_PITCH = 2.41
RISERS = {"src_p": 35.5, "src_n": 36.7}

# DEGENERATION AND STEP
DEGENERATION = 5.3
DEG_WIDTH = 2.85
DEG_X = (39.2, 42.8)
DEG_Y = 42.3
STEP_X = 45.0
STEP_Y = 46.0
GUARD_WIRE = 45.665
GUARD_B_WIRE = 49.0

# STRONGARM AND LATCH
# Axis of the mirrored halves, with the _p nets on the left
AXIS = 60.0
SWITCH_Y = 2.6  # latch tail switch
STRIP_Y = 9.0  # latch input strip
CROSS_Y = 17.7  # cross-coupled NMOS
UPPER_Y = 21.0  # cross-coupled PMOS and precharge
CONTACT_Y = 20.3  # cross-coupled gate contacts
CROSS_WIRES = (20.8, 19.8)  # lat_n to the left gate above, lat_p to the right gate below
LATCH_VDD = (23.4, 24.4)
LOGIC_P = 24.8  # bottom of the latch-buffer PMOS
LOGIC_N = 29.4  # top of the latch-buffer NMOS
LATCH_VSS = (29.7, 30.7)
LATCH_WELL = (20.6, 27.4)
TRANSFER = AXIS - 6.5  # pre buses step up to met3 here
CKB_RISER = AXIS + 5.5  # and its mirror image at AXIS - 5.5
LAT_LINK = 1.73  # lat_p and lat_n links from the axis
GATE_CONTACT = 0.865  # cross-coupled gate contacts from the axis
STRAP = 7.5

# CLOCK BUFFER AND GUARD INVERTER
CLOCK_N = 32.4  # top of the clock-buffer NMOS
CLOCK_VSS = (32.7, 33.7)
CLOCK_WIRE = 34.6
BUFFER_X = (68.2, 69.4, 70.6)
GUARD_X = 72.4

LEFT, RIGHT = 0.0, 78.0
TOP = VDD_RAIL[1] + 1.0


# PREAMPLIFIER

def quarter(cell, x0, kind):
    source, drain, gate = NETS[kind]
    columns = [source, drain, source]
    centres = transistors(cell, x0, PAIR_Y, "pfet_lvt", FINGER, 1.0, columns, [([0, 1], -1, True, 0)], dummies=-1)

    # n-tap ring inside the quarter's own well, on the source through the top side
    left = centres[0] - 0.145 - PAIR_PITCH - 0.75
    right = centres[-1] + 0.145 + PAIR_PITCH + 0.75
    bottom, top = PAIR_Y - 1.3, PAIR_TOP + 0.75
    ring(cell, left, bottom, right, top, "n", metal=("top",))
    rect(cell, "nwell", left - 0.18, bottom - 0.18, right + 0.18, top + 0.18)
    for x in (centres[0], centres[2]):
        rect(cell, "met1", x - 0.13, PAIR_TOP - 0.09, x + 0.13, top - 0.2)

    # gate down to its bus below the well
    start, end, low, _ = gate_bar(centres, 1.0, [0, 1], PAIR_Y, FINGER, -1)
    middle = (start + end) / 2
    bus = IN_P if gate == "in_p" else IN_N
    rect(cell, "met1", middle - 0.2, bus[0], middle + 0.2, low)
    cuts(cell, "via1", middle - 0.2, bus[0], middle + 0.2, bus[1], 0.05)
    return centres, columns


def preamplifier(cell):
    centres, columns = [], []
    for index, kind in enumerate(QUARTERS):
        found, nets = quarter(cell, QUARTER_X + index * QUARTER, kind)
        centres += found
        columns += nets

    start = centres[0] - 0.4
    for net, (y1, y2) in (("pre_p", PRE_P), ("pre_n", PRE_N), ("src_p", SRC_P), ("src_n", SRC_N)):
        end = {"src_p": STEP_X + 0.5, "src_n": DEG_X[1] + 0.5}.get(net, TRANSFER + 0.25)
        bus(cell, centres, columns, net, y1, y2, start, end)
    for net, (y1, y2) in (("in_p", IN_P), ("in_n", IN_N)):
        rect(cell, "met2", LEFT + 0.8, y1, centres[-1] + 0.6, y2)
        pin(cell, "met2", net, LEFT + 0.8, y1, LEFT + 1.8, y2)


def tail_mirror(cell):
    columns = [DRAINS[0]]
    for drain in DRAINS[1:]:
        columns += ["vdd", drain]
    fingers = list(range(len(columns) - 1))
    centres = transistors(cell, TAIL_X, TAIL_Y, "pfet", 4.0, 1.0, columns, [(fingers, -1, True, 0)], dummies=-1)
    top = TAIL_Y + 4.0

    # sources up to the n-tap strip under the vdd rail
    left = centres[0] - 0.145 - PAIR_PITCH - 0.3
    right = centres[-1] + 0.145 + PAIR_PITCH + 0.3
    tap(cell, left, top + 0.34, right, top + 0.75, "n", metal=True)
    rect(cell, "nwell", left - 0.18, TAIL_Y - 0.2, right + 0.18, top + 0.93)
    for x, name in zip(centres, columns):
        if name == "vdd":
            rect(cell, "met1", x - 0.13, top - 0.09, x + 0.13, top + 0.5)
    cuts(cell, "via1", left, top + 0.34, right, top + 0.75, 0.06, 0.64)

    # drains
    for net, offset in TAIL_BUSES.items():
        end = RISERS[net] + 0.45 if net in RISERS else STEP_X + 0.92
        bus(cell, centres, columns, net, TAIL_Y + offset, TAIL_Y + offset + 0.6, centres[0] - 0.3, end)

    # diode
    start, end, low, high = gate_bar(centres, 1.0, fingers, TAIL_Y, 4.0, -1)
    diode = centres[columns.index("ibp")]
    rect(cell, "met1", diode - 0.13, low, diode + 0.13, TAIL_Y + 0.09)
    return centres, columns, (start, end, low, high)


def risers(cell):
    for net, x in RISERS.items():
        low = SRC_P if net == "src_p" else SRC_N
        y = TAIL_Y + TAIL_BUSES[net]
        rect(cell, "met3", x - 0.45, low[0], x + 0.45, y + 0.6)
        stack(cell, x - 0.45, low[0], x + 0.45, low[1], "met2", "met3")
        stack(cell, x - 0.45, y, x + 0.45, y + 0.6, "met2", "met3")


# LOADS

def loads(cell):
    xs = [LOAD_X + index * RES_PITCH for index in range(6)]
    for x in xs:
        resistor(cell, x, LOAD_Y, LOAD, implants=False)
    height = 2 * HEAD + LOAD
    resistor_implants(cell, xs[0] - 0.705, LOAD_Y, xs[-1] + 0.705, LOAD_Y + height)
    bottom = (LOAD_Y + 0.05, LOAD_Y + 2.11)
    upper = (LOAD_Y + height - 2.11, LOAD_Y + height - 0.05)

    # string ends
    for index, net in ((1, "pre_p"), (2, "pre_n")):
        y1, y2 = PRE_P if net == "pre_p" else PRE_N
        cuts(cell, "via1", xs[index] - 0.5, y1, xs[index] + 0.5, y2, 0.085)
    for index in (0, 3, 4, 5):
        rect(cell, "met1", xs[index] - 0.655, VSS_RAIL[0], xs[index] + 0.655, bottom[1])

    # joints at the top heads
    rect(cell, "met1", xs[2], upper[0] + 0.4, xs[3], upper[1] - 0.4)
    for index in (1, 4):
        stack(cell, xs[index] - 0.5, upper[0] + 0.4, xs[index] + 0.5, upper[1] - 0.4, "met1", "met2")
    rect(cell, "met2", xs[1] - 0.5, upper[0] + 0.4, xs[4] + 0.5, upper[1] - 0.4)

    # dummies on vss, top head to bottom head
    for index in (0, 5):
        rect(cell, "met1", xs[index] - 0.655, LOAD_Y + 0.05, xs[index] + 0.655, upper[1])


# STRONGARM

def poly_contact(cell, x, y):
    rect(cell, "poly", x - 0.165, y - 0.135, x + 0.165, y + 0.135)
    rect(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect(cell, "li", x - 0.165, y - 0.085, x + 0.165, y + 0.085)
    rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "met1", x - 0.145, y - 0.175, x + 0.145, y + 0.175)


def via1_pad(cell, x, y):
    rect(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(cell, "met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def small_stack(cell, x, y):
    """met1 to met3 on a 0.3 um footprint."""
    via1_pad(cell, x, y)
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    rect(cell, "met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def gate_line(cell, x0, y1, y2, contact, y):
    """Gate poly of a single finger at x0 run from y1 to y2, contacted at (contact, y)."""
    rect(cell, "poly", x0, y1, x0 + 0.15, y2)
    rect(cell, "poly", min(x0, contact), y - 0.135, max(x0 + 0.15, contact), y + 0.135)
    poly_contact(cell, contact, y)


def inverter(cell, x0, wp, wn, contact, p_y=None, n_top=None, rails=None):
    """PMOS below NMOS on one poly line, contacted over the source side; the drains meet on met1."""
    p_y = LOGIC_P if p_y is None else p_y
    n_top = LOGIC_N if n_top is None else n_top
    vdd, vss = rails or (LATCH_VDD, LATCH_VSS)
    transistors(cell, x0, p_y, "pfet", wp, 0.15, ["vdd", "out"], [])
    transistors(cell, x0, n_top - wn, "nfet", wn, 0.15, ["vss", "out"], [])
    gate_line(cell, x0 + 0.29, p_y + wp, n_top - wn, x0 + 0.145, contact)
    out = x0 + 0.585
    rect(cell, "met1", out - 0.13, p_y + wp - 0.1, out + 0.13, n_top - wn + 0.1)
    source = x0 + 0.145
    rect(cell, "met1", source - 0.13, vdd[1] - 0.1, source + 0.13, p_y + 0.1)
    rect(cell, "met1", source - 0.13, n_top - 0.1, source + 0.13, vss[0] + 0.1)
    return out


def half(layout):
    """Left half of the latch, local x = 0 on the axis. The right half is its mirror image."""
    cell = layout.create_cell("lunet_comparator_half")

    # cross-coupled pair, gates joined in poly and contacted on the inner side
    transistors(cell, -1.875, CROSS_Y, "nfet", 2.0, 0.15, ["lat_p", "x_p"], [])
    transistors(cell, -1.875, UPPER_Y, "pfet", 2.0, 0.15, ["lat_p", "vdd"], [])
    gate_line(cell, -1.585, CROSS_Y + 2.0, UPPER_Y, -GATE_CONTACT, CONTACT_Y)
    rect(cell, "met1", -1.86, CROSS_Y + 1.9, -1.6, UPPER_Y + 0.1)
    rect(cell, "met1", -1.42, STRIP_Y + 7.9, -1.16, CROSS_Y + 0.1)

    # precharge of lat_p and x_p
    transistors(cell, -3.315, UPPER_Y, "pfet", 1.0, 0.15, ["x_p", "vdd", "lat_p"], [([0, 1], -1, True, 0)])
    rect(cell, "met1", -2.42, UPPER_Y + 0.25, -1.6, UPPER_Y + 0.65)
    rect(cell, "psdm", -2.1, UPPER_Y - 0.125, -1.8, UPPER_Y + 1.125)
    _, end, low, high = gate_bar([-3.17], 0.15, [0, 1], UPPER_Y, 1.0, -1)
    rect(cell, "met1", AXIS - CKB_RISER - 0.25, low, end, high)
    stack(cell, AXIS - CKB_RISER - 0.25, low - 0.135, AXIS - CKB_RISER + 0.25, high + 0.135, "met1", "met3")
    via1_pad(cell, -3.17, UPPER_Y + 0.5)
    via1_pad(cell, -1.29, CROSS_Y + 0.6)
    rect(cell, "met2", -3.3, CROSS_Y + 0.44, -3.04, UPPER_Y + 0.66)
    rect(cell, "met2", -3.3, CROSS_Y + 0.47, -1.16, CROSS_Y + 0.73)

    # supply of the upper row
    for x, top in ((-1.29, UPPER_Y + 1.9), (-2.73, UPPER_Y + 0.9)):
        rect(cell, "met1", x - 0.13, top, x + 0.13, LATCH_VDD[0] + 0.1)

    # LATCH BUFFER AND NOR
    # reset (set on the right) from lat_p, q from reset and q_b, and the dummy load on q
    inverter(cell, -2.6, 0.84, 0.42, 26.3)
    via1_pad(cell, -1.73, UPPER_Y + 1.5)
    rect(cell, "met2", -1.86, UPPER_Y + 1.34, -1.6, 26.43)
    rect(cell, "met2", -2.585, 26.17, -1.6, 26.43)
    via1_pad(cell, -2.455, 26.3)

    transistors(cell, -4.6, LOGIC_P, "pfet", 1.68, 0.15, ["vdd", "q_m", "q"], [])
    transistors(cell, -4.6, LOGIC_N - 0.42, "nfet", 0.42, 0.15, ["vss", "q", "vss"], [])
    gate_line(cell, -4.31, LOGIC_P + 1.68, LOGIC_N - 0.42, -4.455, 27.0)
    gate_line(cell, -3.87, LOGIC_P + 1.68, LOGIC_N - 0.42, -3.125, 28.3)
    rect(cell, "met1", -4.145, 27.47, -3.885, LOGIC_N - 0.3)
    rect(cell, "met1", -4.145, 27.47, -3.445, 27.73)
    rect(cell, "met1", -3.705, LOGIC_P + 1.58, -3.445, 27.73)
    for x in (-4.455, -3.575):
        rect(cell, "met1", x - 0.13, LOGIC_N - 0.1, x + 0.13, LATCH_VSS[0] + 0.1)
    rect(cell, "met1", -4.585, LATCH_VDD[1] - 0.1, -4.325, LOGIC_P + 0.1)
    via1_pad(cell, -2.015, 27.0)
    rect(cell, "met2", -4.585, 26.87, -1.885, 27.13)
    via1_pad(cell, -4.455, 27.0)

    inverter(cell, -5.6, 2.0, 1.0, 27.6)
    via1_pad(cell, -3.575, 27.6)
    rect(cell, "met2", -5.585, 27.47, -3.445, 27.73)
    via1_pad(cell, -5.455, 27.6)
    via1_pad(cell, -5.015, 28.1)
    rect(cell, "met2", -5.145, 28.1, -4.885, 28.9)

    # shared implants of the row
    rect(cell, "psdm", -5.8, LOGIC_P - 0.125, -2.0, LOGIC_P + 2.125)
    rect(cell, "nsdm", -5.8, LOGIC_N - 1.125, -2.0, LOGIC_N + 0.125)
    return cell


def strongarm(cell, layout):
    columns = ["tail", "x_p", "tail", "x_n", "tail"]
    gates = [([0, 1], -1, True, 0), ([2, 3], -1, True, 0)]
    centres = transistors(cell, AXIS - 2.725, STRIP_Y, "nfet_lvt", 8.0, 1.0, columns, gates, dummies=-1)
    bus(cell, centres, columns, "tail", STRIP_Y + 0.5, STRIP_Y + 1.1, centres[0] - 0.3, centres[-1] + 0.3)

    # Inputs from the pre buses. These climb to met3 at the transfer column, so that the met2 drops of
    # the tail switch can pass under them.
    for net, fingers, (y1, y2) in (("pre_p", [0, 1], PRE_P), ("pre_n", [2, 3], PRE_N)):
        start, end, low, high = gate_bar(centres, 1.0, fingers, STRIP_Y, 8.0, -1)
        middle = (start + end) / 2
        rect(cell, "met1", middle - 0.25, y1, middle + 0.25, high)
        stack(cell, middle - 0.25, y1, middle + 0.25, y2, "met1", "met3")
        rect(cell, "met3", TRANSFER - 0.25, y1, AXIS + 1.6, y2)
        stack(cell, TRANSFER - 0.25, y1, TRANSFER + 0.25, y2, "met2", "met3")

    # tail switch on the axis, drain up to the strip, source down to the vss rail
    switch = transistors(cell, AXIS - 0.145, SWITCH_Y, "nfet", 4.0, 0.15, ["tail", "vss"], [([0], -1, False, 0)])
    rect(cell, "met2", AXIS - 0.13, SWITCH_Y + 2.6, AXIS + 0.13, STRIP_Y + 1.1)
    via1_pad(cell, AXIS, SWITCH_Y + 3.0)
    rect(cell, "met2", switch[1] - 0.13, VSS_RAIL[0], switch[1] + 0.13, SWITCH_Y + 1.2)
    via1_pad(cell, switch[1], SWITCH_Y + 0.9)
    _, _, low, high = gate_bar(switch, 0.15, [0], SWITCH_Y, 4.0, -1)
    rect(cell, "met1", AXIS + 0.075, low, CKB_RISER + 0.25, high)
    stack(cell, CKB_RISER - 0.25, low - 0.135, CKB_RISER + 0.25, high + 0.135, "met1", "met3")

    # mirrored halves
    left = half(layout)
    cell.insert(db.DCellInstArray(left.cell_index(), db.DTrans(AXIS, 0.0)))
    cell.insert(db.DCellInstArray(left.cell_index(), db.DTrans(db.DVector(AXIS, 0.0)) * db.DTrans.M90))

    # cross-coupling, each gate contact to the far side's lat link
    for sign, wire in ((-1, CROSS_WIRES[0]), (1, CROSS_WIRES[1])):
        contact = AXIS + sign * GATE_CONTACT
        link = AXIS - sign * LAT_LINK
        via1_pad(cell, contact, CONTACT_Y)
        rect(cell, "met2", contact - 0.13, min(CONTACT_Y, wire) - 0.15, contact + 0.13, max(CONTACT_Y, wire) + 0.15)
        rect(cell, "met2", min(contact, link) - 0.13, wire - 0.15, max(contact, link) + 0.13, wire + 0.15)
        via1_pad(cell, link, wire)

    # q to the right NOR on met2, q_b to the left one on met3
    rect(cell, "met2", AXIS - 3.705, 27.6, AXIS - 3.445, 31.43)
    rect(cell, "met2", AXIS - 3.705, 31.17, AXIS + 3.255, 31.43)
    rect(cell, "met2", AXIS + 2.995, 28.3, AXIS + 3.255, 31.43)
    via1_pad(cell, AXIS + 3.125, 28.3)
    small_stack(cell, AXIS + 3.575, 27.6)
    small_stack(cell, AXIS - 3.125, 28.3)
    rect(cell, "met3", AXIS + 3.425, 27.6, AXIS + 3.725, 31.45)
    rect(cell, "met3", AXIS - 3.275, 31.15, AXIS + 3.725, 31.45)
    rect(cell, "met3", AXIS - 3.275, 28.3, AXIS - 2.975, 31.45)

    # wells and taps
    rect(cell, "nwell", AXIS - 6.0, LATCH_WELL[0], AXIS + 6.0, LATCH_WELL[1])
    tap(cell, AXIS - 6.0, LATCH_VSS[0] + 0.3, AXIS + 6.0, LATCH_VSS[1] - 0.3, "p", metal=True)
    rect(cell, "met1", AXIS - STRAP, LATCH_VSS[0], AXIS + STRAP, LATCH_VSS[1])
    tap(cell, AXIS - 4.0, LATCH_VDD[0] + 0.3, AXIS + 4.0, LATCH_VDD[1] - 0.3, "n", metal=True)
    rect(cell, "met1", AXIS - STRAP, LATCH_VDD[0], AXIS + STRAP, LATCH_VDD[1])
    for sign in (-1, 1):
        x = AXIS + sign * 4.545
        tap(cell, x - 0.205, 0.41, x + 0.205, LATCH_WELL[0] - 0.4, "p")


# DEGENERATION AND THRESHOLD STEP

def degeneration(cell):
    for x in DEG_X:
        resistor(cell, x, DEG_Y, DEGENERATION, DEG_WIDTH, implants=False)
    height = 2 * HEAD + DEGENERATION
    half_width = DEG_WIDTH / 2
    resistor_implants(cell, DEG_X[0] - half_width, DEG_Y, DEG_X[1] + half_width, DEG_Y + height)
    cuts(cell, "via1", DEG_X[0] - 0.5, SRC_P[0], DEG_X[0] + 0.5, SRC_P[1], 0.085)
    cuts(cell, "via1", DEG_X[1] - 0.5, SRC_N[0], DEG_X[1] + 0.5, SRC_N[1], 0.085)

    # step current into src_p with guard high, into mid with guard low
    columns = ["src_p", "step", "mid"]
    gates = [([0], 1, False, 0), ([1], -1, False, 0)]
    centres = transistors(cell, STEP_X, STEP_Y, "pfet_lvt", 2.0, 0.35, columns, gates)
    rect(cell, "met1", centres[0] - 0.13, SRC_P[0], centres[0] + 0.13, STEP_Y + 0.1)
    rect(cell, "via1", centres[0] - 0.075, SRC_P[0] + 0.225, centres[0] + 0.075, SRC_P[1] - 0.225)
    via1_pad(cell, centres[1], STEP_Y + 1.0)
    rect(cell, "met2", centres[1] - 0.13, STEP_Y + 0.84, centres[1] + 0.13, TAIL_Y + TAIL_BUSES["step"] + 0.6)

    # mid joins the upper heads and the switch
    mid = (DEG_Y + height - 1.76, DEG_Y + height - 0.46)
    rect(cell, "met1", DEG_X[0], mid[0], centres[2] + 0.13, mid[1])
    rect(cell, "met1", centres[2] - 0.13, STEP_Y + 1.9, centres[2] + 0.13, mid[1])

    # gates to the guard wires
    start, end, low, high = gate_bar(centres, 0.35, [0], STEP_Y, 2.0, 1)
    rect(cell, "met1", STEP_X - 0.3, low, end, high)
    rect(cell, "met1", STEP_X - 0.3, low, STEP_X, GUARD_B_WIRE + 0.16)
    small_stack(cell, STEP_X - 0.15, GUARD_B_WIRE)
    start, end, low, high = gate_bar(centres, 0.35, [1], STEP_Y, 2.0, -1)
    rect(cell, "met1", start, low, STEP_X + 2.2, high)
    small_stack(cell, STEP_X + 2.05, GUARD_WIRE)

    # body on vdd, through the n-tap under the vdd rail
    rect(cell, "nwell", DEG_X[0] - 2.0, DEG_Y - 0.4, STEP_X + 2.6, VDD_RAIL[0] + 1.14)
    tap(cell, DEG_X[0] - 1.7, VDD_RAIL[0] + 0.55, STEP_X + 2.3, VDD_RAIL[0] + 0.96, "n", metal=True)
    cuts(cell, "via1", DEG_X[0] - 1.7, VDD_RAIL[0] + 0.55, STEP_X + 2.3, VDD_RAIL[0] + 0.96, 0.06, 0.64)


# CLOCK BUFFER AND GUARD INVERTER

def clock_buffer(cell):
    rails = (LATCH_VDD, CLOCK_VSS)
    sizes = ((0.84, 0.42, 27.0), (2.0, 1.0, 28.0), (4.0, 2.0, 29.6))
    outputs = []
    for x0, (wp, wn, contact) in zip(BUFFER_X, sizes):
        outputs.append(inverter(cell, x0, wp, wn, contact, n_top=CLOCK_N, rails=rails))
    for out, (x0, (_, _, contact)) in zip(outputs, list(zip(BUFFER_X, sizes))[1:]):
        rect(cell, "met1", out - 0.13, contact - 0.17, x0 + 0.145, contact + 0.17)
    guard_b = inverter(cell, GUARD_X, 0.84, 0.42, 27.0, n_top=CLOCK_N, rails=rails)
    rect(cell, "psdm", BUFFER_X[0] - 0.2, LOGIC_P - 0.125, GUARD_X + 0.93, LOGIC_P + 4.125)
    rect(cell, "nsdm", BUFFER_X[0] - 0.2, CLOCK_N - 2.125, GUARD_X + 0.93, CLOCK_N + 0.125)

    # ckb to both precharge bars and the tail switch
    small_stack(cell, outputs[-1], 29.6)
    rect(cell, "met3", outputs[-1] - 0.165, 29.6, outputs[-1] + 0.165, CLOCK_WIRE + 0.25)
    rect(cell, "met3", 2 * AXIS - CKB_RISER - 0.25, CLOCK_WIRE - 0.25, outputs[-1] + 0.165, CLOCK_WIRE + 0.25)
    for x, bottom in ((2 * AXIS - CKB_RISER, 20.4), (CKB_RISER, 2.0)):
        rect(cell, "met3", x - 0.25, bottom, x + 0.25, CLOCK_WIRE + 0.25)

    # clk port on the first gate
    small_stack(cell, BUFFER_X[0] + 0.145, 27.0)
    pin(cell, "met3", "clk", BUFFER_X[0] - 0.105, 26.6, BUFFER_X[0] + 0.395, 27.4)

    # guard and guard_b to the step switch
    small_stack(cell, GUARD_X + 0.145, 27.0)
    rect(cell, "met3", GUARD_X - 0.02, 27.0, GUARD_X + 0.31, GUARD_WIRE + 0.165)
    rect(cell, "met3", STEP_X + 1.885, GUARD_WIRE - 0.165, GUARD_X + 0.31, GUARD_WIRE + 0.165)
    pin(cell, "met3", "guard", 60.0, GUARD_WIRE - 0.3, 61.0, GUARD_WIRE + 0.3)
    via1_pad(cell, guard_b, 29.0)
    rect(cell, "met2", guard_b - 0.13, 28.87, GUARD_X + 1.74, 29.13)
    small_stack(cell, GUARD_X + 1.6, 29.0)
    rect(cell, "met3", GUARD_X + 1.435, 29.0, GUARD_X + 1.765, GUARD_B_WIRE + 0.165)
    rect(cell, "met3", STEP_X - 0.315, GUARD_B_WIRE - 0.165, GUARD_X + 1.765, GUARD_B_WIRE + 0.165)

    # wells, taps and rails
    rect(cell, "nwell", BUFFER_X[0] - 0.4, LATCH_VDD[0] - 0.4, GUARD_X + 1.2, 29.5)
    tap(cell, BUFFER_X[0] - 0.1, LATCH_VDD[0] + 0.3, GUARD_X + 0.9, LATCH_VDD[1] - 0.3, "n", metal=True)
    tap(cell, BUFFER_X[0] - 0.1, CLOCK_VSS[0] + 0.3, GUARD_X + 0.9, CLOCK_VSS[1] - 0.3, "p", metal=True)
    rect(cell, "met1", BUFFER_X[0] - 0.4, CLOCK_VSS[0], RIGHT - 1.0, CLOCK_VSS[1])


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lunet_comparator")

    preamplifier(top)
    _, _, bias_bar = tail_mirror(top)
    risers(top)
    loads(top)
    strongarm(top, layout)
    degeneration(top)
    clock_buffer(top)

    # PORTS
    _, end, low, high = bias_bar
    rect(top, "met1", end - 0.2, low, TAIL_END + 0.5, high)
    stack(top, TAIL_END, low - 0.135, TAIL_END + 0.5, high + 0.135, "met1", "met2")
    pin(top, "met2", "ibp", TAIL_END, low - 0.135, TAIL_END + 0.5, high + 0.135)
    rect(top, "met2", AXIS + 4.885, 28.45, AXIS + 7.3, 28.75)
    pin(top, "met2", "comp", AXIS + 6.5, 28.3, AXIS + 7.3, 28.9)

    # SUPPLIES
    # The latch rails reach the main rails through straps at both ends of the latch.
    rect(top, "met1", AXIS + STRAP, LATCH_VDD[0], RIGHT - 2.3, LATCH_VDD[1])
    rect(top, "met2", RIGHT - 2.8, LATCH_VDD[0], RIGHT - 2.3, VDD_RAIL[1])
    cuts(top, "via1", RIGHT - 2.8, LATCH_VDD[0], RIGHT - 2.3, LATCH_VDD[1], 0.06)
    rect(top, "met2", RIGHT - 1.5, VSS_RAIL[0], RIGHT - 1.0, CLOCK_VSS[1])
    cuts(top, "via1", RIGHT - 1.5, CLOCK_VSS[0], RIGHT - 1.0, CLOCK_VSS[1], 0.06)
    x = AXIS - STRAP
    rect(top, "met3", x - 0.25, VSS_RAIL[0], x + 0.25, LATCH_VSS[1])
    stack(top, x - 0.25, LATCH_VSS[0], x + 0.25, LATCH_VSS[1], "met1", "met3")
    stack(top, x - 0.25, VSS_RAIL[0], x + 0.25, VSS_RAIL[1], "met2", "met3")
    rect(top, "met2", LEFT, VSS_RAIL[0], RIGHT, VSS_RAIL[1])
    pin(top, "met2", "vss", LEFT + 0.8, VSS_RAIL[0], LEFT + 1.8, VSS_RAIL[1])
    rect(top, "met2", LEFT, VDD_RAIL[0], RIGHT, VDD_RAIL[1])
    pin(top, "met2", "vdd", LEFT + 0.8, VDD_RAIL[0], LEFT + 1.8, VDD_RAIL[1])

    # GUARD RING
    ring(top, LEFT, 0.0, RIGHT, TOP, "p", metal=("bottom",))
    cuts(top, "via1", LEFT + 0.5, VSS_RAIL[0], RIGHT - 0.5, VSS_RAIL[1], 0.085, 0.64)
    rect(top, "met1", LEFT, 0.0, RIGHT, VSS_RAIL[1])

    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
