Design review
=============

The architecture was reviewed before design work by reviewers who had no part in it. Each finding below
names its failing case, its severity, the fix taken in the architecture and the test or run that covers it.
A second reading of the architecture added the cases S1 to S4. The figures come from the runs named, at the
typical corner (tt, 3.3 V, 27 C) on the schematic, unless a row says otherwise. "Not run yet" means
that no simulation of the case exists yet.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R1
     - OTRA offsets corrupt a trim read with the injector on at two codes only (1 mV moves the trim
       by 1.4%).
     - serious
     - Dark and injected readings at both codes. TEST taps OUT and holds the zero off, ZSEL[0]
       turns the injector off.
     - tests/test_trim.py with offsets of both signs and a series term Zs: passes. The logic decode
       is in rx_ctrl and in tb/rx_ctrl_states.v (512 combinations, no failure, run by hand).
   * - R2
     - The OTRA input resistance is multiplied by ga/G.
     - serious
     - Regulated OTRA inputs, and the budget line Rin ga/G.
     - func bench: V(IN) moves 1.93 mV from dark to 10 uA (limit 5 mV). The input resistance itself
       misses 50 ohm at 5 MHz (listed). The ac bench at fast and -40 C runs in the sign-off.
   * - R3
     - The IREF pin loses current in the source's resistance.
     - serious
     - Low-voltage cascode IREF input, a 10 uA source with 100 Mohm on the bench.
     - testmode bench: the error moves by 0.094% between 100 Mohm and 1 Gohm (limit 0.2%). The pin
       sits at 1.043 V, above the 0.9 V planned (listed).
   * - R4
     - Off units of the zero array cannot be parked at Vx.
     - moderate
     - A disabled group has its series switch open and its plate on VO1.
     - Not run yet: a zero-code change from 0 to 7 in the dark (listed).
   * - R5
     - A pair wired the wrong way turns a loop positive or inverts OUT.
     - moderate
     - The wiring of each pair is stated and followed in tia and pd_stage.
     - func bench: OUT falls by 1.047 V at 10 uA (Vx - 1.0 V within 5%). zero bench, code 3: a lead
       zero at 564 kHz.
   * - R6
     - The photodiode's diffusion tail fails the small-signal rows.
     - serious
     - A diffusion parameter on the bench photodiode, 0 in the ac and noise benches, and the zero
       read on OUT over VO1.
     - ac bench: the bench photodiode alone at diffusion 0.3 is -3 dB at 2.283 MHz (2.25 MHz within
       1.5%).
   * - R7
     - Test mode with full light drives IN past full scale.
     - serious
     - Test mode is specified below 5 uA. The bench photodiode draws max(iph - 5 uA x test, 0).
     - loop bench at test = 1 and iph = 10 uA: 65.1 degrees or more on the three OTRA loops, 44.5
       to 46.9 degrees on the tuning loop (listed). The slow and fast corners run in the sign-off.
   * - R8
     - Untrimmed, VO1 falls below 0.15 V at the slow corner and 125 C.
     - serious
     - Vx of 1.30 V or more.
     - ovd and func benches: VO1 0.269 V and OUT 0.236 V at 10 uA. The hot slow corner runs in the
       sign-off. Vx follows the rppd corner (1.23 V at ff and 125 C in the path bench).
   * - R9
     - The overdrive rows could not be measured from an extracted netlist.
     - serious
     - A bench-side sense nMOS per pair, its source driven to Vx.
     - Hand check of the ovd bench: the sense gate sits at 2.1667 V with Vx at 1.2815 V, so VT(Vx)
       is 0.885 V, in line with the 0.85 to 0.9 V onset that a DC sweep of one 10 um by 40 um device
       with its source at 1.35 V shows.
       Vb - Vx - VT = 2.6162 - 1.2815 - 0.885 = 0.450 V, as printed (449 mV).
   * - R10
     - The level shifters float when VDD comes up before VDDD.
     - moderate
     - vddd_mon holds every lshv at its reset level while VDDD is low.
     - startup bench with VDDD held at 0 V for 20 us: tap gate 0.24 mV, injector gate 6 uV, ATB leak
       0.055 nA. ctrl_block: IN leak under 1e-6 nA.
   * - R11
     - The ATB load can take the PD loop's margin in test mode.
     - moderate
     - Tap on-resistance 5 kohm or more.
     - ctrl_block: 5.67 kohm at tt. loop bench at test = 1: pm_pd 57.8 degrees or more.
   * - R12
     - The zero array lifts the loop gain of the second OTRA.
     - serious
     - Input impedance near 50 ohm through each crossover, the lift counted.
     - loop bench at zero code 7 in the dark: pm_pd 8.9 degrees (listed). A step at code 7 settles
       with 17% overshoot in the path bench, so the break at the output does not describe the coupled
       loops well.
   * - R13
     - The OTRA differencing mismatch is multiplied by ga/G.
     - serious
     - Va follows Vx + VT + 0.75 V, large degenerated mirrors, a random budget line.
     - Not run yet: the model that carries this line is not built. The ovd bench prints ga/G at
       each corner (2.55 at tt).
   * - R14
     - Pair mismatch needs about 400 um2 a device.
     - serious
     - 10 um by 40 um devices, their capacitance counted.
     - Not run yet: the trim bench with mismatch seeds.
   * - R15
     - Sign-off cost.
     - note
     - Short benches stay short.
     - CI prints the time of the sign-off run.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - S1
     - The tuning loop can latch with Vb above Va, and a settling test on Vb alone passes the latch.
     - serious
     - A clamp in tune_loop holds Vb 40 to 90 mV below Va. The startup bench counts a run whose
       replica output ends off its tap as never settled, and runs either supply first.
     - tune_block with Vb forced to 3.4 V at 3.6 V: latched without the clamp, locked within 2 us of
       release with it. startup bench: 4.9 us in both supply orders, replica within 0.15 mV of the
       tap.
   * - S2
     - The triode devices are RC lines, and quasi-static models hide their phase lag.
     - serious
     - None yet.
     - A pair at ss and 125 C, lumped against eight series segments: the difference admittance at
       10 MHz lags by 42 degrees more when segmented. The loop and ac benches still use lumped
       devices (listed).
   * - S3
     - Mismatch drift takes the trimmed transimpedance past 4%, and no row simulates it.
     - serious
     - None yet.
     - Not run yet (listed). The ovd bench prints ga/G at every corner.
   * - S4
     - A follower of 2.95 V built from the pMOS-input OTA fails at the low supply.
     - moderate
     - The second tune_ota closes its loop around the sense nMOS of va_ref, so its inputs sit at
       Vx. The ovd bench prints Va.
     - tune_ota as a follower at ss, 3.0 V and -40 C gives 2.729 V for 2.95 V in (2.001 V for
       2.0 V). With the loop, Va is 2.906 V at tt (ovd bench).
