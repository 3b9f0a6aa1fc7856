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
     - tests/test_trim.py with offsets of both signs, a series term Zs, a stuck trim bit and a chord
       that rises with the swing: passes. Every bench drives the control lines through rx_ctrl in
       d_cosim, so the decode exists only in rtl/rx_ctrl.sv.
   * - R2
     - The OTRA input resistance is multiplied by ga/G.
     - serious
     - Regulated OTRA inputs, and the budget line Rin ga/G.
     - func bench: V(IN) moves 1.37 to 2.94 mV from dark to 10 uA over tt, slow and fast (limit
       5 mV). The input resistance is 55.9 ohm at DC in the dark (path block design run, listed).
       ac bench at fast and -40 C: 16.1 MHz.
   * - R3
     - The IREF pin loses current in the source's resistance.
     - serious
     - Low-voltage cascode IREF input, a 10 uA source with 100 Mohm on the bench.
     - ctrl_block, rows iref_shunt and iref_pin: the injected current moves by 0.086 to 0.095%
       between 100 Mohm and 1 Gohm (limit 0.2%), and the pin sits at 0.900 to 1.051 V (limit 1.1 V)
       over tt, slow and fast at -40, 27 and 125 C. The whole-macro testmode bench reads the 100 Mohm
       case only.
   * - R4
     - Off units of the zero array cannot be parked at Vx.
     - moderate
     - A disabled group has its series switch open and its plate on VO1.
     - zero_step bench, row zero_step: OUT moves by 855 mV at tt, 1696 mV at the fast corner and
       26.2 mV at the slow corner after a change from code 0 to 7 in the dark (limit 20 mV, listed),
       because the stage does not settle at code 7 at tt and fast. The shared Va and Vb lines carry
       OUT into the input pair, and per-pair gate capacitors gave 20.4 mV at tt on a recompensated
       cut that is not landed.
   * - R5
     - A pair wired the wrong way turns a loop positive or inverts OUT.
     - moderate
     - The wiring of each pair is stated and followed in tia and pd_stage.
     - func bench: OUT falls by 1.020 V at 10 uA at tt (Vx - 1.0 V within 5%). zero bench of the
       first cut, code 3: a lead zero at 564 kHz.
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
     - Test mode is specified dark, and the injector sinks the full 10 uA. The bench photodiode
       draws nothing in test mode.
     - loop bench at test = 1 and iph = 10 uA over the three corners at -40 and 125 C: the first
       OTRA's loop has 8.6 degrees least (fast, 125 C, code 7, with the injector off by ZSEL[0]),
       listed with the other loop rows.
   * - R8
     - Untrimmed, VO1 falls below 0.15 V at the slow corner and 125 C.
     - serious
     - Vx of 1.30 V or more.
     - Vx is 1.40 V at tt (func bench). ovd bench at 10 uA: VO1 0.450 V and OUT 0.445 V at slow and
       125 C with Vx at 1.562 V, and OUT 0.294 V or more at every corner and temperature. Vx follows
       the rppd corner, from 1.237 V at the fast corner and -40 C (listed).
   * - R9
     - The overdrive rows could not be measured from an extracted netlist.
     - serious
     - A bench-side sense nMOS per pair, its source driven to Vx.
     - The first bench read its 25 nA sense diodes at the end of a 28 us transient, before their
       gates had settled at the slow corner and 125 C, and reported 341.7 mV least where the macro
       had 40.7 mV (doc/failures.rst). The bench now reads the pair levels at the lit operating point
       and the thresholds in a deck of its own at those levels: 216.8 mV least, at the slow corner
       and 125 C, after the pairs went to W/L 0.4 (ovd, bench runs before this revision's sign-off).
       A lone operating point of one sense device at ss, 125 C and 1.5624 V gives VT(Vx) = 0.918 V,
       as the bench does.
   * - R10
     - The level shifters float when VDD comes up before VDDD.
     - moderate
     - vddd_mon holds every lshv at its reset level while VDDD is low.
     - startup bench, VDDD held at 0 V for 20 us, slow and 125 C: tap gate 0.34 mV, injector gate
       5.8 uV, ATB leak 0.055 nA. ctrl_block: IN leak 1.7 pA or less at every corner.
   * - R11
     - The ATB load can take the PD loop's margin in test mode.
     - moderate
     - Tap on-resistance 5 kohm or more.
     - ctrl_block, row tap_resistance: 5.60 kohm or more over OUT from 0.15 to 1.5 V at every corner
       and temperature. loop bench at test = 1 in the sign-off.
   * - R12
     - The zero array lifts the loop gain of the second OTRA.
     - serious
     - Input impedance near 50 ohm through each crossover, the lift counted.
     - loop bench with eight-segment pairs, all 48 combinations: the PD loop has -26.7 degrees least
       (fast, 125 C, 10 uA, code 7) and the TIA loop 8.6 degrees least (fast, 125 C, test mode, code
       7), both listed. In a path block testbench the pairs' channel lag, not the input lift, takes
       most of the dark margin (20.5 degrees with eight-segment pairs against 51.1 lumped). A full-size
       dummy array on OTRA2's n input kept the stage from settling at code 7 and was taken out
       (listed).
   * - R13
     - The OTRA differencing mismatch is multiplied by ga/G.
     - serious
     - Va follows Vx + VT + 0.75 V, large degenerated mirrors, a random budget line.
     - Model bench at tt, slow and fast (``signoff sim signoff/visoran.toml model --corner
       tt,slow,fast``, before the top resistor of trim_ref was shortened): four receivers at each
       corner, each built from three seeded mismatch samples of the otra block (seeds 13 to 24,
       pairs, string and bias nominal), trimmed at 27 C and 3.3 V by the trim procedure and read at
       -40, 27 and 125 C. The samples read a differencing error e_dc of -1.33 to +1.00% and offset
       currents of -1.87 to +1.18 uA. The trim refuses 3 of 4 receivers at every corner, because
       ga/G rises with the code, so e_dc tilts Z(T) and leaves a series term of +11 to +53% of Zc
       against the +10% that the trim accepts; the receiver kept trims to 99.52 to 101.51 kohm.
       Over 10 receivers (``make model-records``, doc/model_records.rst) 7, 8 and 7 are refused at
       tt, slow and fast, and the rest trim to 97.10 to 102.78 kohm (listed with
       zt_trimmed_mismatch). The ovd bench prints ga/G at full scale: 2.16 (tt, 125 C) to 3.75 (tt,
       -40 C) in bench runs of this revision.
   * - R14
     - Pair mismatch needs about 400 um2 a device.
     - serious
     - 400 um2 devices (12.65 um by 31.6 um since the overdrive fix; 10 um by 40 um before), their
       capacitance counted.
     - Row zt_trimmed_mismatch, 10 samples at tt trimmed at 27 C and read at -40, 27 and 125 C
       (trim bench, runs before this revision's sign-off): 97.7 to 107.4 kohm in 6 samples, and the
       trim procedure refuses the other four (listed). The pairs are not the cause: the OTRA's differencing copies match to about 0.4%
       sigma against the 0.05% of the budget.
   * - R15
     - Sign-off cost.
     - note
     - Short benches stay short.
     - CI prints the runs of each bench and the ngspice cpu time that each run writes beside its
       log (python3 -m benches.runtime). No run shares a result with another: each settles its own
       macro from the levels in about 20 to 40 s, and reads its points in one transient or from an
       operating point of that state. In the sign-off run of 533b810 a trim run took 78 s of
       ngspice cpu time, a loop run 60 s, a zero run 80 s and a test-mode run 37 s, but each case
       of the startup bench 413 s and each func run 375 s, because a power-up from zero rings for
       several microseconds: 7.58 h in all, 4.44 h of it in the power-ups (listed as ngspice_time).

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
     - A clamp in tune_loop holds Vb 40 to 90 mV below Va, its reference now biased from the OTA.
       The startup bench counts a run whose replica output ends off its tap as never settled, runs
       either supply first and IREF at any time, and row va_over_vb holds Va above Vb after the VDD
       ramp.
     - tune_block with Vb forced to 3.4 V at 3.6 V: latched without the clamp, locked within 2 us of
       release with it. startup bench at tt and at the slow corner and -40 C, every supply
       order and IREF case: 8.65 to 12.46 us, Va at least 1.21 mV above Vb after the ramp, replica
       within 0.7 mV of the tap in every case read.
   * - S2
     - The triode devices are RC lines, and quasi-static models hide their phase lag.
     - serious
     - The loop and ac benches use eight series segments of each pair device, generated from
       mos_pair by the bench.
     - A pair at ss and 125 C, lumped against eight series segments: the difference admittance at
       10 MHz lags by 42 degrees more when segmented. The loop and ac rows are judged segmented.
   * - S3
     - Mismatch drift takes the trimmed transimpedance past 4%, and no row simulates it.
     - serious
     - Row zt_trimmed_mismatch: mismatch samples trimmed at 27 C by the trim procedure and read
       at -40, 27 and 125 C, in CI.
     - Trim bench, 10 samples at tt: 95.5 to 115.5 kohm in 8 samples, 2 refused by the trim
       procedure (listed). The ovd bench prints ga/G at every corner (2.00 at slow and 125 C).
   * - S4
     - A follower of 2.95 V built from the pMOS-input OTA fails at the low supply.
     - moderate
     - The second tune_ota closes its loop around the sense nMOS of va_ref, so its inputs sit at
       Vx. The ovd bench prints Va.
     - tune_ota as a follower at ss, 3.0 V and -40 C gives 2.729 V for 2.95 V in (2.001 V for
       2.0 V). With the loop, Va is 3.051 V at tt with Vx at 1.40 V (func bench). A clamp of Va at
       VDD - 0.2 V was tried and not taken, because it left Mb 81 mV and -109 mV of overdrive at the
       slow corner (listed).

Cases of the reading after the first cut
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - C1
     - A regulation bandwidth of 60 MHz and lean, degenerated input bias cannot hold together.
     - serious
     - Matched input impedances within 20% up to each crossover, and a regulation loop of 55 degrees
       of its own.
     - noise bench at slow and 125 C: 19.90 nA with the first-cut input stage (listed). Path
       block design runs at tt: 44.7 degrees in the dark and 36.6 degrees at 10 uA on the first OTRA's
       regulation loop (listed). A lean degenerated input stage gave 5.7 nA at tt and oscillated in
       the dark. A recompensated cut (0.43 pF with 44 kohm, not landed) held every OTRA loop at 56.2
       degrees or more in the loop runs made, with the regulation loop as it was (0.34 pF on the
       supply gates, the best of 0.04 to 0.6 pF for the lit gain margin), and read 24.7 nA. No
       sign-off bench prints the regulation loops yet.

Cases of the reading after the drawn revision
---------------------------------------------

Figures of these rows come from the sign-off run of 31c50b6.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - C2
     - The 400 um2 pairs' channel lag caps every OTRA loop (49 degrees at 8 MHz, slow, 125 C).
     - serious
     - 100 um2 a device (w=6.32u l=15.8u).
     - loop bench with eight-segment pairs at every corner: pm_tia 48.6 and pm_pd 36.0 degrees least,
       at zero code 7 and in the dark at 125 C (listed). The lone-pair lag deck is not run yet.
   * - C3
     - A Vx that falls with temperature detunes the replica.
     - serious
     - Vx at 1.40 V or more at 27 C, rising with temperature, never following the rppd corner.
     - ovd bench: Vx 1.255 V (fast, -40 C) to 1.574 V (slow, 125 C), which follows the rppd corner
       (vx_range, listed). zt_trimmed at 125 C: 101.2 to 101.3 kohm (met).
   * - C4
     - The random budget lines were understated.
     - serious
     - Supply copies and differencing mirror for 0.3% sigma, ga/G within 0.3 of its 27 C value.
     - Not built: the copies are as drawn. zt_trimmed_mismatch: 96.43 to 112.05 kohm in 5 samples, 5
       refused by the trim procedure (listed).
   * - C5
     - The cold loop margins are not the pairs' lag alone; the OTRA adds 20 to 25 degrees.
     - serious
     - 60 degrees by design at slow, -40 C, code 7 and fast, 125 C, code 0, with a nulling zero.
     - loop bench: 63.9 and 76.3 degrees at slow, -40 C, dark, code 7; 53.6 and 52.9 degrees at fast,
       125 C, dark, code 0 (listed). ac bench at slow and 125 C: 11.17 MHz dark, 5.35 MHz at 10 uA.
   * - C6
     - Mb's overdrive at the slow corner, 125 C and 3.0 V with Va clamped at VDD - 0.2 V.
     - serious
     - Va clamps at VDD - 0.1 V.
     - No clamp is built; Va meets the rail at 3.0 V (va_clamp, listed). ovd bench: 202.9 mV least at
       slow, 125 C (met).
   * - C7
     - OUT below 0.15 V at the slow corner.
     - moderate
     - Vx at 1.40 V or more at 27 C, 1.43 V at 125 C.
     - ovd bench at slow, 125 C, code 16, 10 uA: VO1 0.481 V, OUT 0.480 V (met).

Cases found in the drawn revision
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - D1
     - At 10 uA, VO1 and OUT modulate shared Va, Vb through pair gates: 0.99 MHz.
     - serious
     - Slave gate lines (5 kohm, 30 and 34 pF), 100 um2 pairs, 0.18 pF Miller.
     - bandwidth_full_scale: 5.30 MHz least (sign-off run of 31c50b6).
