import math
import os
import shutil
import sys
import tempfile

kit = os.environ["KLAYOUT_PATH"]
sys.path += [os.path.join(kit, "python"), os.path.join(kit, "python/pycell4klayout-api/source/python")]

# the kit's cell library writes each preprocessed cell module to one fixed name in the temporary
# folder and removes it after loading, so two builds at once (the planted faults) took each
# other's file; each build loads them from a folder of its own
tempfile.tempdir = tempfile.mkdtemp(prefix="gruvane_pycells_")

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# the folder keeps the modules' byte code where Python writes it
shutil.rmtree(tempfile.tempdir)
tempfile.tempdir = None

# device sizes, um, as in the schematic; sizes off the 5 nm grid are drawn on the nearest point of it
# the pairs are drawn as two halves in ABBA, the sinks on their side to fit the equaliser row, and a
# second-stage tail in rows of fingers within its slice
# tails and sinks keep the schematic's finger width, because the kit's models give a finger a current
# far from proportional to its width: a 670/0.5 tail in 15 fingers carries 1.2 uA instead of the
# 175 uA of its 40, and a 23.3/1.6 sink in four fingers 26% less than in two
SIZES = {
    "pair": {"w": 6.0, "l": 0.4},
    "edge_pair": {"w": 8.49, "l": 0.566},
    "tail": {"w": 67.0, "l": 0.5, "ng": 4},
    "sink": {"w": 21.0, "l": 1.6, "ng": 2},
    "equaliser": {"w": 2.0, "l": 0.13},
    "unit": {"w": 0.5, "l": 8.375},
    "gain_pair": {"w": 6.0, "l": 0.13},
    "gain_tail": {"w": 670.0, "l": 0.5, "ng": 40},
    "gain_unit": {"w": 0.5, "l": 3.3},
}

# unit resistors in series: first-stage load R0, each averaging R1 and each termination R_T, then the
# second stage's load, each interpolation resistor and each termination; a termination may also be
# several such strings in parallel, each of an odd number of units
LOAD_UNITS = 4
AVERAGE_UNITS = 3
TERMINATION_UNITS = 2
TERMINATION_STRINGS = 1
GAIN_LOAD_UNITS = 2
INTERPOLATION_UNITS = 6
GAIN_TERMINATION_UNITS = 2
GAIN_TERMINATION_STRINGS = 1

PREAMPS = 16
GRID = 0.005

# layers
POLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
LABEL = {number: (layer, 25) for number, (layer, _) in METAL.items()}

# pitches
SLICE = 16.0
DEVICE_PITCH = 2.0
PAD = 0.39
WIRE = PAD
RAIL = 0.4


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def um(value):
    return f"{snap(value):g}u"


layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("gruvane_array")
pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    return pcells[key]


class Frame:
    def __init__(self, trans=db.DTrans()):
        self.trans = trans

    def moved(self, x, y=0.0, mirror=False):
        local = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(snap(x), snap(y)))
        return Frame(self.trans * local)

    def turned(self, x, y):
        return Frame(self.trans * db.DTrans(db.DTrans.R90, db.DVector(snap(x), snap(y))))

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        top.shapes(layout.layer(*layer)).insert(shape.transformed(self.trans))

    def point(self, x, y):
        return self.trans * db.DPoint(x, y)

    def place(self, cell, x=0.0, y=0.0, mirror=False):
        frame = self.moved(x, y, mirror)
        top.insert(db.DCellInstArray(cell.cell_index(), frame.trans))

    def pad(self, metal, x, y, size=PAD):
        x, y = snap(x), snap(y)
        self.box(METAL[metal], x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, low, high):
        x, y = snap(x), snap(y)
        for metal in range(low, high + 1):
            self.pad(metal, x, y)
        for metal in range(low, high):
            self.box(VIA[metal], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def contact(self, x, y):
        x, y = snap(x), snap(y)
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.pad(1, x, y)

    def hwire(self, metal, x1, x2, y, width=WIRE):
        self.box(METAL[metal], min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vwire(self, metal, x, y1, y2, width=WIRE):
        self.box(METAL[metal], x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def label(self, metal, text, x, y):
        where = self.point(x, y)
        top.shapes(layout.layer(*LABEL[metal])).insert(db.DText(text, db.DTrans(where.to_v())))


# mos geometry as the kit's PCell draws it: diffusion strips 0.34 um, gate poly 0.18 um past the active
def strips(l, ng):
    return [0.15 + finger * (l + 0.38) for finger in range(ng + 1)]


def gate_centre(l, finger=0):
    return 0.34 + l / 2 + finger * (l + 0.38)


def finger_width(size):
    return size["ng"] * (size["l"] + 0.38) + 0.3


# the PCell rounds a finger down to the grid
def finger_height(size):
    return math.floor(size["w"] / size["ng"] / GRID + 1e-6) * GRID


def gate_contact(frame, l, x, y):
    # a poly pad below the finger; narrow gates get a neck so the pad keeps off the active
    width = max(l, 0.3)
    frame.box(POLY, x - l / 2, y - 0.37, x + l / 2, y)
    frame.box(POLY, x - width / 2, y - 0.67, x + width / 2, y - 0.37)
    frame.contact(x, y - 0.52)


def bar_contact(frame, l, ng, height, y, below=False):
    # fingers joined by a poly bar above or below the active, contact in the middle
    left, right = gate_centre(l) - l / 2, gate_centre(l, ng - 1) + l / 2
    bar_y = y - 0.38 if below else y + height + 0.38
    frame.box(POLY, left, bar_y - 0.2, right, bar_y + 0.2)
    middle = (left + right) / 2
    frame.contact(middle, bar_y)
    return middle, bar_y


# a second-stage tail's fingers in rows that leave room for a well tie at each side of the slice
def rows_of(size):
    most = int((SLICE - 2.5) / (size["l"] + 0.38))
    rows = -(-size["ng"] // most)
    return [size["ng"] // rows + (row < size["ng"] % rows) for row in range(rows)]


GAIN_TAIL_FINGERS = rows_of(SIZES["gain_tail"])

# vertical plan, um, from the tap lines up: first-stage tails, the two input rows, the first stage's
# resistors and equalisers, then the second stage's pairs, resistors, equalisers and tails
TAP_PITCH = 1.2
TAP_Y = [1.0 + TAP_PITCH * index for index in range(PREAMPS)]
TAIL_Y = TAP_Y[-1] + 3.0
TAIL_HEIGHT = finger_height(SIZES["tail"])
PBIAS_Y = TAIL_Y - 0.38
VDD_Y = TAIL_Y + 1.0
TAIL_DRAIN_Y = TAIL_Y + TAIL_HEIGHT - 1.0
INPUT_WIDTH = 0.5
INPUT_BELOW = 1.4
PAIR_HEIGHT = max(SIZES["pair"]["w"], SIZES["edge_pair"]["w"]) / 2
ROW_A = TAIL_Y + TAIL_HEIGHT + 3.5
ROW_B = ROW_A + PAIR_HEIGHT + 6.8
XP_Y, XN_Y = ROW_A - INPUT_BELOW, ROW_B - INPUT_BELOW
UNIT_L = SIZES["unit"]["l"]
AVERAGE_P_Y = ROW_B + PAIR_HEIGHT + 3.0
AVERAGE_N_Y = AVERAGE_P_Y + UNIT_L + 2.2
SUBSTRATE_Y = AVERAGE_N_Y + UNIT_L + 3.1
EQ_Y = SUBSTRATE_Y + 1.5
EQ_LINE_Y = EQ_Y - 0.52
SINK_HEIGHT = finger_width(SIZES["sink"])
EQ_TOP = EQ_Y + max(SINK_HEIGHT, SIZES["equaliser"]["w"])
NBIAS_Y = EQ_Y + gate_centre(SIZES["sink"]["l"], 1)
GAIN_Y = EQ_TOP + 1.8
GAIN_HEIGHT = SIZES["gain_pair"]["w"] / 2
GAIN_L = SIZES["gain_unit"]["l"]
INTERPOLATE_P_Y = GAIN_Y + GAIN_HEIGHT + 3.0
INTERPOLATE_N_Y = INTERPOLATE_P_Y + GAIN_L + 2.2
SUBSTRATE2_Y = INTERPOLATE_N_Y + GAIN_L + 3.1
EQ2_Y = SUBSTRATE2_Y + 1.5
EQ2_LINE_Y = EQ2_Y - 0.52
EQ2_TOP = EQ2_Y + SIZES["equaliser"]["w"]
RISE_Y = EQ2_TOP + 0.8
GAIN_TAIL_HEIGHT = finger_height(SIZES["gain_tail"])
GAIN_TAIL_Y = [RISE_Y + 2.0 + row * (GAIN_TAIL_HEIGHT + 1.0) for row in range(len(GAIN_TAIL_FINGERS))]
GAIN_DRAIN_Y = [y + 1.0 for y in GAIN_TAIL_Y]
GAIN_VDD_Y = [y + 2.6 for y in GAIN_TAIL_Y]
GAIN_PBIAS_Y = [y + GAIN_TAIL_HEIGHT + 0.38 for y in GAIN_TAIL_Y]
TOP_Y = GAIN_PBIAS_Y[-1] + 1.5
NBIAS_TOP_Y = TOP_Y + 1.0

# horizontal plan: a preamplifier and its gain amplifier are one slice, an edge two slices; in each
# slice the first-stage outputs and the odd second-stage outputs rise at OUTPUT_X, apart so that
# they couple little, and the even outputs rise EVEN_OFFSET either side of the slices' boundary
EDGE = 2 * SLICE
WIDTH = 2 * EDGE + PREAMPS * SLICE
OUTPUT_X = (6.0, 10.0)
EDGE_X = (SLICE - 0.8, SLICE + 0.8)
EVEN_OFFSET = 1.0

# a pair row's well tie stands 1.5 um in from the slice's edge, so that its buried layer keeps 1.5 um
# from the mirrored top edge's
WELL_TAP_X = SLICE - 1.5
LOWER_DROP = 1.0
SOURCE_X = (3.8, 13.0)
GAIN_SOURCE_X = 13.0
UPPER_DROPS = (SLICE - 4.0, 1.6)
END_X = {"vss": -0.6, "vdd": -1.8, "pbias": -3.0, "eq": -4.2, "nbias": -5.4}


def ntap(frame, x, y, height=1.0):
    frame.place(pcell("ntap1", w="1u", l=um(height)), x - 0.5, y - height / 2)


def ptap(frame, x, y):
    frame.place(pcell("ptap1", w="1u", l="1u"), x - 0.5, y - 0.5)


# dummy, 1, 2, 2, 1, dummy in one well on the common source; drains are net keys "p" and "n"
def abba(frame, y, size, drains, extend, source_x, source_to, output_vias=True):
    half, l = snap(size["w"] / 2), snap(size["l"])
    device = pcell("pmos", w=um(half), l=um(l), ng="1")
    width = l + 0.68
    pitch = max(DEVICE_PITCH, snap(width + 0.71))
    left = snap(SLICE / 2 - (5 * pitch + width) / 2)
    source_y, drain_y = y + 0.2 * half, {"p": y + 0.5 * half, "n": y + 0.8 * half}
    frame.box(NWELL, left - 0.31, y - 0.31, WELL_TAP_X + 0.74, y + half + 0.31)
    source_strip, drain_strip = strips(l, 1)
    gate = gate_centre(l)
    gates, ends = {"first": [], "second": []}, {"p": [extend["p"]], "n": [extend["n"]]}
    for index, role in enumerate(["dummy", "first", "second", "second", "first", "dummy"]):
        mirror = index >= 3
        x = left + index * pitch
        origin = x + width if mirror else x
        device_frame = frame.moved(origin, y, mirror)
        device_frame.place(device)
        gate_contact(device_frame, l, gate, 0)
        device_frame.via(source_strip, source_y - y, 1, 2)
        if role == "dummy":
            device_frame.box(METAL[1], source_strip, source_y - y - PAD / 2, drain_strip + 0.08, source_y - y + PAD / 2)
            device_frame.box(METAL[1], source_strip - 0.08, -0.715, gate, -0.325)
            device_frame.box(METAL[1], source_strip - 0.08, -0.715, source_strip + 0.08, 0)
            continue
        net = drains[0] if role == "first" else drains[1]
        device_frame.via(drain_strip, drain_y[net] - y, 1, 2)
        ends[net].append(origin - drain_strip if mirror else origin + drain_strip)
        gates[role].append(origin - gate if mirror else origin + gate)

    for net, xs in ends.items():
        frame.hwire(2, min(xs), max(xs), drain_y[net])
        if output_vias:
            frame.via(extend[net], drain_y[net], 2, 3)

    # the tie spans the well, so its buried layer and the one the deck derives from the well join without slivers
    ntap(frame, WELL_TAP_X, y + half / 2, half + 0.14)
    frame.via(WELL_TAP_X, source_y, 1, 2)
    frame.hwire(2, left, WELL_TAP_X, source_y)
    frame.via(source_x, source_y, 2, 3)
    frame.vwire(3, source_x, source_y, source_to)
    return sorted(gates["first"]), sorted(gates["second"]), drain_y


# first-stage pair row; first and second are (gate net, drain net)
def pair_row(frame, y, size, first, second, source_x, lower, extend, output_vias=True):
    first_x, second_x, drain_y = abba(frame, y, size, (first[1], second[1]), extend, source_x, TAIL_DRAIN_Y, output_vias)
    # a tap's gate line keeps clear of the input line that runs under the input gates
    low_gate, high_gate = y - (INPUT_BELOW if first[0] in input_lines else INPUT_BELOW + 1.0), y - 0.52
    for x in first_x:
        frame.vwire(1, x, y - 0.52, low_gate, PAD)
        frame.via(x, low_gate, 1, 2)
    for x in second_x:
        frame.via(x, high_gate, 1, 2)

    # an input line runs right under its gates; taps drop from below, beside the lower row for the upper one
    if first[0] in input_lines:
        for x in first_x:
            frame.via(x, low_gate, 2, 5)
            reach[first[0]].append(frame.point(x, low_gate).x)
    else:
        first_drop = first_x[0] + LOWER_DROP if lower else UPPER_DROPS[0]
        frame.hwire(2, min(first_x[0], first_drop), max(first_x[1], first_drop), low_gate)
        drop(frame, first[0], first_drop, low_gate)
    second_drop = (second_x[0] + second_x[1]) / 2 if lower else UPPER_DROPS[1]
    frame.hwire(2, min(second_x[0], second_drop), max(second_x[1], second_drop), high_gate)
    drop(frame, second[0], second_drop, high_gate)
    return drain_y


# second-stage pair: a first-stage output rises to each gate line, the outputs leave from the drain lines
def gain_row(frame, inputs, outputs, source_x):
    size = SIZES["gain_pair"]
    first_x, second_x, drain_y = abba(frame, GAIN_Y, size, ("n", "p"), {"p": outputs[0], "n": outputs[1]}, source_x, GAIN_DRAIN_Y[0])
    low_gate, high_gate = GAIN_Y - INPUT_BELOW, GAIN_Y - 0.52
    for x in first_x:
        frame.vwire(1, x, GAIN_Y - 0.52, low_gate, PAD)
        frame.via(x, low_gate, 1, 2)
    for x in second_x:
        frame.via(x, high_gate, 1, 2)
    frame.hwire(2, min(first_x[0], inputs[0]), max(first_x[1], inputs[0]), low_gate)
    frame.hwire(2, min(second_x[0], inputs[1]), max(second_x[1], inputs[1]), high_gate)
    frame.via(inputs[0], low_gate, 2, 3)
    frame.via(inputs[1], high_gate, 2, 3)
    return drain_y, (low_gate, high_gate)


def tail(frame, x, y, size, drain_y, vdd_y, source_x, below=False):
    device = pcell("pmos", w=um(size["w"]), l=um(size["l"]), ng=str(size["ng"]))
    tail_frame = frame.moved(x, y)
    tail_frame.place(device)
    columns = strips(size["l"], size["ng"])
    for index, column in enumerate(columns):
        tail_frame.via(column, (vdd_y if index % 2 == 0 else drain_y) - y, 1, 2)
    drains = [x + column for column in columns[1::2]]
    frame.hwire(2, min(drains[0], source_x), max(drains[-1], source_x), drain_y)
    frame.via(source_x, drain_y, 2, 3)
    middle, bar_y = bar_contact(tail_frame, size["l"], size["ng"], finger_height(size), 0, below)
    tail_frame.via(middle, bar_y, 1, 2)


def tails(frame):
    size = SIZES["tail"]
    width = finger_width(size)
    tail(frame, 3.0, TAIL_Y, size, TAIL_DRAIN_Y, VDD_Y, SOURCE_X[0], True)
    tail(frame, SLICE - 3.0 - width, TAIL_Y, size, TAIL_DRAIN_Y, VDD_Y, SOURCE_X[1], True)
    ntap(frame, WELL_TAP_X, VDD_Y)
    frame.via(WELL_TAP_X, VDD_Y, 1, 2)


def gain_tail(frame, source_x):
    size = SIZES["gain_tail"]
    finger = size["w"] / size["ng"]
    for row, fingers in enumerate(GAIN_TAIL_FINGERS):
        part = {"w": fingers * finger, "l": size["l"], "ng": fingers}
        tail(frame, (SLICE - finger_width(part)) / 2, GAIN_TAIL_Y[row], part, GAIN_DRAIN_Y[row], GAIN_VDD_Y[row], source_x)
    frame.vwire(3, source_x, GAIN_DRAIN_Y[0], GAIN_DRAIN_Y[-1])
    for side in (0, SLICE):
        gain_wells.add(round(frame.point(side, 0).x, 3))


def equaliser(frame, y, centre, left_x, right_x):
    size = SIZES["equaliser"]
    device = pcell("nmos", w=um(size["w"]), l=um(size["l"]), ng="1")
    x = centre - (size["l"] + 0.68) / 2
    eq_frame = frame.moved(x, y)
    eq_frame.place(device)
    left, right = strips(size["l"], 1)
    for strip, height, output in ((left, 0.25, left_x), (right, 0.75, right_x)):
        eq_frame.via(strip, height * size["w"], 1, 2)
        frame.hwire(2, x + strip, output, y + height * size["w"])
        frame.via(output, y + height * size["w"], 2, 3)
    gate_contact(eq_frame, size["l"], gate_centre(size["l"]), 0)
    eq_frame.via(gate_centre(size["l"]), -0.52, 1, 2)


# a sink lies on its side from x, its fingers along the row, gate bar at its left end; the frame
# turned by 90 degrees has u across the fingers (up) and v along them (to the left)
def sink(frame, x, drain_x):
    size = SIZES["sink"]
    assert size["ng"] == 2, "a sink on its side has a source strip at each edge and its drain between"
    device = pcell("nmos", w=um(size["w"]), l=um(size["l"]), ng=str(size["ng"]))
    length = finger_height(size)
    right = x + length
    turned = frame.turned(right, EQ_Y)
    turned.place(device)
    source_low, drain, source_high = strips(size["l"], size["ng"])

    # drain from the end nearer its output, sources joined round the right end and down to the rail
    near = 0.5 if drain_x > right else length - 0.5
    turned.via(drain, near, 1, 2)
    frame.hwire(2, right - near, drain_x, EQ_Y + drain)
    frame.via(drain_x, EQ_Y + drain, 2, 3)
    for u in (source_low, source_high):
        frame.box(METAL[1], right - 0.1, EQ_Y + u - 0.08, right + 0.45, EQ_Y + u + 0.08)
    frame.box(METAL[1], right + 0.25, EQ_Y + source_low - 0.08, right + 0.45, EQ_Y + source_high + 0.08)
    for end in (x + 1.0, right - 1.0):
        frame.box(METAL[1], end - 0.15, SUBSTRATE_Y, end + 0.15, EQ_Y + source_low + 0.08)

    # the gate bar's contact sits in line with the upper finger, clear of the drain line, where nbias
    # passes on Metal4
    left, top = gate_centre(size["l"]) - size["l"] / 2, gate_centre(size["l"], 1) + size["l"] / 2
    turned.box(POLY, left, length + 0.18, top, length + 0.58)
    contact_u = NBIAS_Y - EQ_Y
    turned.contact(contact_u, length + 0.38)
    turned.via(contact_u, length + 0.38, 1, 4)
    return frame.point(x - 0.38, 0).x


# a row of unit resistors across the array, in slots numbered from its left end; chains zigzag, so a
# chain starts at a bottom head, and every slot left free holds a dummy tied to vss at both ends
# units stand 1.6 um apart or more, or else 0.8 um apart, close enough that the salicide block and
# implant of neighbours merge; in between, the deck finds those layers too close
class Resistors:
    def __init__(self, y, size, units):
        self.y, self.width, self.length = y, size["w"], size["l"]
        self.slots = units if SLICE / units >= 1.6 else round(SLICE / 0.8)
        assert self.slots >= units, f"{units} resistor units do not fit one slice"
        self.slot = SLICE / self.slots
        self.cell = pcell("rppd", w=um(self.width), l=um(self.length), b="0")
        self.used = set()
        self.rails = (y - 1.1, y + self.length + 1.1)

    def head_y(self, top_end):
        return self.y + self.length + 0.28 if top_end else self.y - 0.28

    def slot_x(self, slot):
        return (slot + 0.5) * self.slot

    def unit_x(self, slot):
        return slot * self.slot + (self.slot - self.width) / 2

    def unit(self, slot):
        assert slot not in self.used, f"resistor slot {slot} taken twice"
        self.used.add(slot)
        world.place(self.cell, self.unit_x(slot), self.y)

    def to_vss(self, slot, top_end):
        x = self.unit_x(slot)
        if top_end:
            world.box(METAL[1], x + 0.02, self.y + self.length + 0.13, x + self.width - 0.02, self.rails[1])
        else:
            world.box(METAL[1], x + 0.02, self.rails[0], x + self.width - 0.02, self.y - 0.13)

    def chain(self, first_slot, count, step=1):
        ends = []
        for index in range(count):
            slot = first_slot + step * index
            self.unit(slot)
            top_end = index % 2 == 0
            ends.append((slot, top_end))
            if index + 1 < count:
                near, far = sorted((slot, slot + step))
                y = self.head_y(top_end)
                world.box(METAL[1], self.unit_x(near) + 0.02, y - 0.15, self.unit_x(far) + self.width - 0.02, y + 0.15)
        return ends

    def grounded(self, first_slot, count, step):
        far, top_end = self.chain(first_slot, count, step)[-1]
        self.to_vss(far, top_end)

    def strap(self, slot, top_end, x):
        y = self.head_y(top_end)
        world.via(self.slot_x(slot), y, 1, 2)
        world.hwire(2, self.slot_x(slot), x, y)
        world.via(x, y, 2, 3)

    def dummies(self):
        for slot in range(round(WIDTH / self.slot)):
            if slot not in self.used:
                self.unit(slot)
                self.to_vss(slot, False)
                self.to_vss(slot, True)


# taps on Metal4 below the rows; each input on Metal5 just below its own row, clear of wells and other lines
tap_lines = {f"tap{index + 1}": y for index, y in enumerate(TAP_Y)}
input_lines = {"xp": XP_Y, "xn": XN_Y}
reach = {net: [] for net in [*tap_lines, *input_lines]}
gain_wells = set()
nbias_reach = []


def drop(frame, net, x, y):
    line = tap_lines[net]
    frame.via(x, line, 3, 4)
    frame.vwire(3, x, line, y)
    reach[net].append(frame.point(x, line).x)
    frame.via(x, y, 2, 3)


def substrate_ties(frame, x):
    ptap(frame, x, SUBSTRATE_Y)
    ptap(frame, x, SUBSTRATE2_Y)


def preamp(frame, index):
    refp, refn = f"tap{index}", f"tap{PREAMPS + 1 - index}"
    size = SIZES["pair"]
    first = {"p": OUTPUT_X[0], "n": OUTPUT_X[1]}
    lines = pair_row(frame, ROW_A, size, ("xp", "n"), (refp, "p"), SOURCE_X[0], True, first)
    pair_row(frame, ROW_B, size, ("xn", "p"), (refn, "n"), SOURCE_X[1], False, first)
    tails(frame)
    substrate_ties(frame, 4.0)
    equaliser(frame, EQ_Y, SLICE / 2, *OUTPUT_X)

    # second stage: the first-stage outputs end at its gate lines
    outputs, gate_lines = gain_row(frame, OUTPUT_X, OUTPUT_X, GAIN_SOURCE_X)
    gain_tail(frame, GAIN_SOURCE_X)
    equaliser(frame, EQ2_Y, SLICE / 2, *OUTPUT_X)
    for side, net in enumerate("pn"):
        x = OUTPUT_X[side]
        frame.vwire(3, x, lines[net], gate_lines[side])
        frame.label(3, f"f{net}{index}", x, EQ_Y)
        frame.vwire(3, x, outputs[net], RISE_Y)


# inner: refp and refn, as in the edge preamplifier; outer: shiftp and shiftn
def interface(frame, inner, outer, name):
    size = SIZES["edge_pair"]
    out_p, out_n = EDGE_X
    signal, shift = frame, frame.moved(SLICE)
    lines = pair_row(signal, ROW_A, size, ("xp", "n"), (inner[0], "p"), SOURCE_X[0], True, {"p": out_p, "n": out_n})
    pair_row(signal, ROW_B, size, ("xn", "p"), (inner[1], "n"), SOURCE_X[1], False, {"p": out_p, "n": out_n})
    shifted = {"p": out_p - SLICE, "n": out_n - SLICE}
    pair_row(shift, ROW_A, size, (outer[0], "n"), (inner[0], "p"), SOURCE_X[0], True, shifted, False)
    pair_row(shift, ROW_B, size, (outer[1], "p"), (inner[1], "n"), SOURCE_X[1], False, shifted, False)
    tails(signal)
    tails(shift)
    substrate_ties(signal, 4.0)
    substrate_ties(shift, 4.0)
    equaliser(frame, EQ_Y, SLICE, out_p, out_n)
    bars = [sink(frame, 1.0, out_p), sink(frame, 2 * SLICE - 1.0 - finger_height(SIZES["sink"]), out_n)]
    nbias_reach.extend(bars)

    # edge gain amplifier, centred on the interface outputs
    gain = frame.moved(SLICE / 2)
    local = (out_p - SLICE / 2, out_n - SLICE / 2)
    outputs, gate_lines = gain_row(gain, local, local, GAIN_SOURCE_X)
    gain_tail(gain, GAIN_SOURCE_X)
    equaliser(frame, EQ2_Y, SLICE, out_p, out_n)
    for side, net in enumerate("pn"):
        x = EDGE_X[side]
        frame.vwire(3, x, lines[net], gate_lines[side])
        frame.label(3, f"f{net}{name}", x, EQ_Y)
        frame.vwire(3, x, outputs[net], EQ2_Y + 0.75 * SIZES["equaliser"]["w"])
        frame.label(3, f"o{net}{name}", x, EQ2_Y)


world = Frame()
first_rows = [Resistors(y, SIZES["unit"], 2 * AVERAGE_UNITS + LOAD_UNITS) for y in (AVERAGE_P_Y, AVERAGE_N_Y)]
second_rows = [Resistors(y, SIZES["gain_unit"], 2 * INTERPOLATION_UNITS + GAIN_LOAD_UNITS) for y in (INTERPOLATE_P_Y, INTERPOLATE_N_Y)]

# amplifiers
interface(world, ("tap1", "tap16"), ("tap2", "tap15"), "bot")
interface(world.moved(WIDTH, 0, True), ("tap16", "tap1"), ("tap15", "tap2"), "top")
for index in range(1, PREAMPS + 1):
    preamp(world.moved(EDGE + (index - 1) * SLICE), index)


# a stage's resistor row: chains between neighbouring amplifiers, each amplifier's output line and
# load, the edge amplifier's load and the terminations; returns the chains' midpoints
def resistor_row(row, side, load_units, chain_units, termination):
    first_slot, count = round(EDGE / row.slot), round(WIDTH / row.slot)
    middles = []
    for gap in range(1, PREAMPS):
        ends = row.chain(first_slot + gap * row.slots - chain_units, 2 * chain_units)
        middles.append(ends[chain_units - 1])
    joints = []
    for index in range(PREAMPS):
        base = first_slot + index * row.slots
        left_end, right_start = base + chain_units - 1, base + row.slots - chain_units
        load = (base + chain_units, 1) if side == 0 else (right_start - 1, -1)
        row.grounded(load[0], load_units, load[1])
        joints += [left_end, load[0], right_start]
        y = row.head_y(False)
        world.hwire(2, row.slot_x(left_end), row.slot_x(right_start), y)
        world.via(EDGE + index * SLICE + OUTPUT_X[side], y, 2, 3)

    # the edge loads run outwards from the edge outputs, so that the terminations may grow inwards
    edge_slot = int(EDGE_X[side] / row.slot)
    for slot, step, x in ((edge_slot, -1, EDGE_X[side]), (count - 1 - edge_slot, 1, WIDTH - EDGE_X[side])):
        row.grounded(slot, load_units, step)
        row.strap(slot, False, x)
    units, strings = termination
    assert strings <= 1 or units % 2 == 1, "strings in parallel start and end on opposite heads"
    y = row.head_y(False)
    for near, step, x in ((first_slot + chain_units - 1, -1, EDGE_X[side]), (count - first_slot - chain_units, 1, WIDTH - EDGE_X[side])):
        for string in range(strings):
            start = near + step * string * units
            far, top_end = row.chain(start, units, step)[-1]
            row.strap(far, top_end, x)
            world.hwire(2, row.slot_x(start), row.slot_x(near), y)
            joints.append(start)

    # an output line reaches down only to the units drawn, since a free slot holds a grounded dummy
    for slot in joints:
        if slot in row.used:
            world.via(row.slot_x(slot), row.head_y(False), 1, 2)
    return middles


# resistors of both stages; the second stage's midpoints are the even outputs
for side, row in enumerate(first_rows):
    resistor_row(row, side, LOAD_UNITS, AVERAGE_UNITS, (TERMINATION_UNITS, TERMINATION_STRINGS))
even = []
for side, row in enumerate(second_rows):
    middles = resistor_row(row, side, GAIN_LOAD_UNITS, INTERPOLATION_UNITS, (GAIN_TERMINATION_UNITS, GAIN_TERMINATION_STRINGS))
    even.append([])
    for slot, top_end in middles:
        x = (slot + 1) * row.slot + (EVEN_OFFSET if side else -EVEN_OFFSET)
        row.strap(slot + side, top_end, x)
        world.vwire(3, x, row.head_y(top_end), RISE_Y)
        even[side].append(x)
for row in first_rows + second_rows:
    row.dummies()
for x_p, x_n in zip(*even):
    equaliser(world, EQ2_Y, (x_p + x_n) / 2, x_p, x_n)

# second-stage outputs rise over the tails on Metal5 to the top edge
odd = [[EDGE + index * SLICE + x for index in range(PREAMPS)] for x in OUTPUT_X]
outputs = {}
for side, net in enumerate("pn"):
    for index, x in enumerate(odd[side]):
        outputs[f"o{net}{2 * index + 1}"] = x
    for index, x in enumerate(even[side]):
        outputs[f"o{net}{2 * index + 2}"] = x
for net, x in outputs.items():
    world.via(x, RISE_Y, 3, 5)
    world.vwire(5, x, RISE_Y, TOP_Y)
    world.label(5, net, x, TOP_Y - 0.5)

# wells and ties of the second-stage tails
gain_well = (GAIN_TAIL_Y[0], GAIN_TAIL_Y[-1] + GAIN_TAIL_HEIGHT)
for x in sorted(gain_wells):
    ntap(world, x, sum(gain_well) / 2, gain_well[1] - gain_well[0])
    for y in GAIN_VDD_Y:
        world.via(x, y, 1, 2)
world.box(NWELL, min(gain_wells) - 0.74, gain_well[0] - 0.31, max(gain_wells) + 0.74, gain_well[1] + 0.31)
world.box(NWELL, 2.0, TAIL_Y - 0.9, WIDTH - 2.0, TAIL_Y + TAIL_HEIGHT + 0.31)

# rails, lines along the rows, and the risers at both ends that join each net's lines
rails = sorted({snap(y) for row in first_rows + second_rows for y in row.rails} | {SUBSTRATE_Y, SUBSTRATE2_Y})
lines = {"vdd": [VDD_Y, *GAIN_VDD_Y], "pbias": [PBIAS_Y, *GAIN_PBIAS_Y], "eq": [EQ_LINE_Y, EQ2_LINE_Y]}
for end in (1, -1):
    vss_x = END_X["vss"] if end == 1 else WIDTH - END_X["vss"]
    for y in rails:
        world.via(vss_x, y, 1, 3)
    world.vwire(3, vss_x, rails[0], rails[-1], 0.6)
    for net, ys in lines.items():
        x = END_X[net] if end == 1 else WIDTH - END_X[net]
        for y in ys:
            world.via(x, y, 2, 3)
        world.vwire(3, x, ys[0], ys[-1], 0.6)
for y in rails:
    world.hwire(1, -1.0, WIDTH + 1.0, y, RAIL)
for net, ys in lines.items():
    for y in ys:
        world.hwire(2, END_X[net], WIDTH - END_X[net], y)

# the tail rows' supply lines are wider, since they carry all the second-stage current
for y in GAIN_VDD_Y:
    world.hwire(2, END_X["vdd"], WIDTH - END_X["vdd"], y, 1.2)

# nbias feeds only the interface sinks, so it keeps off the preamplifier slices: Metal4 over the edges
# and a line along the top
left_bars = [x for x in nbias_reach if x < WIDTH / 2]
right_bars = [x for x in nbias_reach if x > WIDTH / 2]
world.hwire(4, END_X["nbias"], max(left_bars), NBIAS_Y)
world.hwire(4, min(right_bars), WIDTH - END_X["nbias"], NBIAS_Y)
for x in (END_X["nbias"], WIDTH - END_X["nbias"]):
    world.via(x, NBIAS_Y, 3, 4)
    world.vwire(3, x, NBIAS_Y, NBIAS_TOP_Y, 0.6)
    world.via(x, NBIAS_TOP_Y, 2, 3)
world.hwire(2, END_X["nbias"], WIDTH - END_X["nbias"], NBIAS_TOP_Y)
for net, y in tap_lines.items():
    world.hwire(4, min(reach[net]), max(reach[net]), y)
for net, y in input_lines.items():
    world.hwire(5, min(reach[net]), max(reach[net]), y, INPUT_WIDTH)

# ports
middle = WIDTH / 2
for net, y in tap_lines.items():
    world.label(4, net, middle, y)
for net, y in input_lines.items():
    world.label(5, net, middle, y)
for net, y in (("vdd", VDD_Y), ("pbias", PBIAS_Y), ("eq", EQ_LINE_Y), ("nbias", NBIAS_TOP_Y)):
    world.label(2, net, middle, y)
world.label(3, "vss", END_X["vss"], rails[0])

layout.write(sys.argv[1])
