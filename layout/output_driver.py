import os
import pya

# transistors, um: width, length, finger
PAIR = (240.0, 0.13, 5.0)           # M3 M4
TAIL = (2000.0, 0.5, 10.0)          # M5
PRE_CASCODE = (200.0, 0.45, 10.0)   # M1 M2
SWITCH = (160.0, 0.13, 5.0)         # M10 M11
CASCODE = (250.0, 0.4, 10.0)        # M12 M13
BIAS_CASCODE = (100.0, 0.4, 10.0)   # M18
KEEP = (170.0, 0.5, 5.0)            # M16 M17
KEEP_DIODE = (10.0, 0.5, 5.0)       # M15
VCN_MIRROR = (10.0, 1.0, 5.0)       # M6 M7
VCN_DIODE = (1.5, 0.45, 1.5)        # M8
VCN_LOW = (4.0, 0.13, 4.0)          # M9
VCP_DIODE = (4.5, 0.4, 4.5)         # M14

# rppd, um: width, length
SHARED_LOAD = (60.0, 5.19)          # R1
LOAD = (40.0, 5.23)                 # R2 R3
BLEED = (2.0, 15.0)                 # R4 R5
DUMMY_LOAD = (40.0, 5.88)           # R6
VCP_LOAD = (2.0, 31.1)              # R7
PULL_UP = (0.5, 96.0)               # R8 to R11

# cap_cmim sides, um
FEED_FORWARD = 20.0                 # C2 C3
VCN_CAP = 57.7                      # C1
VCP_CAP = 57.7                      # C4
TAIL_CAP = 45.0                     # C5
KEEP_CAP = 30.0                     # C6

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


# lanes, um
HALF = width_of(TAIL, round(TAIL[0] / TAIL[2] / TAIL_ROWS)) / 2 + 3.0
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

# tail M5
tail_fingers = round(TAIL[0] / TAIL[2] / TAIL_ROWS)
tail_nets = ['vss' if k % 2 == 0 else 'ptail' for k in range(tail_fingers + 1)]
tail_x = -width_of(TAIL, tail_fingers) / 2
tail_y = [1.3 + 13.0 * r for r in range(TAIL_ROWS)]
for y in tail_y:
    ptap(-HALF, HALF, y - 1.3)
    columns, gates = mos('nmos', TAIL, tail_nets, tail_x, y)
    strap(columns, tail_nets, y, {'ptail': (0.8, 9.6)})
    legs(columns, tail_nets, 'vss', y - 1.0, y)
    bar(gates, y + TAIL[2] + 0.18)
    box(METAL[2], -HALF, y + TAIL[2] + 0.22, columns[-1], y + TAIL[2] + 1.0)
    vias(2, -HALF, y + TAIL[2] + 0.22, -HALF + 1.2, y + TAIL[2] + 1.0)
box(METAL[3], -HALF, tail_y[0] + TAIL[2] + 0.22, -HALF + 1.2, tail_y[-1] + TAIL[2] + 1.0)
box(METAL[3], PORT_X, tail_y[-1] + TAIL[2] + 0.22, -HALF + 1.2, tail_y[-1] + TAIL[2] + 1.0)
label(3, 'nbias', PORT_X, tail_y[-1] + TAIL[2] + 0.22, PORT_X + 1.0, tail_y[-1] + TAIL[2] + 1.0)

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
dummy(columns, gates, len(gates) - 2, 2, pair_y + PAIR[2] + 0.18, pair_y + PAIR[2])
box(METAL[2], PORT_X, pair_y - 1.2, columns[-1], pair_y - 0.22)
box(METAL[2], PORT_X, pair_y + PAIR[2] + 0.22, columns[-1], pair_y + PAIR[2] + 1.2)
label(2, 'dp', PORT_X, pair_y - 1.2, PORT_X + 1.0, pair_y - 0.22)
label(2, 'dn', PORT_X, pair_y + PAIR[2] + 0.22, PORT_X + 1.0, pair_y + PAIR[2] + 1.2)

strips(PTAIL_X, STRIP, tail_y[0] + 0.8, pair_y + 3.1)
for y in tail_y:
    taps(PTAIL_X, STRIP, y + 0.8, y + 9.6)
taps(PTAIL_X, STRIP, pair_y + 1.9, pair_y + 3.1)

# bleeds R4/R5 on the outer bands
ground, drain = resistor(BLEED, pair_x - 2.0, pair_y, 90)
box(METAL[2], drain[0], pair_y + 0.25, pair_x + 0.5, pair_y + 1.45)
vias(1, drain[0], pair_y + 0.3, drain[2], pair_y + 1.4)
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
box(METAL[2], -2.5 - pre_width, pre_y - 1.2, STACK_LANE[1] + 2.5, pre_y - 0.22)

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
shared_y = load_y + LOAD[1] + 2.0
box(METAL[1], -2 * half - 1.48, load_y + LOAD[1] + 0.13, 2 * half + 1.48, shared_y - 0.13)
resistor(SHARED_LOAD, -SHARED_LOAD[0] / 2, shared_y)
vddh_rail = (shared_y + SHARED_LOAD[1] + 0.13, shared_y + SHARED_LOAD[1] + 1.0)
vias(1, -SHARED_LOAD[0] / 2 + 0.02, vddh_rail[0], SHARED_LOAD[0] / 2 - 0.02, vddh_rail[0] + 0.3)
box(METAL[2], -SHARED_LOAD[0] / 2, vddh_rail[0], VDDH_LANE[1], vddh_rail[1])
box(METAL[2], SHARED_LOAD[0] / 2 + 0.5, vddh_rail[0], VDDH_LANE[1], vddh_rail[0] + 1.7)

# switches M10/M11 in a shared itail well, a = M10, b = M11
switch_y = vddh_rail[1] + 3.5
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
metal = ntap(switch_x - 2.2, switch_y - 2.8, -switch_x + 2.2, switch_y - 1.8)
for x in (metal.left, metal.right - 1.0):
    box(METAL[1], x, metal.bottom, x + 1.0, switch_y + 3.1)
    vias(1, x, switch_y + 1.9, x + 1.0, switch_y + 3.1)
well(switch_x - 2.6, switch_y - 3.2, -switch_x + 2.6, switch_y + SWITCH[2] + 0.4)
box(METAL[2], switch_x - 2.2, switch_y + 1.9, STACK_LANE[1], switch_y + 3.1)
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

# keep-alive M16/M17 around the M15 diode, a = M16, b = M17, m = M15
keep_y = switch_y + 10.5
keep_half = ['a' if k % 4 in (0, 3) else 'b' for k in range(round(KEEP[0] / KEEP[2] / 2))]
keep_units = ['d'] + keep_half + ['m'] * round(KEEP_DIODE[0] / KEEP_DIODE[2] / 2)
keep_units += [{'a': 'b', 'b': 'a'}[unit] for unit in reversed(keep_half)] + ['e']
keep_nets = unit_nets(keep_units, {'a': 'src_out', 'b': 'src_dummy', 'm': 'ib_keep'}, 'vddh')
keep_x = -width_of(KEEP, len(keep_nets) - 1) / 2
columns, gates = mos('pmos', KEEP, keep_nets, keep_x, keep_y)
strap(columns, keep_nets, keep_y, {'src_out': KEEP_BANDS[0], 'src_dummy': KEEP_BANDS[1]})
legs(columns, keep_nets, 'vddh', keep_y - 1.2, keep_y)
legs(columns, keep_nets, 'ib_keep', keep_y + KEEP[2] - 0.2, keep_y + KEEP[2] + 0.3)
bar(gates[2:-2], keep_y + KEEP[2] + 0.18)
dummy(columns, gates, 0, 2, keep_y - 0.62, keep_y, reach=3)
dummy(columns, gates, len(gates) - 2, 2, keep_y - 0.62, keep_y, reach=3)
box(METAL[2], columns[0], keep_y + KEEP[2] + 0.22, STACK_LANE[1] + 6.5, keep_y + KEEP[2] + 1.2)
ntap(keep_x, keep_y - 2.0, -keep_x, keep_y - 1.0)
well(keep_x - 0.6, keep_y - 2.4, -keep_x + 0.6, keep_y + KEEP[2] + 0.4)
vias(1, -keep_x - 3.0, keep_y - 1.95, -keep_x - 0.25, keep_y - 1.05)
box(METAL[2], -keep_x - 3.0, keep_y - 1.95, VDDH_LANE[1], keep_y - 1.05)
label(2, 'ib_keep', VDDH_LANE[0], keep_y + KEEP[2] + 0.22, VDDH_LANE[1], keep_y + KEEP[2] + 1.2)

# steering cascodes M12/M13 mirrored, a dummy finger at each end, M18 beside M12
cascode_y = keep_y + 10.5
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
box(METAL[2], bias_x, cascode_y + CASCODE[2] + 0.22, STACK_LANE[1] + 2.5, cascode_y + CASCODE[2] + 1.0)
box(METAL[2], PORT_X, source_band[0], bias_x + 0.5, source_band[1])
label(2, 'ibias', PORT_X, source_band[0], PORT_X + 1.0, source_band[1])
label(2, 'ib_vcp', VDDH_LANE[0], cascode_y + CASCODE[2] + 0.22, VDDH_LANE[1], cascode_y + CASCODE[2] + 1.0)

# source straps from the switches through the keep-alive to the cascodes
for x in SRC_X:
    strips([-x], STRIP, switch_y + 0.25, source_band[1])
    taps([-x], STRIP, switch_y + 0.25, switch_y + 1.45)
    taps([-x], STRIP, keep_y + KEEP_BANDS[0][0], keep_y + KEEP_BANDS[0][1])
    taps([-x], STRIP, *source_band)
    strips([x], STRIP, switch_y + 3.55, source_band[1])
    taps([x], STRIP, switch_y + 3.55, switch_y + 4.75)
    taps([x], STRIP, keep_y + KEEP_BANDS[1][0], keep_y + KEEP_BANDS[1][1])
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

# vcp decoupling C4 on top, bottom plate down the stack lane to ib_vcp
c4_y = cap_y + FEED_FORWARD + 2.0
capacitor(VCP_CAP, -VCP_CAP / 2, c4_y)
box(METAL[5], VCP_CAP / 2, c4_y + 2.0, STACK_LANE[1], c4_y + 6.0)
box(METAL[5], STACK_LANE[0], cascode_y + CASCODE[2] + 0.22, STACK_LANE[1], c4_y + 6.0)
stack(2, 5, STACK_LANE[0], cascode_y + CASCODE[2] + 0.22, STACK_LANE[1], cascode_y + CASCODE[2] + 1.0)

# pull-ups R8 to R11, vddh at their tops
pulls = [(-PULL_X[1] - PULL_UP[0], cascode_y + 2.0), (-PULL_X[0] - PULL_UP[0], keep_y + 1.3),
         (PULL_X[1], switch_y + 2.9), (PULL_X[0], keep_y + 4.6)]
bus_y = max(max(y for _, y in pulls) + PULL_UP[1] + 2.0, c4_y + VCP_CAP + 1.5)
for x, y in pulls:
    bottom, top_head = resistor(PULL_UP, x, y)
    vias(1, bottom[0], bottom[1], bottom[2], bottom[3])
    box(METAL[1], top_head[0], top_head[1], top_head[2], bus_y + 1.0)
    stack(1, 6, x + PULL_UP[0] / 2 - 0.85, bus_y + 0.2, x + PULL_UP[0] / 2 + 0.85, bus_y + 1.9)
box(METAL[2], -PULL_X[0] - PULL_UP[0], keep_y + KEEP_BANDS[0][0], keep_x + 0.5, keep_y + KEEP_BANDS[0][1])
box(METAL[2], -keep_x - 0.5, keep_y + KEEP_BANDS[1][0], PULL_X[0] + PULL_UP[0], keep_y + KEEP_BANDS[1][1])
box(METAL[6], -PULL_X[1] - 1.5, bus_y, VDDH_LANE[1], bus_y + 4.0)
box(METAL[6], -VCP_CAP / 2 + 0.5, c4_y + VCP_CAP - 5.0, VCP_CAP / 2 - 0.5, bus_y + 1.0)
label(6, 'vddh', -PULL_X[1] - 1.5, bus_y, -PULL_X[1] + 2.5, bus_y + 4.0)

# vddh lane
box(METAL[6], VDDH_LANE[0], pre_y + 0.5, VDDH_LANE[1], bus_y + 4.0)
stack(2, 6, VDDH_LANE[0], vddh_rail[0], VDDH_LANE[1], vddh_rail[0] + 1.7)
stack(2, 6, VDDH_LANE[0], keep_y - 2.5, VDDH_LANE[1], keep_y - 0.8)

# vss lanes, C1 bottom plate joins at the foot of the right one
box(METAL[1], -HALF, 0.0, -HALF + 1.8, pair_y + 7.22)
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
stack(2, 5, keep_lane[0], keep_y + KEEP[2] + 0.22, keep_lane[1], keep_y + KEEP[2] + 1.2)
box(METAL[5], keep_lane[0], keep_y + KEEP[2] + 0.22, keep_lane[1], c6_y + 3.0)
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

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print('output_driver %.2f x %.2f um' % (top.dbbox().width(), top.dbbox().height()))
