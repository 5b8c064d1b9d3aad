# ============================================================================
# gs_dtc_core.py          Layout of the DTC ramp, comparator and DAC
# ============================================================================

import os
import sys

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
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PINS   = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
# All lengths are integer nanometres.

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
top = layout.create_cell("gs_dtc_core")


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    half = size // 2
    rect(name, x - half, y - half, x - half + size, y - half + size)


def pad(name, x, y, width, height):
    rect(name, x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)


def wire(name, x1, y1, x2, y2, width):
    """A straight wire from one centre point to another, square ends."""
    half = width // 2
    if y1 == y2:
        rect(name, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 - half + width)
    elif x1 == x2:
        rect(name, x1 - half, min(y1, y2) - half, x1 - half + width, max(y1, y2) + half)
    else:
        raise ValueError("wire is not straight")


def label(metal, x, y, text, box=None):
    top.shapes(layout.layer(*LABELS[metal])).insert(db.Text(text, db.Trans(x, y)))
    if box is not None:
        top.shapes(layout.layer(*PINS[metal])).insert(db.Box(*box))


# via stacks, centred; the pads meet each metal's minimum area
STACK = ["li", "m1", "m2", "m3", "m4"]


def via(x, y, lower, upper, li=True):
    """li=False leaves out the li1 pad, for a kit cell's own pin."""
    for index in range(STACK.index(lower), STACK.index(upper)):
        below, above = STACK[index], STACK[index + 1]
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


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------
# Gate fingers run up from the diffusion to a contacted poly bar. Every
# source and drain column carries a met1 strip; the sources run down to a
# bus, the drains run up over the bar to another, and the body tap lies
# below. Each diffusion column is 0.29 um wide, so a one-finger device has
# the schematic's 0.29 um junctions. Fingers are split to 12 um at most, so
# that no diffusion lies 15 um from its tap.

SD = 290
MAX_FINGER = 12000


def contacts(start, stop, size, space):
    """Centres of a column of cuts, centred in start..stop."""
    count = max(1, (stop - start + space) // (size + space))
    span = count * size + (count - 1) * space
    first = start + (stop - start - span) // 2 + size // 2
    return [first + index * (size + space) for index in range(count)]


def fingers(w, nf):
    while w // nf > MAX_FINGER or (w // nf) * nf != w:
        nf += 1
    return nf


class Mos:
    """Pins, relative to the lower left of the diffusion: g, s, d, b."""

    def __init__(self, kind, w, l, nf, lvt=False):
        self.kind, self.w, self.l, self.lvt = kind, w, l, lvt
        self.nf = fingers(w, nf)
        self.finger = w // self.nf
        assert self.finger % 5 == 0
        self.width = self.nf * l + (self.nf + 1) * SD
        top_y = self.finger
        bar_y = top_y + 415
        self.pins = {"g": (-600, bar_y), "s": (SD // 2, -340),
                     "d": (self.width + 600, top_y + 970), "b": (self.width, -895)}
        self.bottom, self.top = -1420, top_y + 1110
        self.left, self.right = -900, self.width + 900

    def draw(self, x0, y0):
        l, nf, width = self.l, self.nf, self.width
        top_y = y0 + self.finger
        rect("diff", x0, y0, x0 + width, top_y)
        rect("nsdm" if self.kind == "n" else "psdm", x0 - 125, y0 - 125, x0 + width + 125, top_y + 125)
        if self.lvt:
            rect("lvtn", x0 - 180, y0 - 180, x0 + width + 180, top_y + 180)

        # gates and bar
        bar_lo, bar_hi = top_y + 250, top_y + 580
        bar_y = (bar_lo + bar_hi) // 2
        gates = [x0 + SD + k * (l + SD) for k in range(nf)]
        for gx in gates:
            rect("poly", gx, y0 - 130, gx + l, bar_hi)
        rect("poly", x0 - 765, bar_lo, gates[-1] + l + 90, bar_hi)
        cuts = [gx + l // 2 for gx in (gates if l >= 170 or nf == 1 else gates[::2])]
        cuts = [x0 - 600] + cuts
        for cx in cuts:
            square("licon", cx, bar_y, 170)
        rect("npc", cuts[0] - 100, bar_y - 185, cuts[-1] + 100, bar_y + 185)
        rect("li", cuts[0] - 165, bar_y - 85, cuts[-1] + 165, bar_y + 85)
        square("mcon", cuts[0], bar_y, 170)
        square("m1", cuts[0], bar_y, 290)

        # source and drain columns
        sources, drains = [], []
        for k in range(nf + 1):
            cx = x0 + k * (l + SD) + SD // 2
            ys = contacts(y0 + 60, top_y - 60, 170, 170)
            for cy in ys:
                square("licon", cx, cy, 170)
            rect("li", cx - 85, ys[0] - 165, cx + 85, ys[-1] + 165)
            ms = contacts(ys[0] - 85, ys[-1] + 85, 170, 190)
            for cy in ms:
                square("mcon", cx, cy, 170)
            if k % 2 == 0:
                rect("m1", cx - 115, y0 - 480, cx + 115, ms[-1] + 145)
                sources.append(cx)
            else:
                rect("m1", cx - 115, ms[0] - 145, cx + 115, top_y + 1110)
                drains.append(cx)
        rect("m1", sources[0] - 115, y0 - 480, sources[-1] + 115, y0 - 200)
        rect("m1", drains[0] - 115, top_y + 830, x0 + width + 760, top_y + 1110)

        # body tap
        tap_lo, tap_hi = y0 - 1100, y0 - 690
        rect("tap", x0, tap_lo, x0 + width, tap_hi)
        rect("psdm" if self.kind == "n" else "nsdm", x0 - 125, tap_lo - 125, x0 + width + 125, tap_hi + 125)
        tap_y = (tap_lo + tap_hi) // 2
        xs = contacts(x0 + 60, x0 + width - 60, 170, 170)
        for cx in xs:
            square("licon", cx, tap_y, 170)
        rect("li", xs[0] - 165, tap_y - 85, xs[-1] + 165, tap_y + 85)
        for cx in contacts(xs[0] - 85, xs[-1] + 85, 170, 190):
            square("mcon", cx, tap_y, 170)
        rect("m1", x0 - 145, tap_y - 145, x0 + width + 145, tap_y + 145)
        if self.kind == "p":
            rect("nwell", x0 - 380, tap_lo - 380, x0 + width + 380, top_y + 380)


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


class Cap:
    """A single MIM capacitor; its top plate leaves on met4 far enough from
    the plate edge for the kit's 1.34 um rule, its bottom plate on a tongue."""

    def __init__(self, w, l):
        self.w, self.l = w, l
        self.pins = {"t": (-1800, 300), "b": (200, -300)}
        self.bottom, self.top = -600, l + 140
        self.left, self.right = -3500, w + 140

    def draw(self, x0, y0):
        mim(x0, y0, self.w, self.l)
        rect("m3", x0 - 140, y0 - 600, x0 + 540, y0)
        rect("m4", x0 - 2050, y0, x0, y0 + 600)
        square("via3", x0 - 1800, y0 + 300, 200)
        square("m3", x0 - 1800, y0 + 300, 500)


kit = db.Layout()
kit.read(KIT_GDS)
placed = {}


def kit_cell(name):
    if name not in placed:
        cell = layout.create_cell(SC + name)
        cell.copy_tree(kit.cell(SC + name))
        placed[name] = cell
    return placed[name]


def kit_pins(kind):
    """Centres of the pin squares under each li1 label of a kit cell."""
    cell = kit.cell(SC + kind)
    boxes = [shape.box for shape in cell.shapes(kit.layer(67, 16)).each() if shape.is_box()]
    pins = {}
    for shape in cell.shapes(kit.layer(67, 5)).each():
        if not shape.is_text():
            continue
        point = db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y)
        for box in boxes:
            if box.contains(point):
                pins.setdefault(shape.text.string, []).append(box.center())
    return pins


def kit_ports(kind):
    path = os.path.join(os.path.dirname(os.path.dirname(KIT_GDS)), "spice", "sky130_fd_sc_hd.spice")
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == SC + kind:
                return words[2:]
    raise SystemExit("kit cell %s has no subcircuit" % kind)


# driver pins: A is taken high on its own li1 so that B's wire passes under it
PIN = {
    "and2_1": {"A": (230, 1530), "B": (1150, 1190), "X": (2070, 850)},
    "and2_2": {"A": (230, 1530), "B": (1150, 1190), "X": (2070, 850)},
    "and2_4": {"A": (230, 1530), "B": (690, 1190), "X": (2990, 850)},
}


def width_of(kind):
    return kit.cell(SC + kind).bbox().width() - 380


class Std:
    """A kit cell at x, y; flip mirrors it about its own middle row line, mirror about x."""

    def __init__(self, name, kind, x, y, flip=False, mirror=False):
        self.kind, self.x, self.y, self.flip, self.mirror = kind, x, y, flip, mirror
        width = width_of(kind)
        if flip and mirror:
            trans = db.Trans(db.Trans.R180, db.Vector(x + width, y + 2720))
        elif flip:
            trans = db.Trans(db.Trans.M0, db.Vector(x, y + 2720))
        elif mirror:
            trans = db.Trans(db.Trans.M90, db.Vector(x + width, y))
        else:
            trans = db.Trans(db.Vector(x, y))
        top.insert(db.CellInstArray(kit_cell(kind).cell_index(), trans))
        self.trans, self.width = trans, width

    def pin(self, name):
        point = self.trans * db.Point(*PIN[self.kind][name])
        return point.x, point.y


# ----------------------------------------------------------------------------
# Capacitor DAC
# ----------------------------------------------------------------------------
# 16 x 16 units on a 3.32 um pitch inside a ring of dummies. The pitch keeps
# every top plate 1.34 um from another unit's bottom plate where row 8 puts
# its via2 beside each unit. A slice of eight units shares one
# met3 plate, half a row. The slices of each bit sit point-symmetric about
# the array centre; row 8 holds bits 3 to 0 unit by unit on met2 tracks under
# its plates, and one dummy shorted to the top plate.

PITCH, UNIT = 3320, 1500
ROWS = {7: [0, 1, 2, 3, 12, 13, 14, 15], 6: [4, 5, 10, 11], 5: [6, 9]}
MIXED = ["p3", "p2", "p3", "p1", "p3", "p2", "p3", "p0",
         "dummy", "p3", "p2", "p3", "p1", "p3", "p2", "p3"]
TRACK = {"p3": 620, "p2": 1070, "p1": 1520, "p0": 1970}   # above the row's cell origin


def slices():
    """Net of each half row, in driver order."""
    plates = {}
    for bit in (7, 6, 5):
        letter = 0
        for row in ROWS[bit]:
            for half in ("L", "R"):
                plates[(row, half)] = "p%d%s" % (bit, "abcdefghijklmnop"[letter])
                letter += 1
    plates[(7, "L")] = "p4a"
    plates[(7, "R")] = "p4b"
    return plates


def cap_x(column):
    return ARRAY_X + column * PITCH


def cap_y(row):
    return ARRAY_Y + row * PITCH


def cell_y(row):
    return cap_y(row) - 500


def draw_array():
    # active units and their top-plate rows
    for row in range(16):
        for column in range(16):
            mim(cap_x(column), cap_y(row), UNIT, UNIT, plate=False)
        rect("m4", cap_x(0), cap_y(row), cap_x(15) + UNIT, cap_y(row) + UNIT)
    global SPINE_X
    spine = SPINE_X = cap_x(7) + UNIT + 910
    rect("m4", spine - 300, cap_y(0), spine + 300, cap_y(16) + UNIT + 1500)

    # slice plates, fed on met2 from the side
    for (row, half), net in slices().items():
        first, last = (0, 7) if half == "L" else (8, 15)
        rect("m3", cap_x(first) - 140, cap_y(row) - 140, cap_x(last) + UNIT + 140, cap_y(row) + UNIT + 140)
        gap = cap_x(first) + UNIT + 910 if half == "L" else cap_x(last) - 910
        FEEDS[net] = (row, half, gap)

    # row 8, unit by unit
    for column, net in enumerate(MIXED):
        x, y = cap_x(column), cap_y(8)
        if net == "dummy":
            rect("m3", x - 465, y - 140, x + UNIT + 140, y + UNIT + 140)
            square("via3", x - 240, y + 750, 200)
            continue
        rect("m3", x - 465, y - 140, x + UNIT + 140, y + UNIT + 140)
        # the plate itself is the met3 pad, as a full pad would come too near the next unit
        square("via2", x - 300, cell_y(8) + TRACK[net], 200)
        pad("m2", x - 300, cell_y(8) + TRACK[net], 370, 280)
    for net, track_y in TRACK.items():
        wire("m2", cap_x(0) - 300, cell_y(8) + track_y, cap_x(15) + UNIT, cell_y(8) + track_y, 200)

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
                gx = x - 910 if (row, column) != (16, 8) else x + UNIT + 910
                rect("m4", min(x, gx - 165), y, max(x + UNIT, gx + 165), y + UNIT)
                square("via3", gx, y + 750, 200)


# ----------------------------------------------------------------------------
# Plate drivers
# ----------------------------------------------------------------------------
# One column of drivers on each side, a driver on the 3 um pitch of each
# row, so that its output runs straight under the dummies to its plate. The
# rows alternate in flip; the 0.6 um between them is bridged on met1, li1,
# nwell, hvtp and the implants. live runs on met3 over the A pins, the codes on met3 outside.

COLUMN = 3220


def driver_column(side, cells):
    """cells: row -> (kind, net, code); side 'L' drives rightwards."""
    x0 = LEFT_X if side == "L" else RIGHT_X
    codes = sorted({code for _, _, code in cells.values()}, reverse=True)
    outward = -1 if side == "L" else 1
    edge = x0 if side == "L" else x0 + COLUMN
    code_x = {code: edge + outward * (460 + 600 + index * 700) for index, code in enumerate(codes)}
    live_x = x0 + 230 if side == "L" else x0 + COLUMN - 230
    rows = sorted(cells)
    low, high = cell_y(rows[0]), cell_y(rows[-1]) + 2720
    tap_x = x0 - 460 if side == "L" else x0 + COLUMN

    for row in range(rows[0], rows[-1] + 1):
        y = cell_y(row)
        flip = row % 2 != 0
        Std("tap", "tapvpwrvgnd_1", tap_x, y, flip=flip)
        x1, x2 = min(tap_x, x0), max(tap_x + 460, x0 + COLUMN)
        if row < rows[-1]:
            # rail bridges to the next row
            rect("m1", x1, y + 2480, x2, y + PITCH + 240)
            rect("li", x1, y + 2635, x2, y + PITCH + 85)
        if not flip:
            rect("nwell", x1 - 190, y + 1305, x2 + 190, y + PITCH + 1415)
            rect("hvtp", x1, y + 1250, x2, y + PITCH + 1470)
        if row < rows[-1]:
            rect("nsdm" if flip else "psdm", x1, y + 2720, x2, y + PITCH)
        rect("m1", x1, y - 240, x2, y + 240)
        rect("m1", x1, y + 2480, x2, y + 2960)

        # supply stacks on the rails, one for each pair of rails
        top_net = "vss" if flip else "vdd"
        rail_x = {"vss": x0 + (2500 if side == "L" else COLUMN - 2500),
                  "vdd": x0 + (1500 if side == "L" else COLUMN - 1500)}
        via(rail_x[top_net], y + 2720 + (PITCH - 2720) // 2 if row < rows[-1] else y + 2720, "m1", "m4")
        if row == rows[0]:
            via(rail_x["vdd" if flip else "vss"], y, "m1", "m4")
        if row not in cells:
            continue
        kind, net, code = cells[row]
        width = width_of(kind)
        cell = Std(net, kind, x0 if side == "L" else x0 + COLUMN - width, y, flip=flip, mirror=(side == "R"))

        # live on A
        ax, ay = cell.pin("A")
        via(ax, ay, "li", "m2", li=False)
        square("via2", ax, ay, 200)
        pad("m2", ax, ay, 280, 370)
        square("m3", ax, ay, 500)

        # code on B, on met2 out to its line
        bx, by = cell.pin("B")
        via(bx, by, "li", "m2", li=False)
        wire_y = by - 60 if not flip else by + 60
        wire("m2", bx, wire_y, code_x[code], wire_y, 140)
        via(code_x[code], wire_y, "m2", "m3")

        # output on met2 to its plate or track
        xx, xy = cell.pin("X")
        via(xx, xy, "li", "m2", li=False)
        OUTPUTS[net] = (xx, xy)

    # live, codes and supplies along the column
    wire("m3", live_x, low, live_x, high, 300)
    LIVE_LINES.append((live_x, low, high))
    for code, x in code_x.items():
        wire("m3", x, low, x, high, 300)
        CODE_LINES[(side, code)] = (x, low, high)
    for offset, net in ((2500, "vss"), (1500, "vdd")):
        x = x0 + (offset if side == "L" else COLUMN - offset)
        wire("m4", x, cell_y(rows[0]) - 300, x, cell_y(rows[-1]) + 3020, 600)
        SUPPLY_LINES.append((net, x, cell_y(rows[0]) - 300, cell_y(rows[-1]) + 3020))


def draw_drivers(drivers):
    """drivers: schematic instances whose output is a plate net."""
    by_plate = {}
    for name, (nets, model, _) in drivers.items():
        by_plate[nets[-1]] = (model[len(SC):].lower(), nets[1])
    plates = slices()
    left, right = {}, {}
    for (row, half), net in plates.items():
        (left if half == "L" else right)[row] = (by_plate[net][0], net, by_plate[net][1])
    left[8] = (by_plate["p3"][0], "p3", by_plate["p3"][1])
    right[8] = (by_plate["p2"][0], "p2", by_plate["p2"][1])
    left[-1] = (by_plate["p1"][0], "p1", by_plate["p1"][1])
    right[-1] = (by_plate["p0"][0], "p0", by_plate["p0"][1])
    driver_column("L", left)
    driver_column("R", right)

    # dummy ring to vss, through a dummy's met4 on each side
    for net, x, _, _ in SUPPLY_LINES:
        if net == "vss":
            column = -1 if x < ARRAY_X else 16
            wire("m4", x, cap_y(12) + 750, cap_x(column) + 750, cap_y(12) + 750, 600)

    # slice feeds
    for net, (row, half, gap) in FEEDS.items():
        xx, xy = OUTPUTS[net]
        wire("m2", xx, xy, gap, xy, 200)
        via(gap, xy, "m2", "m3")

    # row 8 tracks out to the drivers
    track = lambda net: cell_y(8) + TRACK[net]
    xx, xy = OUTPUTS["p3"]
    rect("m2", xx - 160, track("p3") - 100, xx + 160, xy)
    wire("m2", xx, track("p3"), cap_x(0) - 300, track("p3"), 200)
    xx, xy = OUTPUTS["p2"]
    rect("m2", xx - 160, xy, xx + 160, track("p2") + 100)
    wire("m2", xx, track("p2"), cap_x(15) + UNIT, track("p2"), 200)
    for net, side in (("p1", -1), ("p0", 1)):
        xx, xy = OUTPUTS[net]
        line_x = LEFT_X + COLUMN + 500 if side < 0 else RIGHT_X - 500
        wire("m2", xx, xy, line_x, xy, 200)
        via(line_x, xy, "m2", "m3")
        wire("m3", line_x, xy, line_x, track(net), 300)
        via(line_x, track(net), "m2", "m3")
        end = cap_x(0) - 300 if side < 0 else cap_x(15) + UNIT
        wire("m2", line_x, track(net), end, track(net), 200)


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------
# Device sizes and nets come from the schematic, so the drawing follows it;
# the placement below names every instance it draws.

def read_schematic(path, name):
    lines, inside, ports, devices = [], False, [], {}
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            if inside:
                ports = words[2:]
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if words[0].lower().startswith("c"):
            raise SystemExit("%s: %s is an estimated wire load, which the drawn block replaces" % (path, words[0]))
        nets = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=") for word in words[1:] if "=" in word)
        devices[words[0]] = (nets[:-1], nets[-1], params)
    if not ports:
        raise SystemExit("%s has no subcircuit %s" % (path, name))
    return ports, devices


def nm(value):
    return int(round(float(value) * 1000))


# ----------------------------------------------------------------------------
# Rows and channel
# ----------------------------------------------------------------------------
# Transistors sit in two rows about one routing channel: the nfets below,
# the pfets, capacitors and kit cells above. Every pin drops a met2 line to
# its net's met3 track in the channel, each on an x of its own; tracks share
# a height where their spans do not meet.

SPACE = 460        # between any two vertical met2 lines, the kit's pin pitch
TRACK_PITCH = 700


class Row:
    def __init__(self):
        self.cursor, self.items = 0, []


def free(row, points):
    """points: (x, net). Lines of one row never share an x; lines from the two
    rows may, unless both run to the middle band of nets that both rows use."""
    for x, net in points:
        for other, other_row, other_net in RESERVED:
            if abs(x - other) < SPACE and (other_row is row or (net in BOTH and other_net in BOTH)):
                return False
    return True


def place(row, shape, nets, start=None):
    """Finds the first x from the row's cursor where every pin line is free."""
    x = (row.cursor if start is None else start) - shape.left
    while not free(row, [(x + px, nets[pin]) for pin, (px, _) in shape.pins.items()]):
        x += 20
    RESERVED.extend((x + px, row, nets[pin]) for pin, (px, _) in shape.pins.items())
    row.cursor = x + shape.right
    row.items.append((x, shape, nets))


def draw_row(row, base):
    for x, shape, nets in row.items:
        y = base - shape.bottom
        shape.draw(x, y)
        for pin, (px, py) in shape.pins.items():
            PIN_AT.setdefault(nets[pin], []).append((x + px, y + py, shape.layer[pin]))
    return max(base - shape.bottom + shape.top for _, shape, _ in row.items)


class KitBlock:
    """Kit cells in one abutting run, a tap cell before each and one at the end."""

    def __init__(self, cells):
        self.pins, self.layer, self.jogs, self.places = {}, {}, [], []
        chosen, x = [], 0
        for index, (kind, _) in enumerate(cells):
            pins = kit_pins(kind)
            x += 460
            self.places.append((kind, x))
            for pin in kit_ports(kind):
                if pin in ("VGND", "VNB", "VPB", "VPWR"):
                    continue
                for px, py in sorted(((point.x, point.y) for point in pins[pin]), key=lambda p: abs(p[1] - 1360)):
                    if all(abs(px + x - other) >= SPACE for other in chosen):
                        chosen.append(px + x)
                        self.pins[(index, pin)] = (px + x, py)
                        break
                else:
                    # a pin under another pin's line leaves sideways on met1
                    px, py = pins[pin][0].x + x, pins[pin][0].y
                    for step in range(1, 8):
                        jog = px + step * 460
                        if jog < x + width_of(kind) and all(abs(jog - other) >= SPACE for other in chosen):
                            break
                    else:
                        raise SystemExit("no free pin square for %s of %s" % (pin, kind))
                    chosen.append(jog)
                    self.pins[(index, pin)] = (jog, py - 300)
                    self.jogs.append((px, jog, py))
            x += width_of(kind)
        self.width = x + 460
        for rail, y in (("VGND", 0), ("VPWR", 2720)):
            for spot in range(170, self.width - 160 + 1, 10):
                if all(abs(spot - other) >= SPACE for other in chosen):
                    self.pins[rail] = (spot, y)
                    chosen.append(spot)
                    break
            else:
                raise SystemExit("no free rail place in the kit cells")
        jogged = {(jog, py - 300) for _, jog, py in self.jogs}
        for pin, point in self.pins.items():
            self.layer[pin] = "m1" if pin in ("VGND", "VPWR") or point in jogged else "li"
        self.bottom, self.top = -240, 2960
        self.left, self.right = -200, self.width + 200

    def draw(self, x0, y0):
        for start, end, y in self.jogs:
            square("mcon", x0 + start, y0 + y, 170)
            rect("m1", x0 + start - 145, y0 + y - 115, x0 + end + 160, y0 + y + 115)
            rect("m1", x0 + end - 160, y0 + y - 460, x0 + end + 160, y0 + y + 115)
        for kind, x in self.places:
            Std("tap", "tapvpwrvgnd_1", x0 + x - 460, y0)
            Std(kind, kind, x0 + x, y0)
        Std("tap", "tapvpwrvgnd_1", x0 + self.width - 460, y0)


def kit_block(names, devices):
    cells, nets = [], {}
    for index, name in enumerate(names):
        pins, model, _ = devices[name]
        kind = model[len(SC):]
        cells.append((kind, pins))
        for pin, net in zip(kit_ports(kind), pins):
            nets[(index, pin)] = net
            if pin in ("VGND", "VPWR"):
                if nets.setdefault(pin, net) != net:
                    raise SystemExit("kit cells in one run need one supply pair")
    return KitBlock(cells), nets


def shape_of(name, device):
    nets, model, params = device
    model = model.lower()
    if "fet" in model:
        kind = "n" if "nfet" in model else "p"
        shape = Mos(kind, nm(params["w"]), nm(params["l"]), int(params.get("nf", 1)), lvt="lvt" in model)
        shape.layer = {pin: "m1" for pin in "gsdb"}
        return shape, dict(zip("dgsb", nets))
    if "cap_mim" in model:
        shape = Cap(nm(params["w"]), nm(params["l"]))
        shape.layer = {"t": "m3", "b": "m3"}
        return shape, dict(zip("tb", nets))
    raise SystemExit("%s: no drawing for %s" % (name, model))


def track_via(x, y, upper="m3"):
    """A via onto a 0.3 um track, its pads no taller than the track needs."""
    square("via2", x, y, 200)
    pad("m2", x, y, 280, 370)
    pad("m3", x, y, 370, 330)
    if upper == "m4":
        square("via3", x, y, 200)
        pad("m3", x, y, 380, 320)
        square("m4", x, y, 330)


def pack(rows, specials):
    """Track level of every net. Nets of the lower row alone take the bottom
    band, nets of both rows the middle, the upper row's own the top; vss lies
    under the ramp track and a second vss line over it, tied at its ends."""
    spans, sides = {}, {}
    for row in rows:
        for x, shape, nets in row.items:
            for pin, (px, _) in shape.pins.items():
                spans.setdefault(nets[pin], []).append(x + px)
    for net, points in specials.items():
        spans.setdefault(net, []).extend(x for x, _ in points)
    spans = {net: (min(xs), max(xs)) for net, xs in spans.items()}
    ramp_left, ramp_right = spans[RAMP]
    spans["vss"] = (min(spans["vss"][0], ramp_left - 800), max(spans["vss"][1], ramp_right + 800))

    track, base = {}, 0
    for band in ("lower", "both", "upper"):
        levels = []
        members = [net for net in spans if BAND[net] == band and net not in (RAMP, "vss")]
        for net in sorted(members, key=lambda net: spans[net][0]):
            left, right = spans[net]
            for index, end in enumerate(levels):
                if end + 1200 < left:
                    levels[index] = right
                    track[net] = base + index
                    break
            else:
                levels.append(right)
                track[net] = base + len(levels) - 1
        base += len(levels)
        if band == "both":
            track["vss"], track[RAMP] = base, base + 1
            base += 3
    return track, spans, base


def route_channel(low, track, spans, specials):
    for net, level in track.items():
        y = low + level * TRACK_PITCH
        left, right = spans[net]
        wire("m3", left, y, max(right, left + 500), y, 330)
        for x, py, layer_name in PIN_AT.get(net, []):
            if layer_name == "m3":
                square("via2", x, py, 200)
                pad("m2", x, py, 280, 370)
            else:
                via(x, py, layer_name, "m2", li=(layer_name != "li"))
            wire("m2", x, py, x, y, 200)
            track_via(x, y)
        for x, kind in specials.get(net, []):
            if kind == "m4":
                square("via3", x, y, 200)
                pad("m3", x, y, 380, 320)
            else:
                square("via2", x, low - 900, 200)
                pad("m2", x, low - 900, 280, 370)
                pad("m3", x, low - 900, 370, 330)
                wire("m2", x, low - 900, x, y, 200)
                track_via(x, y)
        TRACK_Y[net] = (y, left, right)

    # second vss line over the ramp track
    y, left, right = TRACK_Y[RAMP]
    wire("m3", left - 800, y + TRACK_PITCH, right + 800, y + TRACK_PITCH, 300)
    for x in (left - 800, right + 800):
        wire("m3", x, y - TRACK_PITCH, x, y + TRACK_PITCH, 300)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

FEEDS, OUTPUTS = {}, {}
SPINE_X = None
DAC_CELLS = {"gs_dtc_c1": 1, "gs_dtc_c2": 2, "gs_dtc_c4": 4, "gs_dtc_c8": 8}
DAC_NETS = {"p0": 1, "p1": 2, "p2": 4, "p3": 8}
DAC_NETS.update({"p4" + letter: 8 for letter in "ab"})
DAC_NETS.update({"p5" + letter: 8 for letter in "abcd"})
DAC_NETS.update({"p6" + letter: 8 for letter in "abcdefgh"})
DAC_NETS.update({"p7" + letter: 8 for letter in "abcdefghijklmnop"})
CODE_LINES, LIVE_LINES, SUPPLY_LINES = {}, [], []
RESERVED, PIN_AT, TRACK_Y, BAND, BOTH = [], {}, {}, {}, set()
RAMP = "r"
LEFT_X = 0
ARRAY_X = LEFT_X + 8900
ARRAY_Y = 4000
RIGHT_X = ARRAY_X + 16 * PITCH + 4000


LOWER = ["xrp", "xrr", "xstr", "xstd", "xrx", "xnr", "xnrd", "xs0", "xs1", "xs2", "xs3", "xs4", "xs5",
         "xs6", "xs7", "xw1", "xw2", "xw3", "xw4", "xw5", "xw6", "xw7", "xvc1", "xvc2", "xnt", "xntd",
         "xnc", "xnc1", "xnc2", "xnc3", "xnc4", "xnc5", "xnc6", "xnc7", "xcw1", "xcw2", "xcw3", "xcw4",
         "xcw5", "xcw6", "xcw7", "xncd"]
UPPER = ["xcr", "xcs", "xpc", "xpb", "xpt", "xpt2", "xpte", "xpd", "xpd2", "xpde", "xpcs", "xpce", "xccs",
         "xrst", "xlive", "xbra", "xbd1", "xbd2", "xicn", "xpdg", "xon", "xi1", "xi2", "xron", "xgate"]


def main():
    ports, devices = read_schematic(os.path.join(ROOT, "spice", "gs_dtc_core.spice"), "gs_dtc_core")
    drivers = {name: device for name, device in devices.items()
               if device[0][-1] in DAC_NETS and device[1] not in DAC_CELLS}
    array = {device[0][1]: DAC_CELLS[device[1]] for device in devices.values() if device[1] in DAC_CELLS}
    if array != DAC_NETS or {device[0][0] for device in devices.values() if device[1] in DAC_CELLS} != {"x"}:
        raise SystemExit("the schematic's capacitor array differs from the drawn one")
    rest = {name: device for name, device in devices.items()
            if name not in drivers and device[1].lower() not in DAC_CELLS}
    missing = set(rest) - set(LOWER) - set(UPPER)
    if missing:
        raise SystemExit("no place for " + ", ".join(sorted(missing)))
    for name in LOWER + UPPER:
        if name not in rest:
            raise SystemExit("%s is placed but not in the schematic" % name)

    draw_array()
    draw_drivers(drivers)

    # lines entering the channel from below
    specials = {}
    live = drivers["xd0"][0][0]
    for x, _, _ in LIVE_LINES:
        specials.setdefault(live, []).append((x, "m2"))
    for (side, code), (x, _, _) in CODE_LINES.items():
        specials.setdefault(code, []).append((x, "m2"))
    for net, x, _, _ in SUPPLY_LINES:
        specials.setdefault(net, []).append((x, "m4"))
    specials.setdefault("x", []).append((SPINE_X, "m4"))

    lower, upper = Row(), Row()
    lower.cursor = upper.cursor = LEFT_X - 6000

    # which rows use each net; lines from below count with the lower row
    used = {}
    for names, side in ((LOWER, "lower"), (UPPER, "upper")):
        for name in names:
            for net in rest[name][0]:
                used.setdefault(net, set()).add(side)
    for net in specials:
        used.setdefault(net, set()).add("lower")
    for net, sides in used.items():
        BAND[net] = "both" if len(sides) == 2 else sides.pop()
        if BAND[net] == "both":
            BOTH.add(net)
    BAND[RAMP], BAND["vss"] = "both", "both"
    BOTH.update((RAMP, "vss"))
    RESERVED.extend((x, lower, net) for net, points in specials.items() for x, kind in points if kind == "m2")
    for name in LOWER:
        shape, nets = shape_of(name, rest[name])
        place(lower, shape, nets)
    for name in UPPER:
        if not rest[name][1].startswith(SC):
            shape, nets = shape_of(name, rest[name])
            place(upper, shape, nets)
    shape, nets = kit_block([name for name in UPPER if rest[name][1].startswith(SC)], rest)
    place(upper, shape, nets)
    track, spans, levels = pack([lower, upper], specials)

    row_base = cap_y(16) + UNIT + 140 + 1500
    low = draw_row(lower, row_base) + 1500
    high = low + (levels - 1) * TRACK_PITCH
    draw_row(upper, high + 1500)

    # one nwell over the pfet run, whose own wells would stand closer than 1.27 um
    pfets = [(x, shape) for x, shape, _ in upper.items if isinstance(shape, Mos) and shape.kind == "p"]
    if pfets:
        y0 = high + 1500 - pfets[0][1].bottom
        finger = max(shape.finger for _, shape in pfets)
        rect("nwell", pfets[0][0] - 380, y0 - 1480, pfets[-1][0] + pfets[-1][1].width + 380, y0 + finger + 380)
    route_channel(low, track, spans, specials)

    # lines from below up to the channel
    for x, _, top_y in LIVE_LINES + [value for value in CODE_LINES.values()]:
        wire("m3", x, top_y, x, low - 900, 300)
    for net, x, _, top_y in SUPPLY_LINES:
        wire("m4", x, top_y, x, TRACK_Y[net][0], 600)
    wire("m4", SPINE_X, cap_y(16) + UNIT + 1500, SPINE_X, TRACK_Y["x"][0], 600)

    # ports
    for port in ports:
        y, left, right = TRACK_Y[port]
        label("m3", left, y, port, (left - 150, y - 150, left + 150, y + 150))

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
    view.save_image(PNG_OUT, 1000, 560)


if __name__ == "__main__":
    main()
