import math
import sys

import klayout.db as db

import devices as dev

# widest finger and default length of each row
FINGER = {"n": 4.0, "p": 10.0}
LENGTH = {"n": 0.15, "p": 0.18}
RAIL = {"n": "vss", "p": "vdd"}

SPACE = 0.3
DEVICE_SPACE = 0.3
LANE = 0.72
MARGIN = 0.5
PITCH = 0.5
TRACK = 0.32
LEVEL = 0.55
VERTICAL = 0.34

# stages left to right: kind, input, output, nfet and pfet widths, and a length for the delays.
# A driver is an inverter whose output leaves at the top edge. A nor's input is (outer, inner),
# the inner one nearest the output. A pass gate is an always-on transmission gate.
STAGES = [
    # f1 and f1b
    ("inverter", "f1b", "f1", 3.75, 9.75),
    ("inverter", "f1", "f1b", 3.75, 9.75),
    ("inverter", "late1", "late1_bar", 3.9, 10.14),
    ("driver", "late1_bar", "f1", 15, 32.5),
    ("driver", "late1_pass", "f1b", 17.5, 45.5),
    ("pass", "late1", "late1_pass", 3.9, 10.14),
    ("inverter", "delay1", "late1", 1.3, 3.38),
    ("inverter", "phase1", "delay1", 0.42, 0.84, 0.5),

    # f1e and f1eb
    ("inverter", "phase1", "early1_bar", 2.6, 6.76),
    ("driver", "early1_bar", "f1e", 4, 10.4),
    ("driver", "early1_pass", "f1eb", 8, 20.8),
    ("pass", "phase1", "early1_pass", 2.6, 6.76),

    # nor latch and clock buffer
    ("nor", ("clock_bar", "f2"), "phase1", 0.65, 5.07),
    ("pin", "clk"),
    ("nor", ("pd", "clk"), "clock_bar", 0.5, 2.6),
    ("pin", "pd"),
    ("inverter", "clock_bar", "clock_buffer", 0.5, 1.3),
    ("nor", ("clock_buffer", "f1"), "phase2", 0.65, 5.07),

    # f2 and f2b
    ("inverter", "phase2", "delay2", 0.42, 0.84, 0.85),
    ("inverter", "delay2", "late2", 1.3, 3.38),
    ("inverter", "late2", "late2_bar", 1.95, 5.07),
    ("driver", "late2_bar", "f2", 6, 13),
    ("driver", "late2_pass", "f2b", 7, 18.2),
    ("pass", "late2", "late2_pass", 1.95, 5.07),
    ("inverter", "f2b", "f2", 1.5, 3.9),
    ("inverter", "f2", "f2b", 1.5, 3.9),

    # f2e and f2eb
    ("inverter", "phase2", "early2_bar", 1.3, 3.38),
    ("driver", "early2_bar", "f2e", 4, 10.4),
    ("driver", "early2_pass", "f2eb", 4, 10.4),
    ("pass", "phase2", "early2_pass", 1.3, 3.38),
    ("inverter", "f2eb", "f2e", 0.8, 2.08),
    ("inverter", "f2e", "f2eb", 0.8, 2.08),
]

# each pair's stubs on the facing sides of its two drivers
STUB_SIDE = {"f1": "right", "f1b": "left", "f1e": "right", "f1eb": "left",
             "f2": "right", "f2b": "left", "f2e": "right", "f2eb": "left"}

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("clkgen")


def via1(x, y):
    dev.square(cell, "via", x, y, 0.15)


def via2(x, y):
    dev.square(cell, "via2", x, y, 0.2)


def transistors(stage):
    """(row, width, length, drain, gate, source) of each device of a stage, length None for the row's own"""
    kind, gate, out, n_width, p_width, *length = stage
    length = length[0] if length else None
    if kind in ("inverter", "driver"):
        return [("n", n_width, length, out, gate, "vss"), ("p", p_width, length, out, gate, "vdd")]
    if kind == "nor":
        outer, inner = gate
        stack = out + "_stack"
        return [("n", n_width, None, out, inner, "vss"), ("n", n_width, None, out, outer, "vss"),
                ("p", p_width, None, out, inner, stack), ("p", p_width, None, stack, outer, "vdd")]
    return [("n", n_width, None, out, "vdd", gate), ("p", p_width, None, out, "vss", gate)]


# placement along x
columns = []
feeds = []
x = MARGIN


def lane_start(x):
    """a feed lane starts at the last column's edge, or where the lane before it ends"""
    return x - SPACE if columns and math.isclose(x, columns[-1]["right"] + SPACE) else x


for stage in STAGES:
    if stage[0] == "pin":
        start = lane_start(x)
        feeds.append({"net": stage[1], "x": start + LANE / 2, "to": "edge"})
        x = start + LANE
        continue

    rows = {"n": [], "p": []}
    for row, width, length, drain, gate, source in transistors(stage):
        length = length or LENGTH[row]
        fingers = math.ceil(width / FINGER[row] - 1e-6)
        rows[row].append({"fingers": fingers, "finger": dev.snap(width / fingers), "length": length,
                          "drain": drain, "gate": gate, "source": source,
                          "size": (fingers + 1) * dev.STRIP + fingers * length})
    width = max(sum(d["size"] for d in devices) + DEVICE_SPACE * (len(devices) - 1) for devices in rows.values())

    # a pass gate's tied gates cross the whole channel, so its pfet starts past its nfet's gate
    if stage[0] == "pass":
        n_size, p_size = rows["n"][0]["size"], rows["p"][0]["size"]
        width = max(n_size / 2 + 0.1 + p_size, n_size, 1.2)
    for row, devices in rows.items():
        left = x + width - devices[0]["size"] if stage[0] == "pass" and row == "p" else x
        for device in devices:
            device["x"] = left
            left += device["size"] + DEVICE_SPACE

    index = len(columns)
    stub = stage[2] if stage[0] == "driver" else None
    columns.append({"left": x, "right": x + width, "rows": rows, "stub": stub})
    x += width + SPACE
    if stage[0] == "pass":
        start = lane_start(x)
        for rail in ("vss", "vdd"):
            feeds.append({"net": (rail, index), "x": start + LANE / 2, "to": rail})
        x = start + LANE
WIDTH = x - SPACE + MARGIN


# strips and gates of every column by net
def strip_x(device, index):
    return device["x"] + index * (dev.STRIP + device["length"]) + dev.STRIP / 2


gates = {}
columns_of = {}
for index, column in enumerate(columns):
    column["bars"] = {"n": {}, "p": {}}
    for row, devices in column["rows"].items():
        for device in devices:
            for strip in range(device["fingers"] + 1):
                net = device["source"] if strip % 2 == 0 else device["drain"]
                if net != RAIL[row]:
                    column["bars"][row].setdefault(net, []).append(strip_x(device, strip))
                    columns_of.setdefault(net, set()).add(index)
            net = device["gate"]
            key = (net, index) if net in RAIL.values() else net
            device["track"] = key
            gates.setdefault(key, []).append(device["x"] + device["size"] / 2)

# a net runs in the channel when it reaches a gate or another column
routed = set(gates) | {net for net, found in columns_of.items() if len(found) > 1}

# one met3 vertical a net in each column
reach = {key: list(xs) for key, xs in gates.items()}
for feed in feeds:
    reach.setdefault(feed["net"], []).append(feed["x"])
for column in columns:
    nets = []
    for row in ("n", "p"):
        for net in column["bars"][row]:
            both = all(net in column["bars"][other] for other in ("n", "p"))
            if net not in nets and (both or net in routed or net == column["stub"]):
                nets.append(net)
    left, right = column["left"] + 0.25, column["right"] - 0.25
    if column["stub"]:
        places = [left if STUB_SIDE[column["stub"]] == "left" else right]
    elif len(nets) == 1:
        places = [(left + right) / 2]
    else:
        assert right - left >= 0.7 * (len(nets) - 1), "column too narrow for its verticals"
        places = [left + i * (right - left) / (len(nets) - 1) for i in range(len(nets))]
    column["verticals"] = dict(zip(nets, places))
    for net, place in column["verticals"].items():
        if net in routed:
            reach.setdefault(net, []).append(place)

# channel levels, greedy from the left; the pins and the rail ties keep the outer levels, because
# their feeds cross the rows to the edges
spans = {key: (min(xs) - 0.3, max(xs) + 0.3) for key, xs in reach.items()}
levels = {}
level_ends = []
for key in sorted(spans, key=lambda key: spans[key][0]):
    if isinstance(key, tuple) or key in ("clk", "pd"):
        continue
    low, high = spans[key]
    for level, end in enumerate(level_ends):
        if end + 0.14 < low:
            level_ends[level] = high
            levels[key] = level + 1
            break
    else:
        level_ends.append(high)
        levels[key] = len(level_ends)
TOP_LEVEL = len(level_ends) + 1
for key in spans:
    if key not in levels:
        levels[key] = TOP_LEVEL if key[0] == "vdd" else 0

# rows bottom to top
TAP_LOW = 0.2
N_BOTTOM = 0.95
N_TOP = N_BOTTOM + max(d["finger"] for c in columns for d in c["rows"]["n"])
CHANNEL = N_TOP + 0.2
P_BOTTOM = CHANNEL + TOP_LEVEL * PITCH + TRACK + 0.2
P_TOP = P_BOTTOM + max(d["finger"] for c in columns for d in c["rows"]["p"])
TAP_HIGH = P_TOP + 0.4
HEIGHT = TAP_HIGH + 0.54
RAIL_LOW = (0.0, TAP_LOW + 0.54)
RAIL_HIGH = (TAP_HIGH - 0.2, HEIGHT)


def track_y(key):
    return CHANNEL + levels[key] * PITCH + TRACK / 2


def bar_y(row, level):
    return N_TOP - 0.21 - level * LEVEL if row == "n" else P_BOTTOM + 0.21 + level * LEVEL


# devices, rail strips and gate jogs
for column in columns:
    jogs = {}
    for row, devices in column["rows"].items():
        for device in devices:
            if row == "n":
                shapes = dev.mosfet(cell, "nfet_01v8", device["x"], N_TOP - device["finger"], device["finger"],
                                    device["length"], device["fingers"], gate="north")
            else:
                shapes = dev.mosfet(cell, "pfet_01v8", device["x"], P_BOTTOM, device["finger"],
                                    device["length"], device["fingers"], gate="south")
            for name in ("source", "drain"):
                if device[name] != RAIL[row]:
                    continue
                for strip in shapes[name]:
                    if row == "n":
                        dev.box(cell, "met1", strip.left, RAIL_LOW[1] - 0.1, strip.right, strip.bottom)
                    else:
                        dev.box(cell, "met1", strip.left, strip.top, strip.right, RAIL_HIGH[0] + 0.1)

            # the nfet and pfet of one input share a jog where it crosses both pads, so that their
            # vias do not overlap
            pad, key = shapes["gate"], device["track"]
            y = track_y(key)
            centre = jogs.get(key)
            if centre is None or not pad.left <= centre <= pad.right:
                centre = pad.center().x
                jogs.setdefault(key, centre)
                via1(centre, y)
            dev.box(cell, "met1", centre - 0.13, min(pad.bottom, y - 0.16), centre + 0.13, max(pad.top, y + 0.16))

# met2 bars over each row, then the verticals to the bars, the channel and the top edge
for column in columns:
    ys = {}
    for row in ("n", "p"):
        for level, (net, xs) in enumerate(column["bars"][row].items()):
            y = bar_y(row, level)
            ys.setdefault(net, []).append(y)
            for strip in xs:
                dev.box(cell, "met1", strip - 0.13, y - 0.16, strip + 0.13, y + 0.16)
                via1(strip, y)
            place = column["verticals"].get(net)
            ends = xs if place is None else xs + [place]
            dev.box(cell, "met2", min(ends) - 0.2, y - TRACK / 2, max(ends) + 0.2, y + TRACK / 2)
            if place is not None:
                via2(place, y)

    for net, place in column["verticals"].items():
        stops = list(ys[net])
        if net in routed:
            stops.append(track_y(net))
            via2(place, track_y(net))
        low, high = min(stops) - 0.17, max(stops) + 0.17
        if net == column["stub"]:
            high = HEIGHT
        dev.box(cell, "met3", place - VERTICAL / 2, min(low, high - 0.8), place + VERTICAL / 2, high)
        if net == column["stub"]:
            stub = dev.box(cell, "met3", place - VERTICAL / 2, HEIGHT - 0.6, place + VERTICAL / 2, HEIGHT)
            dev.label(cell, net, stub, "met3")

# channel tracks
for key, (low, high) in spans.items():
    y = track_y(key)
    dev.box(cell, "met2", low + 0.05, y - TRACK / 2, high - 0.05, y + TRACK / 2)

# pins from the bottom edge, and rail ties
for feed in feeds:
    x, y = feed["x"], track_y(feed["net"])
    if feed["to"] == "edge":
        dev.box(cell, "met2", x - 0.16, 0.0, x + 0.16, y + 0.16)
        stub = dev.box(cell, "met2", x - 0.16, 0.0, x + 0.16, 0.6)
        dev.label(cell, feed["net"], stub, "met2")
    elif feed["to"] == "vss":
        rail = sum(RAIL_LOW) / 2
        dev.box(cell, "met2", x - 0.16, rail - 0.16, x + 0.16, y + 0.16)
        via1(x, rail)
    else:
        rail = sum(RAIL_HIGH) / 2
        dev.box(cell, "met2", x - 0.16, y - 0.16, x + 0.16, rail + 0.16)
        via1(x, rail)

# implants over each row, well, taps and rails
device_left, device_right = columns[0]["left"], columns[-1]["right"]
dev.box(cell, "nsdm", device_left - 0.125, N_BOTTOM - 0.125, device_right + 0.125, N_TOP + 0.125)
dev.box(cell, "psdm", device_left - 0.125, P_BOTTOM - 0.125, device_right + 0.125, P_TOP + 0.125)
dev.box(cell, "nwell", 0.0, P_BOTTOM - 0.8, WIDTH, HEIGHT)
dev.tap(cell, "p", 0.2, TAP_LOW, WIDTH - 0.4)
dev.tap(cell, "n", 0.2, TAP_HIGH, WIDTH - 0.4)
vss = dev.box(cell, "met1", 0.0, RAIL_LOW[0], WIDTH, RAIL_LOW[1])
vdd = dev.box(cell, "met1", 0.0, RAIL_HIGH[0], WIDTH, RAIL_HIGH[1])
dev.label(cell, "vss", vss, "met1")
dev.label(cell, "vdd", vdd, "met1")

layout.write(sys.argv[1])
