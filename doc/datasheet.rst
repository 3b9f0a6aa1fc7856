Visoran datasheet
=================

Visoran is a trimmable photodiode receiver macro on IHP SG13G2, built from 3.3 V sg13_hv devices. It
turns 0 to 10 uA of photocurrent into a 1 V output span with a transimpedance of 100 kohm, which one
production trim at 27 C holds within 4% over -40 to 125 C and 3.0 to 3.6 V. A lead zero with eight
codes cancels the slow diffusion tail of the photodiode.

Design
------

Signal path
~~~~~~~~~~~

::

                     TEST, TRIM[4:0], ZSEL[2:0], CLK, RST_N (1.2 V)
                              |
                          rx_ctrl --> lshv x11 (held at reset by vddd_mon) --> 3.3 V controls
     IREF --> test_inj: sinks 10 uA from IN when inj ........... taps OUT to ATB when tap
                |
     IN --->[p  OTRA1  out]--VO1--+--[input pair: Ma->p, Mb->n]-->[p  OTRA2  out]--+--> OUT
            [n        ]           +--[zero_cap]------------------>[p              ]  |
             R1 pair from VO1: Ma->n, Mb->p                       [n        ]        |
                                                        Rf pair from OUT: Ma->n, Mb->p
     tune_loop: replica OTRA, replica pair, trim_ref, tune_ota --> Vb
                va_ref and a second tune_ota --> Va
                Va, Vb through 5 kohm --> vas, vbs, the gates of the path's pairs

The photodiode anode is at VSS and its cathode at IN, so the photocurrent leaves IN. Two operational
transresistance amplifiers (OTRAs, cell otra) form the path. Each has a regulated current-differencing
input and a Miller-compensated nMOS common-source output. OTRA1 converts the photocurrent into
VO1 = Vx - Iph R, where Vx is the common voltage of every OTRA input (about 1.40 V). OTRA2 is a
proportional-derivative stage with R in parallel with C into its p input and Rf = R from its n input to
OUT, so that Kp is 1, OUT equals VO1 at DC and the zero lies at 1/(2 pi C R). OUT sits near Vx in the
dark and about 1 V lower at full scale.

Each resistor of the path is a matched pair of triode sg13_hv nMOS devices (cell mos_pair), after the
MOS-C OTRA technique of "Single OTRA based PD controllers", section 2.2. Ma has the gate Va and Mb the
gate Vb, and the pair passes the difference current G (V - Vx) with G = K (Va - Vb). The even-order
terms of the two devices cancel in the current differencing of the OTRA. A feedback pair (R1, Rf and
the replica) has Ma on the n input, and the input pair of OTRA2 has Ma on the p input. Each device is
w=6.32u l=15.8u (100 um2, W/L 0.4). A triode channel is a distributed RC line, and at this length its
lag stays a few degrees at the loops' crossovers.

Tuning loop and trim reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A replica OTRA carries a replica pair in the same feedback position as OTRA1. The trim_ref rppd string
runs from the p input of the replica to VSS and draws the full-scale 10 uA from Vx, and tune_ota drives
Vb until the replica output equals the string tap that the trim code selects. The replica resistance
then equals the resistance of the string above the tap, whatever Vx is, and the pairs of the path share
Va and Vb with the replica and take the same resistance. A 10.7 pF cap_cmim holds Vb. A clamp sinks the
pull-up of tune_ota once Vb reaches Va, because Vb above Va turns the pairs negative. A 0.1 pF
capacitor across the replica pair keeps the replica loop at 77 degrees or more.

The three pairs of the path take their gates from slave lines (vas and vbs), which follow Va and Vb
through 5 kohm and are held by 30 and 34 pF of nMOS gate. The channel of each pair couples VO1 or OUT
into its gates, and at full scale a change of Va - Vb moves the pair current, so the slave lines keep
that coupling off the lines that the OTAs and the replica share. The Vb line is the more heavily
loaded one, so that Vb trails Va while the supply comes up.

Va comes from a second tune_ota that buffers va_ref, a sense device of the pair size on a copy of Vx,
biased for about 0.53 V of overdrive. Va therefore follows Vx plus the threshold of a pair device.

The 5-bit trim code T selects a tap with R = Rc (1 + (T - 16)/75). A code step is 1.33% of the
mid-scale value, and the string reaches -21.6% at code 0 and +20.2% at code 31 (trim_range bench at tt,
slow and fast). A five-level transmission-gate tree selects the tap and carries no current.

Lead zero
~~~~~~~~~

zero_cap holds eight 0.667 pF cap_cmim units between VO1 and the p input of OTRA2, as a base unit and
groups of 1, 2 and 4 units. An enabled group reaches the p input through its series switch. A disabled
group has its series switch open and its free plate held at VO1 by its shunt switch, so that it holds
no charge.

Test injector
~~~~~~~~~~~~~

test_inj mirrors the reference current at IREF 1:1 into IN through a cascoded mirror of 64 units on
each side, when inj is set. While inj is clear the same current is steered to VDD, so the mirror gates
see no step when inj changes. A transmission gate with a series rppd connects OUT to ATB when tap is
set, with 5 kohm or more of on-resistance, so that the 10 pF of a tester on ATB does not load the
proportional-derivative loop. A clamp takes the IREF current while VDD is off.

Control
~~~~~~~

rx_ctrl is SystemVerilog on the 1.2 V sg13g2 standard cells. It registers the pins on the rising edge
of CLK, so that a code change reaches all switches together. Eleven level shifters (lshv) take its
outputs trim[4:0], zon, z[2:0], tap and inj to 3.3 V. vddd_mon asserts hold while VDDD is below about
0.8 V, and hold forces the shifters to the reset state. VDD and VDDD may therefore come up in either
order.

Layout
~~~~~~

The leaf cells of the proportional-derivative stage (otra, mos_pair and zero_cap) are drawn in Magic,
and the testbenches simulate their extracted netlists. The other cells of the tuning loop, the bias,
the injector and the control side are simulated as schematics with junction areas and estimated wire
loads. The drawing of each cell is described in the layout notes.

.. figure:: pd_stage_layout.png

   otra, mos_pair and zero_cap as drawn, side by side at one scale (``make picture``).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 60

   * - Pin
     - Direction
     - Level
     - Function
   * - IN
     - in
     - Vx
     - photodiode cathode, 0 to 10 uA leaving the pin
   * - OUT
     - out
     - 0.15 V to Vx
     - receiver output, for a load of 0.5 pF
   * - ATB
     - inout
     -
     - analog test bus, OUT through the tap in test mode
   * - IREF
     - in
     - 1.1 V or less
     - 10 uA reference current into the pin
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - control logic and level-shifter inputs
   * - CLK
     - in
     - 1.2 V
     - register clock, up to 50 MHz
   * - RST_N
     - in
     - 1.2 V
     - asynchronous reset, active low
   * - TRIM[4:0]
     - in
     - 1.2 V
     - trim code, 16 is mid-scale
   * - ZSEL[2:0]
     - in
     - 1.2 V
     - lead-zero code, 0 is off
   * - TEST
     - in
     - 1.2 V
     - test mode: OUT on ATB, zero off, injector on unless ZSEL[0] is high

Operation
---------

Normal mode
~~~~~~~~~~~

With TEST low, TRIM holds the code that the trim procedure returned and ZSEL selects the zero code.
The pins are loaded on the next rising edge of CLK. Code 0 opens every unit, and code N connects the
base unit and the groups of the set bits of N, so that C = (N + 1) x 0.667 pF. The nominal zero frequency
is fz = 1/(2 pi C R) with R = 100 kohm.

.. list-table::
   :header-rows: 1

   * - ZSEL
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - C (pF)
     - off
     - 1.334
     - 2.001
     - 2.668
     - 3.335
     - 4.002
     - 4.669
     - 5.336
   * - fz (kHz)
     -
     - 1193
     - 795.4
     - 596.5
     - 477.2
     - 397.7
     - 340.9
     - 298.3

Reset state
~~~~~~~~~~~

RST_N low clears the registers to trim code 16, zero off, tap open and injector off. The level shifters
drive the same state while VDDD is below about 0.8 V.

Test mode
~~~~~~~~~

With TEST high, the zero array is held off, OUT is tapped onto ATB and the injector sinks the IREF
current from IN unless ZSEL[0] is high. IN must be dark in test mode, because the injector alone takes
IN to full scale. A 10 Mohm meter on ATB reads OUT about 0.06% low through the tap.

Trim procedure
--------------

The trim is made once, at 27 C and 3.3 V, with IN dark and 10 uA into IREF. The tester takes four
readings of ATB in test mode:

.. list-table::
   :header-rows: 1

   * - Reading
     - TRIM
     - ZSEL[0]
     - Injector
   * - dark_a
     - 8
     - 1
     - off
   * - inj_a
     - 8
     - 0
     - on
   * - dark_b
     - 24
     - 1
     - off
   * - inj_b
     - 24
     - 0
     - on

Each code gives Z(T) = (Vdark - Vinj)/Iinj, which removes the offsets of the OTRAs and pairs. With
Z(T) = Zc (1 + (T - 16)/75) + Zs, the two codes give Zc and the series term Zs, and the procedure returns
T = 16 + 75 ((Ztarget - Zs)/Zc - 1), rounded. The target at 27 C is 99.45 kohm, which centres the rppd
temperature coefficient over -40 to 125 C.

The readings are written to a text file of ``name = value`` lines, in V, with the injected current
iinj in A and the supply vdd in V. ``#`` starts a comment, and code_a, code_b (8 and 24) and target
(in ohm) may be given as well. For example::

   dark_a = 1.4012
   inj_a = 0.5612
   dark_b = 1.4010
   inj_b = 0.3410
   iinj = 10e-6
   vdd = 3.3

::

   $ python3 -m model.trim READINGS
   trim = 19
   zc_kohm = 103.1250
   zs_kohm = -8.1250

The procedure refuses, with the reading named and exit status 1:

- a reading that is missing, given twice, unknown or not a number
- a reading outside 0 to VDD, and an iinj or vdd that is not positive
- a dark and an injected reading that are equal, or an injected reading above the dark one
- a code_a and code_b that are equal or not codes from 0 to 31
- two codes whose transimpedances are reversed or equal
- a series term Zs outside -30% to +10% of Zc, which no receiver has (a stuck trim bit gives +45%)
- a result outside 0 to 31

A file that cannot be read or is not UTF-8 text gives exit status 2.

Performance
-----------

The figures of this section are judged by signoff against the specification's limits
(signoff/visoran.toml) and against the configuration of the drawn stage (signoff/pd_stage.toml), at
the corners below and at -40 and 125 C where a row asks for them. Every row is binding except the
stretch rows thd and zt_untrimmed, which are printed and gate nothing. A binding row that is not met
yet is listed at the end with its figure and the reason held in signoff/pending.

.. include:: datasheet_tables.rst
