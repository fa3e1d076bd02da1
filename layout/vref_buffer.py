# ============================================================================
# vref_buffer.py  reference buffer layout from the SG13G2 PCells
# ============================================================================
import os

import pya

OUTPUT = "build/layout/vref_buffer.gds"

# ----------------------------------------------------------------------------
# Rows and pitches, in um
# ----------------------------------------------------------------------------
GAP           = 1.3             # active to active within a row
TAP_GAP       = 1.2             # tap row to active
BAR           = (0.14, 0.68)    # gate bar over the finger ends
CONTACT_Y     = 0.41            # gate contact over the active
GATE_X        = -0.45           # gate stub left of the active
STRIP         = 0.08            # half width of the PCell's Metal1 strips
TRACK_FIRST   = 0.55            # first track over the gate bars
TRACK_PITCH   = 1.0
TRUNK_PITCH   = 1.5
SPINE         = (-3.0, -2.0)    # VSS spine left of the NMOS rows

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("vref_buffer")

LAYERS = {"GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
          "NWell": (31, 0), "ThickGateOx": (44, 0)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}
STACK = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def box(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(*LAYERS[layer])).insert(pya.DBox(x1, y1, x2, y2))


def label(layer, name, x, y):
    top.shapes(ly.layer(*TEXT[layer])).insert(pya.DText(name, pya.DTrans(x, y)))


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def via(bottom, upper, x, y):
    place(ly.create_cell("via_stack", "SG13_dev", {"b_layer": bottom, "t_layer": upper,
                                                   "vn_columns": 1, "vn_rows": 1}), x, y)
    # The stack's own Metal2 and Metal4 pads are under the minimum area
    # (M2.d, M4.d), so each gets a patch.
    for layer in STACK[STACK.index(bottom) + 1:STACK.index(upper)]:
        if layer in ("Metal2", "Metal4"):
            box(layer, x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def um(value):
    return f"{value:g}u"


# ----------------------------------------------------------------------------
# Devices, row by row from the bottom
# ----------------------------------------------------------------------------
# Each entry is (instance, w, l, ng, drain, gate, source). An instance split
# in halves appears twice, and LVS merges the halves again. A dummy has no
# nets and ties every terminal to the row's tap.
DUMMY        = None
SINK_DUMMY   = (DUMMY,   4,  8, 1)
MIRROR_DUMMY = (DUMMY,   4,  4, 1)
PAIR_END     = (DUMMY,  20,  1, 2)
PAIR_DUMMY   = (DUMMY,  40,  1, 4)
XMN1         = ("XMN1",  4,  8, 1, "fold_out", "vbn",    "VSS")
XMN2         = ("XMN2",  4,  8, 1, "fold_ref", "vbn",    "VSS")
XMP3         = ("XMP3",  4,  4, 1, "top_out",  "mirror", "VDDA")
XMP4         = ("XMP4",  4,  4, 1, "top_ref",  "mirror", "VDDA")
XMP1         = ("XMP1", 40,  1, 4, "fold_out", "INP",    "tail")
XMP2         = ("XMP2", 40,  1, 4, "fold_ref", "FB",     "tail")

# sinks, interdigitated
SINKS = [SINK_DUMMY, XMN1, XMN2, XMN2, XMN1, SINK_DUMMY]

# cascodes, bias diodes, output sink and switches
CASCODES = [
    ("XMNB",   2,   8,   1, "vbn",      "vbn",      "VSS"),
    ("XMNO",  10,   8,   2, "OUT",      "vbn",      "VSS"),
    ("XMNC",   2,   1,   1, "vbnc",     "vbnc",     "vbn"),
    ("XMNI",   1, 0.5,   1, "runb",     "RUN",      "VSS"),
    ("XMNS1",  1, 0.5,   1, "vbn",      "runb",     "VSS"),
    ("XMNS2",  1, 0.5,   1, "vbnc",     "runb",     "VSS"),
    ("XMNS3",  2, 0.5,   1, "OUT",      "runb",     "VSS"),
    ("XMC2",   4,   1,   1, "casc_ref", "vbnc",     "fold_ref"),
    ("XMC1",   4,   1,   1, "gate_out", "vbnc",     "fold_out"),
]

# bias feeds and switches
BIAS = [
    ("XMPB",   4,   4,   1, "IBUF",     "IBUF",     "VDDA"),
    ("XMPT",   8,   4,   2, "tail",     "IBUF",     "VDDA"),
    ("XMPN",   2,   4,   1, "vbnc",     "IBUF",     "VDDA"),
    ("XMPI",   1, 0.5,   1, "runb",     "RUN",      "VDDA"),
    ("XMPS1",  1, 0.5,   1, "IBUF",     "RUN",      "VDDA"),
    ("XMPS2",  1, 0.5,   1, "mirror",   "RUN",      "VDDA"),
    ("XMPS3",  1, 0.5,   1, "gate_out", "RUN",      "VDDA"),
]

# mirror interdigitated, then its cascodes and the output PMOS
MIRROR = [
    MIRROR_DUMMY, XMP3, XMP4, XMP4, XMP3, MIRROR_DUMMY,
    ("XMP6",   8,   1,   2, "mirror",   "casc_ref", "top_ref"),
    ("XMP5",   8,   1,   2, "gate_out", "casc_ref", "top_out"),
    ("XMPO",   8,   1,   2, "OUT",      "gate_out", "VDDA"),
]

# input pair: cross-coupled halves inside a ring of dummies
QUAD = [
    [PAIR_END, PAIR_DUMMY, PAIR_DUMMY, PAIR_END],
    [PAIR_END, XMP1,       XMP2,       PAIR_END],
    [PAIR_END, XMP2,       XMP1,       PAIR_END],
    [PAIR_END, PAIR_DUMMY, PAIR_DUMMY, PAIR_END],
]

# ----------------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------------
# Quiet nets (supplies, controls and bias lines) sit between the signal nets
# in the trunks, and every channel interleaves its tracks the same way.
# Coupling between signal tracks, gate_out and casc_ref above all, lowers the
# loop's phase margin.
QUIET = ["VDDA", "vbn", "RUN", "vbnc", "runb", "IBUF"]
TRUNKS = ["VDDA", "gate_out", "vbn", "casc_ref", "RUN", "OUT", "vbnc", "fold_out", "runb",
          "fold_ref", "IBUF", "mirror", "INP", "tail", "FB"]
PORTS = ["VDDA", "INP", "FB", "OUT", "IBUF", "RUN"]


def active_width(l, ng):
    return ng * (l + 0.38) + 0.3


def row_width(devices):
    return sum(active_width(l, ng) for _, _, l, ng, *_ in devices) + GAP * (len(devices) - 1)


RIGHT = max(row_width(row) for row in (SINKS, CASCODES, BIAS, MIRROR))
trunk_x = {net: RIGHT + 2.0 + TRUNK_PITCH * index for index, net in enumerate(TRUNKS)}
trunk_y = {net: [] for net in TRUNKS}


# ----------------------------------------------------------------------------
# One row: tap row, devices, gate bars and the channel above
# ----------------------------------------------------------------------------
# Terminals on the row's own supply run down to the tap row. Every other
# terminal runs up in Metal1 to a Metal2 track of its net in the channel, and
# a track whose net leaves the row ends on that net's trunk.
def build_row(pcell, supply, devices, x0, base, drops=()):
    """Returns the highest finger end, the next row's base and the tracks."""
    width = row_width(devices)
    if pcell == "nmosHV":
        tap_height = 0.78
        tap = ly.create_cell("ptap1", "SG13_dev", {"w": um(width + 1.5), "l": um(tap_height)})
    else:
        tap_height = 1.0
        tap = ly.create_cell("ntap1", "SG13_dev", {"w": um(width + 1.5), "l": um(tap_height)})
    place(tap, x0 - 1.0, base)
    tap_middle = base + tap_height / 2
    y = base + tap_height + TAP_GAP

    if supply == "VSS":
        box("Metal1", SPINE[0], base + 0.09, x0, base + 0.69)
    else:
        box("Metal1", x0 + width, base + 0.03, trunk_x[supply] + 0.3, base + 0.97)
        via("Metal1", "Metal3", trunk_x[supply], tap_middle)
        trunk_y[supply].append(tap_middle)

    # devices
    rising = []                 # (net, x, lower end of its Metal1)
    highest = y
    x = x0
    for name, w, l, ng, *nets in devices:
        pitch = l + 0.38
        finger_top = y + w / ng
        highest = max(highest, finger_top)
        place(ly.create_cell(pcell, "SG13_dev", {"w": um(w), "l": um(l), "ng": str(ng)}), x, y)
        drain, gate, source = nets if name else (supply,) * 3

        box("GatPoly", x - 0.75, finger_top + BAR[0], x + active_width(l, ng) - 0.34,
            finger_top + BAR[1])
        via("GatPoly", "Metal1", x + GATE_X, finger_top + CONTACT_Y)
        if gate == supply:
            box("Metal1", x + GATE_X - 0.1, tap_middle, x + GATE_X + 0.1, finger_top + CONTACT_Y)
        else:
            rising.append((gate, x + GATE_X, finger_top + CONTACT_Y))

        for strip in range(ng + 1):
            centre = x + 0.15 + strip * pitch
            net = source if strip % 2 == 0 else drain
            if net == supply:
                box("Metal1", centre - STRIP, tap_middle, centre + STRIP, y + 0.1)
            else:
                rising.append((net, centre, finger_top - 0.1))
        x += active_width(l, ng) + GAP

    # track order
    signals, quiet = [], []
    for net, *_ in rising + list(drops):
        group = quiet if net in QUIET else signals
        if net not in group:
            group.append(net)
    order = []
    while signals or quiet:
        for group in (signals, quiet):
            if group:
                order.append(group.pop(0))
    first = highest + BAR[1] + TRACK_FIRST
    tracks = {net: first + TRACK_PITCH * index for index, net in enumerate(order)}

    # tracks
    for net, x, start in rising:
        box("Metal1", x - STRIP, start, x + STRIP, tracks[net] + 0.1)
        via("Metal1", "Metal2", x, tracks[net])
    for net, x in drops:
        via("Metal2", "Metal3", x, tracks[net])
    for net, track in tracks.items():
        xs = [x for other, x, *_ in rising + list(drops) if other == net]
        right = max(xs) + 0.15
        if net in trunk_x:
            right = trunk_x[net] + 0.15
            via("Metal2", "Metal3", trunk_x[net], track)
            trunk_y[net].append(track)
        box("Metal2", min(xs) - 0.15, track - 0.15, right, track + 0.15)

    ceiling = first + TRACK_PITCH * (len(order) - 1) + 0.15 if order else highest + BAR[1]
    return highest, ceiling + 0.6, tracks


# ----------------------------------------------------------------------------
# Resistor and capacitor corner, left of the pair
# ----------------------------------------------------------------------------
# Their four nets drop in Metal3 to tracks in the mirror row's channel, which
# carry them on to the trunks. The casc_ref end of XRM faces the channel and
# the pair, to keep that node's wiring short.
SEGMENTS      = 9               # XRM as nine 25 um rppd segments in series
SEGMENT_PITCH = 1.6
LENGTH        = 25.0
CAP_X         = 4.0
quad_x = RIGHT - row_width(QUAD[0])
resistor_x = quad_x - 3.5 - (SEGMENTS - 1) * SEGMENT_PITCH
drop_x = {"OUT": CAP_X - 2.4, "fold_out": CAP_X - 1.6, "casc_ref": resistor_x + 0.25,
          "mirror": resistor_x + (SEGMENTS - 1) * SEGMENT_PITCH + 0.25}

# ----------------------------------------------------------------------------
# NMOS rows
# ----------------------------------------------------------------------------
_, base, _ = build_row("nmosHV", "VSS", SINKS, 0.0, 0.0)
nmos_top, base, _ = build_row("nmosHV", "VSS", CASCODES, 0.0, base)
box("Metal1", SPINE[0], 0.09, SPINE[1], base - 0.6)
label("Metal1", "VSS", sum(SPINE) / 2, 0.4)
box("ThickGateOx", -1.5, -0.3, RIGHT + 1.0, nmos_top + BAR[1] + 0.3)

# ----------------------------------------------------------------------------
# PMOS rows in one VDDA well
# ----------------------------------------------------------------------------
pmos_base = base
_, base, _ = build_row("pmosHV", "VDDA", BIAS, 0.0, base)
pmos_top, base, mirror_tracks = build_row("pmosHV", "VDDA", MIRROR, 0.0, base, drop_x.items())
well = (-1.8, pmos_base - 0.8, max(row_width(BIAS), row_width(MIRROR)) + 1.4,
        pmos_top + BAR[1] + 0.3)
box("NWell", *well)
box("ThickGateOx", *well)

# ----------------------------------------------------------------------------
# Input pair in its own well at the tail
# ----------------------------------------------------------------------------
corner_base = base
for devices in QUAD:
    quad_top, base, _ = build_row("pmosHV", "tail", devices, quad_x, base)
well = (quad_x - 1.8, corner_base - 0.8, RIGHT + 1.4, quad_top + BAR[1] + 0.3)
box("NWell", *well)
box("ThickGateOx", *well)
block_top = quad_top + BAR[1] + 0.6

# ----------------------------------------------------------------------------
# XRM, segments joined alternately at the top and the bottom
# ----------------------------------------------------------------------------
resistor_y = corner_base + 1.5
segment = ly.create_cell("rppd", "SG13_dev", {"w": "0.5u", "l": um(LENGTH)})
for index in range(SEGMENTS):
    place(segment, resistor_x + SEGMENT_PITCH * index, resistor_y)
for index in range(SEGMENTS - 1):
    x = resistor_x + SEGMENT_PITCH * index
    y = resistor_y + LENGTH + 0.13 if index % 2 == 0 else resistor_y - 0.43
    box("Metal1", x + 0.02, y, x + SEGMENT_PITCH + 0.48, y + 0.3)

ends = {"casc_ref": resistor_y - 0.28, "mirror": resistor_y + LENGTH + 0.28}
for net, y in ends.items():
    via("Metal1", "Metal3", drop_x[net], y)

# ----------------------------------------------------------------------------
# XCC, top plate (OUT) and bottom plate (fold_out) on tabs
# ----------------------------------------------------------------------------
# The plates are on Metal5 and TopMetal1, so each gets a short tab past the
# Metal5 edge, where a via stack reaches down to Metal3.
cap_y = resistor_y + LENGTH + 3.0
place(ly.create_cell("cmim", "SG13_dev", {"w": "25u", "l": "25u"}), CAP_X, cap_y)
box("TopMetal1", CAP_X - 3.4, cap_y + 2.0, CAP_X + 1.0, cap_y + 4.0)
box("Metal5", CAP_X - 2.0, cap_y + 6.0, CAP_X - 0.3, cap_y + 7.0)
ends["OUT"] = cap_y + 3.0
ends["fold_out"] = cap_y + 6.5
via("Metal3", "TopMetal1", drop_x["OUT"], ends["OUT"])
via("Metal3", "Metal5", drop_x["fold_out"], ends["fold_out"])

for net, y in ends.items():
    box("Metal3", drop_x[net] - 0.15, mirror_tracks[net] - 0.1, drop_x[net] + 0.15, y + 0.1)

# ----------------------------------------------------------------------------
# Trunks and ports
# ----------------------------------------------------------------------------
for net, x in trunk_x.items():
    low, high = min(trunk_y[net]) - 0.1, max(trunk_y[net]) + 0.1
    if net in PORTS:
        high = block_top
        label("Metal3", net, x, block_top - 0.5)
    box("Metal3", x - 0.15, low, x + 0.15, high)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
ly.write(OUTPUT)
