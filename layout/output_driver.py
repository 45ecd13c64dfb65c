import os
import pya

# transistors, um: width, length, finger
PAIR = (240.0, 0.13, 5.0)           # M3 M4
REPLICA_PAIR = (4.8, 0.13, 4.8)     # M19 M20
TAIL = (2500.0, 0.3, 10.0)          # M5
TAIL_REPLICA = (50.0, 0.3, 10.0)    # M21 M22
PRE_CASCODE = (200.0, 0.45, 10.0)   # M1 M2
REPLICA_CASCODE = (4.0, 0.45, 4.0)  # M33
PASS = (800.0, 0.4, 20.0)           # M23
SWITCH = (160.0, 0.13, 5.0)         # M10 M11
SWITCH_REPLICA = (60.0, 0.13, 5.0)  # M30
CASCODE = (250.0, 0.4, 10.0)        # M12 M13
BIAS_CASCODE = (100.0, 0.4, 10.0)   # M18
KEEP = (300.0, 0.5, 5.0)            # M16 M17
KEEP_DIODE = (15.0, 0.5, 5.0)       # M15
VCN_MIRROR = (10.0, 1.0, 5.0)       # M6 M7
VCN_DIODE = (1.5, 0.45, 1.5)        # M8
VCN_LOW = (4.0, 0.13, 4.0)          # M9
VCP_DIODE = (4.5, 0.4, 4.5)         # M14
OTA_PAIR = (10.0, 1.0, 5.0)         # M24 M25, M36 M37
OTA_MIRROR = (10.0, 1.0, 5.0)       # M26 M27, M38 M39
OTA_CASCODE = (2.0, 1.5, 2.0)       # M28 M40
OTA_SINK = (4.0, 0.5, 4.0)          # M29 M41
SWING_CASCODE = (2.0, 1.0, 2.0)     # M34
SWING_SINK = (5.0, 0.5, 5.0)        # M35
SWING_DRIVE = (20.0, 0.5, 10.0)     # M42
REPLICA_SINK = (10.0, 0.5, 5.0)     # M44
ZREF_CASCODE = (0.5, 10.0, 0.5)     # M31
ZREF_SINK = (0.15, 4.0, 0.15)       # M32
PASS_BLEED = (0.5, 40.0, 0.5)       # M43

# rppd, um: width, length
LOAD = (40.0, 5.23)                 # R2 R3
BLEED = (2.0, 15.0)                 # R4 R5
DUMMY_LOAD = (40.0, 5.88)           # R6
VCP_LOAD = (2.0, 31.1)              # R7
PULL_UP = (0.5, 96.0)               # R8 to R12
REPLICA_LOAD = (2.0, 13.07)         # R13
SWING_REF = (1.0, 50.9)             # R14
REPLICA_FEED = (1.0, 2.22)          # R15
REPLICA_BLEED = (0.5, 28.8)         # R16

# cap_cmim sides, um
FEED_FORWARD = 23.1                 # C2 C3
VCN_CAP = 57.7                      # C1
VCP_CAP = 57.7                      # C4
TAIL_CAP = 45.0                     # C5
KEEP_CAP = 30.0                     # C6
LEVEL_CAP = 51.6                    # C7
SWING_CAP = 51.6                    # C8

TAIL_ROWS = 2
OUTPUT = 'build/gds/output_driver.gds'

layout = pya.Layout()
layout.technology_name = 'sg13g2'
layout.dbu = 0.001
top = layout.create_cell('output_driver')

POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
NWELL = layout.layer(31, 0)
TGO = layout.layer(44, 0)
# level 6 is TopMetal1
METAL = {1: layout.layer(8, 0), 2: layout.layer(10, 0), 3: layout.layer(30, 0), 4: layout.layer(50, 0),
         5: layout.layer(67, 0), 6: layout.layer(126, 0)}
VIA = {1: layout.layer(19, 0), 2: layout.layer(29, 0), 3: layout.layer(49, 0), 4: layout.layer(66, 0),
       5: layout.layer(125, 0)}
PIN = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67, 6: 126}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, x2, y1, y2 = snap(min(x1, x2)), snap(max(x1, x2)), snap(min(y1, y2)), snap(max(y1, y2))
    top.shapes(layer).insert(pya.DBox(x1, y1, x2, y2))


def place(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, 'SG13_dev', params)
    trans = pya.DCplxTrans(1.0, rotation, False, snap(x), snap(y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def shapes_of(cell, trans, layer):
    found = []
    for item in cell.begin_shapes_rec(layer):
        found.append(item.shape().dbox.transformed(trans * item.dtrans()))
    return found


def vias(level, x1, y1, x2, y2):
    # via array filling a box, both metals drawn over it
    size, space, edge = (0.42, 0.42, 0.42) if level == 5 else (0.19, 0.29, 0.06)
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    box(METAL[level], x1, y1, x2, y2)
    box(METAL[level + 1], x1, y1, x2, y2)
    pitch = size + space
    nx = max(1, int((x2 - x1 - 2 * edge - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - 2 * edge - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2
    y0 = (y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2
    for i in range(nx):
        for j in range(ny):
            box(VIA[level], x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def stack(low, high, x1, y1, x2, y2):
    for level in range(low, high):
        vias(level, x1, y1, x2, y2)


def label(level, name, x1, y1, x2, y2):
    box(METAL[level], x1, y1, x2, y2)
    box(layout.layer(PIN[level], 2), x1, y1, x2, y2)
    centre = pya.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2))
    top.shapes(layout.layer(PIN[level], 25)).insert(pya.DText(name, pya.DTrans(centre)))


def tag(level, net, x, y):
    # a net name without a pin, so that the extraction keeps it
    top.shapes(layout.layer(PIN[level], 25)).insert(pya.DText(net, pya.DTrans(pya.DVector(snap(x), snap(y)))))


def mos(kind, size, nets, x, y):
    # one PCell row; nets name the diffusion columns left to right
    fingers = len(nets) - 1
    params = {'w': '%gu' % (size[2] * fingers), 'l': '%gu' % size[1], 'ng': str(fingers)}
    cell, trans = place(kind, params, x, y)
    metal = shapes_of(cell, trans, METAL[1])
    tall = max(b.height() for b in metal)
    columns = sorted({round(b.center().x, 3) for b in metal if b.height() > 0.9 * tall})
    gates = sorted({(round(b.left, 3), round(b.right, 3)) for b in shapes_of(cell, trans, POLY)})
    return columns, gates


def strap(columns, nets, y, bands):
    # each column joins the Metal2 band of its net
    for column, net in zip(columns, nets):
        if net not in bands:
            continue
        low, high = bands[net]
        box(METAL[1], column - 0.13, y + low, column + 0.13, y + high)
        count = int((high - low - 0.31) / 0.45) + 1
        y0 = y + (low + high) / 2 - ((count - 1) * 0.45 + 0.19) / 2
        for j in range(count):
            box(VIA[1], column - 0.095, y0 + 0.45 * j, column + 0.095, y0 + 0.45 * j + 0.19)
    for net, (low, high) in bands.items():
        if net in nets:
            box(METAL[2], columns[0] - 0.13, y + low, columns[-1] + 0.13, y + high)


def bar(gates, y0, lift=True):
    # poly bar over the gate ends, contacted on every gate, Metal1 (and Metal2) over it
    left = min(gates[0][0], (gates[0][0] + gates[0][1]) / 2 - 0.15)
    right = max(gates[-1][1], (gates[-1][0] + gates[-1][1]) / 2 + 0.15)
    box(POLY, left, y0, right, y0 + 0.44)
    for a, b in gates:
        box(CONT, (a + b) / 2 - 0.08, y0 + 0.14, (a + b) / 2 + 0.08, y0 + 0.30)
    if lift:
        vias(1, left, y0 + 0.04, right, y0 + 0.40)
    else:
        box(METAL[1], left, y0 + 0.04, right, y0 + 0.40)


def dummy(columns, gates, first, count, y0, y, reach=2):
    # a dummy's gates on its own diffusion net, so that it is dropped as shorted
    span = gates[first:first + count]
    bar(span, y0, lift=False)
    ends = columns[:reach] if first == 0 else columns[-reach:]
    x1, x2 = ends[0] - 0.08, ends[-1] + 0.08
    box(METAL[1], x1, min(y0 + 0.04, y), x2, max(y0 + 0.40, y))


def ptap(x1, x2, y):
    place('ptap1', {'w': '%gu' % (x2 - x1), 'l': '0.62u'}, x1, y)


def ntap(x1, y1, x2, y2):
    cell, trans = place('ntap1', {'w': '%gu' % (x2 - x1), 'l': '%gu' % (y2 - y1)}, x1, y1)
    return max(shapes_of(cell, trans, METAL[1]), key=lambda b: b.area())


def resistor(size, x, y, rotation=0):
    # rppd, returns its two Metal1 heads
    cell, trans = place('rppd', {'w': '%gu' % size[0], 'l': '%gu' % size[1], 'b': '0'}, x, y, rotation)
    heads = sorted({(b.left, b.bottom, b.right, b.top) for b in shapes_of(cell, trans, METAL[1])})
    return heads[0], heads[-1]


def capacitor(side, x, y):
    # cmim, returns its TopMetal1 plate
    cell, trans = place('cmim', {'w': '%gu' % side, 'l': '%gu' % side}, x, y)
    return shapes_of(cell, trans, METAL[6])[0]


def width_of(size, fingers):
    return fingers * (size[1] + 0.38) + 0.3


def abba(count):
    return ['a' if k % 4 in (0, 3) else 'b' for k in range(2 * count)]


def unit_nets(units, drains, source):
    # two-finger units on shared source columns
    nets = [source]
    for unit in units:
        nets += [drains.get(unit, source), source]
    return nets


def bars(gates, owners, wanted, y0):
    run = []
    for gate, owner in zip(gates + [None], owners + [None]):
        if owner is not None and owner in wanted:
            run.append(gate)
        elif run:
            bar(run, y0)
            run = []


def legs(columns, nets, wanted, y1, y2):
    for column, net in zip(columns, nets):
        if net == wanted:
            box(METAL[1], column - 0.08, y1, column + 0.08, y2)


def strips(xs, width, y1, y2, level=3):
    for x in xs:
        box(METAL[level], x - width / 2, y1, x + width / 2, y2)


def taps(xs, width, low, high, level=2):
    for x in xs:
        vias(level, x - width / 2, low, x + width / 2, high)


def well(x1, y1, x2, y2, thick=False):
    box(NWELL, x1, y1, x2, y2)
    if thick:
        box(TGO, x1, y1, x2, y2)


def ota(x0, y0, diode, output, tail, sink, plus, minus, reach):
    # pair over its tail and mirror above it, every net leaving on Metal2 to the right
    ptap(x0, x0 + reach, y0 - 1.9)
    low = y0 + 1.8
    columns, gates = mos('nmosHV', OTA_CASCODE, [sink, tail], x0 + 0.5, low)
    strap(columns, [sink, tail], low, {sink: (0.25, 0.8), tail: (1.2, 1.75)})
    bar(gates, low - 0.62)
    tail_x = columns[1]
    cascode_end = x0 + 0.5 + width_of(OTA_CASCODE, 1)
    box(TGO, x0, low - 1.0, cascode_end + 0.32, low + 5.1)
    columns, gates = mos('nmos', OTA_SINK, [sink, 'vss'], cascode_end + 1.32, low)
    strap(columns, [sink, 'vss'], low, {sink: (0.3, 1.5)})
    legs(columns, [sink, 'vss'], 'vss', y0 - 1.6, low)
    bar(gates, low + OTA_SINK[2] + 0.18)
    box(METAL[2], tail_x - 0.5, low + 0.3, columns[0], low + 0.8)

    pair_y = low + 6.4
    nets = [diode] * 3 + [tail, output, tail] + [diode] * 3
    owners = ['d', 'd', 'a', 'b', 'b', 'a', 'd', 'd']
    columns, gates = mos('nmosHV', OTA_PAIR, nets, x0 + 1.0, pair_y)
    strap(columns, nets, pair_y, {diode: (0.25, 1.45), tail: (1.9, 3.1), output: (3.55, 4.75)})
    bars(gates, owners, 'a', pair_y - 0.62)
    bars(gates, owners, 'b', pair_y + OTA_PAIR[2] + 0.18)
    dummy(columns, gates, 0, 2, pair_y - 0.62, pair_y)
    dummy(columns, gates, len(gates) - 2, 2, pair_y - 0.62, pair_y)
    box(METAL[2], tail_x - 0.4, pair_y + 1.9, columns[0], pair_y + 3.1)
    strips([tail_x], 0.6, low + 1.2, pair_y + 3.1)
    taps([tail_x], 0.6, low + 1.2, low + 1.75)
    taps([tail_x], 0.6, pair_y + 1.9, pair_y + 3.1)
    box(TGO, x0 + 0.5, pair_y - 1.3, x0 + 12.84, pair_y + 6.8)
    diode_x, output_x = columns[7], columns[4]

    mirror_y = pair_y + 9.5
    nets = [diode] * 3 + ['vddh', output, 'vddh'] + [diode] * 3
    columns, gates = mos('pmosHV', OTA_MIRROR, nets, x0 + 1.0, mirror_y)
    strap(columns, nets, mirror_y, {output: (0.25, 1.45), diode: (3.55, 4.75)})
    legs(columns, nets, 'vddh', mirror_y - 1.2, mirror_y)
    bar(gates, mirror_y + OTA_MIRROR[2] + 0.18)
    box(METAL[2], columns[0] - 0.13, mirror_y + 3.55, columns[0] + 0.5, mirror_y + OTA_MIRROR[2] + 0.58)
    tie = ntap(x0 + 1.0, mirror_y - 2.0, columns[-1] + 0.15, mirror_y - 1.0)
    box(METAL[1], tie.right - 0.5, mirror_y - 2.4, x0 + 14.6, mirror_y - 0.6)
    stack(1, 6, x0 + 12.8, mirror_y - 2.4, x0 + 14.6, mirror_y - 0.6)
    well(x0 + 0.3, mirror_y - 2.7, x0 + 13.0, mirror_y + OTA_MIRROR[2] + 0.9, thick=True)
    strips([diode_x], 0.6, pair_y + 0.25, mirror_y + 4.75)
    taps([diode_x], 0.6, pair_y + 0.25, pair_y + 1.45)
    taps([diode_x], 0.6, mirror_y + 3.55, mirror_y + 4.75)
    strips([output_x], 0.6, pair_y + 3.55, mirror_y + 1.45)
    taps([output_x], 0.6, pair_y + 3.55, pair_y + 4.75)
    taps([output_x], 0.6, mirror_y + 0.25, mirror_y + 1.45)

    # Metal2 exits of the nets, and the row heights
    return {'vcn': (low - 0.7, low - 0.22), 'nbias': (low + OTA_SINK[2] + 0.22, low + OTA_SINK[2] + 0.8),
            plus: (pair_y - 1.2, pair_y - 0.22), minus: (pair_y + OTA_PAIR[2] + 0.22, pair_y + OTA_PAIR[2] + 1.2),
            output: (mirror_y + 0.25, mirror_y + 1.45), 'vddh': (mirror_y - 2.4, mirror_y - 0.6),
            'low': low, 'pair': pair_y, 'mirror': mirror_y}


def exit_right(x1, x2, span):
    box(METAL[2], x1, span[0], x2, span[1])


# lanes, um
replica_fingers = round(TAIL_REPLICA[0] / TAIL_REPLICA[2])
tail_fingers = round(TAIL[0] / TAIL[2] / TAIL_ROWS)
HALF = width_of(TAIL, tail_fingers + replica_fingers) / 2 + 3.0
VSS_LANE = (HALF - 1.8, HALF)
PULL_X = (48.5, 51.0)
VDDH_LANE = (53.0, 57.0)
STACK_LANE = (59.0, 61.0)
REPLICA_X = 62.0
CAP_X = 69.6
PORT_X = -HALF - 7.0
PTAIL_X = [-19.0, -13.0, -7.0, 0.0, 7.0, 13.0, 19.0]
PDRAIN_X = [4.0, 10.0, 16.0]
GATE_X = [7.0, 13.0]
SRC_X = [4.0, 10.0, 16.0]
STRIP = 1.6
KEEP_BANDS = ((0.3, 1.5), (3.5, 4.7))
CASCODE_BANDS = ((0.3, 0.3 * CASCODE[2]), (0.7 * CASCODE[2], CASCODE[2] - 0.3))
# left column, loop lanes on Metal3 under the capacitors and risers beside the resistor lane
RESISTOR_X = -57.0
RISER_X = (-59.0, -57.8)
LANE_X = {'vcn': -61.0, 'nbias': -62.6, 'vss': -64.2}
LEVEL_LANE = (-68.0, -66.4)
REPLICA_RISER = -65.7
COLUMN_X = -59.5 - 1.2 - SWING_CAP
OTA_X = -92.0

# tail M5, M21 at the left end of the first row and M22 of the second
tail_x = -width_of(TAIL, tail_fingers + replica_fingers) / 2
tail_y = [1.3 + 13.0 * r for r in range(TAIL_ROWS)]
for row, y in enumerate(tail_y):
    drain = 'replica_tail' if row == 0 else 'tail_gate'
    nets = [drain if (replica_fingers - k) % 2 else 'vss' for k in range(replica_fingers)]
    nets += ['vss' if k % 2 == 0 else 'ptail' for k in range(tail_fingers + 1)]
    ptap(-HALF, HALF, y - 1.3)
    columns, gates = mos('nmos', TAIL, nets, tail_x, y)
    strap(columns[replica_fingers:], nets[replica_fingers:], y, {'ptail': (0.8, 9.6)})
    strap(columns[:replica_fingers], nets[:replica_fingers], y, {drain: (0.8, 9.6)})
    legs(columns, nets, 'vss', y - 1.0, y)
    bar(gates, y + TAIL[2] + 0.18)
    box(METAL[2], -HALF, y + TAIL[2] + 0.22, columns[-1], y + TAIL[2] + 1.0)
    vias(2, -HALF, y + TAIL[2] + 0.22, -HALF + 1.2, y + TAIL[2] + 1.0)
    if row:
        box(METAL[2], -HALF, y + 0.8, columns[0], y + 9.6)
        vias(2, -HALF, y + 0.8, -HALF + 1.2, y + 9.6)
    replica_tail_x = (columns[0] + columns[replica_fingers - 1]) / 2
box(METAL[3], -HALF, 10.7, -HALF + 1.2, tail_y[-1] + TAIL[2] + 1.0)
tag(3, 'tail_gate', -HALF + 0.6, tail_y[-1] + 5.0)
tag(2, 'ptail', 0.0, tail_y[0] + 5.0)

# input pair M3/M4, a = M3, b = M4, d and e are dummies on ptail
pair_units = ['d'] + abba(round(PAIR[0] / PAIR[2] / 2)) + ['e']
pair_nets = unit_nets(pair_units, {'a': 'pdrain_p', 'b': 'pdrain_n'}, 'ptail')
pair_owners = [unit for unit in pair_units for _ in (0, 1)]
pair_y = tail_y[-1] + TAIL[2] + 4.0
pair_x = -width_of(PAIR, len(pair_nets) - 1) / 2
ptap(-HALF, HALF, pair_y - 2.4)
columns, gates = mos('nmos', PAIR, pair_nets, pair_x, pair_y)
strap(columns, pair_nets, pair_y, {'pdrain_p': (0.25, 1.45), 'ptail': (1.9, 3.1), 'pdrain_n': (3.55, 4.75)})
bars(gates, pair_owners, 'a', pair_y - 0.62)
bars(gates, pair_owners, 'b', pair_y + PAIR[2] + 0.18)
dummy(columns, gates, 0, 2, pair_y - 0.62, pair_y)
dummy(columns, gates, len(gates) - 2, 2, pair_y - 0.62, pair_y)
box(METAL[2], PORT_X, pair_y - 1.2, columns[-1], pair_y - 0.22)
box(METAL[2], PORT_X, pair_y + PAIR[2] + 0.22, columns[-1], pair_y + PAIR[2] + 1.2)
label(2, 'dp', PORT_X, pair_y - 1.2, PORT_X + 1.0, pair_y - 0.22)
label(2, 'dn', PORT_X, pair_y + PAIR[2] + 0.22, PORT_X + 1.0, pair_y + PAIR[2] + 1.2)

strips(PTAIL_X, STRIP, tail_y[0] + 0.8, pair_y + 3.1)
for y in tail_y:
    taps(PTAIL_X, STRIP, y + 0.8, y + 9.6)
taps(PTAIL_X, STRIP, pair_y + 1.9, pair_y + 3.1)

# replica pair M19/M20 beside the pair, one gate bar under the dp rail
replica_x = pair_x - 2.0 - width_of(REPLICA_PAIR, 2)
nets = ['replica_tail', 'replica_drain', 'replica_tail']
columns, gates = mos('nmos', REPLICA_PAIR, nets, replica_x, pair_y)
strap(columns, nets, pair_y, {'replica_tail': (0.25, 1.45), 'replica_drain': (3.35, 4.55)})
bar(gates, pair_y - 0.62, lift=False)
feed_x = replica_tail_x + 1.8
box(METAL[1], feed_x - 0.1, pair_y - 0.58, gates[0][0], pair_y - 0.22)
box(METAL[1], feed_x - 0.1, pair_y - 0.58, feed_x + 0.1, pair_y + 2.7)
vias(1, feed_x - 0.3, pair_y + 1.9, feed_x + 0.3, pair_y + 2.7)
box(METAL[2], replica_tail_x - STRIP / 2, pair_y + 0.25, columns[0], pair_y + 1.45)
strips([replica_tail_x], STRIP, tail_y[0] + 0.8, pair_y + 1.45)
taps([replica_tail_x], STRIP, tail_y[0] + 0.8, tail_y[0] + 9.6)
taps([replica_tail_x], STRIP, pair_y + 0.25, pair_y + 1.45)

# replica gate divider R15/R16 and sink M44 in the port lane, R16's top on the vss lane
gate_x, gate_y = RESISTOR_X + 2.0, tail_y[-1] + 1.2
nets = ['vss', 'replica_gate', 'vss']
columns, gates = mos('nmos', REPLICA_SINK, nets, gate_x, gate_y)
strap(columns, nets, gate_y, {'replica_gate': (1.5, 4.0)})
legs(columns, nets, 'vss', gate_y - 1.3, gate_y)
bar(gates, gate_y + REPLICA_SINK[2] + 0.18)
ptap(gate_x, gate_x + width_of(REPLICA_SINK, 2), gate_y - 1.5)
box(METAL[1], gate_x, gate_y - 1.4, -HALF + 1.8, gate_y - 1.0)
box(METAL[2], LANE_X['nbias'] - 0.4, gate_y + REPLICA_SINK[2] + 0.22, gates[-1][1], gate_y + REPLICA_SINK[2] + 0.8)
vias(2, LANE_X['nbias'] - 0.4, gate_y + REPLICA_SINK[2] + 0.22, LANE_X['nbias'] + 0.4, gate_y + REPLICA_SINK[2] + 0.8)
riser_x = -HALF - 1.65
box(METAL[2], columns[0], gate_y + 1.5, riser_x + 0.3, gate_y + 4.0)
strips([riser_x], 0.6, gate_y + 1.5, pair_y + 2.7)
taps([riser_x], 0.6, gate_y + 1.5, gate_y + 4.0)
taps([riser_x], 0.6, pair_y + 1.9, pair_y + 2.7)
box(METAL[2], riser_x - 0.3, pair_y + 1.9, feed_x + 0.3, pair_y + 2.7)
tag(2, 'replica_gate', riser_x + 2.0, pair_y + 2.3)
bottom, top_head = resistor(REPLICA_FEED, gate_x + 2.8, gate_y + 4.1)
vias(1, bottom[0], bottom[1], bottom[2], bottom[3])
label(1, 'vdd', top_head[0], top_head[1], top_head[2], top_head[3] + 0.7)
bottom, top_head = resistor(REPLICA_BLEED, riser_x - 1.0, gate_y + 1.9)
vias(1, bottom[0], bottom[1], bottom[2], bottom[3])
box(METAL[1], top_head[0], top_head[1], -HALF + 1.8, top_head[3])
bleed_top = top_head[3]

# bleeds R4/R5 on the right, R4 on the pdrain_p band and R5 above it on pdrain_n
drain, ground = resistor(BLEED, -pair_x + 2.0 + BLEED[1], pair_y - 0.9, 90)
box(METAL[2], -pair_x - 0.5, pair_y + 0.25, drain[2], pair_y + 1.45)
vias(1, drain[0], pair_y + 0.3, drain[2], pair_y + 1.0)
box(METAL[1], ground[0], pair_y - 2.3, ground[2], ground[1])
drain, ground = resistor(BLEED, -pair_x + 2.0 + BLEED[1], pair_y + 3.0, 90)
box(METAL[2], -pair_x - 0.5, pair_y + 3.55, drain[2], pair_y + 4.75)
vias(1, drain[0], pair_y + 3.6, drain[2], pair_y + 4.7)
box(METAL[1], ground[0], pair_y - 2.3, ground[2], ground[1])

# cascodes M1/M2, vcn bar below
pre_y = pair_y + 9.0
ptap(-HALF, HALF, pair_y + 6.6)
pre_fingers = round(PRE_CASCODE[0] / PRE_CASCODE[2])
pre_width = width_of(PRE_CASCODE, pre_fingers)
for side, source, drain in ((-1, 'pdrain_p', 'gate_out'), (1, 'pdrain_n', 'gate_dummy')):
    x = 2.5 if side > 0 else -2.5 - pre_width
    nets = [source if k % 2 == 0 else drain for k in range(pre_fingers + 1)]
    columns, gates = mos('nmosHV', PRE_CASCODE, nets, x, pre_y)
    strap(columns, nets, pre_y, {source: (0.3, 4.7), drain: (5.3, 9.7)})
    bar(gates, pre_y - 0.62)
    box(TGO, x - 0.5, pre_y - 1.0, x + pre_width + 0.5, pre_y + PRE_CASCODE[2] + 0.52)
    xs = [side * offset for offset in PDRAIN_X]
    strips(xs, STRIP, pair_y + (0.25 if side < 0 else 3.55), pre_y + 4.7)
    taps(xs, STRIP, pair_y + (0.25 if side < 0 else 3.55), pair_y + (1.45 if side < 0 else 4.75))
    taps(xs, STRIP, pre_y + 0.3, pre_y + 4.7)
box(METAL[2], LANE_X['vcn'] - 0.4, pre_y - 1.2, STACK_LANE[1] + 2.5, pre_y - 0.22)
vias(2, LANE_X['vcn'] - 0.4, pre_y - 1.2, LANE_X['vcn'] + 0.4, pre_y - 0.22)
tag(2, 'vcn', 0.0, pre_y - 0.7)

# replica cascode M33 over the replica pair
nets = ['replica_drain', 'replica_out']
columns, gates = mos('nmosHV', REPLICA_CASCODE, nets, replica_x, pre_y)
strap(columns, nets, pre_y, {'replica_drain': (0.25, 1.45), 'replica_out': (2.55, 3.75)})
bar(gates, pre_y - 0.62)
box(TGO, replica_x - 0.5, pre_y - 1.0, replica_x + 1.63, pre_y + REPLICA_CASCODE[2] + 0.52)
riser = replica_x + 0.5
strips([riser], 0.6, pair_y + 3.35, pre_y + 1.45)
taps([riser], 0.6, pair_y + 3.35, pair_y + 4.55)
taps([riser], 0.6, pre_y + 0.25, pre_y + 1.45)
replica_out = (pre_y + 2.55, pre_y + 3.75)
box(METAL[2], REPLICA_RISER - 0.3, replica_out[0], columns[0], replica_out[1])
tag(2, 'replica_out', REPLICA_RISER + 5.0, (replica_out[0] + replica_out[1]) / 2)

# loads R2/R3 as halves in abba, gate rails under them
gate_out_rail = (pre_y + 11.2, pre_y + 12.0)
gate_dummy_rail = (pre_y + 12.45, pre_y + 13.25)
load_y = pre_y + 14.0
half = LOAD[0] / 2
for k, net in enumerate(('gate_out', 'gate_dummy', 'gate_dummy', 'gate_out')):
    x = -2 * half - 1.5 + k * (half + 1.0)
    bottom, _ = resistor((half, LOAD[1]), x, load_y)
    rail = gate_out_rail if net == 'gate_out' else gate_dummy_rail
    for j in range(5):
        leg = x + 1.0 + j * (half - 3.0) / 4
        box(METAL[1], leg, rail[0], leg + 1.0, bottom[3])
        vias(1, leg, rail[0], leg + 1.0, rail[1])
for rail in (gate_out_rail, gate_dummy_rail):
    box(METAL[2], -2 * half - 1.5, rail[0], 2 * half + 1.5, rail[1])
tag(2, 'gate_out', 0.0, sum(gate_out_rail) / 2)
tag(2, 'gate_dummy', 0.0, sum(gate_dummy_rail) / 2)

# replica load R13 beside the loads, tops level
load_top = load_y + LOAD[1]
x = -2 * half - 5.0
bottom, _ = resistor(REPLICA_LOAD, x, load_top - REPLICA_LOAD[1])
box(METAL[2], x, replica_out[0], x + REPLICA_LOAD[0], bottom[3])
vias(1, bottom[0], bottom[1], bottom[2], bottom[3])

# load_top slab on Metal1 over every top head, the M23 drain plate over it on Metal2 to Metal4
slab = (load_top + 0.13, load_top + 1.5)
box(METAL[1], LEVEL_LANE[0], slab[0], 2 * half + 1.48, slab[1])
pass_y = load_top + 3.0
box(METAL[2], -2 * half - 1.5, slab[0], 2 * half + 1.5, pass_y + 9.0)
for side in (-1, 1):
    stack(2, 4, side * 18.5, slab[0], side * (2 * half + 1.5), pass_y + 9.0)
vias(1, -2 * half - 1.5, slab[0], 2 * half + 1.5, slab[1])
stack(1, 4, LEVEL_LANE[0], slab[0], LEVEL_LANE[1], slab[1])
tag(2, 'load_top', 0.0, slab[1] + 1.0)

# pass device M23, gate bar on top, vddh band out to the lane
pass_fingers = round(PASS[0] / PASS[2])
pass_width = width_of(PASS, pass_fingers)
pass_x = -pass_width / 2
nets = ['vddh' if k % 2 == 0 else 'load_top' for k in range(pass_fingers + 1)]
columns, gates = mos('pmosHV', PASS, nets, pass_x, pass_y)
strap(columns, nets, pass_y, {'load_top': (0.3, 9.0), 'vddh': (11.0, PASS[2] - 0.3)})
bar(gates, pass_y + PASS[2] + 0.18)
pass_rail = (pass_y + PASS[2] + 0.22, pass_y + PASS[2] + 1.0)
box(METAL[2], RISER_X[0] - 0.3, pass_rail[0], columns[-1], pass_rail[1])
tag(2, 'pass_gate', 0.0, sum(pass_rail) / 2)
for x, column in ((pass_x - 2.2, columns[0]), (-pass_x + 1.2, columns[-1])):
    ntap(x, pass_y, x + 1.0, pass_y + PASS[2])
    box(METAL[1], min(x + 0.5, column), pass_y + 11.0, max(x + 0.5, column), pass_y + PASS[2] - 0.3)
well(pass_x - 2.9, pass_y - 0.7, -pass_x + 2.9, pass_y + PASS[2] + 0.9, thick=True)
stack(2, 5, -pass_x + 3.0, pass_y + 11.0, VDDH_LANE[0], pass_y + PASS[2] - 0.3)
box(METAL[2], -pass_x - 0.5, pass_y + 11.0, -pass_x + 3.0, pass_y + PASS[2] - 0.3)
stack(2, 6, VDDH_LANE[0], pass_y + 11.0, VDDH_LANE[1], pass_y + PASS[2] - 0.3)

# switches M10/M11 in a shared itail well, a = M10, b = M11, the replica M30 beside them
switch_y = pass_y + PASS[2] + 6.6
switch_units = ['d'] + abba(round(SWITCH[0] / SWITCH[2] / 2)) + ['e']
switch_nets = unit_nets(switch_units, {'a': 'src_out', 'b': 'src_dummy'}, 'itail')
switch_owners = [unit for unit in switch_units for _ in (0, 1)]
switch_x = -width_of(SWITCH, len(switch_nets) - 1) / 2
columns, gates = mos('pmos', SWITCH, switch_nets, switch_x, switch_y)
strap(columns, switch_nets, switch_y, {'src_out': (0.25, 1.45), 'itail': (1.9, 3.1), 'src_dummy': (3.55, 4.75)})
bars(gates, switch_owners, 'a', switch_y - 0.62)
bars(gates, switch_owners, 'b', switch_y + SWITCH[2] + 0.18)
dummy(columns, gates, 0, 2, switch_y - 0.62, switch_y)
dummy(columns, gates, len(gates) - 2, 2, switch_y + SWITCH[2] + 0.18, switch_y + SWITCH[2])
box(METAL[2], columns[0], switch_y - 1.2, columns[-1], switch_y - 0.22)
box(METAL[2], columns[0], switch_y + SWITCH[2] + 0.22, columns[-1], switch_y + SWITCH[2] + 1.2)
tag(2, 'src_out', 0.0, switch_y + 0.85)
tag(2, 'src_dummy', 0.0, switch_y + 4.15)
zref_fingers = round(SWITCH_REPLICA[0] / SWITCH_REPLICA[2])
zref_x = switch_x - 1.5 - width_of(SWITCH_REPLICA, zref_fingers)
nets = ['itail' if k % 2 == 0 else 'zref' for k in range(zref_fingers + 1)]
columns, gates = mos('pmos', SWITCH_REPLICA, nets, zref_x, switch_y)
strap(columns, nets, switch_y, {'itail': (1.9, 3.1), 'zref': (3.55, 4.75)})
bar(gates, switch_y - 0.62, lift=False)
legs(columns, nets, 'zref', switch_y - 0.3, switch_y + 0.1)
box(METAL[2], RISER_X[1] - 0.3, switch_y + 3.55, columns[0], switch_y + 4.75)
tag(2, 'zref', zref_x - 4.0, switch_y + 4.15)
metal = ntap(zref_x - 2.2, switch_y - 2.8, -switch_x + 2.2, switch_y - 1.8)
for x in (metal.left, metal.right - 1.0):
    box(METAL[1], x, metal.bottom, x + 1.0, switch_y + 3.1)
    vias(1, x, switch_y + 1.9, x + 1.0, switch_y + 3.1)
well(zref_x - 2.6, switch_y - 3.2, -switch_x + 2.6, switch_y + SWITCH[2] + 0.4)
box(METAL[2], zref_x - 2.2, switch_y + 1.9, STACK_LANE[1], switch_y + 3.1)
box(METAL[2], -switch_x + 2.5, switch_y, STACK_LANE[1], switch_y + SWITCH[2])
label(2, 'itail', VDDH_LANE[0], switch_y + 1.9, VDDH_LANE[1], switch_y + 3.1)

# gate straps from the pre-driver to the switch rails
for x in GATE_X:
    strips([-x], STRIP, pre_y + 5.3, switch_y - 0.22)
    taps([-x], STRIP, pre_y + 5.3, pre_y + 9.7)
    taps([-x], STRIP, *gate_out_rail)
    taps([-x], STRIP, switch_y - 1.2, switch_y - 0.22)
    strips([x], STRIP, pre_y + 5.3, switch_y + SWITCH[2] + 1.2)
    taps([x], STRIP, pre_y + 5.3, pre_y + 9.7)
    taps([x], STRIP, *gate_dummy_rail)
    taps([x], STRIP, switch_y + SWITCH[2] + 0.22, switch_y + SWITCH[2] + 1.2)

# keep-alive M16/M17 in two rows, a = M16, b = M17, the second row mirrored. The M15 diode ends the
# first row, because its three fingers cannot share sources with the two-finger units
keep_y = switch_y + 10.5
keep_first = ['a' if k % 4 in (0, 3) else 'b' for k in range(round(KEEP[0] / KEEP[2] / 2))]
keep_second = [{'a': 'b', 'b': 'a'}[unit] for unit in reversed(keep_first)]
keep_drains = {'a': 'src_out', 'b': 'src_dummy'}
diode_nets = ['ib_keep' if k % 2 == 0 else 'vddh' for k in range(round(KEEP_DIODE[0] / KEEP_DIODE[2]))]
keep_rows = [(keep_y, unit_nets(['d'] + keep_first, keep_drains, 'vddh') + diode_nets),
             (keep_y + 9.0, unit_nets(['d'] + keep_second + ['e'], keep_drains, 'vddh'))]
keep_edges = []
for row, (y, nets) in enumerate(keep_rows):
    x = -width_of(KEEP, len(nets) - 1) / 2
    columns, gates = mos('pmos', KEEP, nets, x, y)
    strap(columns, nets, y, {'src_out': KEEP_BANDS[0], 'src_dummy': KEEP_BANDS[1]})
    legs(columns, nets, 'vddh', y - 1.2, y)
    legs(columns, nets, 'ib_keep', y + KEEP[2] - 0.2, y + KEEP[2] + 0.3)
    bar(gates[2:] if row == 0 else gates[2:-2], y + KEEP[2] + 0.18)
    if row == 0:
        box(METAL[1], gates[-1][1] - 0.1, y + KEEP[2] + 0.22, columns[-1] + 0.08, y + KEEP[2] + 0.58)
    dummy(columns, gates, 0, 2, y - 0.62, y, reach=3)
    if row:
        dummy(columns, gates, len(gates) - 2, 2, y - 0.62, y, reach=3)
    box(METAL[2], columns[0], y + KEEP[2] + 0.22, STACK_LANE[1] + 6.5, y + KEEP[2] + 1.2)
    stack(2, 5, STACK_LANE[1] + 4.5, y + KEEP[2] + 0.22, STACK_LANE[1] + 6.5, y + KEEP[2] + 1.2)
    ntap(x, y - 2.0, -x, y - 1.0)
    vias(1, -x - 3.0, y - 1.95, -x - 0.25, y - 1.05)
    box(METAL[2], -x - 3.0, y - 1.95, VDDH_LANE[1], y - 1.05)
    stack(2, 6, VDDH_LANE[0], y - 2.5, VDDH_LANE[1], y - 0.8)
    keep_edges.append((x, -x))
keep_x = min(edge[0] for edge in keep_edges)
well(keep_x - 0.6, keep_y - 2.4, -keep_x + 0.6, keep_y + 9.0 + KEEP[2] + 0.4)
label(2, 'ib_keep', VDDH_LANE[0], keep_y + KEEP[2] + 0.22, VDDH_LANE[1], keep_y + KEEP[2] + 1.2)

# steering cascodes M12/M13 mirrored, a dummy finger at each end, M18 beside M12 with its own gate
cascode_y = keep_y + 19.5
cascode_fingers = round(CASCODE[0] / CASCODE[2]) + 2
cascode_width = width_of(CASCODE, cascode_fingers)
bias_fingers = round(BIAS_CASCODE[0] / BIAS_CASCODE[2])
bias_width = width_of(BIAS_CASCODE, bias_fingers)
bias_x = -1.82 - cascode_width - 4.0 - bias_width
for x, source, drain in ((-1.82 - cascode_width, 'src_out', 'out'), (1.82, 'src_dummy', 'dummy_load'),
                         (bias_x, 'ibias', 'out')):
    if source == 'ibias':
        nets = [source if k % 2 == 0 else drain for k in range(bias_fingers + 1)]
        size, width = BIAS_CASCODE, bias_width
    else:
        # each dummy repeats the column at its end, source or drain by the parity of the fingers
        nets = [source if k % 2 == 0 else drain for k in range(cascode_fingers - 1)]
        nets = [nets[0]] + nets + [nets[-1]]
        nets = nets if x < 0 else nets[::-1]
        size, width = CASCODE, cascode_width
    columns, gates = mos('pmosHV', size, nets, x, cascode_y)
    strap(columns, nets, cascode_y, {source: CASCODE_BANDS[0], drain: CASCODE_BANDS[1]})
    legs(columns, nets, source, cascode_y - 1.2, cascode_y)
    if source == 'ibias':
        bar(gates, cascode_y + size[2] + 0.18)
    else:
        bar(gates[1:-1], cascode_y + size[2] + 0.18)
        dummy(columns, gates, 0, 1, cascode_y - 0.62, cascode_y)
        dummy(columns, gates, len(gates) - 1, 1, cascode_y - 0.62, cascode_y)
    ntap(x, cascode_y - 2.0, x + width, cascode_y - 1.0)
    well(x - 0.7, cascode_y - 2.7, x + width + 0.7, cascode_y + size[2] + 3.0, thick=True)

    # a second tie above the gate bar keeps the top of long fingers within 20 um of a tap (LU.a)
    tie = ntap(x, cascode_y + size[2] + 1.3, x + width, cascode_y + size[2] + 2.3)
    if source == 'ibias':
        tie_x = x + width / 2
    else:
        tie_x = (x - SRC_X[-1]) / 2 if x < 0 else (x + width + SRC_X[-1]) / 2
    strips([tie_x], STRIP, cascode_y + CASCODE_BANDS[0][0], tie.top)
    taps([tie_x], STRIP, cascode_y + CASCODE_BANDS[0][0], cascode_y + CASCODE_BANDS[0][1])
    stack(1, 3, tie_x - STRIP / 2, tie.bottom, tie_x + STRIP / 2, tie.top)
source_band = [cascode_y + y for y in CASCODE_BANDS[0]]
drain_band = [cascode_y + y for y in CASCODE_BANDS[1]]
box(METAL[2], bias_x + 0.5, drain_band[0], -1.32 - cascode_width, drain_band[1])
box(METAL[2], -1.82 - cascode_width, cascode_y + CASCODE[2] + 0.22, STACK_LANE[1] + 2.5, cascode_y + CASCODE[2] + 1.0)
box(METAL[2], PORT_X, source_band[0], bias_x + 0.5, source_band[1])
label(2, 'ibias', PORT_X, source_band[0], PORT_X + 1.0, source_band[1])

# M18's gate on its own pin, from the bias DAC's replica
box(METAL[2], PORT_X, cascode_y + CASCODE[2] + 0.22, bias_x + bias_width, cascode_y + CASCODE[2] + 1.0)
label(2, 'vcb', PORT_X, cascode_y + CASCODE[2] + 0.22, PORT_X + 1.0, cascode_y + CASCODE[2] + 1.0)
label(2, 'ib_vcp', VDDH_LANE[0], cascode_y + CASCODE[2] + 0.22, VDDH_LANE[1], cascode_y + CASCODE[2] + 1.0)

# source straps from the switches through the keep-alive to the cascodes
for x in SRC_X:
    strips([-x], STRIP, switch_y + 0.25, source_band[1])
    taps([-x], STRIP, switch_y + 0.25, switch_y + 1.45)
    for y, _ in keep_rows:
        taps([-x], STRIP, y + KEEP_BANDS[0][0], y + KEEP_BANDS[0][1])
    taps([-x], STRIP, *source_band)
    strips([x], STRIP, switch_y + 3.55, source_band[1])
    taps([x], STRIP, switch_y + 3.55, switch_y + 4.75)
    for y, _ in keep_rows:
        taps([x], STRIP, y + KEEP_BANDS[1][0], y + KEEP_BANDS[1][1])
    taps([x], STRIP, *source_band)

# dummy load R6 as two halves turned upright between M13 and the vss lane, vss heads inside
dummy_half = (DUMMY_LOAD[0] / 2, DUMMY_LOAD[1])
outer_x = VSS_LANE[0] - 1.03
inner_x = outer_x - DUMMY_LOAD[1] - 1.86
inner = resistor(dummy_half, inner_x, cascode_y, 90)
outer = resistor(dummy_half, outer_x, cascode_y, 90)
box(METAL[1], inner[1][0], inner[1][1], outer[0][2], inner[1][3])
box(METAL[2], 1.32 + cascode_width, drain_band[0], outer[1][2], drain_band[1])
for head in (inner[0], outer[1]):
    vias(1, head[0], drain_band[0] + 0.1, head[2], drain_band[1] - 0.1)
vss_band = (cascode_y + 0.4 * CASCODE[2], cascode_y + 0.6 * CASCODE[2])
box(METAL[2], inner[1][0], vss_band[0], VSS_LANE[1], vss_band[1])
vias(1, inner[1][0], vss_band[0], outer[0][2], vss_band[1])
vias(1, VSS_LANE[0], vss_band[0], VSS_LANE[1], vss_band[1])

# feed-forward C2/C3, each over its cascode, top plates crossed through the middle
cap_y = cascode_y + CASCODE[2] + 2.5
for side in (-1, 1):
    plate = capacitor(FEED_FORWARD, -3.5 - FEED_FORWARD if side < 0 else 3.5, cap_y)
    xs = [side * offset for offset in SRC_X]
    strips(xs, STRIP, drain_band[0], cap_y + 1.0)
    taps(xs, STRIP, *drain_band)
    for x in xs:
        stack(3, 5, x - STRIP / 2, cap_y - 0.5, x + STRIP / 2, cap_y + 1.0)
    # C2 top plate (left) drops to gate_dummy above the switches, C3 (right) to gate_out below
    level = cap_y + (FEED_FORWARD - 6.0 if side < 0 else 4.0)
    edge = side * 0.4
    reach = (plate.right if side < 0 else plate.left) + side * 1.0
    box(METAL[6], edge, level, reach, level + 2.0)
    vias(5, edge, level, side * 2.0, level + 2.0)
    vias(4, edge, level, side * 2.0, level + 2.0)
    drop = (side * 1.6, side * 0.6)
    if side < 0:
        rail = (switch_y + SWITCH[2] + 0.22, switch_y + SWITCH[2] + 1.2)
    else:
        rail = (switch_y - 1.2, switch_y - 0.22)
    box(METAL[4], drop[0], rail[0], drop[1], level + 2.0)
    stack(2, 4, drop[0], rail[0], drop[1], rail[1])
label(2, 'out', bias_x + bias_width + 0.3, drain_band[0], bias_x + bias_width + 1.3, drain_band[1])
tag(2, 'dummy_load', 1.32 + cascode_width + 0.5, sum(drain_band) / 2)

# vcp decoupling C4 on top, bottom plate down the stack lane to ib_vcp
c4_y = cap_y + FEED_FORWARD + 2.0
capacitor(VCP_CAP, -VCP_CAP / 2, c4_y)
box(METAL[5], VCP_CAP / 2, c4_y + 2.0, STACK_LANE[1], c4_y + 6.0)
box(METAL[5], STACK_LANE[0], cascode_y + CASCODE[2] + 0.22, STACK_LANE[1], c4_y + 6.0)
stack(2, 5, STACK_LANE[0], cascode_y + CASCODE[2] + 0.22, STACK_LANE[1], cascode_y + CASCODE[2] + 1.0)

# pull-ups R8 to R11, vddh at their tops
pulls = [(-PULL_X[1] - PULL_UP[0], cascode_y + 2.0), (-PULL_X[0] - PULL_UP[0], keep_y + 1.3),
         (PULL_X[1], switch_y + 2.9), (PULL_X[0], keep_y + 4.6)]
level_pull = (RESISTOR_X + (SWING_REF[0] - PULL_UP[0]) / 2, load_top + 2.0)
bus_y = max(max(y for _, y in pulls + [level_pull]) + PULL_UP[1] + 2.0, c4_y + VCP_CAP + 1.5)
for x, y in pulls + [level_pull]:
    bottom, top_head = resistor(PULL_UP, x, y)
    if (x, y) != level_pull:
        vias(1, bottom[0], bottom[1], bottom[2], bottom[3])
    box(METAL[1], top_head[0], top_head[1], top_head[2], bus_y + 1.0)
    stack(1, 6, x + PULL_UP[0] / 2 - 0.85, bus_y + 0.2, x + PULL_UP[0] / 2 + 0.85, bus_y + 1.9)
box(METAL[2], -PULL_X[0] - PULL_UP[0], keep_y + KEEP_BANDS[0][0], keep_edges[0][0] + 0.5, keep_y + KEEP_BANDS[0][1])
box(METAL[2], keep_edges[0][1] - 0.5, keep_y + KEEP_BANDS[1][0], PULL_X[0] + PULL_UP[0], keep_y + KEEP_BANDS[1][1])
box(METAL[1], level_pull[0], slab[0], level_pull[0] + PULL_UP[0], level_pull[1])
box(METAL[6], COLUMN_X - 0.6, bus_y, VDDH_LANE[1], bus_y + 4.0)
box(METAL[6], -VCP_CAP / 2 + 0.5, c4_y + VCP_CAP - 5.0, VCP_CAP / 2 - 0.5, bus_y + 1.0)
label(6, 'vddh', -PULL_X[1] - 1.5, bus_y, -PULL_X[1] + 2.5, bus_y + 4.0)

# vddh lane
box(METAL[6], VDDH_LANE[0], pre_y + 0.5, VDDH_LANE[1], bus_y + 4.0)

# vss lanes, C1 bottom plate joins at the foot of the right one
box(METAL[1], -HALF, 0.0, -HALF + 1.8, max(pair_y + 7.22, bleed_top))
box(METAL[1], COLUMN_X - 0.6, 0.0, -HALF + 1.8, 1.0)
box(METAL[1], VSS_LANE[0], 0.0, VSS_LANE[1], vss_band[1])
label(1, 'vss', -HALF, 2.0, -HALF + 1.8, 4.0)

# vcn replica: M6/M7 common centroid, M8 and M9 below the vcn rail
mirror_y = pre_y + 3.0
nets = ['ib_vcn', 'vddh', 'vcn', 'vddh', 'ib_vcn']
columns, gates = mos('pmosHV', VCN_MIRROR, nets, REPLICA_X, mirror_y)
mirror_width = width_of(VCN_MIRROR, 4)
strap(columns, nets, mirror_y, {'vcn': (2.8, 4.7)})
legs(columns, nets, 'vddh', mirror_y - 1.2, mirror_y)
bar(gates, mirror_y + VCN_MIRROR[2] + 0.18)
for column in (columns[0], columns[-1]):
    box(METAL[1], column - 0.08, mirror_y + VCN_MIRROR[2] - 0.2, column + 0.08, mirror_y + VCN_MIRROR[2] + 0.58)
box(METAL[1], columns[0] - 0.08, mirror_y + VCN_MIRROR[2] + 0.22, columns[-1] + 0.08, mirror_y + VCN_MIRROR[2] + 0.58)
ntap(REPLICA_X, mirror_y - 2.0, REPLICA_X + mirror_width, mirror_y - 1.0)
well(REPLICA_X - 0.7, mirror_y - 2.7, REPLICA_X + mirror_width + 0.7, mirror_y + VCN_MIRROR[2] + 0.9, thick=True)
vias(1, REPLICA_X + 0.3, mirror_y - 1.95, REPLICA_X + 1.5, mirror_y - 1.05)
box(METAL[2], VDDH_LANE[0], mirror_y - 2.5, REPLICA_X + 1.5, mirror_y - 0.8)
stack(2, 6, VDDH_LANE[0], mirror_y - 2.5, VDDH_LANE[1], mirror_y - 0.8)
label(2, 'ib_vcn', columns[0], mirror_y + VCN_MIRROR[2] + 0.22, columns[0] + 1.0, mirror_y + VCN_MIRROR[2] + 0.58)
box(METAL[2], STACK_LANE[0], mirror_y + 2.8, columns[0], mirror_y + 4.7)
box(METAL[3], STACK_LANE[0], pre_y - 1.2, STACK_LANE[1], mirror_y + 4.7)
vias(2, STACK_LANE[0], mirror_y + 2.8, STACK_LANE[1], mirror_y + 4.7)

diode_y = pre_y - 5.0
columns, gates = mos('nmosHV', VCN_DIODE, ['vcn', 'vcn_low'], REPLICA_X, diode_y)
bar(gates, diode_y + VCN_DIODE[2] + 0.18)
box(METAL[1], columns[0] - 0.08, diode_y + VCN_DIODE[2] - 0.2, gates[0][0] + 0.1, diode_y + VCN_DIODE[2] + 0.58)
box(METAL[2], gates[0][0], diode_y + VCN_DIODE[2] + 0.22, gates[0][1], pre_y - 0.22)
box(TGO, REPLICA_X - 0.5, diode_y - 0.9, REPLICA_X + 1.63, diode_y + VCN_DIODE[2] + 0.9)
low_y = diode_y - VCN_LOW[2] - 2.0
low_columns, low_gates = mos('nmos', VCN_LOW, ['vss', 'vcn_low'], columns[1] - width_of(VCN_LOW, 1) + 0.15, low_y)
bar(low_gates, low_y + VCN_LOW[2] + 0.18, lift=False)
box(METAL[1], low_gates[0][0], low_y + VCN_LOW[2] + 0.22, columns[1] + 0.08, low_y + VCN_LOW[2] + 0.58)
box(METAL[1], columns[1] - 0.08, low_y + VCN_LOW[2] - 0.2, columns[1] + 0.08, diode_y)
box(METAL[1], low_columns[0] - 0.08, low_y - 1.0, low_columns[0] + 0.08, low_y)
box(METAL[1], VSS_LANE[0], low_y - 1.0, low_columns[0] + 0.08, low_y - 0.6)

# vcn decoupling C1, bottom plate on vss
capacitor(VCN_CAP, CAP_X, 0.6)
box(METAL[5], VSS_LANE[0], 0.0, CAP_X, 2.0)
stack(1, 5, VSS_LANE[0], 0.0, VSS_LANE[1], 2.0)
box(METAL[6], STACK_LANE[0], pre_y - 1.6, CAP_X + 1.0, pre_y + 0.4)
vias(5, STACK_LANE[0], pre_y - 1.6, STACK_LANE[1], pre_y + 0.4)
stack(2, 5, STACK_LANE[0], pre_y - 1.2, STACK_LANE[1], pre_y - 0.22)

# itail decoupling C5 and ib_keep decoupling C6
c5_y = 0.6 + VCN_CAP + 2.0
capacitor(TAIL_CAP, CAP_X, c5_y)
stack(2, 5, STACK_LANE[0], switch_y + 1.9, STACK_LANE[1], switch_y + 3.1)
box(METAL[5], STACK_LANE[0], switch_y + 1.9, CAP_X, switch_y + 3.1)
box(METAL[6], VDDH_LANE[0], c5_y + 20.0, CAP_X + 1.0, c5_y + 24.0)
c6_y = c5_y + TAIL_CAP + 2.0
capacitor(KEEP_CAP, CAP_X, c6_y)
keep_lane = (STACK_LANE[1] + 4.5, STACK_LANE[1] + 6.5)
box(METAL[5], keep_lane[0], keep_y + KEEP[2] + 0.22, keep_lane[1], max(c6_y + 3.0, keep_rows[-1][0] + KEEP[2] + 1.2))
box(METAL[5], keep_lane[0], c6_y, CAP_X, c6_y + 3.0)
box(METAL[6], VDDH_LANE[0], c6_y + 10.0, CAP_X + 1.0, c6_y + 14.0)

# vcp replica: M14 diode in its own well over R7
vcp_y = cascode_y + CASCODE[2] + 2.5
vcp_x = STACK_LANE[1] + 1.5
columns, gates = mos('pmosHV', VCP_DIODE, ['ib_vcp', 'vcp_top'], vcp_x, vcp_y)
bar(gates, vcp_y + VCP_DIODE[2] + 0.18, lift=False)
box(METAL[1], columns[0] - 0.08, cascode_y + CASCODE[2] + 0.3, columns[0] + 0.08, vcp_y + VCP_DIODE[2] + 0.58)
box(METAL[1], columns[0] - 0.08, vcp_y + VCP_DIODE[2] + 0.22, gates[0][0] + 0.1, vcp_y + VCP_DIODE[2] + 0.58)
vias(1, columns[0] - 0.25, cascode_y + CASCODE[2] + 0.3, columns[0] + 0.25, cascode_y + CASCODE[2] + 0.95)
metal = ntap(vcp_x + 2.4, vcp_y, vcp_x + 3.4, vcp_y + VCP_DIODE[2])
box(METAL[1], columns[1] - 0.08, vcp_y + 0.5, metal.left + 0.1, vcp_y + 1.2)
well(vcp_x - 0.7, vcp_y - 0.7, vcp_x + 4.1, vcp_y + VCP_DIODE[2] + 0.9, thick=True)
bottom, top_head = resistor(VCP_LOAD, vcp_x + 4.8, vcp_y + VCP_DIODE[2] + 1.5)
box(METAL[1], metal.left, metal.top - 0.2, metal.right, bottom[3])
box(METAL[1], metal.left, bottom[1], bottom[2], bottom[3])
vias(1, top_head[0], top_head[1], top_head[2], top_head[3])
box(METAL[2], VDDH_LANE[0], top_head[1], top_head[2], top_head[3])
stack(2, 6, VDDH_LANE[0], top_head[1] - 1.4, VDDH_LANE[1], top_head[3])

# swing reference R14 under the slab, its foot on the loop's swing_ref exit
ref_y = load_top + 0.3 - SWING_REF[1]
reference, _ = resistor(SWING_REF, RESISTOR_X, ref_y)

# swing loop: OTA M36 to M41, output device M42, swing sink M34/M35, C8 over them
swing = ota(OTA_X, 2.0, 'swing_mirror', 'swing_out', 'swing_tail', 'swing_tail_sink', 'swing_ref', 'replica_out', 25.5)
low, mirror_y = swing['low'], swing['mirror']
drive_x, drive_y = OTA_X + 16.0, mirror_y - SWING_DRIVE[2]
nets = ['vddh', 'tail_gate', 'vddh']
columns, gates = mos('pmosHV', SWING_DRIVE, nets, drive_x, drive_y)
strap(columns, nets, drive_y, {'tail_gate': (1.0, 4.5)})
legs(columns, nets, 'vddh', drive_y - 1.2, drive_y)
bar(gates, drive_y + SWING_DRIVE[2] + 0.18)
ntap(drive_x, drive_y - 2.0, drive_x + width_of(SWING_DRIVE, 2), drive_y - 1.0)
box(METAL[1], OTA_X + 14.0, drive_y - 1.9, drive_x + 0.5, drive_y - 1.1)
box(METAL[1], OTA_X + 14.0, drive_y - 1.9, OTA_X + 14.6, swing['vddh'][0])
well(drive_x - 0.7, drive_y - 2.7, drive_x + width_of(SWING_DRIVE, 2) + 0.7, mirror_y + 1.0, thick=True)
box(METAL[2], columns[-1], drive_y + 1.0, -HALF + 1.2, drive_y + 4.5)
vias(2, -HALF, drive_y + 2.8, -HALF + 1.2, drive_y + 4.5)
exit_right(OTA_X + 11.0, drive_x + width_of(SWING_DRIVE, 2), swing['swing_out'])
stack(2, 5, OTA_X + 13.2, swing['swing_out'][0], OTA_X + 14.4, swing['swing_out'][1])
tag(2, 'swing_out', OTA_X + 13.8, sum(swing['swing_out']) / 2)

sink_x = OTA_X + 20.5
nets = ['swing_sink', 'swing_ref']
columns, gates = mos('nmosHV', SWING_CASCODE, nets, sink_x, low)
strap(columns, nets, low, {'swing_sink': (0.25, 0.8)})
bar(gates, low - 0.62)
box(TGO, sink_x - 0.5, low - 1.0, sink_x + width_of(SWING_CASCODE, 1) + 0.5, low + SWING_CASCODE[2] + 0.52)
box(METAL[1], columns[1] - 0.08, low + SWING_CASCODE[2] - 0.2, columns[1] + 0.08, swing['swing_ref'][1])
vias(1, columns[1] - 0.2, swing['swing_ref'][0], columns[1] + 0.2, swing['swing_ref'][1])
right = columns[0]
sink_y = low + 4.22 - SWING_SINK[2] - 0.18 - 0.04
nets = ['swing_sink', 'vss']
columns, gates = mos('nmos', SWING_SINK, nets, OTA_X + 24.0, sink_y)
strap(columns, nets, sink_y, {'swing_sink': (low + 0.3 - sink_y, low + 2.0 - sink_y)})
legs(columns, nets, 'vss', 0.3, sink_y)
bar(gates, sink_y + SWING_SINK[2] + 0.18)
box(METAL[2], right, low + 0.3, columns[0], low + 0.8)

exit_right(OTA_X + 0.5, LANE_X['vcn'] + 0.4, swing['vcn'])
exit_right(OTA_X + 3.2, LANE_X['nbias'] + 0.4, swing['nbias'])
exit_right(OTA_X + 3.5, reference[2], swing['swing_ref'])
exit_right(OTA_X + 5.0, REPLICA_RISER + 0.3, swing['replica_out'])
tag(2, 'swing_ref', RISER_X[0] - 2.0, sum(swing['swing_ref']) / 2)
# the foot crosses the body of a long R14 on Metal2, and the tail_gate exit over a short one on Metal1
if reference[1] > swing['swing_ref'][1]:
    box(METAL[1], reference[0], swing['swing_ref'][0], reference[2], reference[3])
    vias(1, reference[0], swing['swing_ref'][0], reference[2], swing['swing_ref'][1])
else:
    vias(1, reference[0], reference[1], reference[2], reference[3])
    box(METAL[2], reference[0], reference[1], reference[2], swing['swing_ref'][1])
strips([REPLICA_RISER], 0.6, swing['replica_out'][0], replica_out[1])
taps([REPLICA_RISER], 0.6, *swing['replica_out'])
taps([REPLICA_RISER], 0.6, *replica_out)
swing_y = mirror_y + OTA_MIRROR[2] + 2.7
capacitor(SWING_CAP, COLUMN_X, swing_y)
box(METAL[5], OTA_X + 13.2, swing['swing_out'][0], OTA_X + 14.4, swing_y + 0.5)
box(METAL[6], OTA_X + 12.8, swing['vddh'][0], OTA_X + 14.6, swing_y + 2.0)

# off-level loop: OTA M24 to M29 with the zref sink M31/M32 beside it, C7 over them
level = ota(OTA_X, swing_y + SWING_CAP + 4.4, 'ota_mirror', 'pass_gate', 'ota_tail', 'ota_sink', 'load_top', 'zref', 25.5)
low = level['low']
zref_x = COLUMN_X + 1.0 + width_of(ZREF_SINK, 1)
nets = ['zref_sink', 'zref']
columns, gates = mos('nmosHV', ZREF_CASCODE, nets, zref_x, low)
bar(gates, low - 0.62)
box(TGO, zref_x - 0.5, low - 1.0, zref_x + width_of(ZREF_CASCODE, 1) + 0.5, low + ZREF_CASCODE[2] + 0.9)
box(METAL[1], columns[1] - 0.08, low + 0.2, columns[1] + 0.08, level['zref'][1])
vias(1, columns[1] - 0.2, level['zref'][0], columns[1] + 0.2, level['zref'][1])
zref_high, zref_low = columns[1], columns[0]
sink_y = low + 3.68
columns, gates = mos('nmos', ZREF_SINK, ['vss', 'zref_sink'], zref_low - 0.15 - ZREF_SINK[1] - 0.38, sink_y)
box(POLY, gates[0][0], sink_y + 0.3, gates[0][1], sink_y + 0.6)
bar(gates, sink_y + 0.5)
box(METAL[1], zref_low - 0.1, low + 0.2, zref_low + 0.1, sink_y + 0.28)
box(METAL[1], min(zref_low, columns[1]) - 0.1, sink_y - 0.3, max(zref_low, columns[1]) + 0.1, sink_y + 0.28)
tap_y = level['low'] - 3.7
box(METAL[1], columns[0] - 0.1, tap_y + 0.3, columns[0] + 0.1, sink_y + 0.1)
ptap(COLUMN_X, OTA_X - 1.5, tap_y)

exit_right(zref_x, LANE_X['vcn'] + 0.4, level['vcn'])
exit_right(columns[0] - 0.3, LANE_X['nbias'] + 0.4, level['nbias'])
exit_right(OTA_X + 3.5, LEVEL_LANE[1], level['load_top'])
stack(2, 4, LEVEL_LANE[0], level['load_top'][0], LEVEL_LANE[1], level['load_top'][1])
exit_right(zref_high - 0.3, RISER_X[1] + 0.3, level['zref'])
exit_right(OTA_X + 11.0, RISER_X[0] + 0.3, level['pass_gate'])
strips([RISER_X[1]], 0.6, switch_y + 3.55, level['zref'][1])
taps([RISER_X[1]], 0.6, switch_y + 3.55, switch_y + 4.75)
taps([RISER_X[1]], 0.6, *level['zref'])
box(METAL[1], COLUMN_X, tap_y + 0.1, LANE_X['vss'] + 0.4, tap_y + 0.52)
stack(1, 3, LANE_X['vss'] - 0.4, tap_y + 0.1, LANE_X['vss'] + 0.4, tap_y + 0.52)
level_y = level['mirror'] + OTA_MIRROR[2] + 2.9
capacitor(LEVEL_CAP, COLUMN_X, level_y)
box(METAL[4], LEVEL_LANE[0], slab[0], LEVEL_LANE[1], level_y + 1.0)
vias(4, LEVEL_LANE[0], level_y - 0.4, LEVEL_LANE[1], level_y + 1.0)
box(METAL[6], OTA_X + 11.0, swing_y + SWING_CAP - 3.0, OTA_X + 15.0, level_y + 3.0)
box(METAL[6], COLUMN_X + 10.0, level_y + LEVEL_CAP - 5.0, COLUMN_X + 30.0, bus_y + 1.0)

# pass_gate bleed M43 above C7, gate on the vddh strap
bleed_x, bleed_y = COLUMN_X + 1.0, level_y + LEVEL_CAP + 3.2
nets = ['vss', 'pass_gate']
columns, gates = mos('nmosHV', PASS_BLEED, nets, bleed_x, bleed_y)
bar(gates, bleed_y + PASS_BLEED[2] + 0.18)
box(TGO, bleed_x - 0.5, bleed_y - 0.9, bleed_x + width_of(PASS_BLEED, 1) + 0.5, bleed_y + PASS_BLEED[2] + 1.0)
stack(2, 6, COLUMN_X + 11.0, bleed_y + PASS_BLEED[2] + 0.22, COLUMN_X + 12.8, bleed_y + PASS_BLEED[2] + 2.1)
ptap(COLUMN_X, bleed_x + width_of(PASS_BLEED, 1) + 1.0, bleed_y - 1.9)
legs(columns, nets, 'vss', bleed_y - 1.6, bleed_y)
box(METAL[1], COLUMN_X, bleed_y - 1.8, LANE_X['vss'] + 0.4, bleed_y - 1.38)
stack(1, 3, LANE_X['vss'] - 0.4, bleed_y - 1.8, LANE_X['vss'] + 0.4, bleed_y - 1.38)
box(METAL[1], columns[1] - 0.08, bleed_y - 0.3, columns[1] + 0.7, bleed_y + 0.4)
vias(1, columns[1] + 0.1, bleed_y - 0.3, columns[1] + 0.7, bleed_y + 0.4)
box(METAL[2], columns[1] + 0.1, bleed_y - 0.3, RISER_X[0] + 0.3, bleed_y + 0.4)
strips([RISER_X[0]], 0.6, pass_rail[0], bleed_y + 0.4)
taps([RISER_X[0]], 0.6, *pass_rail)
taps([RISER_X[0]], 0.6, *level['pass_gate'])
taps([RISER_X[0]], 0.6, bleed_y - 0.3, bleed_y + 0.4)

# loop lanes: vcn and nbias to both loops, vss from the bottom strip
strips([LANE_X['vcn']], 0.8, swing['vcn'][0], level['vcn'][1])
taps([LANE_X['vcn']], 0.8, *swing['vcn'])
taps([LANE_X['vcn']], 0.8, *level['vcn'])
strips([LANE_X['nbias']], 0.8, 0.0, level['nbias'][1])
taps([LANE_X['nbias']], 0.8, *swing['nbias'])
taps([LANE_X['nbias']], 0.8, *level['nbias'])
label(3, 'nbias', LANE_X['nbias'] - 0.4, 0.0, LANE_X['nbias'] + 0.4, 1.0)
strips([LANE_X['vss']], 0.8, 0.0, bleed_y - 1.38)
stack(1, 3, LANE_X['vss'] - 0.4, 0.0, LANE_X['vss'] + 0.4, 1.0)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print('output_driver %.2f x %.2f um' % (top.dbbox().width(), top.dbbox().height()))
