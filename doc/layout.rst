Layout
======

Each drawn cell is built by a Magic script in layout/ from the device generators of the IHP SG13G2
kit, with hand-chosen placement and a fixed wiring scheme. No router is used. The scripts write
build/layout/CELL.gds, and a short KLayout step (layout/extblock.py) adds the EXTBlock layer (111/0)
that Magic leaves out of rppd resistors. The layouts are rebuilt with::

   make layout

and judged by the stage's sign-off configuration::

   signoff run signoff/pd_stage.toml --only drc,lvs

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
