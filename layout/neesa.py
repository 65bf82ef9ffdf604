import sys
from pathlib import Path

import klayout.db as db

import devices as dev

# leaf outlines (um), from the leaves' own scripts
SAMPLER_WIDTH, SAMPLER_TOP = 55.7, 92.7
OTA_WIDTH, OTA_TOP = 50.0, 92.56
CMFB_WIDTH, CMFB_TOP = 38.76, 21.55
BIAS_WIDTH, BIAS_HEIGHT = 54.53, 20.29
CLKGEN_WIDTH, CLKGEN_HEIGHT = 48.57, 19.36

# channels beside the leaves, six met3 tracks each, outermost first; the innermost keeps 1.2 um from
# the sampler's capacitor frame (capm.2b)
PITCH = 0.66
TRACK = 0.34
CHANNEL = 0.3 + 5 * PITCH + TRACK / 2 + 1.2
WIDTH = SAMPLER_WIDTH + 2 * CHANNEL
LEFT_TRACKS = ["vss", "iref", "pd", "f1b", "f1", "outn"]
RIGHT_TRACKS = ["vdd", "f2eb", "f2e", "f2b", "f2", "outp"]
TRACK_X = {net: 0.3 + PITCH * i for i, net in enumerate(LEFT_TRACKS)}
TRACK_X.update({net: WIDTH - 0.3 - PITCH * i for i, net in enumerate(RIGHT_TRACKS)})
VCM_X = 0.9

# rows, bottom to top
CLKGEN_X, CLKGEN_Y = CHANNEL + 1.65, 1.5
G1 = [CLKGEN_Y + CLKGEN_HEIGHT + 0.5 + 0.5 * i for i in range(9)]
SAMPLER_X, SAMPLER_Y = CHANNEL, 25.3
OTA_X = CHANNEL + (SAMPLER_WIDTH - OTA_WIDTH) / 2
OTA_Y = SAMPLER_Y + SAMPLER_TOP + 0.6
CMFB_X = CHANNEL + (SAMPLER_WIDTH - CMFB_WIDTH) / 2
CMFB_Y = OTA_Y + OTA_TOP - 0.5 + 1.0 - 0.175
G4 = [CMFB_Y + CMFB_TOP + 1.7 + 0.5 * i for i in range(3)]
BIAS_X = CHANNEL + 0.585
BIAS_Y = G4[-1] + 0.7
HEIGHT = BIAS_Y + BIAS_HEIGHT

# margins beside the ota and cmfb: bias lines flanked by their rails
MARGIN_LEFT = ["vss", "vbnc", "vss", "vbn", "vss", "cmc"]
MARGIN_RIGHT = ["vdd", "vbpc", "vdd", "vbp", "vdd", "vbcm"]
MARGIN_X_LEFT = [CHANNEL + 0.47 + PITCH * i for i in range(len(MARGIN_LEFT))]
MARGIN_X_RIGHT = [WIDTH - CHANNEL - 0.47 - PITCH * i for i in range(len(MARGIN_RIGHT))]

library = Path(sys.argv[1]).parent
layout = db.Layout()
layout.dbu = 0.001
for leaf in ("sampler", "ota", "cmfb", "clkgen", "bias"):
    layout.read(str(library / f"{leaf}.gds"))
cell = layout.create_cell("neesa")


def place(leaf, transform):
    cell.insert(db.DCellInstArray(layout.cell(leaf).cell_index(), transform))
    return transform


# leaf placements; the ota is turned so that its input pair faces the sampler, the cmfb mirrored so
# that outp is on the right as in the sampler and ota, the bias flipped so its outputs face down
sampler = place("sampler", db.DTrans(SAMPLER_X, SAMPLER_Y))
ota = place("ota", db.DTrans(db.DTrans.R180, OTA_X + OTA_WIDTH, OTA_Y + OTA_TOP))
cmfb = place("cmfb", db.DTrans(db.DTrans.M90, CMFB_X + CMFB_WIDTH, CMFB_Y))
clkgen = place("clkgen", db.DTrans(CLKGEN_X, CLKGEN_Y))
bias = place("bias", db.DTrans(db.DTrans.M0, BIAS_X, BIAS_Y + BIAS_HEIGHT))


def at(transform, x, y):
    point = transform * db.DPoint(x, y)
    return point.x, point.y


def box(layer, x1, y1, x2, y2):
    return dev.box(cell, layer, x1, y1, x2, y2)


# runs reach 0.2 past their end points, which covers the cuts' enclosure along a run
def hline(layer, x1, x2, y, width=0.3):
    end = max(width / 2, 0.2)
    return box(layer, min(x1, x2) - end, y - width / 2, max(x1, x2) + end, y + width / 2)


def vline(layer, x, y1, y2, width=0.3):
    end = max(width / 2, 0.2)
    return box(layer, x - width / 2, min(y1, y2) - end, x + width / 2, max(y1, y2) + end)


def cut(layer, x, y, size):
    return dev.square(cell, layer, x, y, size)


def via1(x, y):
    cut("via", x, y, 0.15)


def via2(x, y):
    cut("via2", x, y, 0.2)
    cut("met2", x, y, 0.37)
    cut("met3", x, y, 0.37)


def via3(x, y):
    cut("via3", x, y, 0.2)


def via4(x, y):
    cut("via4", x, y, 0.8)
    cut("met4", x, y, 1.2)
    cut("met5", x, y, 1.6)


def tap(x, y):
    """a met1 run onto a met3 track through a small met2 landing"""
    via1(x, y)
    via2(x, y)


# channels: each track runs from where its net enters to where it leaves
channel_span = {net: [] for net in TRACK_X}


def channel(net, y):
    channel_span[net].append(y)
    return TRACK_X[net]


# clock distribution under the sampler: met3 up from the clkgen, met2 across, met3 up into the sampler
CLKGEN_STUBS = {"f1": 6.07, "f1b": 6.87, "f1e": 16.455, "f1eb": 17.255,
                "f2": 34.04, "f2b": 34.84, "f2e": 42.225, "f2eb": 43.025}
# taps between the sampler's input columns, the sampling pair in the middle and the phases that stand
# still at the sampling instant beside the inputs: f1eb next to inp had coupled 2.8 fF more to it
# than to inn, a kick at the very instant that the summing nodes are frozen
SAMPLER_TAPS = {"f2": (26.135, 2.06), "f1": (26.795, 1.46), "f1e": (27.455, 2.66),
                "f1eb": (28.115, 25.76), "f1b": (28.775, 24.56), "f2b": (29.435, 25.16)}
G1_ORDER = ["f2eb", "f2e", "f2b", "f2", "f1eb", "f1e", "f1b", "f1"]

for net, y in zip(G1_ORDER, G1):
    stub = CLKGEN_X + CLKGEN_STUBS[net]
    vline("met3", stub, CLKGEN_Y + CLKGEN_HEIGHT - 0.3, y, 0.34)
    via2(stub, y)
    reach = [stub]
    if net in SAMPLER_TAPS:
        tap_x, tap_y = at(sampler, *SAMPLER_TAPS[net])
        vline("met3", tap_x, y, tap_y, 0.34)
        via2(tap_x, y)
        via2(tap_x, tap_y)
        reach.append(tap_x)
    if net in TRACK_X:
        x = channel(net, y)
        via2(x, y)
        reach.append(x)
    hline("met2", min(reach), max(reach), y)

# a vss run between the clock runs and the sampler, whose summing nodes' switches sit just above;
# without it the nearest run coupled 0.05 fF to xp alone, 0.09 mV of offset
shield_y = G1[-1]
hline("met2", VCM_X + 0.6, WIDTH - 1.0, shield_y)
vline("met1", VCM_X + 0.6, shield_y, SAMPLER_Y + 0.67)
via1(VCM_X + 0.6, shield_y)

# inputs straight up from the pins into the sampler's columns, over the clkgen
for net, x in (("inp", 30.85), ("inn", 24.85)):
    column_x, column_y = at(sampler, x, 5.0)
    vline("met3", column_x, 0.2, column_y, 0.3)
    dev.label(cell, net, box("met3", column_x - 0.15, 0, column_x + 0.15, 0.6), "met3")

# summing nodes: met5 from a top-row unit of each over the sampler's top dummy row, then met4 to the
# input pair side by side. xp's unit (r1c2) sits nearer the axis than xn's (r1c4), so xp's met4
# run goes on past its jog by the difference and both runs match.
XP_UNIT, XN_UNIT = (23.235, 78.695), (41.695, 78.695)
XP_LAND, XN_LAND = (26.5, 54.05), (23.5, 62.3)
jog_y = OTA_Y + 2.0
xp_land = at(ota, *XP_LAND)
xn_land = at(ota, *XN_LAND)
run_top = max(xp_land[1], xn_land[1])
xp_unit = at(sampler, *XP_UNIT)
xn_unit = at(sampler, *XN_UNIT)
excess = abs(xn_unit[0] - xn_land[0]) - abs(xp_unit[0] - xp_land[0])
for net, unit, land, extra in (("xp", xp_unit, xp_land, excess), ("xn", xn_unit, xn_land, 0.0)):
    x, y = unit
    cut("via4", x, y, 0.8)
    vline("met5", x, y, jog_y, 1.6)
    via4(x, jog_y)
    far = x - extra if land[0] > x else x + extra
    hline("met4", far, land[0], jog_y, 0.5)
    run = vline("met4", land[0], jog_y, run_top, 0.5)
    dev.via_stack(cell, land[0], land[1], "met2", "met4")
    via1(land[0], land[1])
    dev.label(cell, net, run, "met4")

# the ota's own inp bar sees 1.1 fF more of vss than its inn bar, so a vss run under xn's jog makes
# it up, hung from a dummy unit's top plate in the sampler's top row
XN_SHIELD = 10.0
shield_y = jog_y - 0.7
hline("met4", xn_land[0], xn_land[0] + XN_SHIELD, shield_y)
dummy_x, dummy_y = at(sampler, 32.465, 91.3)
box("met4", dummy_x - 0.15, dummy_y, dummy_x + 0.15, shield_y)

# outputs: from the ota's met3 columns and the sampler's output columns to the channel tracks on met4
for net, ota_x, sampler_x in (("outp", 17.0, 43.55), ("outn", 33.0, 12.15)):
    x, y = at(ota, ota_x, OTA_TOP - 50.0)
    track = channel(net, y)
    hline("met4", x, track, y, 0.5)
    via3(x, y)
    via3(track, y)
    x, y = at(sampler, sampler_x, 20.0)
    channel(net, y)
    hline("met4", x, track, y, 0.5)
    via3(x, y)
    via3(track, y)


# bias lines: down from the bias block, across under it to the margins, down the margins and into
# the ota's bars on met2; the cmfb's vbcm comes round its right side
BIAS_STUBS = {"vbn": 13.9, "vbnc": 16.6, "vbp": 20.0, "vbpc": 22.0, "vbcm": 38.6}
G4_TRACK = {"vbn": 0, "vbp": 0, "vbnc": 1, "vbpc": 1, "vbcm": 2}
OTA_BARS = {"vbn": (33.35, 46.74), "vbnc": (34.7, 39.365), "cmc": (37.55, 27.49),
            "vbp": (9.47, 82.49), "vbpc": (11.92, 63.615)}
margin_x = {net: x for net, x in zip(MARGIN_LEFT, MARGIN_X_LEFT) if net != "vss"}
margin_x.update({net: x for net, x in zip(MARGIN_RIGHT, MARGIN_X_RIGHT) if net != "vdd"})
margin_low = {}

for net, stub in BIAS_STUBS.items():
    x, _ = at(bias, stub, 0.0)
    y = G4[G4_TRACK[net]]
    vline("met3", x, BIAS_Y + 0.3, y, 0.4)
    via2(x, y)
    hline("met2", x, margin_x[net], y)
    via2(margin_x[net], y)
    if net == "vbcm":
        _, low = at(cmfb, 0.0, 7.38)
        end_x, _ = at(cmfb, 11.045, 0.0)
    else:
        end_x, low = at(ota, *OTA_BARS[net])
        via1(end_x, low)
    vline("met3", margin_x[net], low, y, TRACK)
    via2(margin_x[net], low)
    hline("met2", margin_x[net], end_x, low)
    margin_low[net] = low

# cmc from the cmfb's track round its left side to the ota's bar
cmc_top = at(cmfb, 33.215, 6.18)
cmc_bar = at(ota, *OTA_BARS["cmc"])
hline("met2", margin_x["cmc"], cmc_top[0], cmc_top[1])
via2(margin_x["cmc"], cmc_top[1])
vline("met3", margin_x["cmc"], cmc_bar[1], cmc_top[1], TRACK)
via2(margin_x["cmc"], cmc_bar[1])
hline("met2", margin_x["cmc"], cmc_bar[0], cmc_bar[1])
via1(*cmc_bar)
dev.label(cell, "cmc", box("met3", margin_x["cmc"] - 0.15, cmc_bar[1], margin_x["cmc"] + 0.15,
                           cmc_top[1]), "met3")

# rails beside the bias lines, tied to the spines at their lower ends
RAIL_LOW = {"vss": min(margin_low["vbn"], margin_low["vbnc"]) - 1.0,
            "vdd": min(margin_low["vbp"], margin_low["vbpc"]) - 1.0}
for rail, names, xs in (("vss", MARGIN_LEFT, MARGIN_X_LEFT), ("vdd", MARGIN_RIGHT, MARGIN_X_RIGHT)):
    flanks = [x for net, x in zip(names, xs) if net == rail]
    low = RAIL_LOW[rail]
    for x in flanks:
        vline("met3", x, low, G4[-1], TRACK)
        tap(x, low)
    spine = TRACK_X[rail]
    hline("met1", spine, flanks[-1], low, 0.4)
    tap(spine, low)

# cmfb: every port from a channel or margin on met2, to the end of its track that faces it (the
# cmfb is mirrored, so its local right end faces the left channel)
CMFB_ENTRIES = {"outn": (37.56, 4.38), "outp": (1.2, 4.38), "f1": (27.5, 1.36), "f1b": (27.5, 11.32),
                "f2": (1.765, 1.96), "f2b": (1.765, 10.72), "pd": (20.865, 2.43)}
for net, (local_x, local_y) in CMFB_ENTRIES.items():
    x, y = at(cmfb, local_x, local_y)
    track = channel(net, y)
    hline("met2", track, x, y)
    via2(track, y)
vcm_x, vcm_y = at(cmfb, 23.715, 6.78)
hline("met2", VCM_X, vcm_x, vcm_y)
vline("met2", VCM_X, 0.2, vcm_y)
dev.label(cell, "vcm", box("met2", VCM_X - 0.15, 0, VCM_X + 0.15, 0.6), "met2")

# bias: iref and pd at its top left corner
iref_x, _ = at(bias, 1.445, 0.0)
iref_y = BIAS_Y + BIAS_HEIGHT - 1.0
hline("met2", TRACK_X["iref"], iref_x, iref_y)
via2(TRACK_X["iref"], iref_y)
channel("iref", iref_y)
pd_x, _ = at(bias, 0.6, 0.0)
pd_y = BIAS_Y + BIAS_HEIGHT - 0.3
hline("met2", TRACK_X["pd"], pd_x, pd_y)
via2(TRACK_X["pd"], pd_y)
channel("pd", pd_y)

# clk and pd at the clkgen's lower edge; pd joins its channel track on met1 under the pins
box("met2", CLKGEN_X + 22.97, 0.0, CLKGEN_X + 23.29, CLKGEN_Y + 0.3)
dev.label(cell, "clk", box("met2", CLKGEN_X + 22.97, 0.0, CLKGEN_X + 23.29, 0.6), "met2")
pd_stub = CLKGEN_X + 25.67
box("met2", CLKGEN_X + 25.51, 0.45, CLKGEN_X + 25.83, CLKGEN_Y + 0.3)
via1(pd_stub, 0.6)
hline("met1", TRACK_X["pd"], pd_stub, 0.6)
tap(TRACK_X["pd"], 0.6)

# leaf rails to the spines on met1
RAIL_STUBS = [
    ("vss", CLKGEN_X + 0.5, CLKGEN_Y + 0.3, 0.4),
    ("vdd", CLKGEN_X + CLKGEN_WIDTH - 0.5, CLKGEN_Y + CLKGEN_HEIGHT - 0.5, 0.4),
    ("vss", SAMPLER_X + 0.6, SAMPLER_Y + 0.67, 0.34),
    ("vdd", SAMPLER_X + SAMPLER_WIDTH - 0.6, SAMPLER_Y + 30.0, 0.4),
    ("vss", OTA_X + 1.0, RAIL_LOW["vss"], 0.4),
    ("vdd", OTA_X + OTA_WIDTH - 1.0, OTA_Y + 0.35, 0.34),
    ("vdd", OTA_X + OTA_WIDTH - 1.0, OTA_Y + 19.79, 0.34),
    ("vss", CMFB_X + 1.0, CMFB_Y + 0.47, 0.34),
    ("vdd", CMFB_X + CMFB_WIDTH - 1.0, CMFB_Y + 12.13, 0.34),
    ("vss", BIAS_X + 1.0, BIAS_Y + BIAS_HEIGHT - 0.3, 0.4),
    ("vdd", BIAS_X + BIAS_WIDTH - 1.0, BIAS_Y + 0.3, 0.4),
]
for rail, x, y, width in RAIL_STUBS:
    hline("met1", TRACK_X[rail], x, y, width)
    tap(TRACK_X[rail], y)

# supply straps on met4 across the cell, shared by abutting channels
STRAPS = [("vss", 2.2), ("vdd", 16.0), ("vdd", BIAS_Y + 2.0), ("vss", HEIGHT - 2.5)]
for rail, y in STRAPS:
    strap = box("met4", 0.0, y, WIDTH, y + 1.0)
    for dx in (-0.2, 0.2):
        via3(TRACK_X[rail], y + 0.5 + dx)
    dev.label(cell, rail, strap, "met4")

# channel tracks, from the pins and entries that each one serves
PINS_LOW = ("vss", "vdd", "iref", "pd")
PINS_HIGH = ("vss", "vdd", "outp", "outn", "f1", "f1b", "f2", "f2b", "f2e", "f2eb")
for net, x in TRACK_X.items():
    span = list(channel_span[net])
    if net in PINS_LOW:
        span.append(0.0)
    if net in PINS_HIGH:
        span.append(HEIGHT)
    low, high = min(span), max(span)
    half = TRACK / 2
    box("met3", x - half, low - (0 if low == 0 else 0.2), x + half, high + (0 if high == HEIGHT else 0.2))
    if net in PINS_LOW and net not in ("vss", "vdd"):
        dev.label(cell, net, box("met3", x - half, 0.0, x + half, 0.6), "met3")
    if net in PINS_HIGH and net not in ("vss", "vdd"):
        dev.label(cell, net, box("met3", x - half, HEIGHT - 0.6, x + half, HEIGHT), "met3")

layout.write(sys.argv[1])
