# ============================================================================
# dac_core.py  DAC core layout from the SG13G2 PCells
# ============================================================================
import math
import os

import pya

OUTPUT = "build/layout/dac_core.gds"

# ----------------------------------------------------------------------------
# Array and pitches, in um
# ----------------------------------------------------------------------------
COLUMNS, ROWS = 13, 11          # matched array, without its dummy ring
PITCH_X, PITCH_Y = 12.0, 13.0
DRAIN_X, SOURCE_X = 10.53, 0.15 # centres of the PCell's Metal1 strips
STRIP = 0.08                    # half width of those strips
GATE_X = 5.34
TRACK_Y = 0.9                   # first bit line over a row
TRACK_PITCH = 1.2
TAP_Y = -2.4                    # tap row under each row
VBN_Y = (-1.42, -0.94)          # gate line under each row
CONTACT_Y = -0.58               # gate contact row
GROUPS = ["D0", "D1", "D2", "D3", "D4", "D5", "D6", "NREF"]

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("dac_core")

LAYERS = {"GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "ThickGateOx": (44, 0)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}


def draw(layer, shape):
    top.shapes(ly.layer(*LAYERS[layer])).insert(shape)


def box(layer, x1, y1, x2, y2):
    draw(layer, pya.DBox(x1, y1, x2, y2))


def label(layer, name, point):
    top.shapes(ly.layer(*TEXT[layer])).insert(pya.DText(name, pya.DTrans(point.x, point.y)))


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def via(bottom, upper, x, y, columns=1):
    place(ly.create_cell("via_stack", "SG13_dev", {"b_layer": bottom, "t_layer": upper,
                                                   "vn_columns": columns, "vn_rows": 1}), x, y)


unit = ly.create_cell("nmosHV", "SG13_dev", {"w": "10u", "l": "10u", "ng": "1"})
segment = ly.create_cell("rppd", "SG13_dev", {"w": "2u", "l": "19.46u"})

# ----------------------------------------------------------------------------
# Common-centroid assignment
# ----------------------------------------------------------------------------
# Bit 0 takes the centre site and the reference units the four sites around
# it. The three sites at each corner are dummies, which leaves 63 pairs of
# sites mirrored through the centre for bits 1 to 6. The pairs are dealt out
# from the centre outwards in proportion to the bit weights (Sainte-Lague
# divisors), so that every bit spreads over the whole radius.
middle = (COLUMNS // 2, ROWS // 2)
sites = {middle: "D0"}
for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
    sites[(middle[0] + dx, middle[1] + dy)] = "NREF"
for column, row in ((0, 0), (1, 0), (0, 1)):
    for x in (column, COLUMNS - 1 - column):
        for y in (row, ROWS - 1 - row):
            sites[(x, y)] = None

pairs = []
for column in range(COLUMNS):
    for row in range(ROWS):
        dx, dy = column - middle[0], row - middle[1]
        if (dy, dx) > (0, 0) and (column, row) not in sites:
            pairs.append((math.hypot(dx * PITCH_X, dy * PITCH_Y), math.atan2(dy, dx), dx, dy))
dealt = {bit: 0 for bit in range(1, 7)}
for _, _, dx, dy in sorted(pairs):
    bit = min(dealt, key=lambda b: (dealt[b] + 0.5) / 2 ** (b - 1))
    dealt[bit] += 1
    sites[(middle[0] + dx, middle[1] + dy)] = sites[(middle[0] - dx, middle[1] - dy)] = f"D{bit}"

# ring of dummies around the matched array
for column in range(-1, COLUMNS + 1):
    for row in range(-1, ROWS + 1):
        sites.setdefault((column, row), None)

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------
def origin(column, row):
    return (column + 1) * PITCH_X, (row + 1) * PITCH_Y


array_right = origin(COLUMNS, 0)[0] + 10.68
array_top = origin(0, ROWS + 1)[1]
strap_top = PITCH_Y + TAP_Y + 0.4   # a strip reaches into the tap above here
tracks = {}                         # (row, group): right end of its bit line

for (column, row), group in sorted(sites.items()):
    x, y = origin(column, row)
    place(unit, x, y)
    box("GatPoly", x + GATE_X - 1.34, y - 0.8, x + GATE_X + 1.34, y)
    via("GatPoly", "Metal1", x + GATE_X, y + CONTACT_Y, columns=4)
    box("Metal1", x + SOURCE_X - STRIP, y + 10, x + SOURCE_X + STRIP, y + strap_top)
    if group is None:
        # dummy gate, drain and source to the tap above
        box("Metal1", x + SOURCE_X - STRIP, y + CONTACT_Y - 0.08, x + DRAIN_X + STRIP,
            y + CONTACT_Y + 0.08)
        box("Metal1", x + SOURCE_X - STRIP, y + CONTACT_Y, x + SOURCE_X + STRIP, y)
        box("Metal1", x + DRAIN_X - STRIP, y + CONTACT_Y, x + DRAIN_X + STRIP, y + strap_top)
        continue
    box("Metal1", x + GATE_X - 0.5, y + VBN_Y[0], x + GATE_X + 0.5, y + CONTACT_Y)
    track = y + TRACK_Y + TRACK_PITCH * GROUPS.index(group)
    via("Metal1", "Metal2", x + DRAIN_X, track)
    tracks[(row, group)] = max(tracks.get((row, group), 0), x + DRAIN_X + 0.3)

# ----------------------------------------------------------------------------
# Taps, gate lines and thick oxide
# ----------------------------------------------------------------------------
# A tap row runs under every row of units. It takes the sources of the row
# below with short straps and keeps all N+ active within 6 um of a tie,
# where LU.b allows 20 um.
SPINE = (-13.5, -11.5)
tap = ly.create_cell("ptap1", "SG13_dev", {"w": f"{array_right + 0.5:.2f}u", "l": "0.78u"})
for row in range(-1, ROWS + 2):
    y = origin(0, row)[1]
    place(tap, -0.5, y + TAP_Y)
    box("Metal1", SPINE[1] - 0.1, y + TAP_Y + 0.09, 0, y + TAP_Y + 0.69)
    if 0 <= row < ROWS:
        box("Metal1", -0.3, y + VBN_Y[0], array_right + 3.3, y + VBN_Y[1])
        via("Metal1", "Metal2", array_right + 2.8, y + sum(VBN_Y) / 2)
box("ThickGateOx", -0.8, TAP_Y - 0.3, array_right + 0.3, array_top + TAP_Y + 1.08)

# ----------------------------------------------------------------------------
# Bit lines, trunks and rails
# ----------------------------------------------------------------------------
# Each bit line runs straight over its row to a Metal3 trunk left of the array.
trunks = {group: -2.0 - TRACK_PITCH * (len(GROUPS) - 1 - index) for index, group in
          enumerate(GROUPS)}
lowest = {}
for (row, group), end in tracks.items():
    y = origin(0, row)[1] + TRACK_Y + TRACK_PITCH * GROUPS.index(group)
    box("Metal2", trunks[group] - 0.3, y - 0.2, end, y + 0.2)
    via("Metal2", "Metal3", trunks[group], y)
    lowest[group] = min(lowest.get(group, y), y)
for group, x in trunks.items():
    box("Metal3", x - 0.3, lowest[group] - 0.3, x + 0.3, array_top)
    label("Metal3", group, pya.DPoint(x, array_top - 1))

box("Metal2", array_right + 2.3, origin(0, 0)[1] + VBN_Y[0], array_right + 3.3, array_top)
label("Metal2", "VBN", pya.DPoint(array_right + 2.8, array_top - 1))

rs_top = TAP_Y - 1.9
box("Metal1", SPINE[0], rs_top - 20.5, SPINE[1], array_top)
label("Metal1", "VSS", pya.DPoint(sum(SPINE) / 2, array_top - 1))

# ----------------------------------------------------------------------------
# RS and RS2: four rppd segments each, interleaved, with an end dummy each side
# ----------------------------------------------------------------------------
# The segments run D A B B A A B B A D, so that both resistors share one
# centroid. A is RS and B is RS2. Neighbours in a chain are strapped on
# Metal1, and the hops over the other chain's pair are on Metal2.
ORDER = [None, "RS", "RS2", "RS2", "RS", "RS", "RS2", "RS2", "RS", None]
heads = []                          # bottom and top Metal1 of each segment
for index in range(len(ORDER)):
    x, y = -10.0 + 4.0 * index, rs_top - 19.89
    place(segment, x, y)
    heads.append((pya.DBox(x + 0.02, y - 0.43, x + 1.98, y - 0.13),
                  pya.DBox(x + 0.02, y + 19.59, x + 1.98, y + 19.89)))


def hop(first, second, end):
    for index in (first, second):
        via("Metal1", "Metal2", heads[index][end].center().x, heads[index][end].center().y,
            columns=2)
    y = heads[first][end].center().y
    box("Metal2", heads[first][end].center().x - 0.4, y - 0.2,
        heads[second][end].center().x + 0.4, y + 0.2)


# RS from VREFB: 1, 4, 5, 8. RS2 from VREFB2: 2, 3, 6, 7.
hop(1, 4, 1)
draw("Metal1", heads[4][0] + heads[5][0])
hop(5, 8, 1)
draw("Metal1", heads[2][1] + heads[3][1])
hop(3, 6, 0)
draw("Metal1", heads[6][1] + heads[7][1])

# end dummies to the spine and to the bottom tap row
last = len(ORDER) - 1
for head in heads[0]:
    draw("Metal1", head + pya.DPoint(SPINE[1] - 0.1, head.bottom))
for head in heads[last]:
    draw("Metal1", head + pya.DPoint(head.right + 1.0, head.bottom))
box("Metal1", heads[last][0].right + 0.5, heads[last][0].bottom, heads[last][0].right + 1.0,
    TAP_Y + 0.4)

label("Metal1", "VREFB", heads[1][0].center())
label("Metal1", "VSOFT", heads[8][0].center())
label("Metal1", "VREFB2", heads[2][0].center())
label("Metal1", "VSOFT2", heads[7][0].center())

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
ly.write(OUTPUT)
