# Capacitor DAC layout

import klayout.db as db

LAYERS = {
    "activ": (1, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0), "via1": (19, 0), "metal2": (10, 0),
    "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
}
GRID = 0.005
BITS = 10
CORE = 32                      # core units a row and a column
SITES = CORE + 2               # with the dummy ring
# TopMetal2 sets the pitch: one 2 um stub a row (TM2.a) and 2 um between stubs (TM2.b)
PITCH = 4.0
PLATE = 1.6                    # half the Metal5 bottom plate: 1 um of MIM and 0.6 um of enclosure (MIM.c)
STRIP = 0.95                   # half a top plate strip, which encloses a TopVia2 by 0.5 um (TV2.c)
RING = (-0.88, 0.76)           # dummy ring TopMetal1 across its sites, 1.64 um (TM1.a), the core side last
GAP = 6.0                      # between the two arrays' rings
LINE = 0.22                    # bit lines on Metal3
CENTRE_LINES = [-1.075, -0.645, -0.215, 0.215, 0.645, 1.075]
BUS = 0.38                     # bit buses on Metal4, narrower than the wide-metal class (Mn.e)
BUS_PITCH = 0.7
BUS_TOP = -3.0                 # centre of the first bus, below the ring's Metal5
AXIS = (SITES - 1) * PITCH + PLATE + GAP / 2

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("cdac")
unit = layout.create_cell("cmim", "SG13_dev", {"w": "2u", "l": "2u"})


def snap(value):
    return round(value / GRID) * GRID


class Side:
    """One array: the P array left of the axis as drawn, the N array its mirror image."""

    def __init__(self, letter):
        self.letter = letter
        self.flip = letter == "N"

    def x(self, x):
        return 2 * AXIS - x if self.flip else x

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = self.x(x1), self.x(x2)
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        top.shapes(layout.layer(*LAYERS[layer])).insert(box)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        top.shapes(layout.layer(number, 25)).insert(db.DText(text, db.DTrans(snap(self.x(x)), snap(y))))

    def unit(self, x, y):
        """One cap_cmim instance with its MIM centred on (x, y)."""
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(snap(self.x(x) - 1.0), snap(y - 1.0))))


def site(index):
    """Centre of site index along a row or a column; the core holds sites 1 to 32."""
    return index * PITCH


def ruler(k):
    """Trailing zeros of k: 0 for every other place, 1 for every fourth, and so on."""
    return (k & -k).bit_length() - 1


# Bits of the core columns from the edge to the centre, mirrored about the centre: a ruler pattern
# (9 8 9 7 9 8 9 6 ...) with its second and third columns swapped, so that the extracted coupling of
# the two columns nearest each edge to the top plate goes to bit 9 and that of the third to bit 8,
# which cancel at the major transitions (doc/notes.rst, Drawn DAC)
COLUMN_BITS = [9, 9, 8, 7, 9, 8, 9, 6, 9, 8, 9, 7, 9, 8, 9]


def bit_at(row, column):
    """The bit of a core unit of the P array, "T" for the terminating unit.

    Whole columns go to bits 9 to 6 (COLUMN_BITS), mirrored about the array's centre. The two
    centre columns hold bits 5 to 0 and T in a ruler pattern along the column, each unit (r, 15)
    with the same bit as (31 - r, 16), bit 0 and T on the two sites nearest the centre.
    """
    if column == 16:
        return "T" if row == 15 else bit_at(CORE - 1 - row, 15)
    if column == 15:
        if row == 16:
            return "0"
        k = row + 1 if row < 16 else row
        return str(5 - ruler(k))
    return str(COLUMN_BITS[min(column, CORE - 1 - column)])


def lines_of(column):
    """Bit lines under a core column: {bit: x offset from the column's centre}."""
    if column == 15:
        return dict(zip(["5", "4", "3", "2", "1", "0"], CENTRE_LINES))
    if column == 16:
        return dict(zip(["5", "4", "3", "2", "1", "T"], CENTRE_LINES))
    return {bit_at(0, column): 0.0}


NAMES = [str(bit) for bit in reversed(range(BITS))] + ["T"]
counts = {}
for row in range(CORE):
    for column in range(CORE):
        counts[bit_at(row, column)] = counts.get(bit_at(row, column), 0) + 1
        assert bit_at(row, column) == bit_at(CORE - 1 - row, CORE - 1 - column) or {row, column} & {15, 16}
assert counts == {name: (2 ** int(name) if name != "T" else 1) for name in NAMES}, counts


def draw(side):
    top_net = f"TOP{side.letter}"
    last = SITES - 1

    # Units at every site, dummies included
    for i in range(SITES):
        for j in range(SITES):
            side.unit(site(i), site(j))

    # Dummy ring: Metal5 joined along the ring, TopMetal1 over the dummies' own squares, and
    # TopVia1 beyond each corner, outside any MIM, so that both plates of every dummy are on VSS
    low, high = site(0) - PLATE, site(last) + PLATE
    for a, b in ((site(0), site(0)), (site(last), site(last))):
        side.rect("metal5", low, a - PLATE, high, b + PLATE)
        side.rect("metal5", a - PLATE, low, b + PLATE, high)
    side.rect("topmetal1", low, site(0) + RING[0], high, site(0) + RING[1])
    side.rect("topmetal1", low, site(last) - RING[1], high, site(last) - RING[0])
    side.rect("topmetal1", site(0) + RING[0], low, site(0) + RING[1], high)
    side.rect("topmetal1", site(last) - RING[1], low, site(last) - RING[0], high)

    for x, outward in ((site(0), -1), (site(last), 1)):
        for y, ring in ((site(0), RING), (site(last), (-RING[1], -RING[0]))):
            reach = x + outward * (PLATE + 1.4)
            side.rect("metal5", x, y - PLATE, reach, y + PLATE)
            side.rect("topmetal1", x, y + ring[0], reach, y + ring[1])
            side.square("topvia1", x + outward * (PLATE + 0.7), y + sum(ring) / 2, 0.42)

    # VSS shields on Metal5 in the gaps between rows of bottom plates, 0.24 um from the plates (Mn.e),
    # so that the bit lines crossing a gap see little of the top plate
    for j in range(last):
        side.rect("metal5", site(0), site(j) + PLATE + 0.24, site(last), site(j + 1) - PLATE - 0.24)

    # Top plate: a TopMetal1 strip over each core row, a TopVia2 at its end nearest the axis, and a
    # TopMetal2 stub from there to a spine over the dummy column. No top plate metal crosses a gap
    # between rows of bottom plates, as a TopMetal1 spine over a core column would (doc/notes.rst).
    exit_via = site(last - 1) + PLATE - 0.95
    for j in range(1, last):
        side.rect("topmetal1", site(1) - PLATE, site(j) - STRIP, site(last - 1) + PLATE, site(j) + STRIP)
        side.square("topvia2", exit_via, site(j), 0.9)
        side.rect("topmetal2", exit_via - 0.95, site(j) - 1.0, site(last) + 1.0, site(j) + 1.0)
    side.rect("topmetal2", site(last) - 1.0, site(1) - 1.0, site(last) + 1.0, site(last - 1) + 1.0)

    # Exit towards the axis between the arrays, at the height of the array's centre
    middle = site(SITES / 2 - 0.5)
    side.rect("topmetal2", site(last) + 1.0, middle - 1.0, AXIS - 1.5, middle + 1.0)
    side.label("topmetal2", top_net, AXIS - 2.5, middle)

    # Bottom plates: Metal3 lines under each core column, a Via3 and a Via4 in the Metal5 margin below
    # each unit's MIM, and down under the ring to a Metal4 bus for each bit. Metal4 shields on VSS
    # under the Metal5 shields cover the lines where they cross a gap between rows.
    for j in range(last):
        y = site(j + 1) - PLATE - 0.04
        side.rect("metal4", site(0) - 1.0, y - 0.96, site(last) + 1.0, y)
        for x in (site(0), site(last)):
            side.square("via4", x, y - 0.48, 0.19)
    buses = {name: BUS_TOP - n * BUS_PITCH for n, name in enumerate(NAMES)}
    reach = {name: [] for name in NAMES}
    for column in range(CORE):
        centre = site(column + 1)
        lines = lines_of(column)
        for row in range(CORE):
            x, y = centre + lines[bit_at(row, column)], site(row + 1) - 1.2
            side.square("via3", x, y, 0.19)
            side.square("metal4", x, y, 0.4)
            side.square("via4", x, y, 0.19)
        for bit, offset in lines.items():
            x = centre + offset
            highest = max(row for row in range(CORE) if bit_at(row, column) == bit)
            side.rect("metal3", x - LINE / 2, buses[bit] - 0.2, x + LINE / 2, site(highest + 1) - 1.0)
            side.square("via3", x, buses[bit], 0.19)
            reach[bit].append(x)
    for name in NAMES:
        y = buses[name]
        side.rect("metal4", low - 0.4, y - BUS / 2, max(reach[name]) + 0.3, y + BUS / 2)
        side.label("metal4", f"B{side.letter}{name}", low, y)


draw(Side("P"))
draw(Side("N"))

# VSS: the two rings' Metal5 joined across the axis along the bottom and top dummy rows, each
# joint with a contacted substrate tie under it, so that the substrate is VSS and not a floating node
P = Side("P")
for j in (0, SITES - 1):
    y = site(j)
    P.rect("metal5", site(SITES - 1), y - PLATE, 2 * AXIS - site(SITES - 1), y + PLATE)
    P.rect("activ", AXIS - 1.0, y - 0.18, AXIS + 1.0, y + 0.18)
    P.rect("psd", AXIS - 1.1, y - 0.28, AXIS + 1.1, y + 0.28)
    for n in range(5):
        P.square("cont", AXIS + (n - 2) * 0.38, y, 0.16)
    P.rect("metal1", AXIS - 0.98, y - 0.13, AXIS + 0.98, y + 0.13)
    for lower, upper in (("via1", "metal2"), ("via2", "metal3"), ("via3", "metal4"), ("via4", "metal5")):
        P.square(lower, AXIS, y, 0.19)
        P.square(upper, AXIS, y, 0.4)
P.label("metal5", "VSS", AXIS, site(0))

# Write
layout.write(output)
box = top.dbbox()
print(f"cdac.py: wrote {output}, {box.width():.1f} um by {box.height():.1f} um, {box.width() * box.height():.0f} um2")
