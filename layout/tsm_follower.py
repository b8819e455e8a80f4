from drawing import (CAPM, DIFF, LI, LICON, LVTN, MCON, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL, POLY, POLYRES,
                     PSDM, RPM, VIA1, VIA2, VIA3, Drawing)

OUTPUT = "build/gds/tsm_follower.gds"

drawing = Drawing("tsm_follower")
rect, cuts, label, tap, guard_ring = drawing.rect, drawing.cuts, drawing.label, drawing.tap, drawing.guard_ring

SD = 0.58
TRACK = 0.6
EXIT = 1.2
RING = 0.8


def span(a, b):
    return min(a, b), max(a, b)


# FLOOR PLAN
# A p-tap ring on vss closes the cell. The bottom band holds the NMOS row on the ring's bottom
# side, a channel of met2 tracks and the PMOS row on vdd. The top band holds, from the left, the
# well filter's MIM with its resistor under it, the input pair in its own n-well, and the Miller
# MIM with xr1 under it.
N_X = 2.0
N_EDGE = RING + 0.6 + 7.47
CHANNEL_BASE = N_EDGE + 1.3
N_TRACKS = ["vout", "d2", "d1", "en_b", "tail"]
P_TRACKS = ["tail", "vout", "pbias"]
TRACKS = {"N": {}, "P": {}}
for index, (side, net) in enumerate([("N", net) for net in N_TRACKS] + [("P", net) for net in P_TRACKS]):
    TRACKS[side][net] = (CHANNEL_BASE + index, CHANNEL_BASE + index + TRACK)
P_EDGE = CHANNEL_BASE + len(N_TRACKS) + len(P_TRACKS) - 1 + TRACK + 1.3
P_WIDTH = 7.0
VDD_RAIL = (P_EDGE + P_WIDTH + 0.6, P_EDGE + P_WIDTH + 1.4)
RAIL_Y = {"vss": RING / 2, "vdd": sum(VDD_RAIL) / 2}

# every track is drawn at the end, from its leftmost to its rightmost landing
reach = {}


def land(side, net, x1, x2):
    low, high = reach.get((side, net), (x1, x2))
    reach[(side, net)] = (min(low, x1), max(high, x2))


def device(x, edge, toward, width, length, columns, gates, side, rail, implant=NSDM, lvt=False):
    # Fingers whose gate heads face the channel. A column or gate on the rail's net runs away from
    # the channel to the rail, the others run to their tracks.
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
        if net == rail:
            # a dummy's gate crosses its own channel on met1 to the rail
            rect(MET1, gx + inset, min(c1, RAIL_Y[rail]), gx + length - inset, max(c2, RAIL_Y[rail]))
            continue
        t1, t2 = tracks[net]
        rect(MET1, gx + inset, min(c1, t1), gx + length - inset, max(c2, t2))
        cuts(VIA1, gx + inset, t1, gx + length - inset, t2)
        land(side, net, gx, gx + length)
    return x2


# NMOS ROW
# The mirror load stands at the row's left end as two diffusions side by side, xm3 and xm4 with
# their drains facing each other across the gap and a dummy on vss at each outer end.
x = device(N_X, N_EDGE, +1, 4, 12, ["vss", "vss", "d1"], ["vss", "d1"], "N", "vss")
x = device(x + 1.0, N_EDGE, +1, 4, 12, ["d2", "vss", "vss"], ["d1", "vss"], "N", "vss")
XM6_X = x + 1.5
# xm6 is one finger of 7.47/4, as in the schematic, since two fingers of 3.735 have a higher
# threshold and lift the systematic offset by 0.1 to 0.3 mV.
x = device(XM6_X, N_EDGE, +1, 7.47, 4, ["vout", "vss"], ["d2"], "N", "vss")
x = device(x + 1.0, N_EDGE, +1, 1, 0.5, ["vout", "vss"], ["en_b"], "N", "vss")
x = device(x + 1.0, N_EDGE, +1, 0.42, 4, ["d2", "vss"], ["en_b"], "N", "vss")
N_END = device(x + 1.0, N_EDGE, +1, 0.42, 1, ["tail", "vss"], ["en_b"], "N", "vss")


# PMOS ROW
# xm5 and xm7 mirror pbias in one n-well on vdd, whose n-tap rail above the row takes every source.
P_X = 2.0
x = device(P_X, P_EDGE, -1, 5, 8, ["tail", "vdd", "tail"], ["pbias"] * 2, "P", "vdd", PSDM, lvt=True)
P_END = device(x + 1.5, P_EDGE, -1, 7, 8, ["vout", "vdd"] * 2 + ["vout"], ["pbias"] * 4, "P", "vdd", PSDM,
               lvt=True)
tap(P_X - 0.5, VDD_RAIL[0], P_END + 0.5, VDD_RAIL[1], implant=NSDM)
P_WELL = (P_X - 0.9, P_EDGE - 0.4, P_END + 0.9, VDD_RAIL[1] + 0.4)
rect(NWELL, *P_WELL)


# INPUT PAIR
# Two rows, each side of 160/1 drawn as sixteen fingers of 10/1, eight in each row. Fingers come in
# pairs that share a drain, in the order A B B A A B B A in the top row and B A A B B A A B in the
# bottom one, so that both sides share the pair's centroid in x and in y. A is xm1 on vfb and B is
# xm2 on vtap. Every other column is the tail. Each row ends in a dummy finger D at both ends, on a
# diffusion of its own with every terminal on well, which LVS drops.
PAIR_L = 1.0
FINGER = 10.0
PAIR = {"A": ("vfb", "d1"), "B": ("vtap", "d2")}
ROWS = {+1: "DAABBBBAAAABBBBAAD", -1: "DBBAAAABBBBAAAABBD"}
GATE_PITCH = PAIR_L + SD
DUMMY = 2 * SD + PAIR_L
GAP = 0.4
MIDDLE = 3.7
CHANNEL = 3.1
GUARD = 0.8
SD_TRACK = {"d1": (0.4, 1.0), "tail": (1.4, 2.0), "d2": (2.4, 3.0)}  # d1 and d2 each lie beside tail
GATE_TRACK = {"vfb": (0.9, 1.5), "vtap": (1.9, 2.5)}
HALF = MIDDLE + FINGER + CHANNEL + 0.5 + GUARD

# Magic's latch-up rules want every point of p-diffusion within 15 um of an n-tap, so a wider
# finger needs narrower channels or another tap strip.
assert FINGER / 2 + max(MIDDLE - 0.4, CHANNEL + 0.5) < 14.5, "fingers too wide for the taps"


def pieces(row):
    # the row's dummies and its run of pair fingers, each with its x
    core = row.strip("D")
    lead = len(row) - len(row.lstrip("D"))
    result, x = [], 0.0
    for letter in ["D"] * lead + [core] + ["D"] * (len(row) - len(core) - lead):
        result.append((letter, x))
        x += (DUMMY if letter == "D" else len(letter) * GATE_PITCH + SD) + GAP
    return result, x - GAP


def pair_columns(core):
    # Every other column is the tail, and a finger pair shares the drain column between them.
    for first in (0, 1):
        columns = []
        for index in range(len(core) + 1):
            if index % 2 != first:
                columns.append("tail")
                continue
            drains = {PAIR[core[finger]][1] for finger in (index - 1, index) if 0 <= finger < len(core)}
            if len(drains) != 1:
                break
            columns.append(drains.pop())
        else:
            return columns
    raise ValueError(f"{core} has a drain column between two sides")


PX1 = 36.5
PAIR_BOTTOM = P_WELL[3] + 1.4 + 0.4
MID = PAIR_BOTTOM + HALF
PAIR_TOP = MID + HALF
ROW_X = PX1 + GUARD + 1.5
ROW_LENGTH = max(pieces(row)[1] for row in ROWS.values())
PX2 = ROW_X + ROW_LENGTH + 1.5 + GUARD
CENTRE = ROW_X + ROW_LENGTH / 2


def pair_track(net, sign):
    near, far = GATE_TRACK[net] if net in GATE_TRACK else [MIDDLE + FINGER + gap for gap in SD_TRACK[net]]
    return span(MID + sign * near, MID + sign * far)


for sign, row in ROWS.items():
    edge = MID + sign * MIDDLE
    outer = edge + sign * FINGER
    y1, y2 = span(edge, outer)
    ring_inner = MID + sign * (HALF - GUARD)
    rect(PSDM, ROW_X - 0.125, y1 - 0.125, ROW_X + ROW_LENGTH + 0.125, y2 + 0.125)
    rect(LVTN, ROW_X - 0.18, y1 - 0.18, ROW_X + ROW_LENGTH + 0.18, y2 + 0.18)

    for letters, offset in pieces(row)[0]:
        x0 = ROW_X + offset
        gates = ["well"] if letters == "D" else [PAIR[letter][0] for letter in letters]
        columns = ["well", "well"] if letters == "D" else pair_columns(letters)
        rect(DIFF, x0, y1, x0 + len(gates) * GATE_PITCH + SD, y2)
        if letters != "D":
            core = (x0, x0 + len(gates) * GATE_PITCH + SD)

        # a dummy's columns run out to the ring, the others to their tracks in the channel
        for index, net in enumerate(columns):
            x = x0 + index * GATE_PITCH
            rect(LI, x + 0.125, y1, x + SD - 0.125, y2)
            cuts(LICON, x + 0.125, y1 + 0.02, x + SD - 0.125, y2 - 0.02)
            cuts(MCON, x + 0.125, y1, x + SD - 0.125, y2)
            metal_to = ring_inner + sign * 0.4 if net == "well" else outer + sign * CHANNEL
            rect(MET1, x + 0.09, min(y1, metal_to), x + SD - 0.09, max(y2, metal_to))
            if net != "well":
                cuts(VIA1, x + 0.09, pair_track(net, sign)[0], x + SD - 0.09, pair_track(net, sign)[1])

        # gate heads face the middle strip: a dummy's pad reaches the strip, the others their track
        for index, net in enumerate(gates):
            x = x0 + SD + index * GATE_PITCH
            p1, p2 = span(edge - sign * 0.9, outer + sign * 0.3)
            rect(POLY, x, p1, x + PAIR_L, p2)
            c1, c2 = span(edge - sign * 0.3, edge - sign * 0.9)
            cuts(LICON, x + 0.3, c1, x + PAIR_L - 0.3, c2)
            rect(NPC, x + 0.2, c1 - 0.1, x + PAIR_L - 0.2, c2 + 0.1)
            rect(LI, x + 0.3, c1, x + PAIR_L - 0.3, c2)
            cuts(MCON, x + 0.3, c1, x + PAIR_L - 0.3, c2)
            pad_to = MID if net == "well" else MID + sign * GATE_TRACK["vfb"][0]
            rect(MET1, x + 0.3, min(c1, pad_to), x + PAIR_L - 0.3, max(c2, pad_to))
            if net != "well":
                cuts(VIA1, x + 0.3, pair_track(net, sign)[0], x + PAIR_L - 0.3, pair_track(net, sign)[1])

    for net in SD_TRACK:
        rect(MET2, core[0], pair_track(net, sign)[0], core[1], pair_track(net, sign)[1])
    for net in GATE_TRACK:
        rect(MET2, core[0] + SD, pair_track(net, sign)[0], core[1] - SD, pair_track(net, sign)[1])

# The n-tap ring and the strip between the rows are the pair's body, net well, in an n-well of its
# own that the well filter feeds.
guard_ring(PX1, PAIR_BOTTOM, PX2, PAIR_TOP, GUARD, NSDM)
tap(PX1, MID - 0.4, PX2, MID + 0.4, (PX1 + GUARD + 0.3, MID - 0.4, PX2 - GUARD - 0.3, MID + 0.4), NSDM)
rect(NWELL, PX1 - 0.4, PAIR_BOTTOM - 0.4, PX2 + 0.4, PAIR_TOP + 0.4)


# MIM CAPACITORS
def mim(x1, y1, x2, y2):
    rect(CAPM, x1, y1, x2, y2)
    rect(MET3, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    rect(MET4, x1 + 0.195, y1 + 0.195, x2 - 0.195, y2 - 0.195)
    cuts(VIA3, x1 + 0.21, y1 + 0.21, x2 - 0.21, y2 - 0.21)


# POLY RESISTOR UNITS
# res_high_po 0.69 wide, drawn as Magic's PCell draws it: one licon slot in each head, li1 over
# the head, 2 x 6 mcon and a met1 head of 0.59.
RES_W = 0.69
RES_PITCH = RES_W + 0.48
HEAD = 2.08


def head(x, y_end, end):
    # end is +1 for the top head of a unit whose body ends at y_end, -1 for the bottom one
    l1, l2 = span(y_end, y_end + end * 2.0)
    rect(LICON, x - 0.095, l1, x + 0.095, l2)
    li = span(y_end - end * 0.08, y_end + end * HEAD)
    rect(LI, x - RES_W / 2, li[0], x + RES_W / 2, li[1])
    cuts(MCON, x - RES_W / 2, li[0], x + RES_W / 2, li[1])
    metal = span(y_end - end * 0.055, y_end + end * 2.05)
    rect(MET1, x - 0.295, metal[0], x + 0.295, metal[1])
    return x - 0.295, metal[0], x + 0.295, metal[1]


def resistor(x0, y0, units, length):
    # Straight units from x0 rightwards, body from y0 to y0 + length, joined by met1 at alternate
    # ends, the first joint at the top. Returns the met1 of the first unit's free bottom head and of the
    # last unit's free head.
    xs = [x0 + index * RES_PITCH for index in range(units)]
    y1, y2 = y0 - HEAD, y0 + length + HEAD
    rect(RPM, xs[0] - RES_W / 2 - 0.29, y1 - 0.2, xs[-1] + RES_W / 2 + 0.29, y2 + 0.2)
    rect(PSDM, xs[0] - RES_W / 2 - 0.11, y1 - 0.11, xs[-1] + RES_W / 2 + 0.11, y2 + 0.11)
    rect(NPC, xs[0] - RES_W / 2 - 0.095, y1 - 0.095, xs[-1] + RES_W / 2 + 0.095, y2 + 0.095)
    heads = {}
    for index, x in enumerate(xs):
        rect(POLY, x - RES_W / 2, y1, x + RES_W / 2, y2)
        rect(POLYRES, x - RES_W / 2, y0, x + RES_W / 2, y0 + length)
        heads[index, -1] = head(x, y0, -1)
        heads[index, +1] = head(x, y0 + length, +1)
    for index in range(units - 1):
        end = +1 if index % 2 == 0 else -1
        a, b = heads[index, end], heads[index + 1, end]
        rect(MET1, a[0], a[1], b[2], a[3])
    last_end = -1 if units % 2 == 0 else +1
    return heads[0, -1], heads[units - 1, last_end]


# WELL FILTER
# xwellr is sixteen units of 0.69 x 25 under the MIM, whose bottom plate on vss shields them. Both
# free heads are at the bottom: the first unit's goes down to the vdd rail, the last's across to
# the pair's ring.
WELL_MIM = (2.5, PAIR_BOTTOM + 1.5, 2.5 + 31.6, PAIR_BOTTOM + 1.5 + 31.6)
mim(*WELL_MIM)
WELLR_UNITS, WELLR_L = 16, 25.0
WELLR_X = WELL_MIM[2] - 0.6 - (WELLR_UNITS - 1) * RES_PITCH
vdd_head, well_head = resistor(WELLR_X, WELL_MIM[1] + 0.4 + HEAD, WELLR_UNITS, WELLR_L)
rect(MET2, vdd_head[0], RAIL_Y["vdd"] - 0.4, vdd_head[2], vdd_head[3])
cuts(VIA1, *vdd_head)

# well: the ring's left side takes a met2 pad, which the last unit's head reaches on met2, and a
# met3 pad outside the bottom plate, which the top plate reaches by a met4 tab
WELL_PAD = (PX1, well_head[1], PX1 + GUARD, well_head[1] + 2.0)
rect(MET2, well_head[0], well_head[1], PX1 + GUARD, well_head[3])
cuts(VIA1, *well_head)
rect(MET2, *WELL_PAD)
cuts(VIA1, *WELL_PAD)
rect(MET3, WELL_PAD[0] - 0.2, WELL_PAD[1], WELL_PAD[2] + 0.2, WELL_PAD[3])
cuts(VIA2, *WELL_PAD)
cuts(VIA3, WELL_PAD[0] - 0.2, WELL_PAD[1], WELL_PAD[2] + 0.2, WELL_PAD[3])
rect(MET4, WELL_MIM[2] - 0.195, WELL_PAD[1], WELL_PAD[2] + 0.2, WELL_PAD[3])

# the bottom plate runs out over the ring's left side and drops to it by via2 and via
VSS_TAB = (0.0, WELL_MIM[1] + 10.0, WELL_MIM[0], WELL_MIM[1] + 12.0)
rect(MET3, *VSS_TAB)
rect(MET2, 0.0, VSS_TAB[1], RING, VSS_TAB[3])
cuts(VIA2, 0.0, VSS_TAB[1], RING, VSS_TAB[3])
cuts(VIA1, 0.0, VSS_TAB[1], RING, VSS_TAB[3])


# MILLER MIM AND XR1
# One plate of 25 x 25, d2 on the top plate (met4) and cz on the bottom plate (met3), as the
# netlist has it. xr1 is four units of 0.69 x 22.25 under the plate, both free heads below its
# bottom edge. A met3 tongue of the bottom plate takes the first unit's head, and the last unit's
# head goes up to a met3 pad 1.2 um from the tongue and down to the vout track.
MILLER = (PX2 + 2.5, PAIR_BOTTOM + 3.2, PX2 + 2.5 + 25.0, PAIR_BOTTOM + 3.2 + 25.0)
mim(*MILLER)
XR1_UNITS, XR1_L = 4, 22.25
XR1_X = MILLER[2] - 0.6 - (XR1_UNITS - 1) * RES_PITCH
cz_head, vout_head = resistor(XR1_X, MILLER[1] - 0.2 - 2.4 + HEAD, XR1_UNITS, XR1_L)

# cz: the tongue of the bottom plate over the first unit's head, outside the capacitor
rect(MET3, cz_head[0] - 0.3, cz_head[1], cz_head[2] + 0.3, MILLER[1])
rect(MET2, *cz_head)
cuts(VIA1, *cz_head)
cuts(VIA2, *cz_head)

# vout: the last unit's head up to a met3 pad, which runs down to the vout track
VOUT_DROP = (vout_head[0] - 0.3, TRACKS["N"]["vout"][0], vout_head[2] + 0.3, vout_head[1] + 1.0)
rect(MET2, *vout_head)
cuts(VIA1, *vout_head)
cuts(VIA2, vout_head[0], vout_head[1], vout_head[2], vout_head[1] + 1.0)
rect(MET3, *VOUT_DROP)
cuts(VIA2, VOUT_DROP[0], TRACKS["N"]["vout"][0], VOUT_DROP[2], TRACKS["N"]["vout"][1])
land("N", "vout", VOUT_DROP[0], VOUT_DROP[2])

# d2: a met4 tab from the top plate down to a pad on the d2 track
D2_X = MILLER[0] + 1.0
t1, t2 = TRACKS["N"]["d2"]
rect(MET4, D2_X, t1 - 0.3, D2_X + EXIT, MILLER[1] + 1.0)
rect(MET3, D2_X, t1 - 0.3, D2_X + EXIT, t2 + 0.3)
cuts(VIA3, D2_X, t1 - 0.3, D2_X + EXIT, t2 + 0.3)
cuts(VIA2, D2_X, t1, D2_X + EXIT, t2)
land("N", "d2", D2_X, D2_X + EXIT)


# RISERS
# tail, d1 and d2 leave the pair on met3 and come down to the channel, landing on every track of
# their net. vfb comes down on to the bottom edge, beside vout, and vtap goes up to the top edge.
WIDTH = MILLER[2] + 0.2 + 1.2 + RING
HEIGHT = PAIR_TOP + 0.4 + 0.6 + RING


def riser(x, landings, y1, y2):
    rect(MET3, x - EXIT / 2, y1, x + EXIT / 2, y2)
    for t1, t2 in landings:
        cuts(VIA2, x - EXIT / 2, t1, x + EXIT / 2, t2)


for net, offset in (("vfb", -6), ("d1", -3), ("tail", 0), ("d2", 3), ("vtap", 6)):
    x = CENTRE + offset
    landings = [pair_track(net, +1), pair_track(net, -1)]
    for side in ("N", "P"):
        if net in TRACKS[side]:
            landings.append(TRACKS[side][net])
            land(side, net, x - EXIT / 2, x + EXIT / 2)
    if net == "vtap":
        riser(x, landings, min(box[0] for box in landings), HEIGHT)
        label(MET3, net, x, HEIGHT - EXIT / 2)
    elif net == "vfb":
        riser(x, landings, 0.0, max(box[1] for box in landings))
        label(MET3, net, x, EXIT / 2)
    else:
        riser(x, landings, min(box[0] for box in landings), max(box[1] for box in landings))

# vout leaves at the bottom edge, 3 um left of vfb
VOUT_X = CENTRE - 9
riser(VOUT_X, [TRACKS["N"]["vout"], TRACKS["P"]["vout"]], 0.0, TRACKS["P"]["vout"][1])
for side in ("N", "P"):
    land(side, "vout", VOUT_X - EXIT / 2, VOUT_X + EXIT / 2)
label(MET3, "vout", VOUT_X, EXIT / 2)


# SUBSTRATE RING AND PORTS
# The ring's bottom side is the NMOS row's vss rail. vss is taken there below xm6, whose 7 uA is
# nearly all of the rail's current, and vdd at the left end of the PMOS row's rail, which a met2
# strap doubles along its length.
guard_ring(0.0, 0.0, WIDTH, HEIGHT, RING)
VSS_PAD = (XM6_X + 3.5, 0.0, XM6_X + 6.5, RING)
rect(MET2, *VSS_PAD)
cuts(VIA1, *VSS_PAD)
label(MET2, "vss", sum(VSS_PAD[::2]) / 2, RING / 2)

VDD_STRAP = (0.0, RAIL_Y["vdd"] - 0.6, P_END + 0.5, RAIL_Y["vdd"] + 0.6)
rect(MET2, *VDD_STRAP)
cuts(VIA1, P_X - 0.5, VDD_RAIL[0], P_END + 0.5, VDD_RAIL[1])
label(MET2, "vdd", 0.6, RAIL_Y["vdd"])

# pbias and en_b leave on their tracks at the right edge, and nbias, which no device here uses, is
# a labelled stub there
for side, net in (("P", "pbias"), ("N", "en_b")):
    land(side, net, WIDTH - 1.0, WIDTH)
    label(MET2, net, WIDTH - 0.5, sum(TRACKS[side][net]) / 2)
NBIAS = (WIDTH - 2.0, P_EDGE + 2.0, WIDTH, P_EDGE + 2.0 + TRACK)
rect(MET2, *NBIAS)
label(MET2, "nbias", WIDTH - 0.5, NBIAS[1] + TRACK / 2)

for (side, net), (x1, x2) in reach.items():
    rect(MET2, x1, TRACKS[side][net][0], x2, TRACKS[side][net][1])

drawing.write(OUTPUT)
