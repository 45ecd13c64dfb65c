# unit sources, common centroid, 23 x 3 cells (row 2 on top), d = dummy,
# n = a finger of the unit diode XM7
#
#   d d d d d d d d d d d d d d d d d d d d d d d d d
#   d 4 5 3 5 4 5 1 5 4 5 3 n 5 4 5 2 5 4 5 3 5 4 5 d
#   d d 5 2 5 4 5 3 5 4 5 n 0 n 5 4 5 3 5 4 5 2 5 d d
#   d 5 4 5 3 5 4 5 2 5 4 5 n 3 5 4 5 1 5 4 5 3 5 4 d
#   d d d d d d d d d d d d d d d d d d d d d d d d d
#
# the map is point symmetric about bit 0, so every bit's centroid and the
# diode's are the centre. the free cells of the lower half, counted from the
# bottom left, take bit 5 minus the trailing zeros of their count, and the
# cell opposite the centre takes the same bit.

import math
import os
import pya

DIODE_COUNT = 4
MIRROR_COUNT = 32
OUT_W = 100.0
OUT_NG = 20
OUT_L = 1.0
OUT_PER_ROW = 5

COLS, ROWS = 23, 3
OUTPUT = os.environ.get('MOD_DAC_GDS', 'build/gds/mod_dac.gds')

layout = pya.Layout()
layout.technology_name = 'sg13g2'
layout.dbu = 0.001
top = layout.create_cell('mod_dac')

POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
NWELL = layout.layer(31, 0)
TGO = layout.layer(44, 0)
METAL = {1: layout.layer(8, 0), 2: layout.layer(10, 0), 3: layout.layer(30, 0), 4: layout.layer(50, 0),
         5: layout.layer(67, 0), 6: layout.layer(126, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25)}
VIA = {1: layout.layer(19, 0), 2: layout.layer(29, 0), 3: layout.layer(49, 0), 4: layout.layer(66, 0),
       5: layout.layer(125, 0)}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, x2, y1, y2 = snap(min(x1, x2)), snap(max(x1, x2)), snap(min(y1, y2)), snap(max(y1, y2))
    top.shapes(layer).insert(pya.DBox(x1, y1, x2, y2))


def place(name, params, x, y):
    cell = layout.create_cell(name, 'SG13_dev', params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(snap(x), snap(y)))))
    return cell


def shapes_of(cell, layer):
    found = []
    for item in cell.begin_shapes_rec(layer):
        found.append(item.shape().dbox.transformed(item.dtrans()))
    return found


def columns(cell):
    # source and drain strips of a PCell, left to right
    boxes = shapes_of(cell, METAL[1])
    tall = max(b.height() for b in boxes)
    return sorted({round(b.center().x, 3) for b in boxes if b.height() > 0.9 * tall})


def gates(cell):
    return sorted({(round(b.left, 3), round(b.right, 3)) for b in shapes_of(cell, POLY)})


def vias(level, x1, y1, x2, y2):
    # via array filling a box, both metals drawn over it (level 5 is TopVia1)
    size, pitch, edge = (0.42, 0.84, 0.42) if level == 5 else (0.19, 0.48, 0.06)
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    box(METAL[level], x1, y1, x2, y2)
    box(METAL[level + 1], x1, y1, x2, y2)
    nx = max(1, int((x2 - x1 - 2 * edge - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - 2 * edge - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2
    y0 = (y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2
    for i in range(nx):
        for j in range(ny):
            box(VIA[level], x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def via(level, x, y, half=0.155):
    vias(level, x - half, y - half, x + half, y + half)


def poly_contact(x, y):
    box(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(METAL[1], x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def label(level, name, x1, y1, x2, y2):
    box(layout.layer(*PIN[level]), x1, y1, x2, y2)
    top.shapes(layout.layer(*TEXT[level])).insert(pya.DText(name, pya.DTrans(pya.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))))


def bit_map():
    # bit number of a unit, 'n' for a diode finger, absent for a spare
    count = COLS * ROWS
    centre = count // 2
    bits = {centre: 0, COLS: None, count - 1 - COLS: None}
    for n in (centre - 1, centre + 1, centre - COLS, centre + COLS):
        bits[n] = 'n'
    free = [n for n in range(centre) if n not in bits]
    for k, n in enumerate(free):
        p, bit = k + 1, 5
        while p % 2 == 0:
            p, bit = p // 2, bit - 1
        bits[n] = bits[count - 1 - n] = bit
    return {(n % COLS, n // COLS): bit for n, bit in bits.items() if bit is not None}


def output_map(rows):
    # diode (a) and mirror (b) units on a point-symmetric grid, spares are dummies (d)
    total = rows * OUT_PER_ROW
    counts = {'a': DIODE_COUNT, 'b': MIRROR_COUNT, 'd': total - DIODE_COUNT - MIRROR_COUNT}
    singles = [kind for kind in 'dab' if counts[kind] % 2]
    pairs = [(n, total - 1 - n) for n in range(total // 2)]
    kinds = {}
    if total % 2:
        kinds[total // 2] = singles.pop(0)
    if singles:
        # odd counts with no centre left: the innermost pair holds one of each
        low, high = pairs.pop()
        kinds[low], kinds[high] = singles
    for low, high in pairs[:counts['d'] // 2]:
        kinds[low] = kinds[high] = 'd'
    free = pairs[counts['d'] // 2:]
    wanted = counts['a'] // 2
    chosen = {round((k + 0.5) * len(free) / wanted - 0.5) for k in range(wanted)}
    for index, (low, high) in enumerate(free):
        kinds[low] = kinds[high] = 'a' if index in chosen else 'b'
    return {(n % OUT_PER_ROW, n // OUT_PER_ROW): kind for n, kind in kinds.items()}


# unit tile geometry, from the bottom of the source activ
TILE_PITCH = 2.4
TRACK = 0.6
# gate tracks and spines leave room for a vss shield between neighbours: a gate held at vdd through its pin
# resistor is otherwise lifted past the lv limit when the bit beside it is written high
GATE_PITCH = 1.0
GATE_TRACK0 = 6.1
TAP_TRACK0 = -1.07
SUM_TRACK = (-5.4, -4.5)
PTAP_Y = -6.5
ROW_PITCH = 18.3
ARRAY_X0 = 0.5


def tile(x, y, bit):
    place('nmos', {'w': '5u', 'l': '0.5u', 'ng': '1'}, x, y)
    place('nmos', {'w': '5u', 'l': '0.13u', 'ng': '1'}, x + 0.88, y)
    box(POLY, x + 0.34, y - 0.62, x + 0.84, y)
    poly_contact(x + 0.59, y - 0.47)
    box(POLY, x + 1.22, y + 5.0, x + 1.35, y + 5.3)
    poly_contact(x + 1.285, y + 5.45)
    box(METAL[1], x + 0.05, y + PTAP_Y + 0.3, x + 0.23, y + 0.2)

    if bit is None or bit == 'n':
        # dummy: every terminal on vss. diode finger: drain on its gate, the
        # switch beside it shorted on nunit
        box(METAL[1], x + (0.05 if bit is None else 0.46), y - 0.62, x + 1.67, y + 0.2)
        box(METAL[1], x + 1.155, y + 5.32, x + 1.62, y + 5.58)
        box(METAL[1], x + 1.46, y + 4.8, x + 1.62, y + 5.58)
        if bit == 'n':
            via(1, x + 0.59, y - 0.47)
        return

    via(1, x + 0.59, y - 0.47)
    tap_y = y + TAP_TRACK0 - TRACK * bit
    box(METAL[1], x + 0.95, tap_y - 0.155, x + 1.17, y + 0.2)
    via(1, x + 1.06, tap_y)
    box(METAL[1], x + 1.41, y + SUM_TRACK[0] + 0.2, x + 1.67, y + 0.2)
    vias(1, x + 1.41, y + SUM_TRACK[0] + 0.2, x + 1.67, y + SUM_TRACK[1] - 0.2)
    gate_y = y + GATE_TRACK0 + GATE_PITCH * bit
    box(METAL[1], x + 1.155, y + 5.32, x + 1.415, gate_y + 0.155)
    via(1, x + 1.285, gate_y)


bits = bit_map()
rows_y = [PTAP_Y * -1 + r * ROW_PITCH for r in range(ROWS + 2)]
array_right = ARRAY_X0 + (COLS + 1) * TILE_PITCH + 1.69
tap_spine = [-0.9 - 0.7 * k for k in range(6)]
vss_bar = (-6.2, -5.2)
sum_spine = (array_right + 1.0, array_right + 4.0)
nunit_spine = sum_spine[1] + 0.6
gate_spine = [nunit_spine + 0.9 + GATE_PITCH * k for k in range(6)]

for r, y in enumerate(rows_y):
    live = 0 < r <= ROWS
    for c in range(COLS + 2):
        inside = live and 0 < c <= COLS
        tile(ARRAY_X0 + c * TILE_PITCH, y, bits.get((c - 1, r - 1)) if inside else None)
    place('ptap1', {'w': '%gu' % (array_right + 1.0 - vss_bar[0] - 0.3), 'l': '0.62u'}, vss_bar[0] + 0.3, y + PTAP_Y)
    if not live:
        continue

    # row tracks: nunit, taps and sum below, gates above
    box(METAL[2], ARRAY_X0, y - 0.6, nunit_spine + 0.15, y - 0.34)
    via(2, nunit_spine, y - 0.47)
    for k in range(6):
        tap_y = y + TAP_TRACK0 - TRACK * k
        box(METAL[2], tap_spine[k] - 0.15, tap_y - 0.13, array_right, tap_y + 0.13)
        via(2, tap_spine[k], tap_y)
        gate_y = y + GATE_TRACK0 + GATE_PITCH * k
        box(METAL[2], ARRAY_X0, gate_y - 0.13, gate_spine[k] + 0.15, gate_y + 0.13)
        via(2, gate_spine[k], gate_y)

    # gate shields, down to the vss bar on the left
    for k in range(5):
        shield_y = y + GATE_TRACK0 + GATE_PITCH * (k + 0.5)
        box(METAL[2], vss_bar[0] + 0.1, shield_y - 0.1, gate_spine[k] + 0.5, shield_y + 0.1)
        vias(1, vss_bar[0] + 0.1, shield_y - 0.155, vss_bar[1] - 0.1, shield_y + 0.155)
    box(METAL[2], ARRAY_X0, y + SUM_TRACK[0], sum_spine[1], y + SUM_TRACK[1])
    vias(2, sum_spine[0], y + SUM_TRACK[0], sum_spine[1], y + SUM_TRACK[1])

array_top = rows_y[-1] + 5.6
live_low = rows_y[1] + TAP_TRACK0 - TRACK * 5 - 0.15
for k in range(6):
    box(METAL[3], tap_spine[k] - 0.15, live_low, tap_spine[k] + 0.15, rows_y[ROWS] + TAP_TRACK0 + 0.15)

# rppd dividers, gate node between them
RESISTOR_X0 = gate_spine[-1] + 2.5
RESISTOR_PITCH = 2.0
RESISTOR_Y0 = 1.0
JOG0 = RESISTOR_Y0 + 74.0
TOP_RESISTOR_Y0 = JOG0 + TRACK * 5 + 0.8
for k in range(6):
    x = RESISTOR_X0 + k * RESISTOR_PITCH
    place('rppd', {'w': '0.5u', 'l': '73.7u', 'b': '0'}, x, RESISTOR_Y0)
    place('rppd', {'w': '0.5u', 'l': '3.6u', 'b': '0'}, x, TOP_RESISTOR_Y0)
    box(METAL[1], x + 0.02, RESISTOR_Y0 - 0.9, x + 0.48, RESISTOR_Y0 - 0.13)
    box(METAL[1], x + 0.02, RESISTOR_Y0 + 73.83, x + 0.48, TOP_RESISTOR_Y0 - 0.13)
    jog = JOG0 + TRACK * k
    via(1, x + 0.25, jog)
    box(METAL[2], gate_spine[k] - 0.15, jog - 0.13, x + 0.25, jog + 0.13)
    via(2, gate_spine[k], jog)
    box(METAL[3], gate_spine[k] - 0.15, rows_y[1] + GATE_TRACK0 - 0.15, gate_spine[k] + 0.15, jog + 0.15)
    if k < 5:
        # spine shield, down to the bottom vss bar
        shield_x = gate_spine[k] + GATE_PITCH / 2
        box(METAL[3], shield_x - 0.1, RESISTOR_Y0 - 0.85, shield_x + 0.1, jog + 0.3)
        for level in (1, 2):
            vias(level, shield_x - 0.2, RESISTOR_Y0 - 0.85, shield_x + 0.2, RESISTOR_Y0 - 0.45)
    pin_y = TOP_RESISTOR_Y0 + 3.73
    via(1, x + 0.25, pin_y + 0.15)
    box(METAL[2], x + 0.095, pin_y, x + 0.405, pin_y + 1.2)
    label(2, 'mod%d' % k, x + 0.095, pin_y + 0.6, x + 0.405, pin_y + 1.2)
resistor_right = RESISTOR_X0 + 5 * RESISTOR_PITCH + 0.5
bottom_bar = (RESISTOR_Y0 - 0.9, RESISTOR_Y0 - 0.4)

# unit reference above the array: XM6, XM12, the hv pmos pair and XM11 in one row,
# XM11 under cascode fingers 52 to 57, so that its gates run straight into the cascode gate bar
ref_y = array_top + 3.4
ref_right = array_right - 3.0
HV_WIDTH = 5.28
xm11_x = ARRAY_X0 + 52 * 0.83
pair_x = xm11_x - 13.0
xm12_x = pair_x - 7.0
xm6_x = xm12_x - 2.0
cascode_y = ref_y + 11.6
place('ptap1', {'w': '%gu' % (ref_right - vss_bar[0] - 0.3), 'l': '0.62u'}, vss_bar[0] + 0.3, array_top + 0.8)

place('nmos', {'w': '5u', 'l': '0.5u', 'ng': '1'}, xm6_x, ref_y)
box(POLY, xm6_x + 0.34, ref_y - 0.62, xm6_x + 0.84, ref_y)
poly_contact(xm6_x + 0.59, ref_y - 0.47)
via(1, xm6_x + 0.59, ref_y - 0.47)
box(METAL[2], xm6_x - 2.0, ref_y - 0.6, xm6_x + 0.59, ref_y - 0.34)
label(2, 'nbias', xm6_x - 2.0, ref_y - 0.6, xm6_x - 1.0, ref_y - 0.34)
box(METAL[1], xm6_x + 0.05, array_top + 1.0, xm6_x + 0.23, ref_y + 0.2)
vias(1, xm6_x + 0.9, ref_y + 1.2, xm6_x + 1.16, ref_y + 2.6)


def hv_nmos(x):
    cell = place('nmosHV', {'w': '60u', 'l': '0.45u', 'ng': '6'}, x, ref_y)
    return [x + c for c in columns(cell)], [(x + a, x + b) for a, b in gates(cell)]


# XM12, pcopy_low on the sources and pcopy on the drains
xm12_columns, xm12_gates = hv_nmos(xm12_x)
for index, column in enumerate(xm12_columns):
    low, high = (1.2, 2.6) if index % 2 == 0 else (0.2, 0.8)
    vias(1, column - 0.13, ref_y + low, column + 0.13, ref_y + high)
box(METAL[2], xm6_x + 0.9, ref_y + 1.2, xm12_columns[-1] + 0.13, ref_y + 2.6)
box(POLY, xm12_gates[0][0], ref_y - 0.62, xm12_gates[-1][1], ref_y - 0.18)
for a, b in xm12_gates:
    box(CONT, (a + b) / 2 - 0.08, ref_y - 0.48, (a + b) / 2 + 0.08, ref_y - 0.32)
box(METAL[1], xm12_gates[0][0], ref_y - 0.53, xm12_gates[-1][1], ref_y - 0.27)
label(1, 'vcasn', xm12_gates[0][0], ref_y - 0.53, xm12_gates[0][0] + 1.0, ref_y - 0.27)

# hv pmos pair as one row of eight fingers, XM8 on the outer drains and XM9 on the inner two
pair = place('pmosHV', {'w': '32u', 'l': '1u', 'ng': '8'}, pair_x, ref_y)
pair_columns = [pair_x + c for c in columns(pair)]
pair_gates = [(pair_x + a, pair_x + b) for a, b in gates(pair)]
pair_well = pair.dbbox().moved(pya.DVector(pair_x, ref_y))
pair_right = pair_well.right - 0.62
box(POLY, pair_gates[0][0], ref_y - 0.62, pair_gates[-1][1], ref_y - 0.18)
for a, b in pair_gates:
    box(CONT, (a + b) / 2 - 0.08, ref_y - 0.48, (a + b) / 2 + 0.08, ref_y - 0.32)
box(METAL[1], pair_gates[0][0], ref_y - 0.53, pair_gates[-1][1], ref_y - 0.27)
vias(1, pair_gates[0][0], ref_y - 0.6, pair_gates[-1][1], ref_y - 0.2)
for index, column in enumerate(pair_columns):
    low, high = (2.2, 3.8) if index % 2 == 0 else (0.2, 0.8) if index in (1, 7) else (1.1, 1.8)
    vias(1, column - 0.13, ref_y + low, column + 0.13, ref_y + high)
box(METAL[2], xm12_columns[1] - 0.13, ref_y + 0.2, pair_columns[7] + 0.13, ref_y + 0.8)
box(METAL[2], pair_gates[0][0], ref_y - 0.6, pair_gates[-1][1], ref_y + 0.8)

# vddh on the sources and the ntap, its own n-well
place('ntap1', {'w': '%gu' % (pair_right - pair_x), 'l': '1u'}, pair_x, ref_y + 4.8)
box(METAL[2], pair_x, ref_y + 2.2, pair_right, ref_y + 5.8)
vias(1, pair_x + 0.2, ref_y + 4.9, pair_right - 0.2, ref_y + 5.7)
box(NWELL, pair_well.left, pair_well.bottom, pair_well.right, ref_y + 6.5)

# XM11, ncas on the drains and gates, nunit on the sources
xm11_columns, xm11_gates = hv_nmos(xm11_x)
for index, column in enumerate(xm11_columns):
    low, high = (2.4, 4.0) if index % 2 == 0 else (1.1, 1.8)
    vias(1, column - 0.13, ref_y + low, column + 0.13, ref_y + high)
    if index % 2:
        box(METAL[1], column - 0.08, ref_y + 9.9, column + 0.08, cascode_y - 0.3)
for a, b in xm11_gates:
    box(POLY, a, ref_y + 10.0, b, cascode_y - 0.5)
box(METAL[2], pair_columns[3] - 0.13, ref_y + 1.1, xm11_columns[-2] + 0.13, ref_y + 1.8)
box(METAL[2], xm11_columns[0] - 0.13, ref_y + 2.4, nunit_spine + 0.15, ref_y + 4.0)
vias(2, nunit_spine - 0.15, ref_y + 2.4, nunit_spine + 0.15, ref_y + 4.0)
box(METAL[3], nunit_spine - 0.15, rows_y[1] - 0.62, nunit_spine + 0.15, ref_y + 4.0)
# thick oxide from XM12 to XM11, joined to the cascode's
box(TGO, xm12_x - 0.27, ref_y - 1.0, xm11_x + HV_WIDTH + 0.27, cascode_y - 0.9)

# cascode, sum strap below and pgate strap above
cascode = place('nmosHV', {'w': '600u', 'l': '0.45u', 'ng': '60'}, ARRAY_X0, cascode_y)
cascode_columns = [ARRAY_X0 + c for c in columns(cascode)]
cascode_gates = [(ARRAY_X0 + a, ARRAY_X0 + b) for a, b in gates(cascode)]
CASCODE_HEIGHT = 10.0
for index, x in enumerate(cascode_columns):
    strap = (cascode_y + 0.6, cascode_y + 3.4) if index % 2 == 0 else (cascode_y + 6.6, cascode_y + 9.4)
    box(METAL[1], x - 0.13, strap[0], x + 0.13, strap[1])
    for j in range(4):
        via_y = strap[0] + 0.405 + 0.6 * j
        box(VIA[1], x - 0.095, via_y, x + 0.095, via_y + 0.19)
box(POLY, cascode_gates[0][0], cascode_y - 0.62, cascode_gates[-1][1], cascode_y - 0.18)
for a, b in cascode_gates:
    box(CONT, (a + b) / 2 - 0.08, cascode_y - 0.48, (a + b) / 2 + 0.08, cascode_y - 0.32)
box(METAL[1], cascode_gates[0][0], cascode_y - 0.53, cascode_gates[-1][1], cascode_y - 0.27)
# thick oxide over the gate bar too
box(TGO, cascode_columns[0] - 0.35, cascode_y - 1.0, cascode_columns[-1] + 0.42, cascode_y + CASCODE_HEIGHT + 0.52)
cascode_right = cascode_columns[-1] + 0.5
box(METAL[2], cascode_columns[0] - 0.2, cascode_y + 0.6, sum_spine[1], cascode_y + 3.4)
vias(2, sum_spine[0], cascode_y + 0.6, sum_spine[1], cascode_y + 3.4)
box(METAL[3], sum_spine[0], rows_y[1] + SUM_TRACK[0], sum_spine[1], cascode_y + 3.4)
cascode_ptap = cascode_y + CASCODE_HEIGHT + 1.2
place('ptap1', {'w': '%gu' % (cascode_right - vss_bar[0] - 0.3), 'l': '0.62u'}, vss_bar[0] + 0.3, cascode_ptap)

# output mirror, diode and mirror units interleaved, dummies at the row ends
output_rows = math.ceil((DIODE_COUNT + MIRROR_COUNT) / OUT_PER_ROW)
kinds = output_map(output_rows)
# one spare unit is the room leg, its drains taken out under the row
assert kinds[(0, 0)] == 'd'
kinds[(0, 0)] = 'l'
finger = OUT_W / OUT_NG
unit = layout.create_cell('pmos', 'SG13_dev', {'w': '%gu' % OUT_W, 'l': '%gu' % OUT_L, 'ng': str(OUT_NG)})
end = layout.create_cell('pmos', 'SG13_dev', {'w': '%gu' % (2 * finger), 'l': '%gu' % OUT_L, 'ng': '2'})
unit_width = max(columns(unit)) + 0.15
end_width = max(columns(end)) + 0.15
UNIT_GAP = 1.0
band = finger / 3
OUTPUT_ROW_PITCH = finger + 3.2
OUTPUT_Y0 = cascode_ptap + 0.62 + 3.0
output_x = [ARRAY_X0]
for n in range(OUT_PER_ROW + 1):
    output_x.append(output_x[-1] + (end_width if n == 0 else unit_width) + UNIT_GAP)
output_right = output_x[-1] + end_width
# spines sized for about 1 mA/um at code 63 (vddh carries diode and output current)
pgate_spine = (max(output_right, cascode_right) + 1.0, max(output_right, cascode_right) + 4.0)
vddh_spine = (pgate_spine[1] + 0.6, pgate_spine[1] + 6.6)
iout_spine = (vddh_spine[1] + 0.6, vddh_spine[1] + 5.6)
box(METAL[2], cascode_columns[0] - 0.2, cascode_y + 6.6, pgate_spine[1], cascode_y + 9.4)
vias(2, pgate_spine[0], cascode_y + 6.6, pgate_spine[1], cascode_y + 9.4)


def output_unit(cell, x, y, kind):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(snap(x), snap(y)))))
    columns_x = [x + c for c in columns(cell)]
    gates_x = [(x + a, x + b) for a, b in gates(cell)]
    box(POLY, gates_x[0][0], y + finger + 0.18, gates_x[-1][1], y + finger + 0.62)
    for a, b in gates_x:
        box(CONT, (a + b) / 2 - 0.08, y + finger + 0.32, (a + b) / 2 + 0.08, y + finger + 0.48)
    if kind == 'd':
        box(METAL[1], columns_x[0] - 0.08, y + finger + 0.27, columns_x[-1] + 0.08, y + finger + 0.53)
    else:
        box(METAL[1], gates_x[0][0], y + finger + 0.27, gates_x[-1][1], y + finger + 0.53)
    for index, column in enumerate(columns_x):
        if kind == 'l' and index % 2:
            box(METAL[1], column - 0.13, y - 0.55, column + 0.13, y + 0.2)
            continue
        if index % 2 == 0 or kind == 'd':
            low, high = y + 0.2, y + band - 0.2
        elif kind == 'b':
            low, high = y + band + 0.2, y + 2 * band - 0.2
        else:
            low, high = y + 2 * band + 0.2, y + finger - 0.2
        box(METAL[1], column - 0.13, low, column + 0.13, high)
        count = int((high - low - 0.29) / 0.5) + 1
        for j in range(count):
            via_y = low + (high - low - 0.19 - 0.5 * (count - 1)) / 2 + 0.5 * j
            box(VIA[1], column - 0.095, via_y, column + 0.095, via_y + 0.19)
        if kind == 'd' and index % 2 == 0:
            box(METAL[1], column - 0.08, y + finger - 0.2, column + 0.08, y + finger + 0.53)
    if kind != 'd':
        vias(1, gates_x[0][0], y + finger + 0.22, gates_x[-1][1], y + finger + 0.58)


for r in range(output_rows):
    y = OUTPUT_Y0 + r * OUTPUT_ROW_PITCH
    place('ntap1', {'w': '%gu' % (output_right - ARRAY_X0), 'l': '1u'}, ARRAY_X0, y - 1.8)
    output_unit(end, output_x[0], y, 'd')
    for n in range(OUT_PER_ROW):
        output_unit(unit, output_x[n + 1], y, kinds.get((n, r), 'd'))
    output_unit(end, output_x[-1], y, 'd')
    box(METAL[2], ARRAY_X0, y - 1.8, vddh_spine[1], y + band - 0.2)
    vias(1, ARRAY_X0 + 0.1, y - 1.7, output_right - 0.1, y - 0.9)
    vias(2, vddh_spine[0], y - 1.8, vddh_spine[1], y + band - 0.2)
    box(METAL[2], ARRAY_X0, y + band + 0.2, iout_spine[1], y + 2 * band - 0.2)
    vias(2, iout_spine[0], y + band + 0.2, iout_spine[1], y + 2 * band - 0.2)
    box(METAL[2], ARRAY_X0, y + 2 * band + 0.2, pgate_spine[1], y + finger + 0.58)
    vias(2, pgate_spine[0], y + 2 * band + 0.2, pgate_spine[1], y + finger + 0.58)

output_top = OUTPUT_Y0 + (output_rows - 1) * OUTPUT_ROW_PITCH + finger + 0.62
box(NWELL, ARRAY_X0 - 0.6, OUTPUT_Y0 - 2.4, output_right + 0.6, output_top + 0.4)
box(METAL[3], pgate_spine[0], cascode_y + 6.6, pgate_spine[1], output_top)
box(METAL[3], vddh_spine[0], OUTPUT_Y0 - 1.8, vddh_spine[1], output_top)
box(METAL[3], iout_spine[0], OUTPUT_Y0 + band + 0.2, iout_spine[1], output_top)
label(3, 'vddh', vddh_spine[0], output_top - 2.0, vddh_spine[1], output_top)
label(3, 'iout', iout_spine[0], output_top - 2.0, iout_spine[1], output_top)

# vddh riser from the first mirror row down to the reference pair
riser = (pair_x + 4.0, pair_x + 5.2)
vias(2, riser[0], ref_y + 2.4, riser[1], ref_y + 5.6)
vias(2, riser[0], OUTPUT_Y0 - 1.7, riser[1], OUTPUT_Y0 + band - 0.3)
box(METAL[3], riser[0], ref_y + 2.4, riser[1], OUTPUT_Y0 + band - 0.3)

# pgate hold cap over the mirror, its Metal5 plate on the pgate spine and its top plate on vddh
cap_x = pgate_spine[1] - 30.6
cap_y = (OUTPUT_Y0 + output_top) / 2 - 15.0
place('cmim', {'w': '30u', 'l': '30u'}, cap_x, cap_y)
for level in (3, 4):
    vias(level, pgate_spine[0], cap_y, pgate_spine[1], cap_y + 30.0)
island = (vddh_spine[0] + 0.2, cap_y + 10.0, vddh_spine[1], cap_y + 20.0)
for level in (3, 4, 5):
    vias(level, *island)
box(METAL[6], cap_x + 28.0, island[1], island[2], island[3])

# room leg: drain strap under the first mirror row, out to the left
leg_drains = [output_x[1] + c for c in columns(unit)][1::2]
LEG_VIA_X = -1.0
box(METAL[1], LEG_VIA_X - 0.2, OUTPUT_Y0 - 0.55, leg_drains[-1] + 0.13, OUTPUT_Y0 - 0.25)
via(1, LEG_VIA_X, OUTPUT_Y0 - 0.4)

# room replica left of the vss bar: XM23 over the XM24, XM25 row
m25_x = vss_bar[0] - 1.5 - 3.06
m24_x = m25_x - 1.5 - 5.82
m23_x = m24_x
m23_y = OUTPUT_Y0 - 3.5
nmos_y = m23_y - 8.5
room_mid_x = m24_x - 0.9
vcp_x = m25_x + 3.66


def gate_bar(x, y, cell):
    found = [(x + a, x + b) for a, b in gates(cell)]
    box(POLY, found[0][0], y - 0.62, found[-1][1], y - 0.18)
    for a, b in found:
        box(CONT, (a + b) / 2 - 0.08, y - 0.48, (a + b) / 2 + 0.08, y - 0.32)
    box(METAL[1], found[0][0], y - 0.53, found[-1][1], y - 0.27)
    return found


m24 = place('nmosHV', {'w': '20u', 'l': '1u', 'ng': '4'}, m24_x, nmos_y)
m25 = place('nmosHV', {'w': '10u', 'l': '1u', 'ng': '2'}, m25_x, nmos_y)
m23 = place('pmosHV', {'w': '8u', 'l': '0.4u', 'ng': '2'}, m23_x, m23_y)
m24_columns = [m24_x + c for c in columns(m24)]
m25_columns = [m25_x + c for c in columns(m25)]
m23_columns = [m23_x + c for c in columns(m23)]
gate_bar(m24_x, nmos_y, m24)
m25_gates = gate_bar(m25_x, nmos_y, m25)
m23_gates = gate_bar(m23_x, m23_y, m23)
box(TGO, m24_x - 0.62, nmos_y - 1.0, m25_x + 3.33, m23_y + 4.62)

# sources on vss, through the ptap and the vss bar
place('ptap1', {'w': '%gu' % (vss_bar[0] - m24_x), 'l': '0.62u'}, m24_x, nmos_y - 2.62)
box(METAL[1], m24_x + 0.21, nmos_y - 2.44, vss_bar[1], nmos_y - 2.18)
for column in m24_columns[0::2] + m25_columns[0::2]:
    vias(1, column - 0.13, nmos_y + 0.3, column + 0.13, nmos_y + 1.5)
box(METAL[2], m24_columns[0] - 0.13, nmos_y + 0.3, vss_bar[1] - 0.1, nmos_y + 1.5)
vias(1, vss_bar[0] + 0.1, nmos_y + 0.3, vss_bar[1] - 0.1, nmos_y + 1.5)

# room_mid: XM24 drains and both gates, XM23 drain
for column in m24_columns[1::2]:
    vias(1, column - 0.13, nmos_y + 3.0, column + 0.13, nmos_y + 4.6)
box(METAL[2], room_mid_x - 0.2, nmos_y + 3.0, m24_columns[-2] + 0.13, nmos_y + 4.6)
box(METAL[1], room_mid_x - 0.13, nmos_y - 0.53, m24_columns[0], nmos_y - 0.27)
box(METAL[1], m24_columns[0], nmos_y - 0.53, m25_gates[-1][1], nmos_y - 0.27)
box(METAL[1], room_mid_x - 0.13, nmos_y - 0.53, room_mid_x + 0.13, m23_y + 1.4)
via(1, room_mid_x, nmos_y + 3.8)
for column in m23_columns[1::2]:
    vias(1, column - 0.13, m23_y + 0.2, column + 0.13, m23_y + 1.4)
box(METAL[2], room_mid_x - 0.2, m23_y + 0.2, m23_columns[-2] + 0.13, m23_y + 1.4)
via(1, room_mid_x, m23_y + 0.8)

# vcp: XM25 drains and the XM23 gate, up the pin track
for column in m25_columns[1::2]:
    vias(1, column - 0.13, nmos_y + 3.0, column + 0.13, nmos_y + 4.6)
box(METAL[2], m25_columns[1] - 0.13, nmos_y + 3.0, vcp_x + 0.2, nmos_y + 4.6)
box(METAL[2], vcp_x - 0.2, nmos_y + 3.0, vcp_x + 0.2, m23_y - 0.25)
box(METAL[1], m23_gates[0][0], m23_y - 0.53, vcp_x + 0.2, m23_y - 0.27)
via(1, vcp_x, m23_y - 0.4)
label(2, 'vcp', vcp_x - 0.2, nmos_y + 5.5, vcp_x + 0.2, nmos_y + 6.5)

# room_top: XM23 sources and well, over to the leg strap
for column in m23_columns[0::2]:
    vias(1, column - 0.13, m23_y + 2.4, column + 0.13, m23_y + 3.8)
box(METAL[2], m23_columns[0] - 0.13, m23_y + 2.4, LEG_VIA_X + 0.155, m23_y + 3.8)
place('ntap1', {'w': '1.86u', 'l': '1u'}, m23_x, m23_y + 5.0)
box(NWELL, m23_x - 0.62, m23_y - 0.62, m23_x + 2.48, m23_y + 6.24)
box(METAL[2], m23_x + 0.21, m23_y + 2.4, m23_x + 1.65, m23_y + 5.97)
vias(1, m23_x + 0.21, m23_y + 5.03, m23_x + 1.65, m23_y + 5.97)

# vss: left bar joins every ptap, bottom bar joins the rppd ends
box(METAL[1], vss_bar[0], 0.0, vss_bar[1], cascode_ptap + 0.62)
box(METAL[1], vss_bar[0], bottom_bar[0], resistor_right, bottom_bar[1])
label(1, 'vss', vss_bar[0], 1.0, vss_bar[1], 3.0)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print('mod_dac %.2f x %.2f um' % (top.dbbox().width(), top.dbbox().height()))
