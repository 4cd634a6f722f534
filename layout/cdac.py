import pathlib

import gdstk

MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)

PITCH_X = 3.52
PITCH_Y = 3.8
UNIT = 2.0
BRIDGE = (2.01, 2.02)
GROWTH = [(side - UNIT) / 2 for side in BRIDGE]
RIM = 0.14
LANES = [1.0, 0.58, 1.42, 0.16, 1.84]

# core rows from the bottom, "b" the bridge and "s" the spare dummy
# The msb rows are point-symmetric about the core centre except for single units. d5 and d6 share
# the centre diagonal, and the odd d10 unit faces the spare.
CORE = [
    "4 4 4 4 4 4 4 4",
    "3 3 3 3 3 3 3 3",
    "10 9 10 7 10 9 10 8",
    "10 8 10 5 10 9 10 9",
    "9 10 9 10 6 10 8 10",
    "8 10 9 10 7 10 9 s",
    "2 1 2 0 2 1 2 b",
    "4 4 4 4 4 4 4 4",
]
TOP_ROWS = range(2, 6)

# The bridge has its met3 plate on lsb and its capm on top, so that no bit plate faces a met3 plate
# of top, where 0.1 fF adds 0.35 LSB to that bit. Its sides differ by one grid step to land d4 to d0
# between 31.0 and 31.2 LSB.
BRIDGE_SLOT = (7, 6)
SPARE_SLOT = (7, 5)

cell = gdstk.Cell("cdac")


def rect(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cut(layer, x, y):
    rect(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def pin(layer, name, x0, y0, x1, y1):
    rect((layer[0], 16), x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0], texttype=5))


def capacitor(x, y, width, height):
    rect(CAPM, x, y, x + width, y + height)
    rect(MET3, x - RIM, y - RIM, x + width + RIM, y + height + RIM)
    for i in range(4):
        for j in range(4):
            cut(VIA3, x + (width - 1.2) / 2 + 0.4 * i, y + (height - 1.2) / 2 + 0.4 * j)


# met3 tab off a plate edge into the row gap, its cut 0.15 um clear of the capm
def tab(layer, x, edge, south):
    sign = -1 if south else 1
    half = 0.19 if layer == VIA3 else 0.165
    rect(MET3, x - half, edge, x + half, edge + sign * 0.415)
    cut(layer, x, edge + sign * 0.25)
    return edge + sign * 0.25


def slot(i, j):
    return i * PITCH_X, j * PITCH_Y


def column_gap(i):
    return i * PITCH_X + (UNIT + PITCH_X) / 2


def row_gap(j):
    return j * PITCH_Y + (UNIT + PITCH_Y) / 2


def finger(j):
    return j * PITCH_Y + 0.235, j * PITCH_Y + UNIT - 0.235


# core units
lanes = {}
for j, line in enumerate(CORE):
    for i, name in enumerate(line.split()):
        x, y = slot(i, j)
        if name == "b":
            capacitor(x - GROWTH[0], y - GROWTH[1], *BRIDGE)
        else:
            capacitor(x, y, UNIT, UNIT)
        if name.isdigit():
            # d10 under the spare runs south, so that no bit lane passes under the bridge plate
            south = j < 4 or (i, j) == (7, 4)
            lanes.setdefault((i, south), {}).setdefault(f"b{name}", []).append(j)

# bottom-plate lanes on met2, one a bit in each half column
buses = {True: {}, False: {}}
for (i, south), nets in sorted(lanes.items()):
    for k, net in enumerate(sorted(nets, key=lambda net: -int(net[1:]))):
        x = i * PITCH_X + LANES[k]
        ends = [tab(VIA2, x, j * PITCH_Y + (0 if south else UNIT), south) for j in nets[net]]
        end = max(ends) + 0.185 if south else min(ends) - 0.185
        buses[south].setdefault(net, []).append((x, end))

# top fingers between spines in both side gaps, lsb fingers from the left
left = column_gap(-1) - 0.25
right = column_gap(7) - 0.25
spare_x, spare_y = slot(*SPARE_SLOT)
bridge_x, bridge_y = slot(*BRIDGE_SLOT)
for j in range(8):
    if j in TOP_ROWS:
        end = spare_x - 0.065 if j == SPARE_SLOT[1] else right + 0.5
    elif j == BRIDGE_SLOT[1]:
        end = bridge_x - PITCH_X + UNIT - 0.235
    else:
        end = 7 * PITCH_X + UNIT + RIM + 0.1
    rect(MET4, left, finger(j)[0], end, finger(j)[1])
rect(MET4, left, finger(2)[0], left + 0.5, finger(5)[1])
rect(MET4, right, finger(2)[0], right + 0.5, finger(7)[0] - 0.3)
rect(MET4, left, finger(0)[0], left + 0.5, finger(1)[1])
rect(MET4, left, finger(6)[0], left + 0.5, finger(7)[1])

# bridge capm to the right top spine, its plate up to the lsb finger of the row above
# The lsb riser runs beside the top spine on purpose. About 0.25 fF of fixed coupling there
# offsets the fixed lsb parasitic over the cap corners, which alone spread d4 to d0 by 0.3 LSB
# from cap low to cap high. The tab stays 1.34 um off the ring capm (capm.11).
rect(MET4, bridge_x - GROWTH[0] - RIM - 0.1, finger(BRIDGE_SLOT[1])[0], right, finger(BRIDGE_SLOT[1])[1])
tab_x = 8 * PITCH_X - 1.34 - 0.19
via_y = tab(VIA3, tab_x, bridge_y + UNIT + GROWTH[1], False)
rect(MET4, tab_x - 0.165, via_y - 0.165, tab_x + 0.165, finger(7)[0] + 0.1)

# spare dummy tied to its own plate, and to vss through the row 5 shield
tab(VIA3, spare_x + 0.5, spare_y + UNIT, False)
rect(MET4, spare_x + 0.235, finger(5)[0], spare_x + UNIT - 0.235, spare_y + UNIT + 0.415)

# vss shields between the top and lsb rows, 0.535 um off the top fingers
# Without them about 2 fF from lsb to top adds to the bridge, and each femtofarad there
# raises d4 to d0 together by 3 LSB.
edge = -PITCH_X + UNIT
rect(MET4, edge, finger(2)[0] - 1.035, 8 * PITCH_X, finger(2)[0] - 0.535)
rect(MET4, edge, finger(5)[1] + 0.535, spare_x + UNIT - 0.235, finger(5)[1] + 1.035)

# ring of dummies on one met3 band, met4 broken where lsb leaves
ring = [(i, -1) for i in range(-1, 9)] + [(8, j) for j in range(0, 9)]
ring += [(i, 8) for i in range(7, -2, -1)] + [(-1, j) for j in range(7, -1, -1)]
exits = [(-1, 0), (-1, 6)]
for a, b in zip(ring, ring[1:] + ring[:1]):
    capacitor(*slot(*a), UNIT, UNIT)
    (xa, ya), (xb, yb) = slot(*a), slot(*b)
    x0, y0 = min(xa, xb) - RIM, min(ya, yb) - RIM
    x1, y1 = max(xa, xb) + UNIT + RIM, max(ya, yb) + UNIT + RIM
    rect(MET3, x0, y0, x1, y1)
    if b in exits:
        rect(MET4, xa - RIM, ya - RIM, xa + UNIT + RIM, ya + UNIT + RIM)
        continue
    rect(MET4, x0, y0, x1, y1)
    cut(VIA3, (x0 + x1) / 2 if ya == yb else xa + UNIT / 2, (y0 + y1) / 2 if xa == xb else ya + UNIT / 2)

# lsb halves joined outside the ring, away from the top fingers
outer = -PITCH_X - RIM - 1.1
for j in (0, 6):
    rect(MET4, outer, row_gap(j) - 0.25, left + 0.5, row_gap(j) + 0.25)
rect(MET4, outer, row_gap(0) - 0.25, outer + 0.5, row_gap(6) + 0.25)

# bit buses below and above the ring, joined on the left by met2 risers
bottom, top = -PITCH_Y - RIM, 8 * PITCH_Y + UNIT + RIM
lines = {}
for south, sign, start in ((True, -1, bottom - 1.46), (False, 1, top + 1.46)):
    for k, net in enumerate(sorted(buses[south], key=lambda net: int(net[1:]))):
        lines[net, south] = start + sign * 0.8 * k
joined = sorted(set(buses[True]) & set(buses[False]), key=lambda net: int(net[1:]))
risers = {net: -PITCH_X - RIM - 0.6 - 0.42 * k for k, net in enumerate(joined)}
ports = {}
for (net, south), y in lines.items():
    xs = [x for x, _ in buses[south][net]] + ([risers[net]] if net in risers else [])
    rect(MET3, min(xs) - 0.3, y - 0.2, max(xs) + 0.3, y + 0.2)
    ports.setdefault(net, (min(xs) - 0.3, y))
    for x, end in buses[south][net]:
        cut(VIA2, x, y)
        rect(MET2, x - 0.14, min(y - 0.185, end), x + 0.14, max(y + 0.185, end))
for net, x in risers.items():
    low, high = lines[net, True], lines[net, False]
    cut(VIA2, x, low)
    cut(VIA2, x, high)
    rect(MET2, x - 0.14, low - 0.185, x + 0.14, high + 0.185)

# ports
for net, (x, y) in ports.items():
    pin(MET3, net, x, y - 0.2, x + 0.6, y + 0.2)
pin(MET4, "top", left, row_gap(3) - 0.5, left + 0.5, row_gap(3) + 0.5)
pin(MET4, "lsb", outer, row_gap(3) - 0.5, outer + 0.5, row_gap(3) + 0.5)
pin(MET3, "vss", -PITCH_X - RIM, bottom, -PITCH_X - RIM + 1.0, bottom + 1.0)

library = gdstk.Library(unit=1e-6, precision=1e-9)
library.add(cell)
path = pathlib.Path("build/gds/cdac.gds")
path.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(path)
