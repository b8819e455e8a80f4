from drawing import (CAPM, DIFF, DIFFRES, LI, LICON, LVTN, MCON, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL, POLY,
                     POLYRES, PSDM, RPM, TAP, VIA1, VIA2, VIA3, Drawing)

OUTPUT = "build/gds/tsm_ptat.gds"

drawing = Drawing("tsm_ptat")
rect, cuts, label, guard_ring = drawing.rect, drawing.cuts, drawing.label, drawing.guard_ring


# SOURCE ARRAY
# Every 80/20 source is four 20/20 fingers in two units of two that share their drain, and every
# 20/2 cascode four 5/2 fingers the same way. Each series level is one row holding its units of a,
# b and the copy c in the order given, so that the three share one centroid at every level, and
# each row ends in a dummy gate at both ends. Every unit is an island of its own, since from the
# second level on no two stacks share a source net, so all units see the same neighbours.
LEVELS = {1: "abccba", 2: "abccba", 3: "abccba"}
CASCODES = "abccba"
OUTPUTS = {"a": "na", "b": "nb", "c": "copy"}

SD = 0.58
GAP = 0.8
SOURCE_L, SOURCE_W = 20.0, 20.0
CASCODE_L, CASCODE_W = 2.0, 5.0
LIFT_L, LIFT_W = 8.0, 4.0
RING = 1.2
EDGE = 0.7

# Magic's LU rules want every point of p-diffusion within 15 um of an n-tap, and each source row
# has a tap strip 0.6 um beyond either edge.
assert SOURCE_W / 2 + 0.6 < 14.5, "fingers too wide for the tap strips"


def island(gates, length):
    return gates * length + (gates + 1) * SD


def track(y1):
    return y1, y1 + 0.6


# x: the cascode row sits at the array's centre
RING_LEFT = 1.2
ROW_X = RING_LEFT + RING + EDGE
DUMMY = island(1, SOURCE_L)
UNIT = island(2, SOURCE_L)
UNITS = [ROW_X + DUMMY + GAP + index * (UNIT + GAP) for index in range(6)]
ROW_END = UNITS[-1] + UNIT + GAP + DUMMY
RING_RIGHT = ROW_END + EDGE + RING
CENTRE = (ROW_X + ROW_END) / 2
CASCODE_DUMMY = island(1, CASCODE_L)
CASCODE_UNIT = island(2, CASCODE_L)
CASCODE_X = CENTRE - (2 * CASCODE_DUMMY + 6 * CASCODE_UNIT + 7 * GAP) / 2
CASCODE_UNITS = [CASCODE_X + CASCODE_DUMMY + GAP + index * (CASCODE_UNIT + GAP) for index in range(6)]
LIFT_X = ROW_X

# y: resistors and capacitors below ARRAY_Y, then the cascode row and the three levels
ARRAY_Y = 37.0
CASCODE_Y = ARRAY_Y + RING + 5.0
LEVEL_Y = {3: CASCODE_Y + CASCODE_W + 5.0}
LEVEL_Y[2] = LEVEL_Y[3] + SOURCE_W + 6.0
LEVEL_Y[1] = LEVEL_Y[2] + SOURCE_W + 6.0
RING_TOP = LEVEL_Y[1] + SOURCE_W + 2.0 + RING
TOP = RING_TOP + 1.8

# met2 tracks: one for each net between two rows, and one for each row's gates
# pbias shares pcas's height, at the far left under the lift source
TRACKS = {"pcas": track(CASCODE_Y - 1.6), "na": track(CASCODE_Y - 2.6), "nb": track(CASCODE_Y - 3.6),
          "copy": track(CASCODE_Y - 4.6), "pbias": track(CASCODE_Y - 1.6)}
for index, letter in enumerate("abc"):
    TRACKS[f"s{letter}3"] = track(CASCODE_Y + CASCODE_W + 1.0 + index)
    for level in (1, 2):
        TRACKS[f"s{letter}{level}"] = track(LEVEL_Y[level + 1] + SOURCE_W + 2.0 + index)
GATE_TRACKS = {level: track(LEVEL_Y[level] + SOURCE_W + 1.0) for level in (1, 2, 3)}
STRIPS = [CASCODE_Y + CASCODE_W + 3.9, LEVEL_Y[3] + SOURCE_W + 4.9, LEVEL_Y[2] + SOURCE_W + 4.9]


def column(x, y1, y2, box=None, via=True):
    rect(LI, x + 0.125, y1, x + SD - 0.125, y2)
    cuts(LICON, x + 0.125, y1 + 0.02, x + SD - 0.125, y2 - 0.02)
    cuts(MCON, x + 0.125, y1, x + SD - 0.125, y2)
    if box:
        rect(MET1, x + 0.09, min(y1, box[0]), x + SD - 0.09, max(y2, box[1]))
        if via:
            cuts(VIA1, x + 0.09, box[0], x + SD - 0.09, box[1])


def gate(x, length, y1, y2, heads, box=None):
    # the head, its contacts and the met1 pad face the side named by heads
    if heads > 0:
        rect(POLY, x, y1 - 0.3, x + length, y2 + 0.9)
        head = (x + 0.3, y2 + 0.3, x + length - 0.3, y2 + 0.9)
    else:
        rect(POLY, x, y1 - 0.9, x + length, y2 + 0.3)
        head = (x + 0.3, y1 - 0.9, x + length - 0.3, y1 - 0.3)
    cuts(LICON, *head)
    rect(NPC, head[0] - 0.1, head[1] - 0.1, head[2] + 0.1, head[3] + 0.1)
    rect(LI, *head)
    cuts(MCON, *head)
    if box:
        rect(MET1, head[0], min(head[1], box[0]), head[2], max(head[3], box[1]))
        cuts(VIA1, head[0], box[0], head[2], box[1])
    return head


def implants(x1, y1, x2, y2):
    rect(PSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    rect(LVTN, x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)


def unit(x, length, y1, y2, heads, source, drain, gate_box, source_via=True):
    rect(DIFF, x, y1, x + island(2, length), y2)
    for offset in (0, 2 * (length + SD)):
        column(x + offset, y1, y2, source, source_via)
    column(x + length + SD, y1, y2, drain)
    for offset in (SD, 2 * SD + length):
        gate(x + offset, length, y1, y2, heads, gate_box)


def dummy(x, length, y1, y2, heads, plate_to):
    # every terminal on vdd, by one met1 plate out to the n-tap ring
    rect(DIFF, x, y1, x + island(1, length), y2)
    column(x, y1, y2)
    column(x + length + SD, y1, y2)
    head = gate(x + SD, length, y1, y2, heads)
    x1, y1_plate, x2, y2_plate = x, min(y1, head[1]), x + island(1, length), max(y2, head[3])
    rect(MET1, min(x1, plate_to[0]), min(y1_plate, plate_to[1]), max(x2, plate_to[2]), max(y2_plate, plate_to[3]))


# n-well and n-tap ring
# The tap strips between the rows are on li1 only, so that the met1 columns cross them.
rect(NWELL, RING_LEFT - 0.18, ARRAY_Y - 0.18, RING_RIGHT + 0.18, RING_TOP + 0.18)
guard_ring(RING_LEFT, ARRAY_Y, RING_RIGHT, RING_TOP, RING, implant=NSDM)
for y in STRIPS:
    rect(TAP, RING_LEFT, y, RING_RIGHT, y + 0.5)
    rect(NSDM, RING_LEFT - 0.125, y - 0.125, RING_RIGHT + 0.125, y + 0.625)
    rect(LI, RING_LEFT, y, RING_RIGHT, y + 0.5)
    cuts(LICON, RING_LEFT + RING, y, RING_RIGHT - RING, y + 0.5)

# source rows
# Sources run up and drains down. The first level's sources end on the ring's top side, under the
# vdd strap that all three stacks share.
for level, order in LEVELS.items():
    y1, y2 = LEVEL_Y[level], LEVEL_Y[level] + SOURCE_W
    implants(ROW_X, y1, ROW_END, y2)
    for x, letter in zip(UNITS, order):
        source = (RING_TOP - RING, RING_TOP - 0.3) if level == 1 else TRACKS[f"s{letter}{level - 1}"]
        unit(x, SOURCE_L, y1, y2, +1, source, TRACKS[f"s{letter}{level}"], GATE_TRACKS[level], level > 1)
    dummy(ROW_X, SOURCE_L, y1, y2, +1, (RING_LEFT + 0.3, y1, RING_LEFT + RING, y2))
    dummy(ROW_END - DUMMY, SOURCE_L, y1, y2, +1, (RING_RIGHT - RING, y1, RING_RIGHT - 0.3, y2))
    if level == 1:
        for x in (ROW_X, ROW_END - DUMMY):
            rect(MET1, x, y2, x + DUMMY, RING_TOP - 0.3)
    for net in "abc":
        rect(MET2, UNITS[0], *TRACKS[f"s{net}{level}"][:1], UNITS[-1] + UNIT, TRACKS[f"s{net}{level}"][1])
    rect(MET2, UNITS[0] + SD, GATE_TRACKS[level][0], RING_RIGHT + 1.6, GATE_TRACKS[level][1])

# cascode row
# Gate heads face down, so the sources alone run up, between the third level's drain columns.
y1, y2 = CASCODE_Y, CASCODE_Y + CASCODE_W
implants(CASCODE_X, y1, CASCODE_X + 2 * CASCODE_DUMMY + 6 * CASCODE_UNIT + 7 * GAP, y2)
for x, letter in zip(CASCODE_UNITS, CASCODES):
    unit(x, CASCODE_L, y1, y2, -1, TRACKS[f"s{letter}3"], TRACKS[OUTPUTS[letter]], TRACKS["pcas"])
for x in (CASCODE_X, CASCODE_UNITS[-1] + CASCODE_UNIT + GAP):
    dummy(x, CASCODE_L, y1, y2, -1, (x, ARRAY_Y + 0.3, x + CASCODE_DUMMY, y1))
rect(MET2, CASCODE_UNITS[0] + SD, *TRACKS["pcas"][:1], RING_RIGHT + 2.9, TRACKS["pcas"][1])

# lift source
y1, y2 = CASCODE_Y, CASCODE_Y + LIFT_W
implants(LIFT_X, y1, LIFT_X + island(1, LIFT_L), y2)
rect(DIFF, LIFT_X, y1, LIFT_X + island(1, LIFT_L), y2)
column(LIFT_X, y1, y2, (ARRAY_Y + 0.3, ARRAY_Y + RING), via=False)
LIFT_DRAIN = LIFT_X + LIFT_L + SD
column(LIFT_DRAIN, y1, y2)
rect(MET1, LIFT_DRAIN + 0.09, y1, LIFT_DRAIN + SD - 0.09, y2)
cuts(VIA1, LIFT_DRAIN + 0.09, y1 + 0.3, LIFT_DRAIN + SD - 0.09, y2 - 0.3)
BASE_X = LIFT_DRAIN + SD / 2
rect(MET2, BASE_X - 0.5, y1 + 0.2, BASE_X + 0.5, y2 - 0.2)
cuts(VIA2, BASE_X - 0.5, y1 + 0.2, BASE_X + 0.5, y2 - 0.2)
gate(LIFT_X + SD, LIFT_L, y1, y2, -1, TRACKS["pbias"])
rect(MET2, 0.0, *TRACKS["pbias"][:1], LIFT_X + SD + LIFT_L - 0.3, TRACKS["pbias"][1])

# RESISTORS
# Every unit is drawn as Magic's res_high_po PCell draws w=1.41, with the body at the model's l,
# and units side by side share one RPM and PSDM at the PCell's 1.89 um pitch.
HEAD = 2.08
PITCH = 1.89


def resistor(cx, cy, body, vertical=True):
    # returns the two heads' met1, low end first
    def box(along, across):
        (u1, u2), (v1, v2) = sorted(along), across
        return (cx + v1, cy + u1, cx + v2, cy + u2) if vertical else (cx + u1, cy + v1, cx + u2, cy + v2)

    half = body / 2
    rect(POLY, *box((-half - HEAD, half + HEAD), (-0.705, 0.705)))
    rect(POLYRES, *box((-half, half), (-0.705, 0.705)))
    rect(NPC, *box((-half - HEAD - 0.095, half + HEAD + 0.095), (-0.8, 0.8)))
    heads = []
    for sign in (-1, 1):
        for across in ((-0.45, -0.26), (0.26, 0.45)):
            rect(LICON, *box((sign * half, sign * (half + 2.0)), across))
        rect(LI, *box((sign * (half - 0.08), sign * (half + HEAD)), (-0.705, 0.705)))
        cuts(MCON, *box((sign * (half - 0.08), sign * (half + HEAD)), (-0.705, 0.705)))
        heads.append(box((sign * (half - 0.055), sign * (half + 2.05)), (-0.655, 0.655)))
        rect(MET1, *heads[-1])
    return heads


def implant_group(x1, y1, x2, y2):
    # around the poly of a group of units
    rect(RPM, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    rect(PSDM, x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)


def join(first, second):
    rect(MET1, min(first[0], second[0]), min(first[1], second[1]), max(first[2], second[2]), max(first[3], second[3]))


def stack(x1, y1, x2, y2):
    # met1 up to met3
    cuts(VIA1, x1, y1, x2, y2)
    rect(MET2, x1, y1, x2, y2)
    cuts(VIA2, x1, y1, x2, y2)


# substrate ring on vss, around R1, its n+ segment and the lift
STRIP = (1.2, 1.0, 88.2, 35.0)
guard_ring(*STRIP, RING)

# R1
# One row of 34 units. xr1s01 to xr1s24 run from nb at unit 32, the row's right end, to unit 9.
# Units 8 (xr1p) and 7 to 1 (xr1q1 to xr1q7) both start on the bar across the top of units 9 to 7
# and end at the bottoms of units 8 and 1, by the n+ segment. Units 0 and 33 are dummies on vss.
R1_X, R1_Y, R1_BODY = 22.2, 8.815, 3.5
R1_UNITS = 34
r1 = [resistor(R1_X + index * PITCH, R1_Y, R1_BODY) for index in range(R1_UNITS)]
implant_group(R1_X - 0.705, R1_Y - R1_BODY / 2 - HEAD, R1_X + (R1_UNITS - 1) * PITCH + 0.705,
              R1_Y + R1_BODY / 2 + HEAD)
BOTTOM, UP = 0, 1
for index in list(range(10, 33, 2)) + [7, 5, 3]:
    join(r1[index][BOTTOM], r1[index - 1][BOTTOM])
for index in list(range(11, 32, 2)) + [6, 4, 2]:
    join(r1[index][UP], r1[index - 1][UP])
join(r1[9][UP], r1[7][UP])
for index in (0, R1_UNITS - 1):
    x1, _, x2, y2 = r1[index][UP]
    rect(MET1, x1, STRIP[1] + 0.3, x2, y2)

# n+ segment
# Its eb end faces the bottom edge. Each end has five licons on a 0.36 um pitch, one fewer than
# the PCell's, so that an mcon stacks on each and no current runs along li1.
ND_X, ND_Y = 19.275, R1_Y
rect(DIFF, ND_X - 1.0, ND_Y - 3.515, ND_X + 1.0, ND_Y + 3.515)
rect(DIFFRES, ND_X - 1.0, ND_Y - 3.0, ND_X + 1.0, ND_Y + 3.0)
rect(NSDM, ND_X - 1.125, ND_Y - 3.64, ND_X + 1.125, ND_Y + 3.64)
for sign in (-1, 1):
    y = ND_Y + sign * 3.37
    for index in range(5):
        x = ND_X + (index - 2) * 0.36
        rect(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        rect(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(LI, ND_X - 1.02, y - 0.17, ND_X + 1.02, y + 0.17)

# eb strap
EB = (ND_X - 1.3, 2.6, ND_X + 1.3, 5.1)
rect(MET1, EB[0], EB[1], EB[2], ND_Y - 3.37 + 0.315)
stack(*EB)
rect(MET3, ND_X - 1.2, 0.0, ND_X + 1.2, EB[3])

# r1diff, on met2 over the units' bottom joints
rect(MET1, ND_X - 1.0, ND_Y + 3.37 - 0.315, ND_X + 1.0, ND_Y + 4.8)
cuts(VIA1, ND_X - 0.8, ND_Y + 3.6, ND_X + 0.8, ND_Y + 4.8)
rect(MET2, ND_X - 0.8, R1_Y - 2.6, ND_X + 0.8, ND_Y + 4.8)
rect(MET2, ND_X - 0.8, R1_Y - 2.6, r1[8][BOTTOM][2], R1_Y - 1.8)
for index in (1, 8):
    cuts(VIA1, r1[index][BOTTOM][0], R1_Y - 2.6, r1[index][BOTTOM][2], R1_Y - 1.8)

# nb
# Source b's current reaches R1's top by the feed from above, and the nb port leaves R1's top by
# a sense wire of its own, which carries no current. Both are net nb.
NB_X = R1_X + 32 * PITCH
x1, _, x2, y2 = r1[32][UP]
rect(MET1, x1, y2, x2, 15.2)
stack(x1, 13.6, x2, 15.2)
rect(MET3, NB_X - 0.6, 13.6, NB_X + 0.6, TRACKS["nb"][1])
cuts(VIA2, NB_X - 0.6, TRACKS["nb"][0], NB_X + 0.6, TRACKS["nb"][1])
stack(x1, R1_Y + 1.8, x2, R1_Y + 3.0)
rect(MET3, NB_X - 0.6, 0.0, NB_X + 0.6, R1_Y + 3.0)

# BASE LIFT
# Eight straight 71 um units, xrl1 at the top, in a serpentine joined by met1 at alternate ends.
# xrl8's end returns to the substrate ring, and base lands on xrl1's end from the lift source above.
LIFT_BODY = 71.0
LIFT_LEFT = BASE_X + 1.0
LIFT_Y = 16.705
lift = [resistor(LIFT_LEFT + LIFT_BODY / 2, LIFT_Y + (7 - index) * PITCH, LIFT_BODY, vertical=False)
        for index in range(8)]
implant_group(LIFT_LEFT - HEAD, LIFT_Y - 0.705, LIFT_LEFT + LIFT_BODY + HEAD, LIFT_Y + 7 * PITCH + 0.705)
LEFT, RIGHT = 0, 1
for index in range(1, 8):
    join(lift[index - 1][RIGHT if index % 2 else LEFT], lift[index][RIGHT if index % 2 else LEFT])
x1, y1, x2, y2 = lift[7][LEFT]
rect(MET1, STRIP[0] + 0.3, y1, x2, y2)
x1, y1, x2, y2 = lift[0][LEFT]
cuts(VIA1, x1, y1, x2, y2)
rect(MET2, x1, y1, x2, y2)
cuts(VIA2, BASE_X - 0.5, y1, BASE_X + 0.5, y2)
rect(MET3, BASE_X - 0.6, 0.0, BASE_X + 0.6, CASCODE_Y + LIFT_W - 0.2)

# EMITTER FILTER
# Two equal MIMs side by side, each with its top plate reached by a met4 tab from its track above,
# and its bottom plate on the vss bar along the bottom edge.
CAP = 31.6
CAP_Y = 2.0
CAPS = {"na": 93.0, "nb": 126.4}
for net, x in CAPS.items():
    rect(CAPM, x, CAP_Y, x + CAP, CAP_Y + CAP)
    rect(MET3, x - 0.2, CAP_Y - 0.2, x + CAP + 0.2, CAP_Y + CAP + 0.2)
    cuts(VIA3, x + 0.3, CAP_Y + 0.3, x + CAP - 0.3, CAP_Y + CAP - 0.3)
    rect(MET4, x + 0.195, CAP_Y + 0.195, x + CAP - 0.195, CAP_Y + CAP - 0.195)
    tab = x + CAP / 2
    rect(MET4, tab - 0.8, CAP_Y + CAP - 1.0, tab + 0.8, CAP_Y + CAP + 3.0)
    cuts(VIA3, tab - 0.8, CAP_Y + CAP + 1.4, tab + 0.8, CAP_Y + CAP + 3.0)
    rect(MET3, tab - 0.8, CAP_Y + CAP + 1.4, tab + 0.8, TRACKS[net][1])
    cuts(VIA2, tab - 0.6, TRACKS[net][0], tab + 0.6, TRACKS[net][1])

# PORTS
# Signals towards tsm_core leave on met3 at the bottom edge, supply and biases at the top edge.
# na and eb stand 2.2 um apart, as tsm_core's ea and eb do.
NA_X = ND_X - 2.2
COPY_X = CAPS["nb"] + CAP + 3.0
rect(MET2, NA_X - 0.6, *TRACKS["na"][:1], CASCODE_UNITS[-1] + CASCODE_L + 2 * SD, TRACKS["na"][1])
rect(MET2, NB_X - 0.6, *TRACKS["nb"][:1], CASCODE_UNITS[-2] + CASCODE_L + 2 * SD, TRACKS["nb"][1])
rect(MET2, CASCODE_UNITS[2], *TRACKS["copy"][:1], COPY_X + 0.6, TRACKS["copy"][1])
for x, net in ((NA_X, "na"), (COPY_X, "copy")):
    rect(MET3, x - 0.6, 0.0, x + 0.6, TRACKS[net][1])
    cuts(VIA2, x - 0.6, TRACKS[net][0], x + 0.6, TRACKS[net][1])

# vss, from the substrate ring's corner and the MIMs' bar
VSS = (STRIP[2], 0.0, STRIP[2] + 2.2, 2.2)
rect(MET1, STRIP[2] - RING, VSS[1], VSS[2], VSS[3])
stack(*VSS)
rect(MET3, *VSS)
rect(MET3, VSS[0], VSS[1], CAPS["nb"] + CAP + 0.2, CAP_Y)

# vdd strap
rect(MET2, RING_LEFT, RING_TOP - RING, RING_RIGHT, RING_TOP)
cuts(VIA1, RING_LEFT, RING_TOP - RING, RING_RIGHT, RING_TOP)
cuts(VIA2, RING_LEFT, RING_TOP - RING, RING_RIGHT, RING_TOP)
rect(MET3, RING_LEFT, RING_TOP - RING, RING_RIGHT, TOP)

# bias risers
PGATE_X, PCAS_X, PBIAS_X = RING_RIGHT + 1.1, RING_RIGHT + 2.5, 0.4
rect(MET3, PGATE_X - 0.5, GATE_TRACKS[3][0], PGATE_X + 0.5, TOP)
for level in (1, 2, 3):
    cuts(VIA2, PGATE_X - 0.5, GATE_TRACKS[level][0], PGATE_X + 0.5, GATE_TRACKS[level][1])
for x, net in ((PCAS_X, "pcas"), (PBIAS_X, "pbias")):
    rect(MET3, x - 0.4, TRACKS[net][0], x + 0.4, TOP)
    cuts(VIA2, x - 0.4, TRACKS[net][0], x + 0.4, TRACKS[net][1])

for net, x in (("vdd", CENTRE), ("pgate", PGATE_X), ("pcas", PCAS_X), ("pbias", PBIAS_X)):
    label(MET3, net, x, TOP - 0.4)
for net, x in (("base", BASE_X), ("na", NA_X), ("eb", ND_X), ("nb", NB_X), ("vss", VSS[0] + 1.1), ("copy", COPY_X)):
    label(MET3, net, x, 0.4)

drawing.write(OUTPUT)
