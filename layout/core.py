import itertools
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}


def nm(value):
    return int(round(value * 200)) * 5


def snap(value):
    return nm(value) / 1000


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layer(name)).insert(box)

    def label(self, metal, text, x, y, half=0.2):
        self.box(metal, x - half, y - half, x + half, y + half)
        self.cell.shapes(self.layout.layer(*PIN[metal])).insert(
            db.DBox(snap(x - half), snap(y - half), snap(x + half), snap(y + half)))
        self.cell.shapes(self.layout.layer(*LABEL[metal])).insert(db.DText(text, snap(x), snap(y)))

    def place(self, child, x, y):
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(snap(x), snap(y))))

    def cuts(self, name, x1, y1, x2, y2, size, space):
        # centred grid of square cuts
        pitch = size + space
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = snap((x1 + x2 - (nx - 1) * pitch - size) / 2)
        y0 = snap((y1 + y2 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(name, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)

    # vias centred on (x, y), pads wide enough for min area and two-sided enclosure
    def via1(self, x, y):
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met1", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        self.box("met2", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def via2(self, x, y):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met2", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        self.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def via3(self, x, y):
        self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.box("met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


# shared sketch primitives, also used by ota1

class Sketch:
    def __init__(self):
        self.shapes = []
        self.terminals = []

    def rect(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def terminal(self, x, net, direction, y):
        self.terminals.append({"x": x, "net": net, "dir": direction, "y": y})

    def emit(self, layout, cell):
        for layer, x1, y1, x2, y2 in self.shapes:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(x1, y1, x2, y2))


def spread(start, end, size, pitch):
    # centred row of cuts inside [start, end]
    count = max(1, int((end - start - size) / pitch + 1e-6) + 1)
    span = size + (count - 1) * pitch
    first = nm(start + (end - start - span) / 2) / 1000
    return [first + index * pitch for index in range(count)]


def contact_column(sk, xc, y1, y2):
    # licon, li, mcon and met1 over a source or drain strip from y1 to y2
    licons = spread(y1 + 0.06, y2 - 0.06, 0.17, 0.34)
    for y in licons:
        sk.rect("licon", xc - 0.085, y, xc + 0.085, y + 0.17)
    sk.rect("li", xc - 0.085, licons[0] - 0.08, xc + 0.085, licons[-1] + 0.25)
    mcons = spread(licons[0], licons[-1] + 0.17, 0.17, 0.36)
    for y in mcons:
        sk.rect("mcon", xc - 0.085, y, xc + 0.085, y + 0.17)
    bottom, top = mcons[0] - 0.06, mcons[-1] + 0.23
    sk.rect("met1", xc - 0.13, bottom, xc + 0.13, top)
    return bottom, top


def gate_contact(sk, x1, x2, y):
    # poly head contact row with its met1 pad, y is the licon bottom
    licons = spread(x1 + 0.05, x2 - 0.05, 0.17, 0.34)
    for x in licons:
        sk.rect("licon", x, y, x + 0.17, y + 0.17)
    sk.rect("li", licons[0] - 0.08, y, licons[-1] + 0.25, y + 0.17)
    mcons = spread(licons[0], licons[-1] + 0.17, 0.17, 0.36)
    for x in mcons:
        sk.rect("mcon", x, y, x + 0.17, y + 0.17)
    sk.rect("met1", mcons[0] - 0.06, y - 0.03, mcons[-1] + 0.23, y + 0.2)
    return y + 0.2


def tap_strip(sk, x1, x2, y, kind, net, ends, direction="down"):
    # tap bar with its top edge at y, tied at the given x positions
    implant = "psdm" if kind == "ptap" else "nsdm"
    sk.rect("tap", x1, y - 0.41, x2, y)
    sk.rect(implant, x1 - 0.125, y - 0.535, x2 + 0.125, y + 0.125)
    licons = spread(x1 + 0.12, x2 - 0.12, 0.17, 0.34)
    for x in licons:
        sk.rect("licon", x, y - 0.29, x + 0.17, y - 0.12)
    sk.rect("li", licons[0] - 0.08, y - 0.29, licons[-1] + 0.25, y - 0.12)
    for x in ends:
        sk.rect("mcon", x - 0.085, y - 0.29, x + 0.085, y - 0.12)
        sk.rect("met1", x - 0.13, y - 0.35, x + 0.13, y - 0.06)
        sk.terminal(x, net, direction, y - 0.35 if direction == "down" else y - 0.06)


def tap_column(sk, x1, x2, y1, y2, kind):
    # upright tap bar between two tap strips, its li joined to theirs
    implant = "psdm" if kind == "ptap" else "nsdm"
    sk.rect("tap", x1, y1, x2, y2)
    sk.rect(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    xc = nm((x1 + x2) / 2) / 1000
    for y in spread(y1 + 0.53, y2 - 0.53, 0.17, 0.34):
        sk.rect("licon", xc - 0.085, y, xc + 0.085, y + 0.17)
    sk.rect("li", xc - 0.085, y1 + 0.12, xc + 0.085, y2 - 0.12)


def via1(sk, x, y):
    sk.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(sk, x, y):
    sk.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def via3(sk, x, y):
    sk.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def mos(sk, x0, y0, kind, w, l, fingers, lvt=False, body=None, gap=0.42):
    # fingers are (left net, gate net, right net); the diffusion breaks where neighbours disagree
    x = x0
    segments, strips, gates = [], [], []
    right = None
    for left_net, gate_net, right_net in fingers:
        if right is None or right != left_net:
            if right is not None:
                segments.append((start, x))
                x += gap
            start = x
            strips.append((x + 0.145, left_net))
            x += 0.29
        gates.append((x, gate_net))
        x += l
        strips.append((x + 0.145, right_net))
        x += 0.29
        right = right_net
    segments.append((start, x))

    for x1, x2 in segments:
        sk.rect("diff", x1, y0, x2, y0 + w)
    implant = "nsdm" if kind == "nfet" else "psdm"
    sk.rect(implant, x0 - 0.125, y0 - 0.125, x + 0.125, y0 + w + 0.125)
    if lvt:
        sk.rect("lvtn", x0 - 0.18, y0 - 0.18, x + 0.18, y0 + w + 0.18)
    for xg, net in gates:
        sk.rect("poly", xg, y0 - 0.13, xg + l, y0 + w + 0.485)
        top = gate_contact(sk, xg, xg + l, y0 + w + 0.235)
        sk.terminal(xg + nm(l / 2) / 1000, net, "up", top)
    # a head's contacts start at least 0.05 inside its poly, so the strip runs 0.05 past the
    # outer heads to enclose every poly licon by at least 0.1 (licon.15), as above and below
    sk.rect("npc", gates[0][0] - 0.05, y0 + w + 0.135, gates[-1][0] + l + 0.05, y0 + w + 0.505)
    for xc, net in strips:
        bottom, _ = contact_column(sk, xc, y0, y0 + w)
        sk.terminal(xc, net, "down", bottom)

    tap = "ptap" if kind == "nfet" else "ntap"
    tap_strip(sk, x0 - 0.9, x + 0.9, y0 - 0.6, tap, body, [x0 - 0.6, x + 0.6])
    top = y0 + w + 0.18
    if w > 12:
        # a second tap above the gate heads keeps every diffusion within 15 um of a tap (LU.2)
        tap_strip(sk, x0 - 0.9, x + 0.9, y0 + w + 1.16, tap, body, [x0 - 0.6, x + 0.6], "up")
        top = y0 + w + 1.34
    if w > 28:
        # the middle of a finger this long is out of reach of both strips, so taps run up the sides
        for x1 in (x0 - 0.9, x + 0.49):
            tap_column(sk, x1, x1 + 0.41, y0 - 1.01, y0 + w + 1.16, tap)
    if kind == "pfet":
        sk.rect("nwell", x0 - 1.08, y0 - 1.19, x + 1.08, top)
    return x


def res_high_po(sk, x0, y0, w, l, left=None, right=None, implants=True):
    # horizontal strip, both heads tied downward
    length = l + 4.16
    sk.rect("poly", x0, y0, x0 + length, y0 + w)
    sk.rect("polyres", x0 + 2.08, y0, x0 + 2.08 + l, y0 + w)
    slots = [0.08] if w < 1 else [0.255, 0.965]
    rows = [0.09] if w < 1 else [0.08, 0.44, 0.8, 1.16]
    for head in (x0, x0 + length - 2.16):
        for y in slots:
            sk.rect("licon", head + 0.08, y0 + y, head + 2.08, y0 + y + 0.19)
        sk.rect("li", head, y0, head + 2.16, y0 + w)
        for y in rows:
            for k in range(6):
                x = head + 0.095 + 0.36 * k
                sk.rect("mcon", x, y0 + y, x + 0.17, y0 + y + 0.17)
        sk.rect("met1", head + 0.03, y0 + 0.05, head + 2.13, y0 + w - 0.05)
    if implants:
        res_implants(sk, x0, y0, x0 + length, y0 + w)
    for x, net in ((x0 + 1.08, left), (x0 + length - 1.08, right)):
        if net:
            sk.terminal(x, net, "down", y0 + 0.05)
    return length


def res_high_po_vertical(sk, x0, y0, w, l, bottom=None, top=None):
    flat = Sketch()
    length = res_high_po(flat, 0.0, 0.0, w, l)
    ox, oy = nm(x0), nm(y0)
    sk.shapes += [(layer, y1 + ox, x1 + oy, y2 + ox, x2 + oy) for layer, x1, y1, x2, y2 in flat.shapes]
    if bottom:
        sk.terminal(x0 + w / 2, bottom, "down", y0 + 0.03)
    if top:
        sk.terminal(x0 + w / 2, top, "up", y0 + length - 0.03)
    return length


def res_implants(sk, x1, y1, x2, y2):
    sk.rect("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    sk.rect("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)
    grow = max(0.2, (1.27 - (y2 - y1)) / 2)
    sk.rect("rpm", x1 - 0.2, y1 - grow, x2 + 0.2, y2 + grow)


def mim(sk, x0, y0, w, l):
    # bottom plate reached through a tab on the left; returns top and bottom landing points
    sk.rect("capm", x0, y0, x0 + w, y0 + l)
    sk.rect("met3", x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    sk.rect("met3", x0 - 2.4, y0 - 0.2, x0, y0 + 3.0)
    sk.rect("met4", x0 + 0.195, y0 + 0.195, x0 + w - 0.195, y0 + l - 0.195)
    for x in spread(x0 + 0.36, x0 + w - 0.36, 0.2, 0.4):
        for y in spread(y0 + 0.36, y0 + l - 0.36, 0.2, 0.4):
            sk.rect("via3", x, y, x + 0.2, y + 0.2)
    for x in spread(x0 - 2.2, x0 - 1.0, 0.2, 0.4):
        for y in spread(y0, y0 + 2.8, 0.2, 0.4):
            sk.rect("via3", x, y, x + 0.2, y + 0.2)
    sk.rect("met4", x0 - 2.3, y0 - 0.1, x0 - 0.9, y0 + 2.9)
    return (x0 + 0.5, y0 + 5.0), (x0 - 1.6, y0 + 1.4)


# nfet_01v8 of one finger: diffusion from (0, 0), source left, drain right, gate
# contact below the channel. Source and drain are 0.29 um wide, so ad = as = 0.29 w and
# pd = ps = 2 (w + 0.29), as the schematic gives them.
SD = 0.29


def nfet(layout, name, w, l=0.15):
    cell = layout.create_cell(name)
    d = Drawing(layout, cell)
    width = 2 * SD + l
    gate = SD + l / 2
    d.box("diff", 0, 0, width, w)
    d.box("nsdm", -0.125, -0.125, width + 0.125, w + 0.125)

    # gate and its contact
    d.box("poly", SD, -0.11, SD + l, w + 0.13)
    d.box("poly", gate - 0.165, -0.44, gate + 0.165, -0.11)
    d.box("licon", gate - 0.085, -0.36, gate + 0.085, -0.19)
    d.box("npc", gate - 0.185, -0.46, gate + 0.185, -0.09)
    d.box("li", gate - 0.165, -0.36, gate + 0.165, -0.19)
    d.box("mcon", gate - 0.085, -0.36, gate + 0.085, -0.19)
    d.box("met1", gate - 0.145, -0.39, gate + 0.145, -0.16)

    # source and drain contacts
    for x in (SD / 2, width - SD / 2):
        count = int((w - 0.12 - 0.17) / 0.34) + 1
        y0 = (w - (count - 1) * 0.34 - 0.17) / 2
        for i in range(count):
            d.box("licon", x - 0.085, y0 + i * 0.34, x + 0.085, y0 + i * 0.34 + 0.17)
        d.box("li", x - 0.085, y0 - 0.08, x + 0.085, y0 + (count - 1) * 0.34 + 0.25)
        count = int((w - 0.12 - 0.17) / 0.36) + 1
        y0 = (w - (count - 1) * 0.36 - 0.17) / 2
        for i in range(count):
            d.box("mcon", x - 0.085, y0 + i * 0.36, x + 0.085, y0 + i * 0.36 + 0.17)
        d.box("met1", x - 0.115, y0 - 0.06, x + 0.115, y0 + (count - 1) * 0.36 + 0.23)
    return cell


# res_high_po strip 0.35 um wide, lying along x from (0, 0); heads of 2.08 um carry the
# contacts outside POLYRES. Implants (RPM, PSDM, NPC) are drawn by the array around it.
HEAD = 2.08
STRIP_W = 0.35


def strip(layout, name, l):
    cell = layout.create_cell(name)
    sketch = Sketch()
    res_high_po(sketch, 0.0, 0.0, STRIP_W, l, implants=False)
    sketch.emit(layout, cell)
    return cell


def ring(d, x1, y1, x2, y2, size):
    # the sides stop short of the corners so that their contact grids never overlap
    ptap(d, x1, y1, x2, y1 + size)
    ptap(d, x1, y2 - size, x2, y2)
    ptap(d, x1, y1 + size, x1 + size, y2 - size)
    ptap(d, x2 - size, y1 + size, x2, y2 - size)


def ptap(d, x1, y1, x2, y2):
    # substrate tie along a box, contacted to met1
    d.box("tap", x1, y1, x2, y2)
    d.box("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    d.cuts("licon", x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06, 0.17, 0.17)
    d.box("li", x1, y1, x2, y2)
    d.cuts("mcon", x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06, 0.17, 0.19)
    d.box("met1", x1, y1, x2, y2)


# resistor array

STRIP_L = 81.9
PITCH = 1.66
ROWS = 58
TRACK = 0.5
ELEMENTS = ["RP", "RN"] + [f"DP{k}" for k in range(7)] + [f"DN{k}" for k in range(7)]


def strip_count(element):
    return 9 if element[0] == "R" else 7


def strip_length(element):
    return STRIP_L


def assign_strips():
    # Every element gets point-symmetric pairs, (0, j) with (1, 57 - j), so its centroid sits on
    # the array centre. Its odd strip goes to the eight middle rows, P side in column 1 and N
    # side in column 0, so that R_in and R_e on one side sit on the same column balance.
    singles = {0: [], 1: []}
    for element in ELEMENTS:
        singles[1 if element[1] == "P" else 0].append(element)
    middle = [28, 29, 27, 30, 26, 31, 25, 32]
    slots = {}
    for column, names in singles.items():
        for element, row in zip(names, middle):
            slots[(column, row)] = element

    # pairs spread evenly: order the tokens by their fraction through each element
    tokens = []
    for number, element in enumerate(ELEMENTS):
        count = strip_count(element) // 2
        tokens += [((i + 0.5) / count, number, element) for i in range(count)]
    tokens.sort()
    rows = [j for j in range(ROWS) if j not in middle]
    for (_, _, element), row in zip(tokens, rows):
        slots[(0, row)] = element
        slots[(1, ROWS - 1 - row)] = element
    return slots


def chain_order(positions, side):
    # Series strips alternate ends, so the chain walks the channels: a column 0 strip joins
    # ch0 and ch1, a column 1 strip ch1 and ch2. Both chains start in ch1 (the A node). The
    # order of the strips within a column is chosen for the shortest joins.
    columns = [1, 1, 0, 0, 1, 1, 0] if side == "P" else [0, 0, 1, 1, 0, 0, 1]
    pools = {c: [p for p in positions if p[0] == c] for c in (0, 1)}
    best = None
    for first in itertools.permutations(pools[0]):
        for second in itertools.permutations(pools[1]):
            picks = {0: list(first), 1: list(second)}
            order = [picks[c].pop(0) for c in columns]
            cost = order[0][1] + sum(abs(a[1] - b[1]) for a, b in zip(order, order[1:]))
            if best is None or cost < best[0]:
                best = (cost, order)
    return best[1]


def strip_nets():
    # net at the (left, right) end of every strip, keyed by (column, row)
    slots = assign_strips()
    nets = {}
    for element in ELEMENTS:
        positions = sorted(p for p, e in slots.items() if e == element)
        side = element[1]
        top = "VGP" if side == "P" else "VGN"
        if element[0] == "R":
            for column, row in positions:
                nets[(column, row)] = (top, "CP" if side == "P" else "CN") if column == 0 else \
                    ("CP" if side == "P" else "CN", top)
            continue
        k = element[2]
        order = chain_order(positions, side)
        node = "AP" + k if side == "P" else "AN" + k
        channel = 1
        for index, (column, row) in enumerate(order):
            nxt = top if index == 6 else f"{element}_{index + 1}"
            left, right = (0, 1) if column == 0 else (1, 2)
            here = channel
            there = right if here == left else left
            ends = {here: node, there: nxt}
            nets[(column, row)] = (ends[left], ends[right])
            node, channel = nxt, there
    return nets, slots


def left_edge(intervals, gap=0.6):
    # interval packing onto tracks, lowest start first
    tracks = []
    placed = {}
    for net, (low, high) in sorted(intervals.items(), key=lambda item: (item[1][0], item[0])):
        for number, end in enumerate(tracks):
            if end + gap <= low:
                tracks[number] = high
                placed[net] = number
                break
        else:
            placed[net] = len(tracks)
            tracks.append(high)
    return placed, len(tracks)


COLUMNS = (-1, 0, 1, 2)


def row_y(column, row):
    return (row + 1) * PITCH + (PITCH / 2 if column in (-1, 1) else 0)


# Strips lie along x in four columns (a dummy column each side of the two live ones) and 60
# rows (a dummy row top and bottom). Tracks of nets that leave the array run down to
# exit_y[net]; their x positions are returned by net.
def draw_array(layout, exit_y):
    cell = layout.create_cell("resistor_array")
    d = Drawing(layout, cell)
    nets, slots = strip_nets()
    strips = {}

    # every strip's end nets; dummies are shorted to VSSA and dropped by LVS
    ends = {}
    for column in COLUMNS:
        for row in range(-1, ROWS + 1):
            active = column in (0, 1) and 0 <= row < ROWS
            ends[(column, row)] = nets[(column, row)] if active else ("VSSA", "VSSA")

    # pins in every channel between two columns, as (net, y, from the left column)
    pins = {number: [] for number in range(3)}
    for column in COLUMNS:
        for row in range(-1, ROWS + 1):
            y = row_y(column, row) + STRIP_W / 2
            left, right = ends[(column, row)]
            if column >= 0:
                pins[column].append((left, y, False))
            if column <= 1:
                pins[column + 1].append((right, y, True))

    bottom = -2.5
    top = row_y(-1, ROWS) + STRIP_W + 2.5
    assignment = {}
    widths = []
    for number, channel in pins.items():
        intervals = {}
        for net, y, _ in channel:
            low, high = intervals.get(net, (y, y))
            intervals[net] = (min(low, y), max(high, y))
        for net in intervals:
            if net == "VSSA":
                intervals[net] = (bottom, top)
            elif "_" not in net:
                intervals[net] = (exit_y[net], intervals[net][1])
        placed, count = left_edge(intervals)
        assignment[number] = (placed, intervals)
        widths.append(2.0 + (count - 1) * TRACK)

    # column positions along x
    x = 2.0
    starts = {}
    for column in COLUMNS:
        starts[column] = x
        length = max(strip_length(slots[(c, r)]) if (c, r) in slots else STRIP_L
                     for c, r in ends if c == column)
        x += length + 2 * HEAD
        if column < 2:
            x += widths[column + 1]
    width = x + 2.0

    # strips and their implants
    for column in COLUMNS:
        for row in range(-1, ROWS + 1):
            length = strip_length(slots[(column, row)]) if (column, row) in slots else STRIP_L
            if length not in strips:
                strips[length] = strip(layout, f"strip_{round(length * 1000)}", length)
            d.place(strips[length], starts[column], row_y(column, row))
        end = starts[column] + STRIP_L + 2 * HEAD
        sketch = Sketch()
        res_implants(sketch, starts[column], row_y(column, -1), end, row_y(column, ROWS) + STRIP_W)
        sketch.emit(layout, cell)

    def strip_end(column, row, right):
        length = strip_length(slots[(column, row)]) if (column, row) in slots else STRIP_L
        return starts[column] + (length + 2 * HEAD if right else 0)

    # channel tracks, stubs and vias
    exits = {}
    for number in range(3):
        placed, intervals = assignment[number]
        left_column = number - 1
        x0 = starts[left_column] + STRIP_L + 2 * HEAD + 1.0
        track_x = {net: x0 + track * TRACK for net, track in placed.items()}
        for net, (low, high) in intervals.items():
            tx = track_x[net]
            d.box("met2", tx - 0.13, low - 0.165, tx + 0.13, high + 0.165)
            if net == "VSSA":
                d.via1(tx, bottom)
                d.via1(tx, top)
            elif "_" not in net:
                exits.setdefault(net, []).append(tx)
        for column in (left_column, left_column + 1):
            for row in range(-1, ROWS + 1):
                from_left = column == left_column
                net = ends[(column, row)][1 if from_left else 0]
                y = row_y(column, row) + STRIP_W / 2
                tx = track_x[net]
                xe = strip_end(column, row, from_left)
                if from_left:
                    d.box("met1", xe - 0.5, y - 0.13, tx + 0.165, y + 0.13)
                else:
                    d.box("met1", tx - 0.165, y - 0.13, xe + 0.5, y + 0.13)
                d.via1(tx, y)

    # outer ends straight onto the guard ring
    ring_left, ring_right = 0.6, width - 0.6
    for row in range(-1, ROWS + 1):
        y = row_y(-1, row) + STRIP_W / 2
        d.box("met1", ring_left, y - 0.13, starts[-1] + 0.5, y + 0.13)
        y = row_y(2, row) + STRIP_W / 2
        d.box("met1", strip_end(2, row, True) - 0.5, y - 0.13, ring_right, y + 0.13)

    # guard ring on VSSA
    ring(d, 0, bottom - 0.3, width, top + 0.3, 0.6)
    return cell, exits, (width, bottom - 0.3, top + 0.3)


# switch rows


# Equal one-finger switches in a row, given as (left net, gate net, right net). Nets in buses
# land on met2 lines above the row, nets in down_y run down on met1, and the others rise to
# up_y. Gates share met2 tracks below the row and drop to down_y["gates"]. The loose ends
# are returned by net.
def switch_row(layout, name, w, pitch, devices, buses, down_y, up_y):
    cell = layout.create_cell(name)
    d = Drawing(layout, cell)
    device = nfet(layout, f"{name}_nfet", w)
    width = 2 * SD + 0.15
    ends = {}

    # devices and their contact groups
    strips = []
    for index, (left, gate, right) in enumerate(devices):
        x = index * pitch
        d.place(device, x, 0)
        strips += [(left, x + SD / 2), (right, x + width - SD / 2)]
    groups = []
    for net, x in strips:
        if groups and groups[-1][0] == net:
            groups[-1][1].append(x)
        else:
            groups.append((net, [x]))

    top = w + 0.1
    for net, xs in groups:
        x1, x2 = min(xs), max(xs)
        d.box("met1", x1 - 0.115, w - 0.6, x2 + 0.115, top + 0.3)
        centre = (x1 + x2) / 2
        if net in down_y:
            # down between the two devices, clear of both gate drops
            d.box("met1", x1 - 0.115, 0, x2 + 0.115, w)
            d.box("met1", x1 + 0.165, down_y[net], x2 - 0.165, 0.1)
            ends.setdefault(net, []).append((centre, down_y[net]))
        elif net in buses:
            d.box("met1", centre - 0.15, top, centre + 0.15, buses[net] + 0.2)
            d.via1(centre, buses[net])
        else:
            d.box("met1", centre - 0.15, top, centre + 0.15, up_y + 0.2)
            d.via1(centre, up_y)
            ends.setdefault(net, []).append((centre, up_y))

    # buses above the row
    last = (len(devices) - 1) * pitch + width
    for index, (net, y) in enumerate(buses.items()):
        d.box("met2", -3.0 - index, y - 0.25, last + 0.5, y + 0.25)
        ends.setdefault(net, []).append((-2.8 - index, y))

    # substrate ties below and above the row, each well within the latch-up distance
    sketch = Sketch()
    for y in (-0.9, w + 1.21):
        tap_strip(sketch, -2.0, last + 2.0, y, "ptap", "VSSA", [last + 1.6])
        ends.setdefault("VSSA", []).append((last + 1.6, y - 0.205))
    sketch.emit(layout, cell)

    # gate tracks, packed, each dropped to down_y at its leftmost gate
    gates = {}
    for index, (_, gate, _) in enumerate(devices):
        gates.setdefault(gate, []).append(index * pitch + SD + 0.075)
    placed, _ = left_edge({net: (min(xs), max(xs)) for net, xs in gates.items()}, gap=0.8)
    for net, xs in gates.items():
        y = -2.0 - 0.8 * placed[net]
        d.box("met2", min(xs) - 0.165, y - 0.165, max(xs) + 0.165, y + 0.165)
        for x in xs:
            d.box("met1", x - 0.145, y, x + 0.145, -0.16)
            d.via1(x, y)
        crossing = [other for other, xo in gates.items()
                    if placed[other] > placed[net] and min(xo) - 0.5 < min(xs) < max(xo) + 0.5]
        assert not crossing, (net, crossing)
        d.box("met2", min(xs) - 0.13, down_y["gates"], min(xs) + 0.13, y)
        ends.setdefault(net, []).append((min(xs), down_y["gates"]))
    return cell, ends


def dac_devices():
    # per element: xpn, xpp, xnp, xnn; neighbours share a net, so every gap is strapped
    devices = []
    for k in range(7):
        devices += [("VREFN", f"T{k}", f"AP{k}"), (f"AP{k}", f"TB{k}", "VREFP"),
                    ("VREFP", f"T{k}", f"AN{k}"), (f"AN{k}", f"TB{k}", "VREFN")]
    return devices


CHOPPER = [("CP", "CHD", "SP"), ("SP", "CHX", "CN"), ("CN", "CHD", "SN"), ("SN", "CHX", "CP")]


# c1: P N N P in one column, so both sides share a centroid

C1_SIZE = 30.6
C1_PITCH = C1_SIZE + 4.0
C1_LANES = {"V1P": -8.0, "VGN": -4.0, "VGP": C1_SIZE + 3.4, "V1N": C1_SIZE + 7.4}


def draw_c1(layout):
    cell = layout.create_cell("c1")
    d = Drawing(layout, cell)
    sketch = Sketch()
    for index in range(4):
        mim(sketch, 0.0, index * C1_PITCH, C1_SIZE, C1_SIZE)
    sketch.emit(layout, cell)
    s, p = C1_SIZE, C1_PITCH
    inset = 0.195
    top = 3 * p + s

    # the N pair shares one bottom plate
    d.box("met3", -0.2, p - 0.2, s + 0.2, 2 * p + s + 0.2)

    # top plates: N pair joined across its gap and out to the left, P pair up the right side
    d.box("met4", 10, p + s - inset - 1, 20, 2 * p + inset + 1)
    d.box("met4", C1_LANES["VGN"] - 0.5, 2 * p - 3.0, 11, 2 * p - 1.0)
    d.box("met4", C1_LANES["VGN"] - 0.5, 2 * p - 3.0, C1_LANES["VGN"] + 0.5, top + 2)
    for y in (s / 2, 3 * p + s / 2):
        d.box("met4", s - inset - 1, y - 1, C1_LANES["VGP"] + 0.5, y + 1)
    d.box("met4", C1_LANES["VGP"] - 0.5, s / 2 - 1, C1_LANES["VGP"] + 0.5, top + 2)

    # bottom plates: P pair out to the right, N pair out to the left, each onto a met4 lane
    for y in (3.0, 3 * p + 3.0):
        d.box("met3", s, y - 1, C1_LANES["V1N"] + 0.5, y + 1)
        d.via3(C1_LANES["V1N"], y)
    d.box("met4", C1_LANES["V1N"] - 0.5, -2, C1_LANES["V1N"] + 0.5, top + 2)
    y = 1.5 * p + s / 2 - 6
    d.box("met3", C1_LANES["V1P"] - 0.5, y - 1, 0, y + 1)
    d.via3(C1_LANES["V1P"], y)
    d.box("met4", C1_LANES["V1P"] - 0.5, -2, C1_LANES["V1P"] + 0.5, top + 2)
    return cell, top + 2


# ota1: rows of islands between met2 track channels; met3 columns at the left edge for pins and
# supplies, beside the capacitors for the nets that end on them, over their own devices for the rest

TRACK_PITCH = 0.9
TRACK_WIDTH = 0.48
COLUMN_PITCH = 1.2
COLUMN_WIDTH = 0.5
STUB_WIDTH = 0.6


def res_stack(sk, x0, y0, w, l, count, first, middle, last, pitch=1.0):
    # two resistors of count strips each, first -> middle in the lower half, middle -> last above
    length = l + 4.16
    for k in range(2 * count):
        res_high_po(sk, x0, y0 + k * pitch, w, l, implants=False)
    for k in range(2 * count - 1):
        if k == count - 1:
            continue
        j = k if k < count else k - count
        head = x0 + length - 2.16 if j % 2 == 0 else x0
        sk.rect("met1", head + 0.03, y0 + k * pitch + 0.05, head + 2.13, y0 + (k + 1) * pitch + w - 0.05)
    low, high = y0 + (count - 1) * pitch, y0 + count * pitch
    sk.rect("met1", x0 + 0.03, low + 0.05, x0 + 2.13, high + w - 0.05)
    sk.rect("met1", x0 - 0.73, low + 0.05, x0 + 0.03, low + w - 0.05)
    res_implants(sk, x0, y0, x0 + length, y0 + (2 * count - 1) * pitch + w)
    sk.terminal(x0 + 1.08, first, "down", y0 + 0.05)
    sk.terminal(x0 - 0.6, middle, "down", low + w - 0.05)
    sk.terminal(x0 + 1.08, last, "up", y0 + (2 * count - 1) * pitch + w - 0.05)
    return length


def moved(sk, dx, dy):
    out = Sketch()
    ox, oy = nm(dx), nm(dy)
    out.shapes = [(layer, x1 + ox, y1 + oy, x2 + ox, y2 + oy) for layer, x1, y1, x2, y2 in sk.shapes]
    out.terminals = [dict(t, x=t["x"] + ox / 1000, y=t["y"] + oy / 1000) for t in sk.terminals]
    return out


def bounds(sk):
    return (min(s[1] for s in sk.shapes) / 1000, min(s[2] for s in sk.shapes) / 1000,
            max(s[3] for s in sk.shapes) / 1000, max(s[4] for s in sk.shapes) / 1000)


def place_rows(rows, x_start, spans=None, island_gap=1.5, margin=0.8, y_start=0.0):
    # islands side by side in rows, with a channel of met2 tracks under, between and over the rows;
    # spans[k] are tall islands that stand right of rows k and k + 1 and reach over both
    spans = spans or {}
    right = {}
    for index, tall in spans.items():
        widths = [sum(bounds(island)[2] - bounds(island)[0] + island_gap for island in rows[k])
                  for k in (index, index + 1)]
        right[index] = x_start + max(widths)
    placed, tracks = [], []
    rising = {}
    y = y_start
    standing = []
    for index, row in enumerate(rows + [None]):
        tall = spans.get(index, []) if row is not None else []
        above = [t for island in (row or []) + tall for t in island.terminals if t["dir"] == "down"]
        # strips from below end on the lower tracks, strips from above on the upper ones
        up = sorted({t["net"] for t in rising.get(index, [])})
        down = sorted({t["net"] for t in above})
        order = [("up", net) for net in up] + [("down", net) for net in down]
        channel = {key: y + margin + k * TRACK_PITCH for k, key in enumerate(order)}
        tracks.append(channel)
        y += 2 * margin + max(0, len(order) - 1) * TRACK_PITCH
        if row is None:
            break
        bottom = min(bounds(island)[1] for island in row + tall)
        baseline = y - bottom
        current = []
        for group, x in ((row, x_start), (tall, right.get(index))):
            for island in group:
                left = bounds(island)[0]
                shifted = moved(island, x - left, baseline)
                reach = 2 if group is tall else 1
                for t in shifted.terminals:
                    t["channel"] = index if t["dir"] == "down" else index + reach
                    if t["dir"] == "up":
                        rising.setdefault(index + reach, []).append(t)
                current.append(shifted)
                x = bounds(shifted)[2] + island_gap
        placed.append(current)
        y = max(bounds(island)[3] for island in current[:len(row)] + standing)
        standing = current[len(row):]
    return placed, tracks, y


def connect_terminals(sk, placed, tracks):
    reach = {}
    for row in placed:
        for island in row:
            for t in island.terminals:
                number = t["channel"]
                ty = tracks[number][(t["dir"], t["net"])]
                reach.setdefault((number, t["dir"], t["net"]), []).append(t["x"])
                if t["dir"] == "down":
                    sk.rect("met1", t["x"] - 0.13, ty - 0.2, t["x"] + 0.13, t["y"])
                else:
                    sk.rect("met1", t["x"] - 0.13, t["y"], t["x"] + 0.13, ty + 0.2)
                via1(sk, t["x"], ty)
    return reach


def draw_tracks(sk, tracks, reach, columns):
    # each track runs only between its outermost via
    for number, channel in enumerate(tracks):
        for (direction, net), y in channel.items():
            xs = reach[(number, direction, net)] + columns.get(net, [])
            sk.rect("met2", min(xs) - 0.4, y - TRACK_WIDTH / 2, max(xs) + 0.4, y + TRACK_WIDTH / 2)


def draw_column(sk, x, net, tracks, ends=()):
    ys = [y for channel in tracks for (_, name), y in channel.items() if name == net]
    for y in ys:
        via2(sk, x, y)
    ys += list(ends)
    sk.rect("met3", x - COLUMN_WIDTH / 2, min(ys) - 0.3, x + COLUMN_WIDTH / 2, max(ys) + 0.3)


def stub(sk, x_column, x_end, y):
    via3(sk, x_column, y)
    sk.rect("met4", max(0.0, min(x_column, x_end) - 0.3), y - STUB_WIDTH / 2, max(x_column, x_end) + 0.3, y + STUB_WIDTH / 2)


def label(layout, cell, layer, text, x, y, half=0.25):
    cell.shapes(layout.layer(*PIN[layer])).insert(db.Box(nm(x - half), nm(y - half), nm(x + half), nm(y + half)))
    cell.shapes(layout.layer(*LABEL[layer])).insert(db.Text(text, nm(x), nm(y)))


def island(draw, *args, **kwargs):
    sk = Sketch()
    draw(sk, 0.0, 0.0, *args, **kwargs)
    return sk


def assemble(layout, name, rows, caps, pins, supplies, extra_wells=(), spans=None):
    cell = layout.create_cell(name)
    sk = Sketch()
    rail = 2.4
    placed, tracks, top = place_rows(rows, 2.0, spans, y_start=rail + 0.6)
    x_end = max(bounds(island)[2] for row in placed for island in row) + 0.5
    for row in placed:
        for piece in row:
            sk.shapes += piece.shapes
    for well in extra_wells:
        well(sk, placed)
    reach = connect_terminals(sk, placed, tracks)

    ground, supply = supplies
    count = {}
    for channel in tracks:
        for _, net in channel:
            count[net] = count.get(net, 0) + 1
    inner_caps = sorted({net for top_net, bottom_net, _, _ in caps for net in (top_net, bottom_net)} - set(pins) - set(supplies))
    cap_x = x_end + 3.0 + 2.4 + len(inner_caps) * COLUMN_PITCH
    cap_y = rail + 3.0
    stubs = {}
    for top_net, bottom_net, w, l in caps:
        (tx, ty), (bx, by) = mim(sk, cap_x, cap_y, w, l)
        stubs.setdefault(top_net, []).append((tx, ty))
        stubs.setdefault(bottom_net, []).append((bx, by))
        cap_y += l + 3.0
    height = max(top + 0.7 + rail, cap_y + rail)
    width = cap_x + max(w for _, _, w, _ in caps) + 0.7

    nets = sorted({net for net in count if count[net] > 1} | set(pins) | set(stubs) | set(supplies))
    taken = [y for points in stubs.values() for _, y in points]
    pin_y = {}
    for net in pins:
        ys = sorted(y for channel in tracks for (_, name), y in channel.items() if name == net) or [y for _, y in stubs[net]]
        base = y = ys[len(ys) // 2]
        step = 0
        while any(abs(y - other) < 1.2 for other in taken):
            step += 1
            y = base + (step + 1) // 2 * 1.2 * (1 if step % 2 else -1)
        taken.append(y)
        pin_y[net] = y

    def ends(net):
        found = [y for _, y in stubs.get(net, [])] + ([pin_y[net]] if net in pin_y else [])
        if net == ground:
            found.append(rail / 2)
        if net == supply:
            found.append(height - rail / 2)
        return found

    def extent(net):
        ys = [y for channel in tracks for (_, name), y in channel.items() if name == net] + ends(net)
        return min(ys) - 0.6, max(ys) + 0.6

    # pins and supplies have their columns on the left edge, by the pins; a net on a capacitor
    # has its column between the islands and the capacitors, and any other net one over its own
    # vias, so that no inner node of the amplifier runs the width of the cell
    edge = [net for net in nets if net in pin_y or net in supplies]
    placement = {net: [0.6 + 0.6 + slot * COLUMN_PITCH] for slot, net in enumerate(edge)}
    for net in supplies:
        placement[net].append(x_end - 1.0 - (COLUMN_PITCH if net == supply else 0.0))
    for slot, net in enumerate(inner_caps):
        placement[net] = [x_end + 0.6 + slot * COLUMN_PITCH]
    busy = [(x, *extent(net)) for net in placement for x in placement[net]]
    for net in nets:
        if net in placement:
            continue
        low, high = extent(net)
        xs = sorted(x for (_, _, name), points in reach.items() if name == net for x in points)
        centre = snap(xs[len(xs) // 2])
        for step in itertools.count():
            x = centre + (step + 1) // 2 * 0.6 * (1 if step % 2 else -1)
            if all(abs(x - other) >= COLUMN_PITCH or high < bottom or low > top_y for other, bottom, top_y in busy):
                break
        placement[net] = [x]
        busy.append((x, low, high))
    for net in nets:
        for x in placement[net]:
            draw_column(sk, x, net, tracks, ends(net))
        for px, py in stubs.get(net, []):
            stub(sk, placement[net][0], px, py)
        if net in pin_y:
            stub(sk, placement[net][0], 0.0, pin_y[net])
    draw_tracks(sk, tracks, reach, placement)
    sk.rect("met3", 0.0, 0.0, width, rail)
    sk.rect("met3", 0.0, height - rail, width, height)
    sk.emit(layout, cell)

    for net, y in pin_y.items():
        label(layout, cell, "met4", net, 0.3, y)
    label(layout, cell, "met3", ground, 1.0, rail / 2)
    label(layout, cell, "met3", supply, 1.0, height - rail / 2)
    return cell, (width, height), pin_y


def pairs(pattern, units, source, gate, drains):
    # two fingers a unit around a shared drain, units named by pattern letters
    fingers = []
    for letter in pattern * units:
        drain = drains[letter]
        gate_net = gate[letter] if isinstance(gate, dict) else gate
        fingers += [(source, gate_net, drain), (drain, gate_net, source)]
    return fingers


def draw_ota1(layout):
    dummy_n = ("VSSA", "VSSA", "VSSA")
    dummy_tail = ("tail", "tail", "tail")

    loads = [dummy_n] + pairs("ABBA", 1, "VSSA", "IBIAS", {"A": "d1p", "B": "d1n"}) + [dummy_n]
    row1 = [island(mos, "nfet", 22, 16, loads, lvt=True, body="VSSA")]

    # single fingers of mb1 and mb2 face the same way, hence the breaks
    bias = [("ctail", "IBIAS", "VSSA"), ("VSSA", "IBIAS", "IBIAS"), ("IBIAS", "IBIAS", "VSSA"),
            ("VSSA", "IBIAS", "pbl"), ("VSSA", "IBIAS", "pbh"), ("VSSA", "IBIAS", "ctail")]
    sinks = (pairs("A", 1, "VSSA", "ncm", {"A": "d1p"}) + pairs("A", 1, "VSSA", "ncm", {"A": "ncm"})
             + pairs("A", 1, "VSSA", "ncm", {"A": "d1n"}))
    sense = [("dc1", "cmg", "ctail"), ("ctail", "VCM", "dc2"), ("dc2", "VCM", "ctail"), ("ctail", "cmg", "dc1")]
    row2 = [island(mos, "nfet", 20, 16, bias, lvt=True, body="VSSA"),
            island(mos, "nfet", 2, 4, sinks, lvt=True, body="VSSA"),
            island(mos, "nfet", 5, 1, sense, lvt=True, body="VSSA"),
            island(mos, "nfet", 1, 1, [("ncas", "ncas", "VSSA")], lvt=True, body="VSSA"),
            island(mos, "nfet", 2, 16, [("INP", "IBIAS", "VSSA"), ("VSSA", "IBIAS", "INN")], lvt=True, body="VSSA"),
            island(res_high_po_vertical, 1.41, 2, "d1p", "zp"),
            island(res_high_po_vertical, 1.41, 2, "d1n", "zn"),
            island(res_high_po_vertical, 0.35, 9.1, "cms", "cmg")]

    quad_a = pairs("A", 3, "tail", "INP", {"A": "d1p"}) + pairs("A", 3, "tail", "INN", {"A": "d1n"})
    quad_b = pairs("A", 3, "tail", "INN", {"A": "d1n"}) + pairs("A", 3, "tail", "INP", {"A": "d1p"})
    half = pairs("A", 3, "VDDA", "pbl", {"A": "tail"})
    tail = half + [("VDDA", "pbl", "pbl")] + half
    amplifier = (pairs("A", 1, "VDDA", "dc1", {"A": "dc1"}) + pairs("A", 2, "VDDA", "dc2", {"A": "ncm"})
                 + pairs("A", 1, "VDDA", "dc2", {"A": "dc2"}))
    references = [("pbh", "pbh", "VDDA"), ("VDDA", "pbh", "ncas")]
    row3 = [island(mos, "pfet", 20, 2, [dummy_tail] + quad_a + [dummy_tail], body="tail"),
            island(mos, "pfet", 20, 2, tail, lvt=True, body="VDDA"),
            island(mos, "pfet", 2.5, 1, amplifier, lvt=True, body="VDDA"),
            island(mos, "pfet", 10, 2, references, body="VDDA")]
    row4 = [island(mos, "pfet", 20, 2, [dummy_tail] + quad_b + [dummy_tail], body="tail"),
            island(res_stack, 0.35, 501.6 / 8, 8, "OUTP", "cms", "OUTN")]

    # the output stage stands beside the pair rows, its fingers as long as both rows
    drivers = pairs("ABBA", 1, "VSSA", {"A": "d1p", "B": "d1n"}, {"A": "s6p", "B": "s6n"})
    cascode_p = pairs("A", 2, "s6p", "ncas", {"A": "OUTP"})
    cascode_n = pairs("A", 2, "s6n", "ncas", {"A": "OUTN"})
    outputs = pairs("ABBA", 1, "VDDA", "pbh", {"A": "OUTP", "B": "OUTN"})
    stage = [island(mos, "nfet", 50, 1, drivers, body="VSSA"),
             island(mos, "nfet", 50, 0.5, cascode_p, lvt=True, body="VSSA"),
             island(mos, "nfet", 50, 0.5, cascode_n, lvt=True, body="VSSA"),
             island(mos, "pfet", 50, 2, outputs, body="VDDA")]

    def pair_well(sk, placed):
        lower, upper = bounds(placed[2][0]), bounds(placed[3][0])
        sk.rect("nwell", lower[0], lower[1] + 0.01, lower[2], upper[1] + 0.01)

    caps = [("zp", "OUTP", 35, 35), ("zn", "OUTN", 35, 35),
            ("OUTP", "cms", 6.92, 6.92), ("OUTN", "cms", 6.92, 6.92)]
    pins = ["INP", "INN", "OUTP", "OUTN", "VCM", "IBIAS"]
    cell, size, pin_y = assemble(layout, "ota1", [row1, row2, row3, row4], caps, pins,
                                 ("VSSA", "VDDA"), [pair_well], {2: stage})
    return cell


def pins_of(cell):
    # labelled pins of a cell: {text: (metal, x, y)}
    layout = cell.layout()
    pins = {}
    for metal, (number, datatype) in LABEL.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.text
                pins[text.string] = (metal, text.x * layout.dbu, text.y * layout.dbu)
    return pins


# core floorplan: resistor array on top, buses below it, then C1, the DAC switches, the
# chopper and ota1 side by side, and a VSSA rail along the bottom edge

BUSES = ["VSSA", "VGP", "VGN", "CP", "CN"] + [f"AP{k}" for k in range(7)] + \
    [f"AN{k}" for k in range(7)] + ["V1P", "V1N"]
BUS_PITCH = 1.4
PIN_Y = 6.0
X_C1, Y_C1 = 15.0, 10.0
X_DAC, Y_DAC = 95.0, 140.0
X_CHOPPER, Y_CHOPPER = 150.0, 136.0
X_OTA = 175.0
BUS_LOW = 162.0
Y_ARRAY = BUS_LOW + (len(BUSES) - 1) * BUS_PITCH + 5.0


def inner_name(net):
    # labels of inner nets carry the schematic's hierarchical name
    if net[:2] in ("AP", "AN") and net[2:].isdigit():
        return f"xdac/xe{net[2:]}/{net[:2]}"
    return net


def draw_core(layout, ota):
    cell = layout.create_cell("core")
    d = Drawing(layout, cell)
    bus_y = {net: BUS_LOW + (len(BUSES) - 1 - i) * BUS_PITCH for i, net in enumerate(BUSES)}
    taps = {net: [] for net in BUSES}

    # resistor array, its tracks ending on the buses
    array, exits, (array_width, ring_low, _) = draw_array(
        layout, {net: y - Y_ARRAY for net, y in bus_y.items()})
    d.place(array, 0, Y_ARRAY)
    for net, xs in exits.items():
        for x in xs:
            d.via2(x, bus_y[net])
            taps[net].append(x)
    x = 3.0
    d.via1(x, Y_ARRAY + ring_low + 0.3)
    d.box("met2", x - 0.13, bus_y["VSSA"], x + 0.13, Y_ARRAY + ring_low + 0.3)
    d.via2(x, bus_y["VSSA"])
    taps["VSSA"].append(x)

    # dac switches and chopper, each a row of equal devices so that their injection matches
    dac, dac_ends = switch_row(layout, "dac_switches", 10, 1.6, dac_devices(),
                               {"VREFP": 12.0, "VREFN": 13.0}, {"gates": PIN_Y - Y_DAC}, 14.0)
    d.place(dac, X_DAC, Y_DAC)
    chopper, chopper_ends = switch_row(layout, "chopper", 20, 2.4, CHOPPER, {},
                                       {"gates": PIN_Y - Y_CHOPPER, "SP": PIN_Y - Y_CHOPPER,
                                        "SN": PIN_Y - Y_CHOPPER}, 22.0)
    d.place(chopper, X_CHOPPER, Y_CHOPPER)
    for x0, y0, ends in ((X_DAC, Y_DAC, dac_ends), (X_CHOPPER, Y_CHOPPER, chopper_ends)):
        for net, points in ends.items():
            points = [(x0 + x, y0 + y) for x, y in points]
            if net in bus_y and net != "VSSA":
                for x, y in points:
                    d.box("met2", x - 0.13, y, x + 0.13, bus_y[net])
                    d.via2(x, bus_y[net])
                    taps[net].append(x)
            elif net == "VSSA":
                # the tap straps at the right-hand end rise to the VSSA bus clear of the row's buses
                x = points[0][0]
                for _, py in points:
                    d.via1(x, py)
                d.box("met2", x - 0.13, min(py for _, py in points), x + 0.13, bus_y["VSSA"])
                d.via2(x, bus_y["VSSA"])
                taps["VSSA"].append(x)
            elif net.startswith("VREF"):
                x, y = points[0]
                d.box("met2", x - 0.2, PIN_Y, x + 0.2, y + 0.25)
                d.label("met2", net, x, PIN_Y + 0.2, 0.13)
            else:
                x, y = points[0]
                d.label("met1" if net in ("SP", "SN") else "met2", net, x, y + 0.2, 0.13)

    # c1 lanes rise on met4 to the buses; V1P and V1N also run down to their pins
    c1, c1_top = draw_c1(layout)
    d.place(c1, X_C1, Y_C1)
    for net, lane in C1_LANES.items():
        x = X_C1 + lane
        d.box("met4", x - 0.5, Y_C1 + c1_top - 1, x + 0.5, bus_y[net] + 0.5)
        d.via3(x, bus_y[net])
        taps[net].append(x)
        if net in ("V1P", "V1N"):
            d.label("met4", net, x, Y_C1 - 1.5, 0.3)

    # ota1 with its left-edge pins on met4 lanes: up to the buses, or down to the pins
    d.place(ota, X_OTA, 0)
    pins = pins_of(ota)
    route = {"INP": "VGP", "INN": "VGN", "OUTP": "V1P", "OUTN": "V1N"}
    up = sorted((p for p in pins if p in route), key=lambda p: -pins[p][2])
    down = sorted((p for p in pins if p in ("VCM", "IBIAS")), key=lambda p: pins[p][2])
    for lane, name in enumerate(up + down):
        _, px, py = pins[name]
        x = X_OTA - 2.0 - 2.0 * lane
        px += X_OTA
        if name in route:
            # up pins are taken in falling order onto the inner lanes, so no stub crosses a lane
            d.box("met4", x - 0.5, py - 0.5, px + 0.3, py + 0.5)
            d.box("met4", x - 0.5, py - 0.5, x + 0.5, bus_y[route[name]] + 0.5)
            d.via3(x, bus_y[route[name]])
            taps[route[name]].append(x)
        else:
            # down pins cross the up lanes on met3
            d.box("met4", X_OTA - 1.0, py - 0.5, px + 0.3, py + 0.5)
            d.via3(X_OTA - 1.0, py)
            d.box("met3", x - 0.5, py - 0.5, X_OTA - 0.75, py + 0.5)
            d.via3(x, py)
            d.box("met4", x - 0.5, PIN_Y, x + 0.5, py + 0.5)
            d.label("met4", name, x, PIN_Y + 0.5, 0.3)
    _, px, py = pins["VDDA"]
    d.label("met3", "VDDA", X_OTA + px, py, 0.3)

    # VSSA rail along the bottom into ota1's own, tied to the bus at the left edge
    _, px, py = pins["VSSA"]
    d.box("met3", 0, 0, X_OTA + px, 2.4)
    x = 1.0
    d.via3(x, 1.2)
    d.box("met4", x - 0.5, 1.0, x + 0.5, bus_y["VSSA"] + 0.5)
    d.via3(x, bus_y["VSSA"])
    taps["VSSA"].append(x)
    d.label("met3", "VSSA", X_OTA + px, py, 0.3)

    # buses
    for net, xs in taps.items():
        y = bus_y[net]
        d.box("met3", min(xs) - 0.5, y - 0.3, max(xs) + 0.5, y + 0.3)
        if net != "VSSA":
            d.label("met3", inner_name(net), min(xs) - 0.2, y, 0.15)
    return cell


def render(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout",
                                       "tech", "sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1000, 800)


def main():
    gds = os.path.join("build", "layout", "core.gds")
    if sys.argv[1:2] == ["--png"]:
        render(gds, sys.argv[2])
        return
    layout = db.Layout()
    layout.dbu = 0.001
    draw_core(layout, draw_ota1(layout))
    out = sys.argv[1] if len(sys.argv) > 1 else gds
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)


if __name__ == "__main__":
    main()
