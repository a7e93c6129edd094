# Comparator core layout

from collections import defaultdict

import klayout.db as db

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0), "tgo": (44, 0), "via3": (49, 0),
    "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "salblock": (28, 0), "extblock": (111, 0),
}
# Wiring that balances the mirrored nets of the preamplifier, in um: extensions of the D1P and D2P
# strips and VDD lines beside the D1N and D2N risers. They were set from the extracted netlist.
D1P_EXTENSION = 9.560
D2P_EXTENSION = 12.810
D1N_VDD_STUB = 0.140
D2N_VDD_STUB = 1.145
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
GRID = 0.005
WIRE = 0.29
PAD = 0.29

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("comparator")


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hline(layer, y, x1, x2, width=WIRE):
    rect(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vline(layer, x, y1, y2, width=WIRE):
    rect(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def via(lower, x, y, pad=PAD):
    """One cut from metal number lower to the metal above it."""
    square(f"via{lower}", x, y, 0.19)
    square(METALS[lower - 1], x, y, pad)
    square(METALS[lower], x, y, pad)


def stack(x, y, lower, upper):
    """Cuts from metal lower up to metal upper at one point, with pads large enough for the area rules."""
    for level in range(lower, upper):
        via(level, x, y, 0.29 if level == lower else 0.4)
    square(METALS[upper - 1], x, y, 0.4 if upper > lower + 1 else PAD)


def label(metal, text, x, y):
    """A net name on the label purpose of a metal, in the top cell."""
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


def place(name, x, y, **parameters):
    """Place one PCell of the kit and return its shapes in top coordinates, by layer."""
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
    transform = db.DTrans(snap(x), snap(y))
    top.insert(db.DCellInstArray(cell.cell_index(), transform))
    shapes = {}
    for key, layer in LAYERS.items():
        boxes = set()
        iterator = cell.begin_shapes_rec(layout.layer(*layer))
        while not iterator.at_end():
            if iterator.shape().is_box() or iterator.shape().is_polygon():
                box = iterator.shape().dbbox().transformed(iterator.dtrans())
                boxes.add((round(box.left + x, 3), round(box.bottom + y, 3), round(box.right + x, 3), round(box.top + y, 3)))
            iterator.next()
        shapes[key] = sorted(boxes)
    return shapes


class Mos:
    """A transistor PCell with its source and drain columns and its gate fingers."""

    def __init__(self, kind, x, y, w, l, ng=1):
        self.length = l
        shapes = place(kind, x, y, w=f"{w}u", l=f"{l}u", ng=ng)
        active = db.DBox()
        for box in shapes["activ"]:
            active += db.DBox(*box)
        self.x0, self.y0, self.x1, self.y1 = active.left, active.bottom, active.right, active.top
        self.cols = sorted({(box[0] + box[2]) / 2 for box in shapes["metal1"]})
        self.gates = sorted({(box[0] + box[2]) / 2 for box in shapes["gatpoly"]})

    def gate(self, index, side):
        """Contact a gate finger beyond the active area; side is +1 for the top and -1 for the bottom."""
        x = self.gates[index]
        edge = self.y1 if side > 0 else self.y0
        width = max(self.length, 0.3)
        rect("gatpoly", x - width / 2, edge + side * 0.18, x + width / 2, edge + side * 0.48)
        y = edge + side * 0.33
        square("cont", x, y, 0.16)
        rect("metal1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)
        return x, y

    def gates_line(self, indices, side):
        """Contact several fingers and join them with a Metal1 line; returns the line's height and ends."""
        points = [self.gate(index, side) for index in indices]
        y = points[0][1]
        xs = [x for x, _ in points]
        rect("metal1", min(xs) - 0.13, y - 0.13, max(xs) + 0.13, y + 0.13)
        return y, min(xs), max(xs)

    def column(self, index, y):
        """A Via1 on a source or drain column, extending its Metal1 where the via lies beyond the active area."""
        x = self.cols[index]
        if y + 0.145 > self.y1:
            rect("metal1", x - 0.08, self.y1 - 0.1, x + 0.08, y)
        if y - 0.145 < self.y0:
            rect("metal1", x - 0.08, self.y0 + 0.1, x + 0.08, y)
        via(1, x, y)
        return x, y

    def strip(self, indices, y, reach=()):
        """Join columns with a Metal2 strip at height y, long enough to reach the points in reach."""
        xs = [self.column(index, y)[0] for index in indices] + list(reach)
        hline("metal2", y, min(xs), max(xs))
        return min(xs), max(xs)


def ptap(x1, y1, x2, y2):
    """Substrate tie: P+ Activ with a row of contacts and Metal1 along its length."""
    rect("activ", x1, y1, x2, y2)
    rect("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    contacts(x1, y1, x2, y2)


def ntap(x1, y1, x2, y2, well=0.4):
    """NWell tie: N+ Activ in the well with a row of contacts and Metal1."""
    rect("activ", x1, y1, x2, y2)
    rect("nwell", x1 - well, y1 - well, x2 + well, y2 + well)
    contacts(x1, y1, x2, y2)


def contacts(x1, y1, x2, y2):
    """A row of contacts along the longer side of a tie, under a Metal1 strip."""
    horizontal = x2 - x1 > y2 - y1
    length = (x2 - x1) if horizontal else (y2 - y1)
    count = max(1, int((length - 0.14 - 0.16) / 0.38) + 1)
    start = ((x1 if horizontal else y1) + (x2 if horizontal else y2)) / 2 - (count - 1) * 0.38 / 2
    for n in range(count):
        along = start + n * 0.38
        x, y = (along, (y1 + y2) / 2) if horizontal else ((x1 + x2) / 2, along)
        square("cont", x, y, 0.16)
    if horizontal:
        rect("metal1", x1 + 0.02, (y1 + y2) / 2 - 0.13, x2 - 0.02, (y1 + y2) / 2 + 0.13)
    else:
        rect("metal1", (x1 + x2) / 2 - 0.13, y1 + 0.02, (x1 + x2) / 2 + 0.13, y2 - 0.02)


def tie_dummy(device, side):
    """Short a dummy's gate, source and drain together and reach out beyond its active area on side."""
    y, _, _ = device.gates_line(range(len(device.gates)), side)
    for x in device.cols:
        rect("metal1", x - 0.08, y, x + 0.08, device.y1 if side > 0 else device.y0)
    rect("metal1", device.cols[0] - 0.08, y - 0.13, device.cols[-1] + 0.08, y + 0.13)
    return y


def resistors(x, y, lengths, pitch=1.0):
    """rppd stripes side by side; returns the bottom and top contact centres of each."""
    ends = []
    for n, length in enumerate(lengths):
        left = x + n * pitch
        place("rppd", left, y, w="0.5u", l=f"{length}u")
        ends.append(((left + 0.25, y - 0.28), (left + 0.25, y + length + 0.28)))

    # Merge the implant and blocking layers of neighbours, which would otherwise leave narrow gaps.
    # Groups of unequal length meet halfway between their stripes.
    for length in sorted(set(lengths)):
        indices = [n for n, each in enumerate(lengths) if each == length]
        left, right = x + indices[0] * pitch, x + indices[-1] * pitch
        low = left - 0.2 if indices[0] == 0 else left + 0.25 - pitch / 2
        high = right + 0.7 if indices[-1] == len(lengths) - 1 else right + 0.25 + pitch / 2
        for layer in ("psd", "extblock"):
            rect(layer, low, y - 0.61, high, y + length + 0.61)
        rect("salblock", low, y, high, y + length)
    return ends


def jumper(a, b, metal=1):
    """Join two resistor contacts at the same height, on Metal1 or over other contacts on Metal2."""
    if metal == 1:
        rect("metal1", a[0] - 0.23, a[1] - 0.15, b[0] + 0.23, b[1] + 0.15)
    else:
        via(1, *a)
        via(1, *b)
        hline("metal2", a[1], a[0], b[0])


def rows(low, high, low_top, high_bottom, rails, tracks):
    """A PMOS row under an NMOS row with a channel of tracks between them, one track height per net.

    Each device is (x, kind, w, l, ng, column nets, gate nets, gate sides). Gates face the channel and
    reach it through a stack beside the device, on its left (L), its right (R) or both (B). Columns on a
    rail net run straight to their rail, a column net of None stays unconnected, and every other terminal
    drops to the height of its net's track: from the PMOS row on Metal3 to a Metal2 track, from the NMOS row
    on Metal4 to a Metal5 track. So the drops of the two rows never meet, and each net joins its two
    tracks once, at one of its own drops where no drop of another net passes.
    Nets without a track return their stack points for outside wiring.
    """
    points, landed, drops = defaultdict(list), defaultdict(list), []

    def terminal(x, y, net, metal):
        points[net].append((x, y))
        if net not in tracks:
            return
        track = tracks[net]
        vline(f"metal{metal}", x, y, track, 0.4 if abs(y - track) < 0.85 else WIRE)
        drops.append((net, metal, x, min(y, track), max(y, track)))
        near = [other for other, each in landed[net] if each == metal and abs(other - x) < 0.6]

        # Join a drop that lands next to another one of its net, since their cuts would overlap
        if near:
            hline(f"metal{metal}", track, x, near[0])
            return
        via(metal - 1 if metal == 3 else metal, x, track)
        landed[net].append((x, metal))

    for row, edge, side, (rail, rail_y), metal in ((low, low_top, +1, rails[0], 3), (high, high_bottom, -1, rails[1], 4)):
        for x, kind, w, l, ng, column_nets, gate_nets, sides in row:
            height = w / ng
            device = Mos(kind, x, edge - height if side > 0 else edge, w, l, ng)
            for index, net in enumerate(column_nets):
                column_x = device.cols[index]
                if net == rail:
                    far = device.y0 if side > 0 else device.y1
                    rect("metal1", column_x - 0.08, far + 0.1 * side, column_x + 0.08, rail_y)
                elif net is not None:
                    y = device.y1 - 0.25 if side > 0 else device.y0 + 0.25
                    stack(column_x, y, 1, metal)
                    terminal(column_x, y, net, metal)
            groups = defaultdict(list)
            for index, net in enumerate(gate_nets if len(gate_nets) > 1 else gate_nets * ng):
                groups[net].append(index)
            for (net, indices), where in zip(groups.items(), sides):
                y, first, last = device.gates_line(indices, side)
                for stack_x in [device.x0 - 0.45] * (where in "LB") + [device.x1 + 0.45] * (where in "RB"):
                    rect("metal1", min(first, stack_x) - 0.13, y - 0.13, max(last, stack_x) + 0.13, y + 0.13)
                    stack(stack_x, y, 1, metal)
                    terminal(stack_x, y, net, metal)

    # Tracks, and one joint from Metal2 to Metal5 on each net that has both
    for net, ends in landed.items():
        track = tracks[net]
        lows = [x for x, metal in ends if metal == 3]
        highs = [x for x, metal in ends if metal == 4]
        if lows and highs:
            pairs = sorted(((low, high) for low in lows for high in highs), key=lambda pair: abs(pair[0] - pair[1]))
            # Prefer a Metal3 joint between two drops, else a full stack at a free place on the track
            candidates = [pair for pair in pairs if abs(pair[0] - pair[1]) < 0.6]
            others = [x for other, each in landed.items() if other != net and tracks[other] == track for x, _ in each]
            start = max([min(lows + highs) - 3.0] + [x + 1.0 for x in others if x < min(lows + highs)])
            end = min([max(lows + highs) + 3.0] + [x - 1.0 for x in others if x > max(lows + highs)])
            inside = (min(lows + highs), max(lows + highs))
            places = [start + 0.05 * k for k in range(int((end - start) / 0.05) + 1)]
            candidates += [(x, x) for x in highs + lows]
            candidates += [(x, x) for x in sorted(places, key=lambda x: max(inside[0] - x, x - inside[1], 0))]
            for low, high in candidates:
                span = (min(low, high) - 0.6, max(low, high) + 0.6)
                near = [drop for drop in drops if span[0] < drop[2] < span[1] and drop[3] - 0.6 < track < drop[4] + 0.6]
                if low == high:
                    crossing = [drop for drop in near if not (drop[0] == net and abs(drop[2] - low) < 1e-6)]
                else:
                    crossing = [drop for drop in near if drop[0] != net and (drop[1] != 4 or abs(drop[2] - high) < 0.6)]
                if not crossing:
                    break
            else:
                raise RuntimeError(f"no free place to join the tracks of {net}")

            # A short drop keeps its stack and the joint in one piece of Metal3, which avoids a notch
            for drop in drops:
                if drop[0] == net and drop[2] == high and drop[4] - drop[3] < 0.85:
                    vline("metal3", high, drop[3], drop[4], 0.4)

            # Join on Metal3 from the Metal4 drop, or put the missing cuts under a lone drop
            drops.append((net, 0, low, track, track))
            drops.append((net, 0, high, track, track))
            if low != high:
                via(3, high, track, 0.4)
                hline("metal3", track, low, high)
            else:
                for layer in ("via2", "via3", "via4"):
                    square(layer, low, track, 0.19)
                square("metal3", low, track, 0.4)
                square("metal4", low, track, 0.4)
                lows.append(low)
                highs.append(low)
        for xs, layer in ((lows, "metal2"), (highs, "metal5")):
            if xs:
                hline(layer, track, min(xs) - 0.3 * (len(set(xs)) == 1), max(xs) + 0.3 * (len(set(xs)) == 1))
    return points


def lay_out(entries, start, direction, gap=1.0):
    """Place row entries side by side from start, rightwards (+1) or leftwards (-1), and give each its x.

    An entry is (kind, w, l, ng, column nets, gate nets, gate sides); the gap widens where gate stacks
    of both neighbours face each other.
    """
    placed, cursor, previous = [], start, ""
    for kind, w, l, ng, column_nets, gate_nets, sides in entries:
        pitch = {0.13: 0.51, 0.5: 0.88, 0.6: 0.98, 0.8: 1.18, 1.0: 1.38, 1.5: 1.88}[l]
        width = ng * pitch + 0.3
        both = sides.replace("B", "LR")
        facing = ("R" in previous and "L" in both) if direction > 0 else ("L" in previous and "R" in both)
        cursor += direction * (gap + 0.6 * facing) if placed else 0
        x = cursor if direction > 0 else cursor - width
        placed.append((x, kind, w, l, ng, column_nets, gate_nets, sides))
        cursor = x + width if direction > 0 else x
        previous = both
    return placed


def mirrored(entries):
    """The same entries for the other half, with columns and gate sides in mirror order."""
    flip = {"L": "R", "R": "L"}
    result = []
    for kind, w, l, ng, column_nets, gate_nets, sides in entries:
        result.append((kind, w, l, ng, [rename(net) for net in reversed(column_nets)],
                       [rename(net) for net in reversed(gate_nets)], "".join(flip[s] for s in reversed(sides))))
    return result


def rename(net):
    pairs = {"OA": "OB", "P": "R", "OAB": "OBB", "SETR": "SETS", "OUTP": "OUTN"}
    pairs.update({value: key for key, value in pairs.items()})
    return pairs.get(net, net)


# Bias row: dummy, stage one tail, bias mirror, stage two tail, dummy
BIAS_Y = 2.0
x = 1.5
row = []
for w, ng in ((2.5, 1), (25, 10), (10, 4), (7.5, 3), (2.5, 1)):
    row.append(Mos("nmos", x, BIAS_Y, w, 2, ng))
    x = row[-1].x1 + 0.62
dummy_left, tail1, mirror, tail2, dummy_right = row
ptap(row[0].x0 - 1.2, BIAS_Y - 1.35, row[-1].x1 + 1.2, BIAS_Y - 0.99)

# Tie the dummies, join the mirror gates below the row
for dummy in (dummy_left, dummy_right):
    tie_dummy(dummy, +1)
bias_gate_y = BIAS_Y - 0.33
for device in (mirror, tail1, tail2):
    device.gates_line(range(len(device.gates)), -1)
rect("metal1", tail1.gates[0] - 0.13, bias_gate_y - 0.13, tail2.gates[-1] + 0.13, bias_gate_y + 0.13)

# Sources to VSS, and the VSS strip down to the tie at both ends
vss_y = BIAS_Y + 0.55
for device in row:
    indices = range(len(device.cols)) if device in (dummy_left, dummy_right) else range(1, len(device.cols), 2)
    for index in indices:
        device.column(index, vss_y)
left_end, right_end = dummy_left.x0 - 0.7, dummy_right.x1 + 0.7
hline("metal2", vss_y, left_end, right_end)
for end in (left_end, right_end):
    via(1, end, vss_y)
    vline("metal1", end, vss_y, BIAS_Y - 1.17, 0.26)

# Drains: the mirror's own gate, and the two tails
drain_y = BIAS_Y + 1.95
mirror.strip(range(0, 5, 2), drain_y)
tail1.strip(range(0, 11, 2), drain_y)
tail2.strip((0, 2), drain_y)
ibias_x = mirror.gates[1]
stack(ibias_x, bias_gate_y, 1, 3)
via(2, ibias_x, drain_y)
vline("metal3", ibias_x, bias_gate_y, drain_y)
label("metal3", "IBIAS", ibias_x, drain_y - 0.8)


# Input pairs, common centroid: stage one ABBAABBA, stage two ABBA, with dummies
PAIR_Y = 6.5
pair1_x = (tail1.x0 + tail1.x1) / 2 - 5.67
pair2_x = (tail2.x0 + tail2.x1) / 2 - 2.91
pair1 = Mos("nmos", pair1_x, PAIR_Y, 64, 1, 8)

# Raise stage two by 0.17 um, so that its upper gate line lies on the D1P strip of stage one
pair2 = Mos("nmos", pair2_x, PAIR_Y + 0.17, 14, 1, 4)
pair_dummies = [Mos("nmos", pair1.x0 - 2.3, PAIR_Y, 8, 1), Mos("nmos", pair1.x1 + 0.62, PAIR_Y, 8, 1),
                Mos("nmos", pair2.x0 - 2.3, pair2.y0, 3.5, 1), Mos("nmos", pair2.x1 + 0.62, pair2.y0, 3.5, 1)]
pair_tap_y = PAIR_Y - 1.17
ptap(pair_dummies[0].x0 - 1.2, PAIR_Y - 1.35, pair_dummies[-1].x1 + 1.2, PAIR_Y - 0.99)
for dummy in pair_dummies:
    tie_dummy(dummy, +1)
    for x in dummy.cols:
        rect("metal1", x - 0.08, dummy.y0 + 0.1, x + 0.08, pair_tap_y)

# Stage one: XM1 (INP, D1N) on fingers 0 3 4 7, XM2 (INN, D1P) on 1 2 5 6
inp_y, _, _ = pair1.gates_line((0, 3, 4, 7), +1)
inn_y, _, _ = pair1.gates_line((1, 2, 5, 6), -1)
label("metal1", "INP", pair1.gates[3], inp_y)
label("metal1", "INN", pair1.gates[3], inn_y)
t1_y, d1p_y, d1n_y = PAIR_Y + 1.0, PAIR_Y + 4.0, PAIR_Y + 7.0
pair1.strip((1, 3, 5, 7), t1_y)
t1_x = pair1.gates[3]
via(2, t1_x, t1_y)
via(2, t1_x, drain_y)
vline("metal3", t1_x, drain_y, t1_y)

# Stage two: XM4 (D1P, D2N) on fingers 0 3, XM5 (D1N, D2P) on 1 2
pair2.gates_line((0, 3), +1)
d1n_gate_y, _, _ = pair2.gates_line((1, 2), -1)
t2_y, d2n_y, d2p_y = pair2.y0 + 0.5, pair2.y0 + 1.75, pair2.y0 + 3.0
pair2.strip((1, 3), t2_y)
t2_x = pair2.gates[1]
via(2, t2_x, t2_y)
via(2, t2_x, drain_y)
vline("metal3", t2_x, drain_y, t2_y)

# Stage one outputs to the stage two gates
pair1.strip((2, 6), d1p_y, (pair1.cols[0], pair2.gates[0]))
hline("metal2", d1p_y, pair1.cols[0] - D1P_EXTENSION, pair1.cols[0], 1.4)
via(1, pair2.gates[0], d1p_y)
d1n_x = pair2.gates[2]
pair1.strip((0, 4, 8), d1n_y, (d1n_x,))
via(2, d1n_x, d1n_y)
vline("metal3", d1n_x, d1n_y, d1n_gate_y)
stack(d1n_x, d1n_gate_y, 1, 3)


# Load resistors, interdigitated with a dummy at each end. Stage one: D A B B A D,
# stage two: D A B B A A B B A D, where A loads the P output and B the N output.
RES_Y = PAIR_Y + 11.0
vdd_rail_y = RES_Y - 1.2
load1 = resistors(pair1.gates[3] - 3.25, RES_Y, [23.5] * 6)
load2 = resistors(pair_dummies[3].x1 + 1.0 - 7.25, RES_Y, [38.5] * 10)
(bottom, top_end) = zip(*load1)
jumper(top_end[1], top_end[4], 2)
jumper(top_end[2], top_end[3])
(bottom2, top2) = zip(*load2)
jumper(top2[1], top2[4], 2)
jumper(top2[2], top2[3])
jumper(top2[5], top2[8], 2)
jumper(top2[6], top2[7])
jumper(bottom2[4], bottom2[5])
jumper(bottom2[3], bottom2[6], 2)

# Supply ends down to the VDD rail, dummies shorted end to end
for x, y in (bottom[0], bottom[1], bottom[2], bottom[5], bottom2[0], bottom2[1], bottom2[2], bottom2[9]):
    vline("metal1", x, y, vdd_rail_y, 0.26)
    via(1, x, vdd_rail_y)
for (x, y_low), (_, y_high) in (load1[0], load1[5], load2[0], load2[9]):
    stack(x, y_high, 1, 3)
    stack(x, y_low, 1, 3)
    vline("metal3", x, y_low, y_high)
hline("metal2", vdd_rail_y, bottom[0][0] - 1.0, bottom2[9][0] + 1.0, 0.6)

# Outputs down to the pair strips
for (x, y), strip_y in ((bottom[3], d1n_y), (bottom[4], d1p_y), (bottom2[7], d2n_y), (bottom2[8], d2p_y)):
    stack(x, y, 1, 3)
    via(2, x, strip_y)
    vline("metal3", x, y, strip_y)
pair2.strip((0, 4), d2n_y, (bottom2[7][0],))
pair2.strip((2,), d2p_y, (bottom2[8][0],))

# Mirror each dummy's short across the output risers with a VDD line: on the supply end of stage
# one's other load, and from the rail for stage two, whose neighbouring end is inside its load
(x, y_low), (_, y_high) = load1[2]
stack(x, y_low, 1, 3)
vline("metal3", x, y_low - D1N_VDD_STUB, y_high)
(x, _), (_, y_high) = load2[6]
via(2, x, vdd_rail_y)
vline("metal3", x, vdd_rail_y - D2N_VDD_STUB, y_high)
hline("metal2", d2p_y, 54.0, 54.0 + D2P_EXTENSION)


# Storage capacitors as a matched pair, the axis of the latch between them
AXIS = 74.7
CAP_Y = 4.6
cap_exits, cap_tabs = [], []
for left, tab in ((AXIS - 18.1, AXIS - 1.0), (AXIS + 1.1, AXIS + 1.0)):
    place("cmim", left, CAP_Y, w="17u", l="17u")
    middle = left + 8.5
    rect("metal5", tab - 0.5, CAP_Y - 0.6, tab + 0.5, CAP_Y - 2.0)
    via(4, tab, CAP_Y - 1.7)
    rect("topmetal1", middle - 0.82, CAP_Y + 16.0, middle + 0.82, CAP_Y + 20.6)
    rect("metal5", middle - 0.45, CAP_Y + 19.2, middle + 0.45, CAP_Y + 20.4)
    square("topvia1", middle, CAP_Y + 19.9, 0.42)
    via(4, middle, CAP_Y + 19.45)
    square("metal4", middle, CAP_Y + 19.45, 0.4)
    cap_exits.append(middle)
    cap_tabs.append(tab)
for middle, tab, top_name, bottom_name in zip(cap_exits, cap_tabs, ("OUTP", "OUTN"), ("D2P", "D2N")):
    label("topmetal1", top_name, middle, CAP_Y + 18.0)
    label("metal5", bottom_name, tab, CAP_Y - 1.2)

# Stage two outputs to the bottom plates on Metal4 below the capacitors. The bottom-plate tabs sit
# beside the axis and the bus heights differ by half the strip pitch, so both routes are of one length.
for strip_y, riser_x, bus_y, tab in ((d2p_y, 53.0, 2.0, cap_tabs[0]), (d2n_y, 54.0, 1.375, cap_tabs[1])):
    hline("metal2", strip_y, pair2.cols[2], 54.0)
    via(2, riser_x, strip_y)
    vline("metal3", riser_x, strip_y, bus_y)
    via(3, riser_x, bus_y)
    hline("metal4", bus_y, riser_x, tab)
    vline("metal4", tab, bus_y, CAP_Y - 1.7)

# Latch: PMOS row on the VDD rail, NMOS row under the VSS rail, tracks between
LATCH_P = 35.0
latch_tracks = [LATCH_P + 0.89 + 0.5 * n for n in range(9)]
LATCH_N = latch_tracks[-1] + 0.89
latch_vdd_y, latch_vss_y = LATCH_P - 4.8, LATCH_N + 4.8

# Give P and R one track, and OA and OB two tracks between VSS shields, so that each side of the
# StrongARM sees the same neighbours; its offset follows the balance of these nodes closely. OAB and
# OBB sit on the far end of the other side's track, each beside the other regeneration node.
tracks = {}
for n, nets in enumerate((("CLK", "S", "Q"), ("EN", "P", "R", "QB"), ("CLKB", "SETS"), (), ("OA", "OBB"),
                          ("OB", "OAB"), (), ("SETR",), ("FIREB",))):
    tracks.update({net: latch_tracks[n] for net in nets})
tail = ("pmos", 8, 0.13, 2, ["VDD", "S", "VDD"], ["FIREB"], "B")
p_half = [("pmos", 4, 0.5, 1, ["P", "S"], ["OUTP"], "L"), ("pmos", 6, 0.8, 2, ["OA", "P", "OA"], ["OB"], "L"),
          ("pmos", 1, 0.13, 1, ["OAB", "VDD"], ["OA"], "L"), ("pmos", 1, 0.13, 1, ["SETR", "VDD"], ["OAB"], "L")]
p_clock = [("pmos", 4, 0.13, 2, ["FIREB", "VDD", "FIREB"], ["CLKB", "EN"], "LR"), ("pmos", 1, 0.13, 1, ["CLKB", "VDD"], ["CLK"], "L")]
p_nor = [("pmos", 4, 0.13, 2, ["VDD", None, "QB"], ["SETS", "Q"], "LR"), ("pmos", 4, 0.13, 2, ["VDD", None, "Q"], ["SETR", "QB"], "LR")]
n_half = [("nmos", 1, 0.13, 2, ["OA", "VSS", "P"], ["FIREB"], "R"), ("nmos", 4, 1.5, 1, ["VSS", "OA"], ["OB"], "L"),
          ("nmos", 0.5, 0.13, 1, ["OAB", "VSS"], ["OA"], "L"), ("nmos", 0.5, 0.13, 1, ["SETR", "VSS"], ["OAB"], "L")]
n_clock = [("nmos", 4, 0.13, 2, ["FIREB", None, "VSS"], ["CLKB", "EN"], "LR"), ("nmos", 0.5, 0.13, 1, ["CLKB", "VSS"], ["CLK"], "L")]
n_nor = [("nmos", 1, 0.13, 2, ["VSS", "QB", "VSS"], ["SETS", "Q"], "LR"), ("nmos", 1, 0.13, 2, ["VSS", "Q", "VSS"], ["SETR", "QB"], "LR")]
latch_low = (lay_out([tail] + p_half + p_clock, AXIS + 0.66, -1, 1.0)
             + lay_out([tail] + mirrored(p_half) + p_nor, AXIS - 0.66, +1, 1.0)[1:])
latch_high = (lay_out(n_half + n_clock, AXIS - 0.8, -1, 1.0)
              + lay_out(mirrored(n_half) + n_nor, AXIS + 0.8, +1, 1.0))
latch = rows(latch_low, latch_high, LATCH_P, LATCH_N, (("VDD", latch_vdd_y), ("VSS", latch_vss_y)), tracks)
latch_left = min(entry[0] for entry in latch_low + latch_high) - 1.0
latch_right = max(entry[0] for entry in latch_low + latch_high) + 3.0
ntap(latch_left, latch_vdd_y - 0.18, latch_right, latch_vdd_y + 0.18)
rect("nwell", latch_left - 0.4, latch_vdd_y - 0.6, latch_right + 0.4, LATCH_P + 0.31)
ptap(latch_left, latch_vss_y - 0.18, latch_right, latch_vss_y + 0.18)

# Shield on Metal5 as well as Metal2, because the NMOS drops join each net's track on Metal5
shield_x = latch_left - 0.5
for n in (3, 6):
    hline("metal2", latch_tracks[n], shield_x, latch_right)
    hline("metal5", latch_tracks[n], shield_x, latch_right)
    stack(shield_x, latch_tracks[n], 2, 5)
vline("metal3", shield_x, latch_tracks[3], latch_vss_y)
hline("metal1", latch_vss_y, shield_x, latch_left, 0.26)
stack(shield_x, latch_vss_y, 1, 3)

# Run FIREB to the mirror image of its clock gate end, so that it crosses the drops of OA and OB alike
fireb_left = min(x for x, _ in latch["FIREB"])
for metal in ("metal2", "metal5"):
    hline(metal, latch_tracks[8], fireb_left, 2 * AXIS - fireb_left)

# Run SETS from its inverter to where SETR starts, so that both set lines cross the drops of OA and OB
setr_left = min(x for x, _ in latch["SETR"])
for metal, row_y in (("metal2", LATCH_P), ("metal5", LATCH_N)):
    sets_left = min(x for x, y in latch["SETS"] if abs(y - row_y) < 0.5)
    hline(metal, latch_tracks[2], setr_left, sets_left)

for net, name in (("CLK", "CLK"), ("EN", "LATCH_EN"), ("Q", "DEC"), ("QB", "DECB")):
    label("metal3", name, *latch[net][0])

# Level shifter for the auto-zero switches: PMOS row on the VDDHV rail, NMOS row under the VSS rail
SHIFT_X = 58.5
SHIFT_P = latch_vss_y + 6.4
shift_tracks = [SHIFT_P + 0.89 + 0.5 * n for n in range(9)]
SHIFT_N = shift_tracks[-1] + 0.89
shift_vddhv_y, shift_vss_y = SHIFT_P - 3.8, SHIFT_N + 4.2
tracks = {}
for n, nets in enumerate((("IN", "OUT"), ("INB", "OUTB"), ("CX",), ("CY",), ("VDD",), ("NODEX",), ("NODEY",),
                          ("OUTBUF",), ("OUTBBUF",))):
    tracks.update({net: shift_tracks[n] for net in nets})
shift_low = lay_out([("pmos", 1, 0.13, 1, ["INB", None], ["IN"], "R")], SHIFT_X + 0.6, +1)
shift_low += lay_out([("pmosHV", 0.4, 1.0, 1, ["NODEX", "VDDHV"], ["NODEY"], "R"),
                      ("pmosHV", 0.4, 1.0, 1, ["VDDHV", "NODEY"], ["NODEX"], "R"),
                      ("pmosHV", 1, 0.6, 1, ["OUTBUF", "VDDHV"], ["NODEY"], "R"),
                      ("pmosHV", 1, 0.6, 1, ["OUTBBUF", "VDDHV"], ["NODEX"], "R"),
                      ("pmosHV", 12, 0.6, 4, ["OUT", "VDDHV", "OUT", "VDDHV", "OUT"], ["OUTBUF"], "R"),
                      ("pmosHV", 12, 0.6, 4, ["OUTB", "VDDHV", "OUTB", "VDDHV", "OUTB"], ["OUTBBUF"], "R")],
                     SHIFT_X + 6.0, +1, 1.4)
shift_high = lay_out([("nmos", 0.5, 0.13, 1, ["INB", "VSS"], ["IN"], "L"), ("nmos", 4, 0.13, 2, ["CX", "VSS", "CX"], ["IN"], "L"),
                      ("nmos", 4, 0.13, 2, ["CY", "VSS", "CY"], ["INB"], "L")], SHIFT_X + 0.6, +1)
shift_high += lay_out([("nmosHV", 12, 0.6, 4, ["NODEX", "CX", "NODEX", "CX", "NODEX"], ["VDD"], "L"),
                       ("nmosHV", 12, 0.6, 4, ["NODEY", "CY", "NODEY", "CY", "NODEY"], ["VDD"], "L"),
                       ("nmosHV", 1.5, 0.6, 1, ["OUTBUF", "VSS"], ["NODEY"], "L"),
                       ("nmosHV", 1.5, 0.6, 1, ["OUTBBUF", "VSS"], ["NODEX"], "L"),
                       ("nmosHV", 6, 0.6, 2, ["OUT", "VSS", "OUT"], ["OUTBUF"], "L"),
                       ("nmosHV", 6, 0.6, 2, ["OUTB", "VSS", "OUTB"], ["OUTBBUF"], "L")], SHIFT_X + 9.0, +1, 1.4)
shift = rows(shift_low, shift_high, SHIFT_P, SHIFT_N, (("VDDHV", shift_vddhv_y), ("VSS", shift_vss_y)), tracks)
shift_right = max(entry[0] for entry in shift_low + shift_high) + 5.0
hv_left = shift_low[1][0] - 1.2
ntap(hv_left, shift_vddhv_y - 0.18, shift_right, shift_vddhv_y + 0.18, 0.62)
rect("nwell", hv_left - 0.62, shift_vddhv_y - 0.8, shift_right + 0.62, SHIFT_P + 0.62)
rect("tgo", hv_left - 0.62, shift_vddhv_y - 0.8, shift_right + 0.62, SHIFT_P + 0.62)
rect("tgo", shift_high[3][0] - 0.8, SHIFT_N - 0.8, shift_right + 0.62, shift_vss_y - 0.6)
ptap(SHIFT_X, shift_vss_y - 0.18, shift_right, shift_vss_y + 0.18)
label("metal1", "VDDHV", hv_left + 0.5, shift_vddhv_y)
label("metal3", "PHI_AZ", *shift["IN"][0])

# The lv input inverter's well sits apart from the VDDHV well, tied to VDD
inverter_p = shift_low[0]
well_x = inverter_p[0]
ntap(well_x, shift_vddhv_y - 0.18, well_x + 0.81, shift_vddhv_y + 0.18)
rect("nwell", well_x - 0.4, shift_vddhv_y - 0.6, well_x + 1.21, SHIFT_P + 0.31)
rect("metal1", well_x + 0.58, shift_vddhv_y, well_x + 0.74, SHIFT_P - 0.9)
hline("metal1", shift_vddhv_y, well_x - 0.5, well_x + 0.4, 0.26)
stack(well_x - 0.5, shift_vddhv_y, 1, 3)
vline("metal3", well_x - 0.5, shift_vddhv_y, tracks["VDD"])
via(2, well_x - 0.5, tracks["VDD"])
hline("metal2", tracks["VDD"], well_x - 0.5, min(x for x, _ in shift["VDD"]))


# Auto-zero switches under the latch, drains on the capacitor exits
SWITCH_Y = 26.4
switches = [Mos("nmosHV", cap_exits[0] - 0.15, SWITCH_Y, 0.5, 0.6), Mos("nmosHV", cap_exits[1] - 1.13, SWITCH_Y, 0.5, 0.6)]
rect("tgo", switches[0].x0 - 1.0, SWITCH_Y - 1.2, switches[0].x1 + 0.6, SWITCH_Y + 1.0)
rect("tgo", switches[1].x0 - 0.6, SWITCH_Y - 1.2, switches[1].x1 + 1.0, SWITCH_Y + 1.0)

# Tie the substrate beside each switch, well inside the LU.b distance
ptap(switches[0].x0 - 1.8, SWITCH_Y - 0.5, switches[0].x0 - 1.44, SWITCH_Y + 0.9)
ptap(switches[1].x1 + 1.44, SWITCH_Y - 0.5, switches[1].x1 + 1.8, SWITCH_Y + 0.9)
vr_y, az_y, jog_y = SWITCH_Y - 1.1, SWITCH_Y - 0.33, latch_vdd_y - 1.4
az_stacks = []
for device, drain, source, outward in ((switches[0], 0, 1, -1), (switches[1], 1, 0, +1)):
    gate_y, first, last = device.gates_line((0,), -1)
    stack_x = device.x0 - 0.45 if outward < 0 else device.x1 + 0.45
    rect("metal1", min(first, stack_x) - 0.13, gate_y - 0.13, max(last, stack_x) + 0.13, gate_y + 0.13)
    stack(stack_x, gate_y, 1, 4)
    az_stacks.append(stack_x)
    device.column(source, vr_y)
    stack(device.cols[drain], SWITCH_Y + 0.25, 1, 3)

# Top plates to the switches and up to the latch inputs
for middle, net in zip(cap_exits, ("OUTP", "OUTN")):
    gate_x, gate_y = latch[net][0]
    via(3, middle, CAP_Y + 19.45)
    vline("metal3", middle, CAP_Y + 19.45, jog_y)
    via(3, middle, jog_y)
    hline("metal4", jog_y, middle, gate_x)
    via(3, gate_x, jog_y)
    vline("metal3", gate_x, jog_y, gate_y)

# Level shifter output down the right side to the switch gates
az_x = shift_right + 0.8
out_track = shift_tracks[0]
hline("metal2", out_track, min(x for x, _ in shift["OUT"]), az_x)
via(2, az_x, out_track)
vline("metal3", az_x, out_track, az_y)
via(3, az_x, az_y)
hline("metal4", az_y, az_stacks[0], az_x)

# VR divider: R5 from VDD in 16 stripes, R6 to VSS in 6, a dummy at each end
divider = resistors(20.6, RES_Y, [41.5] * 17 + [43.0] * 7, 0.9)
(low_ends, high_ends) = zip(*divider)
for k in range(1, 22):
    if k == 16:
        continue
    jumper((high_ends if k % 2 else low_ends)[k], (high_ends if k % 2 else low_ends)[k + 1])
jumper(low_ends[16], low_ends[17])
jumper(low_ends[22], low_ends[23])
for x, y in (low_ends[0], low_ends[1]):
    vline("metal1", x, y, vdd_rail_y, 0.26)
    via(1, x, vdd_rail_y)
for (x, y_low), (_, y_high) in (divider[0], divider[23]):
    stack(x, y_high, 1, 3)
    stack(x, y_low, 1, 3)
    vline("metal3", x, y_low, y_high)
vr_x, vss_x = low_ends[16][0], low_ends[22][0]
stack(vr_x, low_ends[16][1], 1, 3)
vline("metal3", vr_x, low_ends[16][1], vr_y)
via(2, vr_x, vr_y)
stack(vss_x, low_ends[22][1], 1, 3)
vline("metal3", vss_x, low_ends[22][1], pair_tap_y)
stack(vss_x, pair_tap_y, 1, 3)

# Shield the pair strips from the VDD rail with a VSS line under it
shield_y = vdd_rail_y - 0.85
hline("metal2", shield_y, pair_dummies[0].x0, AXIS - 20.06)
via(2, vss_x, shield_y)

# Shield the left capacitor from the VDD riser with a VSS line, the mirror image of the VSS riser
# beside the right capacitor
via(2, AXIS - 20.06, shield_y)
vline("metal3", AXIS - 20.06, 10.5, latch_vdd_y - 0.2)

# VR capacitor above the stage one loads, its top plate on VR
C3_X, C3_Y = 1.9, 44.1
place("cmim", C3_X, C3_Y, w="20u", l="20u")
exit_x = C3_X + 16.4
rect("topmetal1", exit_x - 0.82, C3_Y - 2.35, exit_x + 0.82, C3_Y + 1.0)
rect("metal5", exit_x - 0.45, C3_Y - 2.4, exit_x + 0.45, C3_Y - 1.2)
square("topvia1", exit_x, C3_Y - 1.7, 0.42)
via(4, exit_x, C3_Y - 2.15)
vr_riser = 21.9
hline("metal4", C3_Y - 2.15, exit_x, vr_riser)
vline("metal4", vr_riser, C3_Y - 2.15, vr_y)
stack(vr_riser, vr_y, 2, 4)
hline("metal2", vr_y, vr_riser, switches[1].cols[0])
rect("metal5", C3_X - 1.4, C3_Y, C3_X - 0.6, C3_Y + 1.0)
via(4, C3_X - 1.1, C3_Y + 0.5)
stack(C3_X - 1.1, C3_Y + 0.5, 3, 4)
square("metal4", C3_X - 1.1, C3_Y + 0.5, 0.4)
vline("metal3", C3_X - 1.1, C3_Y + 0.5, BIAS_Y - 1.17)
stack(C3_X - 1.1, BIAS_Y - 1.17, 1, 3)

# VDD: the load rail, up the left of the capacitors to the latch and the level shifter
vdd_x = 53.8
hline("metal2", vdd_rail_y, bottom2[9][0] + 1.0, vdd_x, 0.6)
via(2, vdd_x, vdd_rail_y)
vline("metal3", vdd_x, vdd_rail_y, shift_tracks[4])
hline("metal1", latch_vdd_y, vdd_x, latch_left, 0.26)
stack(vdd_x, latch_vdd_y, 1, 3)
via(2, vdd_x, shift_tracks[4])
hline("metal2", shift_tracks[4], vdd_x, well_x - 0.5)
hline("metal5", shift_tracks[4], vdd_x + 0.8, min(x for x, _ in shift["VDD"]))
stack(vdd_x + 0.8, shift_tracks[4], 2, 5)
label("metal2", "VDD", 30.0, vdd_rail_y)

# VSS: the ties joined along the bottom and up the right side
hline("metal1", BIAS_Y - 1.17, dummy_right.x1 + 1.0, az_x + 1.2, 0.26)
for y, start in ((latch_vss_y, latch_right), (shift_vss_y, shift_right)):
    hline("metal1", y, start, az_x + 1.2, 0.26)
    stack(az_x + 1.2, y, 1, 3)
stack(az_x + 1.2, BIAS_Y - 1.17, 1, 3)
vline("metal3", az_x + 1.2, BIAS_Y - 1.17, shift_vss_y)
stack(50.0, pair_tap_y, 1, 3)
stack(50.0, BIAS_Y - 1.17, 1, 3)
vline("metal3", 50.0, BIAS_Y - 1.17, pair_tap_y)
label("metal1", "VSS", 10.0, BIAS_Y - 1.17)

# Write
layout.write(output)
print(f"comparator.py: wrote {output}, {top.dbbox().width():.1f} um by {top.dbbox().height():.1f} um")
