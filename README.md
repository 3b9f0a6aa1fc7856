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

Figures from the sign-off run of CI (make signoff) on the schematic, with the bench and the
corners that gave the worst value. Rows still open are listed in signoff/pending.

| row | limit | result | bench, corner | status |
|---|---|---|---|---|
| whole receiver at tt: transimpedance | 90 to 110 kohm | 104.7 kohm | func, tt | met |
| whole receiver: output swing | 0.8 to 1.2 V | 0.94 to 1.26 V | func, fast and slow | open (slow) |
| -3 dB bandwidth, zero off | 5 MHz or more | 9.0 to 13.7 MHz | ac, slow -40 C and fast 125 C | met |
| VDD current, dark, code 16 | 1.5 mA or less | 1.158 mA | idd, tt | met |
| Vb settling from a supply ramp | 20 us or less | 4.1 to 5.9 us | startup, fast -40 C and slow 125 C | met |
| test-mode against bench source | within 1.5% | -0.43 to +0.02% | testmode, tt, slow and fast with mismatch | open (2 of 30 runs gave no value) |
| lead zero against nominal | within 15% | -9.4 to -3.5% at tt, -25.2% at slow | zero, codes 1 to 7 | open (slow, and 8 runs gave no value) |
| DC transimpedance after trim | 96 to 104 kohm | 112.2 to 122.0 kohm | trim, tt and slow | open |
| untrimmed transimpedance (stretch) | 80 to 120 kohm | 104.6 kohm at tt, 27 C | trim | printed |
| input-referred noise | 8 nA rms or less | 19.3 nA rms | noise, slow 125 C | open |
| phase margin, first OTRA | 55 degrees or more | 14.6 degrees least | loop, slow -40 C, 10 uA, code 7 | open |
| phase margin, second OTRA | 55 degrees or more | 6.9 degrees least | loop, tt 125 C, dark, code 7 | open |
| phase margin, replica OTRA | 55 degrees or more | 53.8 degrees least | loop, slow -40 C | open |
| phase margin, tuning loop | 55 degrees or more | 9.8 degrees least | loop, slow -40 C | open |
| least triode overdrive at full scale | 150 mV or more | 302 mV least | ovd, slow 125 C | open (the tt -40 C run gave no value) |

Every figure is a schematic figure: a transistor-level ngspice run of the cells in cells/ with
junction areas and estimated wire loads. No figure comes from an extracted layout or from the model
yet, and the layout, the model, the logic's own bench and flow, THD and the planted faults are not
built yet.

## Use

On a fresh machine with the tools of the project (ngspice 45, Icarus Verilog, the IHP SG13G2 kit
under PDK_ROOT, and signoff):

```
make macro      # the whole macro at tt: prints zt_kohm and swing_v
make test       # the tests of the trim procedure and the bench measurements
```

`make BENCH CORNER=slow` runs one bench at one corner, and `make signoff` runs the whole sign-off.
`make crossings` runs the control block and the whole macro at the corners that the specification's
ranges allow beyond the sign-off's (benches/crossings.toml), and `make mismatch_trim` runs the
mismatch record of the trim, which is too long for CI (benches/records.toml).

The trim procedure is `python3 -m model.trim READINGS`, where READINGS holds lines such as
`dark_a = 1.4012` for the four test-mode readings (dark_a, inj_a, dark_b, inj_b at codes 8 and 24,
in V), the injected current iinj in A (10 uA) and the supply vdd in V. It prints the code, or refuses
with the reading named and a non-zero exit. It also refuses a file that is not UTF-8 text, and a
series term Zs outside -30% to +10% of the scaled transimpedance, which no receiver has (a stuck trim
bit gives +45%).

Every bench drives the eleven control lines through rx_ctrl in d_cosim, behind tester pins on kit
inverters. An Icarus simulation cannot be restarted in one ngspice process, so each deck runs
rx_ctrl once, and the operating-point benches hold the lines at the levels that rx_ctrl gave in their
power-up transient.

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
