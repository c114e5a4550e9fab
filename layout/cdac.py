import pathlib

import gdstk

MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
CAPM = (89, 44)
BOUNDARY = (235, 4)

GRID = 0.005
UNIT = 4.1
TRIM = 1.58
BRIDGE_EXTRA = 1.1
TERMINATION = 1.35
HALF = 2.74

# capm.3 ring on three sides and a via2 strip on the fourth, since Magic wants via2 0.14 clear
# of capm
RING = 0.14
STRIP = 0.405
PLATE_WIDTH = UNIT + 2 * RING
PLATE_HEIGHT = UNIT + RING + STRIP
PLATE_SPACE = 1.22
PITCH_X = PLATE_WIDTH + PLATE_SPACE
PITCH_Y = PLATE_HEIGHT + 1.2
WIDTH = 20.0
ARRAY_LEFT = 2.3
ARRAY_RIGHT = ARRAY_LEFT + 2 * PITCH_X + PLATE_WIDTH
ACTIVE_ROWS = 24
ROWS = ACTIVE_ROWS + 2

# bottom-plate tracks and the met1 joining lines below the array
TRACK_PITCH = 0.4
TRACK_WIDTH = 0.2
JOIN_PITCH = 0.4
JOIN_BOTTOM = 0.3
ARRAY_BOTTOM = 1.6

STRAP_HEIGHT = 0.4
TOP_BUS = (0.15, 0.45)
TOPL_BUS = (WIDTH - 0.45, WIDTH - 0.15)
TOP_MARGIN = 0.6

# VSSA ladder on met4: a rung in every row gap, posts beside the rows whose straps leave
# that side free, tied down to a met2 line at the left edge
RUNG_HEIGHT = 0.3
LEFT_POST = (1.45, 1.75)
RIGHT_POST = (WIDTH - 1.75, WIDTH - 1.45)
TIE_X = 0.915
TIE_PAD = (0.75, 1.08)

cell = gdstk.Cell("cdac")


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def plate_origin(column, row):
    return (ARRAY_LEFT + column * PITCH_X,
            ARRAY_BOTTOM + (ROWS - 2 - row) * PITCH_Y)


def capm_region_center(column, row):
    x, y = plate_origin(column, row)
    return x + PLATE_WIDTH / 2, y + STRIP + UNIT / 2


def via3_array(x, y, count, pitch):
    offset = (count - 1) * pitch / 2
    for i in range(count):
        for j in range(count):
            square(VIA3, x - offset + i * pitch, y - offset + j * pitch, 0.2)
    patch = (count - 1) * pitch + 0.4
    square(MET4, x, y, max(patch, 0.8))


def mim(x, y, size):
    """capm with its via3 array and met4 patch, centred on (x, y)"""
    square(CAPM, x, y, size)
    if size >= 3:
        via3_array(x, y, 2, 0.8)
    elif size >= 1.5:
        via3_array(x, y, 2, 0.4)
    else:
        via3_array(x, y, 1, 0.4)


# floorplan
# Rows pair off about the centre (row r with 23 - r, column c with 2 - c), so every bit with
# an even count has its centroid at the array centre. The two middle rows take the single
# units. MSB rows connect their top plates to TOP on the left, LSB rows to TOPL on the right,
# and no met4 of one top plate crosses a capacitor of the other.
pair_kinds = {1: "lsb", 2: "lsb", 3: "msb", 4: "msb", 5: "lsb", 6: "lsb",
              7: "msb", 8: "msb", 9: "lsb", 10: "lsb", 11: "msb"}
msb_centre = ["B9", "B9", "B9", "B9", "B9"]
msb_outer = ["B8", "B9", "B7", "B8", "B9", "B6", "B8", "B7", "B9", "B8"]
lsb_centre = ["T2", "T1", "B3", "B2", "B2", "B3"]
lsb_outer = ["T3", "B4", "B4", "B3", "B4", "B1", "B4", "B4", "B4", "B3", "B4", "B4"]
trim_units = {"T3": 4, "T2": 2, "T1": 1, "T0": 1}

slots = {}
queues = {"msb": (iter(msb_centre), iter(msb_outer)),
          "lsb": (iter(lsb_centre), iter(lsb_outer))}
for pair in range(1, 12):
    kind = pair_kinds[pair]
    upper, lower = 11 - pair, 12 + pair
    centre, outer = queues[kind]
    top = "TOP" if kind == "msb" else "TOPL"
    slots[(1, upper)] = slots[(1, lower)] = (top, next(centre))
    for column in (0, 2):
        slots[(column, upper)] = slots[(2 - column, lower)] = (top, next(outer))

slots[(0, 11)] = ("TOP", "bridge")
slots[(1, 11)] = ("TOP", "B5")
slots[(2, 11)] = ("TOPL", "B0")
slots[(0, 12)] = ("TOP", "bridge_extra")
slots[(1, 12)] = ("TOPL", "T0")
slots[(2, 12)] = ("TOPL", "half")

# bottom-plate tracks under each column
# A floating trim far plate takes up whatever couples to its track, so the trim tracks are
# kept short and have empty places beside them.
tracks = {
    0: ["B9", "B8", "B7", "B6", "B4", "B3", "B1", "TOPL", None, None, "T3"],
    1: ["B9", "B5", "B3", "B2", None, "T2", None, "T1", None, "T0"],
    2: ["BH", "B9", "B8", "B7", "B6", "B4", "B3", "B1", "B0", None, "T3"],
}
bottom_net = {"bridge": "TOPL", "bridge_extra": "TOPL", "half": "BH"}


def track_x(column, index):
    return plate_origin(column, 0)[0] + 0.19 + index * TRACK_PITCH


track_top = {}


def plate(column, row, net):
    x, y = plate_origin(column, row)
    box(MET3, x, y, x + PLATE_WIDTH, y + PLATE_HEIGHT)
    index = tracks[column].index(net)
    xv = track_x(column, index)
    square(VIA2, xv, y + 0.165, 0.2)
    box(MET2, xv - 0.14, y + 0.165 - 0.185, xv + 0.14, y + 0.165 + 0.185)
    if net != "TOPL":
        track_top[(column, index)] = max(track_top.get((column, index), 0), y + 0.35)


# active units
for (column, row), (top, name) in slots.items():
    x, y = capm_region_center(column, row)
    plate(column, row, bottom_net.get(name, name))
    if name == "bridge_extra":
        xs, ys = x - UNIT / 2 + BRIDGE_EXTRA / 2, y + UNIT / 2 - BRIDGE_EXTRA / 2
        mim(xs, ys, BRIDGE_EXTRA)
        box(MET4, TOP_BUS[0], ys - 0.2, xs, ys + 0.2)
        # its bottom plate joins TOPL through a via3 beside the capacitor
        square(VIA3, x + 1.0, y, 0.2)
        square(MET4, x + 1.0, y, 0.4)

        # The termination uses this TOPL plate as its bottom plate and takes its top plate
        # down to the VSSA rung, because the half unit holds the slot it had.
        xt, yt = x - UNIT / 2 + TERMINATION / 2, y - UNIT / 2 + TERMINATION / 2
        mim(xt, yt, TERMINATION)
        rung = plate_origin(0, row)[1] - 0.6
        box(MET4, xt - 0.2, rung, xt + 0.2, yt)
    elif name == "half":
        mim(x, y, HALF)
    elif name in trim_units:
        offset = (TRIM + 0.84) / 2
        places = [(-1, 1), (-1, -1), (1, 1), (1, -1)][:trim_units[name]]
        for dx, dy in places:
            mim(x + dx * offset, y + dy * offset, TRIM)
        for dx in sorted({dx for dx, dy in places}):
            centres = [y + dy * offset for px, dy in places if px == dx]
            box(MET4, x + dx * offset - 0.4, min(min(centres) - 0.4, y - 0.5),
                x + dx * offset + 0.4, max(centres) + 0.4)
    else:
        mim(x, y, UNIT)

# bridge bottom plates joined on met2
bridge_x = track_x(0, tracks[0].index("TOPL"))
box(MET2, bridge_x - 0.1, plate_origin(0, 12)[1] + 0.1, bridge_x + 0.1, plate_origin(0, 11)[1] + 0.3)

# dummy rows, both plates on VSSA
for row in (-1, ACTIVE_ROWS):
    x, y = plate_origin(0, row)
    box(MET3, x, y, ARRAY_RIGHT, y + PLATE_HEIGHT)
    for column in range(3):
        mim(*capm_region_center(column, row), UNIT)
    _, ys = capm_region_center(0, row)
    for gap in range(2):
        square(VIA3, x + PLATE_WIDTH + PLATE_SPACE / 2 + gap * PITCH_X, ys, 0.2)
    box(MET4, LEFT_POST[0], ys - STRAP_HEIGHT / 2, RIGHT_POST[1], ys + STRAP_HEIGHT / 2)

# top-plate straps, each across whole plates so that every unit sees the same met4
for row in range(ACTIVE_ROWS):
    _, ys = capm_region_center(0, row)
    top = [c for c in range(3) if slots[(c, row)][0] == "TOP" and slots[(c, row)][1] != "bridge_extra"]
    topl = [c for c in range(3) if slots[(c, row)][0] == "TOPL"]
    if top:
        box(MET4, TOP_BUS[0], ys - STRAP_HEIGHT / 2,
            plate_origin(max(top), row)[0] + PLATE_WIDTH, ys + STRAP_HEIGHT / 2)
    if slots[(0, row)][1] == "bridge_extra":
        box(MET4, capm_region_center(0, row)[0] + 0.8, ys - STRAP_HEIGHT / 2,
            TOPL_BUS[1], ys + STRAP_HEIGHT / 2)
    elif topl:
        box(MET4, plate_origin(min(topl), row)[0], ys - STRAP_HEIGHT / 2,
            TOPL_BUS[1], ys + STRAP_HEIGHT / 2)

    # posts where no strap leaves the row on that side
    upper = plate_origin(0, row)[1] + PLATE_HEIGHT + 0.6
    lower = plate_origin(0, row)[1] - 0.6
    if not top and slots[(0, row)][1] != "bridge_extra":
        box(MET4, LEFT_POST[0], lower, LEFT_POST[1], upper)
    if not topl:
        box(MET4, RIGHT_POST[0], lower, RIGHT_POST[1], upper)

for row in (-1, ACTIVE_ROWS):
    upper = plate_origin(0, row)[1] + PLATE_HEIGHT + (0.6 if row == ACTIVE_ROWS else 0)
    lower = plate_origin(0, row)[1] - (0.6 if row == -1 else 0)
    box(MET4, LEFT_POST[0], lower, LEFT_POST[1], upper)
    box(MET4, RIGHT_POST[0], lower, RIGHT_POST[1], upper)

# rungs, each tied down to the met2 line
tie_top = 0
for row in range(-1, ACTIVE_ROWS):
    yg = plate_origin(0, row)[1] - 0.6
    box(MET4, TIE_PAD[0], yg - RUNG_HEIGHT / 2, RIGHT_POST[1], yg + RUNG_HEIGHT / 2)
    box(MET4, TIE_PAD[0], yg - 0.165, TIE_PAD[1], yg + 0.165)
    square(VIA3, TIE_X, yg, 0.2)
    box(MET3, TIE_X - 0.165, yg - 0.55, TIE_X + 0.165, yg + 0.25)
    square(VIA2, TIE_X, yg - 0.35, 0.2)
    box(MET2, TIE_X - 0.14, yg - 0.535, TIE_X + 0.14, yg - 0.165)
    tie_top = max(tie_top, yg - 0.165)
box(MET2, TIE_X - 0.14, 0, TIE_X + 0.14, tie_top)

box(MET4, TOP_BUS[0], 0, TOP_BUS[1], capm_region_center(0, 0)[1] + STRAP_HEIGHT / 2)
box(MET4, TOPL_BUS[0], 0, TOPL_BUS[1], capm_region_center(0, 0)[1] + STRAP_HEIGHT / 2)
cell.add(gdstk.Label("TOP", (sum(TOP_BUS) / 2, 0.5), layer=MET4_LABEL[0], texttype=MET4_LABEL[1]))
cell.add(gdstk.Label("TOPL", (sum(TOPL_BUS) / 2, 0.5), layer=MET4_LABEL[0], texttype=MET4_LABEL[1]))

# tracks to the bottom edge, joined on met1 where a net has more than one
for (column, index), end in track_top.items():
    xv = track_x(column, index)
    box(MET2, xv - TRACK_WIDTH / 2, 0, xv + TRACK_WIDTH / 2, end)

ends = {}
for column, nets in tracks.items():
    for index, net in enumerate(nets):
        if net not in ("TOPL", None):
            ends.setdefault(net, []).append(track_x(column, index))
ends["VSSA"] = [TIE_X]
joined = ["B9", "B8", "B7", "B6", "B4", "B3", "B1", None, None, "T3"]
for index, net in enumerate(joined):
    if net is None:
        continue
    yj = JOIN_BOTTOM + index * JOIN_PITCH + 0.13
    box(MET1, min(ends[net]) - 0.2, yj - 0.13, max(ends[net]) + 0.2, yj + 0.13)
    for xv in ends[net]:
        square(VIA1, xv, yj, 0.15)
        box(MET2, xv - 0.13, yj - 0.16, xv + 0.13, yj + 0.16)

for net, xs in ends.items():
    cell.add(gdstk.Label(net, (xs[0], 0.1), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))

height = plate_origin(0, -1)[1] + PLATE_HEIGHT + TOP_MARGIN
box(BOUNDARY, 0, 0, WIDTH, height)

library = gdstk.Library("cdac", unit=1e-6, precision=1e-9)
library.add(cell)
output = pathlib.Path("build/gds/cdac.gds")
output.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(output)
print(f"cdac {WIDTH:.2f} x {height:.2f} um, written to {output}")
