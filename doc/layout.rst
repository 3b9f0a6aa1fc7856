Layout
======

The proportional-derivative stage's leaf cells are drawn by two Magic scripts in layout/ from the
device generators of the IHP SG13G2 kit, with hand-chosen placement and a fixed wiring scheme. No
router is used. layout/pd_stage.tcl draws mos_pair and zero_cap, and layout/otra.tcl draws otra.
The scripts write build/layout/CELL.gds, which is never committed, and a short KLayout step
(layout/extblock.py) adds the EXTBlock layer (111/0) that Magic leaves out of rppd resistors. Every
port is labelled on metal in the cell's top level. The layouts are rebuilt with::

   make layout

and judged by the stage's sign-off configuration, which also simulates the drawn stage::

   signoff run signoff/pd_stage.toml

Pair and capacitor array
------------------------

layout/pd_stage.tcl draws mos_pair and zero_cap. Its helpers at the top (via stacks, wires, tie ring and
tie bar, port labels, device placement) serve both cells. Every kit generator draws at
the origin, so each device is drawn into its own subcell and placed as an instance. Both cells hold
only sg13_hv_nmos devices, so the thick-oxide marker comes from the device types and never crosses a
device. The cells are judged against cells/mos_pair.spice and cells/zero_cap.spice with::

   signoff run signoff/pd_stage.toml --only drc,lvs,pex
   signoff extract signoff/pd_stage.toml mos_pair zero_cap

mos_pair
~~~~~~~~

Ma and Mb are each split into two halves of w=5u l=40u, and the four halves form a cross-quad in two
rows of two fingers. The upper row reads ya, Ma, x, Mb, yb from left to right and the lower row yb,
Mb, x, Ma, ya, so both devices have their centroid at the cell centre and the x diffusion is shared
in the middle of each row. The current direction is mirrored between the two halves of each device,
and each device has one half at either outer end of the array. No dummies are needed because both
devices see the same neighbours.

Routing stays off the channels. The x diffusions are joined by metal1 between the rows and taken to
a metal4 pin at the centre. ya crosses between the rows on metal3 and yb on metal2. The gate contacts
are on the outer side of each row. va runs round the right side on metal2 and vb round the left side
on metal3. A substrate tie ring with metal1 (vss) encloses the array, within 9 um of every N+ area.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - x
     - metal4
     - cell centre
   * - ya
     - metal3
     - track between the rows
   * - yb
     - metal2
     - track between the rows
   * - va
     - metal2
     - loop on the right side
   * - vb
     - metal3
     - loop on the left side
   * - vss
     - metal1
     - tie ring

zero_cap
~~~~~~~~

The eight 21.03 um cap_cmim units sit in two rows of four at a pitch of 26 um by 24 um::

   g2   g1   g0   g2
   g2   base g1  g2

The four units of group 2 take the corners and the two units of group 1 one diagonal, so both groups
have their centroid at the array centre. The base unit and group 0 take the two remaining middle
places. Every unit is at the array edge, so no dummy units were added. The bottom plates (node a)
are joined by short metal5 links between the units rather than one plate, to stay below the slit
rules' 35 um plate size. The top plates of the upper units of group 1 and group 0 come down on
TopMetal1 in the channels beside them, and every top-plate node is stacked down to metal2 below the
array. The members of a group are joined there on metal3 and fed to the switches on metal2.

The switches sit in two rows below the array, the series switches above the hold switches, with
their drains on the group feeds. The four series sources share one metal1 rail of 12 um for b, and
the hold sources share the a rail, which is stacked up to the bottom plates at the left. A substrate
tie bar runs under the hold row. The gates and b leave on metal2 at the bottom edge, and vdd is a
metal1 rail along that edge with no device on it.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - a
     - metal5
     - strip at the left, below the array
   * - b
     - metal2
     - bottom edge
   * - zon, z0, z1, z2
     - metal2
     - bottom edge
   * - zonb, z0b, z1b, z2b
     - metal2
     - bottom edge
   * - vdd
     - metal1
     - rail along the bottom edge
   * - vss
     - metal1
     - tie bar under the switches

Results
~~~~~~~

Both cells pass DRC with no marker and match their schematics in LVS (mos_pair: 2 devices after the
halves are merged, 6 ports; zero_cap: 16 devices, 12 ports). Area and wiring capacitance are the
figures of the signoff run above (CELL.area_um2, CELL.wiring_fF). The capacitance of a net is the sum
of the Cw elements that touch it in build/extracted/CELL.spice.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Wiring capacitance (fF)
   * - mos_pair
     - 90.4 x 22.8
     - 2057
     - 130.9
   * - zero_cap
     - 101.3 x 70.6
     - 7154
     - 126.3

In mos_pair, va and vb carry about 62 fF each. About 49 fF of it belongs to the two gate fingers
themselves (the poly beyond the channel and the 40 um contact bars), as an extraction without the
gate loops shows, so the loops add little. ya and yb have 7.3 fF and 8.6 fF, and x has 1.7 fF. yb is
the heavier because metal2 lies nearer the substrate than metal3. In pd_stage the two pairs swap ya and
yb between p and n, so p and n carry the same wiring.

In zero_cap, b has 4.3 fF in all. The wiring adds capacitance from each top plate to a in parallel with
the units, which shifts the ratios to the base unit by at most 0.2%:

.. list-table::
   :header-rows: 1

   * - Node
     - Units
     - To a (fF)
     - Per unit (fF)
     - To vss (fF)
   * - tbase
     - 1
     - 2.0
     - 2.0
     - 2.9
   * - tg0
     - 1
     - 3.1
     - 3.1
     - 4.9
   * - tg1
     - 2
     - 5.1
     - 2.6
     - 7.3
   * - tg2
     - 4
     - 8.1
     - 2.0
     - 13.3

The top-plate nodes of different groups couple by 2.9 fF to 3.4 fF where a channel strap runs beside
another group's plate, and a has 45 fF to vss, mostly from the bottom plates.

OTRA
----

The OTRA (cells/otra.spice) is drawn by layout/otra.tcl. Device sizes are read from the schematic,
so a resize needs no edit of the placement. Every transistor is a 3.3 V sg13_hv device, and every
device has the generator's own tie ring. The rings of abutted devices in a row overlap into one
ring. nMOS and resistor rings are substrate ties on vss, and pMOS rings are nwell ties on vdd, so
every N+ area has a tie within a few micrometres (LU.b asks for 20 um).

Floorplan
~~~~~~~~~

The devices are placed in rows, centred on x = 0, from top to bottom. The p half of the circuit is on
the left and the n half is its mirror image on the right, so both inputs see the same wiring.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Row
     - Devices, left to right
     - Notes
   * - bias
     - xmpap, xmpb, xmpr, xmpu, xmpn, xmpan
     - pMOS on ib, l = 2 um
   * - degeneration
     - xrsp, xrcp, xrcn, xrsn
     - rppd, w = 2 um, l = 10 um
   * - supply
     - xmfp, xmkp, xmkp, xmfp, xmfn, xmkn, xmkn, xmfn
     - each device as two halves of three fingers
   * - cascode
     - xmfcp, xmkcp, xmkcn, xmfcn
     - pMOS on nb
   * - gate
     - xmcp, xmnr, xmcn
     - nMOS on g1, 20 um fingers
   * - sink
     - xmsp, xmnb, xmsn
     - nMOS on nb, 5 um fingers
   * - mirror
     - xmdc, xmd, xmm, xmm, xmd, xmmc, xmo, xrz
     - xmd and xmm as halves of two fingers, xrz as two 10 um segments
   * - emitter
     - xrd, xrm, xrm, xrd
     - each resistor as two 3 um segments in series
   * - ladder
     - xrx, xrb
     - 14 segments of 20.5 um and 4 segments of 17.5 um in series

The cmim capacitors sit above the devices in bands of their own: xcap and xcan side by side at the
top, then xcg1, xcnb and xcc. Their bottom plates (Metal5) and top plates (TopMetal1) reach the
columns described below through short spurs.

Wiring
~~~~~~

Each net of a row has its own Metal3 track across the row. The source and drain strips of the
transistors reach their tracks with a Via2 at the crossing. The generator gives each gate contact a
Metal2 pad of its own, so the gates of a device are joined by a Metal2 bar above the top of its ring,
and a Metal4 stub takes the bar down to the gate track. Resistor heads reach their tracks the same
way. Rows are joined by Metal4 columns beside the rows, one per net and side, with the p side nets
on the left and the n side nets at the mirrored place on the right. The vdd, vss, g1, nb and r
columns are on both sides, so that p and n side nets have the same neighbours. The ports are labelled
on Metal3 tracks.

Matching
~~~~~~~~

The differencing mismatch of the OTRA is a 0.05% sigma line of the transimpedance budget, so the
devices that set it are drawn as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Devices
     - Arrangement
   * - xmfp with xmkp, xmfn with xmkn
     - Common centroid in one row (ABBA), each device as two halves of three fingers. Both
       groups share the row and are mirror images of each other.
   * - xrsp with xrcp, xrsn with xrcn
     - Side by side in one row, the n pair mirroring the p pair.
   * - xmd with xmm
     - Common centroid (ABBA) between the cascodes xmdc and xmmc, each as two halves of two fingers.
   * - xrd with xrm
     - Common centroid (ABBA), each as two 3 um segments in series.

The parts of a device are merged by the LVS (parallel transistors and series resistors), and the
sizes agree with the schematic.

Results
~~~~~~~

The sign-off run (``signoff run signoff/pd_stage.toml --only drc,lvs``) reports no DRC error in
the kit's KLayout deck and an LVS match. The cell is 82.25 um wide and 137.5 um tall, an area of
11309 um² (otra.area_um2).

The wiring capacitance below is the sum of the capacitors on each net in the extracted netlist,
made by ``signoff extract signoff/pd_stage.toml otra`` and summed by
``python3 layout/wiring.py build/extracted/otra.spice p n ap an z out``. It includes the coupling
to other nets and, on ap and an, the bottom plates of xcap and xcan.

.. list-table::
   :header-rows: 1
   :widths: 30 30

   * - Net
     - Wiring capacitance (fF)
   * - p
     - 49.9
   * - n
     - 50.0
   * - ap
     - 81.5
   * - an
     - 81.1
   * - z
     - 50.3
   * - out
     - 66.8

The whole cell has 1116 fF of wiring capacitance (otra.wiring_fF of
``signoff run signoff/pd_stage.toml --only pex``).

Own rule checks
---------------

Every drawn cell is judged by the kit's KLayout DRC deck. Two of the kit's rules, latch-up spacing and
wide-metal spacing, are also measured by layout/rules.py on the flattened top cell of each GDS file.
The script uses klayout.db only and never calls the deck, but its derived layers and values are those of
the kit's KLayout DRC deck, tables 7.2, 5.16, 5.17 and 5.25.

Rules measured
~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~

The script takes one or more GDS files::

   python3 -m layout.rules build/layout/otra.gds build/layout/mos_pair.gds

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

The exit status is 0 when every check has run, whatever the counts, unless ``--strict`` is given,
which makes any violation exit with 2. It is 1 when a file is missing or
unreadable, when it has no top cell or more than one, or when a rule finds none of its layers (no Activ
for LU.b, none of the six metals for the wide-line rules). The lines of that check and the totals are
then not printed.

``make rules`` rebuilds the drawn cells and runs the script on all three with ``--strict``, and CI
runs it, so that a violation fails the build.

Tests
~~~~~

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
   * - ``--strict`` on a file with a tie at 15 um, and on one with a tie at 25 um
     - exit status 0, and 2 with one violation
   * - missing, garbled, truncated file, no top cell, two top cells
     - exit status 1, no counts
   * - only Metal1, or only Activ
     - exit status 1, with the count of the rule that could run
