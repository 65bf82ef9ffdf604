import sys

import klayout.db as db

import devices as dev

GAP = 0.5
TRACK = 0.3
PITCH = 0.55
TRUNK = 0.4
RAIL = 0.6
LEFT = 1.3

# rows: nfets hang from N_TOP with gates north, pfets stand on P_ROW with gates south
N_TOP = 6.9
N_BOTTOM = N_TOP - 6
P_ROW = 11.4
P_TOP = P_ROW + 8
TOP = P_TOP + 0.37 + 0.34 + 0.18

# met2 levels of each band, in the order they are filled
LEVELS = {
    "n": [round(N_TOP - 0.3 - PITCH * i, 3) for i in range(8)],
    "n_gate": [7.8, 8.35, 8.9],
    "p_gate": [10.55, 10.0, 9.45],
    "p": [round(P_ROW + 0.45 + PITCH * i, 3) for i in range(13)],
}

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("bias")

pins = {band: {} for band in LEVELS}


def length(fingers, l):
    return fingers * (dev.STRIP + l) + dev.STRIP


def pin(band, net, shape):
    pins[band].setdefault(net, []).append(shape)


def device(row, kind, x, w, l, nets, gate):
    """strip nets left to right (None for a strip drawn by the neighbour); returns the next free x"""
    fingers = len(nets) - 1
    if row == "n":
        shapes = dev.mosfet(cell, kind, x, N_TOP - w, w, l, fingers, "north")
    else:
        shapes = dev.mosfet(cell, kind, x, P_ROW, w, l, fingers, "south")
    strips = sorted(shapes["source"] + shapes["drain"], key=lambda strip: strip.left)
    for net, strip in zip(nets, strips):
        if net == "vss":
            dev.box(cell, "met1", strip.left, RAIL - 0.1, strip.right, strip.bottom + 0.1)
        elif net == "vdd":
            dev.box(cell, "met1", strip.left, strip.top - 0.1, strip.right, TOP - RAIL + 0.1)
        elif net:
            pin(row, net, strip)
    pin(row + "_gate", gate, shapes["gate"])
    return x + length(fingers, l)


# nfet row, left to right
x = LEFT
x = device("n", "nfet_01v8", x, 4, 0.15, ["iref", "irefd"], "pdb") + GAP
x = device("n", "nfet_01v8", x, 0.42, 0.5, ["irefd", "vss", "vbn"], "pd") + GAP
x = device("n", "nfet_01v8", x, 0.42, 0.5, ["pdb", "vss", "vbnc"], "pd") - dev.STRIP
x = device("n", "nfet_01v8", x, 0.42, 1.2, [None, "vss"], "vbnc") + GAP
x = device("n", "nfet_01v8", x, 2.5, 1, ["vbp", "vss", "irefd"], "irefd") + GAP
x = device("n", "nfet_01v8", x, 2.5, 1, ["vss", "vbpc"], "irefd") + GAP

# tail reference beside the replica tail, the cascode sharing its drain strip
tail_x = x
x = device("n", "nfet_01v8", x, 5, 0.5, ["vbn", None], "vbnc") - dev.STRIP
x = device("n", "nfet_01v8", x, 5, 0.6, [None, "vss"] + ["rtail", "vss"] * 5, "vbn") + GAP

# replica cascode, sink cascode and sink
x = device("n", "nfet_01v8", x, 5, 0.5, ["rfold", "rtail"] * 5 + ["rfold"], "vbnc") + GAP
x = device("n", "nfet_01v8", x, 3, 0.5, ["rsink", "vbcm"] * 3 + ["rsink"], "vbnc") + GAP
x = device("n", "nfet_01v8", x, 6, 2, ["vss", "rsink"] * 3 + ["vss"], "vbcm")
WIDTH = round(x + 0.7, 2)

# pfet row: power-down, vbpc diode, folding-source reference and cascode
x = LEFT
x = device("p", "pfet_01v8", x, 0.84, 0.5, ["pdb", "vdd"], "pd") + GAP
x = device("p", "pfet_01v8", x, 0.84, 0.5, ["vbp", "vdd", "vbpc"], "pdb") + GAP
x = device("p", "pfet_01v8", x, 1.85, 1, ["vbpc", "vdd"], "vbpc") + GAP
x = device("p", "pfet_01v8", x, 4, 0.35, ["vbp", "prefc"], "vbpc") + GAP

# vbp mirror above the tail reference: reference and tail source share a source strip, the
# replica's 18 units beside them
x = max(x, tail_x)
x = device("p", "pfet_01v8", x, 8, 0.6, ["vbn", "vdd", "prefc"], "vbp") + GAP
x = device("p", "pfet_01v8", x, 8, 0.6, ["vbnc"] + ["vdd", "rfold"] * 9 + ["vdd"], "vbp") + GAP
x = device("p", "pfet_01v8", x, 8, 0.35, ["rfold", "vbcm"] * 5 + ["rfold"], "vbpc")

# implants over each row, because the gaps between devices would leave slivers
dev.box(cell, "nsdm", LEFT - 0.125, N_BOTTOM - 0.125, WIDTH - 0.7 + 0.125, N_TOP + 0.125)
dev.box(cell, "psdm", LEFT - 0.125, P_ROW - 0.125, x + 0.125, P_TOP + 0.125)

# vertical trunks on met3, the five outputs running on to the top edge
TRUNKS = {"pd": 0.6, "pdb": 2.3, "irefd": 10.95, "vbn": 13.9, "vbnc": 16.6, "vbp": 20.0,
          "vbpc": 22.0, "rfold": 31.0, "vbcm": 38.6}
OUTPUTS = ["vbn", "vbnc", "vbp", "vbpc", "vbcm"]


def spans(band):
    """x extent of each net's track in a band, trunk included"""
    result = {}
    for net, shapes in pins[band].items():
        xs = [shape.center().x for shape in shapes]
        if net in TRUNKS:
            xs.append(TRUNKS[net])
        elif len(xs) < 2:
            continue
        result[net] = (min(xs) - 0.3, max(xs) + 0.3)
    return result


# each track on the first level of its band that is free over its length
levels = {}
for band, ys in LEVELS.items():
    taken = {y: [] for y in ys}
    for net, (left, right) in sorted(spans(band).items(), key=lambda item: item[1][0]):
        y = next(y for y in ys if all(right + 0.4 < a or left > b + 0.4 for a, b in taken[y]))
        taken[y].append((left, right))
        levels[(band, net)] = y
        dev.box(cell, "met2", left, y - TRACK / 2, right, y + TRACK / 2)
        for shape in pins[band][net]:
            centre = shape.center()
            dev.box(cell, "met1", centre.x - 0.13, min(centre.y, y - 0.25), centre.x + 0.13, max(centre.y, y + 0.25))
            dev.square(cell, "via", centre.x, y, 0.15)

for net, x in TRUNKS.items():
    ys = [y for (band, name), y in levels.items() if name == net]
    top = TOP if net in OUTPUTS else max(ys) + 0.3
    bottom = 0.1 if net == "pd" else min(ys) - 0.3
    dev.box(cell, "met3", x - TRUNK / 2, bottom, x + TRUNK / 2, top)
    for y in ys:
        dev.square(cell, "via2", x, y, 0.2)

# rails, taps and the well
vss = dev.box(cell, "met1", 0, 0, WIDTH, RAIL)
vdd = dev.box(cell, "met1", 0, TOP - RAIL, WIDTH, TOP)
dev.tap(cell, "p", 0.3, 0.15, WIDTH - 0.6)
dev.tap(cell, "n", 0.3, TOP - 0.52, WIDTH - 0.6)
dev.box(cell, "nwell", 0, P_ROW - 1.0, WIDTH, TOP)

# iref and pd leave through the bottom edge on met2, below the lowest nfet track
iref_strip = pins["n"]["iref"][0]
centre = iref_strip.center().x
dev.box(cell, "met1", centre - 0.13, 0.85, centre + 0.13, iref_strip.bottom + 0.1)
dev.square(cell, "via", centre, 1.1, 0.15)
iref = dev.box(cell, "met2", centre - 0.2, 0, centre + 0.2, 1.35)
dev.square(cell, "via2", TRUNKS["pd"], 0.35, 0.2)
pd = dev.box(cell, "met2", TRUNKS["pd"] - 0.2, 0, TRUNKS["pd"] + 0.2, 0.6)

# ports
dev.label(cell, "vss", vss, "met1")
dev.label(cell, "vdd", vdd, "met1")
dev.label(cell, "iref", iref, "met2")
dev.label(cell, "pd", pd, "met2")
for net in OUTPUTS:
    x = TRUNKS[net]
    dev.label(cell, net, dev.box(cell, "met3", x - TRUNK / 2, TOP - 1.0, x + TRUNK / 2, TOP), "met3")

layout.write(sys.argv[1])
