import klayout.db as db

from drawing import (DIFF, LI, LICON, MCON, MET1, MET2, MET3, NPC, NSDM, POLY, PRIMITIVES_GDS, PSDM, TAP, VIA1,
                     VIA2, Drawing, grid, ring_sides)

# INPUT PAIR SIZE
# One side of the schematic pair is two devices of PAIR_W / PAIR_L, one in each row, each drawn
# as PAIR_FINGERS fingers (an even count, so that both ends of a half are sources).
PAIR_W = 400.0
PAIR_L = 3.0
PAIR_FINGERS = 20

OUTPUT = "build/gds/tsm_core.gds"
PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"

drawing = Drawing("tsm_core")
layout, top = drawing.layout, drawing.top
rect, cuts, label, ptap, guard_ring = drawing.rect, drawing.cuts, drawing.label, drawing.ptap, drawing.guard_ring


# PNP FIELD
# 5 x 5 units of the kit's cell. Q1 is the centre unit and Q8 the eight around it, so both share
# one centroid and a linear gradient of Is or temperature cancels. The outer 16 are dummies that
# give every active unit the same neighbours.
PITCH = 6.7
FIELD = 5 * PITCH
Q1 = (2, 2)
Q8 = [(1, 1), (2, 1), (3, 1), (1, 2), (3, 2), (1, 3), (2, 3), (3, 3)]


def unit_box(column, row, inset):
    return (column * PITCH + inset, row * PITCH + inset, (column + 1) * PITCH - inset, (row + 1) * PITCH - inset)


for column in range(5):
    for row in range(5):
        drawing.place(PRIMITIVES_GDS, PNP_CELL, column * PITCH, row * PITCH)

# collector grid
# Neighbouring units' collector rings stand 0.26 um apart, closer than tap spacing, so tap and li1
# fill the gap and join them into one substrate contact.
for step in range(1, 5):
    for layer in (TAP, LI):
        rect(layer, step * PITCH - 0.2, 0.13, step * PITCH + 0.2, FIELD - 0.13)
        rect(layer, 0.13, step * PITCH - 0.2, FIELD - 0.13, step * PITCH + 0.2)

# substrate ring
# It overlaps the outer units' collector rings and returns to vss by a strap of its own.
RING = 1.3
for box in ring_sides(-RING, -RING, FIELD + RING, FIELD + RING, RING + 0.2):
    rect(TAP, *box)
    rect(LI, *box)
for box in ring_sides(-RING - 0.125, -RING - 0.125, FIELD + RING + 0.125, FIELD + RING + 0.125, RING + 0.425):
    rect(PSDM, *box)
for index, (x1, y1, x2, y2) in enumerate(ring_sides(-RING, -RING, FIELD + RING, FIELD + RING, RING - 0.1)):
    rect(MET1, x1, y1, x2, y2)
    if index >= 2:
        y1, y2 = y1 + 0.2, y2 - 0.2
    cuts(LICON, x1, y1, x2, y2)
    cuts(MCON, x1, y1, x2, y2)

# dummies
# Emitter, base and collector meet on li1, so a dummy carries no current and needs no metal.
for column in range(5):
    for row in range(5):
        if (column, row) != Q1 and (column, row) not in Q8:
            rect(LI, *unit_box(column, row, 0.13))

# bases
# One met1 plate joins the nine bases. It leaves the block only through the star below, so no
# current but the nine base currents ever flows in it. It has a hole round each of the nine
# emitters, wired or not, so that a unit left out of Q1 or Q8 can never tie the bases to vss.
plate = db.Region(db.Box(grid(PITCH), grid(PITCH), grid(4 * PITCH), grid(4 * PITCH)))
for column in range(1, 4):
    for row in range(1, 4):
        plate -= db.Region(db.Box(*[grid(value) for value in unit_box(column, row, 1.525)]))
for column, row in [Q1] + Q8:
    x0, y0 = column * PITCH, row * PITCH
    for a, b, c, d in ring_sides(0.945, 0.945, PITCH - 0.945, PITCH - 0.945, 0.36):
        cuts(MCON, x0 + a, y0 + b, x0 + c, y0 + d)
top.shapes(layout.layer(*MET1)).insert(plate)

# star
STAR = (2 * PITCH + 0.6, PITCH + 0.15, 3 * PITCH - 0.6, PITCH + 1.3)
cuts(VIA1, *STAR)

# emitters
# The kit draws each emitter's met1 plate. Every active emitter goes up to a met2 pad, and Q8's
# eight pads meet on a met2 ring through the unit centres.
for column, row in [Q1] + Q8:
    cuts(VIA1, *unit_box(column, row, 1.825))
    rect(MET2, *unit_box(column, row, 1.825))
for box in ring_sides(1.5 * PITCH - 1.0, 1.5 * PITCH - 1.0, 3.5 * PITCH + 1.0, 3.5 * PITCH + 1.0, 2.0):
    rect(MET2, *box)

# INPUT PAIR
# Cross-coupled quad in two rows: row A holds M1a then M2a, row B M2b then M1b, so both sides
# have their centroid at the block's centre. Each row ends in a dummy gate at both ends. The pair
# sits in its own guard ring with a tap strip between the rows, apart from the pnp field.
FINGER = PAIR_W / PAIR_FINGERS
SD = 0.58
GAP = 0.4
GATE_PITCH = PAIR_L + SD
GATES = 2 * PAIR_FINGERS
DUMMY = 2 * SD + PAIR_L
ROW_LENGTH = 2 * (DUMMY + GAP) + GATES * GATE_PITCH + SD
CHANNEL = 3.1
MIDDLE = 3.7
GUARD = 0.8

# Magic's LU.2 wants every point of n-diffusion within 15 um of a p-tap, so a wider finger
# needs narrower channels or another tap strip.
assert PAIR_FINGERS % 2 == 0
assert FINGER / 2 + max(MIDDLE - 0.4, CHANNEL + 0.5) < 14.5, "fingers too wide for the taps"

BLOCK_X = FIELD + RING + 3.0
MID = FIELD / 2
ROW_X = BLOCK_X + GUARD + 1.5
PAIR_X = ROW_X + DUMMY + GAP
CENTRE = PAIR_X + (GATES * GATE_PITCH + SD) / 2
BLOCK_RIGHT = ROW_X + ROW_LENGTH + 1.5 + GUARD
HALF = MIDDLE + FINGER + CHANNEL + 0.5 + GUARD
TOP, BOTTOM = MID + HALF, MID - HALF

# bus tracks, as distances beyond a row's outer edge, and gate tracks, as distances from MID
SD_TRACK = {"dp": (0.4, 1.0), "tail": (1.4, 2.0), "dn": (2.4, 3.0)}  # dp and dn each lie beside tail
GATE_TRACK = {"inn": (0.9, 1.5), "inp": (1.9, 2.5)}
ROWS = {
    +1: {"gates": ["inp"] * PAIR_FINGERS + ["inn"] * PAIR_FINGERS,
         "columns": (["tail", "dp"] * (PAIR_FINGERS // 2) + ["tail", "dn"] * (PAIR_FINGERS // 2) + ["tail"])},
    -1: {"gates": ["inn"] * PAIR_FINGERS + ["inp"] * PAIR_FINGERS,
         "columns": (["tail", "dn"] * (PAIR_FINGERS // 2) + ["tail", "dp"] * (PAIR_FINGERS // 2) + ["tail"])},
}


def span(a, b):
    return min(a, b), max(a, b)


def column(x, y1, y2, metal_to):
    rect(LI, x + 0.125, y1, x + SD - 0.125, y2)
    cuts(LICON, x + 0.125, y1 + 0.02, x + SD - 0.125, y2 - 0.02)
    cuts(MCON, x + 0.125, y1, x + SD - 0.125, y2)
    rect(MET1, x + 0.09, min(y1, metal_to), x + SD - 0.09, max(y2, metal_to))


def gate(x, y1, y2, edge, sign, pad_to):
    # the head, its contacts and the met1 pad face the middle of the block
    head_near, head_far = edge - sign * 0.3, edge - sign * 0.9
    poly = span(edge - sign * 0.9, edge + sign * (FINGER + 0.3))
    rect(POLY, x, poly[0], x + PAIR_L, poly[1])
    c1, c2 = span(head_near, head_far)
    cuts(LICON, x + 0.3, c1, x + PAIR_L - 0.3, c2)
    rect(NPC, x + 0.2, c1 - 0.1, x + PAIR_L - 0.2, c2 + 0.1)
    rect(LI, x + 0.3, c1, x + PAIR_L - 0.3, c2)
    cuts(MCON, x + 0.3, c1, x + PAIR_L - 0.3, c2)
    rect(MET1, x + 0.3, min(c1, pad_to), x + PAIR_L - 0.3, max(c2, pad_to))


for sign, row in ROWS.items():
    edge = MID + sign * MIDDLE
    outer = edge + sign * FINGER
    y1, y2 = span(edge, outer)
    ring_inner = MID + sign * (HALF - GUARD)

    rect(NSDM, ROW_X - 0.125, y1 - 0.125, ROW_X + ROW_LENGTH + 0.125, y2 + 0.125)

    # dummies, every terminal on vss: gate to the middle strip, sides to the guard ring
    for x in (ROW_X, ROW_X + ROW_LENGTH - DUMMY):
        rect(DIFF, x, y1, x + DUMMY, y2)
        gate(x + SD, y1, y2, edge, sign, MID)
        column(x, y1, y2, ring_inner + sign * 0.4)
        column(x + SD + PAIR_L, y1, y2, ring_inner + sign * 0.4)

    # pair
    rect(DIFF, PAIR_X, y1, PAIR_X + GATES * GATE_PITCH + SD, y2)
    for index, net in enumerate(row["gates"]):
        x = PAIR_X + SD + index * GATE_PITCH
        gate(x, y1, y2, edge, sign, MID + sign * 0.9)
        t1, t2 = span(MID + sign * GATE_TRACK[net][0], MID + sign * GATE_TRACK[net][1])
        cuts(VIA1, x + 0.3, t1, x + PAIR_L - 0.3, t2)
    for index, net in enumerate(row["columns"]):
        x = PAIR_X + index * GATE_PITCH
        column(x, y1, y2, outer + sign * CHANNEL)
        t1, t2 = span(outer + sign * SD_TRACK[net][0], outer + sign * SD_TRACK[net][1])
        cuts(VIA1, x + 0.09, t1, x + SD - 0.09, t2)

    # buses
    for net, (near, far) in SD_TRACK.items():
        t1, t2 = span(outer + sign * near, outer + sign * far)
        rect(MET2, PAIR_X, t1, PAIR_X + GATES * GATE_PITCH + SD, t2)
    for net, (near, far) in GATE_TRACK.items():
        t1, t2 = span(MID + sign * near, MID + sign * far)
        rect(MET2, PAIR_X + SD, t1, PAIR_X + GATES * GATE_PITCH, t2)

# guard ring and the tap strip between the rows
guard_ring(BLOCK_X, BOTTOM, BLOCK_RIGHT, TOP, GUARD)
ptap(BLOCK_X, MID - 0.4, BLOCK_RIGHT, MID + 0.4, (BLOCK_X + GUARD + 0.3, MID - 0.4, BLOCK_RIGHT - GUARD - 0.3, MID + 0.4))

# PORTS
# Every signal leaves on met3 at the top edge, and met3 crosses the rows with no contact on the way.
EXIT = 1.2


def riser(net, x, landings):
    rect(MET3, x - EXIT / 2, min(box[1] for box in landings), x + EXIT / 2, TOP)
    for x1, y1, x2, y2 in landings:
        cuts(VIA2, max(x1, x - EXIT / 2), y1, min(x2, x + EXIT / 2), y2)
    label(MET3, net, x, TOP - EXIT / 2)


def track(net, sign):
    near, far = GATE_TRACK[net] if net in GATE_TRACK else [MIDDLE + FINGER + gap for gap in SD_TRACK[net]]
    y1, y2 = span(MID + sign * near, MID + sign * far)
    return PAIR_X, y1, PAIR_X + GATES * GATE_PITCH, y2


for net, offset in (("inp", -3), ("dp", -2), ("tail", 0), ("dn", 2), ("inn", 3)):
    riser(net, CENTRE + offset * GATE_PITCH, [track(net, +1), track(net, -1)])

# ea and eb leave side by side, equal in width and alike in length, and each carries 2 uA, so
# their drops nearly cancel in delta-VBE.
riser("ea", 2.5 * PITCH - 1.1, [unit_box(*Q1, 1.825)])
riser("eb", 2.5 * PITCH + 1.1, [unit_box(2, 3, 1.825)])

# vss
# The substrate ring and the pair's guard ring return by met1 straps that meet on a bar below the
# field, and the vss pad lands on the ring's strap. The base star's neck crosses the bar on met2
# to a pad of its own, so no return current reaches the bases.
PAD = (10.0, -8.5, 13.5, -5.5)
rect(MET2, *PAD)
rect(MET1, 8.0, PAD[1], 12.0, -RING)
cuts(VIA1, PAD[0], PAD[1], 12.0, PAD[3])
rect(MET1, 8.0, PAD[1], BLOCK_X + GUARD, PAD[1] + 1.2)
rect(MET1, 22.0, PAD[1], BLOCK_X + GUARD, PAD[3])
label(MET2, "vss", (PAD[0] + PAD[2]) / 2, (PAD[1] + PAD[3]) / 2)

# base
BASE_PAD = (STAR[0], -12.5, STAR[2], -9.5)
rect(MET2, *BASE_PAD)
rect(MET2, STAR[0], BASE_PAD[1], STAR[2], STAR[3])
label(MET2, "base", (BASE_PAD[0] + BASE_PAD[2]) / 2, (BASE_PAD[1] + BASE_PAD[3]) / 2)

drawing.write(OUTPUT)
