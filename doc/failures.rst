Design failures
===============

Each entry gives the symptom, the cause and the fix. Figures come from the block or whole-macro
testbench named in the entry.

IREF pin above its level at the slow corner
-------------------------------------------

Symptom
   The IREF pin sits at 1.043 V at tt and 1.107 V at the slow corner (ss, 3.0 V, -40 C), against
   0.9 V planned and a 1.1 V limit (testbench ctrl_block).
Cause
   The mirror unit shared by test_inj and bias (w=5u l=5u) needs more gate voltage at 10 uA than the
   level table assumed.
Fix
   Not fixed yet. A wider unit (about w=6.5u) must change in test_inj and bias together. The loss
   into the 100 Mohm source shunt is 0.11%, against the 0.1% line of the budget.

Injector ratio with a single input unit
---------------------------------------

Symptom
   One 25 um2 input unit gives about 0.9% sigma on the 2:1 injector ratio.
Cause
   VT mismatch of one small device.
Fix
   The IREF input is 64 units (eight strings of eight) and the injector 32, each with the W/L of one
   unit. A 10-seed mismatch run of ctrl_block at tt gave 0.14% sigma.

Reset missed in d_cosim
-----------------------

Symptom
   Every rx_ctrl output stayed unknown (0 V at the bridges) with RST_N low from time 0.
Cause
   A level present at time zero gives Icarus no negative edge, so the asynchronous reset never runs.
Fix
   The testbenches drive RST_N high once VDDD is up and then pulse it low.

Clock edge split by the bridge band
-----------------------------------

Symptom
   One CLK transition was seen as two edges.
Cause
   An adc_bridge with a band between in_low and in_high turns 0 to X to 1 into two events.
Fix
   The clock bridge uses one threshold (in_low equal to in_high).

Measure named as an event node
------------------------------

Symptom
   A printed skew figure was a list of unrelated numbers.
Cause
   The measure name d_zon was also a digital event node of the deck.
Fix
   Measures of delay are named dly_*.

Tap resistance window
---------------------

Symptom
   The ATB tap measures 5.3 to 6.1 kohm over corners, so the 10 Mohm meter reads OUT 0.053 to 0.061%
   low.
Cause
   The tap must stay at 5 kohm or more to keep the margin of the PD loop with 10 pF on ATB.
Fix
   None needed. The meter load scales every test-mode transimpedance by about 0.06%, which lies far
   inside the 1.5% of the test-mode row and moves the trimmed transimpedance by the same amount.

Pair nonlinearity against a half-scale replica
----------------------------------------------

Symptom
   The whole macro at tt read 115 kohm in the func testbench. The first stage alone read 108.9 kohm
   from dark to 10 uA while the replica was tuned to 100 kohm.
Cause
   A lone mos_pair at Va = 2.99 V and Vb = 2.71 V has a chord resistance of 98.6 kohm over 0.5 V and
   107.1 kohm over 1.1 V. The two devices have different gate drive and so different mobility
   degradation, and the even-order term that remains grows with the swing. The replica string drew
   Vx/260 kohm, so the loop tuned the pairs at half scale.
Fix
   The bottom segment of the trim_ref string is cut to 15 kohm. The string is then 135 kohm and draws
   the full-scale 10 uA, and the tap resistance from the top, which sets R, is unchanged. The func
   testbench at tt then reads 104.7 kohm (first stage 101.4 kohm). The nonlinearity itself is not
   fixed, so the test-mode readings at 5 uA still see the half-scale chord.

Differencing error of the second OTRA
-------------------------------------

Symptom
   OUT sits 33 to 62 mV below VO1 at full scale in the func testbench, a Kp of 1.03 to 1.06.
Cause
   The OTRA balances its inputs only to a differencing error of about 0.5 to 0.8%, and the second OTRA
   carries the device currents of two pairs, about seven times the signal.
Fix
   Not fixed yet. Cascoded supply devices and copies and a low-voltage cascode mirror brought an
   earlier 86 mV down to this figure. The 0.05% sigma of the budget needs more work on the input stage.

OTRA operating point
--------------------

Symptom
   Every operating point of the whole macro failed gmin and source stepping and the transient
   operating point ("timestep too small").
Cause
   The regulated inputs, the tuning loop and the level-shifter latches give Newton no path from zero.
Fix
   The command benches power the macro up in a 20 us transient and start their operating points from
   the node voltages reached (as .nodeset lines). The ovd, idd, func and startup decks are transient
   testbenches.

IREF forced into an unpowered macro
-----------------------------------

Symptom
   With the 10 uA IREF source on from time zero, the IREF pin rose to 16 V before VDD, IN was pulled
   to -0.89 V and the first OTRA stayed latched with its input junctions forward biased. Other runs
   stopped with "timestep too small" during the VDD ramp.
Cause
   With VDD off, the IREF cascode has no gate drive, so the current charges the pin and the mirror
   gates, and the injector strings then sink milliamperes from IN through the off switch.
Fix
   The testbench source follows VDD, as a tester applies IREF after the supply. The macro itself
   does not yet tolerate IREF ahead of VDD, and that case is listed as open.

Bench photodiode sinking an ampere
----------------------------------

Symptom
   IN sat at -0.89 V in the dark and the photodiode sank 3.3 mA.
Cause
   A parameter in braces inside the expression of a B source, {1 - diffusion}, was not evaluated as
   written.
Fix
   The expression is written as (1 - {diffusion}). A junction diode on the bench photodiode was tried
   as well and dropped, because its internal node stopped transients at control edges with "timestep
   too small".

Node-name clash in the OTRA
---------------------------

Symptom
   Nonsense operating point with 1.4 mA of supply current.
Cause
   The bias node and the degeneration node of the n-side copy were both named cn.
Fix
   The bias node was renamed.

OTRA inputs at unequal drain voltages
-------------------------------------

Symptom
   OUT 86 mV below VO1 at full scale in the path testbench.
Cause
   The supply devices, copies and mirror ran at unequal drain voltages.
Fix
   Cascodes on the supply devices and copies and a low-voltage cascode mirror (OUT 16 mV low in the
   path testbench).

Input shift from DIBL
---------------------

Symptom
   V(IN) moved 4.9 mV from dark to 10 uA.
Cause
   DIBL in the 0.5 um common-gate devices while their drains move 0.24 V.
Fix
   L = 1 um (1.8 to 2.2 mV).

Input resistance coupled through the common-gate bias
-----------------------------------------------------

Symptom
   1.1 kohm input resistance at 1 MHz with coupling from p to n.
Cause
   Miller coupling from the common-gate drains into the shared gate node g1.
Fix
   3.75 pF on g1 (260 ohm at 1 MHz). The 50 ohm target to 5 MHz is still missed (630 to 660 ohm at
   5 MHz in the path testbench).

Zero array loading the p input
------------------------------

Symptom
   At zero code 7 OUT swung between 1.1 and 1.8 V.
Cause
   About 340 ohm of total switch resistance let the array load the p input directly.
Fix
   Switches with a constant RC of 8 ns a group, 1.5 kohm at code 7.

Inner regulation loop of the OTRA input
---------------------------------------

Symptom
   A 1 uA step at code 0 made the path oscillate although the margins at the output breaks read 70 and
   64 degrees.
Cause
   The input regulation loop had 10 degrees of margin at 26 MHz, which a break at the output does not
   see.
Fix
   1.35 pF on nb and 0.34 pF on each common-gate drain (46 degrees with 3.2 pF at IN, 56 degrees with
   the array).

Replica latch with Vb above Va
------------------------------

Symptom
   With Vb forced to 3.4 V for 12 us at 3.6 V, Vb stayed at 3.6 V with the replica output at 3.56 V
   after release (tune_block testbench, before the clamp).
Cause
   Vb above Va makes the pair negative and the replica loop positive.
Fix
   A clamp in tune_loop: a pMOS diode one VSG below Va sets the gate of a 40-unit pMOS from Vb to VSS,
   so Vb stops 40 to 90 mV below Va. The loop locks again within 2 us of release.

Slow tuning-loop start-up
-------------------------

Symptom
   Vb took 10 to 13 us to settle at ff with 5.4 pF of Miller capacitance.
Cause
   While Vb is low the replica output sits only about 0.3 V above the tap and the OTA slews linearly.
Fix
   Cc of 4 pF.

Replica loop margin
-------------------

Symptom
   54.8 degrees at ss and -40 C.
Cause
   Va had only gate capacitance behind the OTA output, so the channel of Ma moved Va at the replica
   crossover.
Fix
   9.6 pF on Va (59 to 60 degrees in the tune_loop_pm testbench).

Va follows VDD at the cold slow corner
--------------------------------------

Symptom
   Va reaches 2.997 V at 3.0 V and -40 C instead of clamping at VDD - 0.2 V.
Cause
   The Va OTA output swings to the rail, and nothing limits Va.
Fix
   Not fixed yet. A pMOS clamp on Va referred to VDD is the candidate.

Control lines stopping the transient
------------------------------------

Symptom
   Whole-macro transients stopped with "timestep too small" at a node between two kit inverters of a
   testbench control line, during the supply ramps or at a control edge.
Cause
   While VDDD ramps, the node between the inverters has no capacitance of its own in the netlist and
   nothing holds it.
Fix
   The testbench control lines carry 2 fF inside and 10 fF of wire load on each line, VDDD ramps from
   time zero in the static testbenches, and control edges take 100 ns in the tester schedules.

Control logic lost after a reset
--------------------------------

Symptom
   In the startup testbench, the second and third transients of one deck printed "mismatched
   XSPICE/co-simulator input counts: 11/0" for the rx_ctrl instance, and its outputs stayed low, so the
   macro ran at trim code 0.
Cause
   An Icarus VVP simulation cannot be restarted in the same ngspice process. A d_cosim instance of
   rx_ctrl survives neither a reset nor a second instance in the same deck.
Fix
   Every deck runs rx_ctrl once. The startup testbench is a command bench that runs each supply order
   as a deck of its own, and the operating-point benches hold the control lines at the levels that
   rx_ctrl gave for their pin state in a logic transient of its own.

Operating points away from the power-up code
--------------------------------------------

Symptom
   With the .nodeset lines of a dark power-up at code 16, the operating points at trim code 8, with
   the tap on, or with the injector on failed gmin and source stepping (tt, 27 C). The same lines
   gave the operating point at code 16 and at 10 uA of light in 2 to 3 s.
Cause
   Each level-shifter latch was held at its power-up state while its input had flipped, and the
   switch trees, the tap and the injector's steering node were held where the old code left them.
Fix
   Nodes that the control lines set (the shifters and their outputs, the trim and zero switch
   trees, the tap and the steering node) get no .nodeset. One power-up per corner, temperature and
   supplies, with nominal devices, now seeds every operating point of the command benches, and the
   trim, test-mode and zero-step readings are operating points (or a transient from one) instead of
   averages over tester schedules.

Measure named as a node
-----------------------

Symptom
   The func testbench stopped with "indexing a scalar (tap)" and then with a failed measure of v(tap).
Cause
   A measure named tap made a vector of that name, which v(tap) then read in place of the control line.
Fix
   The replica measures are named rep_out and rep_tap.

Tap below 5 kohm when cold
--------------------------

Symptom
   The ATB tap measured 4.96 kohm at the fast corner and -40 C (ctrl_block).
Cause
   The first cut's 5.3 to 6.1 kohm window was taken at each corner's own temperature only.
Fix
   The tap resistor xrt is 23 um long instead of 20 um, which gives 5.60 kohm or more over every
   corner and temperature (ctrl_block, tt, slow and fast at -40, 27 and 125 C).

Injector ratio mismatch with a wider unit
-----------------------------------------

Symptom
   A 6.5 um by 5 um mirror unit gave 0.137% sigma on the injected current over 10 samples, 0.51%
   with the mean, against 0.4%.
Cause
   Widening at the same length leaves the threshold mismatch of each unit almost unchanged.
Fix
   A 10.4 um by 8 um unit in test_inj and bias, with the same W/L of 1.3 that keeps the IREF pin
   below 1.1 V. The sigma is 0.061% over 30 samples at tt (ctrl_block, seed 7).

Kick on the cascode bias
------------------------

Symptom
   vcn moved by 19 mV when inj changed (ctrl_block).
Cause
   The steering node swings about 0.6 V and couples through the output cascode into vcn, which had
   only about 0.1 pF.
Fix
   0.6 pF of cap_cmim on vcn, which leaves 3 mV or less.

Bias sinks below the input array
--------------------------------

Symptom
   The bias sinks carry 9.47 to 9.70 uA and the Vx copy sits at 1.348 V at tt instead of 1.40 V
   (ctrl_block).
Cause
   A single 10.4 um by 8 um unit does not carry the same current as the composite of 64 units with
   the same W/L in the device model.
Fix
   Not fixed. The OTRA's own Vx line is fed from the same kind of sink, so the OTRA inputs and the
   copy stay together.

Tuning loop margin against its real load
----------------------------------------

Symptom
   The Vb loop had 44 degrees at 0.99 MHz at tt in the tuning block testbench, and 9.8 degrees at the
   slow corner and -40 C in the loop bench.
Cause
   The input pair's gm with 4 pF of Miller capacitance put the crossover next to the output pole of
   about 18 pF on Vb and next to the replica loop's own response.
Fix
   A W/L of 0.2 in the OTA input pair and 6 pF of Miller capacitance, which give 64.7 to 75.8 degrees
   at 0.22 to 0.55 MHz over the corners in the tuning block testbench. A nulling resistor was tried
   and dropped, because its zero kept the Vb loop gain up near the replica crossover and the replica
   loop fell to 46.7 degrees at the fast corner and -40 C.

Vb above Va during the supply ramp
----------------------------------

Symptom
   Vb rose 38 mV above Va while VDD passed about 1.7 V (tuning block testbench at tt, and the startup
   bench at tt and 125 C).
Cause
   The clamp's reference diode xcd took its current from the Vx copy, which lags the OTA pull-up on
   the ramp.
Fix
   xcd takes 1.5 uA from the xotab bias, and the Vb hold capacitor is 10.7 pF, a little more than
   the 9.6 pF on Va, so that Vb trails Va. A larger Va capacitor (19 pF) was tried and let Vb pass Va
   by 326 mV.

Va clamp against the triode overdrive
-------------------------------------

Symptom
   With Va clamped 0.26 to 0.28 V below VDD, the least overdrive of Mb fell to 81 mV at the slow
   corner and -40 C and to -109 mV at 125 C (tuning block testbench), against the 150 mV of the
   overdrive rows.
Cause
   At 3.0 V the slow corner needs Va near VDD: Vx sits at 1.45 to 1.49 V there and VT(Vx) at 0.90
   to 1.03 V, so Va would need about 3.15 V.
Fix
   The clamp was not taken. Va is left to reach the rail at 3.0 V and the slow corner, where the Va
   loop saturates, and the overdrive rows are judged as before.

Low-noise OTRA input unstable in the dark
-----------------------------------------

Symptom
   An input stage with every bias sink and source degenerated by rppd and 1.5 to 3 uA left in each
   supply device in the dark gave 5.7 nA of input noise at tt, but the path oscillated in the dark.
   With 8 uA it gave 12.2 nA at tt, 61.6 and 54.7 degrees on the TIA and PD loops, 80 ohm of input
   resistance, 13.7 nA and 243 ohm at the slow corner and 125 C, and it was unstable at zero code 7.
   With 20 uA it gave 15.5 nA (design runs of the path block testbench, since removed).
Cause
   Each input's own pole, the gm of the common-gate device over the 3 pF on the input, sits near
   8 MHz with 10 uA in that device. With little current in the supply device the regulation loop
   cannot be both faster than the 5 to 6 MHz outer loop and stable, and its response appears in the
   outer loop.
Fix
   Not fixed. The OTRA keeps its first-cut input stage. A faster input pole without more standing
   current, or the supply gates as the OTRA's dominant pole, are the candidates.

Common-gate bias source in triode in the dark
---------------------------------------------

Symptom
   The input resistance rose to 580 ohm in the dark with a degenerated 15 uA common-gate source.
Cause
   Its 0.67 V degeneration left the device 0.27 V of drain voltage against the 0.29 V it needed.
Fix
   A wide w=40u unit at 10 uA on 45 kohm, in the design runs. Not in the committed OTRA.

Mirror cascode bias without a window
------------------------------------

Symptom
   No single cascode gate voltage kept the differencing mirror saturated at 220 uA and its cascode
   saturated at 2 uA.
Cause
   The mirror's own gate voltage moves by several hundred millivolts over that range of current.
Fix
   Not fixed. Separate cascode biases for the supply devices and the mirror were started.

Regulation loop at full scale
-----------------------------

Symptom
   Without the 0.34 pF on the supply gates the regulation loop reached 40 to 76 MHz with 6 to 16
   degrees of margin, while the margins at the output breaks read 87 degrees. With them, the TIA
   regulation loop has 44.7 degrees at 30 MHz in the dark and 36.6 degrees at 51 MHz at 10 uA at tt.
Cause
   A break at the OTRA output does not see the inner loop of the regulated input.
Fix
   Not fixed. The regulation loop's margin is measured only in the design runs so far.

Dummy zero array on the second OTRA's n input
---------------------------------------------

Symptom
   With a second zero_cap on OTRA2's n input, switched by the same code, a zero-code change from 0
   to 7 in the dark sent OUT between 0.89 and 2.49 V and left it 0.15 V above its level (zero_step,
   tt). With the dummy's off units held at VSS the excursion reached 1.9 V.
Cause
   Units held at VSS carry no charge while off and take 5.3 pF times Vx from n when they are
   enabled. Held at the Vx copy instead, OUT still swung between 0.89 and 2.49 V and averaged
   1.547 V over the last microsecond at code 7 against 1.400 V before, so the stage did not settle at
   code 7 with the full dummy on n. Its loop margin at code 7 in the dark was not measured.
Fix
   The dummy was taken out of pd_stage, and the n input of OTRA2 carries no dummy. The first OTRA
   keeps its 1.96 pF dummy on n. Without the dummy the stage still did not settle at code 7 in the
   dark: OUT averaged 1.508 V against 1.400 V at tt, with peaks of 2.25 and 0.88 V, and swung up to
   3.01 V at the fast corner, while the slow corner moved 26 mV (zero_step). The first cut, before
   Vx rose to 1.40 V, the first OTRA got its dummy and the tuning loop was recompensated, moved
   55.6 mV at tt. The shared Va and Vb lines carry the oscillation (zero-code change kicking the
   second OTRA, below).

Stage-2 gain at the fast corner and -40 C
-----------------------------------------

Symptom
   zt_trimmed reads 105.05 kohm at the fast corner and -40 C after a trim to code 21, and every
   other corner and temperature lies within 98.8 to 102.2 kohm (trim bench).
Cause
   The first stage scales with the code as the taps do (VO1 swings 0.892 V at code 16 and 0.950 V
   at code 21 for 10 uA), but OUT swings 0.945 and 1.051 V, so the second stage's gain is 1.059 and
   1.106. OUT ends 100 mV below VO1 at code 21, which is the second OTRA's differencing error at
   the full-scale common-mode current (operating points of the trim bench's states, fast, -40 C).
Fix
   The differencing mirror and its cascodes are w=80u, l=1u (differencing mirror out of
   saturation, below). With them and the pairs of W/L 0.4, the trim bench on the schematic read 98.9 to
   102.8 kohm over tt, slow and fast at -40, 27 and 125 C, and 100.07 kohm at the fast corner and
   -40 C after a trim to code 23 (design run before the sign-off).

Differencing mismatch of the OTRA
---------------------------------

Symptom
   Over 10 mismatch samples at tt, the code-16 transimpedance reads 87.3 to 138.0 kohm (testmode
   bench, 16.2 kohm sigma), the dark OUT sits at 1.24 to 1.65 V, the injected reading at code 24
   ends at 0.008 to 0.02 V in four samples, and the trim procedure refuses two samples, whose series
   term lies at +15% and +69% of the scaled transimpedance (trim bench, 27 C).
Cause
   Each OTRA input passes the pairs' whole device current, up to about 220 uA at full scale, through
   a supply device and its copy. These match to about 0.4% sigma (0.58 mV of threshold on 60 um2,
   and 0.34% on each 20 um2 degeneration resistor), and that error times the common-mode current is
   several percent of the 10 uA signal in each OTRA. The plan's budget takes 0.05% sigma. The trim
   removes the error at 27 C, but not its change with temperature: trimmed samples read 98.3 to
   115.5 kohm at -40 C and 95.5 to 104.6 kohm at 125 C (trim bench, 8 of 10 samples at tt, the two
   others refused at 27 C). A
   mismatched sample's operating points were read device by device (OTRA2, sample 10): the two
   common-gate devices differ by 2 mV in gate voltage, as their areas give, so the input levels are
   not the cause.
Fix
   Not fixed. The OTRA's copies need far more area, or a differencing scheme whose error does not
   scale with the common-mode current, or a larger Va - Vb.

Zero position read through the loop's peaking
---------------------------------------------

Symptom
   zero_position reads -29.2% at the slow corner and code 1 (fz 844.8 kHz against 1193.1 kHz).
Cause
   OUT over VO1 reaches 1.414 at 844.8 kHz, but its phase there is 32.8 degrees, not 45, and its
   magnitude at 3 MHz is 3.51 where a lone zero at 1.19 MHz gives 2.71. The PD loop's peaking lifts
   the magnitude. The phase at 100 kHz (5.3 degrees) puts the zero itself near 1.07 MHz, about
   -10%, which the cmim at wcs (+10%) explains (zero bench, slow, code 1, with the phase and
   magnitude printed at more points by hand).
Fix
   Not fixed. The row waits for the PD loop's margin (pm_pd).

Dark loop margins lost to the pairs' channels
---------------------------------------------

Symptom
   The TIA and PD loops have 12 to 21 degrees in the dark and 62 to 70 degrees at 10 uA (loop bench,
   eight-segment pairs).
Cause
   In a path block testbench (ideal Va and Vb, tt, 125 C, dark, code 0) the same loops read 20.5
   and 21.4 degrees with eight-segment pairs and 51.1 and 53.0 degrees with lumped ones. A pair
   driven from VO1 with both far ends at Vx lags by 40 degrees at 8 MHz at tt and 125 C, 68 at the
   slow corner and 125 C, 52 at the fast corner and -40 C and 17 at tt and -40 C, because the
   difference of the two devices' distributed channel currents is multiplied by ga/G. The OTRA adds
   about 20 to 25 degrees at 3 MHz. Doubling the output pull-up gained 0.2 to 1.4 degrees, and 60 uA
   of standing supply current gained 9 degrees at 25.6 nA of noise.
Fix
   The pairs are 100 um2 a device and the slave lines keep the path's coupling off Va and Vb
   (bandwidth against loop margin, and the notch at full scale, below). The dark margins at code 0
   are then 52.9 to 67.4 degrees (loop bench, sign-off run of 31c50b6). Earlier, and not taken (the entry on the
   recompensated cells gives why): 0.43 pF of Miller capacitance
   with a 44 kohm nulling resistor, whose zero near 8 MHz cancels the OTRA's own excess phase, put
   the crossover at 2.5 to 5.4 MHz. That cut read 56.2 to 87.0 degrees on every loop in the runs made
   (loop bench: tt -40 C dark code 7, tt 125 C dark code 7, slow -40 C dark code 7, slow 125 C dark
   code 0, fast 125 C dark code 7). More resistance (60 kohm with 0.34 pF) left the loop gain flat
   at about G Rz where the pairs' phase falls, with 4 dB of gain margin. A slower regulation loop
   (0.6 pF on the supply gates) gave 0.4 to 0.5 dB of gain margin at 10 uA, code 7, fast, -40 C, and
   a faster one (0.15 or 0.04 pF) 1.8 and 3.0 dB.

Differencing mirror out of saturation
-------------------------------------

Symptom
   OUT sits 33.5 mV below VO1 at 10 uA at tt and -40 C.
Cause
   The mirror and its cascodes have 0.21 V of drain against the 0.28 V that they need at 119 uA.
Fix
   First tried on the recompensated cut: at w=80u and l=1u they stay saturated, and OUT sat 2.2 mV
   below VO1 at 10 uA (func, tt) and 2.9 mV below at the slow corner and -40 C (ovd). The wider
   mirror cost the lit loops at the fast corner, -40 C and code 7 their gain margin (0.9 dB), and
   0.6 pF on the mirror diode brought it back to 4.2 dB. The mirror is now in the OTRA. The 0.6 pF
   was taken out again: with this OTRA's 0.22 pF and 5 kohm compensation it cut the replica loop
   from 60.2 to 14.2 degrees and the PD loop from 31.2 to -39.5 degrees (loop bench on the schematic,
   tt, -40 C, 10 uA, zero code 7, design runs).

Zero-code change kicking the second OTRA
----------------------------------------

Symptom
   A change from code 0 to 7 put 91 mV (fast, -40 C) and 51 mV (tt, 125 C) spikes on OUT in the path
   block testbench. With the recompensated OTRA, OUT in the whole macro grew into a rail-to-rail
   oscillation near 14 MHz (1492.5 mV at tt, zero_step) while Va and Vb moved by 25 mV.
Cause
   The series switches' gate charge lands on p alone. In the macro, every pair's channel couples into
   the shared Va and Vb lines through its gate capacitance, and those lines carry OUT into the input
   pair's channel and on to p, a path that a testbench with ideal Va and Vb lacks. A capacitive dummy
   of the array on n, its off units held at VO1, made the step worse (45 mV) and cut the PD loop's gain
   margin at the fast corner and 125 C from 7.4 to 5.4 dB.
Fix
   Tried on the same cut: nMOS dummies on n gated by zon and z0 to z2, each 0.65 of its series switch
   in width (half width gave 29 and 16 mV, full width -51 and -42 mV in the block), and each pair's
   gates on their own 10 pF capacitors behind 20 kohm from Va and Vb, so that no two pairs share a
   gate node at high frequency. zero_step then read 20.4 mV at tt.

Offset of the tuning OTA
------------------------

Symptom
   The replica output sits 28.5 mV above its tap in one mismatch sample at tt (testmode bench, sample
   10), and -24.3 to +6.6 mV over 10 samples (tuning block testbench), 2.8% of the replica's 1.0 V
   drop.
Cause
   The load mirror's threshold mismatch (2.86 mV sigma on 12 um2) reaches the input multiplied by the
   ratio of its gm to the input pair's (21.3 against 4.95 uS). One sample's 6.05 mV mirror mismatch
   times 4.3 gives the 26 mV that it showed.
Fix
   Tried on a separate cut and not taken: a 20u by 20u input pair with its wells at VDD, a 10u by 10u
   load mirror on 113 kohm, 13 pF of Miller capacitance with 8.4 kohm in series, a 40 uA output
   stage, 4.9 pF on the tap and 2 pF on the replica's p input. The residual was -0.66 to +0.76 mV over
   10 samples and the tuning loop had 55.2 to 70.0 degrees in the runs made, except 46.9 degrees at
   the slow corner, -40 C, 10 uA and code 7 with the first-cut OTRA, whose PD loop read -6.6 degrees
   there. Vb took 14.37 us
   at the slow corner and -40 C and 17.09 us at 125 C to settle (startup), because the OTA slews at
   5 uA into 13 pF.

Recompensated cells too slow to sign off
----------------------------------------

Symptom
   With the recompensated OTRA, the local gate capacitors and the new tuning OTA together, each 20 us
   power-up transient of the macro took 14 to 15 minutes on a loaded machine against 3 minutes for
   the cells kept, the startup bench passed 30 minutes at the slow corner with two of its six cases
   still to run, and the zero-step transient at the fast corner failed its first operating point.
   The same cut read 2.4 MHz of bandwidth (ac, slow, 125 C) and 24.7 nA of noise (noise, slow,
   125 C).
Cause
   Not found. In the power-up of the slow corner at 125 C the time step stays near 5 ns from 5 us
   on, so some node keeps moving fast after the supplies are up.
Fix
   Not taken. A whole sign-off of that cut would run about two hours, past CI's limit, so the cells
   above stay as they were and the cut is kept for the next round with these figures.

Bandwidth against loop margin
-----------------------------

Symptom
   With every OTRA loop at 55 degrees or more, the -3 dB bandwidth at the slow corner and 125 C was
   3.2 MHz, and 2.4 MHz with the local gate capacitors (ac, on the recompensated cut), against
   5 MHz. The 7.9 MHz of the cells kept comes with up to 23 dB of peaking from loops of 12 to 42
   degrees.
Cause
   The pairs' channel lag sets the highest stable crossover of each loop near 3 to 5 MHz at 125 C,
   and two such stages in cascade give about 3 MHz. The lag of the difference current grows with
   the square of frequency, with the pair's gate area and with ga/G, and the 400 um2 of each device
   is what the pair mismatch budget asks for.
Fix
   The pairs are 100 um2 a device (w=6.32u l=15.8u, W/L 0.4), whose lag is a sixteenth of the
   400 um2 devices' at the same W/L, and the Miller capacitor of the OTRA is 0.18 pF (11 um square)
   instead of 0.22 pF. With the slave lines (notch at full scale, below), every dark response at
   code 16 is flat within 3.5 dB (7.6 to 19.0 MHz, ac, sign-off run of 31c50b6), and the loops of
   the TIA and the PD stage hold 55 degrees except at zero code 7 and in the dark at the fast corner
   and 125 C (listed). With the
   pairs at 100 um2 and the capacitor left at 0.22 pF the slow corner read 3.6 MHz at 10 uA; at
   0.17 pF the dark response peaked by 7.4 dB at the fast corner and 125 C.

Overdrive read from unsettled sense gates
-----------------------------------------

Symptom
   The overdrive rows read 341.7 mV and more at every corner, but the same macro at the slow corner
   and 125 C read 40.7 mV once the overdrive bench started from an operating point.
Cause
   Each bench-side sense device is a diode fed with 25 nA (100 nA x W/L), and its 400 um2 gate holds
   about 2 pF, so its gate rose at about 12 mV/us from the power-up and had not reached its threshold
   at the end of the 28 us transient. The bench read a threshold 0.38 V too low at the slow corner
   and 125 C (0.536 V against 0.918 V in a lone operating point of the same device).
Fix
   The overdrive bench reads its sense gates at the operating point of a transient from the powered-up
   state (the light steps at 1 us, as in the trim readings). The rows it had passed are listed again.

Triode overdrive at 3.0 V and 125 C
-----------------------------------

Symptom
   Mb of every pair kept 40.7 mV of overdrive at the slow corner and 125 C at full scale (ovd bench
   from the operating point), against 150 mV.
Cause
   At 3.0 V, Va meets the rail (2.996 V). Vx at 1.577 V and VT(Vx) at 0.918 V leave Ma 0.50 V of
   overdrive, and with the low mobility there a w=10u, l=40u pair needs Va - Vb = 0.46 V for
   100 kohm, so Mb keeps 0.04 V.
Fix
   The pairs are w=12.65u, l=31.6u (W/L 0.4, still 400 um2), so that Va - Vb is 0.28 V there, and
   va_ref biases its sense device for 0.53 V of overdrive instead of 0.75 V, so that ga/G stays
   near 4 where Va does not meet the rail (4.0 at tt and -40 C). The shorter channel also lowers
   each device's channel lag. The ovd bench on the schematic read 237.8 mV least (slow, 125 C) and
   338 to 520 mV elsewhere (design run before the sign-off).

Degeneration of the differencing copies
---------------------------------------

Symptom
   The OTRA's differencing copies matched to about 0.4% sigma (differencing mismatch, above).
Cause
   The 20 um2 rppd degeneration of each supply device and its copy mismatched by about 0.34% sigma.
Fix
   320 um2 (w=8u, l=40u) in the supply degeneration and 192 um2 in the mirror's. Over 10 samples at
   tt the code-16 transimpedance spread fell from 16.2 to 6.08 kohm sigma (86.0 to 105.5 kohm,
   testmode bench, design run), but the trim procedure still refused 4 of 10 samples at tt, whose
   code-24 injected reading clipped at 0.05 V (trim bench with mismatch, design run on the drawn
   cells before the wide mirror). The row stays open.

Power-up state shared between runs
----------------------------------

Symptom
   A sign-off took about 8 core-hours, and a bench's time included its wait for another bench's
   power-up. A power-up that stopped short fed every run of that corner after it.
Cause
   One 20 us power-up transient for each corner, temperature and supply was handed to every run
   that built the same deck, through a folder named by the deck's hash, and so were the control
   decode and the trim readings.
Fix
   Every run settles its own macro. The settling transient starts from the macro's levels
   (benches/levels.spice, .ic values, held for its operating point), holds the run's own trim code with the zero and
   test mode off for 12 us, then takes the run's own pin state, and ends at 20 us. Its last point
   gives the .nodeset lines of the run's operating point, and the readings are taken in one
   transient from the levels. The levels reach a settled state in about 20 s of ngspice time at
   every corner, where a power-up from zero took 140 to 400 s. The pairs settle lumped, because
   eight-segment pairs started from the levels stopped the first time step at the slow corner and
   -40 C (timestep too small at IN after 35 ns), and the inner nodes of segmented pairs get
   .nodeset values spread evenly between each device's settled ends. Without them, an operating
   point in test mode at 10 uA needed gmin stepping before every sweep of the loop bench.

Operating point from the levels alone
-------------------------------------

Symptom
   With .nodeset lines of the 103 steering nodes only (tt, 27 C values rounded to 10 mV), Newton
   found the macro's operating point at tt and -40 C, and at the fast corner and 125 C after source
   stepping, but failed at tt and 125 C and at the slow corner and -40 C after gmin and source
   stepping, 150 to 350 s each. With every node of a settled state it still needed true gmin
   stepping.
Cause
   Not found. The three OTRAs' inner nodes are needed (top-level nodes alone failed), and a start
   within 10 mV of them is not enough away from the corner they were read at.
Fix
   Every operating point starts from the run's own settled state (above). The noise bench stays a
   command bench for this reason, because .noise needs an operating point and a plain deck has no
   settled state of its own to start from. The transient benches (ovd, zero_step, thd, idd) are
   plain decks that start from the levels.

Replica loop ringing during power-up
------------------------------------

Symptom
   A power-up of the macro from zero crawls at about 1.5 ns a step between 4 and 10 us (tt, 27 C:
   4272 time points and 177 s of ngspice time for 10 us), so each startup case takes 6 to 7 minutes
   of ngspice time and the startup bench most of the sign-off's. Started from the levels, the same
   macro settles in 581 points and 21 s.
Cause
   While Vb is still far from its value, the replica OTRA's loop rings near 30 MHz: its inputs rn
   and rp, its compensation node m and its output stage z reverse direction 200 to 250 times in
   4 us, and the compensation nodes of the first and second OTRAs follow. The loops have little
   margin even when tuned (pm_replica 49.2 degrees at the slow corner and -40 C), and less with the
   pairs detuned.
Fix
   The startup and func benches keep their power-ups, because their rows are about the power-up.
   With the 100 um2 pairs, the slave lines and the replica's 0.1 pF, each startup case takes 80 to
   130 s of ngspice time (startup bench at the slow and fast corners, design runs).

Zero code 7 that does not settle at the fast corner
---------------------------------------------------

Symptom
   The zero bench at the fast corner and zero code 7 (trim code 24) gave no value in the sign-off:
   the operating point from its own settled state failed gmin and source stepping, and ngspice's
   transient operating point that followed took 930 s and found a state with a low-frequency gain
   of 170 from VO1 to OUT.
Cause
   At the end of the settling transient OUT sat at 2.0 V against 1.33 V on VO1, so the stage had
   not settled at code 7 (the zero_step row reads 799 mV at the fast corner for the same reason),
   and its state was no start for Newton.
Fix
   Where the operating point from a run's own settled state fails, it is sought once more from the
   state before the switch to the run's pin state, with the nodes that the control lines set left
   free (zero code 7 at the fast corner: +4.29%, zero bench). ngspice's transient operating point is
   cut to 2 ns, because a run whose source stepping failed stops anyway. Starting every zero run
   from the state before the switch was slower at tt (over 5 minutes for one operating point). The
   stage's settling at code 7 stays open with zero_step.

CPU-time line splitting a printed figure
----------------------------------------

Symptom
   In the sign-off run of 533b810 the model bench gave no value at tt and at the slow corner:
   "printed no value for ia_20_6", whose log line read "ia_20_" and, two lines later, "6 = ...".
Cause
   Each run printed its cpu time through a shell command that wrote to ngspice's output, and
   ngspice's output is buffered, so the line landed in the middle of a printed figure.
Fix
   The shell command writes the cpu time to cputime.txt in the run's folder, and the runtime table
   reads it from there. ngspice's own rusage was not used, because it reports elapsed time only,
   which a loaded machine doubles.

Loop bench expanding the netlist for every sweep
------------------------------------------------

Symptom
   One loop run took 368 s of ngspice time at the fast corner, 125 C, in test mode at 10 uA.
Cause
   Each of the eight sweeps set its injection by alterparam and reset, which expands the whole
   netlist again and recomputes the operating point with gmin stepping.
Fix
   The sweeps alter the ac magnitude of the break's sources in place after one operating point.

Trim range short of +20%
------------------------

Symptom
   Code 31 reached +19.976 to +19.995% of the code-16 reference at the three corners (trim_range
   bench), against the +20% that the trim must reach.
Cause
   The 59-step top resistor and the 31 code steps stood in the ratio 90/75 in length, and the heads
   of the short rppd step segments add resistance that the long top resistor does not have.
Fix
   The top resistor is l=301.6u instead of 306.29u, about one step shorter. Code 31 reads +20.22 to
   +20.24% and code 0 -21.57 to -21.59% (trim_range bench at tt, slow and fast).

Notch at full scale from the shared Va and Vb lines
---------------------------------------------------

Symptom
   At 10 uA the -3 dB bandwidth at code 16 was 0.993 MHz at the slow corner and -40 C, 1.332 MHz at
   tt and 1.735 MHz at the fast corner, both at -40 C, against 5 MHz and against 8.3 to 14.2 MHz in
   the dark (ac bench with the photocurrent as a parameter, design runs).
Cause
   The channel of each pair couples VO1 or OUT into its gates. Va - Vb carried 5.9 kV/A of the
   photocurrent at 2 MHz at the slow corner, against about 120 kV/A on OUT. In the dark every pair
   has V - Vx = 0 and a change of G moves no current, but at full scale V - Vx is about -1 V on three
   pairs, so the modulated conductance fed a current back into both OTRA loops. Both halves mattered:
   a 10 nF capacitor between Va and Vb alone gave 3.5 MHz, and 10 nF from each to VSS 4.2 MHz, which
   was then the loops' own limit (previous entry).
Fix
   The three pairs of the path take their gates from slave lines, vas and vbs, which follow Va and Vb
   through 5 kohm (rppd) and sit on 30 and 34 pF of nMOS gate, while the replica stays on the lines
   that the OTAs drive. Local gate capacitors per pair (10 pF behind 20 to 100 kohm) gave 3.6 to
   3.9 MHz with the 400 um2 pairs, because each pair's own coupling then stayed on its own gates.
   With 100 pF on each slave line the tuning OTAs took 9 us to charge them at power-up, Vb passed Va
   by 37 mV and the replica had not locked at 25 us (startup, slow corner, -40 C); cap_cmim to VDD
   let Vb pass Va by 23 to 52 mV. With 30 pF on both, Vb passed Va by 5.6 mV at the fast corner and
   -40 C, so vbs carries 34 pF and Vb trails Va as the hold capacitors make it do. The bandwidth at
   10 uA is 5.30 to 22.2 MHz (ac, sign-off run of 31c50b6), and the replica and tuning loops hold
   55 degrees at every corner (loop bench, same run).

Levels that never reached the devices
-------------------------------------

Symptom
   With the slave capacitors each settling transient took 400 to 690 s of ngspice time, and one at tt,
   -40 C and 10 uA stopped with "timestep too small" at IN after 2.3 us. A transient that printed its
   first points showed Va at 0.24 V and OUT at 0.05 V after 0.14 ns, against levels of 2.85 and
   1.42 V.
Cause
   With uic, ngspice applies .ic values to its own capacitors only. The kit's devices (sg13_hv MOS and
   cap_cmim, compiled models) start from 0 V, and a node with a wire-load capacitor shares its charge
   with them in the first step, so every run was a power-up from zero with the supply already on.
Fix
   The settling transient, the readings and the plain decks start from an operating point with the
   levels held, which ngspice then releases. A settle takes 14 to 21 s at every corner (ac bench),
   and reaches the same state as before to 0.1 mV at OUT. benches/levels.spice is generated again
   from a tt settle of this revision.

Replica margin with the faster OTRA
-----------------------------------

Symptom
   With the Miller capacitor at 0.18 pF, pm_replica fell to 50.5 degrees at the fast corner and
   -40 C and 53.2 degrees at tt and -40 C (loop bench).
Cause
   The replica OTRA is the same cell, and its loop crossed at 5.2 to 7.0 MHz. It needs no speed,
   because it only sets the resistance through the tuning loop.
Fix
   0.1 pF of cap_cmim across the replica pair (xcf, rout to rn), which gives 77 degrees or more at
   3.0 to 5.6 MHz. The loop bench breaks the replica loop at the OTRA output, so that xcf lies inside
   the break, and starts each break node at the level of the node that it was cut from, because Newton
   failed twice from a settled state with the node of the new break at zero.

Rows still open and their attempts
----------------------------------

Each row below is listed in signoff/pending with its best figure. The attempts are the entries
above and the sign-off runs of each revision. The first cut is the revision whose OTRA, pairs and
tuning loop were first run at every corner, the second revision added the full-scale trim reading,
Vx at 1.40 V and the dummy on OTRA1's n input, the recompensated cut is the separate cut described
in the entries above, which was run bench by bench and not signed off whole, the drawn revision
drew and extracted the proportional-derivative stage's cells, with the pairs at W/L 0.4, the wide
differencing mirror and the larger degeneration resistors, and the slave-line revision is this one:
the pairs at 100 um2, the slave Va and Vb lines and 0.18 pF of Miller capacitance. Its figures come
from the design runs named in the entries above. zt_trimmed, open through the first three, is met
since the drawn revision (99.3 to 101.5 kohm), and pm_replica, pm_tune and bandwidth_full_scale are
met in the slave-line revision (77.1 and 56.1 degrees and 5.30 MHz least, sign-off run of 31c50b6).

.. list-table::
   :header-rows: 1
   :widths: 14 22 64

   * - Row
     - Best figure
     - Attempts
   * - zt_trimmed_mismatch
     - 96.8 to 104.9 kohm in 8 of 10 samples (trim, second revision's sign-off run)
     - 1. Second revision: 8 samples within 96.8 to 104.9 kohm, 2 refused. 2. Drawn revision, with
       320 um2 degeneration: 97.7 to 107.4 kohm in 6 samples, 4 refused, because ga/G rose to 3.6 at
       -40 C with the pairs of W/L 0.4. The OTRA's differencing copies need about 60 times their
       area to reach the budget's 0.05% sigma, or another differencing scheme.
   * - zero_position
     - -24.3 to -29.1% at the slow corner, tt and fast met (zero, drawn revision)
     - 1. First cut: -25.2% at the slow corner. 2. Second revision: -29.2%. 3. Drawn revision: tt
       and fast within -13.4 to +4.3%, the slow corner -24.3 to -29.1% at every code, where the
       drawn stage alone reads -13.2%; the difference is not found yet. 4. Slave-line revision: the
       slow corner reads -24.2 to -29.0%, as before (zero, design run).
   * - noise_in
     - 19.90 nA at the slow corner and 125 C (noise, second revision's sign-off run)
     - 1. First cut: 19.30 nA on a grid that stopped short of 5 MHz, 20.39 nA to 5 MHz. 2. Lean
       degenerated input: 5.7 nA at tt but oscillating in the dark, and 13.7 nA at the slow corner
       and 125 C with 8 uA in the supply devices, unstable at zero code 7. 3. Recompensated cut:
       24.7 nA, because its loops need the standing current. The drawn revision reads 21.18 nA.
   * - pm_tia, pm_pd
     - 48.6 and 36.0 degrees (loop, slave-line revision)
     - 1. First cut: 15.1 and 12.0 degrees least with eight-segment pairs. 2. Dummies on the n
       inputs and the recompensated tuning loop: 8.55 and -26.7 degrees. 3. Recompensated OTRA:
       56.2 to 87.0 degrees in the five runs made, with 2.4 to 3.2 MHz of bandwidth against 5 MHz.
       4. Drawn revision: 21.8 and 18.9 degrees, 18 and 16 of 48 runs under 55, held by the pairs'
       channel lag (bandwidth against loop margin). 5. Slave-line revision: 48.6 and 36.0 degrees,
       6 and 2 of 48 runs under 55, all at zero code 7 or in the dark at 125 C; pm_pd's least is a
       second crossing near 25 MHz at the slow corner, -40 C, 10 uA and code 7.
   * - zero_step
     - 41.2 mV at the slow corner, 70.5 and 780 mV at tt and fast (zero_step, drawn revision)
     - 1. First cut: 55.6 mV at tt. 2. A full dummy array on OTRA2's n input: 0.89 to 2.49 V of
       ringing, and removed. 3. nMOS switch dummies on n and per-pair gate capacitors on the
       recompensated cut: 20.4 mV at tt, and the fast corner's operating point failed. 4. Drawn
       revision: 70.5 mV at tt, 780 mV at the fast corner. 5. Slave-line revision: 65.1 mV at tt
       (zero_step, design run).
