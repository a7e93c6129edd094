#!/usr/bin/env python3
"""Latch-up and wide-metal rule figures"""

import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

# Kit GDS layers
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

GDS_HEADER = b"\x00\x06\x00\x02"
LATCHUP_RESOLUTION_UM = 0.0001
DISC_POINTS = 1024
METAL_WINDOW_UM = 10.0
TOPMETAL2_WINDOW_UM = 20.0
LATCHUP_LIMIT_UM = 20.0

USAGE = f"""\
Prints one "name = number" line for each figure, distances in um.

lu_b_distance_um is the largest distance from any point of N+ Activ in PWell to
the nearest contacted substrate tie, exact to about 1 nm. A layout with N+ Activ
in PWell and no tie at all fails. Without N+ Activ in PWell it reads 0, beside
lu_b_nplus_areas = 0.

LAYER_CLASS_space_um is the smallest space beside a wide line of that class
(metal1 to metal5 with wide or 10um, topmetal2 with wide). LAYER_CLASS_lines
counts the wide lines. Only a space below the search window is found, which is
{METAL_WINDOW_UM:g} um on Metal1 to Metal5 and {TOPMETAL2_WINDOW_UM:g} um on TopMetal2. A space equal to
the window means that no neighbour lies closer, or that there is no wide line.

With --check the script exits 1 when a figure breaks its rule: LU.b beyond
{LATCHUP_LIMIT_UM:g} um, no N+ Activ at all, or a space below the rule's least space.
"""


@dataclass(frozen=True)
class WideClass:
    name: str
    layer: tuple
    width_um: float
    run_um: float
    space_um: float
    window_um: float
    outside_inductors: bool = False


# M1.e, M1.f, Mn.e, Mn.f (Metal2 to Metal5) and TM2.bR of the kit's deck
WIDE_CLASSES = (
    WideClass("metal1_wide", METAL1, 0.3, 1.0, 0.22, METAL_WINDOW_UM),
    *(WideClass(f"metal{n}_wide", layer, 0.39, 1.0, 0.24, METAL_WINDOW_UM)
      for n, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))),
    *(WideClass(f"metal{n}_10um", layer, 10.0, 10.0, 0.6, METAL_WINDOW_UM)
      for n, layer in ((1, METAL1), (2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))),
    WideClass("topmetal2_wide", TOPMETAL2, 5.0, 50.0, 5.0, TOPMETAL2_WINDOW_UM, outside_inductors=True),
)


class RuleError(Exception):
    pass


def progress(message):
    print(f"layout_rules: {message}", file=sys.stderr, flush=True)


def load_top(path, cell_name=None):
    """The layout of a GDS file and its top cell, or the named cell."""
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error.strerror}") from error
    if header != GDS_HEADER:
        raise RuleError(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path} is garbled: {error}") from error

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops)[:8])
        raise RuleError(f"{path} has {len(tops)} top cells ({names}); name one with --cell")
    return layout, tops[0]


def flat_region(layout, cell, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def to_units(value_um, unit_um):
    units = value_um / unit_um
    if abs(units - round(units)) > 1e-6:
        raise RuleError(f"{value_um} um is not a whole number of database units ({unit_um} um)")
    return int(round(units))


def disc(radius):
    """A polygon of DISC_POINTS corners that lies wholly inside a disc of the given radius."""
    corners = []
    for k in range(DISC_POINTS):
        angle = 2 * math.pi * k / DISC_POINTS
        corners.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(corners)


def grown(ties, radius):
    """The ties grown by a disc: each tie, a band along each edge and a disc at each corner."""
    # Round every offset towards zero, so a distance can only come out high, by well under 1 nm at 20 um.
    result = ties.dup()
    corner_disc = disc(radius)
    for polygon in ties.each():
        for edge in polygon.each_edge():
            length = math.hypot(edge.dx(), edge.dy())
            normal = db.Vector(int(-edge.dy() / length * radius), int(edge.dx() / length * radius))
            band = [edge.p1 + normal, edge.p2 + normal, edge.p2 - normal, edge.p1 - normal]
            result.insert(db.Polygon(band))
            result.insert(corner_disc.moved(edge.p1.x, edge.p1.y))
    return result


def farthest_distance(areas, ties, unit_um):
    """Largest distance from any point of areas to the nearest tie, in um."""
    scale = db.ICplxTrans(float(to_units(unit_um, LATCHUP_RESOLUTION_UM)), 0.0, False, 0, 0)
    areas, ties = areas.transformed(scale), ties.transformed(scale).merged()
    if (areas - ties).is_empty():
        return 0.0

    # Bisect on the radius that covers every area
    box = areas.bbox() + ties.bbox()
    high = math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / DISC_POINTS)) + 4
    if not (areas - grown(ties, high)).is_empty():
        raise RuleError("tie growth did not cover the N+ area within the layout's extent")
    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if (areas - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * LATCHUP_RESOLUTION_UM


def latchup(layout, cell):
    """LU.b distance in um, N+ areas and ties."""
    activ = flat_region(layout, cell, ACTIV)
    psd = flat_region(layout, cell, PSD)

    # Derive PWell, N+ Activ and ties as the kit's deck does
    # The deck also cuts PWell for 1 nm along DigiSub edges. That cut is left out, because it moves a
    # distance by 1 nm at most.
    pwell = db.Region(cell.bbox()) - flat_region(layout, cell, PWELL_BLOCK) - flat_region(layout, cell, NWELL)
    nplus = (activ - (psd + flat_region(layout, cell, NSD_BLOCK))) & pwell
    pplus = (activ & psd & pwell).merged()

    # Count only contacted ties, which is stricter than the deck, where any P+ Activ in PWell is a tie
    ties = pplus.overlapping(flat_region(layout, cell, CONT))
    nplus_count, tie_count = nplus.merged().count(), ties.count()
    progress(f"LU.b over {nplus_count} N+ areas and {tie_count} ties")
    if nplus_count == 0:
        return 0.0, 0, tie_count
    if tie_count == 0:
        raise RuleError(f"LU.b: {nplus_count} N+ areas in PWell and no substrate tie, so the distance is not finite")
    return farthest_distance(nplus, ties, layout.dbu), nplus_count, tie_count


def wide_space(layout, cell, wide_class):
    """Smallest space beside a wide line of one class in um, or the window, and the number of wide lines."""
    unit = layout.dbu
    metal = flat_region(layout, cell, wide_class.layer)
    source = metal - flat_region(layout, cell, IND) if wide_class.outside_inductors else metal
    half_width = to_units(wide_class.width_um / 2, unit)
    wide = source.sized(-half_width).sized(half_width)
    if wide.is_empty():
        return wide_class.window_um, 0

    # Take run + 1 nm as the smallest projection, as the deck does, so a run of exactly 1 um does not count
    # Turn shielding off, because each wide line is also a shape of the metal layer, and its own edge would
    # shield it from a wide line that faces it.
    pairs = metal.separation_check(wide, to_units(wide_class.window_um, unit),
                                   min_projection=to_units(wide_class.run_um + 0.001, unit),
                                   metrics=db.Metrics.Euclidian, shielded=False)
    distances = [pair.distance() for pair in pairs.each()]
    space = min(distances) * unit if distances else wide_class.window_um
    return space, wide.count()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout_rules.py", description=USAGE,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    parser.add_argument("--check", action="store_true", help="exit 1 when a figure breaks its rule")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = load_top(arguments.gds, arguments.cell)
        progress(f"reading {arguments.gds}, cell {cell.name}, database unit {layout.dbu:g} um")
        used = [ACTIV, CONT, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK, IND] + [each.layer for each in WIDE_CLASSES]
        if all(flat_region(layout, cell, layer).is_empty() for layer in used):
            raise RuleError(f"cell {cell.name} has no shapes on any layer that these rules read")

        # Measure LU.b
        distance, nplus_count, tie_count = latchup(layout, cell)
        figures = [("lu_b_distance_um", f"{distance:.4f}"), ("lu_b_nplus_areas", str(nplus_count)),
                   ("lu_b_ties", str(tie_count))]

        broken = []
        if distance > LATCHUP_LIMIT_UM:
            broken.append(f"LU.b distance {distance:.4f} um is beyond {LATCHUP_LIMIT_UM:g} um")
        if nplus_count == 0:
            broken.append("no N+ Activ in PWell, so LU.b measured nothing")

        # Measure wide-metal spaces
        for wide_class in WIDE_CLASSES:
            progress(f"{wide_class.name}: lines wider than {wide_class.width_um:g} um, "
                     f"run above {wide_class.run_um:g} um")
            space, lines = wide_space(layout, cell, wide_class)
            figures += [(f"{wide_class.name}_lines", str(lines)), (f"{wide_class.name}_space_um", f"{space:.4f}")]
            if space < wide_class.space_um:
                broken.append(f"{wide_class.name} space {space:.4f} um is below {wide_class.space_um:g} um")
    except RuleError as error:
        print(f"layout_rules: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    if not arguments.check:
        return 0
    for message in broken:
        progress(f"broken: {message}")
    progress(f"{len(broken)} figures break their rules" if broken else "every figure meets its rule")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
