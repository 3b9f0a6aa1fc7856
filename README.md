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
```

## Results

Every figure is a schematic figure: a transistor-level ngspice run of the cells in cells/ with
junction areas and estimated wire loads, from the whole sign-off run of this revision (`signoff run`
in CI, 2854 s on 8 cores), at its corners (tt: 3.3 V, 27 C; slow: ss, 3.0 V, rppd and cmim at wcs;
fast: ff, 3.6 V, bcs; each at -40 and 125 C where the row asks). No figure comes from an extracted
layout or from the model. Rows still open are listed in signoff/pending.

| row | limit | result | bench, corner | status |
|---|---|---|---|---|
| whole receiver at tt: transimpedance | 90 to 110 kohm | 101.97 kohm | func, tt | met |
| whole receiver: output swing | 0.8 to 1.2 V | 0.925 to 1.123 V | func, fast and slow | met |
| DC transimpedance after trim | 96 to 104 kohm | 98.8 to 105.1 kohm | trim, fast -40 C highest | open |
| untrimmed transimpedance (stretch) | 80 to 120 kohm | 91.8 to 112.3 kohm | trim, slow -40 C highest | printed |
| test-mode against bench source | within 1.5% | -0.59 to +0.06% | testmode, 30 mismatch samples | met |
| lead zero against nominal, codes 1 to 7 | within 15% | -29.2 to +17.3% | zero, slow code 1 lowest | open |
| -3 dB bandwidth, zero off | 5 MHz or more | 7.92 to 16.1 MHz | ac, slow 125 C lowest | met |
| input-referred noise, 10 kHz to 5 MHz | 8 nA rms or less | 19.90 nA rms | noise, slow 125 C | open |
| least triode overdrive at full scale | 150 mV or more | 341.7 mV | ovd, slow -40 C, PD input pair | met |
| VDD current, dark, code 16 | 1.5 mA or less | 1.186 mA | idd, tt | met |
| phase margin, first OTRA | 55 degrees or more | 8.6 degrees least | loop, fast 125 C, test mode, code 7 | open |
| phase margin, second OTRA | 55 degrees or more | -26.7 degrees least | loop, fast 125 C, 10 uA, code 7 | open |
| phase margin, replica OTRA | 55 degrees or more | 51.7 degrees least | loop, fast -40 C, 10 uA, code 7 | open |
| phase margin, tuning loop | 55 degrees or more | 42.4 degrees least | loop, slow -40 C, 10 uA, code 7 | open |
| Vb settling from a supply ramp | 20 us or less | 8.65 to 12.46 us | startup, tt 125 C highest | met |
| THD at 0.5 V peak, 100 kHz (stretch) | -46 dBc or less | -31.7 to -27.0 dBc | thd, tt | printed |

Rows of the project's own, in signoff/visoran.toml:

| row | limit | result | bench, corner | status |
|---|---|---|---|---|
| trimmed transimpedance of 10 mismatch samples at -40, 27 and 125 C | 96 to 104 kohm | 96.8 to 104.9 kohm in 8 samples, 2 refused by the trim procedure | trim, tt | open |
| zero-code step, 0 to 7 in the dark | 20 mV or less | 26.2 to 1696 mV | zero_step, slow and fast | open |
| Va above Vb after the VDD ramp | 0 mV or more | 1.21 mV least | startup, slow -40 C | met |
| IREF pin, with IREF ahead of or after VDD | 1.1 V or less | 1.055 V most | startup, slow -40 C | met |
| IN, OUT and ATB with IREF ahead of VDD | -50 mV or more | -0.119 mV least | startup, fast -40 C | met |
| IREF pin at 10 uA | 1.1 V or less | 0.900 to 1.051 V | ctrl_block, slow -40 C highest | met |
| injected current against 10 uA | within 0.4% | -0.107 to -0.089% | ctrl_block, every corner at -40, 27 and 125 C | met |
| same, 10 mismatch samples | within 0.4% | -0.203 to +0.008% | ctrl_block, tt | met |
| injected current, 100 Mohm against 1 Gohm shunt | 0.2% or less | 0.086 to 0.095% | ctrl_block | met |
| ATB tap on-resistance | 5 kohm or more | 5.60 kohm least | ctrl_block, fast -40 C | met |
| IREF clamp leakage at 1.1 V | 1 nA or less | 0.077 nA most | ctrl_block, fast 125 C | met |
| trim code through rx_ctrl and the shifters | 21 | 21 | ctrl_block, every run | met |

The 7.9 MHz bandwidth comes with loops of little margin: the ac bench read 23 dB of peaking at tt
and 125 C in a run of this revision's cells. A recompensated OTRA, per-pair gate capacitors and a
low-offset tuning OTA met every loop row in the runs made on them, at 2.4 MHz of bandwidth, and were
not taken because their power-up transients would carry the sign-off past CI's limit
(doc/failures.rst).

The crossing corners (`make crossings`, once, on these cells) met every ctrl_block row at fast_low
(ff, 3.0 V, bcs), ff_wcs and ss_bcs at -40, 27 and 125 C, with 10 mismatch samples of the injector at
each, and the whole receiver swung 0.926, 1.164 and 0.907 V there (func).

## Use

On a fresh machine with the tools of the project (ngspice 45, Icarus Verilog, the IHP SG13G2 kit
under PDK_ROOT, and signoff):

```
make macro      # the whole macro at tt: prints zt_kohm and swing_v
make test       # the tests of the trim procedure and the bench measurements
```

`make BENCH CORNER=slow` runs one bench at one corner, and `make signoff` runs the whole sign-off.
`make crossings` runs the control block and the whole macro at the corners that the specification's
ranges allow beyond the sign-off's (benches/crossings.toml).

The trim procedure is `python3 -m model.trim READINGS`, where READINGS holds lines such as
`dark_a = 1.4012` for the four test-mode readings (dark_a, inj_a, dark_b, inj_b at codes 8 and 24,
in V), the injected current iinj in A (10 uA) and the supply vdd in V. It prints the code, or refuses
with the reading named and a non-zero exit. It also refuses a file that is not UTF-8 text, and a
series term Zs outside -30% to +10% of the scaled transimpedance, which no receiver has (a stuck trim
bit gives +45%).

Every bench drives the eleven control lines through rx_ctrl in d_cosim, behind tester pins on kit
inverters. An Icarus simulation cannot be restarted in one ngspice process, so each deck runs
rx_ctrl once. The command benches take the line levels of each pin state from a logic transient of
rx_ctrl alone and hold them at those levels. Their operating points start from the node voltages of
a 20 us power-up transient (dark, code 16, nominal devices), which runs once for each corner,
temperature and supply and is shared by every run that needs it (build/shared_runs, named by a hash
of the deck). The trim, test-mode and transimpedance readings are operating points, and the zero
step is a transient from one.

## Sign-off

The project needs `signoff`, which judges the benches against the specification's limits, kept in
signoff/visoran.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. Rows that are
not met yet and parts not built yet are listed with their reasons in signoff/pending, which CI prints.

| folder | contents |
|---|---|
| cells | one subcircuit a file |
| benches | ngspice decks, command benches, the bench photodiode |
| rtl, tb | rx_ctrl and its Icarus bench |
| model | the trim procedure |
| tests | pytest |
| signoff | configuration, locked limits, pending list |
| doc | design review, failure notes |
