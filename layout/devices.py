import math

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
}

LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005

# diffusion strips and contacts
STRIP = 0.29
CONTACT = 0.17
CONTACT_PITCH = 0.34
MCON_PITCH = 0.36
GATE_CONTACT_GAP = 0.3

# metal stack, bottom to top, with the cut above each layer
STACK = ["li", "met1", "met2", "met3", "met4"]
CUTS = {
    "li": ("mcon", 0.17, 0.19),
    "met1": ("via", 0.15, 0.17),
    "met2": ("via2", 0.2, 0.2),
    "met3": ("via3", 0.2, 0.2),
}

# enclosure of the cut below and the cut above each layer
ENCLOSURE = {
    "li": (0.0, 0.08),
    "met1": (0.06, 0.085),
    "met2": (0.085, 0.085),
    "met3": (0.065, 0.09),
    "met4": (0.065, 0.0),
}
MIN_AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}

DEVICES = {
    "nfet_01v8": {"implant": "nsdm", "extra": []},
    "nfet_01v8_lvt": {"implant": "nsdm", "extra": [("lvtn", 0.18)]},
    "pfet_01v8": {"implant": "psdm", "extra": [("nwell", 0.18)]},
}


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    shape = db.DBox(x1, y1, x2, y2)
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(shape)
    return shape


def grow(shape, margin):
    return db.DBox(shape.left - margin, shape.bottom - margin, shape.right + margin, shape.top + margin)


def fill(cell, layer, shape):
    return box(cell, layer, shape.left, shape.bottom, shape.right, shape.top)


def cut_row(start, stop, size, pitch, margin):
    """centres of as many cuts as fit between start and stop, centred"""
    count = max(1, int((stop - start - 2 * margin - size) / pitch + 1e-9) + 1)
    first = snap((start + stop - (count - 1) * pitch) / 2)
    return [first + i * pitch for i in range(count)]


def square(cell, layer, x, y, size):
    return box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def mosfet(cell, device, x, y, w, l=0.15, fingers=1, gate="south"):
    """strips start at x, diffusion spans y to y + w; even strips are sources"""
    kind = DEVICES[device]
    length = (fingers + 1) * STRIP + fingers * l
    diff = box(cell, "diff", x, y, x + length, y + w)
    fill(cell, kind["implant"], grow(diff, 0.125))
    for layer, margin in kind["extra"]:
        fill(cell, layer, grow(diff, margin))

    # source and drain strips
    strips = []
    contacts = cut_row(y, y + w, CONTACT, CONTACT_PITCH, 0.06)
    mcons = cut_row(y, y + w, CONTACT, MCON_PITCH, 0.06)
    for i in range(fingers + 1):
        left = x + i * (STRIP + l)
        centre = left + STRIP / 2
        for cy in contacts:
            square(cell, "licon", centre, cy, CONTACT)
        li_bottom = min(y, contacts[0] - 0.165)
        li_top = max(y + w, contacts[-1] + 0.165)
        box(cell, "li", centre - 0.085, li_bottom, centre + 0.085, li_top)
        for cy in mcons:
            square(cell, "mcon", centre, cy, CONTACT)
        # short strips are stretched to the met1 area
        extra = max(0.0, (MIN_AREA["met1"] / 0.23 + 0.01 - w) / 2)
        strips.append(box(cell, "met1", centre - 0.115, y - extra, centre + 0.115, y + w + extra))

    # gates, poly bar and poly contacts on one side
    sign = -1 if gate == "south" else 1
    edge = y if gate == "south" else y + w
    far = y + w + 0.13 if gate == "south" else y - 0.13
    licon_near = edge + sign * GATE_CONTACT_GAP
    licon_far = licon_near + sign * CONTACT
    centres = [x + STRIP + l / 2 + i * (STRIP + l) for i in range(fingers)]
    for cx in centres:
        box(cell, "poly", cx - l / 2, far, cx + l / 2, licon_near)
        box(cell, "licon", cx - 0.085, licon_near, cx + 0.085, licon_far)
        box(cell, "mcon", cx - 0.085, licon_near, cx + 0.085, licon_far)
    left, right = centres[0] - 0.085, centres[-1] + 0.085
    box(cell, "poly", left - 0.08, licon_near - sign * 0.08, right + 0.08, licon_far + sign * 0.08)
    box(cell, "npc", left - 0.1, licon_near - sign * 0.1, right + 0.1, licon_far + sign * 0.1)
    box(cell, "li", left - 0.08, licon_near - sign * 0.08, right + 0.08, licon_far + sign * 0.08)
    pad = box(cell, "met1", left - 0.07, licon_near - sign * 0.06, right + 0.07, licon_far + sign * 0.06)

    return {"source": strips[0::2], "drain": strips[1::2], "gate": pad, "diff": diff}


def tap(cell, kind, x, y, length, height=0.34):
    """a horizontal p-tap ("p") or n-tap ("n") strip with its own contacts and met1"""
    strip = box(cell, "tap", x, y, x + length, y + height)
    fill(cell, "psdm" if kind == "p" else "nsdm", grow(strip, 0.125))
    if kind == "n":
        fill(cell, "nwell", grow(strip, 0.18))
    centre = y + height / 2
    for cx in cut_row(x, x + length, CONTACT, CONTACT_PITCH, 0.12):
        square(cell, "licon", cx, centre, CONTACT)
    box(cell, "li", x, y, x + length, y + height)
    for cx in cut_row(x, x + length, CONTACT, MCON_PITCH, 0.06):
        square(cell, "mcon", cx, centre, CONTACT)
    return box(cell, "met1", x, y, x + length, y + height)


def mim(cell, x, y, w, l):
    """cap_mim_m3_1 with its capm corner at x, y; top plate on met4, bottom plate on met3"""
    capm = box(cell, "capm", x, y, x + w, y + l)
    bottom = fill(cell, "met3", grow(capm, 0.14))
    for cx in cut_row(x, x + w, 0.2, 0.4, 0.14):
        for cy in cut_row(y, y + l, 0.2, 0.4, 0.14):
            square(cell, "via3", cx, cy, 0.2)
    top = fill(cell, "met4", grow(capm, -0.075))
    return {"top": top, "bottom": bottom, "capm": capm}


def via_stack(cell, x, y, bottom, top):
    """cuts centred on x, y from layer bottom up to layer top; returns the pad on each layer"""
    layers = STACK[STACK.index(bottom):STACK.index(top) + 1]
    pads = {}
    for i, layer in enumerate(layers):
        below, above = ENCLOSURE[layer]
        size = 0.0
        if i > 0:
            size = max(size, CUTS[layers[i - 1]][1] + 2 * below)
        if i < len(layers) - 1:
            size = max(size, CUTS[layer][1] + 2 * above)
        size = max(size, math.ceil(math.sqrt(MIN_AREA[layer]) / (2 * GRID)) * 2 * GRID + 2 * GRID)
        pads[layer] = square(cell, layer, x, y, size)
        if i < len(layers) - 1:
            name, cut, _ = CUTS[layer]
            square(cell, name, x, y, cut)
    return pads


def label(cell, text, shape, layer="met1"):
    """port text at the centre of a drawn shape"""
    index = cell.layout().layer(*LABELS[layer])
    cell.shapes(index).insert(db.DText(text, db.DTrans(shape.center().x, shape.center().y)))
