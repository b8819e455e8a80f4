from drawing import (CAPM, CELLS_GDS, DIFF, LI, LICON, MCON, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL, POLY,
                     POLYRES, PSDM, RPM, VIA1, VIA2, VIA3, Drawing)

OUTPUT = "build/gds/tsm_mirror.gds"
INVERTER = "sky130_fd_sc_hd__inv_1"

drawing = Drawing("tsm_mirror")
rect, cuts, label, tap, ptap = drawing.rect, drawing.cuts, drawing.label, drawing.tap, drawing.ptap

BITS = 5
TAPS = 1 << BITS
TAP_OFFSET = 234
UNITS = TAP_OFFSET + TAPS - 1

# R2 STRING
# Five rows of 53 units of res_high_po 1.41/3.5, each row on one pitch with a dummy unit at both
# ends. Rows run left to right and right to left in turn, so the string reads in order from unit 1
# at the top left to unit 265 at the bottom right, and taps 0 to 31 are the last 32 nodes of the
# bottom row, right above the tree. Only identical units keep the tap ratio free of temperature
# coefficient, since the head resistance has none.
ROWS = 5
PER_ROW = UNITS // ROWS
LAST = PER_ROW + 1
PITCH = 1.9
ROW_PITCH = 9.0
STRING_X = 1.6
BOTTOM_ROW = 30.0
assert ROWS * PER_ROW == UNITS and (ROWS - 1) * PER_ROW < TAP_OFFSET


def row_y(row):
    return BOTTOM_ROW + (ROWS - 1 - row) * ROW_PITCH


def column_x(position):
    return STRING_X + (position + 0.5) * PITCH


def span(y, side, near, far):
    return sorted((y + side * near, y + side * far))


def head(x, y, side):
    low, high = span(y, side, 1.75, 3.75)
    for offset in (-0.45, 0.26):
        rect(LICON, x + offset, low, x + offset + 0.19, high)
    low, high = span(y, side, 1.67, 3.83)
    rect(LI, x - 0.705, low, x + 0.705, high)
    low, high = span(y, side, 1.695, 3.8)
    rect(MET1, x - 0.655, low, x + 0.655, high)
    cuts(MCON, x - 0.655, low, x + 0.655, high)


def unit(x, y):
    rect(POLY, x - 0.705, y - 3.83, x + 0.705, y + 3.83)
    rect(POLYRES, x - 0.705, y - 1.75, x + 0.705, y + 1.75)
    head(x, y, +1)
    head(x, y, -1)


def jumper_side(row, position):
    # +1 for the top heads, -1 for the bottom ones, of position and position + 1
    return +1 if (row + position) % 2 == 0 else -1


def node(unit_number):
    # the jumper that leaves a unit: its centre x and the y span of its metal
    row, index = divmod(unit_number - 1, PER_ROW)
    position = index + 1 if row % 2 == 0 else PER_ROW - index
    left = position if row % 2 == 0 else position - 1
    low, high = span(row_y(row), jumper_side(row, left), 1.695, 3.8)
    return column_x(left) + PITCH / 2, low, high


for row in range(ROWS):
    y = row_y(row)
    for position in range(LAST + 1):
        unit(column_x(position), y)
    x1, x2 = column_x(0) - 0.705, column_x(LAST) + 0.705
    rect(RPM, x1 - 0.2, y - 4.03, x2 + 0.2, y + 4.03)
    rect(PSDM, x1 - 0.11, y - 3.94, x2 + 0.11, y + 3.94)
    rect(NPC, x1 - 0.095, y - 3.925, x2 + 0.095, y + 3.925)

    # jumpers, and the dummies shorted onto the row's end nodes
    for position in range(LAST):
        low, high = span(y, jumper_side(row, position), 1.695, 3.8)
        rect(MET1, column_x(position) - 0.655, low, column_x(position + 1) + 0.655, high)
    for position in (0, LAST):
        rect(MET1, column_x(position) - 0.655, y - 3.8, column_x(position) + 0.655, y + 3.8)

    # link to the next row
    if row < ROWS - 1:
        x = column_x(PER_ROW if row % 2 == 0 else 1)
        rect(MET1, x - 0.655, row_y(row + 1) + 3.8, x + 0.655, y - 3.8)

# TRIM TREE
# One row of switch pairs for each bit, trim0's under the taps and trim4's at the bottom. A pair
# shares its drain and has the complement's gate on the left. Gates meet on met1 lines along the
# row, and taps and tree nodes run down on met2, with a jog above each row to the pair's sources.
LEVEL_PITCH = 4.0
TREE_BOTTOM = 7.6
JOG = 2.0
GATE = 1.0
SOURCE = 0.54
WIRE = 0.15
END = 0.2


def level_y(level):
    return TREE_BOTTOM + (BITS - level) * LEVEL_PITCH


def tap_unit(tap_number):
    return TAP_OFFSET + tap_number


def tap_x(tap_number):
    return node(tap_unit(tap_number))[0]


def pair_x(level, index):
    width = 1 << level
    return (tap_x(index * width) + tap_x((index + 1) * width - 1)) / 2


def vertical(x, y1, y2, half=WIRE, low_end=END, high_end=END):
    # an end on a via reaches 0.2 past its centre, for met2's wider enclosure at a line end
    rect(MET2, x - half, min(y1, y2) - low_end, x + half, max(y1, y2) + high_end)


def contact(x, y):
    rect(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    rect(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(MET1, x - 0.145, y - 0.25, x + 0.145, y + 0.25)
    rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def gate(x, y, side):
    head_y = y + side * GATE
    low, high = sorted((y - side * 0.34, head_y + side * 0.165))
    rect(POLY, x - 0.125, low, x + 0.125, high)
    rect(POLY, x - 0.165, head_y - 0.165, x + 0.165, head_y + 0.165)
    rect(NPC, x - 0.185, head_y - 0.185, x + 0.185, head_y + 0.185)
    rect(LICON, x - 0.085, head_y - 0.085, x + 0.085, head_y + 0.085)
    rect(LI, x - 0.165, head_y - 0.165, x + 0.165, head_y + 0.165)
    rect(MCON, x - 0.085, head_y - 0.085, x + 0.085, head_y + 0.085)


def pair(x, y):
    rect(DIFF, x - 0.685, y - 0.21, x + 0.685, y + 0.21)
    rect(NSDM, x - 0.81, y - 0.335, x + 0.81, y + 0.335)
    for offset in (-SOURCE, 0, SOURCE):
        contact(x + offset, y)
    gate(x - 0.27, y, +1)
    gate(x + 0.27, y, -1)


for level in range(1, BITS + 1):
    y = level_y(level)
    for index in range(TAPS >> level):
        x = pair_x(level, index)
        pair(x, y)
        if level == 1:
            children = [tap_x(2 * index), tap_x(2 * index + 1)]
        else:
            children = [pair_x(level - 1, 2 * index), pair_x(level - 1, 2 * index + 1)]
        for child, source in zip(children, (x - SOURCE, x + SOURCE)):
            rect(MET2, min(child, source) - WIRE, y + JOG - WIRE, max(child, source) + WIRE, y + JOG + WIRE)
            vertical(source, y, y + JOG, high_end=WIRE)
        vertical(x, y - LEVEL_PITCH + JOG if level < BITS else 0.55, y, low_end=WIRE)

# taps
for tap_number in range(TAPS):
    x, low, high = node(tap_unit(tap_number))
    cuts(VIA1, x - WIRE, low, x + WIRE, high)
    vertical(x, level_y(1) + JOG, high - END, low_end=WIRE)

# COMPLEMENTS
# The kit inverters stand in one row at the bottom left, trim0's on the left. Each input runs down
# to its port and up to its bit's line, and each output up to the complement's line.
INVERTER_X = 3.6
INVERTER_Y = 1.5
INVERTER_WIDTH = 1.38
GROUND_X = 0.0
ROW_END = INVERTER_X + BITS * INVERTER_WIDTH


def input_x(bit):
    return INVERTER_X + bit * INVERTER_WIDTH + 0.485


def output_x(bit):
    return INVERTER_X + bit * INVERTER_WIDTH + 0.9


for bit in range(BITS):
    drawing.place(CELLS_GDS, INVERTER, INVERTER_X + bit * INVERTER_WIDTH, INVERTER_Y)
    level = bit + 1
    y = level_y(level)

    # input
    x = input_x(bit)
    rect(MCON, x - 0.085, INVERTER_Y + 1.11, x + 0.085, INVERTER_Y + 1.28)
    rect(MET1, x - 0.165, INVERTER_Y + 1.0, x + 0.165, INVERTER_Y + 1.4)
    rect(VIA1, x - 0.075, INVERTER_Y + 1.125, x + 0.075, INVERTER_Y + 1.275)
    vertical(x, END, y - GATE, 0.13)
    rect(VIA1, x - 0.075, y - GATE - 0.075, x + 0.075, y - GATE + 0.075)
    label(MET2, f"trim{bit}", x, 0.3)

    # output
    x = output_x(bit)
    rect(MCON, x - 0.085, INVERTER_Y + 1.7, x + 0.085, INVERTER_Y + 1.87)
    rect(MET1, x - 0.15, INVERTER_Y + 1.6, x + 0.15, INVERTER_Y + 2.0)
    rect(VIA1, x - 0.075, INVERTER_Y + 1.71, x + 0.075, INVERTER_Y + 1.86)
    vertical(x, INVERTER_Y + 1.785, y + GATE, 0.13)
    rect(VIA1, x - 0.075, y + GATE - 0.075, x + 0.075, y + GATE + 0.075)

    # lines
    last = pair_x(level, (TAPS >> level) - 1)
    rect(MET1, input_x(bit) - END, y - GATE - 0.15, last + 0.45, y - GATE + 0.15)
    rect(MET1, output_x(bit) - END, y + GATE - 0.15, last + 0.45, y + GATE + 0.15)

# well taps on the rails at the row's end
rect(NWELL, ROW_END - 0.19, INVERTER_Y + 1.305, ROW_END + INVERTER_WIDTH + 0.19, INVERTER_Y + 2.91)
tap(ROW_END + 0.3, INVERTER_Y + 1.9, ROW_END + 1.08, INVERTER_Y + 2.35, implant=NSDM)
rect(MET1, ROW_END + 0.3, INVERTER_Y + 1.9, ROW_END + 1.08, INVERTER_Y + 2.96)
ptap(ROW_END + 0.3, INVERTER_Y - 0.1, ROW_END + 1.08, INVERTER_Y + 0.4)
rect(MET1, ROW_END, INVERTER_Y + 2.48, ROW_END + INVERTER_WIDTH, INVERTER_Y + 2.96)
rect(MET1, GROUND_X, INVERTER_Y - 0.24, ROW_END + INVERTER_WIDTH, INVERTER_Y + 0.24)

# vdd
VDD_X = ROW_END + 0.69
cuts(VIA1, VDD_X - 0.3, INVERTER_Y + 2.48, VDD_X + 0.3, INVERTER_Y + 2.96)
rect(MET2, VDD_X - 0.3, 0.0, VDD_X + 0.3, INVERTER_Y + 2.96)
label(MET2, "vdd", VDD_X, 0.3)

# SWITCH GROUND
# A p-tap strip under each row of switches. The strips and the inverters' ground return on a met2
# strap up the left edge, which meets the string's return only at the vss pad.
TREE_LEFT = pair_x(1, 0) - 1.5
TREE_RIGHT = pair_x(1, TAPS // 2 - 1) + 1.5
for level in range(1, BITS + 1):
    y = level_y(level) - 2.1
    ptap(TREE_LEFT, y - 0.2, TREE_RIGHT, y + 0.2)
    rect(MET1, GROUND_X, y - 0.2, TREE_LEFT, y + 0.2)
    cuts(VIA1, GROUND_X, y - 0.2, GROUND_X + 1.0, y + 0.2)
cuts(VIA1, GROUND_X, INVERTER_Y - 0.24, GROUND_X + 1.0, INVERTER_Y + 0.24)

# CAPACITORS
# Both MIMs sit on one met3 bottom plate at vss, which covers the string and the tree and shields
# them from the top plates. via2 may not stand under a MIM, so each top plate leaves on met4 to a
# met3 island below the bottom plate, and the plate meets vss beyond the MIM's top edge.
FILTER = 70.6
TOP_FILTER = 31.6
CAP_Y = 2.6
FILTER_X = STRING_X + 0.4
TOP_FILTER_X = FILTER_X + FILTER + 1.4


def capacitor(x, y, side):
    rect(CAPM, x, y, x + side, y + side)
    cuts(VIA3, x + 0.21, y + 0.21, x + side - 0.21, y + side - 0.21)
    rect(MET4, x + 0.195, y + 0.195, x + side - 0.195, y + side - 0.195)


def island(x1, x2, riser):
    rect(MET3, x1, 0.0, x2, 1.1)
    rect(MET4, riser[0], 0.0, riser[1], CAP_Y + 0.6)
    cuts(VIA3, riser[0], 0.0, riser[1], 1.1)


capacitor(FILTER_X, CAP_Y, FILTER)
capacitor(TOP_FILTER_X, CAP_Y, TOP_FILTER)
PLATE_TOP = CAP_Y + FILTER + 0.2
rect(MET3, FILTER_X - 0.2, CAP_Y - 0.2, TOP_FILTER_X + TOP_FILTER + 0.2, PLATE_TOP)

# vtap
VTAP_X = pair_x(BITS, 0)
EDGE = FILTER_X + FILTER
island(EDGE - 3.4, EDGE + 0.8, (EDGE - 3.0, EDGE - 1.0))
rect(MET2, EDGE - 0.3, 0.1, VTAP_X + WIRE, 1.0)
cuts(VIA2, EDGE - 0.3, 0.1, EDGE + 0.8, 1.0)
label(MET2, "vtap", VTAP_X, 0.55)

# tap31
TOP = node(UNITS)
TOP_X = column_x(LAST) + 2.0
EDGE = TOP_FILTER_X + TOP_FILTER
rect(MET1, column_x(LAST), TOP[1], TOP_X + 0.3, TOP[2])
cuts(VIA1, TOP_X - 0.3, TOP[1], TOP_X + 0.3, TOP[2])
rect(MET2, TOP_X - 0.3, 0.0, TOP_X + 0.3, TOP[2])
island(EDGE - 2.0, TOP_X + 0.3, (EDGE - 2.0, EDGE - 0.3))
cuts(VIA2, TOP_X - 0.3, 0.0, TOP_X + 0.3, 1.1)
label(MET2, f"tap{TAPS - 1}", TOP_X, 0.3)

# VSS
# Unit 1's free head and the dummy beside it go straight up to the vss pad on a met1 strap of their
# own, and the bottom plate comes down onto the same pad.
PAD = (GROUND_X, PLATE_TOP + 0.3, column_x(1) + 0.655, PLATE_TOP + 1.6)
rect(MET1, column_x(0) - 0.655, row_y(0) + 1.695, column_x(1) + 0.655, PAD[3])
cuts(VIA1, column_x(0) - 0.655, PAD[1], column_x(1) + 0.655, PAD[3])
rect(MET2, *PAD)
rect(MET2, GROUND_X, INVERTER_Y - 0.24, GROUND_X + 1.0, PAD[3])
rect(MET3, FILTER_X - 0.2, PLATE_TOP - 0.2, column_x(1) + 0.655, PAD[3])
cuts(VIA2, column_x(0) - 0.655, PAD[1], column_x(1) + 0.655, PAD[3])
label(MET2, "vss", (PAD[0] + PAD[2]) / 2, (PAD[1] + PAD[3]) / 2)

drawing.write(OUTPUT)
