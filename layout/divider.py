# ============================================================================
# divider.py  reference divider layout from the SG13G2 PCells
# ============================================================================
import os

import pya

OUTPUT = "build/layout/divider.gds"

# ----------------------------------------------------------------------------
# Fold of the string
# ----------------------------------------------------------------------------
# Sites are (row, column), rows 0 to 2 from the bottom and columns -10 to 10,
# with an end dummy at column -11 and 11 of every row. Top row first, the
# sections are A (VSS to VPGL), B (VPGL to VPG), C (VPG to VREF), D (VREF to
# VBG) and x (inner dummy):
#
#   D D D D D D A A A A x A A A A A A A A A A
#   A A D D D D C C C C B C C C C D D D D A x
#   x A A A A A A A A A A A A A A D D D D D D
#
# Every section has as many units in row 0 as in row 2, and its columns sum
# to zero, so all four share their centroid with B. A linear gradient in x
# or y then scales each section by the same factor to first order, and the
# tap ratios do not move. The three inner dummies also centre on B.

# Series order from VSS, as runs of neighbouring units: row, first and last column
SERIES = [
    (1, -10,  -9), (0,  -9,   4), (1,   9,   9), (2,  10,   1), (2,  -1,  -4),
    (1,   0,   0),
    (1,   1,   4), (1,  -1,  -4),
    (1,  -5,  -7), (2,  -5, -10), (1,  -8,  -8), (1,   5,   8), (0,  10,   5),
]
TAPS  = {31: "VPGL", 32: "VPG", 40: "VREF", 60: "VBG"}    # unit below each port
EDGES = {"VPGL": "left", "VPG": "left", "VBG": "left", "VREF": "right"}

# ----------------------------------------------------------------------------
# Pitches, in um
# ----------------------------------------------------------------------------
# Both channels between rows get TRACKS tracks, though the upper one needs
# two, because the y centroid of the fold holds only for evenly pitched rows.
ROWS, END   = 3, 11             # rows, column of the end dummies
PITCH_X     = 2.0
HEADS       = ((-0.43, -0.13), (19.33, 19.63))   # Metal1 head of a unit, bottom and top
STUB_X      = (0.83, 0.17)      # stub from a bottom head and from a top head
STRIP       = 0.15              # half width of stubs and tracks
TRACKS      = 5
TRACK_PITCH = 0.7
MARGIN      = 0.6               # head to the nearest track
PITCH_Y     = HEADS[1][1] - HEADS[0][0] + 2 * MARGIN + (TRACKS - 1) * TRACK_PITCH
TAP_GAP     = 1.2               # unit outline to tap row
ORIGIN      = 4.0

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("divider")

LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "TopMetal1": (126, 0)}
TEXT   = {"Metal1": (8, 25), "Metal2": (10, 25)}


def draw(layer, shape):
    top.shapes(ly.layer(*LAYERS[layer])).insert(shape)


def box(layer, x1, y1, x2, y2):
    draw(layer, pya.DBox(x1, y1, x2, y2))


def label(layer, name, point):
    top.shapes(ly.layer(*TEXT[layer])).insert(pya.DText(name, pya.DTrans(point.x, point.y)))


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def via(bottom, upper, x, y, columns=1, rows=1):
    place(ly.create_cell("via_stack", "SG13_dev", {"b_layer": bottom, "t_layer": upper,
                                                   "vn_columns": columns, "vn_rows": rows}), x, y)


def site_x(column):
    return ORIGIN + (column + END) * PITCH_X


def site_y(row):
    return ORIGIN + row * PITCH_Y


def head(row, column, side):
    return pya.DBox(site_x(column) + 0.02, site_y(row) + HEADS[side][0],
                    site_x(column) + 0.98, site_y(row) + HEADS[side][1])


def track_y(channel, index):
    return site_y(channel - 1) + HEADS[1][1] + MARGIN + index * TRACK_PITCH


unit = ly.create_cell("rppd", "SG13_dev", {"w": "1u", "l": "19.2u"})

# ----------------------------------------------------------------------------
# Units in series order
# ----------------------------------------------------------------------------
# Channel r lies under row r. Each run enters on the side that faces the
# channel of the previous exit, so that no net has to change channel.
units, low = [], []             # site and VSS-end side (0 bottom, 1 top) of each unit
channel    = 1                  # VSS comes in from the end dummy beside the first unit
for row, first, last in SERIES:
    side = channel - row
    if side not in (0, 1):
        raise ValueError(f"run {row, first, last} starts away from channel {channel}")
    step = 1 if last >= first else -1
    for column in range(first, last + step, step):
        units.append((row, column))
        low.append(side)
        side = 1 - side
    channel = row + side

nets = {}
for index in range(len(units) + 1):
    name = "VSS" if index == 0 else TAPS.get(index, f"t{index}")
    pins = []
    if index > 0:
        pins.append(units[index - 1] + (1 - low[index - 1],))
    if index < len(units):
        pins.append(units[index] + (low[index],))
    nets[name] = pins
row, column = units[0]
nets["VSS"].append((row, END if column > 0 else -END, low[0]))

for row in range(ROWS):
    for column in range(-END, END + 1):
        place(unit, site_x(column), site_y(row))

# ----------------------------------------------------------------------------
# Taps, rails and dummies
# ----------------------------------------------------------------------------
rails = ((site_x(-END) - 1.8, site_x(-END) - 0.8), (site_x(END) + 1.8, site_x(END) + 2.8))
tap_bottom = site_y(0) - 0.61 - TAP_GAP - 0.78
tap_top    = site_y(ROWS - 1) + 19.81 + TAP_GAP
tap = ly.create_cell("ptap1", "SG13_dev", {"w": f"{rails[1][1] - rails[0][0]:.2f}u",
                                           "l": "0.78u"})
for y in (tap_bottom, tap_top):
    place(tap, rails[0][0], y)
    box("Metal1", rails[0][0], y + 0.09, rails[1][1], y + 0.69)
for left, right in rails:
    box("Metal1", left, tap_bottom + 0.09, right, tap_top + 0.69)
label("Metal1", "VSS", pya.DPoint(sum(rails[0]) / 2, tap_top))

# Every dummy has both ends on VSS. End dummies reach the rails, and inner
# ones a neighbouring end dummy or the nearest tap row through a strip over
# their body.
dummies = {(row, column) for row in range(ROWS) for column in range(-END, END + 1)}
dummies -= set(units)
for row, column in sorted(dummies):
    x, y = site_x(column), site_y(row)
    if abs(column) == END:
        rail = rails[0][1] if column < 0 else rails[1][0]
        for side in (0, 1):
            draw("Metal1", head(row, column, side) + pya.DPoint(rail, y + HEADS[side][0]))
    elif abs(column) == END - 1:
        outer = END if column > 0 else -END
        for side in (0, 1):
            draw("Metal1", head(row, column, side) + head(row, outer, side))
    elif row == 0:
        box("Metal1", x + 0.3, tap_bottom + 0.09, x + 0.7, y + HEADS[1][1])
    elif row == ROWS - 1:
        box("Metal1", x + 0.3, y + HEADS[0][0], x + 0.7, tap_top + 0.69)
    else:
        raise ValueError(f"inner dummy {row, column} has no way to VSS")

# ----------------------------------------------------------------------------
# Filter capacitor right of the array
# ----------------------------------------------------------------------------
# The top plate (VREF) leaves on TopMetal1 to a stack outside Metal5, and
# the bottom plate takes VSS from the rail through a stack on its rim.
cap_x, cap_y = rails[1][1] + 4.5, (tap_bottom + tap_top + 0.78) / 2 - 25.0
stack_x      = rails[1][1] + 2.0
place(ly.create_cell("cmim", "SG13_dev", {"w": "50u", "l": "50u"}), cap_x, cap_y)
via("Metal1", "Metal5", cap_x - 0.3, cap_y + 3.0, rows=4)
box("Metal1", rails[1][0], cap_y + 2.5, cap_x - 0.2, cap_y + 3.5)

# ----------------------------------------------------------------------------
# Series nets
# ----------------------------------------------------------------------------
# Neighbours on one side share a strap and facing heads a straight link.
# Every other net, and every port, takes a Metal2 track in its channel, with
# Metal1 stubs from the heads.
edge_x = {"left": rails[0][0] - 1.5, "right": stack_x}
used   = {}                     # (channel, track): spans already taken
for name, pins in nets.items():
    edge = EDGES.get(name)
    if edge is None and len(pins) == 2:
        (row_1, column_1, side_1), (row_2, column_2, side_2) = sorted(pins)
        beside = row_1 == row_2 and side_1 == side_2 and abs(column_1 - column_2) == 1
        facing = column_1 == column_2 and row_2 == row_1 + 1 and side_1 > side_2
        if beside or facing:
            draw("Metal1", head(*pins[0]) + head(*pins[1]))
            continue

    channels = {row + side for row, _, side in pins}
    if len(channels) != 1:
        raise ValueError(f"net {name} spans channels {sorted(channels)}")
    channel = channels.pop()
    xs = [site_x(column) + STUB_X[side] for _, column, side in pins]
    if edge:
        xs.append(edge_x[edge])
    span = (min(xs) - 0.2, max(xs) + 0.2)
    index = 0
    while any(span[0] < right + 1.0 and left < span[1] + 1.0
              for left, right in used.get((channel, index), [])):
        index += 1
    if index >= TRACKS:
        raise ValueError(f"channel {channel} needs more than {TRACKS} tracks")
    used.setdefault((channel, index), []).append(span)

    y = track_y(channel, index)
    box("Metal2", span[0], y - STRIP, span[1], y + STRIP)
    for (row, column, side), x in zip(pins, xs):
        end = head(row, column, side)
        box("Metal1", x - STRIP, min(y - STRIP, end.bottom), x + STRIP, max(y + STRIP, end.top))
        via("Metal1", "Metal2", x, y)
    if edge == "left":
        label("Metal2", name, pya.DPoint(span[0] + 0.2, y))
    elif edge == "right":
        via("Metal2", "TopMetal1", stack_x, y, columns=2, rows=2)
        box("TopMetal1", stack_x - 1.0, y - 1.0, cap_x + 2.0, y + 1.0)
        label("Metal2", name, pya.DPoint(stack_x - 1.0, y))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
ly.write(OUTPUT)
