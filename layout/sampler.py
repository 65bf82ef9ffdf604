import sys

import klayout.db as db

import devices as dev

# capacitor array, capm corners on a 6 by 6 grid with the dummy ring outside
UNIT = 7.75
PITCH = 9.23
RING = 1.78
MARGIN = 0.6
BASE = 37.0
SIDE = 2 * MARGIN + 6 * UNIT + 3 * (PITCH - UNIT) + 2 * RING
AXIS = SIDE / 2

# switch rows, bottom to top
N_ROW = 3.6
P_LOW_TOP = 23.4
P_HIGH_ROW = 26.9
TAP_LOW = 16.5
TAP_HIGH = 33.3
TRACK = 0.32
JOG = BASE - 1.5
TOP_JOG = BASE - 2.0

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("sampler")

grid = [MARGIN]
for step in (UNIT + RING, PITCH, PITCH, PITCH, UNIT + RING):
    grid.append(grid[-1] + step)


def centre(index):
    return grid[index] + UNIT / 2


def square(layer, x, y, size):
    return dev.box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y):
    square("via", x, y, 0.15)


def via2(x, y):
    square("via2", x, y, 0.2)


def mirror(x):
    return SIDE - x


def unit_plates(column, row, pull=(0, 0, 0, 0)):
    """capm of one unit and the region of its met4 top plate, pulled back by left, bottom, right and top"""
    x, y = grid[column], BASE + grid[row]
    capm = dev.box(cell, "capm", x, y, x + UNIT, y + UNIT)
    left, bottom, right, top = pull
    region = db.DBox(x + left, y + bottom, x + UNIT - right, y + UNIT - top)
    dev.fill(cell, "met4", dev.grow(region, -0.075))
    return capm, region


def top_vias(region):
    for x in dev.cut_row(region.left, region.right, 0.2, 0.4, 0.14):
        for y in dev.cut_row(region.bottom, region.top, 0.2, 0.4, 0.14):
            square("via3", x, y, 0.2)


# units by schematic position, r1 on top
units = {}
for r in range(1, 5):
    for c in range(1, 5):
        units[f"r{r}c{c}"], _ = unit_plates(c, 5 - r)

# dummy top plates are pulled 1 um back from the ring gap, because xp and xn run there beside them
dummies = []
PULL = 1.0
for row in range(6):
    for column in range(6):
        if row in (0, 5) or column in (0, 5):
            left = PULL if column == 5 and 0 < row < 5 else 0.0
            right = PULL if column == 0 and 0 < row < 5 else 0.0
            bottom = PULL if row == 5 and 0 < column < 5 else 0.0
            top = PULL if row == 0 and 0 < column < 5 else 0.0
            _, region = unit_plates(column, row, (left, bottom, right, top))
            dummies.append(region)

# top plate cuts
for region in list(units.values()) + dummies:
    top_vias(region)


def plate(names, left=0.14, right=0.14):
    shapes = [units[name] for name in names]
    return dev.box(cell, "met3", min(s.left for s in shapes) - left, min(s.bottom for s in shapes) - 0.14,
                   max(s.right for s in shapes) + right, max(s.top for s in shapes) + 0.14)


# bottom plates: corners carry a via2 tab on their outer side, pairs and the centre are merged
TAB = 0.43
plate(["r1c1"], left=TAB)
plate(["r4c1"], left=TAB)
plate(["r1c4"], right=TAB)
plate(["r4c4"], right=TAB)
plate(["r2c2", "r2c3", "r3c2", "r3c3"])
plate(["r1c2", "r1c3"])
plate(["r4c2", "r4c3"])
plate(["r2c1", "r3c1"])
plate(["r2c4", "r3c4"])

# dummy frame on vss, one met3 ring under all dummies
inner_low = grid[0] + UNIT + 0.14
inner_high = grid[5] - 0.14
dev.box(cell, "met3", 0, BASE, SIDE, BASE + inner_low)
dev.box(cell, "met3", 0, BASE + inner_high, SIDE, BASE + SIDE)
dev.box(cell, "met3", 0, BASE, inner_low, BASE + SIDE)
dev.box(cell, "met3", inner_high, BASE, SIDE, BASE + SIDE)

# dummy top plates bridged to the frame in the gaps, except where xp and xn leave
exits = {(0, 1), (4, 5)}
for a in range(5):
    low, high = grid[a] + UNIT, grid[a + 1]
    middle = (low + high) / 2
    for line in (grid[0], grid[5]):
        for along_row in (True, False):
            if along_row and line == grid[0] and (a, a + 1) in exits:
                continue
            along = line + UNIT / 2
            if along_row:
                dev.box(cell, "met4", low - 0.3, BASE + along - 0.5, high + 0.3, BASE + along + 0.5)
                via_x, via_y = [middle], [along - 0.2, along + 0.2]
            else:
                dev.box(cell, "met4", along - 0.5, BASE + low - 0.3, along + 0.5, BASE + high + 0.3)
                via_x, via_y = [along - 0.2, along + 0.2], [middle]
            for x in via_x:
                for y in via_y:
                    square("via3", x, BASE + y, 0.2)

# top plate routing on met4, 0.5 wide in the gaps
HALF = 0.25
X = [centre(i) for i in range(6)]
Y = [BASE + centre(i) for i in range(6)]
gap_low = BASE + grid[0] + UNIT + RING / 2
gap_high = BASE + grid[4] + UNIT + RING / 2
side_low = grid[0] + UNIT + RING / 2
side_high = grid[4] + UNIT + RING / 2
column_gap = [grid[i] + UNIT + (PITCH - UNIT) / 2 for i in range(1, 4)]


def horizontal(layer, x1, x2, y, half=HALF):
    return dev.box(cell, layer, min(x1, x2) - half, y - half, max(x1, x2) + half, y + half)


def vertical(layer, x, y1, y2, half=HALF):
    return dev.box(cell, layer, x - half, min(y1, y2) - half, x + half, max(y1, y2) + half)


def stub(x, name):
    """from a track at x into the side of a unit that faces it"""
    capm = units[name]
    inside = capm.right - 0.5 if capm.center().x < x else capm.left + 0.5
    horizontal("met4", x, inside, capm.center().y)


def bridge(left, right):
    horizontal("met4", units[left].right - 0.5, units[right].left + 0.5, units[left].center().y)


# xp's tracks are xn's turned by 180 degrees (interior column and ring gap) or mirrored (side and exit),
# so both summing nodes pass the same kinds of units and the same length of ring. xp's bottom track
# runs on past its column, because xp passes its own units where xn passes xp's and came out 0.55 fF
# lower to vss without it.
xn_column, xp_column = column_gap[0], column_gap[2]
XP_TRIM = 4.5

# xn: the left interior column, the top ring gap and the right side, centre units bridged across the axis
vertical("met4", xn_column, Y[1], gap_high)
horizontal("met4", xn_column, side_high, gap_high)
xn_exit = vertical("met4", side_high, TOP_JOG, gap_high)
for name in ("r1c1", "r4c1", "r2c2", "r3c2"):
    stub(xn_column, name)
for name in ("r1c4", "r4c4"):
    stub(side_high, name)
bridge("r2c2", "r2c3")
bridge("r3c2", "r3c3")

# xp: the right interior column, the bottom ring gap and the left side, edge pairs bridged across the axis
vertical("met4", xp_column, gap_low, Y[4])
horizontal("met4", side_low, xp_column + XP_TRIM, gap_low)
xp_exit = vertical("met4", side_low, TOP_JOG, gap_high)
for name in ("r1c3", "r4c3", "r2c4", "r3c4"):
    stub(xp_column, name)
for name in ("r2c1", "r3c1"):
    stub(side_low, name)
bridge("r1c2", "r1c3")
bridge("r4c2", "r4c3")


# bottom plate routing under the array, met2 lines and met1 verticals
def via2_column(x, y1, y2):
    ys = dev.cut_row(y1, y2, 0.2, 0.4, 0.0)
    for y in ys:
        via2(x, y)
    return dev.box(cell, "met2", x - 0.185, ys[0] - 0.185, x + 0.185, ys[-1] + 0.185)


def via2_row(y, x1, x2):
    xs = dev.cut_row(x1, x2, 0.2, 0.4, 0.0)
    for x in xs:
        via2(x, y)
    return dev.box(cell, "met2", xs[0] - 0.185, y - 0.185, xs[-1] + 0.185, y + 0.185)


def via1_column(x, y1, y2):
    for y in dev.cut_row(y1, y2, 0.15, 0.4, 0.0):
        via1(x, y)


tab_left = units["r1c1"].left - 0.24
tab_right = units["r1c4"].right + 0.24
plate_p_x = AXIS + 0.35
plate_n_x = AXIS - 0.35
plate_n_y = BASE + AXIS

# plate_p: corner tabs, lines along the top and bottom rows, centre columns
line_top = units["r1c1"].top - 0.6
line_bottom = units["r4c1"].bottom + 0.6
for x in (tab_left, tab_right):
    via2_column(x, line_top - 1.6, line_top)
    via2_column(x, line_bottom, line_bottom + 1.6)
horizontal("met2", tab_left, tab_right, line_top, 0.2)
horizontal("met2", tab_left, tab_right, line_bottom, 0.2)
vertical("met1", plate_p_x, line_bottom, line_top, 0.16)
via1(plate_p_x, line_top)
via1(plate_p_x, line_bottom)
for row in (2, 3):
    via2_column(plate_p_x, Y[row] - 1.0, Y[row] + 1.0)
    via1_column(plate_p_x, Y[row] - 1.0, Y[row] + 1.0)

# plate_n: pair columns and rows at their inner ends, a line through the centre
# the spine, the full-width centre line and the lines under the top and bottom pairs give plate_n as
# much capacitance to vss as plate_p's row lines give plate_p
PAIR_LINE = 5.0
top_pair = units["r1c2"].bottom
bottom_pair = units["r4c2"].top
via2_column(plate_n_x, top_pair + 0.3, top_pair + 2.0)
via1_column(plate_n_x, top_pair + 0.3, top_pair + 2.0)
via2_column(plate_n_x, bottom_pair - 2.0, bottom_pair - 0.3)
via1_column(plate_n_x, bottom_pair - 2.0, bottom_pair - 0.3)
via2_row(plate_n_y, units["r2c1"].right - 2.0, units["r2c1"].right - 0.3)
via2_row(plate_n_y, units["r2c4"].left + 0.3, units["r2c4"].left + 2.0)
vertical("met1", plate_n_x, bottom_pair - 2.0, line_top, 0.16)
horizontal("met2", tab_left, tab_right, plate_n_y, 0.2)
via1(plate_n_x, plate_n_y)
for y in (top_pair + 0.6, bottom_pair - 0.6):
    horizontal("met2", units["r1c2"].left - PAIR_LINE, units["r1c3"].right + PAIR_LINE, y, 0.2)

# plates leave down their spines, mirrored about the axis, then met2 to the switch columns
plate_exit = {}
for net, x, y in (("plate_n", plate_n_x, bottom_pair - 2.0), ("plate_p", plate_p_x, line_bottom)):
    vertical("met1", x, JOG, y, 0.16)
    via1(x, JOG)
    plate_exit[net] = x

# switches by x, fingers and finger widths of the nfet and pfet rows, p half on the right and n half mirrored
switches = {
    "input": (AXIS + 1.0, 20, 5.0, 5.0),
    "flip": (AXIS + 11.29, 8, 10.0, 5.0),
    "feedback": (AXIS + 16.3, 8, 12.0, 6.0),
    "cancel": (AXIS + 21.0, 8, 12.0, 6.0),
}
gates = {"input": ("f1", "f1b"), "flip": ("f2", "f2b"), "feedback": ("f1e", "f1eb"), "cancel": ("vss", "vdd")}
# nets of the source and drain strips, "other" being the opposite half's output
strips = {"input": ("in", "plate"), "flip": ("plate", "out"), "feedback": ("out", "x"), "cancel": ("other", "x")}
track_of = {"in": "a", "out": "a", "plate": "b", "x": "b", "other": "c"}
rows = {"n": {"a": N_ROW + 1.1, "b": N_ROW + 3.7, "c": N_ROW + 5.2},
        "p_low": {"a": P_LOW_TOP - 4.0, "b": P_LOW_TOP - 1.5, "c": P_LOW_TOP - 5.3},
        "p_high": {"a": P_HIGH_ROW + 1.1, "b": P_HIGH_ROW + 3.7, "c": P_HIGH_ROW + 5.2}}
gate_tracks = {"f1": 1.3, "f2": 1.9, "f1e": 2.5, "f1b": 24.4, "f2b": 25.0, "f1eb": 25.6}
names = {"p": {"in": "inp", "plate": "plate_p", "out": "outp", "x": "xn", "other": "outn"},
         "n": {"in": "inn", "plate": "plate_n", "out": "outn", "x": "xp", "other": "outp"}}


def length(fingers):
    return (fingers + 1) * dev.STRIP + fingers * 0.15


spans = {"p": {}, "n": {}}
gate_reach = {net: [] for net in gate_tracks}


def place(half, name, row):
    x, fingers, n_width, p_width = switches[name]
    width = n_width if row == "n" else p_width
    size = length(fingers)
    if half == "n":
        x = mirror(x + size)
    if row == "n":
        fet = dev.mosfet(cell, "nfet_01v8_lvt", x, N_ROW, width, fingers=fingers, gate="south")
        gate = gates[name][0]
    elif row == "p_low":
        fet = dev.mosfet(cell, "pfet_01v8", x, P_LOW_TOP - width, width, fingers=fingers, gate="north")
        gate = gates[name][1]
    else:
        fet = dev.mosfet(cell, "pfet_01v8", x, P_HIGH_ROW, width, fingers=fingers, gate="south")
        gate = gates[name][1]

    # strips onto their tracks
    source, drain = strips[name]
    for net, shapes in ((source, fet["source"]), (drain, fet["drain"])):
        y = rows[row][track_of[net]]
        for strip in shapes:
            cx = strip.center().x
            dev.box(cell, "met1", cx - 0.13, y - 0.16, cx + 0.13, y + 0.16)
            via1(cx, y)
        key = (row, track_of[net], net)
        left, right = spans[half].get(key, (x, x + size))
        spans[half][key] = (min(left, x), max(right, x + size))

    # cancelling switches stay off, gates strapped past their outer end to the tap
    pad = fet["gate"]
    if gate in ("vss", "vdd"):
        strap = x + size + 0.4 if half == "p" else x - 0.4
        tap_y = 0.5 if gate == "vss" else TAP_HIGH + 0.34
        dev.box(cell, "met1", min(pad.left, strap - 0.13), pad.bottom, max(pad.right, strap + 0.13), pad.top)
        dev.box(cell, "met1", strap - 0.13, min(pad.bottom, tap_y), strap + 0.13, max(pad.top, tap_y))
        return

    # gate pad down or up to its track
    cx = pad.center().x
    y = gate_tracks[gate] + TRACK / 2
    dev.box(cell, "met1", cx - 0.13, min(pad.bottom, y - 0.16), cx + 0.13, max(pad.top, y + 0.16))
    via1(cx, y)
    gate_reach[gate].append(cx)


for half in ("p", "n"):
    for name in switches:
        for row in ("n", "p_low", "p_high"):
            place(half, name, row)

# source and drain tracks
for half in ("p", "n"):
    for (row, track, net), (left, right) in spans[half].items():
        y = rows[row][track]
        dev.box(cell, "met2", left - 0.1, y - TRACK / 2, right + 0.1, y + TRACK / 2)

# gate tracks
gate_shapes = {}
for net, bottom in gate_tracks.items():
    gate_shapes[net] = dev.box(cell, "met2", min(gate_reach[net]) - 0.25, bottom,
                               max(gate_reach[net]) + 0.25, bottom + TRACK)

# met3 columns joining the rows, x on the p side
columns = {"in": AXIS + 3.0, "plate": AXIS + 10.69, "out": AXIS + 15.7, "x": AXIS + 17.325, "other": AXIS + 22.9}
column_shapes = {}
for half in ("p", "n"):
    for net, x in columns.items():
        if half == "n":
            x = mirror(x)
        ys = [rows[row][track_of[net]] for row in rows]
        top = {"plate": JOG, "x": TOP_JOG}.get(net, max(ys))
        column = vertical("met3", x, min(ys), top, 0.2)
        if net != "other":
            column_shapes[names[half][net]] = column
        for y in ys:
            via2(x, y)

        # plates and summing nodes reach the array
        if net == "plate":
            exit_x = plate_exit[names[half][net]]
            horizontal("met2", exit_x, x, JOG, 0.2)
            via2(x, JOG)
        if net == "x":
            horizontal("met4", side_high if half == "p" else side_low, x, TOP_JOG)
            dev.via_stack(cell, x, TOP_JOG, "met3", "met4")

# cancelling switches reach the opposite output on met4 across the switch block
for half, y in (("p", 15.4), ("n", 16.4)):
    start = columns["other"] if half == "p" else mirror(columns["other"])
    end = mirror(columns["out"]) if half == "p" else columns["out"]
    for x in (start, end):
        dev.via_stack(cell, x, y, "met3", "met4")
    horizontal("met4", start, end, y)

# wells and taps
device_right = switches["cancel"][0] + length(switches["cancel"][1]) + 0.6
device_left = mirror(device_right)
vss = dev.tap(cell, "p", 0.4, 0.5, SIDE - 0.8)
vdd = dev.tap(cell, "n", device_left - 2.0, TAP_LOW, device_right - device_left + 4.0)
dev.tap(cell, "n", device_left - 2.0, TAP_HIGH, device_right - device_left + 4.0)
dev.box(cell, "nwell", device_left - 2.18, TAP_LOW - 0.18, device_right + 2.18, TAP_HIGH + 0.52)
for x in (device_left - 1.8, device_right + 1.4):
    dev.box(cell, "met1", x, TAP_LOW, x + 0.4, TAP_HIGH + 0.34)

# frame to the p-tap on both sides
for x in (0.6, SIDE - 0.6):
    vertical("met2", x, 0.67, BASE + 0.3, 0.2)
    via1(x, 0.67)
    via2_row(BASE + 0.3, x - 0.2, x + 0.2)

# ports and probed nets
for net in ("f1", "f1b", "f1e", "f1eb", "f2", "f2b"):
    dev.label(cell, net, gate_shapes[net], "met2")
for net in ("inp", "inn", "outp", "outn", "plate_p", "plate_n"):
    dev.label(cell, net, column_shapes[net], "met3")
dev.label(cell, "xn", xn_exit, "met4")
dev.label(cell, "xp", xp_exit, "met4")
dev.label(cell, "vdd", vdd, "met1")
dev.label(cell, "vss", vss, "met1")

layout.write(sys.argv[1])
