Receiver model
==============

The receiver model (model/receiver.py) gives the transimpedance against the trim code, the zero position,
the spread from the OTRA's differencing mismatch and the input-referred noise. Its parameters are held
in one structure, model.receiver.Parameters, which the block runs of benches/blocks.py fill at the corner
and temperature in question. No parameter has a default: a missing, non-numeric, non-finite or
implausible one raises ModelError.

Block runs
----------

Each block run is a small deck of one block, built on the corner's header and netlist, so the drawn
cells (otra, mos_pair, zero_cap) are their extracted netlists and the others their schematics. Bench
sources set the terminals that the rest of the macro would set.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Block
     - Deck
     - Parameters
   * - bias
     - test_inj's IREF input and bias from a 10 uA source with 100 Mohm, each sink into a source 1.1 V
       below VDD
     - the six sink currents, the Vx copy
   * - otra levels
     - one otra with its feedback mos_pair in the dark, fed by the first sink's current
     - Vx at the OTRA inputs
   * - va_ref
     - va_ref and the tune_ota that buffers it, on the Vx copy and the sinks' currents
     - Va
   * - trim_ref
     - the string from Vx to VSS, the 32 codes set in turn
     - string resistance, resistance from the top to each tap (so beta of each code)
   * - mos_pair
     - a lone pair at Va and Vx, x swept from 0.05 V above Vx to 1.5 V below it, 21 gaps Va - Vb
       from 0.08 to 0.48 V
     - the device currents of Ma and Mb at each gap and swing
   * - otra
     - the otra block at the tuned gap: dark, two 100 kHz excitations (into p and into n), and DC at
       10 uA
     - zm, k and the input impedance matrix at 100 kHz; DC input levels, input resistances and e_dc
   * - zero_cap
     - both plates at Vx, 100 kHz on a, each code set in turn
     - capacitance of each zero code
   * - noise
     - the otra block with and without the bench photodiode on p, and a lone pair, from 10 kHz to
       10 MHz
     - input-referred densities

The otra and noise blocks run at the gap that a first solve of the tuning loop gives with an OTRA of
no error. The mismatch samples of the otra block are the same deck with the kit's mismatch sections and
a seed of their own.

Equations
---------

A pair runs Ma from x to ya (gate Va) and Mb from x to yb (gate Vb). With ya and yb at Vx and x at
Vx - s, the pair table gives each device's current Ia(s) and Ib(s). In the dark every pair of the path
sits at s = 0, where the incremental conductances ga and gb give G = ga - gb and R = 1/G. The chord
s/(Ia - Ib) differs from R, and the difference grows with the swing.

Each OTRA is a linear network at 100 kHz, with currents into its pins:

.. code-block:: text

   v_out = zm (i_p - k i_n),   [v_p, v_n] = Z [i_p, i_n],   k = 1/(1 + e)

so the loop balances at i_n = (1 + e) i_p. At DC each input sits at its level plus Rin_dc times its
current, and the balance is i_n = (1 + e_dc) i_p + i_os. The offset current i_os is what a mismatch
sample leaves in the dark, 0.77 uA sigma at tt over 30 samples (doc/model_records.rst).

The tuning loop draws v_p/R_string from the replica's p input through the string and moves Vb until
the replica output meets the tap at v_p (1 - beta). The model solves the replica's DC balance
Ia + i_os = (1 + e_dc)(Ib + I) for its output at each gap and bisects the gap. The replica's offset
current therefore moves every pair by i_os/I, about 1% for each 0.1 uA, while the path's own offsets
cancel from the dark to the lit reading. The replica is therefore tuned at
a swing of about Vx beta, 1.05 V at tt and code 16, and its chord there is about 6% below R at tt and 13%
below it at the slow corner.

The mid-band transimpedance solves three linear equations for each stage: stage one with the feedback
pair from VO1 (Ma into n, Mb into p) and the photocurrent drawn from p, stage two with the input pair
(Ma into p, Mb into n), the feedback pair from OUT (Ma into n, Mb into p) and the zero array from VO1
into p. To first order stage one gives R (1 + e ga/G) + Rin ga/G, and stage two
(G + e ga)/(G - e gb). The DC transimpedance solves the same stages with the pair table's large-signal
currents, from the dark to 10 uA.

The zero sits at 1/(2 pi C R) with the zero array's capacitance at its code and R of the input pair.
The noise density at IN is

.. code-block:: text

   S = (S_stage - S_open) + 2 (S_open - S_pair) + 3 S_pair

where S_stage is the otra block with the photodiode, S_open the block without it and S_pair a lone
pair's two devices. The first term is the first OTRA's voltage noise on the photodiode, the second each
OTRA's own input noise, and the third the three pairs. The second stage is referred to IN by R/R, which
is 1. The bias block's own sinks are not in the OTRA block, whose bias is an ideal source.

Comparison with the macro
-------------------------

The model bench (`signoff sim signoff/visoran.toml model --corner CORNER`) compares the model with the
whole macro on |OUT| per ampere of photocurrent at 100 kHz, in the dark, at trim code 16, zero off and
diffusion 0. Row model_agree holds the difference within 2%.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (kohm)
     - Macro (kohm)
     - Difference
     - Vx, Va, Va - Vb (V), model and macro
   * - tt, 3.3 V, 27 C
     - 106.39
     - 106.25
     - +0.133%
     - 1.4176, 2.8467, 0.1800 and 1.4176, 2.8466, 0.1803
   * - slow, 3.0 V, -40 C
     - 125.64
     - 125.79
     - -0.122%
     - 1.5076, 3.0000, 0.1266 and 1.5076, 2.9968, 0.1267
   * - fast, 3.6 V, 125 C
     - 95.827
     - 95.829
     - -0.002%
     - 1.3227, 2.6631, 0.2830 and 1.3229, 2.6630, 0.2834

The figures come from `signoff sim signoff/visoran.toml model --corner tt,slow,fast -j 3` on this
revision. The same bench at the other ends of the temperature range
(`signoff sim signoff/visoran.toml model --corner slow,fast --at temp=-40,125`) read -0.334% at the slow
corner and 125 C (115.44 against 115.83 kohm) and +0.163% at the fast corner and -40 C (114.09 against
113.90 kohm). At the slow corner and 125 C the model gives 21.76 nA rms of input-referred noise from
10 kHz to 5 MHz, where the noise bench's .noise of the whole macro read 21.18 nA in the sign-off run. Not in the model: the tune_ota offset (the replica output sat 1.1 mV above its tap at tt in
the macro, about 0.1% of R), the OTRA's output impedance (18.6 ohm at 100 kHz in the otra block at tt),
the wire loads and the injector's and tap's leakage.

Trim range
----------

The trim_range bench runs the bias, otra levels and trim_ref blocks alone and prints the reference
resistance at codes 0 and 31 against code 16 (rows trim_range_low and trim_range_high). The planted
fault tap_tree_msb_branch draws the nMOS of the first MSB switch on the upper half's node, so codes 0 to
15 read the taps of codes 16 to 31, and trim_range_low reads 0% at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 31
   * - tt
     - -21.588%
     - +20.239%
   * - slow
     - -21.567%
     - +20.220%
   * - fast
     - -21.578%
     - +20.230%

The figures come from ``signoff sim signoff/visoran.toml trim_range --corner tt,slow,fast`` with the top
resistor at l=301.6u. With the top resistor at 59 steps (l=306.29u) code 31 reached only +19.976 to
+19.995%, because the 59-step top resistor and the 31 steps had the ratio 90/75 in length only and the
heads of the rppd segments took the rest, so the top resistor is now about one step shorter. The
transimpedance spans less than the reference, because the replica is tuned at a swing that grows with
the code, where the chord rises.

Differencing mismatch over temperature
--------------------------------------

The model bench also takes four receivers whose three OTRAs are mismatch samples of the otra block
(seeds 13 to 24, one deck each, the same draw at every temperature), trims each at 27 C and 3.3 V
through the trim procedure, and prints its DC transimpedance at -40, 27 and 125 C at the corner's
supply. The pairs, the string and the bias stay nominal, so the spread is the differencing mismatch
alone. The samples read e_dc of -1.33 to +1.00% and offset currents of -1.87 to +1.18 uA over the three
corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Refused by the trim
     - Code
     - Untrimmed, code 16 (kohm)
     - Trimmed (kohm)
   * - tt
     - 3 of 4
     - 12
     - 105.69 to 106.73
     - 99.96 to 100.99
   * - slow
     - 3 of 4
     - 6
     - 116.05 to 117.21
     - 100.34 to 101.51
   * - fast
     - 3 of 4
     - 19
     - 95.62 to 96.59
     - 99.52 to 100.52

The figures come from the model bench runs of the comparison above. The records carry the same
receivers and six more at each corner: 7, 8 and 7 of 10 are refused at tt, slow and fast, and the
others trim to 97.10 to 102.78 kohm over -40 to 125 C.

The refusals are the differencing error itself. An OTRA's error e_dc weighs the device current
(ga/G times the signal), and ga/G rises as the gap falls towards the higher codes, so an error of
-0.4% takes about 2.2% from code 8 and 3.4% from code 24. Three such OTRAs tilt Z(T), and the straight
line through codes 8 and 24 leaves a series term of +11 to +53% of the scaled transimpedance, beyond
the +10% that the trim procedure accepts. Of the 22 refusals in the records, 20 are such a series term,
one is a code beyond 31 (fast) and one an output beyond the pair table at 1.5 V of swing (slow). The replica's offset current only scales every code, by i_os/I. The transistor row
zt_trimmed_mismatch shows the same refusal, 4 of 10 samples at tt.

Records
-------

`make model-records` runs benches/model_records.py at the three corners (10 receivers in the mismatch
population) and writes doc/model_records.rst: the transimpedance at all 32 trim codes and 8 zero codes,
the untrimmed and trimmed spread, and the noise density over frequency.
