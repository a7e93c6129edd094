Layout rule figures
===================

``tools/layout_rules.py`` measures two of the kit's rules on a drawn layout and prints them as figures.
These are the latch-up rule LU.b and the spacing beside wide metal lines. The kit's KLayout DRC deck
checks both rules as pass or fail, whereas the script reports how far the layout is from each limit.
You run it on a GDS file:

.. code-block:: sh

   python3 tools/layout_rules.py build/gds/comparator.gds
   python3 tools/layout_rules.py library.gds --cell NAME

The file must have exactly one top cell, or you name the cell with ``--cell``. Every figure is printed on
its own line as ``name = number``, with distances in um. Progress messages go to standard error.

Substrate ties (LU.b)
---------------------

``lu_b_distance_um`` is the largest distance from any point of N+ Activ in PWell to the nearest
substrate tie. The distance is Euclidean and is exact to about 1 nm. It is found by growing the ties
with a disc until they cover every N+ area, so the farthest point may lie at a corner, inside an edge or
inside the area, as it does in a guard ring. The specification's limit is 20 um.

The layers are derived as in the kit's deck and in the kit's layout rules (SG13G2 Layout Rules, section
4.2, Special Layer Configuration):

.. list-table::
   :header-rows: 1

   * - Layer
     - Definition
   * - PWell
     - the cell's extent, not NWell (31/0) and not PWell:block (46/21)
   * - N+ Activ
     - Activ (1/0) not pSD (14/0) and not nSD:block (7/21)
   * - Substrate tie
     - Activ and pSD in PWell, overlapping a Cont (6/0)

ThickGateOx plays no part. The deck counts every P+ Activ in PWell as a tie. The script counts only
ties that have a contact, so it is stricter. ``lu_b_nplus_areas`` and ``lu_b_ties`` count the areas
and ties that were measured. A layout with N+ Activ in PWell and no tie fails, because the distance
is not finite. A layout without N+ Activ in PWell reads 0 with ``lu_b_nplus_areas = 0``.

Wide-metal spacing
------------------

Each class gives the smallest space between a wide line and any other shape on the same layer over a
parallel run above the class's run. Only one of the two lines needs to be wide. A line is wide where it
survives a shrink and a regrow by half the class's width, which is how the deck finds it, so a line of
exactly the class's width is not wide. The run is the projection of one facing edge onto the other and
must reach the class's run plus 1 nm, so a run of exactly 1 um does not count.

.. list-table::
   :header-rows: 1

   * - Figures
     - Kit rule
     - Wider than
     - Run above
     - Limit
     - Window
   * - ``metal1_wide_lines``, ``metal1_wide_space_um``
     - M1.e
     - 0.3 um
     - 1 um
     - 0.22 um
     - 10 um
   * - ``metalN_wide_lines``, ``metalN_wide_space_um`` (N = 2 to 5)
     - Mn.e
     - 0.39 um
     - 1 um
     - 0.24 um
     - 10 um
   * - ``metalN_10um_lines``, ``metalN_10um_space_um`` (N = 1 to 5)
     - M1.f, Mn.f
     - 10 um
     - 10 um
     - 0.6 um
     - 10 um
   * - ``topmetal2_wide_lines``, ``topmetal2_wide_space_um``
     - TM2.bR
     - 5 um
     - 50 um
     - 5 um
     - 20 um

The limits are the specification's. The ``_lines`` figure counts the wide lines of the class. Only
spaces below the search window are found. A space figure equal to the window means that no neighbour
lies closer, and where the count is 0 there is no wide line, so the rule cannot be broken. TM2.bR is a
recommended rule in the kit. A wide TopMetal2 line inside an inductor region (IND, 27/0) is not counted,
as in the deck.

Checking
--------

With ``--check`` the script also exits with status 1 when a figure breaks its rule: an LU.b distance
beyond 20 um, no N+ Activ in PWell at all (which points to a wrong layer map), or a space below the
rule's least space. Each broken rule is named on standard error. ``make test`` runs this check on the
drawn comparator core, because the sign-off configuration of the core cannot take figures from a
command that reads the layout alone. That is listed in ``signoff/pending``.

Failures
--------

The script prints an error and exits with a non-zero status, without figures, when the file is missing,
is not a GDS file or cannot be read to its end. It does the same when there is no top cell or more than
one, when the named cell does not exist, or when the cell has no shapes on any layer that the rules read.

Tests
-----

``tests/test_layout_rules.py`` draws each of its layouts with ``klayout.db`` in a temporary folder.
For every class it holds one case that breaks the limit by 10 nm and one that clears it by 10 nm. The
other cases cover the boundaries of width and run, two wide lines facing each other, several ties and
areas in either order, guard rings, wells, the check's exit status and inputs that must fail. You run them with ``python3 -m pytest -q tests``.
