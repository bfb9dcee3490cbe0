import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "polyres": (66, 13),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.2)}
METALS = ["li", "met1", "met2", "met3", "met4"]
VIAS = ["mcon", "via1", "via2", "via3"]
HEAD = 2.08  # poly beyond the resistor body at each end, under the 2 um contact slots

layout = db.Layout()
layout.dbu = 0.001


# DRAWING

def grid(value):
    return round(value * 200) / 200


def rect(cell, layer, x1, y1, x2, y2):
    box = db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
    cell.shapes(layout.layer(*LAYERS[layer])).insert(box)


def cuts(cell, layer, x1, y1, x2, y2, margin=0.0, pitch=None):
    size, space = CUTS[layer]
    step = pitch or size + space

    def places(low, high):
        count = max(1, int((high - low - 2 * margin - size) / step + 1e-6) + 1)
        start = grid((low + high) / 2 - ((count - 1) * step + size) / 2)
        return [start + index * step for index in range(count)]

    for x in places(x1, x2):
        for y in places(y1, y2):
            rect(cell, layer, x, y, x + size, y + size)


def stack(cell, x1, y1, x2, y2, low, high):
    (x1, x2), (y1, y2) = sorted((x1, x2)), sorted((y1, y2))
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        rect(cell, METALS[level], x1, y1, x2, y2)
    for level in range(first, last):
        cuts(cell, VIAS[level], x1, y1, x2, y2, 0.09)


def label(cell, layer, text, x, y):
    cell.shapes(layout.layer(*TEXT[layer])).insert(db.DText(text, db.DTrans(grid(x), grid(y))))


def tap(cell, x1, y1, x2, y2, kind, metal=False):
    rect(cell, "tap", x1, y1, x2, y2)
    rect(cell, "psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    rect(cell, "li", x1, y1, x2, y2)
    cuts(cell, "licon", x1, y1, x2, y2, 0.12)
    if metal:
        cuts(cell, "mcon", x1, y1, x2, y2, 0.12)
        rect(cell, "met1", x1, y1, x2, y2)


def ring(cell, x1, y1, x2, y2, kind, width=0.41, metal=()):
    tap(cell, x1, y1, x2, y1 + width, kind, "bottom" in metal)
    tap(cell, x1, y2 - width, x2, y2, kind, "top" in metal)
    tap(cell, x1, y1 + width, x1 + width, y2 - width, kind)
    tap(cell, x2 - width, y1 + width, x2, y2 - width, kind)


def transistors(cell, x0, y0, model, width, length, columns, gates):
    """One diffusion strip. columns holds the net of each source or drain; gates holds (fingers, side, bar)
    groups, side +1 contacting the gates above the strip and -1 below, bar joining them in poly."""
    pitch = length + 0.29
    top = y0 + width
    x1 = x0 + (len(columns) - 1) * pitch + 0.29
    rect(cell, "diff", x0, y0, x1, top)
    rect(cell, "psdm" if model.startswith("p") else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, top + 0.125)
    if model.endswith("lvt"):
        rect(cell, "lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, top + 0.18)

    centres = [x0 + 0.145 + index * pitch for index in range(len(columns))]
    for x in centres:
        cuts(cell, "licon", x - 0.085, y0 + 0.12, x + 0.085, top - 0.12)
        rect(cell, "li", x - 0.085, y0 + 0.04, x + 0.085, top - 0.04)
        cuts(cell, "mcon", x - 0.085, y0 + 0.15, x + 0.085, top - 0.15)
        rect(cell, "met1", x - 0.13, y0 + 0.09, x + 0.13, top - 0.09)

    side_of = {finger: side for fingers, side, _ in gates for finger in fingers}
    for finger in range(len(columns) - 1):
        left = x0 + 0.29 + finger * pitch
        low = y0 - (0.5 if side_of[finger] < 0 else 0.13)
        high = top + (0.5 if side_of[finger] > 0 else 0.13)
        rect(cell, "poly", left, low, left + length, high)

    def band(side, near, far):
        return (top + near, top + far) if side > 0 else (y0 - far, y0 - near)

    for side in {side for _, side, _ in gates}:
        rect(cell, "npc", x0, band(side, 0.15, 0.52)[0], x1, band(side, 0.15, 0.52)[1])
    for fingers, side, bar in gates:
        lefts = [x0 + 0.29 + finger * pitch for finger in fingers]
        start, end = lefts[0], lefts[-1] + length
        if bar:
            rect(cell, "poly", start, band(side, 0.13, 0.5)[0], end, band(side, 0.13, 0.5)[1])
        for left in lefts:
            centre = left + length / 2
            for layer in ("licon", "mcon"):
                rect(cell, layer, centre - 0.085, band(side, 0.25, 0.42)[0], centre + 0.085, band(side, 0.25, 0.42)[1])
        rect(cell, "li", start, band(side, 0.25, 0.42)[0], end, band(side, 0.25, 0.42)[1])
        rect(cell, "met1", start, band(side, 0.22, 0.45)[0], end, band(side, 0.22, 0.45)[1])
    return centres


def gate_bar(centres, length, fingers, y0, width, side):
    """x span and met1 y span of a gate group drawn by transistors()."""
    pitch = length + 0.29
    start = centres[0] + 0.145 + fingers[0] * pitch
    end = centres[0] + 0.145 + fingers[-1] * pitch + length
    low, high = (y0 + width + 0.22, y0 + width + 0.45) if side > 0 else (y0 - 0.45, y0 - 0.22)
    return start, end, low, high


def bus(cell, centres, columns, net, y1, y2, x1, x2):
    rect(cell, "met2", x1, y1, x2, y2)
    for x, name in zip(centres, columns):
        if name == net and x1 < x < x2:
            cuts(cell, "via1", x - 0.075, y1, x + 0.075, y2, 0.085)


def resistor(cell, xc, y0, length, width=1.41, implants=True):
    half = width / 2
    y1 = y0 + 2 * HEAD + length
    rect(cell, "poly", xc - half, y0, xc + half, y1)
    rect(cell, "polyres", xc - half, y0 + HEAD, xc + half, y1 - HEAD)
    for low, high, slot in ((y0, y0 + HEAD + 0.08, y0 + 0.08), (y1 - HEAD - 0.08, y1, y1 - HEAD)):
        for offset in (-0.355, 0.355):
            rect(cell, "licon", xc + offset - 0.095, slot, xc + offset + 0.095, slot + 2.0)
        rect(cell, "li", xc - half, low, xc + half, high)
        cuts(cell, "mcon", xc - half, low, xc + half, high, 0.11)
        rect(cell, "met1", xc - half + 0.05, low + 0.05, xc + half - 0.05, high - 0.05)
    if implants:
        resistor_implants(cell, xc - half, y0, xc + half, y1)


def resistor_implants(cell, x1, y1, x2, y2):
    for layer, grow in (("rpm", 0.2), ("psdm", 0.11), ("npc", 0.095)):
        rect(cell, layer, x1 - grow, y1 - grow, x2 + grow, y2 + grow)


def capacitor(cell, x1, y1, side):
    """MIM capacitor on met3, top plate on met4, drawn from the lower left corner of capm."""
    rect(cell, "capm", x1, y1, x1 + side, y1 + side)
    rect(cell, "met3", x1 - 0.2, y1 - 0.2, x1 + side + 0.2, y1 + side + 0.2)
    rect(cell, "met4", x1 + 0.1, y1 + 0.1, x1 + side - 0.1, y1 + side - 0.1)
    cuts(cell, "via3", x1, y1, x1 + side, y1 + side, 0.3, 1.0)


# OP-AMP
# Local x = 0 is the edge that faces the mirror axis. Long nets run on met3 straps at fixed x:
# sum (inn) 1.2, tail 2.8, mirror 28.0, out 30.75 and first 34.5. The bias gates meet on met2 at 39.65.

X0 = 4.5
WIDTH = 41.0
HEIGHT = 70.61
BIAS = (27.5, 33.3, 39.1, 44.9)  # bottom of each diffusion strip
PAIR = 51.9
LOAD = 64.75
STRAPS = {"sum": 1.2, "tail": 2.8, "mirror": 28.0, "out": 30.75, "first": 34.5}
IBN = 39.65


def strap(cell, net, y1, y2):
    x = STRAPS[net]
    rect(cell, "met3", x - 0.25, y1, x + 0.25, y2)


def drop(cell, net, y, low="met2"):
    """Via stack from low up to met3 under a strap."""
    x, half = STRAPS[net], 0.2 if low == "met1" else 0.25
    stack(cell, x - 0.25, y - half, x + 0.25, y + half, low, "met3")


def opamp():
    cell = layout.create_cell("lunet_tia_opamp")

    # COMPENSATION
    capacitor(cell, 6.8, 1.7, 24.0)
    resistor(cell, STRAPS["first"], 14.0, 6.0)
    stack(cell, 34.25, 14.55, 34.75, 15.55, "met1", "met4")
    rect(cell, "met4", 30.5, 14.55, 34.75, 15.55)
    stack(cell, 34.25, 22.7, 34.75, 23.7, "met1", "met3")

    # BIAS MIRROR
    for y0 in BIAS:
        if y0 == BIAS[-1]:
            columns, net, start, end = ["ibn", "vss"] + ["out", "vss"] * 10, "out", X0, 31.25
        else:
            columns, net, start, end = ["vss"] + ["tail", "vss"] * (10 if y0 == BIAS[0] else 11), "tail", 2.4, None
        fingers = range(len(columns) - 1)
        centres = transistors(cell, X0, y0, "nfet", 4.0, 1.0, columns, [(fingers, 1, True)])
        bus(cell, centres, columns, net, y0 + 0.8, y0 + 3.2, start, end or centres[-1] + 0.145)
        drop(cell, net, y0 + 2.0)

        tap(cell, 0.41, y0 - 0.84, WIDTH - 0.41, y0 - 0.34, "p", metal=True)
        rect(cell, "met1", -0.5, y0 - 0.84, 0.41, y0 - 0.34)
        for x, name in zip(centres, columns):
            if name == "vss":
                rect(cell, "met1", x - 0.13, y0 - 0.84, x + 0.13, y0 + 0.09)
        start, end, low, high = gate_bar(centres, 1.0, fingers, y0, 4.0, 1)
        if columns[0] == "ibn":
            rect(cell, "met1", centres[0] - 0.13, y0 + 0.09, centres[0] + 0.13, high)
            rect(cell, "met1", centres[0] - 0.13, low, start, high)
        rect(cell, "met1", end, low, IBN + 0.25, high)
        stack(cell, IBN - 0.25, (low + high) / 2 - 0.25, IBN + 0.25, (low + high) / 2 + 0.25, "met1", "met2")
    rect(cell, "met2", IBN - 0.25, BIAS[0] + 4.05, IBN + 0.25, BIAS[-1] + 4.6)
    strap(cell, "tail", BIAS[0] + 1.0, PAIR + 1.45)

    # A p-tap strip below the pair keeps its far edge within the 15 um that LU.2 allows
    tap(cell, 0.41, PAIR - 2.0, WIDTH - 0.41, PAIR - 1.59, "p")

    # INPUT PAIR
    # ABBA units of two fingers around a shared drain, symmetric about the centre of the strip
    pattern = "ABBA" * 6
    columns = ["tail"]
    for unit in pattern:
        columns += ["mirror" if unit == "A" else "first", "tail"]
    inn = [finger for index, unit in enumerate(pattern) if unit == "A" for finger in (2 * index, 2 * index + 1)]
    inp = [finger for index, unit in enumerate(pattern) if unit == "B" for finger in (2 * index, 2 * index + 1)]
    centres = transistors(cell, X0, PAIR, "nfet_lvt", 10.0, 0.35, columns, [(inn, 1, False), (inp, -1, False)])
    end = centres[-1] + 0.145
    bus(cell, centres, columns, "tail", PAIR + 0.6, PAIR + 1.8, 2.4, end)
    bus(cell, centres, columns, "mirror", PAIR + 4.4, PAIR + 5.6, X0, end)
    bus(cell, centres, columns, "first", PAIR + 8.2, PAIR + 9.4, X0, end)
    drop(cell, "tail", PAIR + 1.2)
    drop(cell, "mirror", PAIR + 5.0)
    drop(cell, "first", PAIR + 8.8)

    start, _, low, high = gate_bar(centres, 0.35, inn, PAIR, 10.0, 1)
    rect(cell, "met1", STRAPS["sum"] - 0.25, low, start, high)
    drop(cell, "sum", (low + high) / 2, "met1")
    strap(cell, "sum", 0.0, (low + high) / 2 + 0.2)
    start, _, low, high = gate_bar(centres, 0.35, inp, PAIR, 10.0, -1)
    rect(cell, "met1", -0.5, low, start, high)

    # LOAD AND OUTPUT DEVICES
    pattern = "ABBA" * 4 + "C" * 5
    nets = {"A": "mirror", "B": "first", "C": "out"}
    columns = ["vdd"]
    for unit in pattern:
        columns += [nets[unit], "vdd"]
    mirror, first = range(0, 32), range(32, 42)
    centres = transistors(cell, X0, LOAD, "pfet_lvt", 3.6, 0.5, columns, [(mirror, -1, True), (first, -1, True)])
    end = centres[-1] + 0.145
    bus(cell, centres, columns, "mirror", LOAD + 0.35, LOAD + 1.55, X0, 29.8)
    bus(cell, centres, columns, "out", LOAD + 0.35, LOAD + 1.55, 30.0, end)
    bus(cell, centres, columns, "first", LOAD + 2.05, LOAD + 3.25, X0, end)
    for net, row in (("mirror", 0.95), ("out", 0.95), ("first", 2.65)):
        drop(cell, net, LOAD + row)
    _, _, low, high = gate_bar(centres, 0.5, mirror, LOAD, 3.6, -1)
    for net in ("mirror", "first"):
        drop(cell, net, (low + high) / 2, "met1")

    for x, name in zip(centres, columns):
        if name == "vdd":
            rect(cell, "met1", x - 0.13, LOAD + 3.51, x + 0.13, LOAD + 4.44)
    ring(cell, 3.75, LOAD - 1.37, 38.72, LOAD + 4.44, "n")
    tap(cell, 3.75, LOAD + 3.94, 38.72, LOAD + 4.44, "n", metal=True)
    rect(cell, "met1", -0.5, LOAD + 3.94, 3.75, LOAD + 4.44)
    rect(cell, "nwell", 3.57, LOAD - 1.55, 38.9, LOAD + 4.62)

    strap(cell, "mirror", PAIR + 4.75, LOAD + 1.2)
    strap(cell, "out", 25.5, LOAD + 1.2)
    strap(cell, "first", 22.7, LOAD + 2.9)

    # GUARD RING
    ring(cell, 0.0, 0.0, WIDTH, HEIGHT, "p", metal=("bottom",))
    return cell


# TOP

def main(path):
    top = layout.create_cell("lunet_tia")
    half = opamp()
    base = 27.5  # op-amps above the resistor row
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(0.5, base)))
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DVector(-0.5, base)) * db.DTrans.M90))
    rect(top, "met1", -0.6, base, 0.6, base + 0.41)

    # FEEDBACK RESISTORS
    # Row D A B B A B A A B D, with A in the sum_p to fb_p string and B in the dummy string. Both strings
    # start and end on the top heads, and the end dummies D are tied to the ring.
    y0 = 5.0
    pitch = 2.41
    xs = [(index - 4.5) * pitch for index in range(10)]
    for x in xs:
        resistor(top, x, y0, 14.0, implants=False)
    resistor_implants(top, xs[0] - 0.705, y0, xs[-1] + 0.705, y0 + 18.16)
    ring(top, -13.01, y0 - 1.61, 13.01, y0 + 19.77, "p")
    for x in (xs[0], xs[-1]):
        outer = -12.8 if x < 0 else 12.8
        for low in (y0 + 0.3, y0 + 16.38):
            rect(top, "li", outer, low, x, low + 1.5)

    top_heads = (y0 + 16.13, y0 + 18.11)
    bottom_heads = (y0 + 0.05, y0 + 2.11)
    tracks = {"rf_p1": (1, 6), "rf_p3": (4, 7), "rf_n1": (3, 8), "rf_n3": (2, 5)}
    for row, (first, second) in enumerate(tracks.values()):
        low = y0 - 2.4 - 0.6 * row
        rect(top, "met2", xs[first] - 0.25, low, xs[second] + 0.25, low + 0.4)
        for index in (first, second):
            rect(top, "met1", xs[index] - 0.25, low, xs[index] + 0.25, bottom_heads[1])
            stack(top, xs[index] - 0.25, low, xs[index] + 0.25, low + 0.4, "met1", "met2")
    for first, second in ((2, 3), (6, 7)):
        rect(top, "met1", xs[first], top_heads[0] + 0.4, xs[second], top_heads[1] - 0.4)

    sum_track = (y0 + 20.6, y0 + 21.0)
    fb_track = (y0 + 21.4, y0 + 21.8)
    for sign, name in ((-1, "p"), (1, "n")):
        start, far = xs[4 if sign < 0 else 5], xs[1 if sign < 0 else 8]
        rect(top, "met2", sign * 1.45, sum_track[0], sign * 21.0, sum_track[1])
        rect(top, "met2", start, fb_track[0], sign * 25.0, fb_track[1])
        rect(top, "met2", start - 0.25, fb_track[0], start + 0.25, fb_track[1])
        for x, track in ((far, sum_track), (start, fb_track)):
            rect(top, "met1", x - 0.25, top_heads[0], x + 0.25, track[1])
            stack(top, x - 0.25, track[0], x + 0.25, track[1], "met1", "met2")

        # sum strap
        rect(top, "met3", sign * 1.45, sum_track[0], sign * 1.95, base + 0.5)
        stack(top, sign * 1.45, sum_track[0], sign * 1.95, sum_track[1], "met2", "met3")

        # FEEDBACK CAPACITOR
        inner = 15.1
        capacitor(top, -inner - 12.1 if sign < 0 else inner, y0 + 3.0, 12.1)
        rect(top, "met3", sign * 20.0, y0 + 15.0, sign * 21.0, sum_track[1])
        stack(top, sign * 20.0, sum_track[0], sign * 21.0, sum_track[1], "met2", "met3")
        stack(top, sign * 24.4, fb_track[0] - 0.1, sign * 25.0, fb_track[1] + 0.1, "met2", "met4")
        rect(top, "met4", sign * 24.4, y0 + 14.9, sign * 25.0, fb_track[1] + 0.1)

        # PORT LABELS
        label(top, "met2", f"fb_{name}", sign * 10.0, sum(fb_track) / 2)
        label(top, "met3", f"sum_{name}", sign * 1.7, base - 1.0)
        label(top, "met3", f"amp_{name}", sign * (0.5 + STRAPS["out"]), base + 40.0)
        label(top, "met2", f"ibn_{name}", sign * (0.5 + IBN), base + 40.0)

    # SUPPLIES
    rect(top, "met1", -0.3, y0 + 19.36, 0.3, base + 0.41)
    stack(top, -0.3, y0 + 19.36, 0.3, y0 + 19.77, "li", "met1")
    label(top, "met1", "vss", 0.0, y0 + 20.2)
    label(top, "met1", "vdd", 1.5, base + LOAD + 4.19)
    label(top, "met1", "vref", 0.2, base + PAIR - 0.335)

    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
