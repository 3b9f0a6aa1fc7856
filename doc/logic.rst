Control logic
=============

rx_ctrl (rtl/rx_ctrl.sv) holds the macro's eleven control lines in flip-flops on the 1.2 V sg13g2
standard cells. The decode sits ahead of the flip-flops, so every output is a register output and a
code change reaches every switch on the same rising edge of CLK. RST_N is asynchronous and active
low.

.. list-table::
   :header-rows: 1

   * - output
     - reset
     - normal operation (TEST low)
     - test mode (TEST high)
   * - trim[4:0]
     - 16
     - TRIM
     - TRIM
   * - zon
     - 0
     - high when ZSEL is not 0
     - 0
   * - z[2:0]
     - 0
     - ZSEL
     - 0
   * - tap
     - 0
     - 0
     - 1
   * - inj
     - 0
     - 0
     - inverse of ZSEL[0]

Every analog bench drives the control lines through this RTL in ngspice's d_cosim.

Testbenches
-----------

Two Icarus testbenches compare rx_ctrl with a reference decode written from the table above. Both
run with ``iverilog -g2012`` from benches/logic.py, which compiles them against rtl/rx_ctrl.sv,
fails on a compile error, a stop of the simulator or a missing count, and prints the three figures
of the sign-off rows.

tb/rx_ctrl_tb.sv clocks at 50 MHz and applies all 512 combinations of TEST, TRIM and ZSEL, in an
order that moves many pins at once. Before each rising edge the pins are driven first to the
complement of the next combination and then to the combination, and the outputs must keep the
previous value through both changes and through the falling edge. A monitor counts any change of
the outputs at a time other than a rising edge of CLK or a falling edge of RST_N. Reset is checked
asserted with the clock low, held against four rising edges with the pins moving, released between
edges, and asserted again in the middle of the run in the high phase and at the end in the low
phase, each time without a clock. Every failed comparison is printed with its time, the pins and
both values. ``checked`` is the number of distinct pin combinations compared after a clock edge,
so it reaches 512 only when the sweep is complete.

tb/rx_ctrl_reset_tb.sv starts with every input unknown, as at power-up. RST_N is driven low from
x, because a level present at time zero gives the simulator no negative edge. The outputs are read
after the reset, after clock edges from x and with CLK at x, with the pins at x and then floating,
after a clock edge that loaded unknown pins followed by a new reset, and after RST_N returns to low
from x. ``reset_unknown`` counts every output bit that is x or z at those points.

The planted fault tests/faults/inj_not_inverted.patch drops the inversion of ZSEL[0] into inj, so
that ZSEL[0] high turns the injector on in test mode. It raises ``failures`` from 0 to 1026.

Implementation
--------------

flow/rx_ctrl.sh takes rx_ctrl through the stock OpenROAD-flow-scripts flow of the ihp-sg13g2
platform (flow/config.mk), then checks the GDS with the platform's KLayout deck and times the
routed block in OpenSTA (flow/slack.tcl). It runs on two cores in build/flow, or in the folder
given as its argument, and is emptied first. The synthesis reads the SystemVerilog with read_slang.

.. list-table::
   :header-rows: 1

   * - constraint (flow/rx_ctrl.sdc)
     - value
   * - CLK period
     - 20 ns (50 MHz)
   * - clock uncertainty, setup and hold
     - 0.2 ns, 0.05 ns
   * - input delay of TEST, TRIM, ZSEL and RST_N, max and min
     - 4 ns, 0 ns
   * - output delay, max and min
     - 4 ns, 0 ns
   * - input driver
     - sg13g2_buf_4
   * - output load
     - 10 fF (a level-shifter input)
   * - timing derate, early and late
     - 0.95, 1.05 on cells and nets

RST_N is timed like the other pins, so the recovery and removal checks of the flip-flops are
included. The flow repairs setup and hold at the slow corner (1.08 V, 125 C) and the fast corner
(1.32 V, -40 C) together, with margins of 0.2 ns for setup and 0.1 ns for hold. The other settings
follow the platform's known traps:

* The core is 65 um square in a 100 um die, because the stock power grid needs room for its
  TopMetal straps.
* The clock tree keeps to the cells' fanout limit of 8 (CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100).
* Routing tracks are laid on the cells' 0.48 um and 0.42 um grid on Metal1 to Metal5, with a layer
  adjustment of 0.3 for the global router.
* Fillers are sg13g2_fill_1 and sg13g2_fill_2 only, placed before detailed routing.
* abc writes its scratch files under /tmp.

``violations`` adds the detailed router's DRC errors, the nets with antenna violations, the
placement violations after filling, the max slew, capacitance and fanout violations of the final
report and the markers of the KLayout deck sg13g2_minimal. The deck runs with its global density
rules switched off (densityRules=false), because those rules apply to the whole chip after fill.
The flow's ``make lvs`` is not used. Parasitics come from the flow's OpenRCX extraction, one nominal
set for both corners. The slacks are the worst of every path group, recovery and removal included,
at each corner, and the bench fails if OpenSTA's check_setup finds an unconstrained port or
endpoint.

Results
-------

The figures below come from ``signoff sim signoff/visoran.toml logic`` and ``signoff sim
signoff/visoran.toml flow`` on this revision.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - result
   * - failures
     - 0
     - 0 (2060 comparisons)
   * - checked
     - 512 or more
     - 512
   * - reset_unknown
     - 0
     - 0 (21 reads)
   * - violations
     - 0
     - 0
   * - setup slack, slow corner
     - 0 ns or more
     - 14.624 ns
   * - hold slack, slow corner
     - 0 ns or more
     - 0.355 ns
   * - setup slack, fast corner
     - 0 ns or more
     - 15.330 ns
   * - hold slack, fast corner
     - 0 ns or more
     - 0.122 ns

The routed block holds 55 cells (965 um2): 11 flip-flops, 8 logic cells, a clock tree of 4
cells, 21 port buffers, one buffer from placement repair and 10 hold delays on the input pins. The
worst setup path is the recovery check from RST_N at the slow corner, and the worst hold path runs
from a TRIM pin at the fast corner.
