import sys

import klayout.db as db

from draw import bus, capacitor, gate_bar, pin, rect, resistor, resistor_implants, ring, stack, tap, transistors

# OP-AMP
# Local x = 0 is the edge that faces the mirror axis. Long nets run on met3 straps at fixed x:
# sum (inn) 1.2, tail 2.8, out 30.75 and first 34.5. The bias gates meet on met2 at 39.65.
# The pair and its load sit side by side, so the mirror and first buses run straight across both.

X0 = 4.5
WIDTH = 42.6
HEIGHT = 70.36
BIAS = 27.5  # bottom of the bias strips
PAIR = 46.9
LOAD = PAIR + 14.0
LOAD_X = 23.0
STRAPS = {"sum": 1.2, "tail": 2.8, "out": 30.75, "first": 34.5}
WIDE = {"tail": 1.8, "out": 1.0}  # straps that carry the tail and output currents, with eight and four via2
IBN = 39.65


def strap(cell, net, y1, y2):
    x, half = STRAPS[net], WIDE.get(net, 0.5) / 2
    rect(cell, "met3", x - half, y1, x + half, y2)


def drop(cell, net, y, low="met2"):
    """Via stack from low up to met3 under a strap."""
    x, half = STRAPS[net], WIDE.get(net, 0.5) / 2
    height = 0.2 if low == "met1" else min(half, 0.5)
    stack(cell, x - half, y - height, x + half, y + height, low, "met3")


def units(pattern, nets):
    """Columns of a strip built from units of two fingers around a shared drain."""
    columns = [nets[""]]
    for unit in pattern:
        columns += [nets[unit], nets[""]]
    return columns


def opamp(layout):
    cell = layout.create_cell("lunet_tia_opamp")

    # COMPENSATION
    capacitor(cell, 6.8, 1.7, 24.0)
    resistor(cell, STRAPS["first"], 14.0, 6.0)
    rect(cell, "met4", 30.5, 14.55, 32.6, 15.55)
    stack(cell, 32.2, 14.55, 32.6, 15.55, "met3", "met4")
    rect(cell, "met3", 32.2, 14.55, 34.75, 15.55)
    stack(cell, 34.25, 14.55, 34.75, 15.55, "met1", "met3")
    stack(cell, 34.25, 22.7, 34.75, 23.7, "met1", "met3")

    # BIAS MIRROR
    # xn1 and xn2 share one strip and its gate bar, and xn0 keeps its own 4 um strip beside them.
    # Their sources return on a met1 and met2 rail over the tap strip, which the level above joins.
    tap(cell, 0.41, BIAS - 0.84, WIDTH - 0.41, BIAS - 0.34, "p", metal=True)
    rect(cell, "met1", -0.5, BIAS - 1.34, WIDTH - 0.41, BIAS - 0.34)
    stack(cell, -0.5, BIAS - 1.34, WIDTH - 0.41, BIAS - 0.34, "met1", "met2")
    strips = (
        (X0, 16.0, ["vss"] + ["tail", "vss"] * 8 + ["out", "vss"] * 2 + ["out"], {"tail": 1.85, "out": 26.3}),
        (35.5, 4.0, ["vss", "ibn"], {}),
    )
    bars = {}
    for x0, width, columns, buses in strips:
        fingers = range(len(columns) - 1)
        centres = transistors(cell, x0, BIAS, "nfet", width, 1.0, columns, [(fingers, 1, True, 0)], dummies=1)
        for net, start in buses.items():
            last = max(x for x, name in zip(centres, columns) if name == net)
            bus(cell, centres, columns, net, BIAS + 7.4, BIAS + 8.6, start, last + 0.145)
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
    pair_centres = transistors(cell, X0, PAIR, "nfet_lvt", 20.0, 0.35, pair, gates, dummies=1)
    bus(cell, pair_centres, pair, "tail", PAIR + 5.0, PAIR + 6.2, 1.85, pair_centres[-1] + 0.145)
    drop(cell, "tail", PAIR + 5.6)
    strap(cell, "tail", BIAS + 7.5, PAIR + 6.1)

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
                               [(mirror, -1, True, 0), (first, -1, True, 0)], dummies=-1)
    end = load_centres[-1] + 0.145
    outer = 0.79  # dummy finger beyond each end
    centres, columns = pair_centres + load_centres, pair + load
    bus(cell, centres, columns, "mirror", LOAD + 0.5, LOAD + 1.7, X0, load_centres[len(mirror)])
    bus(cell, centres, columns, "first", LOAD + 2.9, LOAD + 4.1, X0, 37.9)
    bus(cell, load_centres, load, "out", LOAD + 5.3, LOAD + 6.5, 30.0, end)
    drop(cell, "first", LOAD + 3.5)
    drop(cell, "out", LOAD + 5.9)
    strap(cell, "first", 22.7, LOAD + 3.75)
    strap(cell, "out", 25.5, LOAD + 6.4)

    # gates up to their buses
    for fingers, x, bus_low in ((mirror, 24.2, LOAD + 0.5), (first, 37.4, LOAD + 2.9)):
        _, _, low, high = gate_bar(load_centres, 0.5, fingers, LOAD, 7.2, -1)
        middle = (low + high) / 2
        stack(cell, x - 0.25, middle - 0.2, x + 0.25, middle + 0.2, "met1", "met2")
        rect(cell, "met2", x - 0.25, middle, x + 0.25, bus_low + 0.6)

    # N-WELL AND VDD
    top = LOAD + 7.2
    for x, name in zip(load_centres, load):
        if name == "vdd":
            rect(cell, "met1", x - 0.13, top - 0.09, x + 0.13, top + 0.84)
    left, right = LOAD_X - outer - 0.75, end + outer + 0.75
    ring(cell, left, LOAD - 1.37, right, top + 0.84, "n")
    tap(cell, left, top + 0.34, right, top + 0.84, "n", metal=True)
    rect(cell, "nwell", left - 0.18, LOAD - 1.55, right + 0.18, top + 1.02)

    # vdd rail on met1 and met2 over the tap strip, out to the axis
    rect(cell, "met1", -0.5, top + 0.34, right, top + 1.6)
    stack(cell, -0.5, top + 0.34, right, top + 1.6, "met1", "met2")

    # GUARD RING
    ring(cell, 0.0, 0.0, WIDTH, HEIGHT, "p", metal=("bottom",))
    return cell


# TOP

def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lunet_tia")
    half = opamp(layout)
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
        # top plate down to met3 within 2 um of the capacitor, then up to the fb track
        rect(top, "met4", sign * 24.4, y0 + 14.9, sign * 25.0, y0 + 16.9)
        stack(top, sign * 24.4, y0 + 16.5, sign * 25.0, y0 + 16.9, "met3", "met4")
        rect(top, "met3", sign * 24.4, y0 + 16.5, sign * 25.0, fb_track[1] + 0.1)
        stack(top, sign * 24.4, fb_track[0] - 0.1, sign * 25.0, fb_track[1] + 0.1, "met2", "met3")

        # PORT LABELS
        pin(top, "met2", f"fb_{name}", sign * 9.5, fb_track[0], sign * 10.5, fb_track[1])
        pin(top, "met3", f"sum_{name}", sign * 1.45, base - 1.5, sign * 1.95, base - 0.5)
        out = sign * (0.5 + STRAPS["out"])
        pin(top, "met3", f"amp_{name}", out - 0.25, base + 39.5, out + 0.25, base + 40.5)
        ibn = sign * (0.5 + IBN)
        pin(top, "met2", f"ibn_{name}", ibn - 0.25, base + BIAS + 9.5, ibn + 0.25, base + BIAS + 10.5)

    # SUPPLIES
    # The supply current leaves on the met2 rails of the op-amps, pinned at the axis and at each
    # outer end. The strap on the axis only ties the resistor ring to the op-amp rings.
    rect(top, "met1", -0.3, y0 + 19.36, 0.3, base + 0.41)
    stack(top, -0.3, y0 + 19.36, 0.3, y0 + 19.77, "li", "met1")
    vss = (base + BIAS - 1.34, base + BIAS - 0.34)
    vdd = (base + LOAD + 7.54, base + LOAD + 8.8)
    for x1, x2 in ((-0.4, 0.4), (-42.6, -41.6), (41.6, 42.6)):
        pin(top, "met2", "vss", x1, vss[0], x2, vss[1])
    for x1, x2 in ((-0.4, 0.4), (-41.8, -40.8), (40.8, 41.8)):
        pin(top, "met2", "vdd", x1, vdd[0], x2, vdd[1])
    stack(top, -0.4, base + PAIR + 9.6, 0.4, base + PAIR + 10.4, "met1", "met2")
    pin(top, "met2", "vref", -0.4, base + PAIR + 9.6, 0.4, base + PAIR + 10.4)

    layout.write(path)


def alone(path):
    """The op-amp as its own cell, with the ports of lunet_opamp, for the block benches."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lunet_opamp")
    top.insert(db.DCellInstArray(opamp(layout).cell_index(), db.DTrans()))
    stack(top, -0.5, PAIR + 9.6, -0.1, PAIR + 10.4, "met1", "met2")
    pin(top, "met2", "inp", -0.5, PAIR + 9.6, -0.1, PAIR + 10.4)
    pin(top, "met3", "inn", STRAPS["sum"] - 0.25, 0.0, STRAPS["sum"] + 0.25, 1.0)
    pin(top, "met3", "out", STRAPS["out"] - 0.25, 39.5, STRAPS["out"] + 0.25, 40.5)
    pin(top, "met2", "ibn", IBN - 0.25, BIAS + 9.5, IBN + 0.25, BIAS + 10.5)
    pin(top, "met2", "vss", 41.1, BIAS - 1.34, 42.1, BIAS - 0.34)
    pin(top, "met2", "vdd", 40.3, LOAD + 7.54, 41.3, LOAD + 8.8)
    layout.write(path)


if __name__ == "__main__":
    alone(sys.argv[1]) if sys.argv[2:] == ["opamp"] else main(sys.argv[1])
