import os
import sys

kit = os.environ["KLAYOUT_PATH"]
sys.path += [os.path.join(kit, "python"), os.path.join(kit, "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# device sizes, um, as in the schematic; sizes off the 5 nm grid are drawn on the nearest point of it
# the pairs are drawn as two halves in ABBA, and the sinks in four fingers to fit the equaliser row
SIZES = {
    "pair": {"w": 6.0, "l": 0.4},
    "edge_pair": {"w": 8.49, "l": 0.566},
    "tail": {"w": 67.0, "l": 0.5, "ng": 4},
    "sink": {"w": 23.3, "l": 1.6, "ng": 4},
    "equaliser": {"w": 4.0, "l": 0.13},
    "unit": {"w": 0.5, "l": 8.375},
}

# unit resistors in series: load R0, each averaging R1, each termination R_T
LOAD_UNITS = 4
AVERAGE_UNITS = 3
TERMINATION_UNITS = 2
EQUALISE_INTERPOLATED = True

PREAMPS = 16
GRID = 0.005

# layers
POLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
LABEL = {number: (layer, 25) for number, (layer, _) in METAL.items()}

# pitches
SLOT = 2.0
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


def gate_contact(frame, l, x, y):
    # a poly pad below the finger; narrow gates get a neck so the pad keeps off the active
    width = max(l, 0.3)
    frame.box(POLY, x - l / 2, y - 0.37, x + l / 2, y)
    frame.box(POLY, x - width / 2, y - 0.67, x + width / 2, y - 0.37)
    frame.contact(x, y - 0.52)


def bar_contact(frame, l, ng, height, y):
    # fingers joined by a poly bar above the active, contact in the middle
    left, right = gate_centre(l) - l / 2, gate_centre(l, ng - 1) + l / 2
    frame.box(POLY, left, y + height + 0.18, right, y + height + 0.58)
    middle = (left + right) / 2
    frame.contact(middle, y + height + 0.38)
    return middle, y + height + 0.38


# vertical plan, um
TAP_PITCH = 1.2
TAP_Y = [1.0 + TAP_PITCH * index for index in range(PREAMPS)]
INPUT_WIDTH = 0.5
INPUT_BELOW = 1.4
ROW_A = TAP_Y[-1] + 9.0
PAIR_HEIGHT = max(SIZES["pair"]["w"], SIZES["edge_pair"]["w"]) / 2
ROW_B = ROW_A + PAIR_HEIGHT + 6.8
XP_Y, XN_Y = ROW_A - INPUT_BELOW, ROW_B - INPUT_BELOW
TAIL_Y = ROW_B + PAIR_HEIGHT + 3.5
TAIL_HEIGHT = SIZES["tail"]["w"] / SIZES["tail"]["ng"]
VDD_Y = TAIL_Y + 1.0
PBIAS_Y = TAIL_Y + TAIL_HEIGHT + 0.38
UNIT_W, UNIT_L = SIZES["unit"]["w"], SIZES["unit"]["l"]
LOAD_Y = PBIAS_Y + 3.0
AVERAGE_P_Y = LOAD_Y + UNIT_L + 2.2
AVERAGE_N_Y = AVERAGE_P_Y + UNIT_L + 2.2
SUBSTRATE_Y = AVERAGE_N_Y + UNIT_L + 3.1
EQ_Y = SUBSTRATE_Y + 1.5
EQ_LINE_Y = EQ_Y - 0.52
SINK_HEIGHT = SIZES["sink"]["w"] / SIZES["sink"]["ng"]
EQ_TOP = EQ_Y + max(SINK_HEIGHT, SIZES["equaliser"]["w"])
NBIAS_Y = EQ_TOP + 0.38
TOP_Y = NBIAS_Y + 1.5
RAILS = [LOAD_Y - 1.1, AVERAGE_P_Y - 1.1, AVERAGE_N_Y - 1.1, AVERAGE_N_Y + UNIT_L + 1.1, SUBSTRATE_Y]

# horizontal plan: a preamplifier is one slice of resistor slots, an interface amplifier two and a spare slot
SLOTS = max(8, 2 * LOAD_UNITS, 2 * AVERAGE_UNITS + 2)
SLICE = SLOTS * SLOT
EDGE = 2 * SLICE + SLOT
WIDTH = 2 * EDGE + PREAMPS * SLICE
OUT_P, OUT_N = SLICE / 2 - 0.6, SLICE / 2 + 0.6
WELL_TAP_X = SLICE - 1.1
LOWER_DROP = 1.0
SOURCE_X = (3.8, SLICE - 5.0)
UPPER_DROPS = (SLICE - 4.0, 1.6)


def ntap(frame, x, y, height=1.0):
    frame.place(pcell("ntap1", w="1u", l=um(height)), x - 0.5, y - height / 2)


def ptap(frame, x, y):
    frame.place(pcell("ptap1", w="1u", l="1u"), x - 0.5, y - 0.5)


# dummy, 1, 2, 2, 1, dummy in one well on the common source; first and second are (gate net, drain net)
def pair_row(frame, y, size, first, second, source_x, lower, extend, output_vias=True):
    half, l = snap(size["w"] / 2), snap(size["l"])
    device = pcell("pmos", w=um(half), l=um(l), ng="1")
    width = l + 0.68
    pitch = max(DEVICE_PITCH, snap(width + 0.71))
    left = snap(SLICE / 2 - (5 * pitch + width) / 2)
    source_y, drain_y = y + 0.2 * half, {"p": y + 0.5 * half, "n": y + 0.8 * half}
    # a tap's gate line keeps clear of the input line that runs under the input gates
    low_gate, high_gate = y - (INPUT_BELOW if first[0] in input_lines else INPUT_BELOW + 1.0), y - 0.52
    frame.box(NWELL, left - 0.31, y - 0.31, SLICE - 0.3, y + half + 0.31)
    source_strip, drain_strip = strips(l, 1)
    gate = gate_centre(l)
    gates, drains = {"first": [], "second": []}, {"p": [extend["p"]], "n": [extend["n"]]}
    for index, role in enumerate(["dummy", "first", "second", "second", "first", "dummy"]):
        mirror = index >= 3
        x = left + index * pitch
        origin = x + width if mirror else x
        device_frame = frame.moved(origin, y, mirror)
        device_frame.place(device)
        gate_contact(device_frame, l, gate, 0)
        device_frame.via(source_strip, source_y - y, 1, 2)
        if role == "dummy":
            device_frame.via(drain_strip, source_y - y, 1, 2)
            device_frame.box(METAL[1], source_strip - 0.08, -0.715, gate, -0.325)
            device_frame.box(METAL[1], source_strip - 0.08, -0.715, source_strip + 0.08, 0)
            continue
        net = (first if role == "first" else second)[1]
        device_frame.via(drain_strip, drain_y[net] - y, 1, 2)
        drains[net].append(origin - drain_strip if mirror else origin + drain_strip)
        gates[role].append(origin - gate if mirror else origin + gate)
        if role == "first":
            device_frame.vwire(1, gate, -0.52, low_gate - y, PAD)
            device_frame.via(gate, low_gate - y, 1, 2)
        else:
            device_frame.via(gate, -0.52, 1, 2)

    for net, xs in drains.items():
        frame.hwire(2, min(xs), max(xs), drain_y[net])
        if output_vias:
            frame.via(extend[net], drain_y[net], 2, 3)

    # an input line runs right under its gates; taps drop from below, beside the lower row for the upper one
    first_x, second_x = sorted(gates["first"]), sorted(gates["second"])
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

    # the tie spans the well, so its buried layer and the one the deck derives from the well join without slivers
    ntap(frame, WELL_TAP_X, y + half / 2, half + 0.14)
    frame.via(WELL_TAP_X, source_y, 1, 2)
    frame.hwire(2, left, WELL_TAP_X, source_y)
    frame.via(source_x, source_y, 2, 3)
    frame.vwire(3, source_x, source_y, TAIL_Y + 2.0)
    return drain_y


def tail(frame, x, source_x):
    size = SIZES["tail"]
    device = pcell("pmos", w=um(size["w"]), l=um(size["l"]), ng=str(size["ng"]))
    tail_frame = frame.moved(x, TAIL_Y)
    tail_frame.place(device)
    columns = strips(size["l"], size["ng"])
    for index, column in enumerate(columns):
        tail_frame.via(column, VDD_Y - TAIL_Y if index % 2 == 0 else 2.0, 1, 2)
    frame.hwire(2, min(x + columns[1], source_x), max(x + columns[-2], source_x), TAIL_Y + 2.0)
    frame.via(source_x, TAIL_Y + 2.0, 2, 3)
    middle, y = bar_contact(tail_frame, size["l"], size["ng"], TAIL_HEIGHT, 0)
    tail_frame.via(middle, y, 1, 2)


def tails(frame):
    width = SIZES["tail"]["ng"] * (SIZES["tail"]["l"] + 0.38) + 0.3
    tail(frame, 3.0, SOURCE_X[0])
    tail(frame, SLICE - 3.0 - width, SOURCE_X[1])
    ntap(frame, WELL_TAP_X, VDD_Y)
    frame.via(WELL_TAP_X, VDD_Y, 1, 2)


def equaliser(frame, centre):
    size = SIZES["equaliser"]
    device = pcell("nmos", w=um(size["w"]), l=um(size["l"]), ng="1")
    x = centre - (size["l"] + 0.68) / 2
    eq_frame = frame.moved(x, EQ_Y)
    eq_frame.place(device)
    left, right = strips(size["l"], 1)
    for strip, height, output in ((left, 0.25, centre - 0.6), (right, 0.75, centre + 0.6)):
        eq_frame.via(strip, height * size["w"], 1, 2)
        frame.hwire(2, x + strip, output, EQ_Y + height * size["w"])
        frame.via(output, EQ_Y + height * size["w"], 2, 3)
    gate_contact(eq_frame, size["l"], gate_centre(size["l"]), 0)
    eq_frame.via(gate_centre(size["l"]), -0.52, 1, 2)


def sink(frame, x, drain_x):
    size = SIZES["sink"]
    device = pcell("nmos", w=um(size["w"]), l=um(size["l"]), ng=str(size["ng"]))
    bottom = EQ_TOP - SINK_HEIGHT
    sink_frame = frame.moved(x, bottom)
    sink_frame.place(device)
    columns = strips(size["l"], size["ng"])
    drain_y = EQ_TOP - 0.6
    for index, column in enumerate(columns):
        if index % 2 == 0:
            sink_frame.box(METAL[1], column - 0.08, SUBSTRATE_Y - bottom, column + 0.08, 0.1)
        else:
            sink_frame.via(column, drain_y - bottom, 1, 2)
    frame.hwire(2, min(x + columns[1], drain_x), max(x + columns[-2], drain_x), drain_y)
    frame.via(drain_x, drain_y, 2, 3)
    middle, y = bar_contact(sink_frame, size["l"], size["ng"], SINK_HEIGHT, 0)
    sink_frame.via(middle, y, 1, 2)


# resistor rows: chains zigzag, so a chain starts at a bottom head
def head_y(row, top_end):
    return row + UNIT_L + 0.28 if top_end else row - 0.28


def slot_x(slot):
    return slot * SLOT + 1.0


def unit_x(slot):
    return slot * SLOT + (SLOT - UNIT_W) / 2


def unit(frame, slot, row):
    frame.place(pcell("rppd", w=um(UNIT_W), l=um(UNIT_L), b="0"), unit_x(slot), row)


def to_vss(frame, slot, row, top_end):
    x = unit_x(slot)
    if top_end:
        frame.box(METAL[1], x + 0.02, row + UNIT_L + 0.13, x + UNIT_W - 0.02, row + UNIT_L + 1.1)
    else:
        frame.box(METAL[1], x + 0.02, row - 1.1, x + UNIT_W - 0.02, row - 0.13)


def dummy_unit(frame, slot, row):
    unit(frame, slot, row)
    to_vss(frame, slot, row, False)
    to_vss(frame, slot, row, True)


def chain(frame, first_slot, count, row, step=1):
    ends = []
    for index in range(count):
        slot = first_slot + step * index
        unit(frame, slot, row)
        top_end = index % 2 == 0
        ends.append((slot, top_end))
        if index + 1 < count:
            near, far = sorted((slot, slot + step))
            y = head_y(row, top_end)
            frame.box(METAL[1], unit_x(near) + 0.02, y - 0.15, unit_x(far) + UNIT_W - 0.02, y + 0.15)
    return ends


def strap(frame, slot, row, top_end, x):
    y = head_y(row, top_end)
    frame.via(slot_x(slot), y, 1, 2)
    frame.hwire(2, slot_x(slot), x, y)
    frame.via(x, y, 2, 3)


def loads(frame):
    first = SLOTS // 2 - LOAD_UNITS
    last = SLOTS // 2 + LOAD_UNITS - 1
    for start, step, output in ((first, 1, OUT_P), (last, -1, OUT_N)):
        ends = chain(frame, start, LOAD_UNITS, LOAD_Y, step)
        strap(frame, start, LOAD_Y, False, output)
        far, top_end = ends[-1]
        to_vss(frame, far, LOAD_Y, top_end)
    for slot in list(range(first)) + list(range(last + 1, SLOTS)):
        dummy_unit(frame, slot, LOAD_Y)


# taps on Metal4 below the rows; each input on Metal5 just below its own row, clear of wells and other lines
tap_lines = {f"tap{index + 1}": y for index, y in enumerate(TAP_Y)}
input_lines = {"xp": XP_Y, "xn": XN_Y}
reach = {net: [] for net in [*tap_lines, *input_lines]}


def drop(frame, net, x, y):
    line = tap_lines[net]
    frame.via(x, line, 3, 4)
    frame.vwire(3, x, line, y)
    reach[net].append(frame.point(x, line).x)
    frame.via(x, y, 2, 3)


def substrate_tie(frame):
    ptap(frame, 4.0, SUBSTRATE_Y)


def preamp(frame, index):
    refp, refn = f"tap{index}", f"tap{PREAMPS + 1 - index}"
    size = SIZES["pair"]
    outputs = {"p": OUT_P, "n": OUT_N}
    lines = pair_row(frame, ROW_A, size, ("xp", "n"), (refp, "p"), SOURCE_X[0], True, outputs)
    pair_row(frame, ROW_B, size, ("xn", "p"), (refn, "n"), SOURCE_X[1], False, outputs)
    tails(frame)
    substrate_tie(frame)
    frame.vwire(3, OUT_P, lines["p"], TOP_Y)
    frame.vwire(3, OUT_N, lines["p"], TOP_Y)
    loads(frame)


# inner: refp and refn, as in the edge preamplifier; outer: shiftp and shiftn
def interface(frame, inner, outer):
    size = SIZES["edge_pair"]
    out_p, out_n = SLICE - 0.6, SLICE + 0.6
    signal, shift = frame, frame.moved(SLICE)
    lines = pair_row(signal, ROW_A, size, ("xp", "n"), (inner[0], "p"), SOURCE_X[0], True, {"p": out_p, "n": out_n})
    pair_row(signal, ROW_B, size, ("xn", "p"), (inner[1], "n"), SOURCE_X[1], False, {"p": out_p, "n": out_n})
    shifted = {"p": out_p - SLICE, "n": out_n - SLICE}
    pair_row(shift, ROW_A, size, (outer[0], "n"), (inner[0], "p"), SOURCE_X[0], True, shifted, False)
    pair_row(shift, ROW_B, size, (outer[1], "p"), (inner[1], "n"), SOURCE_X[1], False, shifted, False)
    tails(signal)
    tails(shift)
    substrate_tie(signal)
    substrate_tie(shift)
    equaliser(frame, SLICE)
    sink_width = SIZES["sink"]["ng"] * (SIZES["sink"]["l"] + 0.38) + 0.3
    sink(frame, 3.0, out_p)
    sink(frame, 2 * SLICE - 3.0 - sink_width, out_n)
    frame.vwire(3, out_p, lines["p"], TOP_Y)
    frame.vwire(3, out_n, lines["p"], TOP_Y)
    loads(frame.moved(SLICE / 2))
    for slot in list(range(SLOTS // 2)) + list(range(SLOTS + SLOTS // 2, int(EDGE / SLOT))):
        dummy_unit(frame, slot, LOAD_Y)
    return frame.point(out_p, 0).x, frame.point(out_n, 0).x


# chains between neighbouring preamplifiers, terminations at both ends, dummies in every free slot
def averaging(row, odd_x, even_x, edge_x):
    used = set()
    first_slot = int(EDGE / SLOT)
    for gap in range(1, PREAMPS):
        start = first_slot + gap * SLOTS - AVERAGE_UNITS
        ends = chain(world, start, 2 * AVERAGE_UNITS, row)
        used.update(range(start, start + 2 * AVERAGE_UNITS))
        _, middle_top = ends[AVERAGE_UNITS - 1]
        world.via(even_x[gap - 1], head_y(row, middle_top), 1, 3)
        world.vwire(3, even_x[gap - 1], head_y(row, middle_top), TOP_Y)
    for index in range(PREAMPS):
        base = first_slot + index * SLOTS
        left_end, right_start = base + AVERAGE_UNITS - 1, base + SLOTS - AVERAGE_UNITS
        y = head_y(row, False)
        for slot in (left_end, right_start):
            world.via(slot_x(slot), y, 1, 2)
        world.hwire(2, slot_x(left_end), slot_x(right_start), y)
        world.via(odd_x[index], y, 2, 3)
    last = first_slot + (PREAMPS - 1) * SLOTS
    for near, step, x in ((first_slot + AVERAGE_UNITS - 1, -1, edge_x[0]), (last + SLOTS - AVERAGE_UNITS, 1, edge_x[1])):
        ends = chain(world, near, TERMINATION_UNITS, row, step)
        used.update(near + step * index for index in range(TERMINATION_UNITS))
        far, top_end = ends[-1]
        strap(world, far, row, top_end, x)
    for slot in range(int(WIDTH / SLOT)):
        if slot not in used:
            dummy_unit(world, slot, row)


world = Frame()

# amplifiers
bottom_out = interface(world, ("tap1", "tap16"), ("tap2", "tap15"))
top_out = interface(world.moved(WIDTH, 0, True), ("tap16", "tap1"), ("tap15", "tap2"))
odd, even = [], []
for index in range(1, PREAMPS + 1):
    x0 = EDGE + (index - 1) * SLICE
    preamp(world.moved(x0), index)
    equaliser(world.moved(x0), SLICE / 2)
    odd.append((x0 + OUT_P, x0 + OUT_N))
    if index < PREAMPS:
        even.append((x0 + SLICE - 0.6, x0 + SLICE + 0.6))
        if EQUALISE_INTERPOLATED:
            equaliser(world.moved(x0 + SLICE), 0)

# averaging, interpolation and termination
for side, row in enumerate((AVERAGE_P_Y, AVERAGE_N_Y)):
    averaging(row, [x[side] for x in odd], [x[side] for x in even], (bottom_out[side], top_out[side]))

# wells, rails and lines along the row
world.box(NWELL, 2.0, TAIL_Y - 0.9, WIDTH - 2.0, TAIL_Y + TAIL_HEIGHT + 0.31)
for y in RAILS:
    world.hwire(1, -1.0, WIDTH + 1.0, y, RAIL)
    for x in (-0.6, WIDTH + 0.6):
        world.via(x, y, 1, 3)
for x in (-0.6, WIDTH + 0.6):
    world.vwire(3, x, RAILS[0], RAILS[-1], 0.6)
for y in (VDD_Y, PBIAS_Y, EQ_LINE_Y, NBIAS_Y):
    world.hwire(2, 0, WIDTH, y)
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
for net, y in (("vdd", VDD_Y), ("pbias", PBIAS_Y), ("eq", EQ_LINE_Y), ("nbias", NBIAS_Y)):
    world.label(2, net, middle, y)
world.label(3, "vss", -0.6, RAILS[0])
label_y = TOP_Y - 0.5
for index, (x_p, x_n) in enumerate(odd):
    world.label(3, f"op{2 * index + 1}", x_p, label_y)
    world.label(3, f"on{2 * index + 1}", x_n, label_y)
for index, (x_p, x_n) in enumerate(even):
    world.label(3, f"op{2 * index + 2}", x_p, label_y)
    world.label(3, f"on{2 * index + 2}", x_n, label_y)

layout.write(sys.argv[1])
