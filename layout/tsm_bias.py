from drawing import (CELLS_GDS, DIFF, LI, LICON, LVTN, MCON, MET1, MET2, MET3, NPC, NSDM, NWELL, POLY, POLYRES,
                     PSDM, RPM, VIA1, VIA2, Drawing)

OUTPUT = "build/gds/tsm_bias.gds"

drawing = Drawing("tsm_bias")
rect, cuts, label, tap, ptap = drawing.rect, drawing.cuts, drawing.label, drawing.tap, drawing.ptap

SD = 0.58
GAP = 1.0
TRACK = 0.6
EXIT = 1.2
RING = 0.8


def span(a, b):
    return min(a, b), max(a, b)


# FLOOR PLAN
# From the bottom edge up: the substrate ring, the degeneration resistor, the NMOS row on its p-tap
# rail, a channel of met2 tracks, and the PMOS row in its n-well under the vdd rail. The ring closes
# round all of it. The NMOS row's gate heads face up and the PMOS row's face down, so each row
# reaches only the tracks on its own side, and a net that both rows use has one track on each side,
# joined by a met3 riser.
RES_PITCH = 1.2
RES_Y = [2.7 + index * RES_PITCH for index in range(6)]
N_RAIL = (RES_Y[-1] + 1.7, RES_Y[-1] + 2.5)
N_EDGE = N_RAIL[1] + 1.4 + 2.0
N_TRACKS = ["degen", "drain", "nbias", "ncas", "pbias", "kick", "en_b", "en", "pcas"]
P_TRACKS = ["pull0", "en_b", "en", "kick", "pcas", "ncas", "nbias", "pbias"]
TRACKS = {"N": {}, "P": {}}
for index, (side, net) in enumerate([("N", net) for net in N_TRACKS] + [("P", net) for net in P_TRACKS]):
    TRACKS[side][net] = (N_EDGE + 1.3 + index, N_EDGE + 1.3 + index + TRACK)
P_EDGE = N_EDGE + 1.3 + len(N_TRACKS) + len(P_TRACKS) - 1 + TRACK + 1.3
P_RAIL = (P_EDGE + 4.0 + 1.4, P_EDGE + 4.0 + 2.2)
RAIL_Y = {"vss": sum(N_RAIL) / 2, "vdd": sum(P_RAIL) / 2}
TOP = P_RAIL[1] + 1.4 + RING

# every track is drawn at the end, from its leftmost to its rightmost landing
reach = {}


def land(side, net, x1, x2):
    low, high = reach.get((side, net), (x1, x2))
    reach[(side, net)] = (min(low, x1), max(high, x2))


def device(x, edge, toward, width, length, columns, gates, side, rail, implant=NSDM, lvt=False):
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
    for index, net in enumerate(gates):
        gx = x + SD + index * pitch
        head(gx, length, edge, far, toward, net, side)
    return x2


def head(gx, length, edge, far, toward, net, side):
    # a gate's poly and its contact head beyond the diffusion's channel side
    inset = min(0.3, (length - 0.29) / 2)
    npc = min(0.2, inset - 0.1)
    p1, p2 = span(edge + toward * 0.9, far - toward * 0.3)
    rect(POLY, gx, p1, gx + length, p2)
    c1, c2 = span(edge + toward * 0.3, edge + toward * 0.9)
    rect(NPC, gx + npc, c1 - 0.1, gx + length - npc, c2 + 0.1)
    rect(LI, gx + inset, c1, gx + length - inset, c2)
    cuts(LICON, gx + inset, c1, gx + length - inset, c2)
    cuts(MCON, gx + inset, c1, gx + length - inset, c2)
    t1, t2 = TRACKS[side][net]
    rect(MET1, gx + inset, min(c1, t1), gx + length - inset, max(c2, t2))
    cuts(VIA1, gx + inset, t1, gx + length - inset, t2)
    land(side, net, gx, gx + length)


def dummy(x, edge, toward, width, length, rail, implant=NSDM, lvt=False):
    # A finger with every terminal on the rail. Its gate head faces the rail, not the channel.
    x2 = x + 2 * SD + length
    far = edge - toward * width
    y1, y2 = span(edge, far)
    rect(DIFF, x, y1, x2, y2)
    rect(implant, x - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if lvt:
        rect(LVTN, x - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    for cx in (x, x + SD + length):
        rect(LI, cx + 0.125, y1, cx + SD - 0.125, y2)
        cuts(LICON, cx + 0.125, y1 + 0.02, cx + SD - 0.125, y2 - 0.02)
        cuts(MCON, cx + 0.125, y1, cx + SD - 0.125, y2)
        rect(MET1, cx + 0.09, min(y1, RAIL_Y[rail]), cx + SD - 0.09, max(y2, RAIL_Y[rail]))
    gx = x + SD
    p1, p2 = span(edge + toward * 0.3, far - toward * 0.9)
    rect(POLY, gx, p1, gx + length, p2)
    c1, c2 = span(far - toward * 0.3, far - toward * 0.9)
    rect(NPC, gx + 0.2, c1 - 0.1, gx + length - 0.2, c2 + 0.1)
    rect(LI, gx + 0.3, c1, gx + length - 0.3, c2)
    cuts(LICON, gx + 0.3, c1, gx + length - 0.3, c2)
    cuts(MCON, gx + 0.3, c1, gx + length - 0.3, c2)
    rect(MET1, gx + 0.3, min(c1, RAIL_Y[rail]), gx + length - 0.3, max(c2, RAIL_Y[rail]))
    return x2


# NMOS ROW
# xmn1 and the four xmn2 units form one row in the order 2a 2b 1 2c 2d, so that xmn1 and the four
# share one centroid, with a dummy on vss at both ends. Each pair of xmn2 units shares its drain.
# xmn3, a half unit on nbias that sets pcas, follows the array on the same edge and gate track.
# xms2 is a unit too, but it only has to outsink the start-up's pull-up, so it stays with the
# start-up at the row's far end.
N_X = RING + 1.2
ARRAY = {"2a 2b": ["degen", "drain", "degen"], "1": ["vss", "nbias"], "2c 2d": ["degen", "drain", "degen"]}
x = dummy(N_X, N_EDGE, +1, 2, 8, "vss") + GAP
for columns in ARRAY.values():
    x = device(x, N_EDGE, +1, 2, 8, columns, ["nbias"] * (len(columns) - 1), "N", "vss") + GAP
ARRAY_END = dummy(x, N_EDGE, +1, 2, 8, "vss")
x = device(ARRAY_END + GAP, N_EDGE, +1, 1, 8, ["vss", "pcas"], ["nbias"], "N", "vss") + GAP
# the 8/2 cascode as four fingers of 2/2, so that it keeps the row's height
x = device(x, N_EDGE, +1, 2, 2, ["drain", "pbias"] * 2 + ["drain"], ["ncas"] * 4, "N", "vss") + GAP
x = device(x, N_EDGE, +1, 0.42, 14, ["ncas", "vss"], ["ncas"], "N", "vss") + GAP

# start-up and power-down
x = device(x, N_EDGE, +1, 2, 8, ["kick", "vss"], ["nbias"], "N", "vss") + GAP
x = device(x, N_EDGE, +1, 0.42, 1, ["nbias", "pbias", "ncas"], ["kick", "kick"], "N", "vss") + GAP
x = device(x, N_EDGE, +1, 0.42, 1, ["kick", "vss"], ["en_b"], "N", "vss") + GAP
N_END = device(x, N_EDGE, +1, 1, 0.5, ["nbias", "vss"], ["en_b"], "N", "vss")


# kit inverter
# Placed upright at the row's right end, with VGND on the p-tap rail. A and Y leave upwards on met2
# across VPWR, then on met1 to their tracks. VPWR's extension carries an n-tap for the inverter's
# n-well, and vdd comes down to it on met3 from the PMOS row's rail.
INV_X = N_END + 1.5
INV_Y = RAIL_Y["vss"]
drawing.place(CELLS_GDS, "sky130_fd_sc_hd__inv_1", INV_X, INV_Y)
for net, (x1, x2), mcon_x in (("en", (0.30, 0.59), 0.36), ("en_b", (0.76, 1.05), 0.82)):
    x1, x2 = INV_X + x1, INV_X + x2
    cuts(MCON, INV_X + mcon_x, INV_Y + 1.105, INV_X + mcon_x + 0.17, INV_Y + 1.275)
    rect(MET1, x1, INV_Y + 0.99, x2, INV_Y + 1.39)
    cuts(VIA1, x1, INV_Y + 0.99, x2, INV_Y + 1.39)
    rect(MET2, x1, INV_Y + 0.99, x2, INV_Y + 3.6)
    cuts(VIA1, x1, INV_Y + 3.12, x2, INV_Y + 3.6)
    t1, t2 = TRACKS["N"][net]
    rect(MET1, x1, INV_Y + 3.12, x2, t2)
    cuts(VIA1, x1, t1, x2, t2)
    land("N", net, x1, x2)

VPWR = (INV_X + 1.38, INV_Y + 2.48, INV_X + 2.5, INV_Y + 2.96)
rect(MET1, *VPWR)
tap(INV_X + 1.9, VPWR[1], VPWR[2], VPWR[3], implant=NSDM)
rect(NWELL, INV_X - 0.19, INV_Y + 1.305, INV_X + 2.7, INV_Y + 3.2)
VDD_DROP = (INV_X + 1.9, VPWR[2])

# p-tap rail, from the ring's left side to the inverter's VGND
ptap(RING, N_RAIL[0], INV_X - 0.3, N_RAIL[1], (RING + 0.2, N_RAIL[0], INV_X - 0.5, N_RAIL[1]))
rect(MET1, INV_X - 0.3, INV_Y - 0.24, INV_X, INV_Y + 0.24)


# PMOS ROW
# The pbias mirror xmp1 and xmp2 stand side by side, drawn alike with the source on the left, with a
# dummy on vdd at each end. All four share one LVTN. The start-up's pull-up chain of three 0.42/20
# fingers is one diffusion at the row's right end, above the start-up's NMOS.
P_X = RING + 1.8
x = dummy(P_X, P_EDGE, -1, 4, 8, "vdd", PSDM) + GAP
MIRROR = [x]
x = device(x, P_EDGE, -1, 4, 8, ["vdd", "pbias"], ["pbias"], "P", "vdd", PSDM) + GAP
MIRROR.append(x)
x = device(x, P_EDGE, -1, 4, 8, ["vdd", "nbias"], ["pbias"], "P", "vdd", PSDM) + GAP
MIRROR_END = dummy(x, P_EDGE, -1, 4, 8, "vdd", PSDM)
rect(LVTN, P_X - 0.18, P_EDGE - 0.18, MIRROR_END + 0.18, P_EDGE + 4.18)

x = device(MIRROR_END + GAP, P_EDGE, -1, 2, 8, ["vdd", "ncas"], ["pbias"], "P", "vdd", PSDM, lvt=True) + GAP
x = device(x, P_EDGE, -1, 1.1, 20, ["vdd", "pcas"], ["pcas"], "P", "vdd", PSDM, lvt=True) + GAP
x = device(x, P_EDGE, -1, 1, 0.5, ["pbias", "vdd", "pcas"], ["en", "en"], "P", "vdd", PSDM) + GAP
x = device(x, P_EDGE, -1, 0.42, 1, ["vdd", "pull0"], ["en_b"], "P", "vdd", PSDM) + GAP
P_END = device(x, P_EDGE, -1, 0.42, 20, ["pull0", None, None, "kick"], ["nbias"] * 3, "P", "vdd", PSDM, lvt=True)

RIGHT = max(P_END, VPWR[2]) + 1.8 + RING
tap(P_X - 0.6, P_RAIL[0], P_END + 0.6, P_RAIL[1], implant=NSDM)
rect(NWELL, P_X - 0.9, P_EDGE - 0.4, P_END + 0.9, P_RAIL[1] + 0.4)

# vdd down to the inverter's n-tap
rect(MET3, VDD_DROP[0], VPWR[1], VDD_DROP[1], P_RAIL[1])
for y1, y2 in ((VPWR[1], VPWR[3]), P_RAIL):
    rect(MET2, VDD_DROP[0], y1, VDD_DROP[1], y2)
    cuts(VIA1, VDD_DROP[0], y1, VDD_DROP[1], y2)
    cuts(VIA2, VDD_DROP[0], y1, VDD_DROP[1], y2)


# DEGENERATION RESISTOR
# Four straight units of res_high_po 0.69 x 43 in one RPM, drawn as Magic's PCell draws the 0.69
# unit, lying along x and stacked on a 1.2 um pitch, with a dummy unit at each end. From the bottom:
# a dummy, xr4, xr3, xr2, xr1 and a dummy. They are joined by met1 at alternate ends, so that both
# degen and xr4's vss end are at the left. Each dummy has its heads shorted by met1 on vss.
RES_L = 43.0
RES_HALF = RES_L / 2
RES_END = RES_HALF + 2.08
RES_X = RING + 1.4 + RES_END
res_x1, res_x2 = RES_X - RES_END, RES_X + RES_END
rect(RPM, res_x1 - 0.2, RES_Y[0] - 0.635, res_x2 + 0.2, RES_Y[-1] + 0.635)
rect(PSDM, res_x1 - 0.11, RES_Y[0] - 0.455, res_x2 + 0.11, RES_Y[-1] + 0.455)
rect(NPC, res_x1 - 0.095, RES_Y[0] - 0.44, res_x2 + 0.095, RES_Y[-1] + 0.44)


def res_head(y, end):
    # one end's contacts; returns its met1
    x1, x2 = span(RES_X + end * RES_HALF, RES_X + end * (RES_HALF + 2.0))
    rect(LICON, x1, y - 0.095, x2, y + 0.095)
    x1, x2 = span(RES_X + end * (RES_HALF - 0.08), RES_X + end * RES_END)
    rect(LI, x1, y - 0.345, x2, y + 0.345)
    x1, x2 = span(RES_X + end * (RES_HALF - 0.055), RES_X + end * (RES_HALF + 2.05))
    rect(MET1, x1, y - 0.295, x2, y + 0.295)
    cuts(MCON, x1, y - 0.295, x2, y + 0.295)
    return x1, y - 0.295, x2, y + 0.295


for y in RES_Y:
    rect(POLY, res_x1, y - 0.345, res_x2, y + 0.345)
    rect(POLYRES, RES_X - RES_HALF, y - 0.345, RES_X + RES_HALF, y + 0.345)
    for end in (-1, 1):
        res_head(y, end)
for y in (RES_Y[0], RES_Y[-1]):
    rect(MET1, res_head(y, -1)[0], y - 0.295, res_head(y, 1)[2], y + 0.295)

# joints: xr1 to xr2 at the right, xr2 to xr3 at the left, xr3 to xr4 at the right
for lower, end in ((3, 1), (2, -1), (1, 1)):
    a, b = res_head(RES_Y[lower], end), res_head(RES_Y[lower + 1], end)
    rect(MET1, a[0], a[1], a[2], b[3])

# xr4's vss end and the lower dummy straight down to the ring, the upper dummy up to the p-tap rail
VSS_END = res_head(RES_Y[1], -1)
rect(MET1, VSS_END[0], 0, VSS_END[2], VSS_END[3])
rect(MET1, RES_X - 1.0, RES_Y[-1], RES_X + 1.0, N_RAIL[0] + 0.4)

# degen: xr1's left head up to the degen track on met2, which the four xmn2 sources share
DEGEN = res_head(RES_Y[4], -1)
cuts(VIA1, *DEGEN)
rect(MET2, DEGEN[0], DEGEN[1], DEGEN[2], TRACKS["N"]["degen"][1])
land("N", "degen", DEGEN[0], DEGEN[2])
# The macro's start-up benches probe degen, and under a planted layout fault only labelled nets keep
# their names, so the riser carries a label although degen is no port.
label(MET2, "degen", (DEGEN[0] + DEGEN[2]) / 2, N_RAIL[1])


# RISERS
# Each net that both rows use climbs from its N track to its P track on met3.
RISERS = {"nbias": 36.0, "ncas": 56.0, "pcas": 62.0, "pbias": 68.0, "en_b": 96.0, "en": 99.0, "kick": 112.0}
for net, x in RISERS.items():
    (n1, n2), (p1, p2) = TRACKS["N"][net], TRACKS["P"][net]
    rect(MET3, x - EXIT / 2, n1, x + EXIT / 2, p2)
    for t1, t2 in ((n1, n2), (p1, p2)):
        cuts(VIA2, x - EXIT / 2, t1, x + EXIT / 2, t2)
    land("N", net, x - EXIT / 2, x + EXIT / 2)
    land("P", net, x - EXIT / 2, x + EXIT / 2)


# TRACKS AND PORTS
# nbias, pbias, pcas, en and en_b leave on their N tracks at the right edge. vdd leaves at the top
# edge on a met2 strap above the pbias mirror, between xmp1 and xmp2, and vss at the bottom edge
# on a met2 pad right below xr4's vss end.
for net in ("nbias", "pbias", "pcas", "en", "en_b"):
    land("N", net, RIGHT - 1.0, RIGHT)
    label(MET2, net, RIGHT - 0.5, sum(TRACKS["N"][net]) / 2)
for (side, net), (x1, x2) in reach.items():
    rect(MET2, x1, TRACKS[side][net][0], x2, TRACKS[side][net][1])

VDD_X = (MIRROR[1] - GAP / 2 - 0.8, MIRROR[1] - GAP / 2 + 0.8)
rect(MET2, VDD_X[0], P_RAIL[0], VDD_X[1], TOP)
cuts(VIA1, VDD_X[0], P_RAIL[0], VDD_X[1], P_RAIL[1])
label(MET2, "vdd", sum(VDD_X) / 2, TOP - 0.4)

rect(MET2, VSS_END[0], 0, VSS_END[2], RING)
cuts(VIA1, VSS_END[0], 0, VSS_END[2], RING)
label(MET2, "vss", (VSS_END[0] + VSS_END[2]) / 2, RING / 2)

drawing.guard_ring(0, 0, RIGHT, TOP, RING)

drawing.write(OUTPUT)
