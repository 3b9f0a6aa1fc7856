# Visoran

Visoran is a trimmable photodiode receiver macro for the optical-encoder channel of a motor-drive
chip, on IHP SG13G2 with 3.3 V sg13_hv devices. It turns 0 to 10 uA of photocurrent into a 1 V
output span with a 100 kohm transimpedance, which one production trim at 27 C holds within 4% over
-40 to 125 C and 3.0 to 3.6 V. A programmable lead zero cancels the slow diffusion tail of the
photodiode.

Two operational transresistance amplifiers (OTRAs) form the path. Every resistor is a matched pair
of triode nMOS devices whose difference current is linear (the MOS-C OTRA technique of "Single OTRA
based PD controllers", section 2.2). A master-slave tuning loop sets the gate voltage of every pair
so that a replica pair equals a trimmed rppd reference, and the production tester trims that
reference through a test mode.

```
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
```

## Results

The proportional-derivative stage's leaf cells (the OTRA, the triode pair and the zero array) are
drawn in Magic (layout/, doc/layout.rst), and every bench simulates their extracted netlists, so the
three OTRAs and every pair are extracted. The tuning loop's other cells, the bias, the injector and
the control side are schematics with junction areas and estimated wire loads. Only the model_agree
row and the trim_range rows come from the model and its block runs. The figures below come from the
sign-off run of 31c50b6 (`.ci/run` on a fresh clone beside shared, signoff 1940 s on 8 cores for the
macro and 38 s for the drawn stage, 4.17 h of ngspice cpu time, SIGNOFF OPEN and SIGNOFF PASS), at
its corners: tt, 3.3 V, 27 C; slow, ss, 3.0 V, -40 C, rppd and cmim at wcs; fast, ff, 3.6 V, 125 C,
bcs; each at -40 and 125 C where the row asks. The datasheet's tables (doc/datasheet.rst) are
generated from the same run. Rows still open are listed in signoff/pending.

| row | limit | result | bench, corner | status |
|---|---|---|---|---|
| whole receiver at tt: transimpedance | 90 to 110 kohm | 98.27 kohm | func, tt | met |
| whole receiver: output swing | 0.8 to 1.2 V | 0.905 to 1.081 V | func, fast and slow | met |
| DC transimpedance after trim | 96 to 104 kohm | 99.14 to 101.3 kohm | trim, every corner at -40, 27, 125 C | met |
| untrimmed transimpedance (stretch) | 80 to 120 kohm | 88.75 to 109.9 kohm | trim, fast -40 C and slow 125 C | printed |
| test-mode against bench source | within 1.5% | -0.459 to -0.033% | testmode, 30 mismatch samples, slow sample 9 lowest | met |
| lead zero against nominal, codes 1 to 7 | within 15% | -29.04 to +4.36% | zero, slow code 1 lowest | open |
| -3 dB bandwidth, zero off, code 16, dark and 10 uA | 5 MHz or more | dark 7.60 to 19.0 MHz, 10 uA 5.30 to 22.2 MHz | ac, slow -40 C at 10 uA lowest | met |
| input-referred noise, 10 kHz to 5 MHz | 8 nA rms or less | 21.73 nA rms | noise, slow 125 C | open |
| least triode overdrive at full scale | 150 mV or more | 202.9 mV | ovd, slow 125 C, first pair | met |
| VDD current, dark, code 16 | 1.5 mA or less | 1.238 mA | idd, tt | met |
| phase margin, first OTRA | 55 degrees or more | 48.59 degrees least | loop, fast -40 C, 10 uA, code 7 | open |
| phase margin, second OTRA | 55 degrees or more | 36.00 degrees least | loop, slow -40 C, 10 uA, code 7 | open |
| phase margin, replica OTRA | 55 degrees or more | 77.12 degrees least | loop, fast -40 C, dark, code 0 | met |
| phase margin, tuning loop | 55 degrees or more | 56.14 degrees least | loop, slow -40 C, dark, code 0 | met |
| Vb settling from a supply ramp | 20 us or less | 10.43 to 12.62 us | startup, slow 125 C highest | met |
| THD at 0.5 V peak, 100 kHz (stretch) | -46 dBc or less | -38.70 to -30.68 dBc | thd, slow highest | printed |
| model against transistors, mid-band transimpedance | within 2% | +0.145% at tt, -0.132% slow, -0.008% fast | model, model figure | met |
| logic bench failures, checks, unknown outputs after reset | 0, 512 or more, 0 | 0, 512, 0 | logic, Icarus | met |
| OpenROAD flow: violations, setup and hold slack at slow and fast | 0, 0 ns or more | 0; 14.62 and 0.355 ns slow, 15.33 and 0.122 ns fast | flow, routed rx_ctrl | met |

Rows of the project's own, in signoff/visoran.toml and signoff/pd_stage.toml:

| row | limit | result | bench, corner | status |
|---|---|---|---|---|
| -3 dB bandwidth at 10 uA, code 16 | 5 MHz or more | 5.30 to 22.2 MHz | ac, slow -40 C lowest | met |
| trimmed transimpedance of 10 mismatch samples at -40, 27 and 125 C | 96 to 104 kohm | 96.43 to 112.05 kohm in 5 samples, 5 refused by the trim procedure | trim, tt | open |
| zero-code step, 0 to 7 in the dark | 20 mV or less | 40.1 to 106.0 mV | zero_step, slow and fast | open |
| trim reference at code 0 and 31 against code 16 | -20% or less, +20% or more | -21.59 to -21.57%, +20.22 to +20.24% | trim_range, model block runs | met |
| Va above Vb after the VDD ramp | 0 mV or more | 0.82 mV least | startup, slow -40 C | met |
| IREF pin, with IREF ahead of or after VDD | 1.1 V or less | 1.055 V most | startup, slow -40 C | met |
| lead zero of the drawn stage at code 4, pairs at 100 kohm | within 15% | -11.25% least | stage (pd_stage.toml), slow | met |

The control block's own rows (IREF pin 0.900 to 1.051 V, injector -0.107 to -0.089% and -0.203 to
+0.008% over 10 mismatch samples, shunt 0.095% most, tap 5.60 kohm least, clamp leakage 0.077 nA
most, code path) are met in the same run, and both planted faults of each configuration are caught
(inj_not_inverted and tap_tree_msb_branch in visoran.toml, zero_bits_reversed and tie_bar_low in
pd_stage.toml). The drawn stage passes the kit's DRC with no error, netgen LVS and capacitance
extraction (SIGNOFF PASS), and the project's own LU.b and wide-metal script finds no violation in the
three cells (`make rules`).

The pairs of the path take their gates from slave lines behind 5 kohm, so that VO1 and OUT, which
couple into the gates through the pairs' channels, stay off the lines that the tuning OTAs and the
replica share. The loops of the first and second OTRA still miss 55 degrees at zero code 7 and in the
dark at 125 C, and the attempts on each open row are in doc/failures.rst. The sign-off's ngspice time is listed too (ngspice_time): 4.17 h, of which
the startup bench's power-ups take 1.24 h.

## Use

On a fresh machine with the tools of the project (ngspice 45, Icarus Verilog, the IHP SG13G2 kit
under PDK_ROOT, and signoff):

```
make macro      # the whole macro at tt: prints zt_kohm and swing_v
make test       # the tests of the trim procedure, the bench measurements and the datasheet generator
```

`make BENCH CORNER=slow` runs one bench at one corner, and `make signoff` runs the whole sign-off.
`make layout` draws the stage's three cells into build/layout (Magic, then a KLayout step that adds
the rppd blocking layer), `make rules` runs the project's own LU.b and wide-metal script on them,
and `make picture` redraws doc/pd_stage_layout.png.
`make crossings` runs the control block and the whole macro at the corners that the specification's
ranges allow beyond the sign-off's (benches/crossings.toml).

The macro's reference manual is doc/datasheet.rst: the design, the pins and modes, the trim procedure
and the figures of every row. Its tables and plots are generated from a sign-off run's records by
doc/datasheet.py, and `make datasheet RECORDS=build/signoff` rebuilds them after a run (matplotlib is
installed into build/docenv).

The trim procedure is `python3 -m model.trim READINGS`, where READINGS holds lines such as
`dark_a = 1.4012` for the four test-mode readings (dark_a, inj_a, dark_b, inj_b at codes 8 and 24,
in V), the injected current iinj in A (10 uA) and the supply vdd in V. It prints the code, or refuses
with the reading named and a non-zero exit. It also refuses a file that is not UTF-8 text, and a
series term Zs outside -30% to +10% of the scaled transimpedance, which no receiver has (a stuck trim
bit gives +45%).

The command benches drive the eleven control lines at the levels that rx_ctrl gives for each pin
state, read from a logic transient of rx_ctrl in d_cosim that each run makes for itself, through
tester pins on kit inverters. The func and startup benches run rx_ctrl in d_cosim from the power-up,
and the plain decks hold the lines at rx_ctrl's reset state (code 16, zero and test off) or step
them as one of its clock edges does.

No run shares a result with another, and nothing is cached. Every run finds its own operating
point. A transient of the whole macro starts from an operating point with the levels of
benches/levels.spice held (.ic values, generated by `python3 -m benches.levels` from a settled state
at tt and 27 C, which ngspice releases when the transient starts), holds the run's own
trim code with the zero and test mode off for 12 us, takes the run's own pin state and ends at
20 us. The readings of the trim, test-mode and transimpedance benches are taken in one such
transient, each state averaged over the 0.5 us before its end (10 us after a light or mode step,
20 us after a code change). The small-signal benches (ac, noise, loop, zero) start their operating
point from the .nodeset lines of that settled state, because Newton finds no operating point of the
whole macro from the levels alone. This is also why noise stays a command bench, while ovd,
zero_step, thd and idd are plain decks that start from the levels. The startup and func benches,
whose rows are about the power-up, start from zero and are the longest runs of the sign-off.

Every ngspice run prints its own cpu time into its log at its end (benches/cputime.sh, from the
process's /proc entry, because ngspice's rusage gives elapsed time only). `make runtime` adds them up
for each bench of the last sign-off (`python3 -m benches.runtime`), and .ci/run prints the same table.

## Sign-off

The project needs `signoff`, which judges the benches against the specification's limits, kept in
signoff/visoran.limits.toml, and the drawn stage against its own configuration, signoff/pd_stage.toml
(DRC, LVS, extraction, the stage's zero row and two planted faults). Only a run whose last line is
SIGNOFF PASS is signed off. Rows that are not met yet and parts not built yet are listed with their
reasons in signoff/pending, which CI prints.

| folder | contents |
|---|---|
| cells | one subcircuit a file |
| benches | ngspice decks, command benches, the bench photodiode |
| rtl, tb | rx_ctrl and its Icarus benches |
| flow | rx_ctrl through the kit's stock OpenROAD flow |
| layout | the Magic scripts of the drawn cells, the rule script, the layout picture's generator |
| model | the trim procedure and the receiver model |
| tests | pytest, and the planted faults (tests/faults) |
| signoff | configuration, locked limits, pending list |
| doc | datasheet and its generator, design review, failure notes, layout notes and picture |
