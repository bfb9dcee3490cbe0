import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "polyres": (66, 13),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "dnwell": (64, 18),
}
PINS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.2)}
METALS = ["li", "met1", "met2", "met3", "met4"]
VIAS = ["mcon", "via1", "via2", "via3"]
HEAD = 2.08  # poly beyond the resistor body at each end, under the 2 um contact slots
ROW = 0.72  # second gate contact row beyond the first

def grid(value):
    return round(value * 200) / 200


def rect(cell, layer, x1, y1, x2, y2):
    box = db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(box)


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


def pin(cell, layer, text, x1, y1, x2, y2):
    """Port as a pin shape with its text on the metal's pin datatype, the only form from which Magic
    makes a port."""
    rect(cell, layer, x1, y1, x2, y2)
    box = db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
    index = cell.layout().layer(*PINS[layer])
    cell.shapes(index).insert(box)
    cell.shapes(index).insert(db.DText(text, db.DTrans(grid(box.center().x), grid(box.center().y))))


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
    tap(cell, x1, y1 + width, x1 + width, y2 - width, kind, "left" in metal)
    tap(cell, x2 - width, y1 + width, x2, y2 - width, kind, "right" in metal)


def transistors(cell, x0, y0, model, width, length, columns, gates, dummies=0):
    """One diffusion strip. columns holds the net of each source or drain; gates holds (fingers, side, bar, row)
    groups, side +1 contacting the gates above the strip and -1 below, bar joining them in poly, and row 1
    placing the contacts beyond those of row 0, so that these fingers can pass between another group's.
    dummies = +1 or -1 adds a dummy finger one pitch beyond each end, its gate contacted on that side and
    tied with its outer column to the end column, so LVS drops it as shorted."""
    pitch = length + 0.29
    if dummies:
        ends = [columns[0]] + columns + [columns[-1]]
        shifted = [([finger + 1 for finger in fingers], side, bar, row) for fingers, side, bar, row in gates]
        centres = transistors(cell, x0 - pitch, y0, model, width, length, ends, shifted)
        top = y0 + width
        for outer, inner in ((centres[0], centres[1]), (centres[-1], centres[-2])):
            rect(cell, "met1", outer, (y0 + top) / 2 - 0.15, inner, (y0 + top) / 2 + 0.15)
            finger = min(outer, inner) + 0.145
            if dummies > 0:
                pad, cut, strap = (top + 0.13, top + 0.5), (top + 0.25, top + 0.42), (top - 0.04, top + 0.5)
            else:
                pad, cut, strap = (y0 - 0.5, y0 - 0.13), (y0 - 0.42, y0 - 0.25), (y0 - 0.5, y0 + 0.04)
            reach = (finger, finger + length)
            rect(cell, "poly", min(outer - 0.165, reach[0]), pad[0], max(outer + 0.165, reach[1]), pad[1])
            rect(cell, "licon", outer - 0.085, cut[0], outer + 0.085, cut[1])
            rect(cell, "li", outer - 0.085, strap[0], outer + 0.085, strap[1])
            rect(cell, "npc", outer - 0.185, cut[0] - 0.1, outer + 0.185, cut[1] + 0.1)
        return centres[1:-1]

    top = y0 + width
    x1 = x0 + (len(columns) - 1) * pitch + 0.29
    rect(cell, "diff", x0, y0, x1, top)
    rect(cell, "psdm" if model.startswith("p") else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, top + 0.125)
    if model.endswith("lvt"):
        rect(cell, "lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, top + 0.18)

    # a strip under 0.47 um holds one mcon a column, which met1 must then enclose by 0.06 across
    centres = [x0 + 0.145 + index * pitch for index in range(len(columns))]
    metal = 0.145 if width < 0.47 else 0.13
    for x in centres:
        cuts(cell, "licon", x - 0.085, y0 + 0.12, x + 0.085, top - 0.12)
        rect(cell, "li", x - 0.085, y0 + 0.04, x + 0.085, top - 0.04)
        cuts(cell, "mcon", x - 0.085, y0 + 0.15, x + 0.085, top - 0.15)
        rect(cell, "met1", x - metal, y0 + 0.09, x + metal, top - 0.09)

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

        # fingers narrower than a contact get poly, li and met1 widened round it
        def spread(left, right, margin):
            return min(left, left + length / 2 - 0.085 - margin), max(right, right - length / 2 + 0.085 + margin)

        if bar:
            poly_left, poly_right = spread(start, end, 0.05)
            rect(cell, "poly", poly_left, bar_low, poly_right, bar_high)
        for left in lefts:
            centre = left + length / 2
            if not bar and length < 0.27:
                rect(cell, "poly", centre - 0.135, bar_low, centre + 0.135, bar_high)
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
            li_left, li_right = spread(x0 + 0.29 + run[0] * pitch, x0 + 0.29 + run[-1] * pitch + length, 0.08)
            rect(cell, "li", li_left, cut_low, li_right, cut_high)
        metal_left, metal_right = spread(start, end, 0.06)
        rect(cell, "met1", metal_left, metal_low, metal_right, metal_high)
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
        for offset in ((-0.355, 0.355) if width > 1 else (0.0,)):  # 1.41 um takes two slots, 0.35 um one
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
