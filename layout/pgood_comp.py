# ============================================================================
# pgood_comp.py  PGOOD comparator layout from the SG13G2 PCells
# ============================================================================
import os

import pya

OUTPUT = "build/layout/pgood_comp.gds"

# ----------------------------------------------------------------------------
# Pitches, in um
# ----------------------------------------------------------------------------
TRACK_PITCH = 0.6               # Metal2 tracks
TRACK_HALF = 0.15
TRUNK_PITCH = 1.2               # Metal3 trunks
TRUNK_HALF = 0.3
STRIP = 0.08                    # half width of the PCell's Metal1 strips
DEVICE_GAP = 1.2                # active to active within a row
CONTACT_Y = -0.6                # gate contact under each device
GATE_TRACK_Y = -1.3             # first gate track under a row
STRIP_TRACK_Y = 0.7             # first strip track over a row
WELL_MARGIN = 0.7               # NWell beyond devices and ties (NW.c1, NW.e1)
WELL_SPACE = 2.0                # TAIL well to the VDDA wells (NW.b1)

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("pgood_comp")

LAYERS = {"GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "NWell": (31, 0), "ThickGateOx": (44, 0)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}


def box(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(*LAYERS[layer])).insert(pya.DBox(x1, y1, x2, y2))


def label(layer, name, x, y):
    top.shapes(ly.layer(*TEXT[layer])).insert(pya.DText(name, pya.DTrans(x, y)))


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def via(bottom, upper, x, y):
    place(ly.create_cell("via_stack", "SG13_dev", {"b_layer": bottom, "t_layer": upper,
                                                   "vn_columns": 1, "vn_rows": 1}), x, y)


def snap(value):
    return round(value / 0.005) * 0.005


masters = {}


def master(kind, w, l, ng):
    key = (kind, w, l, ng)
    if key not in masters:
        masters[key] = ly.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": ng})
    return masters[key]


def um(value):
    return float(value.rstrip("u"))


# ----------------------------------------------------------------------------
# Devices: kind, w, l, ng, source, gate, drain
# ----------------------------------------------------------------------------
def pmos(w, l, source, gate, drain, ng="1"):
    return ("pmosHV", w, l, ng, source, gate, drain)


def nmos(w, l, source, gate, drain, ng="1"):
    return ("nmosHV", w, l, ng, source, gate, drain)


# Pair halves, 8u of the 16u each, as two 4u fingers round a shared drain
A = pmos("8u", "4u", "TAIL", "INP", "STAGE1", ng="2")
B = pmos("8u", "4u", "TAIL", "REF", "MIRROR", ng="2")
PAIR_DUMMY = pmos("8u", "4u", "TAIL", "TAIL", "TAIL", ng="2")
QUAD = [[PAIR_DUMMY, PAIR_DUMMY, PAIR_DUMMY, PAIR_DUMMY],
        [PAIR_DUMMY, A, B, PAIR_DUMMY],
        [PAIR_DUMMY, B, A, PAIR_DUMMY],
        [PAIR_DUMMY, PAIR_DUMMY, PAIR_DUMMY, PAIR_DUMMY]]

# Load halves, 2u of the 4u each, ABBA between end dummies
LOAD_A = nmos("2u", "16u", "VSS", "MIRROR", "STAGE1")
LOAD_B = nmos("2u", "16u", "VSS", "MIRROR", "MIRROR")
LOAD_DUMMY = nmos("2u", "16u", "VSS", "VSS", "VSS")
LOAD = [LOAD_DUMMY, LOAD_A, LOAD_B, LOAD_B, LOAD_A, LOAD_DUMMY]

# ICMP mirror units, each group centred on the row
BIAS = pmos("2u", "8u", "VDDA", "ICMP", "ICMP")
TAIL = pmos("2u", "8u", "VDDA", "ICMP", "TAIL")
STAGE = pmos("2u", "8u", "VDDA", "ICMP", "STAGE2")
MIRROR_DUMMY = pmos("2u", "8u", "VDDA", "VDDA", "VDDA")
MIRROR = [MIRROR_DUMMY, TAIL, BIAS, TAIL, STAGE, BIAS, BIAS, STAGE, TAIL, BIAS, TAIL,
          MIRROR_DUMMY]

# Gain stage, inverters, switches and blanking
NMOS_REST = [nmos("5u", "5u", "VSS", "BLANK", "VSS"),          # XMR5
             nmos("1u", "16u", "VSS", "MIRROR", "BLANK"),      # XMR4
             nmos("1u", "4u", "VSS", "STAGE1", "STAGE2"),      # XM5
             nmos("1u", "0.45u", "VSS", "BLANK", "STAGE2"),    # XMR2
             nmos("0.5u", "0.45u", "VSS", "STAGE2", "PGB"),    # XM7
             nmos("1u", "0.45u", "VSS", "PGB", "PGOOD"),       # XM9
             nmos("0.5u", "0.45u", "VPG", "PGB", "REF"),       # XSW1
             nmos("0.5u", "0.45u", "VPGL", "PGOOD", "REF")]    # XSW2
PMOS_REST = [pmos("1u", "0.45u", "VDDA", "STAGE2", "PGB"),     # XM6
             pmos("2u", "0.45u", "VDDA", "PGB", "PGOOD"),      # XM8
             pmos("1u", "0.45u", "VDDA", "RUN", "ICMP"),       # XMR1
             pmos("1u", "0.45u", "VDDA", "RUN", "BLANK")]      # XMR3

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# A row places its devices left to right and brings every terminal to a
# Metal2 track: gates to tracks under the row, strips to tracks over it or
# across the devices themselves. Strips on the row's tie net run straight
# up into the tie. Each track then runs sideways to the Metal3 trunk of its
# net in the bus on its side.
tracks = []                     # [net, y, x list, sides]
rails = []                      # [net, y, right end]
instances = []                  # bounding boxes of every PCell placed


def geometry(device):
    kind, w, l, ng = device[:4]
    length, fingers = um(l), int(ng)
    width = fingers * (length + 0.38) + 0.3
    return length, fingers, width, um(w) / fingers


def slots(order):
    return {net: index for index, net in enumerate(order) if net}


def row(devices, x, bottom, sides, gates, strips=None, tie=None, across=None):
    height = max(geometry(device)[3] for device in devices)
    y = snap(bottom + TRACK_HALF - GATE_TRACK_Y + TRACK_PITCH * (len(gates) - 1))
    gate_y = {net: snap(y + GATE_TRACK_Y - TRACK_PITCH * index)
              for net, index in slots(gates).items()}
    if across:
        strip_y = {net: snap(y + offset) for net, offset in across.items()}
        top_y = y + height
    else:
        strip_y = {net: snap(y + height + STRIP_TRACK_Y + TRACK_PITCH * index)
                   for net, index in slots(strips).items()}
        top_y = max(strip_y.values()) + TRACK_HALF
    width = sum(geometry(device)[2] for device in devices) + DEVICE_GAP * (len(devices) - 1)
    built = {"y": y, "right": x + width}

    # tie over the row
    if tie:
        kind, length = ("ptap1", 0.78) if tie == "VSS" else ("ntap1", 1.0)
        tie_cell = ly.create_cell(kind, "SG13_dev", {"w": f"{width + 0.6:.2f}u",
                                                     "l": f"{length}u"})
        tie_bottom = snap(top_y + 0.5)
        place(tie_cell, x - 0.3, tie_bottom)
        instances.append(tie_cell.dbbox().moved(x - 0.3, tie_bottom))
        tie_y = snap(tie_bottom + length / 2)
        rails.append([tie, tie_y, x + width - 1.0])
        top_y = tie_bottom + length
        built["tie"] = tie_y
    built["top"] = top_y

    lines = {}
    for device in devices:
        length, fingers, width, finger = geometry(device)
        source, gate, drain = device[4:]
        place(master(*device[:4]), x, y)
        instances.append(master(*device[:4]).dbbox().moved(x, y))

        # gate fingers joined under the device
        first = x + 0.34
        last = first + (fingers - 1) * (length + 0.38) + length
        for index in range(fingers):
            left = first + index * (length + 0.38)
            box("GatPoly", left, y - 0.45, left + length, y)
        box("GatPoly", first, y - 0.8, last, y - 0.4)
        centre = snap((first + last) / 2)
        via("GatPoly", "Metal1", centre, y + CONTACT_Y)

        terminals = [(x + 0.15 + index * (length + 0.38), drain if index % 2 else source)
                     for index in range(fingers + 1)]
        if gate == source:
            # dummy gate to its first strip
            box("Metal1", terminals[0][0] - STRIP, y + CONTACT_Y - 0.08, centre,
                y + CONTACT_Y + 0.08)
            box("Metal1", terminals[0][0] - STRIP, y + CONTACT_Y - 0.08,
                terminals[0][0] + STRIP, y)
        else:
            box("Metal1", centre - STRIP, gate_y[gate], centre + STRIP, y + CONTACT_Y)
            via("Metal1", "Metal2", centre, gate_y[gate])
            lines.setdefault(("gate", gate), []).append(centre)

        for strip, net in terminals:
            if net == tie:
                box("Metal1", strip - STRIP, y + finger, strip + STRIP, tie_y)
                continue
            if not across:
                box("Metal1", strip - STRIP, y + finger, strip + STRIP, strip_y[net])
            via("Metal1", "Metal2", strip, strip_y[net])
            lines.setdefault(("strip", net), []).append(strip)
        x += width + DEVICE_GAP

    built["tracks"] = {}
    for (kind, net), xs in lines.items():
        track = [net, gate_y[net] if kind == "gate" else strip_y[net], xs, sides]
        tracks.append(track)
        built["tracks"][(kind, net)] = track
    return built


LEFT = 0.0
BOTH = ("left", "right")

# ----------------------------------------------------------------------------
# Track orders
# ----------------------------------------------------------------------------
# Gate orders run down from the row, strip orders up from it. REF, VPG and
# VPGL come from the divider at some 75 kohm, and STAGE1 is the first
# stage's output, so these lines are kept off the lines that swing fully
# (STAGE2, PGB, PGOOD, BLANK, RUN), with a spare track (None) between the
# two groups. About 5 fF from STAGE2 and PGOOD to each of REF and VPG made
# the extracted comparator ring at its trip.
LOAD_GATES = ["MIRROR"]
LOAD_STRIPS = ["STAGE1", "MIRROR"]
QUAD_GATES = ["INP", "REF"]
NMOS_GATES = ["PGB", "PGOOD", "STAGE2", "BLANK", None, "STAGE1", "MIRROR"]
NMOS_STRIPS = ["STAGE2", "PGOOD", "PGB", "BLANK", None, "VPGL", "REF", "VPG"]
PMOS_GATES = ["PGB", "STAGE2", "RUN"]
PMOS_STRIPS = ["PGOOD", "PGB", "BLANK", None, "ICMP"]
MIRROR_GATES = ["ICMP"]
MIRROR_STRIPS = ["TAIL", "ICMP", "STAGE2"]

# ----------------------------------------------------------------------------
# Load row, full width, VSS tie over it
# ----------------------------------------------------------------------------
# REF has no device here. Its track over the tie links the pair's side of
# the block to the switches' side.
load = row(LOAD, LEFT, 0.0, BOTH, LOAD_GATES, LOAD_STRIPS, tie="VSS")
tracks.append(["REF", load["tie"], [], BOTH])

# ----------------------------------------------------------------------------
# Pair quad in its TAIL well, inside a ring of ties
# ----------------------------------------------------------------------------
# Tracks cross the 4 um fingers, TAIL low and the drains above it. The quad
# is 40 um wide, so its middle columns need the ties above and below it as
# well as those at its sides (LU.a). The ties are kept 2 um apart, so that
# their buried layers are far enough apart (NBL.b), and joined in Metal1.
ACROSS = {"TAIL": 0.7, "STAGE1": 2.0, "MIRROR": 3.3}
QUAD_PITCH = 6.6
TIE_GAP = 1.2                   # quad active to its ties
quad_left = LEFT + WELL_MARGIN + 1.0 + TIE_GAP
well_bottom = load["top"] + 1.0
ring_bottom = well_bottom + WELL_MARGIN
tails = []
for index, devices in enumerate(QUAD):
    quad = row(devices, quad_left, ring_bottom + 1.5 + QUAD_PITCH * index, ("left",),
               QUAD_GATES, across=ACROSS)
    tails.append(quad["tracks"][("strip", "TAIL")])
ring_top = snap(quad["top"] + TIE_GAP + 1.0)


def tie(x, y, width, height):
    cell = ly.create_cell("ntap1", "SG13_dev", {"w": f"{width:.2f}u", "l": f"{height:.2f}u"})
    place(cell, x, y)
    instances.append(cell.dbbox().moved(x, y))


sides = (quad_left - TIE_GAP - 1.0, quad["right"] + TIE_GAP)
for side in sides:
    tie(side, ring_bottom, 1.0, ring_top - ring_bottom)
    for track in tails:
        via("Metal1", "Metal2", side + 0.5, track[1])
        track[2].append(side + 0.5)
for y in (ring_bottom, ring_top - 1.0):
    tie(sides[0] + 3.0, y, sides[1] - sides[0] - 5.0, 1.0)
    box("Metal1", sides[0] + 0.5, y + 0.2, sides[1] + 0.5, y + 0.8)
well_right = sides[1] + 1.0 + WELL_MARGIN
well_top = ring_top + WELL_MARGIN
box("NWell", LEFT, well_bottom, well_right, well_top)

# ----------------------------------------------------------------------------
# Gain stage, switches and inverters beside the quad
# ----------------------------------------------------------------------------
rest_left = well_right + 3.0
nmos_row = row(NMOS_REST, rest_left, load["top"] + 1.0, ("right",), NMOS_GATES,
               NMOS_STRIPS, tie="VSS")

pmos_bottom = nmos_row["top"] + 1.2
pmos_row = row(PMOS_REST, rest_left, pmos_bottom + WELL_MARGIN, ("right",), PMOS_GATES,
               PMOS_STRIPS, tie="VDDA")
box("NWell", rest_left - 0.3 - WELL_MARGIN, pmos_bottom,
    pmos_row["right"] + 0.3 + WELL_MARGIN, pmos_row["top"] + WELL_MARGIN)

# ----------------------------------------------------------------------------
# ICMP mirror row, full width, VDDA tie over it
# ----------------------------------------------------------------------------
mirror_bottom = max(well_top + WELL_SPACE, pmos_row["top"] + WELL_MARGIN + 1.0)
mirror = row(MIRROR, LEFT, mirror_bottom + WELL_MARGIN, BOTH, MIRROR_GATES, MIRROR_STRIPS,
             tie="VDDA")
box("NWell", LEFT - 0.3 - WELL_MARGIN, mirror_bottom, mirror["right"] + 0.3 + WELL_MARGIN,
    mirror["top"] + WELL_MARGIN)

# ----------------------------------------------------------------------------
# Buses
# ----------------------------------------------------------------------------
# the quiet nets nearest the block, then the supplies, then the fast nets
BUS = {"left": ["STAGE1", "MIRROR", "TAIL", "REF", "INP"],
       "right": ["REF", "VPG", "VPGL", "MIRROR", "STAGE1", "VSS", "ICMP", "VDDA", "STAGE2",
                 "BLANK", "PGB", "PGOOD", "RUN"]}
extent = pya.DBox()
for bbox in instances:
    extent += bbox
trunks = {"left": {net: snap(extent.left - 2.0 - TRUNK_PITCH * index)
                   for index, net in enumerate(BUS["left"])},
          "right": {net: snap(extent.right + 2.0 + TRUNK_PITCH * index)
                    for index, net in enumerate(BUS["right"])}}
spans = {}

for net, y, xs, sides in tracks:
    ends = list(xs)
    for side in sides:
        if net in trunks[side]:
            ends.append(trunks[side][net])
            via("Metal2", "Metal3", trunks[side][net], y)
            spans.setdefault((side, net), []).append(y)
    box("Metal2", min(ends) - 0.3, y - TRACK_HALF, max(ends) + 0.3, y + TRACK_HALF)

for net, y, end in rails:
    x = trunks["right"][net]
    box("Metal1", end, y - 0.3, x + 0.3, y + 0.3)
    via("Metal1", "Metal3", x, y)
    box("Metal2", x - 0.3, y - 0.15, x + 0.3, y + 0.15)
    spans.setdefault(("right", net), []).append(y)

for (side, net), ys in spans.items():
    x = trunks[side][net]
    box("Metal3", x - TRUNK_HALF, min(ys) - 0.3, x + TRUNK_HALF, max(ys) + 0.3)

for side, net in (("left", "INP"), ("right", "VPG"), ("right", "VPGL"), ("right", "ICMP"),
                  ("right", "RUN"), ("right", "PGOOD"), ("right", "VDDA"), ("right", "VSS")):
    label("Metal3", net, trunks[side][net], max(spans[(side, net)]))

# ----------------------------------------------------------------------------
# Thick oxide over every device and tie
# ----------------------------------------------------------------------------
box("ThickGateOx", extent.left - 0.3, extent.bottom - 0.3, extent.right + 0.3,
    extent.top + 0.3)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
ly.write(OUTPUT)
