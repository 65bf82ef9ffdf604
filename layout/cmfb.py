import sys

import klayout.db as db

import devices as dev

WIDTH = 38.76
NFET_WIDTH = 0.84
PFET_WIDTH = 1.68

# rows, bottom to top
N_ROW = 3.0
TRACK_ROW = N_ROW + NFET_WIDTH + 0.38
P_ROW = TRACK_ROW + 3.8
TAP_ROW = P_ROW + PFET_WIDTH + 2.26
CAP_ROW = TAP_ROW + 0.94

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("cmfb")

# capacitors in mirror order, 1.2 um between bottom plates
caps = {}
for name, x in (("sense_p", 0.14), ("refresh_p", 10.13), ("refresh_n", 20.12), ("sense_n", 30.11)):
    caps[name] = dev.mim(cell, x, CAP_ROW, 8.51, 8.51)

# transmission gates: x, left net, right net, nfet gate, pfet gate
columns = [
    (1.5, "outp", "rbotp", "f2", "f2b"),
    (5.5, "cmc", "rtopp", "f2", "f2b"),
    (11.0, "vbcm", "rtopp", "f1", "f1b"),
    (15.0, "vcm", "rbotp", "f1", "f1b"),
    (23.03, "rbotn", "vcm", "f1", "f1b"),
    (27.03, "rtopn", "vbcm", "f1", "f1b"),
    (32.53, "rtopn", "cmc", "f2", "f2b"),
    (36.53, "rbotn", "outn", "f2", "f2b"),
]

# met2 tracks between the n and p rows and gate buses outside them, bottom edge of each
order = (("outp", "outn"), ("rbotp", "rbotn"), ("rtopp", "rtopn"), ("cmc",), ("vcm",), ("vbcm",))
tracks = {net: TRACK_ROW + 0.6 * i for i, nets in enumerate(order) for net in nets}
gate_row = P_ROW + PFET_WIDTH + 0.86
buses = {"f1": 1.2, "f2": 1.8, "pd": 2.27, "f2b": gate_row, "f1b": gate_row + 0.6}

# x positions that each track and bus must reach
reach = {net: [] for net in list(tracks) + list(buses)}


def via1(x, y):
    dev.box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


# devices, strip connectors and gate stubs
for x, left_net, right_net, ngate, pgate in columns:
    nfet = dev.mosfet(cell, "nfet_01v8_lvt", x, N_ROW, NFET_WIDTH, gate="south")
    pfet = dev.mosfet(cell, "pfet_01v8", x, P_ROW, PFET_WIDTH, gate="north")

    for net, lower, upper in ((left_net, nfet["source"][0], pfet["source"][0]),
                              (right_net, nfet["drain"][0], pfet["drain"][0])):
        centre = lower.center().x
        dev.box(cell, "met1", centre - 0.13, lower.bottom, centre + 0.13, upper.top)
        y = tracks[net] + 0.16
        via1(centre, y)
        reach[net].append(centre)

    for net, pad in ((ngate, nfet["gate"]), (pgate, pfet["gate"])):
        centre = pad.center().x
        y = buses[net] + 0.16
        dev.box(cell, "met1", centre - 0.13, min(pad.bottom, y - 0.16), centre + 0.13, max(pad.top, y + 0.16))
        via1(centre, y)
        reach[net].append(centre)

# standby switches in the gap between the two halves: x, left net, right net
for x, left_net, right_net in ((16.7, "outp", "vcm"), (18.55, "cmc", "vbcm"), (20.4, "vcm", "outn")):
    nfet = dev.mosfet(cell, "nfet_01v8", x, N_ROW, 0.42, gate="south")
    for net, strip in ((left_net, nfet["source"][0]), (right_net, nfet["drain"][0])):
        centre = strip.center().x
        y = tracks[net] + 0.16
        dev.box(cell, "met1", centre - 0.13, strip.bottom, centre + 0.13, y + 0.16)
        via1(centre, y)
        reach[net].append(centre)
    pad = nfet["gate"]
    centre = pad.center().x
    y = buses["pd"] + 0.16
    dev.box(cell, "met1", centre - 0.13, min(pad.bottom, y - 0.16), centre + 0.13, max(pad.top, y + 0.16))
    via1(centre, y)
    reach["pd"].append(centre)

# bottom plates, met3 tabs straight down onto the tracks
for cap, net, x in (("sense_p", "outp", 1.3), ("refresh_p", "rbotp", 12.8),
                    ("refresh_n", "rbotn", WIDTH - 12.8), ("sense_n", "outn", WIDTH - 1.3)):
    y = tracks[net] + 0.16
    dev.box(cell, "met3", x - 0.3, y - 0.3, x + 0.3, caps[cap]["bottom"].bottom)
    dev.box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    reach[net].append(x)

# top plates, met4 straps down to a via stack on the tracks
for cap, net, x in (("sense_p", "cmc", 7.3), ("refresh_p", "rtopp", 16.8),
                    ("refresh_n", "rtopn", WIDTH - 16.8), ("sense_n", "cmc", WIDTH - 7.3)):
    y = tracks[net] + 0.16
    dev.box(cell, "met4", x - 0.3, y - 0.25, x + 0.3, caps[cap]["top"].bottom + 0.3)
    dev.via_stack(cell, x, y, "met2", "met4")
    reach[net].append(x)

# tracks and buses
shapes = {}
for net, bottom in list(tracks.items()) + list(buses.items()):
    left, right = min(reach[net]) - 0.25, max(reach[net]) + 0.25
    shapes[net] = dev.box(cell, "met2", left, bottom, right, bottom + 0.32)

# taps and the well over the p row
vss = dev.tap(cell, "p", 0.5, 0.3, WIDTH - 1.0)
vdd = dev.tap(cell, "n", 0.5, TAP_ROW, WIDTH - 1.0)
dev.box(cell, "nwell", 0.32, P_ROW - 0.18, WIDTH - 0.32, TAP_ROW + 0.52)

# ports
for net in ("outp", "outn", "cmc", "vcm", "vbcm", "f1", "f1b", "f2", "f2b", "pd"):
    dev.label(cell, net, shapes[net], "met2")
dev.label(cell, "vdd", vdd, "met1")
dev.label(cell, "vss", vss, "met1")

layout.write(sys.argv[1])
