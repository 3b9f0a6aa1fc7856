Layout rule checks
==================

Every drawn cell is judged by the kit's KLayout DRC deck. Two of the kit's rules, latch-up spacing and
wide-metal spacing, are also measured by layout/rules.py on the flattened top cell of each GDS file.
The script uses klayout.db only and never calls the deck, but its derived layers and values are those of
the kit's KLayout DRC deck, tables 7.2, 5.16, 5.17 and 5.25.

Rules measured
--------------

An N+ area is Activ (1/0) without pSD (14/0) or nSD:block (7/21), in PWell. A substrate tie is Activ
under pSD in PWell. PWell is the cell's extent outside NWell (31/0) and PWell:block (46/21).

.. list-table::
   :header-rows: 1

   * - Rule
     - Layer
     - Requirement
   * - LU.b
     - Activ, pSD, nSD:block, NWell, PWell:block
     - Every part of an N+ area lies within 20 um of a substrate tie.
   * - M1.e
     - Metal1 (8/0)
     - 0.22 um beside a line wider than 0.3 um, over a run longer than 1 um
   * - M1.f
     - Metal1
     - 0.6 um beside a line wider than 10 um, over a run longer than 10 um
   * - Mn.e
     - Metal2 to Metal5 (10/0, 30/0, 50/0, 67/0)
     - 0.24 um beside a line wider than 0.39 um, over a run longer than 1 um
   * - Mn.f
     - Metal2 to Metal5
     - 0.6 um beside a line wider than 10 um, over a run longer than 10 um
   * - TM2.bR
     - TopMetal2 (134/0)
     - 5 um beside a line wider than 5 um, over a run longer than 50 um

A line of exactly the width limit is a normal line, and the run is the length over which the two edges
face each other. TopMetal2 under the inductor marker IND (27/0) is not taken as a wide line, as in the
deck.

The deck flags a whole N+ area that no tie reaches. The script flags the part of an area that lies
beyond 20 um, so a long N+ strip with a tie at one end can fail here and pass the deck.

Running the checks
------------------

The script takes one or more GDS files::

   python3 -m layout.rules build/gds/otra.gds build/gds/mos_pair.gds

It prints two lines for each file and then the totals:

.. list-table::
   :header-rows: 1

   * - Line
     - Counts
   * - CELL.lub_violations = N
     - N+ areas, or parts of areas, out of reach of a tie
   * - CELL.wide_space_violations = N
     - edge pairs closer than a wide-line rule allows, summed over the rules above
   * - lub_violations = N
     - the sum over every file
   * - wide_space_violations = N
     - the sum over every file

A space that breaks both the .e and the .f rule of a layer counts twice. Every violation is listed in
build/rules/FILE.txt with its rule and its bounding box in um (left, bottom, right, top), and
``--markers DIR`` places the lists elsewhere.

The exit status is 0 when every check has run, whatever the counts. It is 1 when a file is missing or
unreadable, when it has no top cell or more than one, or when a rule finds none of its layers (no Activ
for LU.b, none of the six metals for the wide-line rules). The lines of that check and the totals are
then not printed.

Tests
-----

tests/test_rules.py builds each case with klayout.db, writes it as GDS and reads it back. The tests
need the klayout package in the Python that runs pytest.

.. list-table::
   :header-rows: 1

   * - Case
     - Expected
   * - 2 um N+ area with a tie at 15 um and at 18 um
     - pass
   * - the same with the tie at 18.1 um and at 25 um
     - one violation
   * - tie at 15 um under PWell:block
     - one violation
   * - N+ area inside NWell, and Activ under nSD:block, with no tie
     - pass
   * - 30 um N+ strip with a tie at one end
     - one violation, from 20.5 um to the far end
   * - Metal1 line 0.5 um wide, neighbour at 0.215 um and at 0.22 um, run 5 um
     - one violation, pass
   * - Metal1 neighbour at 0.2 um with a run of 1.0 um and of 1.01 um
     - pass, one violation
   * - Metal1 line 0.30 um and 0.31 um wide, neighbour at 0.19 um
     - pass, one violation
   * - Metal1 line 10.5 um wide, neighbour at 0.55 um with a run of 10.0 um and of 10.05 um
     - pass, one violation
   * - Metal1 neighbour at 0.6 um beside 10.5 um, and at 0.55 um beside 10.0 um
     - pass
   * - Metal2 to Metal5, each as Metal1 with 0.235 um and 0.24 um, widths 0.39 um and 0.40 um
     - as Metal1
   * - TopMetal2 line 6 um wide, neighbour at 4.9 um and at 5.0 um, run 60 um
     - one violation, pass
   * - TopMetal2 neighbour at 4 um with a run of 50.0 um and of 50.1 um
     - pass, one violation
   * - TopMetal2 line 5.0 um and 5.1 um wide, neighbour at 2 um
     - pass, one violation
   * - wide TopMetal2 line under IND
     - pass
   * - Metal1 beside Metal2, and two TopMetal1 lines, closer than the wide-line rules
     - pass
   * - two files, one tie at 15 um and one at 25 um, each with a Metal1 violation
     - counts, totals and marker lines as expected
   * - missing, garbled, truncated file, no top cell, two top cells
     - exit status 1, no counts
   * - only Metal1, or only Activ
     - exit status 1, with the count of the rule that could run
