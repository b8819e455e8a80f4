from drawing import (CAPM, CELLS_GDS, DIFF, LI, LICON, LVTN, MCON, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL, POLY,
                     POLYRES, PSDM, RPM, VIA1, VIA2, VIA3, Drawing)

OUTPUT = "build/gds/tsm_amp.gds"

drawing = Drawing("tsm_amp")
rect, cuts, label, tap, guard_ring = drawing.rect, drawing.cuts, drawing.label, drawing.tap, drawing.guard_ring

SD = 0.58
TRACK = 0.6
EXIT = 1.2


def span(a, b):
    return min(a, b), max(a, b)


# FLOOR PLAN
# The Miller MIM, with rz under it, fills the left. On the right, from the bottom edge up: the load
# quad in its n-well, a row of PMOS that takes the quad's top ring side as its vdd rail, a channel of
# met2 tracks, and the NMOS row with the start-up, whose p-tap rail is the top edge.
QX1 = 91.0
LOAD_W = 18.75
LOAD_L = 20.0
GUARD = 0.8
MIDDLE = 3.7
CHANNEL = 2.1
HALF = MIDDLE + LOAD_W + CHANNEL + 0.5 + GUARD
MID = HALF
QT = 2 * HALF

# The PMOS row's gate heads face up and the NMOS row's face down, so each row reaches only its own
# tracks. A net that both rows use has a track on each side, joined by a jumper.
P_EDGE = QT + 11.0
CHANNEL_BASE = P_EDGE + 1.3
P_TRACKS = ["tail", "dn", "dp", "pgate", "en"]
N_TRACKS = ["en", "pgate", "dn", "tail", "vdd", "sense", "dark", "en_b", "boost", "clamp", "nbias"]
TRACKS = {"P": {}, "N": {}}
for index, (side, net) in enumerate([("P", net) for net in P_TRACKS] + [("N", net) for net in N_TRACKS]):
    TRACKS[side][net] = (CHANNEL_BASE + index, CHANNEL_BASE + index + TRACK)
N_EDGE = CHANNEL_BASE + len(P_TRACKS) + len(N_TRACKS) - 1 + TRACK + 1.3
RAIL = (N_EDGE + 11.0, N_EDGE + 11.8)
RAIL_Y = {"vdd": QT - GUARD / 2, "vss": sum(RAIL) / 2}

# every track is drawn at the end, from its leftmost to its rightmost landing
reach = {}


def land(side, net, x1, x2):
    low, high = reach.get((side, net), (x1, x2))
    reach[(side, net)] = (min(low, x1), max(high, x2))


def device(x, edge, toward, width, length, columns, gates, side, rail=None, implant=NSDM, lvt=False):
    # Fingers whose gate heads face the channel. A column on the rail's net runs away from the channel
    # to the rail, the other columns and every gate run to their tracks, and None is an inner node.
    tracks = TRACKS[side]
    pitch = length + SD
    x2 = x + len(gates) * pitch + SD
    far = edge - toward * width
    y1, y2 = span(edge, far)
    rect(DIFF, x, y1, x2, y2)
    rect(implant, x - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if lvt:
        rect(LVTN, x - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    for index, net in enumerate(columns):
        cx = x + index * pitch
        rect(LI, cx + 0.125, y1, cx + SD - 0.125, y2)
        cuts(LICON, cx + 0.125, y1 + 0.02, cx + SD - 0.125, y2 - 0.02)
        if net is None:
            continue
        cuts(MCON, cx + 0.125, y1, cx + SD - 0.125, y2)
        if net == rail:
            rect(MET1, cx + 0.09, min(y1, RAIL_Y[rail]), cx + SD - 0.09, max(y2, RAIL_Y[rail]))
            continue
        t1, t2 = tracks[net]
        rect(MET1, cx + 0.09, min(y1, t1), cx + SD - 0.09, max(y2, t2))
        cuts(VIA1, cx + 0.09, t1, cx + SD - 0.09, t2)
        land(side, net, cx, cx + SD)
    inset = min(0.3, (length - 0.29) / 2)
    npc = min(0.2, inset - 0.1)
    for index, net in enumerate(gates):
        gx = x + SD + index * pitch
        p1, p2 = span(edge + toward * 0.9, far - toward * 0.3)
        rect(POLY, gx, p1, gx + length, p2)
        c1, c2 = span(edge + toward * 0.3, edge + toward * 0.9)
        rect(NPC, gx + npc, c1 - 0.1, gx + length - npc, c2 + 0.1)
        rect(LI, gx + inset, c1, gx + length - inset, c2)
        cuts(LICON, gx + inset, c1, gx + length - inset, c2)
        cuts(MCON, gx + inset, c1, gx + length - inset, c2)
        t1, t2 = tracks[net]
        rect(MET1, gx + inset, min(c1, t1), gx + length - inset, max(c2, t2))
        cuts(VIA1, gx + inset, t1, gx + length - inset, t2)
        land(side, net, gx, gx + length)
    return x2


# LOAD QUAD
# Cross-coupled quad in two rows, each side of 75/20 drawn as two fingers of 18.75/20 in each row, so
# that both sides share the quad's centroid. A finger pair shares its drain, so letters come in
# pairs, a column between two letters that differ is a vdd source, and an end column is the drain of
# its end letter. D is a dummy with every terminal on vdd.
LOAD = {"A": ("dn", "dn"), "B": ("dn", "dp"), "D": ("vdd", "vdd")}
ROWS = {+1: "DAABBD", -1: "DBBAAD"}
GATE_PITCH = LOAD_L + SD
ROW_X = QX1 + GUARD + 1.5
ROW_LENGTH = 6 * GATE_PITCH + SD
QX2 = ROW_X + ROW_LENGTH + 1.5 + GUARD
CENTRE = ROW_X + ROW_LENGTH / 2
SD_TRACK = {"dp": (0.4, 1.0), "dn": (1.4, 2.0)}
GATE_TRACK = (0.9, 1.5)


def load_columns(row):
    drains = [LOAD[letter][1] for letter in row]
    inner = [drains[index] if row[index - 1] == row[index] else "vdd" for index in range(1, len(row))]
    return [drains[0]] + inner + [drains[-1]]


def quad_track(net, sign):
    near, far = GATE_TRACK if net == "gate" else [LOAD_W + MIDDLE + gap for gap in SD_TRACK[net]]
    return span(MID + sign * near, MID + sign * far)


for sign, row in ROWS.items():
    edge = MID + sign * MIDDLE
    outer = edge + sign * LOAD_W
    y1, y2 = span(edge, outer)
    ring_inner = MID + sign * (HALF - GUARD)
    rect(DIFF, ROW_X, y1, ROW_X + ROW_LENGTH, y2)
    rect(PSDM, ROW_X - 0.125, y1 - 0.125, ROW_X + ROW_LENGTH + 0.125, y2 + 0.125)
    rect(LVTN, ROW_X - 0.18, y1 - 0.18, ROW_X + ROW_LENGTH + 0.18, y2 + 0.18)

    for index, net in enumerate(load_columns(row)):
        x = ROW_X + index * GATE_PITCH
        rect(LI, x + 0.125, y1, x + SD - 0.125, y2)
        cuts(LICON, x + 0.125, y1 + 0.02, x + SD - 0.125, y2 - 0.02)
        cuts(MCON, x + 0.125, y1, x + SD - 0.125, y2)
        metal_to = ring_inner + sign * 0.4 if net == "vdd" else outer + sign * CHANNEL
        rect(MET1, x + 0.09, min(y1, metal_to), x + SD - 0.09, max(y2, metal_to))
        if net != "vdd":
            cuts(VIA1, x + 0.09, quad_track(net, sign)[0], x + SD - 0.09, quad_track(net, sign)[1])

    # gate heads face the middle strip: a dummy's pad reaches the strip, the others the gate track
    for index, letter in enumerate(row):
        x = ROW_X + SD + index * GATE_PITCH
        p1, p2 = span(edge - sign * 0.9, outer + sign * 0.3)
        rect(POLY, x, p1, x + LOAD_L, p2)
        c1, c2 = span(edge - sign * 0.3, edge - sign * 0.9)
        cuts(LICON, x + 0.3, c1, x + LOAD_L - 0.3, c2)
        rect(NPC, x + 0.2, c1 - 0.1, x + LOAD_L - 0.2, c2 + 0.1)
        rect(LI, x + 0.3, c1, x + LOAD_L - 0.3, c2)
        cuts(MCON, x + 0.3, c1, x + LOAD_L - 0.3, c2)
        pad_to = MID if LOAD[letter][0] == "vdd" else MID + sign * GATE_TRACK[0]
        rect(MET1, x + 0.3, min(c1, pad_to), x + LOAD_L - 0.3, max(c2, pad_to))
        if LOAD[letter][0] == "dn":
            cuts(VIA1, x + 0.3, quad_track("gate", sign)[0], x + LOAD_L - 0.3, quad_track("gate", sign)[1])

    for net in SD_TRACK:
        rect(MET2, ROW_X, quad_track(net, sign)[0], ROW_X + ROW_LENGTH, quad_track(net, sign)[1])
    rect(MET2, ROW_X + SD, quad_track("gate", sign)[0], ROW_X + ROW_LENGTH - SD, quad_track("gate", sign)[1])

# The n-tap ring and the strip between the rows are the quad's vdd. Both sides' sources land on them,
# so the drop along the ring is common to the two sides.
guard_ring(QX1, 0, QX2, QT, GUARD, NSDM)
tap(QX1, MID - 0.4, QX2, MID + 0.4, (QX1 + GUARD + 0.3, MID - 0.4, QX2 - GUARD - 0.3, MID + 0.4), NSDM)


# PMOS ROW
# The park switches on dp and dn are drawn alike, side by side, so that their leakage at 125 C
# matches and cancels through the load mirror.
P_X = 119.5
x = device(P_X, P_EDGE, +1, 10, 2, ["vdd", "pgate"] * 3 + ["vdd"], ["dp"] * 6, "P", "vdd", PSDM, lvt=True)
x = device(x + 1.5, P_EDGE, +1, 4, 0.5, ["vdd", "pgate", "vdd"], ["en", "en"], "P", "vdd", PSDM)
x = device(x + 1.5, P_EDGE, +1, 0.42, 1, ["vdd", "tail"], ["en"], "P", "vdd", PSDM)
x = device(x + 1.5, P_EDGE, +1, 4, 0.5, ["vdd", "dp"], ["en"], "P", "vdd", PSDM)
device(x + 1.5, P_EDGE, +1, 4, 0.5, ["vdd", "dn"], ["en"], "P", "vdd", PSDM)

rect(NWELL, QX1 - 0.4, -0.4, QX2 + 0.4, P_EDGE + 0.4)


# NMOS ROW
# The start-up's small devices sit here, beyond the channel, some 30 um from the load quad, so that
# neither their leakage nor their heat reaches it.
N_X = 92.0
x = device(N_X, N_EDGE, -1, 2, 8, ["tail", "vss"], ["nbias"], "N", "vss")
x = device(x + 1.0, N_EDGE, -1, 8, 8, ["pgate", "vss"], ["nbias"], "N", "vss")
x = device(x + 1.0, N_EDGE, -1, 10, 8, ["boost", "pgate", "boost"], ["nbias"] * 2, "N", "vss")
x = device(x + 1.0, N_EDGE, -1, 5, 8, ["clamp", "vss"], ["nbias"], "N", "vss")
x = device(x + 1.0, N_EDGE, -1, 0.42, 8, ["sense", None, None, "vss"], ["nbias"] * 3, "N", "vss")
x = device(x + 1.0, N_EDGE, -1, 0.42, 4, ["dn", "clamp"], ["dark"], "N", "vss")
x = device(x + 1.0, N_EDGE, -1, 0.42, 1, ["boost", "vss"], ["dark"], "N", "vss")
x = device(x + 1.0, N_EDGE, -1, 0.42, 1, ["dark", "vss"], ["sense"], "N", "vss")
x = device(x + 1.0, N_EDGE, -1, 0.42, 1, ["sense", "vss"], ["en_b"], "N", "vss")

# kit inverter
# Placed upside down, so that VGND meets the p-tap rail and VPWR faces the channel. A and Y cross
# the VPWR rail on met2 and drop to their tracks on met1.
INV_X = x + 1.2
INV_Y = N_EDGE + 2.66
drawing.place(CELLS_GDS, "sky130_fd_sc_hd__inv_1", INV_X, INV_Y, mirror=True)
rect(MET1, INV_X, INV_Y - 0.24, INV_X + 1.38, RAIL_Y["vss"])
# an mcon on the kit cell's own li1 pins of A and Y
for net, (x1, x2), mcon_x in (("en", (0.30, 0.59), 0.36), ("en_b", (0.76, 1.05), 0.82)):
    x1, x2 = INV_X + x1, INV_X + x2
    cuts(MCON, INV_X + mcon_x, INV_Y - 1.275, INV_X + mcon_x + 0.17, INV_Y - 1.105)
    rect(MET1, x1, INV_Y - 1.4, x2, INV_Y - 1.0)
    cuts(VIA1, x1, INV_Y - 1.4, x2, INV_Y - 1.0)
    rect(MET2, x1, INV_Y - 3.6, x2, INV_Y - 1.0)
    cuts(VIA1, x1, INV_Y - 3.6, x2, INV_Y - 3.12)
    t1, t2 = TRACKS["N"][net]
    rect(MET1, x1, t1, x2, INV_Y - 3.12)
    cuts(VIA1, x1, t1, x2, t2)
    land("N", net, x1, x2)

# The n-tap under the VPWR rail's extension taps the inverter's n-well and the island's.
VPWR = (INV_X + 1.38, INV_Y - 2.96, INV_X + 2.2, INV_Y - 2.48)
rect(MET1, *VPWR)
tap(INV_X + 1.7, VPWR[1], VPWR[2], VPWR[3], implant=NSDM)
rect(MET1, INV_X + 1.7, TRACKS["N"]["vdd"][0], VPWR[2], VPWR[3])
cuts(VIA1, INV_X + 1.7, TRACKS["N"]["vdd"][0], VPWR[2], TRACKS["N"]["vdd"][1])
land("N", "vdd", INV_X + 1.7, VPWR[2])

# start-up island: the inverter's PMOS and the copy, in an n-well fed from the vdd track
x = device(INV_X + 2.8, N_EDGE, -1, 0.42, 1, ["dark", "vdd"], ["sense"], "N", implant=PSDM)
ISLAND_END = device(x + 1.0, N_EDGE, -1, 1.67, 20, ["sense", "vdd"], ["pgate"], "N", implant=PSDM, lvt=True)
# a second n-tap at the copy's far end keeps all of it within 15 um of a tap
tap(ISLAND_END + 0.6, N_EDGE, ISLAND_END + 1.1, N_EDGE + 0.48, implant=NSDM)
rect(MET1, ISLAND_END + 0.6, TRACKS["N"]["vdd"][0], ISLAND_END + 1.1, N_EDGE + 0.48)
cuts(VIA1, ISLAND_END + 0.6, TRACKS["N"]["vdd"][0], ISLAND_END + 1.1, TRACKS["N"]["vdd"][1])
land("N", "vdd", ISLAND_END + 0.6, ISLAND_END + 1.1)
rect(NWELL, INV_X - 0.19, N_EDGE - 0.6, ISLAND_END + 1.4, INV_Y - 1.305)
rect(NWELL, INV_X + 1.6, N_EDGE - 0.6, ISLAND_END + 1.4, N_EDGE + 2.1)

RIGHT = QX2 + 0.4
drawing.ptap(N_X - 0.5, RAIL[0], RIGHT, RAIL[1])

# vdd jumper from the quad's top ring side to the vdd track, beyond the island
JUMPER_X = ISLAND_END + 2.5
rect(MET1, JUMPER_X, QT - GUARD, JUMPER_X + 0.6, TRACKS["N"]["vdd"][1])
cuts(VIA1, JUMPER_X, TRACKS["N"]["vdd"][0], JUMPER_X + 0.6, TRACKS["N"]["vdd"][1])
land("N", "vdd", JUMPER_X, JUMPER_X + 0.6)


# RISERS AND JUMPERS
# dp, dn and tail leave on met3 at the bottom edge, below the quad's centre, and climb across the quad
# and the PMOS row to the channel, landing on every track of their net on the way.
def riser(net, x, landings, bottom=None):
    rect(MET3, x - EXIT / 2, bottom if bottom is not None else min(box[0] for box in landings), x + EXIT / 2,
         max(box[1] for box in landings))
    for t1, t2 in landings:
        cuts(VIA2, x - EXIT / 2, t1, x + EXIT / 2, t2)


for net, offset in (("dp", -3), ("tail", 0), ("dn", 3)):
    x = CENTRE + offset
    landings = [TRACKS["P"][net]]
    if net in ("dp", "dn"):
        landings += [quad_track(net, +1), quad_track(net, -1)]
    if net == "dn":
        landings += [quad_track("gate", +1), quad_track("gate", -1)]
    if net in TRACKS["N"]:
        landings.append(TRACKS["N"][net])
    riser(net, x, landings, bottom=-0.4)
    for side in ("P", "N"):
        if net in TRACKS[side]:
            land(side, net, x - EXIT / 2, x + EXIT / 2)
    label(MET3, net, x, 0.0)

for net, x in (("pgate", 127.0), ("en", 145.0)):
    riser(net, x, [TRACKS["P"][net], TRACKS["N"][net]])
    land("P", net, x - EXIT / 2, x + EXIT / 2)
    land("N", net, x - EXIT / 2, x + EXIT / 2)


# MILLER MIM AND RZ
# One plate of 88 x 88 with its top plate on dp (met4) and its bottom plate on cz (met3), since the
# bottom plate's parasitic reaches the substrate and rz below it, and cz is the low-impedance side.
# The plate's met3 runs on 1.5 um beyond its right edge, where cz comes up from rz.
MIM = (0.2, 2.2, 88.2, 90.2)
MIM_STRIP = 1.5


def mim(x1, y1, x2, y2, right_strip):
    rect(CAPM, x1, y1, x2, y2)
    rect(MET3, x1 - 0.2, y1 - 0.2, x2 + 0.2 + right_strip, y2 + 0.2)
    rect(MET4, x1 + 0.195, y1 + 0.195, x2 - 0.195, y2 - 0.195)
    cuts(VIA3, x1 + 0.21, y1 + 0.21, x2 - 0.21, y2 - 0.21)


mim(*MIM, MIM_STRIP)

# rz as eight straight units of 1.41 x 75 in one RPM, joined by met1 at alternate ends, so that
# both of its ends are at the top. Unit 1, under the strip, is cz; unit 8 is pgate.
RZ_UNITS = 8
RZ_L = 75.0
RZ_W = 1.41
RZ_PITCH = RZ_W + 0.48
RZ_Y = 46.0
RZ_X = [MIM[2] + 0.2 + MIM_STRIP / 2 - index * RZ_PITCH for index in range(RZ_UNITS)]
HEAD = RZ_L / 2 + 2.08
rect(RPM, RZ_X[-1] - RZ_W / 2 - 0.2, RZ_Y - HEAD - 0.2, RZ_X[0] + RZ_W / 2 + 0.2, RZ_Y + HEAD + 0.2)
rect(PSDM, RZ_X[-1] - RZ_W / 2 - 0.11, RZ_Y - HEAD - 0.11, RZ_X[0] + RZ_W / 2 + 0.11, RZ_Y + HEAD + 0.11)
rect(NPC, RZ_X[-1] - RZ_W / 2 - 0.095, RZ_Y - HEAD - 0.095, RZ_X[0] + RZ_W / 2 + 0.095, RZ_Y + HEAD + 0.095)


def head(x, end):
    # one end's contacts, drawn as the kit's PCell draws them; returns its met1
    near, far = RZ_Y + end * RZ_L / 2, RZ_Y + end * (RZ_L / 2 + 2.0)
    for side in (-1, 1):
        l1, l2 = span(x + side * 0.26, x + side * 0.45)
        rect(LICON, l1, min(near, far), l2, max(near, far))
    li = (x - RZ_W / 2, *span(RZ_Y + end * (RZ_L / 2 - 0.08), RZ_Y + end * HEAD))
    rect(LI, li[0], li[1], x + RZ_W / 2, li[2])
    cuts(MCON, li[0], li[1], x + RZ_W / 2, li[2])
    metal = (x - 0.655, *span(RZ_Y + end * (RZ_L / 2 - 0.055), RZ_Y + end * (RZ_L / 2 + 2.05)))
    return metal[0], metal[1], x + 0.655, metal[2]


for x in RZ_X:
    rect(POLY, x - RZ_W / 2, RZ_Y - HEAD, x + RZ_W / 2, RZ_Y + HEAD)
    rect(POLYRES, x - RZ_W / 2, RZ_Y - RZ_L / 2, x + RZ_W / 2, RZ_Y + RZ_L / 2)
    for end in (-1, 1):
        rect(MET1, *head(x, end))
for index in range(RZ_UNITS - 1):
    end = -1 if index % 2 == 0 else 1
    a, b = head(RZ_X[index], end), head(RZ_X[index + 1], end)
    rect(MET1, b[0], a[1], a[2], a[3])

# cz: unit 1's head up to the plate's strip, outside the capacitor
cz = head(RZ_X[0], 1)
rect(MET2, *cz)
cuts(VIA1, *cz)
cuts(VIA2, cz[0], cz[1], min(cz[2], MIM[2] + 0.2 + MIM_STRIP), cz[3])

# pgate: unit 8's head down to the pgate track on met2
pg = head(RZ_X[-1], 1)
cuts(VIA1, *pg)
rect(MET2, pg[0], TRACKS["P"]["pgate"][0], pg[2], pg[3])
land("P", "pgate", pg[0], pg[2])


# RIPPLE FILTER MIM
# 22.4 x 22.4 over the channel's left end, top plate on dp and bottom plate on pgate. The bottom
# plate's strip takes a via2 from the pgate track, and dp comes up through a met3 pad to met4, which
# also joins the Miller MIM's top plate.
FILTER = (91.5, 57.2, 113.9, 79.6)
FILTER_STRIP = 1.5
mim(*FILTER, FILTER_STRIP)
t1, t2 = TRACKS["P"]["pgate"]
cuts(VIA2, FILTER[2] + 0.3, t1, FILTER[2] + 0.2 + FILTER_STRIP, t2)
land("P", "pgate", FILTER[2], FILTER[2] + 0.2 + FILTER_STRIP)

# the pad keeps 1.2 um from the bottom plates, as the kit's capm.2b wants of any other met3
pad_x = FILTER[2] + 0.2 + FILTER_STRIP + 1.4
DP_PAD = (pad_x, TRACKS["P"]["dp"][0] - 0.3, pad_x + 1.0, TRACKS["P"]["dp"][0] + 0.9)
rect(MET3, *DP_PAD)
cuts(VIA2, DP_PAD[0], TRACKS["P"]["dp"][0], DP_PAD[2], TRACKS["P"]["dp"][1])
cuts(VIA3, *DP_PAD)
rect(MET4, FILTER[2] - 0.195, DP_PAD[1], DP_PAD[2], DP_PAD[3])
rect(MET4, MIM[2] - 0.195, FILTER[1] + 2.0, FILTER[0] + 0.195, FILTER[3] - 2.0)
land("P", "dp", DP_PAD[0], DP_PAD[2])


# TRACKS AND PORTS
# en, nbias and pgate leave on met2 at the right edge. vdd is taken at the quad ring's bottom left
# corner, the end nearer the second stage's 4 uA, and vss on the p-tap rail above the tail and the
# second stage's sink, which return nearly all of the row's current.
for net in ("en", "nbias", "pgate"):
    land("N", net, RIGHT - 1.0, RIGHT)
    label(MET2, net, RIGHT - 0.5, sum(TRACKS["N"][net]) / 2)
for (side, net), (x1, x2) in reach.items():
    rect(MET2, x1, TRACKS[side][net][0], x2, TRACKS[side][net][1])
label(MET1, "vdd", QX1 + 2.0, GUARD / 2)
label(MET1, "vss", N_X + 10.0, sum(RAIL) / 2)

drawing.write(OUTPUT)
