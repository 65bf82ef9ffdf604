import sys

import klayout.db as db

import devices as dev

WIDTH = 50.0
AXIS = WIDTH / 2
TAP_GAP = 0.8
SHARED_GAP = 1.5
TRACK = 0.5
TRUNK = 0.6

# short folding sources and tail for a low vdsat, the drain areas as before
SOURCE_L = 0.6
TAIL_L = 0.6

# row bottoms, from the capacitors up
MIM_ROW = 0.64
P4_TAP = 19.6
SINK_LOW = P4_TAP + 0.34 + TAP_GAP
SINK_HIGH = SINK_LOW + 6 + SHARED_GAP
P3_TAP = SINK_HIGH + 6 + TAP_GAP
NCASC_ROW = P3_TAP + 0.34 + 0.6
P2_TAP = NCASC_ROW + 3 + 0.87
TAIL_LOW = P2_TAP + 0.34 + TAP_GAP
TAIL_HIGH = TAIL_LOW + 5 + SHARED_GAP
P1_TAP = TAIL_HIGH + 5 + TAP_GAP
PAIR_ROW = P1_TAP + 0.34 + TAP_GAP
WELL_BOTTOM = PAIR_ROW + 7.5 + 1.27
PCASC_ROW = WELL_BOTTOM + 0.8
N2_TAP = PCASC_ROW + 8 + 0.6
SOURCE_LOW = N2_TAP + 0.34 + TAP_GAP
SOURCE_HIGH = SOURCE_LOW + 8 + SHARED_GAP
N1_TAP = SOURCE_HIGH + 8 + TAP_GAP

# trunk x on met3, mirrored about the axis
TRUNKS = {"foldp": AXIS - 2.5, "foldn": AXIS + 2.5, "sinkp": AXIS - 4, "sinkn": AXIS + 4,
          "outp": AXIS - 8, "outn": AXIS + 8, "tail": AXIS}

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("ota")

tracks = {}


def length(fingers, l):
    return fingers * (dev.STRIP + l) + dev.STRIP


def track(row, net, y):
    tracks[(row, net)] = [y, []]


def attach(row, net, strip):
    """via1 from a strip to the row's met2 track of its net"""
    if (row, net) not in tracks:
        return
    y, reach = tracks[(row, net)]
    x = strip.center().x
    dev.box(cell, "met1", x - 0.13, y - 0.25, x + 0.13, y + 0.25)
    dev.box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    reach.append(x)


def rail_row(row, device, x, y, w, l, fingers, gate, drains, tap):
    """main device between two dummies, with both dummies and every source strip on the rail"""
    tap_side = "north" if gate == "south" else "south"
    if tap_side == "north":
        edge, reach = y + w - 0.1, tap.bottom
    else:
        edge, reach = y + 0.1, tap.top
    main = dev.mosfet(cell, device, x + dev.STRIP + l, y, w, l, fingers, gate)
    dummies = []
    for offset in (x, x + length(fingers + 1, l) - dev.STRIP):
        dummy = dev.mosfet(cell, device, offset, y, w, l, 1, tap_side)
        dev.box(cell, "met1", dummy["source"][0].left, edge, dummy["drain"][0].right, reach)
        dummies.append(dummy)
    for strip in main["source"]:
        dev.box(cell, "met1", strip.left, edge, strip.right, reach)
    for index, strip in enumerate(main["drain"]):
        attach(row, drains[index % len(drains)], strip)
    return main, dummies


def cascode(row, device, w, l, fingers, gate, y, nets):
    """one device each side of the axis, left one first"""
    pads = []
    for side, (source, drain) in enumerate(nets):
        x = AXIS - 0.5 - length(fingers, l) if side == 0 else AXIS + 0.5
        shapes = dev.mosfet(cell, device, x, y, w, l, fingers, gate)
        for strip in shapes["source"]:
            attach(row, source, strip)
        for strip in shapes["drain"]:
            attach(row, drain, strip)
        pads.append(shapes["gate"])
    return pads


def gate_bar(lower, upper):
    """one met1 bar over the facing gate pads of two rows"""
    return dev.box(cell, "met1", min(lower.left, upper.left), lower.bottom,
                   max(lower.right, upper.right), upper.top)


# taps
ptaps = [dev.tap(cell, "p", 0.3, y, WIDTH - 0.6) for y in (P4_TAP, P3_TAP, P2_TAP, P1_TAP)]
ntaps = [dev.tap(cell, "n", 0.3, y, WIDTH - 0.6) for y in (N2_TAP, N1_TAP)]
dev.box(cell, "nwell", 0.0, WELL_BOTTOM, WIDTH, N1_TAP + 0.52)

# met2 tracks, centre y of each
for row, y in (("source_high", SOURCE_HIGH), ("source_low", SOURCE_LOW)):
    track(row, "foldp", y + 3)
    track(row, "foldn", y + 5)
for net, y in (("foldp", 5.5), ("outp", 2.5), ("foldn", 5.5), ("outn", 2.5)):
    track("pcasc", net, PCASC_ROW + y)
track("pair", "tail", PAIR_ROW + 1.5)
track("pair", "foldp", PAIR_ROW + 4)
track("pair", "foldn", PAIR_ROW + 5.5)
track("tail_high", "tail", TAIL_HIGH + 2.5)
track("tail_low", "tail", TAIL_LOW + 2.5)
for net, y in (("outp", 2.2), ("sinkp", 0.8), ("outn", 2.2), ("sinkn", 0.8)):
    track("ncasc", net, NCASC_ROW + y)
for row, y in (("sink_high", SINK_HIGH), ("sink_low", SINK_LOW)):
    track(row, "sinkp", y + 2)
    track(row, "sinkn", y + 4)

# folding sources, interdigitated with the order swapped between rows
source_x = AXIS - length(38, SOURCE_L) / 2
high, high_dummies = rail_row("source_high", "pfet_01v8", source_x, SOURCE_HIGH, 8, SOURCE_L, 36, "south",
                              ["foldp", "foldn"], ntaps[1])
low, _ = rail_row("source_low", "pfet_01v8", source_x, SOURCE_LOW, 8, SOURCE_L, 36, "north",
                  ["foldn", "foldp"], ntaps[0])
vbp = gate_bar(low["gate"], high["gate"])
for side in (0, 1):
    outer = high_dummies[side]["source" if side == 0 else "drain"][0]
    dev.box(cell, "met1", outer.left, SOURCE_LOW + 1, outer.right, SOURCE_HIGH + 1)

# pmos cascodes
pads = cascode("pcasc", "pfet_01v8", 8, 0.35, 20, "south", PCASC_ROW, [("foldp", "outp"), ("foldn", "outn")])
vbpc = dev.box(cell, "met1", pads[0].left, pads[0].bottom, pads[1].right, pads[1].top)

# input pair, ABBAABBA in two-finger units, inp gates south and inn gates north
x = AXIS - length(16, 0.3) / 2
pair_left, pair_right = x, x + length(16, 0.3)
inp_pads, inn_pads = [], []
for fingers, gate, drain in ((2, "south", "foldn"), (4, "north", "foldp"), (4, "south", "foldn"),
                             (4, "north", "foldp"), (2, "south", "foldn")):
    shapes = dev.mosfet(cell, "nfet_01v8_lvt", x, PAIR_ROW, 7.5, 0.3, fingers, gate)
    for strip in shapes["source"]:
        attach("pair", "tail", strip)
    for strip in shapes["drain"]:
        attach("pair", drain, strip)
    (inp_pads if gate == "south" else inn_pads).append(shapes["gate"])
    x += fingers * (dev.STRIP + 0.3)
inp = dev.box(cell, "met1", inp_pads[0].left, inp_pads[0].bottom, inp_pads[-1].right, inp_pads[0].top)
inn = dev.box(cell, "met1", inn_pads[0].left, inn_pads[0].bottom, inn_pads[-1].right, inn_pads[0].top)

# pair dummies on their own diffusion, tied to vss
for x in (pair_left - 0.3 - length(1, 0.3), pair_right + 0.3):
    dummy = dev.mosfet(cell, "nfet_01v8_lvt", x, PAIR_ROW, 7.5, 0.3, 1, "south")
    dev.box(cell, "met1", dummy["source"][0].left, ptaps[3].bottom, dummy["drain"][0].right, PAIR_ROW + 0.1)

# one implant over the pair and its dummies, because the 0.3 um gaps leave nsdm slivers
dev.box(cell, "nsdm", pair_left - 0.3 - length(1, 0.3) - 0.125, PAIR_ROW - 0.125,
        pair_right + 0.3 + length(1, 0.3) + 0.125, PAIR_ROW + 7.625)

# tail
tail_x = AXIS - length(22, TAIL_L) / 2
high, _ = rail_row("tail_high", "nfet_01v8", tail_x, TAIL_HIGH, 5, TAIL_L, 20, "south", ["tail"], ptaps[3])
low, _ = rail_row("tail_low", "nfet_01v8", tail_x, TAIL_LOW, 5, TAIL_L, 20, "north", ["tail"], ptaps[2])
vbn = gate_bar(low["gate"], high["gate"])

# nmos cascodes
pads = cascode("ncasc", "nfet_01v8", 3, 0.5, 12, "north", NCASC_ROW, [("sinkp", "outp"), ("sinkn", "outn")])
vbnc = dev.box(cell, "met1", pads[0].left, pads[0].bottom, pads[1].right, pads[1].top)

# sinks, interdigitated with the order swapped between rows
sink_x = AXIS - length(14, 2) / 2
high, _ = rail_row("sink_high", "nfet_01v8", sink_x, SINK_HIGH, 6, 2, 12, "south", ["sinkp", "sinkn"], ptaps[1])
low, _ = rail_row("sink_low", "nfet_01v8", sink_x, SINK_LOW, 6, 2, 12, "north", ["sinkn", "sinkp"], ptaps[0])
cmc = gate_bar(low["gate"], high["gate"])

# rails joined at both edges
for left in (0.3, WIDTH - 0.8):
    dev.box(cell, "met1", left, ptaps[0].bottom, left + 0.5, ptaps[3].top)

# output capacitors, outp on the left two columns, outn on the right, one vss plate
size, space = 8.51, 0.84
first = AXIS - (4 * size + 3 * space) / 2
tops = {}
for column in range(4):
    for level in range(2):
        unit = dev.mim(cell, first + column * (size + space), MIM_ROW + level * (size + space), size, size)
        net = "outp" if column < 2 else "outn"
        tops.setdefault(net, []).append(unit["top"])
for net, units in tops.items():
    dev.box(cell, "met4", min(u.left for u in units), min(u.bottom for u in units),
            max(u.right for u in units), max(u.top for u in units))
plate_top = P4_TAP - 0.35
plate = dev.box(cell, "met3", first - 0.14, MIM_ROW - 0.14, first + 4 * size + 3 * space + 0.14, plate_top)

# plate down to the bottom tap, via2 kept 0.35 off the capm
via2_y = plate_top - 0.265
via1_y = P4_TAP + 0.17
x = plate.left + 0.5
while x < plate.right - 0.4:
    dev.box(cell, "via2", x - 0.1, via2_y - 0.1, x + 0.1, via2_y + 0.1)
    dev.box(cell, "met2", x - 0.2, via2_y - 0.2, x + 0.2, via1_y + 0.17)
    dev.box(cell, "via", x - 0.075, via1_y - 0.075, x + 0.075, via1_y + 0.075)
    x += 2.0

# met2 tracks out to their trunks
for (row, net), (y, reach) in tracks.items():
    xs = reach + ([TRUNKS[net]] if net in TRUNKS else [])
    dev.box(cell, "met2", min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)

# met3 trunks with via2 on each track of their net
trunks = {}
for net, x in TRUNKS.items():
    ys = [y for (row, name), (y, _) in tracks.items() if name == net]
    trunks[net] = dev.box(cell, "met3", x - TRUNK / 2, min(ys) - 0.3, x + TRUNK / 2, max(ys) + 0.3)
    for y in ys:
        dev.box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

# outputs down to the capacitor top plates on met4
for net in ("outp", "outn"):
    x, y = TRUNKS[net], tracks[("ncasc", net)][0]
    dev.via_stack(cell, x, y, "met3", "met4")
    dev.box(cell, "met4", x - 0.5, tops[net][1].top - 1.0, x + 0.5, y + 0.3)

# ports
for name, shape in (("vbp", vbp), ("vbpc", vbpc), ("inp", inp), ("inn", inn), ("vbn", vbn),
                    ("vbnc", vbnc), ("cmc", cmc), ("vdd", ntaps[1]), ("vss", ptaps[3])):
    dev.label(cell, name, shape, "met1")
for net in ("outp", "outn"):
    dev.label(cell, net, trunks[net], "met3")

layout.write(sys.argv[1])
