import klayout.db as db

from drawing import MET1, MET2, MET3, MET4, VIA1, VIA2, VIA3, Drawing, grid

OUTPUT = "build/gds/sietempmonitor.gds"
BLOCKS = "build/gds/{}.gds"

drawing = Drawing("sietempmonitor")
rect, cuts, label = drawing.rect, drawing.cuts, drawing.label

LAYERS = [MET1, MET2, MET3, MET4]
PIN = {MET2: (69, 16), MET3: (70, 16)}
CUTS = {MET1: VIA1, MET2: VIA2, MET3: VIA3}


# BLOCKS
# Each block is read whole and placed by its outline. The port places below are the labels that
# each block script writes, looked up after placing, so that a strap ends where its port is.
placed = {}


def place(name, left, bottom, flip=False):
    # kit cells that two blocks both place are read once
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.SkipNewCell
    drawing.layout.read(BLOCKS.format(name), options)
    cell = drawing.layout.cell(name)
    box = cell.bbox()
    # flip mirrors the block left to right
    rotation, mirror = (2, True) if flip else (0, False)
    shape = db.Trans(rotation, mirror, 0, 0) * box
    trans = db.Trans(rotation, mirror, grid(left) - shape.left, grid(bottom) - shape.bottom)
    drawing.top.insert(db.CellInstArray(cell.cell_index(), trans))
    ports = {}
    for layer in drawing.layout.layer_indexes():
        for text in cell.shapes(layer).each():
            if text.is_text():
                point = trans * db.Point(text.text.x, text.text.y)
                ports[text.text.string] = (point.x / 1000, point.y / 1000)
    outline = (trans * box).to_dtype(0.001)
    placed[name] = (outline, ports)
    return outline


def port(block, name):
    return placed[block][1][name]


def wire(layer, x1, y1, x2, y2, width):
    # a straight piece, width across its run
    half = width / 2
    if abs(y1 - y2) < 1e-6:
        rect(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    else:
        rect(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)


def via(x, y, low, high, width, height=None):
    height = height or width
    x1, y1, x2, y2 = x - width / 2, y - height / 2, x + width / 2, y + height / 2
    for layer in LAYERS[LAYERS.index(low):LAYERS.index(high) + 1]:
        rect(layer, x1, y1, x2, y2)
    for layer in LAYERS[LAYERS.index(low):LAYERS.index(high)]:
        cuts(CUTS[layer], x1, y1, x2, y2)


def pin(layer, name, x1, x2, height):
    # Every pin stands on the bottom edge. Pin shapes and their text on the pin purpose make ports
    # of them in Magic, for the LEF.
    for shape in (layer, PIN[layer]):
        rect(shape, x1, 0.0, x2, height)
    drawing.top.shapes(drawing.layout.layer(*PIN[layer])).insert(
        db.Text(name, db.Trans(grid((x1 + x2) / 2), grid(height / 2))))


def path(layer, points, width):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        wire(layer, x1, y1, x2, y2, width)


# FLOOR PLAN
# tsm_ptat stands over tsm_core with their left edges in line, so that na and eb drop straight onto
# ea and eb. tsm_amp, flipped, stands right of tsm_ptat with its en, pgate and nbias facing it.
# tsm_mirror and the follower share the bottom row with tsm_core, above the pins.
LEFT = 4.6
PINS = 16.0
GAP = 12.0

core = place("tsm_core", LEFT, PINS)
mirror = place("tsm_mirror", core.right + 2 * GAP, PINS)
CHANNEL = mirror.top + 20.0
ptat = place("tsm_ptat", LEFT, CHANNEL)
amp = place("tsm_amp", ptat.right + GAP, CHANNEL, flip=True)
bias = place("tsm_bias", amp.left, amp.top + 4.0, flip=True)
follower = place("tsm_follower", mirror.right + GAP, PINS, flip=True)

# straps run across on met2 and along on met3, and the rails on met4
TRACK = 0.6
SIDE = (mirror.right + 4.0, ptat.right + 4.0, follower.right + 4.0)


def riser(block, name, y, width=TRACK):
    x, edge = port(block, name)
    wire(MET3, x, edge, x, y, width)
    via(x, y, MET2, MET3, width)
    return x


def land(block, name, y, width=TRACK):
    x, edge = port(block, name)
    wire(MET3, x, y, x, edge, width)
    via(x, y, MET2, MET3, width)
    return x


# CORE LOOP
# eb is in series with R1, so its strap is as wide as tsm_ptat's exit. ea gets the sense wire inn
# where it meets tsm_core, since the strap above carries Q1's current.
x, top = port("tsm_core", "ea")
wire(MET3, x, top - 0.5, x, ptat.bottom, 1.2)
x, top = port("tsm_core", "eb")
wire(MET3, x, top - 0.5, x, core.top, 1.2)
rect(MET3, x - 0.6, core.top, x + 1.8, ptat.bottom)
INN = core.top + 2.5
a = riser("tsm_core", "inn", INN)
b = port("tsm_core", "ea")[0]
wire(MET2, a, INN, b, INN, TRACK)
via(b, INN, MET2, MET3, TRACK)
NB = ptat.bottom - 1.5
wire(MET2, land("tsm_ptat", "nb", NB), NB, land("tsm_core", "inp", NB), NB, TRACK)
LOOP = {"dp": mirror.top + 2.0, "tail": mirror.top + 3.2, "dn": mirror.top + 4.4}
for net, y in LOOP.items():
    wire(MET2, riser("tsm_core", net, y), y, land("tsm_amp", net, y), y, TRACK)

# BASE
# The lift's output runs round tsm_core's left side to the base pad below, which is where the
# block's base star is fed.
BASE = (ptat.bottom - 13.0, LEFT - 4.0, PINS - 6.0)
x = riser("tsm_ptat", "base", BASE[0], 1.2)
wire(MET2, x, BASE[0], BASE[1], BASE[0], 1.2)
via(BASE[1], BASE[0], MET2, MET3, 1.2)
pad = port("tsm_core", "base")[0]
path(MET3, [(BASE[1], BASE[0]), (BASE[1], BASE[2]), (pad, BASE[2])], 1.2)
wire(MET2, pad, BASE[2], pad, PINS + 1.0, 1.2)
via(pad, BASE[2], MET2, MET3, 1.2)

# COPY
# The copy's current enters the string at tap31, on tsm_mirror's right edge.
COPY = ptat.bottom - 1.5
x = land("tsm_ptat", "copy", COPY)
tap = port("tsm_mirror", "tap31")
TAP = PINS + 20.0
wire(MET2, x, COPY, SIDE[0], COPY, TRACK)
via(SIDE[0], COPY, MET2, MET3, TRACK)
wire(MET3, SIDE[0], COPY, SIDE[0], TAP, TRACK)
via(SIDE[0], TAP, MET2, MET3, TRACK)
wire(MET2, SIDE[0], TAP, tap[0] - 0.3, TAP, TRACK)

# PGATE
# tsm_ptat's gate riser ends at its top edge beside pcas, so pgate steps over into the gap and
# drops to tsm_amp's side.
x, top = port("tsm_ptat", "pgate")
UP = ptat.top + 2.5
wire(MET3, x, top - 0.5, x, UP, TRACK)
via(x, UP, MET2, MET3, TRACK)
wire(MET2, x, UP, SIDE[1] + 1.5, UP, TRACK)
via(SIDE[1] + 1.5, UP, MET2, MET3, TRACK)
wire(MET3, SIDE[1] + 1.5, UP, SIDE[1] + 1.5, port("tsm_amp", "pgate")[1], TRACK)
land_x, land_y = port("tsm_amp", "pgate")
via(SIDE[1] + 1.5, land_y, MET2, MET3, TRACK)
wire(MET2, SIDE[1] + 1.5, land_y, land_x + 1.0, land_y, TRACK)

# BIAS LINES
# tsm_bias, flipped over tsm_amp, faces the gap beside tsm_ptat with its ports, as tsm_amp does.
# Each line runs down the gap on met3 and leaves it across the channel below for the follower.
LINES = {"en": (SIDE[1] + 2.75, mirror.top + 5.6), "pbias": (SIDE[1] + 3.95, mirror.top + 6.8),
         "en_b": (SIDE[1] + 5.15, mirror.top + 8.0), "nbias": (SIDE[1] + 6.35, mirror.top + 9.2)}
ENDS = {"en": port("tsm_bias", "en")[1], "pbias": ptat.top + 4.5, "en_b": port("tsm_bias", "en_b")[1],
        "nbias": port("tsm_bias", "nbias")[1]}
for net, (x, y) in LINES.items():
    wire(MET3, x, y, x, ENDS[net], TRACK)
    via(x, y, MET2, MET3, TRACK)
for block, net in [("tsm_amp", "en"), ("tsm_amp", "nbias"), ("tsm_bias", "en"), ("tsm_bias", "pbias"),
                   ("tsm_bias", "en_b"), ("tsm_bias", "nbias")]:
    x = LINES[net][0]
    y = port(block, net)[1]
    via(x, y, MET2, MET3, TRACK)
    wire(MET2, x, y, amp.left + 1.0, y, TRACK)

# pbias, en_b and nbias drop beside tsm_mirror to the follower's side, and en goes on to its pin
DOWN = {"pbias": SIDE[0] + 2.2, "en_b": SIDE[0] + 3.4, "nbias": SIDE[0] + 4.6}
for net, x in DOWN.items():
    y = LINES[net][1]
    wire(MET2, LINES[net][0], y, x, y, TRACK)
    via(x, y, MET2, MET3, TRACK)
    land_y = port("tsm_follower", net)[1]
    wire(MET3, x, y, x, land_y, TRACK)
    via(x, land_y, MET2, MET3, TRACK)
    wire(MET2, x, land_y, follower.left + 1.0, land_y, TRACK)
x, y = SIDE[2] + 1.0, LINES["en"][1]
wire(MET2, LINES["en"][0], y, x, y, TRACK)
via(x, y, MET2, MET3, TRACK)
wire(MET3, x, y, x, 2.0, TRACK)
pin(MET3, "en", x - 0.6, x + 0.6, 2.0)

# pbias crosses over tsm_ptat to the top of its riser on the left edge
x, top = port("tsm_ptat", "pbias")
OVER = ENDS["pbias"]
wire(MET2, x, OVER, LINES["pbias"][0], OVER, TRACK)
via(LINES["pbias"][0], OVER, MET2, MET3, TRACK)
via(x, OVER, MET2, MET3, 0.8)
wire(MET3, x, top - 0.5, x, OVER, 0.8)

# pcas meets tsm_ptat's riser on its right edge
y = port("tsm_bias", "pcas")[1]
x = ptat.right - 0.4
via(x, y, MET2, MET3, 0.8)
wire(MET2, x, y, amp.left + 1.0, y, TRACK)

# VSS
# Three straps leave the vss pin: one to tsm_core's pad, so that no other block's return passes its
# base star, one to the string's bottom in tsm_mirror, which sets the output's zero, and one for
# the rest. The follower's return has a strap of its own on met4.
VSS = (core.right + 4.0, mirror.left - 4.0)
pin(MET3, "vss", VSS[0], VSS[1], 6.0)
pad = port("tsm_core", "vss")[0]
rect(MET3, pad - 1.75, 2.0, VSS[0], 6.0)
rect(MET2, pad - 1.75, 2.0, pad + 1.75, PINS + 5.5)
cuts(VIA2, pad - 1.75, 2.0, pad + 1.75, 6.0)
STRING = mirror.bottom + 24.0
rect(MET3, VSS[1] - 3.0, 0.0, VSS[1], STRING + 1.5)
rect(MET2, VSS[1] - 3.0, STRING - 1.5, mirror.left + 0.5, STRING + 1.5)
cuts(VIA2, VSS[1] - 3.0, STRING - 1.5, VSS[1], STRING + 1.5)
RETURN = mirror.top + 7.5
rect(MET3, VSS[0], 0.0, VSS[0] + 3.0, RETURN + 1.5)
rect(MET4, port("tsm_ptat", "vss")[0] + 56.0, RETURN - 1.5, SIDE[1] - 1.0, RETURN + 1.5)
cuts(VIA3, VSS[0], RETURN - 1.5, VSS[0] + 3.0, RETURN + 1.5)
# tsm_ptat's vss bar runs 70 um along its bottom edge, and the stub meets it near the right end
x = port("tsm_ptat", "vss")[0] + 57.5
rect(MET3, x - 1.5, RETURN - 1.5, x + 1.5, ptat.bottom + 0.5)
cuts(VIA3, x - 1.5, RETURN - 1.5, x + 1.5, RETURN + 1.5)
x = ptat.right + 2.0
cuts(VIA3, x - 1.0, RETURN - 1.5, x + 1.0, RETURN + 1.5)
# tsm_amp's vss rail is the met1 strip along its top edge, 0.8 um wide at this end
rail = (amp.top - 0.925, amp.top - 0.125)
rect(MET2, x - 1.0, rail[0], amp.left + 4.0, rail[1])
cuts(VIA2, x - 1.0, rail[0], x + 1.0, rail[1])
rect(MET1, amp.left + 0.2, rail[0], amp.left + 4.0, rail[1])
cuts(VIA1, amp.left + 0.5, rail[0], amp.left + 4.0, rail[1])
# tsm_bias returns by its own strap under its bottom edge, not along tsm_amp's rail
pad, edge = port("tsm_bias", "vss")
BELOW = (amp.top + 1.4, amp.top + 2.6)
rect(MET3, x - 1.0, RETURN - 1.5, x + 1.0, BELOW[1])
rect(MET2, x - 1.0, BELOW[0], pad + 1.05, BELOW[1])
cuts(VIA2, x - 1.0, BELOW[0], x + 1.0, BELOW[1])
rect(MET2, pad - 1.05, BELOW[0], pad + 1.05, edge + 0.5)
# the follower's return runs under the bottom row
pad = port("tsm_follower", "vss")[0]
rect(MET4, VSS[1] - 3.0, 2.0, pad + 1.5, 5.0)
cuts(VIA3, VSS[1] - 3.0, 2.0, VSS[1], 5.0)
rect(MET2, pad - 1.5, 2.0, pad + 1.5, PINS + 0.5)
via(pad, 3.5, MET2, MET4, 3.0)

# VDD
# The rail runs under the bottom row and rises beside the follower to the channel under tsm_amp,
# and on in the gap beside tsm_ptat to tsm_bias and the right end of tsm_ptat's source strap, which
# spreads it along the stacks.
x, top = port("tsm_mirror", "vdd")
VDD = (x + 3.0, x + 11.0)
RAIL = 11.0
pin(MET3, "vdd", VDD[0], VDD[1], 2.0)
rect(MET3, VDD[0], 0.0, VDD[1], RAIL + 2.0)
rect(MET4, x - 0.3, RAIL - 2.0, SIDE[2] + 6.0, RAIL + 2.0)
cuts(VIA3, VDD[0], RAIL - 2.0, VDD[1], RAIL + 2.0)
wire(MET2, x, top, x, RAIL, TRACK)
via(x, RAIL, MET2, MET4, TRACK)
UNDER = mirror.top + 12.5
rect(MET4, SIDE[2] + 3.0, RAIL - 2.0, SIDE[2] + 6.0, UNDER + 1.5)
rect(MET4, SIDE[1] + 3.0, UNDER - 1.5, SIDE[2] + 6.0, UNDER + 1.5)
x, y = port("tsm_follower", "vdd")
wire(MET2, follower.right - 1.0, y, SIDE[2] + 4.5, y, 1.2)
via(SIDE[2] + 4.5, y, MET2, MET4, 3.0, 1.2)
rect(MET1, amp.left + 34.0, UNDER - 1.5, amp.left + 40.0, amp.bottom + 0.8)
via(amp.left + 37.0, UNDER, MET1, MET4, 6.0, 3.0)
rect(MET4, SIDE[1] + 3.0, UNDER - 1.5, SIDE[1] + 6.0, bias.top + 3.0)
x, edge = port("tsm_bias", "vdd")
rect(MET4, SIDE[1] + 3.0, bias.top, x + 0.8, bias.top + 3.0)
rect(MET2, x - 0.8, edge - 0.5, x + 0.8, bias.top + 3.0)
via(x, bias.top + 1.5, MET2, MET4, 1.6, 3.0)
rect(MET4, ptat.right - 20.0, ptat.top - 3.0, SIDE[1] + 6.0, ptat.top + 6.0)
cuts(VIA3, ptat.right - 20.0, ptat.top - 3.0, ptat.right - 3.0, ptat.top)

# VTAP
# The tap leaves tsm_mirror's bottom edge and climbs beside it to the follower's input on top.
x, edge = port("tsm_mirror", "vtap")
x -= 0.5
FEED = (PINS - 1.5, follower.top + 2.5)
wire(MET2, x, edge, x, FEED[0], TRACK)
wire(MET2, x, FEED[0], SIDE[0] - 1.8, FEED[0], TRACK)
via(SIDE[0] - 1.8, FEED[0], MET2, MET3, TRACK)
wire(MET3, SIDE[0] - 1.8, FEED[0], SIDE[0] - 1.8, FEED[1], TRACK)
via(SIDE[0] - 1.8, FEED[1], MET2, MET3, TRACK)
x, edge = port("tsm_follower", "vtap")
wire(MET2, SIDE[0] - 1.8, FEED[1], x, FEED[1], TRACK)
via(x, FEED[1], MET2, MET3, TRACK)
wire(MET3, x, edge, x, FEED[1], 1.2)

# VOUT
# vfb senses the pin, apart from the output current's strap.
out, edge = port("tsm_follower", "vout")
sense = port("tsm_follower", "vfb")[0]
pin(MET3, "vout", sense - 0.6, out + 0.6, 2.0)
wire(MET3, out, 2.0, out, edge, 1.2)
wire(MET3, sense, 2.0, sense, edge, 1.2)

# NET NAMES
# The nets between the blocks are named on their straps, so that a bench still finds them in an
# extraction that fails to match.
names = [(MET3, "ea", port("tsm_core", "ea")[0], core.top + 5.0),
         (MET3, "eb", port("tsm_core", "eb")[0] + 0.6, core.top + 5.0),
         (MET2, "nb", port("tsm_ptat", "nb")[0], NB),
         (MET3, "base", BASE[1], PINS + 20.0),
         (MET3, "copy", SIDE[0], TAP + 10.0),
         (MET3, "pgate", SIDE[1] + 1.5, ptat.top - 10.0),
         (MET3, "vtap", SIDE[0] - 1.8, PINS + 40.0)]
names += [(MET2, net, (port("tsm_core", net)[0] + port("tsm_amp", net)[0]) / 2, y) for net, y in LOOP.items()]
names += [(MET3, net, x, PINS + 50.0) for net, x in DOWN.items()]
for layer, net, x, y in names:
    label(layer, net, x, y)

# TRIM PINS
# The trim inputs go straight down from tsm_mirror's bottom edge, in the order of its inputs.
TRIM_PINS = ["trim0", "trim1", "trim2", "trim3", "trim4"]
for bit, name in enumerate(TRIM_PINS):
    x, top = port("tsm_mirror", f"trim{bit}")
    wire(MET2, x, 1.0, x, top, 0.26)
    pin(MET2, name, x - 0.13, x + 0.13, 1.0)

drawing.write(OUTPUT)
