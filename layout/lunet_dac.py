import sys

import klayout.db as db

from draw import HEAD, capacitor, pin, rect, resistor, resistor_implants, ring, stack, tap, transistors

GROUPS = ["5", "4", "3", "2", "1", "0", "h"]  # steering slices from north to south
UNITS = {"ref": 32, "5": 32, "4": 16, "3": 8, "2": 4, "1": 2, "0": 1, "h": 1}
PINS = {"5": "code5", "4": "code4", "3": "code3", "2": "code2", "1": "code1", "0": "code0", "h": "round"}

# FLOORPLAN
# y = 0 is the south edge, where the code pins enter under the grounded met3 band.
LEFT = 0.0
VSS_BAND = (1.0, 3.5)
VDD_RAIL = (4.3, 5.3)

# DEGENERATION ROW
# 166 bars of 120 um at 0.8 um pitch, grounded dummies at both ends, xrbias beyond the east one.
# The west half holds half of every group and the east half its mirror image about the row's centre.
# The large groups sit at the centre, which shortens their source tracks. Each small group enters at
# the east end, so that its long link to the west half sits in the middle of its string.
SEGMENT = 120.0
BIAS_L = 125.0
BAR_X = 2.0
BAR_PITCH = 0.8
ROW_Y = 19.2
BARS = 166
XRBIAS = BAR_X + BARS * BAR_PITCH
WEST_RUNS = [("h", 32), ("0", 16), ("1", 8), ("2", 4), ("3", 2), ("ref", 4), ("5", 4), ("4", 4), ("5", 4), ("ref", 4)]
BAND_Y = 5.6  # lowest met2 track below the row
BAND_PITCH = 1.0  # wide gaps, because every femtofarad on a source node lowers its degeneration pole
BAND = ["linkh", "link0", "link1", "link2", "link3", "sh", "s0", "s1", "s2", "s3", "s4", "s5", "sref"]

# UNIT ARRAY
# 8 x 12 units with a ring of 44 dummies. The quadrant below is mirrored about both centre lines;
# its row 0 and column 0 touch the centre, where C stands for the four cells of groups 1, 0 and h.
QUADRANT = ["C5R5RR", "534455", "RRR234", "54R55R"]
CENTRE = {(3, 5): "1", (4, 6): "1", (3, 6): "0", (4, 5): "h"}
COLUMN = 1.4
ROW_PITCH = 5.2
ARRAY_Y = 15.0
UNIT_W = 1.68
UNIT_L = 0.5
TRACK_PITCH = 0.56  # eight met2 slots over each row, spread over the nets that the row holds
SLOTS = 8
TRACKS = ["sref", "s5", "s4", "s3", "s2", "s1", "s0", "sh",
          "reftail", "tail5", "tail4", "tail3", "tail2", "tail1", "tail0", "tailh"]
WEST_TRUNKS = ["sh", "s0", "s1", "s2", "s3", "s4", "s5", "sref", "bias", "reftail"]
EAST_TRUNKS = ["tail5", "tail4", "tail3", "tail2", "tail1", "tail0", "tailh"]
WEST_PITCH = 1.2
EAST_PITCH = 1.2
WEST_X = 138.2
ARRAY_X = WEST_X + 9 * WEST_PITCH + 1.8
EAST_X = ARRAY_X + 21.1
VDD_X = 137.2
AXIS = EAST_X + 21.7  # mirror axis of the sig and dum halves
RIGHT = AXIS + 15.8
TOP = ROW_Y + 2 * HEAD + BIAS_L + 1.54

# REFERENCE, MIM AND IBN
REF_X = 139.0
REF_Y = ARRAY_Y + 9 * ROW_PITCH + 6.5
IBN_Y = (TOP - 3.3, TOP - 2.7)
MIM = (ARRAY_X - 2.6, IBN_Y[0] - 24.6, 22.0)
IBN_DROP = 138.3

# STEERING
# Local x of the sig half, which is mirrored onto the dum half; x = 0 is the axis.
HALF = 13.9
SIG_BUS = (-3.6, -3.2)
IBN_LINE = -4.6
STEER_TAP = (-3.6, -3.19)
# Slices sit beside the array, which keeps the tail trunks short. Each tail wire leaves its trunk
# in the gap between two rows of tracks, the only height where no track passes under the trunks.
SLICE_ROWS = {"h": 1, "0": 2, "1": 3, "2": 4, "3": 5, "4": 6, "5": 8}
IBN_RISER = -14.6  # ibn up to the top, away from the sig bus
LINE_X = [-(5.3 + 1.4 * k) for k in range(7)]  # switch gate lines, one a group

# DRIVERS
P_Y = 6.3
CONTACT_Y = 7.05
N_Y = 7.8
DRIVER_VSS = (8.55, 9.05)
CROSS_Y = 9.5  # off lines to the second inverters, 0.7 um pitch on met3


def via(cell, layer, x, y):
    size = {"via1": 0.075, "via2": 0.1}[layer]
    rect(cell, layer, x - size, y - size, x + size, y + size)


def bar_x(index):
    return BAR_X + index * BAR_PITCH


def slots(nets):
    """Track of each net in a row, spread over the slots."""
    ordered = [net for net in TRACKS if net in nets]
    spread = (SLOTS - 1) / max(1, len(ordered) - 1)
    return {net: round(index * spread) for index, net in enumerate(ordered)}


def west_trunk(net):
    return WEST_X + WEST_PITCH * WEST_TRUNKS.index(net)


def east_trunk(net):
    return EAST_X + EAST_PITCH * EAST_TRUNKS.index(net)


def unit_group(row, column):
    if (row, column) in CENTRE:
        return CENTRE[row, column]
    quadrant_row = row - 4 if row >= 4 else 3 - row
    quadrant_column = column - 6 if column >= 6 else 5 - column
    name = QUADRANT[quadrant_row][quadrant_column]
    return "ref" if name == "R" else name


# DEGENERATION ROW

def strings():
    """(entry net, bars in series order, exit net) of every string."""
    runs, index = {}, 1
    for group, count in WEST_RUNS:
        runs.setdefault(group, []).append(list(range(index, index + count)))
        index += count
    found = []
    for group, west in runs.items():
        source = "s" + group
        if UNITS[group] >= 16:
            for run in west:
                found.append((source, run, "vss"))
                found.append((source, [BARS - 1 - bar for bar in run], "vss"))
        else:
            link = "link" + group
            found.append((source, [BARS - 1 - bar for bar in west[0]], link))
            found.append((link, list(reversed(west[0])), "vss"))
    return found


def drop(cell, x, net, reach):
    """Bottom head of a bar down to its band track, or to the vss band."""
    if net == "vss":
        rect(cell, "met1", x - 0.17, VSS_BAND[0] + 0.2, x + 0.17, ROW_Y + 1.0)
        stack(cell, x - 0.2, VSS_BAND[0] + 0.2, x + 0.2, VSS_BAND[1] - 0.2, "met1", "met3")
        return
    y = BAND_Y + BAND_PITCH * BAND.index(net)
    rect(cell, "met1", x - 0.17, y, x + 0.17, ROW_Y + 1.0)
    via(cell, "via1", x, y + 0.15)
    reach.setdefault(net, []).append(x)


def degeneration(cell):
    top = ROW_Y + 2 * HEAD + SEGMENT
    for index in range(BARS):
        resistor(cell, bar_x(index), ROW_Y, SEGMENT, width=0.35, implants=False)
    resistor(cell, XRBIAS, ROW_Y, BIAS_L, width=0.35, implants=False)
    resistor_implants(cell, BAR_X - 0.175, ROW_Y, XRBIAS + 0.175, ROW_Y + 2 * HEAD + BIAS_L)

    # serpentine strings, joined at the top and bottom heads in turn
    reach = {}
    for entry, bars, outlet in strings():
        for position, (first, second) in enumerate(zip(bars, bars[1:])):
            low, high = sorted((bar_x(first), bar_x(second)))
            y = top - 1.6 if position % 2 == 0 else ROW_Y + 0.6
            rect(cell, "met1", low - 0.125, y, high + 0.125, y + 1.0)
        drop(cell, bar_x(bars[0]), entry, reach)
        drop(cell, bar_x(bars[-1]), outlet, reach)

    # dummies on vss, top head to bottom head
    for index in (0, BARS - 1):
        x = bar_x(index)
        rect(cell, "met1", x - 0.125, ROW_Y + 0.05, x + 0.125, top - 0.05)
        drop(cell, x, "vss", reach)

    # band tracks, the source nets out to their trunks
    for net, xs in reach.items():
        y = BAND_Y + BAND_PITCH * BAND.index(net)
        east = west_trunk(net) + 0.25 if net in WEST_TRUNKS else max(xs) + 0.2
        rect(cell, "met2", min(xs) - 0.2, y, east, y + 0.3)
        if net in WEST_TRUNKS:
            via(cell, "via2", west_trunk(net), y + 0.15)

    # xrbias: bias at the bottom head, on the line of the lowest gate bar; ibn at the top
    bias = ARRAY_Y + ROW_PITCH - 0.36
    rect(cell, "met1", XRBIAS - 0.17, bias - 0.3, XRBIAS + 0.17, bias + 0.3)
    via(cell, "via1", XRBIAS, bias)
    rect(cell, "met2", XRBIAS - 0.2, bias - 0.15, west_trunk("bias"), bias + 0.15)
    rect(cell, "met1", XRBIAS - 0.17, IBN_Y[0] - 0.2, XRBIAS + 0.17, IBN_Y[1] + 0.2)
    via(cell, "via1", XRBIAS, sum(IBN_Y) / 2)

    ring(cell, BAR_X - 1.6, ROW_Y - 1.1, XRBIAS + 1.28, ROW_Y + 2 * HEAD + BIAS_L + 1.1, "p")


# UNIT ARRAY

def array(cell):
    """Unit array with its dummy ring. Returns the ring and the y span of each net on its trunk."""
    rows, columns = 10, 14
    x_end = ARRAY_X + (columns - 1) * COLUMN + 1.08
    ring_box = (ARRAY_X - 0.9, ARRAY_Y - 1.2, x_end + 0.9, ARRAY_Y + (rows - 1) * ROW_PITCH + UNIT_W + 0.81)
    spans = {}
    for row in range(rows):
        y0 = ARRAY_Y + row * ROW_PITCH
        rect(cell, "nsdm", ARRAY_X - 0.125, y0 - 0.125, x_end + 0.125, y0 + UNIT_W + 0.125)
        rect(cell, "lvtn", ARRAY_X - 0.18, y0 - 0.18, x_end + 0.18, y0 + UNIT_W + 0.18)
        dummy_row = row in (0, rows - 1)
        columns_of = {}
        for column in range(columns):
            x0 = ARRAY_X + column * COLUMN
            if dummy_row or column in (0, columns - 1):
                transistors(cell, x0, y0, "nfet_lvt", UNIT_W, UNIT_L, ["vss", "vss"], [([0], -1, False, 0)])
                rect(cell, "met1", x0 + 0.015, y0 - 0.45, x0 + 1.065, y0 - 0.22)
                for x in (x0 + 0.145, x0 + 0.935):
                    rect(cell, "met1", x - 0.13, y0 - 0.45, x + 0.13, y0 + 0.2)
                continue
            group = unit_group(row - 1, column - 1)
            source, tail = ("sref", "reftail") if group == "ref" else ("s" + group, "tail" + group)
            width = UNIT_W / 2 if group == "h" else UNIT_W  # the half cell, on the gate side of its slot
            transistors(cell, x0, y0, "nfet_lvt", width, UNIT_L, [source, tail], [([0], -1, False, 0)])
            columns_of.setdefault(source, []).append(x0 + 0.145)
            columns_of.setdefault(tail, []).append(x0 + 0.935)
            via(cell, "via1", x0 + 0.54, y0 - 0.36)

        # dummies to the ring on met1
        if dummy_row:
            rect(cell, "met1", ring_box[0], y0 - 0.45, ring_box[2], y0 - 0.22)
            continue
        rect(cell, "met1", ring_box[0], y0 - 0.45, ARRAY_X + 0.1, y0 - 0.22)
        rect(cell, "met1", x_end - 0.1, y0 - 0.45, ring_box[2], y0 - 0.22)

        # gate bar on met1 and met2, out to the bias trunk
        first, last = ARRAY_X + COLUMN + 0.29, ARRAY_X + (columns - 2) * COLUMN + 0.79
        rect(cell, "met1", first, y0 - 0.51, last, y0 - 0.21)
        rect(cell, "met2", west_trunk("bias") - 0.25, y0 - 0.51, last, y0 - 0.21)
        via(cell, "via2", west_trunk("bias"), y0 - 0.36)

        # Each net of the row gets a track from its trunk to its farthest unit only, which keeps
        # the capacitance on the source nodes low.
        for net, slot in slots(columns_of).items():
            y = y0 + 0.2 + TRACK_PITCH * slot
            xs = columns_of[net]
            if net in WEST_TRUNKS:
                trunk = west_trunk(net)
                rect(cell, "met2", trunk - 0.25, y, max(xs) + 0.2, y + 0.28)
            else:
                trunk = east_trunk(net)
                rect(cell, "met2", min(xs) - 0.2, y, trunk + 0.25, y + 0.28)
            via(cell, "via2", trunk, y + 0.14)
            for x in xs:
                rect(cell, "met1", x - 0.13, y0 + 0.09, x + 0.13, y + 0.33)
                via(cell, "via1", x, y + 0.14)
            low, high = spans.get(net, (y, y))
            spans[net] = (min(low, y), max(high, y))

    ring(cell, *ring_box, "p", metal=("bottom", "top", "left", "right"))

    # ring to the vss band
    x = ARRAY_X + 2.8
    stack(cell, x, ring_box[1], x + 1.0, ring_box[1] + 0.41, "met1", "met3")
    rect(cell, "met3", x, VSS_BAND[0], x + 1.0, ring_box[1] + 0.41)
    return ring_box, spans


# REFERENCE BRANCH

def reference(cell):
    # ref_switch below, ref_cas above with its gates below it
    transistors(cell, REF_X, REF_Y, "nfet", 1.68, 0.15, ["reftail", "ref"], [([0], 1, False, 0)])
    cas_y = REF_Y + 1.68 + 1.52
    transistors(cell, REF_X + 0.44, cas_y, "nfet_lvt", 1.68, 0.5, ["ref", "bias", "ref"], [([0, 1], -1, True, 0)])

    # ref
    column = REF_X + 0.585
    rect(cell, "met2", column - 0.14, REF_Y + 0.6, column + 0.14, cas_y + 0.75)
    rect(cell, "met2", column - 0.14, cas_y + 0.41, REF_X + 2.35, cas_y + 0.69)
    for x, y in ((column, REF_Y + 0.84), (column, cas_y + 0.55), (REF_X + 2.165, cas_y + 0.55)):
        via(cell, "via1", x, y)

    # reftail out to its trunk
    x = REF_X + 0.145
    trunk = west_trunk("reftail")
    rect(cell, "met1", x - 0.13, REF_Y - 0.7, x + 0.13, REF_Y + 0.1)
    rect(cell, "met1", x - 0.13, REF_Y - 0.7, trunk + 0.2, REF_Y - 0.4)
    stack(cell, trunk - 0.2, REF_Y - 0.8, trunk + 0.2, REF_Y - 0.3, "met1", "met3")

    # bias from the middle column
    x = REF_X + 1.375
    trunk = west_trunk("bias")
    top = cas_y + 1.68
    rect(cell, "met1", x - 0.13, top - 0.1, x + 0.13, top + 0.6)
    rect(cell, "met1", x - 0.13, top + 0.3, trunk + 0.2, top + 0.6)
    stack(cell, trunk - 0.2, top + 0.2, trunk + 0.2, top + 0.7, "met1", "met3")

    # gate of ref_switch to vdd, gates of ref_cas to ibn
    gate_y = REF_Y + 1.68 + 0.2
    rect(cell, "met1", VDD_X - 0.2, gate_y, REF_X + 0.51, gate_y + 0.3)
    stack(cell, VDD_X - 0.2, gate_y - 0.1, VDD_X + 0.2, gate_y + 0.4, "met1", "met3")
    rect(cell, "met1", IBN_DROP - 0.2, cas_y - 0.5, REF_X + 0.83, cas_y - 0.2)
    via(cell, "via1", IBN_DROP, cas_y - 0.35)
    rect(cell, "met2", IBN_DROP - 0.14, cas_y - 0.55, IBN_DROP + 0.14, IBN_Y[1])
    return REF_Y - 0.8, top + 0.7, gate_y + 0.4


# STEERING

def steering_half(layout):
    """Switches and cascodes of the sig side; the dum side is its mirror image."""
    cell = layout.create_cell("lunet_dac_steer")
    slices, steer_top = {}, 0.0
    for k, group in enumerate(GROUPS):
        size = UNITS[group]
        switch_w = max(0.42, 0.0525 * size)
        cascode_w = max(0.42, 0.105 * size)
        fingers = 2 if cascode_w > 2 else 1
        finger = cascode_w / fingers
        base = ARRAY_Y + SLICE_ROWS[group] * ROW_PITCH - 0.45
        switch_y = base + 0.75
        cascode_y = switch_y + switch_w + 1.35

        # tail wire across the half
        rect(cell, "met1", -HALF, base, 0.0, base + 0.3)

        # switch, sig_g on the outer column and tail on the inner one
        transistors(cell, -1.18, switch_y, "nfet", switch_w, 0.15, ["sig_g", "tail"], [([0], 1, False, 0)])
        rect(cell, "met1", -0.74, base, -0.45, switch_y + 0.2)
        rect(cell, "met1", -1.18, switch_y - 0.15, -0.89, switch_y + switch_w)
        low = switch_y + switch_w / 2 - 0.075
        via(cell, "via1", -1.035, low)

        # switch gate to its line
        gate = switch_y + switch_w + 0.35
        rect(cell, "met1", LINE_X[k] - 0.2, gate - 0.15, -0.67, gate + 0.15)
        via(cell, "via1", LINE_X[k], gate)

        # cascode, sig on the column nearest the bus
        if fingers == 2:
            x0, columns = -2.76, ["sig_g", "sig", "sig_g"]
        else:
            x0, columns = -1.97, ["sig", "sig_g"]
        transistors(cell, x0, cascode_y, "nfet_lvt", finger, 0.5, columns, [(list(range(fingers)), -1, True, 0)])
        rect(cell, "met1", -1.18, cascode_y + 0.09, -0.89, cascode_y + finger + 0.1)
        high = cascode_y + finger / 2 + 0.095
        via(cell, "via1", -1.035, high)
        rect(cell, "met2", -1.175, low - 0.18, -0.895, high + 0.18)
        if fingers == 2:
            rect(cell, "met2", -2.8, high - 0.14, -0.895, high + 0.14)
            via(cell, "via1", -2.615, high)

        # cascode gate to the ibn line
        rect(cell, "met1", IBN_LINE - 0.2, cascode_y - 0.5, x0 + 0.39, cascode_y - 0.2)
        via(cell, "via1", IBN_LINE, cascode_y - 0.35)

        # drain up and out to the sig bus
        sig = -1.825
        top = cascode_y + finger
        rect(cell, "met1", sig - 0.145, top - 0.1, sig + 0.145, top + 0.55)
        rect(cell, "met1", SIG_BUS[0], top + 0.15, sig + 0.145, top + 0.55)
        stack(cell, SIG_BUS[0], top + 0.15, SIG_BUS[1], top + 0.55, "met1", "met3")

        slices[group] = (base, gate, cascode_y)
        steer_top = max(steer_top, top + 0.55)

    bottom = slices[GROUPS[-1]]
    rect(cell, "met3", SIG_BUS[0], bottom[2] + 0.42 + 0.15, SIG_BUS[1], TOP)
    rect(cell, "met2", IBN_LINE - 0.14, bottom[2] - 0.55, IBN_LINE + 0.14, steer_top + 0.7)
    rect(cell, "met2", IBN_RISER - 0.14, steer_top + 0.4, IBN_LINE + 0.14, steer_top + 0.7)
    rect(cell, "met2", IBN_RISER - 0.14, steer_top + 0.4, IBN_RISER + 0.14, IBN_Y[1])
    tap(cell, STEER_TAP[0], bottom[0], STEER_TAP[1], steer_top, "p")
    return cell, slices


# DRIVERS

def inverter(cell, x0):
    """PMOS below NMOS on one poly line, input contact between them, output on the right column."""
    transistors(cell, x0, P_Y, "pfet", 0.42, 0.15, ["vdd", "out"], [])
    transistors(cell, x0, N_Y, "nfet", 0.42, 0.15, ["vss", "out"], [])
    rect(cell, "poly", x0 + 0.29, P_Y + 0.42, x0 + 0.44, N_Y)
    rect(cell, "poly", x0 - 0.02, CONTACT_Y - 0.135, x0 + 0.44, CONTACT_Y + 0.135)
    x = x0 + 0.145
    rect(cell, "licon", x - 0.085, CONTACT_Y - 0.085, x + 0.085, CONTACT_Y + 0.085)
    rect(cell, "npc", x - 0.185, CONTACT_Y - 0.185, x + 0.185, CONTACT_Y + 0.185)
    rect(cell, "li", x - 0.165, CONTACT_Y - 0.085, x + 0.165, CONTACT_Y + 0.085)
    rect(cell, "mcon", x - 0.085, CONTACT_Y - 0.085, x + 0.085, CONTACT_Y + 0.085)
    rect(cell, "met1", x - 0.145, CONTACT_Y - 0.175, x + 0.145, CONTACT_Y + 0.175)

    # rails
    rect(cell, "met1", x0, VDD_RAIL[0] + 0.1, x0 + 0.29, P_Y + 0.2)
    via(cell, "via1", x, VDD_RAIL[0] + 0.5)
    rect(cell, "mcon", x - 0.085, 5.67, x + 0.085, 5.84)
    rect(cell, "met1", x0, N_Y + 0.2, x0 + 0.29, DRIVER_VSS[0] + 0.1)

    # output
    out = x0 + 0.585
    rect(cell, "met1", out - 0.145, P_Y + 0.3, out + 0.145, N_Y + 0.12)
    via(cell, "via1", out, 7.4)
    return x, out


def drivers(cell, slices):
    top_of = {group: gate + 0.2 for group, (_, gate, _) in slices.items()}
    for k, group in enumerate(GROUPS):
        cross = CROSS_Y + 0.7 * k

        # first inverter, code to off, under the dum lines
        x0 = AXIS - LINE_X[k] - 0.585
        contact, out = inverter(cell, x0)
        rect(cell, "met2", out - 0.14, 7.24, out + 0.14, top_of[group])
        code = x0 - 0.3
        rect(cell, "met1", code - 0.13, 3.6, code + 0.13, CONTACT_Y + 0.13)
        rect(cell, "met1", code - 0.13, CONTACT_Y - 0.13, contact, CONTACT_Y + 0.13)
        via(cell, "via1", code, 3.8)
        rect(cell, "met2", code - 0.14, 0.0, code + 0.14, 3.98)
        pin(cell, "met2", PINS[group], code - 0.14, 0.0, code + 0.14, 0.8)
        off = out

        # second inverter, off to on, under the sig lines
        x0 = AXIS + LINE_X[k] - 0.585
        contact, out = inverter(cell, x0)
        rect(cell, "met2", out - 0.14, 7.24, out + 0.14, top_of[group])
        via(cell, "via1", contact, CONTACT_Y)
        rect(cell, "met2", contact - 0.14, CONTACT_Y - 0.16, contact + 0.14, cross + 0.5)

        # off across to the second inverter on met3
        rect(cell, "met3", contact - 0.2, cross, off + 0.2, cross + 0.4)
        via(cell, "via2", contact, cross + 0.2)
        via(cell, "via2", off, cross + 0.2)

    # wells, taps and rails
    span = (AXIS - 14.3, AXIS + 14.3)
    tap(cell, span[0], 5.55, span[1], 5.96, "n")
    rect(cell, "nwell", span[0] - 0.3, 5.2, span[1] + 0.3, 6.92)
    tap(cell, span[0], DRIVER_VSS[0] + 0.05, span[1], DRIVER_VSS[0] + 0.46, "p", True)
    rect(cell, "met1", AXIS - 15.4, DRIVER_VSS[0], AXIS + 15.4, DRIVER_VSS[1])
    for x in (AXIS - 15.0, AXIS + 15.0):
        stack(cell, x - 0.3, DRIVER_VSS[0], x + 0.3, DRIVER_VSS[1], "met1", "met3")
        rect(cell, "met3", x - 0.3, VSS_BAND[0], x + 0.3, DRIVER_VSS[1])


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lunet_dac")

    degeneration(top)
    ring_box, spans = array(top)
    reftail_low, bias_high, vdd_high = reference(top)

    # STEERING HALVES
    half, slices = steering_half(layout)
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(AXIS, 0.0)))
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DVector(AXIS, 0.0)) * db.DTrans.M90))
    for group, (base, _, _) in slices.items():
        x = east_trunk("tail" + group)
        rect(top, "met1", x - 0.2, base, AXIS - HALF, base + 0.3)
        stack(top, x - 0.2, base - 0.05, x + 0.2, base + 0.35, "met1", "met3")
        low, high = spans["tail" + group]
        rect(top, "met3", x - 0.2, min(low - 0.1, base - 0.05), x + 0.2, max(high + 0.4, base + 0.35))

    drivers(top, slices)

    # TRUNKS
    for net in WEST_TRUNKS:
        x = west_trunk(net)
        if net == "bias":
            y1, y2 = ARRAY_Y + ROW_PITCH - 0.66, bias_high
        elif net == "reftail":
            y1, y2 = spans[net][0] - 0.1, reftail_low + 0.5
        else:
            y1, y2 = BAND_Y + BAND_PITCH * BAND.index(net) - 0.1, spans[net][1] + 0.4
        rect(top, "met3", x - 0.2, y1, x + 0.2, y2)

    # MIM ON IBN
    x1, y1, side = MIM
    capacitor(top, x1, y1, side)
    # The top plate leaves on met4 to a via stack 1.4 um beyond capm, the least that capm.11 allows.
    x = ARRAY_X + 12.4
    rect(top, "met4", x, y1 + side - 0.2, x + 0.8, y1 + side + 1.9)
    stack(top, x, y1 + side + 1.4, x + 0.8, y1 + side + 1.9, "met2", "met4")
    rect(top, "met2", x, y1 + side + 1.4, x + 0.8, IBN_Y[1])

    # bottom plate to the array ring, through a tab below the plate
    x = ARRAY_X + 8.55
    stack(top, x, ring_box[3] - 0.41, x + 0.5, ring_box[3], "met1", "met2")
    rect(top, "met2", x, ring_box[3] - 0.41, x + 0.5, y1 - 0.6)
    rect(top, "met3", x, y1 - 1.2, x + 0.5, y1)
    stack(top, x, y1 - 1.2, x + 0.5, y1 - 0.6, "met2", "met3")

    # VDD
    rect(top, "met3", VDD_X - 0.2, VDD_RAIL[0], VDD_X + 0.2, vdd_high)
    stack(top, VDD_X - 0.2, VDD_RAIL[0], VDD_X + 0.2, VDD_RAIL[1], "met2", "met3")

    # PORTS
    rect(top, "met2", XRBIAS - 0.2, IBN_Y[0], RIGHT, IBN_Y[1])
    pin(top, "met2", "ibn", RIGHT - 1.0, IBN_Y[0], RIGHT, IBN_Y[1])
    pin(top, "met3", "sig", AXIS + SIG_BUS[0], TOP - 1.0, AXIS + SIG_BUS[1], TOP)
    pin(top, "met3", "dum", AXIS - SIG_BUS[1], TOP - 1.0, AXIS - SIG_BUS[0], TOP)
    rect(top, "met2", LEFT, VDD_RAIL[0], RIGHT, VDD_RAIL[1])
    pin(top, "met2", "vdd", RIGHT - 1.0, VDD_RAIL[0], RIGHT, VDD_RAIL[1])

    # The band shields the summing nodes from the code lines that the channel runs along the south.
    rect(top, "met3", LEFT, VSS_BAND[0], RIGHT, VSS_BAND[1])
    pin(top, "met3", "vss", RIGHT - 1.0, VSS_BAND[0], RIGHT, VSS_BAND[1])

    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
