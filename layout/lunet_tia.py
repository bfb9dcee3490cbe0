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
ROW = 0.72  # second gate contact row beyond the first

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
    """One diffusion strip. columns holds the net of each source or drain; gates holds (fingers, side, bar, row)
    groups, side +1 contacting the gates above the strip and -1 below, bar joining them in poly, and row 1
    placing the contacts beyond those of row 0, so that these fingers can pass between another group's."""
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

    reach = {}
    for fingers, side, _, row in gates:
        for finger in fingers:
            reach[finger, side] = max(reach.get((finger, side), 0.13), 0.5 + ROW * row)
    for finger in range(len(columns) - 1):
        left = x0 + 0.29 + finger * pitch
        rect(cell, "poly", left, y0 - reach.get((finger, -1), 0.13), left + length, top + reach.get((finger, 1), 0.13))

    def band(side, near, far):
        return (top + near, top + far) if side > 0 else (y0 - far, y0 - near)

    for side in {side for _, side, _, _ in gates}:
        rows = max(row for _, other, _, row in gates if other == side)
        low, high = band(side, 0.15, 0.52 + ROW * rows)
        rect(cell, "npc", x0, low, x1, high)
    for fingers, side, bar, row in gates:
        shift = ROW * row
        bar_low, bar_high = band(side, 0.13 + shift, 0.5 + shift)
        cut_low, cut_high = band(side, 0.25 + shift, 0.42 + shift)
        metal_low, metal_high = band(side, 0.22 + shift, 0.45 + shift)
        lefts = [x0 + 0.29 + finger * pitch for finger in fingers]
        start, end = lefts[0], lefts[-1] + length
        if bar:
            rect(cell, "poly", start, bar_low, end, bar_high)
        for left in lefts:
            centre = left + length / 2
            for layer in ("licon", "mcon"):
                rect(cell, layer, centre - 0.085, cut_low, centre + 0.085, cut_high)

        # li only over runs of this group's own fingers, to keep it off the poly of the others
        runs = [[fingers[0]]]
        for finger in fingers[1:]:
            if finger == runs[-1][-1] + 1:
                runs[-1].append(finger)
            else:
                runs.append([finger])
        for run in runs:
            rect(cell, "li", x0 + 0.29 + run[0] * pitch, cut_low, x0 + 0.29 + run[-1] * pitch + length, cut_high)
        rect(cell, "met1", start, metal_low, end, metal_high)
    return centres


def gate_bar(centres, length, fingers, y0, width, side, row=0):
    """x span and met1 y span of a gate group drawn by transistors()."""
    pitch = length + 0.29
    start = centres[0] + 0.145 + fingers[0] * pitch
    end = centres[0] + 0.145 + fingers[-1] * pitch + length
    shift = ROW * row
    if side > 0:
        low, high = y0 + width + 0.22 + shift, y0 + width + 0.45 + shift
    else:
        low, high = y0 - 0.45 - shift, y0 - 0.22 - shift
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
# sum (inn) 1.2, tail 2.8, out 30.75 and first 34.5. The bias gates meet on met2 at 39.65.
# The pair and its load sit side by side, so the mirror and first buses run straight across both.

X0 = 4.5
WIDTH = 41.0
HEIGHT = 70.36
BIAS = 27.5  # bottom of the bias strips
PAIR = 46.9
LOAD = PAIR + 14.0
LOAD_X = 22.0
STRAPS = {"sum": 1.2, "tail": 2.8, "out": 30.75, "first": 34.5}
IBN = 39.65


def strap(cell, net, y1, y2):
    x = STRAPS[net]
    rect(cell, "met3", x - 0.25, y1, x + 0.25, y2)


def drop(cell, net, y, low="met2"):
    """Via stack from low up to met3 under a strap."""
    x, half = STRAPS[net], 0.2 if low == "met1" else 0.25
    stack(cell, x - 0.25, y - half, x + 0.25, y + half, low, "met3")


def units(pattern, nets):
    """Columns of a strip built from units of two fingers around a shared drain."""
    columns = [nets[""]]
    for unit in pattern:
        columns += [nets[unit], nets[""]]
    return columns


def opamp():
    cell = layout.create_cell("lunet_tia_opamp")

    # COMPENSATION
    capacitor(cell, 6.8, 1.7, 24.0)
    resistor(cell, STRAPS["first"], 14.0, 6.0)
    stack(cell, 34.25, 14.55, 34.75, 15.55, "met1", "met4")
    rect(cell, "met4", 30.5, 14.55, 34.75, 15.55)
    stack(cell, 34.25, 22.7, 34.75, 23.7, "met1", "met3")

    # BIAS MIRROR
    # xn1 and xn2 share the top gate bar, and xn0 keeps its own 4 um strip beside them
    tap(cell, 0.41, BIAS - 0.84, WIDTH - 0.41, BIAS - 0.34, "p", metal=True)
    rect(cell, "met1", -0.5, BIAS - 0.84, 0.41, BIAS - 0.34)
    strips = (
        (X0, 16.0, ["vss"] + ["tail", "vss"] * 8, "tail", 2.4),
        (27.0, 16.0, ["vss", "out"] * 3, "out", 27.0),
        (35.5, 4.0, ["vss", "ibn"], None, None),
    )
    bars = {}
    for x0, width, columns, net, start in strips:
        fingers = range(len(columns) - 1)
        centres = transistors(cell, x0, BIAS, "nfet", width, 1.0, columns, [(fingers, 1, True, 0)])
        if net:
            bus(cell, centres, columns, net, BIAS + 7.4, BIAS + 8.6, start, centres[-1] + 0.145)
            drop(cell, net, BIAS + 8.0)
        for x, name in zip(centres, columns):
            if name == "vss":
                rect(cell, "met1", x - 0.13, BIAS - 0.84, x + 0.13, BIAS + 0.09)
        left, _, low, high = gate_bar(centres, 1.0, fingers, BIAS, width, 1)
        bars[low, high] = min(left, bars.get((low, high), left))
        if columns[-1] == "ibn":
            rect(cell, "met1", centres[-1] - 0.13, BIAS + 0.09, centres[-1] + 0.13, high)
    for (low, high), left in bars.items():
        rect(cell, "met1", left, low, IBN + 0.25, high)
        stack(cell, IBN - 0.25, (low + high) / 2 - 0.25, IBN + 0.25, (low + high) / 2 + 0.25, "met1", "met2")
    rect(cell, "met2", IBN - 0.25, BIAS + 4.05, IBN + 0.25, BIAS + 16.6)

    # A p-tap strip between the bias and the pair keeps every n-diffusion within the 15 um of LU.2
    tap(cell, 0.41, PAIR - 2.2, WIDTH - 0.41, PAIR - 1.79, "p")

    # INPUT PAIR
    # ABBA units of two fingers around a shared drain, symmetric about the centre of the strip. Each
    # 20 um gate is contacted at both ends, inn on the inner rows and inp on the outer ones.
    pattern = "ABBA" * 3
    pair = units(pattern, {"": "tail", "A": "mirror", "B": "first"})
    inn = [finger for index, unit in enumerate(pattern) if unit == "A" for finger in (2 * index, 2 * index + 1)]
    inp = [finger for index, unit in enumerate(pattern) if unit == "B" for finger in (2 * index, 2 * index + 1)]
    gates = [(inn, side, False, 0) for side in (1, -1)] + [(inp, side, False, 1) for side in (1, -1)]
    pair_centres = transistors(cell, X0, PAIR, "nfet_lvt", 20.0, 0.35, pair, gates)
    bus(cell, pair_centres, pair, "tail", PAIR + 5.0, PAIR + 6.2, 2.4, pair_centres[-1] + 0.145)
    drop(cell, "tail", PAIR + 5.6)
    strap(cell, "tail", BIAS + 7.75, PAIR + 5.85)

    # inn rows drop to the sum strap, and inp rows meet outside the ring where the mirrored half joins them
    spans = []
    for side in (-1, 1):
        start, _, low, high = gate_bar(pair_centres, 0.35, inn, PAIR, 20.0, side)
        middle = (low + high) / 2
        rect(cell, "met1", STRAPS["sum"] - 0.25, low, start, high)
        drop(cell, "sum", middle, "met1")
        start, _, low, high = gate_bar(pair_centres, 0.35, inp, PAIR, 20.0, side, 1)
        rect(cell, "met1", -0.5, low, start, high)
        spans += [low, high]
    strap(cell, "sum", 0.0, middle + 0.2)
    rect(cell, "met1", -0.5, min(spans), -0.1, max(spans))

    # LOAD AND OUTPUT DEVICES
    # xp1 and xp2 in ABBA units, then the five xp3 fingers after the last shared source
    pattern = "ABBA" * 2
    load = units(pattern, {"": "vdd", "A": "mirror", "B": "first"}) + ["out", "vdd"] * 2 + ["out"]
    mirror, first = range(0, 16), range(16, 21)
    load_centres = transistors(cell, LOAD_X, LOAD, "pfet_lvt", 7.2, 0.5, load,
                               [(mirror, -1, True, 0), (first, -1, True, 0)])
    end = load_centres[-1] + 0.145
    centres, columns = pair_centres + load_centres, pair + load
    bus(cell, centres, columns, "mirror", LOAD + 0.5, LOAD + 1.7, X0, load_centres[len(mirror)])
    bus(cell, centres, columns, "first", LOAD + 2.9, LOAD + 4.1, X0, 37.0)
    bus(cell, load_centres, load, "out", LOAD + 5.3, LOAD + 6.5, 30.0, end)
    drop(cell, "first", LOAD + 3.5)
    drop(cell, "out", LOAD + 5.9)
    strap(cell, "first", 22.7, LOAD + 3.75)
    strap(cell, "out", 25.5, LOAD + 6.15)

    # gates up to their buses
    for fingers, x, bus_low in ((mirror, 23.3, LOAD + 0.5), (first, 36.5, LOAD + 2.9)):
        _, _, low, high = gate_bar(load_centres, 0.5, fingers, LOAD, 7.2, -1)
        middle = (low + high) / 2
        stack(cell, x - 0.25, middle - 0.2, x + 0.25, middle + 0.2, "met1", "met2")
        rect(cell, "met2", x - 0.25, middle, x + 0.25, bus_low + 0.6)

    # N-WELL AND VDD
    top = LOAD + 7.2
    for x, name in zip(load_centres, load):
        if name == "vdd":
            rect(cell, "met1", x - 0.13, top - 0.09, x + 0.13, top + 0.84)
    ring(cell, LOAD_X - 0.75, LOAD - 1.37, end + 0.75, top + 0.84, "n")
    tap(cell, LOAD_X - 0.75, top + 0.34, end + 0.75, top + 0.84, "n", metal=True)
    rect(cell, "met1", -0.5, top + 0.34, LOAD_X - 0.75, top + 0.84)
    rect(cell, "nwell", LOAD_X - 0.93, LOAD - 1.55, end + 0.93, top + 1.02)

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
        label(top, "met2", f"ibn_{name}", sign * (0.5 + IBN), base + BIAS + 10.0)

    # SUPPLIES
    rect(top, "met1", -0.3, y0 + 19.36, 0.3, base + 0.41)
    stack(top, -0.3, y0 + 19.36, 0.3, y0 + 19.77, "li", "met1")
    label(top, "met1", "vss", 0.0, y0 + 20.2)
    label(top, "met1", "vdd", 1.5, base + LOAD + 7.79)
    label(top, "met1", "vref", 0.2, base + PAIR + 10.0)

    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
