# ============================================================================
# gs_dtc_core.py          Layout of the DTC ramp, comparator and DAC
# ============================================================================

import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS_OUT = os.path.join(ROOT, "build", "layout", "gs_dtc_core.gds")
PNG_OUT = os.path.join(ROOT, "doc", "plots", "gs_dtc_core.png")
KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A", "libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")
SC = "sky130_fd_sc_hd__"

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44), "poly":  (66, 20),
    "licon": (66, 44), "npc":   (95, 20), "li":    (67, 20), "mcon":  (67, 44),
    "m1":    (68, 20), "via1":  (68, 44), "m2":    (69, 20), "via2":  (69, 44),
    "m3":    (70, 20), "via3":  (70, 44), "m4":    (71, 20), "capm":  (89, 44),
    "nsdm":  (93, 44), "psdm":  (94, 20), "lvtn":  (125, 44), "hvtp":  (78, 44),
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
# All lengths are integer nanometres.

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
top = layout.create_cell("gs_dtc_core")
into = [top]


def rect(name, x1, y1, x2, y2):
    into[-1].shapes(layer[name]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    rect(name, x - size // 2, y - size // 2, x - size // 2 + size, y - size // 2 + size)


def pad(name, x, y, width, height):
    rect(name, x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)


def wire(name, x1, y1, x2, y2, width):
    half = width // 2
    if y1 == y2:
        rect(name, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 - half + width)
    elif x1 == x2:
        rect(name, x1 - half, min(y1, y2) - half, x1 - half + width, max(y1, y2) + half)
    else:
        raise ValueError("wire is not straight")


def label(x, y, text):
    top.shapes(layout.layer(70, 5)).insert(db.Text(text, db.Trans(x, y)))
    top.shapes(layout.layer(70, 16)).insert(db.Box(x - 150, y - 150, x + 150, y + 150))


# via stacks, centred; the pads meet each metal's minimum area
STACK = ["li", "m1", "m2", "m3", "m4"]


def via(x, y, lower, upper, li=True):
    """li=False leaves out the li1 pad, for a kit cell's own pin."""
    for index in range(STACK.index(lower), STACK.index(upper)):
        below = STACK[index]
        if below == "li":
            square("mcon", x, y, 170)
            if li:
                pad("li", x, y, 170, 330)
            square("m1", x, y, 290)
        elif below == "m1":
            square("via1", x, y, 150)
            square("m1", x, y, 320)
            square("m2", x, y, 320)
        elif below == "m2":
            square("via2", x, y, 200)
            pad("m2", x, y, 370, 280)
            square("m3", x, y, 500)
        else:
            square("via3", x, y, 200)
            square("m3", x, y, 500)
            square("m4", x, y, 500)


def contacts(start, stop, size, space):
    """Centres of a column of cuts, centred in start..stop."""
    count = max(1, (stop - start + space) // (size + space))
    span = count * size + (count - 1) * space
    first = start + (stop - start - span) // 2 + size // 2
    return [first + index * (size + space) for index in range(count)]


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------
# Each transistor is its own cell. Gate fingers run up from the diffusion to
# a contacted poly bar whose pad lies to the left; the sources run down to a
# bus, the drains up to another that ends in a pad on the right, and the
# body tap lies below. Fingers are split to 12 um at most, so that no
# diffusion lies 15 um from its tap.

SD = 290
MAX_FINGER = 12000


class Mos:
    def __init__(self, name, kind, w, l, nf=1, lvt=False, diode=False, tied=False):
        while w // nf > MAX_FINGER or (w // nf) * nf != w:
            nf += 1
        self.kind, self.l, self.nf, self.finger = kind, l, nf, w // nf
        self.width = nf * l + (nf + 1) * SD
        self.cell = layout.create_cell(name)
        into.append(self.cell)
        self.draw(lvt, diode, tied)
        into.pop()

    def draw(self, lvt, diode, tied):
        l, nf, width, top_y = self.l, self.nf, self.width, self.finger
        rect("diff", 0, 0, width, top_y)
        rect("nsdm" if self.kind == "n" else "psdm", -125, -125, width + 125, top_y + 125)
        if lvt:
            rect("lvtn", -180, -180, width + 180, top_y + 180)

        # gates and bar
        bar_lo, bar_hi = top_y + 250, top_y + 580
        bar_y = (bar_lo + bar_hi) // 2
        gates = [SD + k * (l + SD) for k in range(nf)]
        for gx in gates:
            rect("poly", gx, -130, gx + l, bar_hi)
        rect("poly", -765, bar_lo, gates[-1] + l + 90, bar_hi)
        cuts = [-600] + [gx + l // 2 for gx in (gates if l >= 170 or nf == 1 else gates[::2])]
        for cx in cuts:
            square("licon", cx, bar_y, 170)
        # npc encloses each poly contact by 0.1 um on all sides (licon.15)
        rect("npc", cuts[0] - 185, bar_y - 185, cuts[-1] + 185, bar_y + 185)
        rect("li", cuts[0] - 165, bar_y - 85, cuts[-1] + 165, bar_y + 85)
        square("mcon", cuts[0], bar_y, 170)
        square("m1", cuts[0], bar_y, 290)

        # source and drain columns
        sources, drains = [], []
        for k in range(nf + 1):
            cx = k * (l + SD) + SD // 2
            ys = contacts(60, top_y - 60, 170, 170)
            for cy in ys:
                square("licon", cx, cy, 170)
            rect("li", cx - 85, ys[0] - 165, cx + 85, ys[-1] + 165)
            ms = contacts(ys[0] - 85, ys[-1] + 85, 170, 190)
            for cy in ms:
                square("mcon", cx, cy, 170)
            if k % 2 == 0:
                rect("m1", cx - 115, -480, cx + 115, ms[-1] + 145)
                sources.append(cx)
            else:
                rect("m1", cx - 115, ms[0] - 145, cx + 115, top_y + 1110)
                drains.append(cx)
        rect("m1", sources[0] - 115, -480, sources[-1] + 115, -200)
        rect("m1", -745 if diode else drains[0] - 115, top_y + 830, width + 760, top_y + 1110)
        if diode:
            rect("m1", -745, bar_y - 145, -455, top_y + 1110)

        # body tap, with the sources tied to it where they share its net
        rect("tap", 0, -1100, width, -690)
        rect("psdm" if self.kind == "n" else "nsdm", -125, -1225, width + 125, -565)
        xs = contacts(60, width - 60, 170, 170)
        for cx in xs:
            square("licon", cx, -895, 170)
        rect("li", xs[0] - 165, -980, xs[-1] + 165, -810)
        for cx in contacts(xs[0] - 85, xs[-1] + 85, 170, 190):
            square("mcon", cx, -895, 170)
        rect("m1", -145, -1040, width + 145, -750)
        if tied:
            rect("m1", sources[0] - 115, -1040, sources[-1] + 115, -200)
        if self.kind == "p":
            rect("nwell", -380, -1480, width + 380, top_y + 380)

        self.local = {"g": (-600, bar_y), "s": (SD // 2, -340), "d": (width + 600, top_y + 970)}

    def place(self, x0, level, face="up", mirror=False, rail=None):
        """face up: diffusion tops at level, pins up; face down: tops turned
        down to level. rail: the y of the row's tap rail, strapped on met1."""
        if face == "up":
            trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0,
                             db.Vector(x0 + (self.width if mirror else 0), level - self.finger))
        else:
            trans = db.Trans(db.Trans.M0, db.Vector(x0, level + self.finger))
        top.insert(db.CellInstArray(self.cell.cell_index(), trans))
        for name, (x, y) in self.local.items():
            point = trans * db.Point(x, y)
            setattr(self, name, (point.x, point.y, "m1"))
        self.tap = tap = trans * db.Box(-145, -1040, self.width + 145, -750)
        if rail is not None:
            rect("m1", tap.left, rail, tap.right, tap.bottom if face == "up" else tap.top)
        return self


# ----------------------------------------------------------------------------
# MIM capacitors and kit cells
# ----------------------------------------------------------------------------

def mim(x, y, width, height, plate=True):
    """Top plate at x, y (lower left) with its via3 field and met4 cover."""
    rect("capm", x, y, x + width, y + height)
    if plate:
        rect("m3", x - 140, y - 140, x + width + 140, y + height + 140)
    for cx in contacts(x + 140, x + width - 140, 200, 200):
        for cy in contacts(y + 140, y + height - 140, 200, 200):
            square("via3", cx, cy, 200)
    rect("m4", x, y, x + width, y + height)


kit = db.Layout()
kit.read(KIT_GDS)
kit_cells = {}

# li1 pin squares used, in the kit cell's own frame
PIN = {
    "inv_1":         {"A": (445, 1190), "Y": (905, 1190)},
    "buf_1":         {"A": (230, 1190), "X": (1140, 1870)},
    "buf_2":         {"A": (230, 1190), "X": (1145, 1870)},
    "dlygate4sd3_1": {"A": (230, 1190), "X": (3470, 1190)},
    "nor3_1":        {"A": (1615, 850), "B": (695, 1530), "C": (235, 1190), "Y": (235, 2210)},
    "o21ai_4":       {"A1": (1150, 1530), "A2": (2070, 1190), "B1": (4370, 1190), "Y": (5750, 850)},
    "nand2_1":       {"A": (1145, 1190), "B": (225, 1190), "Y": (685, 850)},
    "and2_1":        {"A": (230, 1190), "B": (1150, 1190), "X": (2070, 850)},
}

# plate drivers: A is taken high on its own li1 so that B's wire passes under it
DRIVER_PIN = {"A": (230, 1530), "B": (1150, 1190), "X": (2070, 850)}
DRIVER_PIN_4 = {"A": (230, 1530), "B": (690, 1190), "X": (2990, 850)}


def width_of(kind):
    return kit.cell(SC + kind).bbox().width() - 380


class Std:
    """A kit cell at x, y; flip mirrors it about its own middle row line, mirror about x."""

    def __init__(self, kind, x, y, flip=False, mirror=False):
        if kind not in kit_cells:
            cell = layout.create_cell(SC + kind)
            cell.copy_tree(kit.cell(SC + kind))
            kit_cells[kind] = cell
        turn = {(0, 0): db.Trans.R0, (1, 0): db.Trans.M0, (0, 1): db.Trans.M90, (1, 1): db.Trans.R180}
        trans = db.Trans(turn[(flip, mirror)], db.Vector(x + width_of(kind) * mirror, y + 2720 * flip))
        top.insert(db.CellInstArray(kit_cells[kind].cell_index(), trans))
        self.kind, self.trans = kind, trans

    def pin(self, name, table=None):
        point = self.trans * db.Point(*(table or PIN[self.kind])[name])
        return point.x, point.y, "kit"


# ----------------------------------------------------------------------------
# Capacitor DAC
# ----------------------------------------------------------------------------
# 16 x 16 units on a 3.32 um pitch inside a ring of dummies. The pitch keeps
# every top plate 1.34 um from another unit's bottom plate where a via2 sits
# beside a unit. Bits 7 to 5 take half rows of eight units, one slice and
# driver each, mirrored about both centre lines. Rows 7 and 8 hold a block
# of four columns of bit 4 at each end, so each bit 4 slice spans both rows,
# and bits 3 to 0 between them in a common-centroid map, fed unit by unit
# from met2 tracks under the units.

PITCH, UNIT = 3320, 1500
LEFT_X, COLUMN = 0, 3220
ARRAY_X, ARRAY_Y = 8900, 4000
RIGHT_X = ARRAY_X + 16 * PITCH + 4000
SLICE_ROWS = {7: [0, 1, 2, 3, 12, 13, 14, 15], 6: [4, 5, 10, 11], 5: [6, 9]}

#   rows 7 and 8, columns 4 to 11
#   row 8:  p3 p3 p2 p1 dm p2 p3 p3
#   row 7:  p3 p3 p2 p0 p1 p2 p3 p3
# plates as (net, first row, first column, last row, last column, tongue)
PLATES = [("p4a", 7, 0, 8, 3, False), ("p4b", 7, 12, 8, 15, False),
          ("p3", 7, 4, 8, 5, False), ("p3", 7, 10, 8, 11, False),
          ("p2", 7, 6, 8, 6, True), ("p2", 7, 9, 8, 9, True),
          ("p0", 7, 7, 7, 7, True), ("p1", 7, 8, 7, 8, True),
          ("p1", 8, 7, 8, 7, True), ("dummy", 8, 8, 8, 8, True)]


def cap_x(column):
    return ARRAY_X + column * PITCH


def cap_y(row):
    return ARRAY_Y + row * PITCH


def cell_y(row):
    return cap_y(row) - 500


SPINE_X = cap_x(14) + UNIT + 910
TRACK8 = {"p3": cap_y(8) + 120, "p2": cap_y(8) + 570, "p1": cap_y(8) + 1020}
TRACK7 = {"p1": cap_y(7) + 120, "p0": cap_y(7) + 570}
P1_X, P0_X = LEFT_X + COLUMN + 500, RIGHT_X - 500


def slice_nets():
    nets = {}
    for bit, rows in SLICE_ROWS.items():
        letters = iter("abcdefghijklmnop")
        for row in rows:
            for half in "LR":
                nets[(row, half)] = "p%d%s" % (bit, next(letters))
    return nets


def draw_array():
    # units and their top-plate rows, joined by the spine
    for row in range(16):
        for column in range(16):
            mim(cap_x(column), cap_y(row), UNIT, UNIT, plate=False)
        rect("m4", cap_x(0), cap_y(row), cap_x(15) + UNIT, cap_y(row) + UNIT)
    rect("m4", SPINE_X - 300, cap_y(0), SPINE_X + 300, 60400)

    # half-row slice plates
    for (row, half), net in slice_nets().items():
        first, last = (0, 7) if half == "L" else (8, 15)
        rect("m3", cap_x(first) - 140, cap_y(row) - 140, cap_x(last) + UNIT + 140, cap_y(row) + UNIT + 140)

    # centre rows
    for net, row1, column1, row2, column2, tongue in PLATES:
        rect("m3", cap_x(column1) - (465 if tongue else 140), cap_y(row1) - 140,
             cap_x(column2) + UNIT + 140, cap_y(row2) + UNIT + 140)
    feeds = [("p3", cap_x(5) - 910, TRACK8["p3"]), ("p3", cap_x(11) - 910, TRACK8["p3"]),
             ("p2", cap_x(6) - 300, TRACK8["p2"]), ("p2", cap_x(9) - 300, TRACK8["p2"]),
             ("p1", cap_x(7) - 300, TRACK8["p1"]), ("p1", cap_x(8) - 300, TRACK7["p1"]),
             ("p0", cap_x(7) - 300, TRACK7["p0"])]
    for net, x, y in feeds:
        square("via2", x, y, 200)
        pad("m2", x, y, 370, 280)
    square("via3", cap_x(8) - 240, cap_y(8) + 750, 200)
    wire("m2", P1_X, TRACK8["p1"], cap_x(7) - 300, TRACK8["p1"], 200)
    wire("m2", P1_X, TRACK7["p1"], cap_x(8) - 300, TRACK7["p1"], 200)
    wire("m2", P0_X, TRACK7["p0"], cap_x(7) - 300, TRACK7["p0"], 200)

    # dummy ring, both plates on vss
    low, high = cap_x(-1) - 140, cap_x(16) + UNIT + 140
    for row in (-1, 16):
        rect("m3", low, cap_y(row) - 140, high, cap_y(row) + UNIT + 140)
    for column in (-1, 16):
        rect("m3", cap_x(column) - 140, cap_y(-1) - 140, cap_x(column) + UNIT + 140, cap_y(16) + UNIT + 140)
    for row in range(-1, 17):
        for column in range(-1, 17):
            if 0 <= row <= 15 and 0 <= column <= 15:
                continue
            x, y = cap_x(column), cap_y(row)
            mim(x, y, UNIT, UNIT, plate=False)
            if column in (-1, 16):
                gy = y + UNIT + 910 if row < 16 else y - 910
                rect("m4", x, min(y, gy - 165), x + UNIT, max(y + UNIT, gy + 165))
                square("via3", x + 750, gy, 200)
            else:
                gx = x - 910 if (row, column) != (16, 15) else x + UNIT + 910
                rect("m4", min(x, gx - 165), y, max(x + UNIT, gx + 165), y + UNIT)
                square("via3", gx, y + 750, 200)


# ----------------------------------------------------------------------------
# Plate drivers
# ----------------------------------------------------------------------------
# One column of drivers on each side, a driver on the 3.32 um pitch of each
# row, so that its output runs straight under the dummies to its plate. The
# rows alternate in flip; the 0.6 um between them is bridged on met1, li1,
# nwell, hvtp and the implants. live runs on met3 over the A pins, the codes
# on met3 outside.

SUPPLY_LOW, TOP_Y = -5100, 124800
CODE_X = {}


def driver_column(side, cells):
    """cells: row -> (kind, net, code); side 'L' drives rightwards."""
    x0 = LEFT_X if side == "L" else RIGHT_X
    codes = sorted({code for _, _, code in cells.values()}, reverse=True)
    outward = -1 if side == "L" else 1
    edge = x0 if side == "L" else x0 + COLUMN
    code_x = {code: edge + outward * (460 + 600 + index * 700) for index, code in enumerate(codes)}
    CODE_X[side] = code_x
    live_x = x0 + 230 if side == "L" else x0 + COLUMN - 230
    rows = sorted(cells)
    low, high = cell_y(rows[0]), cell_y(rows[-1]) + 2720
    tap_x = x0 - 460 if side == "L" else x0 + COLUMN
    outputs = {}

    for row in rows:
        y = cell_y(row)
        flip = row % 2 != 0
        Std("tapvpwrvgnd_1", tap_x, y, flip=flip)
        x1, x2 = min(tap_x, x0), max(tap_x + 460, x0 + COLUMN)
        if row < rows[-1]:
            # rail bridges to the next row
            rect("m1", x1, y + 2480, x2, y + PITCH + 240)
            rect("li", x1, y + 2635, x2, y + PITCH + 85)
            rect("nsdm" if flip else "psdm", x1, y + 2720, x2, y + PITCH)
        if not flip:
            rect("nwell", x1 - 190, y + 1305, x2 + 190, y + PITCH + 1415)
            rect("hvtp", x1, y + 1250, x2, y + PITCH + 1470)
        rect("m1", x1, y - 240, x2, y + 240)
        rect("m1", x1, y + 2480, x2, y + 2960)

        # supply stacks on the rails, one for each pair of rails
        top_net = "vss" if flip else "vdd"
        rail_x = {"vss": x0 + (2500 if side == "L" else COLUMN - 2500),
                  "vdd": x0 + (1500 if side == "L" else COLUMN - 1500)}
        via(rail_x[top_net], y + 2720 + (PITCH - 2720) // 2 if row < rows[-1] else y + 2720, "m1", "m4")
        if row == rows[0]:
            via(rail_x["vdd" if flip else "vss"], y, "m1", "m4")

        kind, net, code = cells[row]
        table = DRIVER_PIN_4 if kind == "and2_4" else DRIVER_PIN
        cell = Std(kind, x0 if side == "L" else x0 + COLUMN - width_of(kind), y, flip=flip, mirror=(side == "R"))

        # live on A
        ax, ay, _ = cell.pin("A", table)
        via(ax, ay, "li", "m2", li=False)
        square("via2", ax, ay, 200)
        pad("m2", ax, ay, 280, 370)
        square("m3", ax, ay, 500)

        # code on B, on met2 out to its line
        bx, by, _ = cell.pin("B", table)
        via(bx, by, "li", "m2", li=False)
        wire_y = by - 60 if not flip else by + 60
        wire("m2", bx, wire_y, code_x[code], wire_y, 140)
        via(code_x[code], wire_y, "m2", "m3")

        # output on met2 to its plate or track
        xx, xy, _ = cell.pin("X", table)
        via(xx, xy, "li", "m2", li=False)
        outputs[net] = (xx, xy)

    # live, codes and supplies along the column
    wire("m3", live_x, low, live_x, high if side == "R" else 57600, 300)
    for code, x in code_x.items():
        wire("m3", x, low, x, high, 300)
    for offset, net in ((2500, "vss"), (1500, "vdd")):
        x = x0 + (offset if side == "L" else COLUMN - offset)
        wire("m4", x, SUPPLY_LOW, x, high + 300 if side == "R" else TOP_Y, 600)
    return outputs


def draw_drivers():
    slices = slice_nets()
    left, right = [{row: ("and2_4", net, "code" + net[1]) for (row, half), net in slices.items() if half == side}
                   for side in "LR"]
    left.update({-1: ("and2_1", "p1", "code1"), 7: ("and2_4", "p4a", "code4"), 8: ("and2_4", "p3", "code3")})
    right.update({-1: ("and2_1", "p0", "code0"), 7: ("and2_4", "p4b", "code4"), 8: ("and2_2", "p2", "code2")})
    outputs = driver_column("L", left)
    outputs.update(driver_column("R", right))

    # dummy ring to vss, through a dummy's met4 on each side
    for x, column in ((LEFT_X + 2500, -1), (RIGHT_X + COLUMN - 2500, 16)):
        wire("m4", x, cap_y(12) + 750, cap_x(column) + 750, cap_y(12) + 750, 600)

    # slice feeds into the gap beside a plate's first or last unit
    feeds = dict(slices)
    feeds[(7, "L")], feeds[(7, "R")] = "p4a", "p4b"
    for (row, half), net in feeds.items():
        xx, xy = outputs[net]
        gap = cap_x(0) + UNIT + 910 if half == "L" else cap_x(15) - 910
        wire("m2", xx, xy, gap, xy, 200)
        via(gap, xy, "m2", "m3")

    # centre-row tracks out to the drivers
    xx, xy = outputs["p3"]
    rect("m2", xx - 160, TRACK8["p3"] - 100, xx + 160, xy)
    wire("m2", xx, TRACK8["p3"], cap_x(11) - 910, TRACK8["p3"], 200)
    xx, xy = outputs["p2"]
    rect("m2", xx - 160, xy, xx + 160, TRACK8["p2"] + 100)
    wire("m2", xx, TRACK8["p2"], cap_x(6) - 300, TRACK8["p2"], 200)
    for net, line_x, tracks in (("p1", P1_X, (TRACK7["p1"], TRACK8["p1"])), ("p0", P0_X, (TRACK7["p0"],))):
        xx, xy = outputs[net]
        wire("m2", xx, xy, line_x, xy, 200)
        via(line_x, xy, "m2", "m3")
        wire("m3", line_x, xy, line_x, tracks[-1], 300)
        for y in tracks:
            via(line_x, y, "m2", "m3")

    # codes of both columns joined under the array, then the supplies
    for index, code in enumerate(("code7", "code6", "code5", "code4")):
        y = -1000 - index * 700
        for side in "LR":
            x = CODE_X[side][code]
            wire("m3", x, y, x, cell_y(-1), 300)
            track_via(x, y)
        wire("m2", CODE_X["L"][code], y, CODE_X["R"][code], y, 200)
    for side, codes in (("L", "765431"), ("R", "20")):
        for code in codes:
            label(CODE_X[side]["code" + code], cell_y(15) + 2500, "code" + code)
    for y, net in ((-4000, "vdd"), (-5000, "vss")):
        ends = (LEFT_X + 1500, RIGHT_X + COLUMN - 1500) if net == "vdd" else (LEFT_X + 2500, RIGHT_X + COLUMN - 2500)
        wire("m3", ends[0], y, ends[1], y, 600)
        for x in ends:
            via(x, y, "m3", "m4")

    # live of both columns joined over the array, then up to the logic
    right_live = RIGHT_X + COLUMN - 230
    wire("m3", right_live, cell_y(15) + 2720, right_live, 57200, 300)
    for x in (LEFT_X + 230, right_live):
        via(x, 57200, "m2", "m3")
    wire("m2", LEFT_X + 230, 57200, right_live, 57200, 200)
    via(LEFT_X + 230, 57600, "m3", "m4")


# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------
# Every pin drops a met2 line to its net's met3 track, on a level written
# out below. Nets of the row beneath a channel lie low in it and those of
# the row above lie high, so that lines from the two rows never overlap.
# Lines from one channel to the other rise on met4.

TRACK_PITCH = 700


def track_via(x, y, upper="m3"):
    """A via onto a 0.33 um track, its pads no taller than the track."""
    if upper == "m3":
        square("via2", x, y, 200)
        pad("m2", x, y, 280, 370)
        pad("m3", x, y, 370, 330)
    else:
        square("via3", x, y, 200)
        pad("m3", x, y, 380, 320)
        square("m4", x, y, 330)


def run(base, level, pins, cross=(), port=None):
    """A track at base + level pitches, with a drop from each pin and a via
    up to met4 at each x in cross. Returns the track's y."""
    y = base + level * TRACK_PITCH
    xs = [x for x, _, _ in pins] + list(cross)
    wire("m3", min(xs), y, max(max(xs), min(xs) + 800), y, 330)
    for x, pin_y, kind in pins:
        if kind == "m3":
            square("via2", x, pin_y, 200)
            pad("m2", x, pin_y, 370, 280)
        else:
            via(x, pin_y, "li" if kind == "kit" else kind, "m2", li=False)
        wire("m2", x, pin_y, x, y, 200)
        track_via(x, y)
    for x in cross:
        track_via(x, y, "m4")
    if port:
        label(min(xs), y, port)
    return y


def rise(x, y1, y2):
    wire("m4", x, y1, x, y2, 300)


def supply(x, y1, y2):
    """A met2 line from a pin or rail at y1 to a met1 rail at y2."""
    via(x, y1, "m1", "m2")
    wire("m2", x, y1, x, y2, 200)
    via(x, y2, "m1", "m2")


# ----------------------------------------------------------------------------
# Ramp and comparator row
# ----------------------------------------------------------------------------
# nfets with their diffusion tops in line under the first channel; the
# comparator pfet xpc and the first inverter xi1 sit between the comparator
# sinks and the ramp switches, so that cmp and r stay short. The ramp
# capacitor lies over xpc and the sinks, its bottom plate on vss as a
# shield; the coupling capacitor lies over the ramp switches on the spine.

R1_TOP, R1_RAIL = 72500, 61605
C1 = 75000
XCR = (54000, 61400, 12000)
XCS = (70000, 66700, 6700)


def ramp_row():
    up = {"face": "up", "rail": R1_RAIL}
    d = {}
    d["xnt"] = Mos("xnt", "n", 5000, 1000, diode=True, tied=True).place(4900, R1_TOP, **up)
    d["xntd"] = Mos("xntd", "n", 500, 150, tied=True).place(8280, R1_TOP, **up)
    for k, (w, x) in enumerate(((2000, 31090), (3000, 27710), (3000, 24330), (4000, 20950),
                                (5000, 17570), (6000, 14190), (7000, 10810)), 1):
        d["xnc%d" % k] = Mos("xnc%d" % k, "n", w, 1000, tied=True).place(x, R1_TOP, **up)
    d["xnc"] = Mos("xnc", "n", 10000, 1000, tied=True).place(34470, R1_TOP, **up)
    for k in range(1, 8):
        d["xcw%d" % k] = Mos("xcw%d" % k, "n", 1000, 150).place(53030 - (k - 1) * 2530, R1_TOP, **up)
    d["xncd"] = Mos("xncd", "n", 500, 150, tied=True).place(55560, R1_TOP, **up)
    d["xpc"] = Mos("xpc", "p", 28000, 450, nf=8, tied=True).place(60100, R1_TOP, mirror=True)
    d["xrp"] = Mos("xrp", "n", 4000, 150, tied=True).place(68110, R1_TOP, **up)
    d["xrr"] = Mos("xrr", "n", 20000, 150).place(70640, R1_TOP, **up)
    # the gate pads of xpc and xrp face each other 0.23 um apart, under the
    # 0.27 um npc spacing, so their npc is drawn as one (npc.2)
    (x1, y, _), (x2, _, _) = d["xpc"].g, d["xrp"].g
    rect("npc", x1 - 185, y - 185, x2 + 185, y + 185)
    d["xstr"] = Mos("xstr", "n", 16000, 150, nf=2).place(73610, R1_TOP, **up)
    d["xstd"] = Mos("xstd", "n", 16000, 150, nf=2).place(76580, R1_TOP, **up)
    d["xrx"] = Mos("xrx", "n", 4000, 150, tied=True).place(79550, R1_TOP, **up)
    rect("m1", 2200, R1_RAIL - 145, 81200, R1_RAIL + 145)
    via(2500, R1_RAIL, "m1", "m4")
    label(2500, R1_RAIL, "vss")

    # first inverter, turned over so that its pins face the channel; its
    # rails reach the vss rail on met2 and the pfet's tap on met1
    d["xi1"] = Std("inv_1", 57790, 73400 - 2720, flip=True)
    rect("m1", 57340, 73160, 57790, 73640)
    supply(57490, 73400, R1_RAIL)
    rect("m1", 58900, d["xpc"].tap.bottom, 59190, 70920)
    rect("m1", 58900, d["xpc"].tap.bottom, d["xpc"].tap.left + 100, d["xpc"].tap.top)
    rect("nwell", 57600, 70490, 59800, 72095)

    # ramp capacitor: top plate r, bottom plate vss on a tongue to the rail
    x, y, size = XCR
    mim(x, y, size, size)
    rect("m3", 52900, y - 140, x, R1_RAIL + 350)
    via(53300, R1_RAIL, "m1", "m3")
    rect("m4", x + size, 72300, 68450, 72900)

    # coupling capacitor: top plate x from the spine, bottom plate r, which
    # takes the ramp capacitor's top plate on a tongue
    x, y, size = XCS
    mim(x, y, size, size)
    rect("m3", 67950, 72100, x, 73100)
    square("via3", 68200, 72600, 200)
    rect("m4", SPINE_X - 300, 59800, 73300, 60400)
    rect("m4", 72700, 59800, 73300, y + 100)

    # x to the array reset switch
    xx, xy, _ = d["xrx"].d
    via(xx, xy, "m1", "m4")
    rect("m4", x + size - 100, 73000, xx + 250, 73720)
    return d


# ----------------------------------------------------------------------------
# Logic row
# ----------------------------------------------------------------------------
# Kit cells in one abutting run above the first channel: the phase chain,
# then the output logic, with a tap cell between groups.

KIT_Y = 87000
KIT_RUN = [("tap", 20390), ("xbra", "buf_2", 20850), ("xbd1", "buf_1", 22690),
           ("xbd2", "dlygate4sd3_1", 24070), ("xicn", "inv_1", 27750), ("tap", 29130),
           ("xpdg", "nor3_1", 29590), ("xrst", "o21ai_4", 31430), ("xlive", "and2_4", 37410),
           ("tap", 40630), ("xgate", "and2_1", 41090), ("tap", 43390), ("xron", "nand2_1", 43850),
           ("xon", "inv_1", 45230), ("xi2", "inv_1", 46610), ("tap", 47990)]


def logic_row():
    cells = {}
    for entry in KIT_RUN:
        if entry[0] == "tap":
            Std("tapvpwrvgnd_1", entry[1], KIT_Y)
        else:
            name, kind, x = entry
            cells[name] = Std(kind, x, KIT_Y)
    rect("m1", 2200, KIT_Y - 240, 20390, KIT_Y + 240)
    rect("m1", 1200, KIT_Y + 2480, 20390, KIT_Y + 2960)
    rect("m1", 48450, KIT_Y + 2480, 81000, KIT_Y + 2960)
    via(2500, KIT_Y, "m1", "m4")
    via(1500, KIT_Y + 2720, "m1", "m4")
    label(1500, KIT_Y + 2720, "vdd")

    # nor3_1's C and Y share an x, so Y leaves on met1 into the tap before it
    yx, yy, _ = cells["xpdg"].pin("Y")
    square("mcon", yx, yy, 170)
    rect("m1", 29200, yy - 115, yx + 145, yy + 115)
    rect("m1", 29200, yy - 460, 29520, yy + 115)
    return cells


# ----------------------------------------------------------------------------
# Bias and slope trim rows
# ----------------------------------------------------------------------------
# The slope trim nfets pair each step with its switch, largest step first,
# under the second channel; the bias pfets above it face down into it. The
# cascode capacitor lies over the cascode diodes.

R3_TOP, R3_RAIL = 103800, 90905
C2 = 105600
R4_FACE, R4_RAIL = 113600, 124495
XCCS = (63500, 90000, 14000)


def bias_rows():
    up = {"face": "up", "rail": R3_RAIL}
    down = {"face": "down", "rail": R4_RAIL}
    d = {}
    d["xnr"] = Mos("xnr", "n", 20000, 1000, diode=True, tied=True).place(4900, R3_TOP, **up)
    d["xnrd"] = Mos("xnrd", "n", 500, 150, tied=True).place(9570, R3_TOP, **up)
    d["xs0"] = Mos("xs0", "n", 20000, 1000, tied=True).place(12100, R3_TOP, **up)
    steps = {7: (14000, 7000, 16770, 21440), 6: (12000, 6000, 23970, 27350), 5: (10000, 5000, 29880, 33260),
             4: (8000, 4000, 35790, 39170), 3: (6000, 3000, 41700, 45080), 2: (6000, 3000, 47610, 50990),
             1: (4000, 2000, 53520, 56900)}
    for k, (w_step, w_switch, x_step, x_switch) in steps.items():
        d["xs%d" % k] = Mos("xs%d" % k, "n", w_step, 1000, tied=True).place(x_step, R3_TOP, **up)
        d["xw%d" % k] = Mos("xw%d" % k, "n", w_switch, 150).place(x_switch, R3_TOP, **up)
    d["xvc1"] = Mos("xvc1", "n", 40000, 500, nf=2, lvt=True, diode=True).place(59430, R3_TOP, **up)
    d["xvc2"] = Mos("xvc2", "n", 40000, 500, nf=2, lvt=True, diode=True, tied=True).place(64680, R3_TOP, **up)
    rect("m1", 2200, R3_RAIL - 145, 78600, R3_RAIL + 145)
    via(2500, R3_RAIL, "m1", "m4")

    d["xpt"] = Mos("xpt", "p", 3500, 450, diode=True, tied=True).place(4900, R4_FACE, **down)
    d["xpt2"] = Mos("xpt2", "p", 7000, 450, nf=2, tied=True).place(7730, R4_FACE, **down)
    d["xpte"] = Mos("xpte", "p", 4000, 150).place(11300, R4_FACE, **down)
    d["xpd"] = Mos("xpd", "p", 20000, 1000, diode=True, tied=True).place(13830, R4_FACE, **down)
    d["xpd2"] = Mos("xpd2", "p", 80000, 1000, nf=4, tied=True).place(18500, R4_FACE, **down)
    d["xpde"] = Mos("xpde", "p", 8000, 150).place(30910, R4_FACE, **down)
    d["xpcs"] = Mos("xpcs", "p", 40000, 1000, nf=2, tied=True).place(33440, R4_FACE, **down)
    d["xpce"] = Mos("xpce", "p", 2000, 150).place(40690, R4_FACE, **down)
    d["xpb"] = Mos("xpb", "p", 140000, 450, nf=40, diode=True, tied=True).place(43220, R4_FACE, **down)
    rect("nwell", 4520, R4_FACE - 380, 73490, R4_FACE + 10000 + 1480)
    rect("m1", 1200, R4_RAIL - 145, 73300, R4_RAIL + 145)
    via(1500, R4_RAIL, "m1", "m4")

    # cascode capacitor: bottom plate to the vss rail, top plate out on the right
    x, y, size = XCCS
    mim(x, y, size, size)
    rect("m3", x + size, y - 140, 78600, R3_RAIL + 400)
    via(78300, R3_RAIL, "m1", "m3")
    rect("m4", x + size, 103400, 79550, 104000)
    square("via3", 79300, 103700, 200)
    square("m3", 79300, 103700, 500)
    return d


# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------
# Levels of the first channel, bottom up: 0 cmp and the lower ramp shield,
# 1 r, 2 the upper shield, 3 to 7 the sink switch nodes and the ramp's own
# bias nets, 8 nt and the trim lines, then the nets of the logic row.

R_CROSS = {"vb": 60000, "vcas": 61000, "s": 62000, "nt": 20000, "enr_b": 21000}


def wiring(a, k, b):
    th_cross = {n: a["xcw%d" % n].g[0] + 600 for n in range(1, 8)}

    # r, shielded by vss above and below, tied at both ends
    r_pins = [a["xpc"].g, a["xrp"].d, a["xrr"].d, a["xstr"].d, (68700, 72600, "m3")]
    run(C1, 1, r_pins)
    left, right = min(x for x, _, _ in r_pins), max(x for x, _, _ in r_pins)
    y = C1 + TRACK_PITCH
    wire("m3", left - 800, y - TRACK_PITCH, 77300, y - TRACK_PITCH, 300)
    wire("m3", left - 800, y + TRACK_PITCH, right + 800, y + TRACK_PITCH, 300)
    for x in (left - 800, right + 800):
        wire("m3", x, y - TRACK_PITCH, x, y + TRACK_PITCH, 300)
    via(77300, R1_RAIL, "m1", "m2")
    wire("m2", 77300, R1_RAIL, 77300, C1, 200)
    track_via(77300, C1)

    # comparator node and sink switch nodes
    run(C1, 0, [a["xnc"].d] + [a["xcw%d" % n].d for n in range(1, 8)]
        + [a["xncd"].d, a["xi1"].pin("A"), a["xpc"].d])
    for n in range(1, 8):
        run(C1, n, [a["xnc%d" % n].d, a["xcw%d" % n].s])

    # ramp bias nets, crossing to the second channel on met4
    crossing = {}
    crossing["vb"] = run(C1, 4, [a["xrr"].s], cross=[R_CROSS["vb"]])
    crossing["s"] = run(C1, 5, [a["xstr"].s, a["xstd"].s], cross=[R_CROSS["s"]])
    crossing["vcas"] = run(C1, 6, [a["xstr"].g], cross=[R_CROSS["vcas"]])
    run(C1, 7, [k["xon"].pin("Y"), a["xstd"].g])
    crossing["nt"] = run(C1, 8, [a["xnt"].g, a["xntd"].d, a["xnc"].g]
                         + [a["xnc%d" % n].g for n in range(1, 8)], cross=[R_CROSS["nt"]])
    for n in range(1, 8):
        crossing["th%d" % n] = run(C1, 8, [a["xcw%d" % n].g], cross=[th_cross[n]])
    crossing["enr_b"] = run(C1, 10, [a["xntd"].g, k["xpdg"].pin("C"), a["xncd"].g],
                            cross=[R_CROSS["enr_b"]], port="enr_b")

    # vdd of xstd and of the comparator pfet, straight up to the logic row's rail
    supply(a["xstd"].d[0], a["xstd"].d[1], KIT_Y + 2720)
    supply(63000, a["xpc"].tap.center().y, KIT_Y + 2720)

    # logic row nets
    run(C1, 9, [k["xicn"].pin("Y"), k["xpdg"].pin("B")])
    run(C1, 9, [k["xrst"].pin("Y"), a["xrr"].g, a["xrx"].g])
    run(C1, 11, [(29360, k["xpdg"].pin("Y")[1] - 300, "m1"), a["xrp"].g])
    live = run(C1, 12, [k["xlive"].pin("X", DRIVER_PIN_4)], cross=[LEFT_X + 230])
    rise(LEFT_X + 230, 57600, live)
    run(C1, 12, [k["xgate"].pin("A"), k["xron"].pin("A"), k["xi2"].pin("Y")])
    run(C1, 13, [k["xbra"].pin("A"), k["xrst"].pin("A1"), k["xlive"].pin("A", DRIVER_PIN_4)], port="ref")
    run(C1, 13, [k["xron"].pin("Y"), k["xon"].pin("A")])
    run(C1, 13, [k["xi2"].pin("A"), a["xi1"].pin("Y")])
    run(C1, 14, [k["xbra"].pin("X"), k["xbd1"].pin("A"), k["xgate"].pin("B"), k["xron"].pin("B")], port="ref_a")
    run(C1, 15, [k["xbd1"].pin("X"), k["xbd2"].pin("A"), k["xpdg"].pin("A")])
    run(C1, 15, [k["xrst"].pin("B1"), k["xlive"].pin("B", DRIVER_PIN_4)], port="enr")
    run(C1, 15, [k["xgate"].pin("X")], port="dly")
    run(C1, 16, [k["xbd2"].pin("X"), k["xicn"].pin("A"), k["xrst"].pin("A2")])

    # second channel: trim step nodes and vcm low, then s, nr and the trim
    # lines, the bias pfets' nets high
    for n in range(1, 8):
        run(C2, 0, [b["xs%d" % n].d, b["xw%d" % n].s])
    run(C2, 0, [b["xvc1"].s, b["xvc2"].g])
    top_y = run(C2, 1, [b["xs0"].d] + [b["xw%d" % n].d for n in range(1, 8)], cross=[R_CROSS["s"]])
    rise(R_CROSS["s"], crossing["s"], top_y)
    run(C2, 2, [b["xnr"].g, b["xnrd"].d, b["xs0"].g, b["xpde"].d] + [b["xs%d" % n].g for n in range(1, 8)])
    th_level = {7: 3, 3: 3, 1: 3, 6: 4, 2: 4, 5: 5, 4: 6}
    for n, level in th_level.items():
        top_y = run(C2, level, [b["xw%d" % n].g], cross=[th_cross[n]], port="th%d" % n)
        rise(th_cross[n], crossing["th%d" % n], top_y)
    top_y = run(C2, 7, [b["xnrd"].g, b["xpte"].g, b["xpde"].g, b["xpce"].g], cross=[R_CROSS["enr_b"]])
    rise(R_CROSS["enr_b"], crossing["enr_b"], top_y)
    top_y = run(C2, 8, [b["xpte"].d], cross=[R_CROSS["nt"]])
    rise(R_CROSS["nt"], crossing["nt"], top_y)
    top_y = run(C2, 8, [b["xpce"].d, b["xvc1"].g, (79300, 103700, "m3")], cross=[R_CROSS["vcas"]])
    rise(R_CROSS["vcas"], crossing["vcas"], top_y)
    run(C2, 9, [b["xpt"].g, b["xpt2"].g], port="ib_thr")
    run(C2, 9, [b["xpt2"].d, b["xpte"].s])
    run(C2, 9, [b["xpd2"].d, b["xpde"].s])
    top_y = run(C2, 9, [b["xpb"].g], cross=[R_CROSS["vb"]])
    rise(R_CROSS["vb"], crossing["vb"], top_y)
    run(C2, 10, [b["xpd"].g, b["xpd2"].g, b["xpcs"].g], port="ib_dtc")
    run(C2, 10, [b["xpcs"].d, b["xpce"].s])


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    draw_array()
    draw_drivers()
    ramp = ramp_row()
    logic = logic_row()
    bias = bias_rows()
    wiring(ramp, logic, bias)

    os.makedirs(os.path.dirname(GDS_OUT), exist_ok=True)
    layout.write(GDS_OUT)
    picture()


def picture():
    from klayout import lay
    view = lay.LayoutView()
    view.load_layout(GDS_OUT, True)
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(PNG_OUT), exist_ok=True)
    view.save_image(PNG_OUT, 800, 1000)


if __name__ == "__main__":
    main()
