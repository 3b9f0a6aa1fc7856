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
  IREF --> test_inj: sinks 5 uA from IN when inj ............ taps OUT to ATB when tap
             |
  IN --->[p  OTRA1  out]--VO1--+--[input pair: Ma->p, Mb->n]-->[p  OTRA2  out]--+--> OUT
         [n        ]           +--[zero_cap]------------------>[p              ]  |
          R1 pair from VO1: Ma->n, Mb->p                       [n        ]        |
                                                     Rf pair from OUT: Ma->n, Mb->p
  tune_loop: replica OTRA, replica pair, trim_ref, tune_ota --> Vb
             va_ref and a second tune_ota --> Va
```

## Results

RESULTS_TABLE

Figures marked schematic come from transistor-level ngspice runs of the cells in cells/ with
estimated wire loads. No figure comes from an extracted layout or from the model yet.

## Use

On a fresh machine with the tools of the project (ngspice 45, Icarus Verilog, the IHP SG13G2 kit
under PDK_ROOT, and signoff):

```
make macro      # the whole macro at tt: prints zt_kohm and swing_v
make test       # the tests of the trim procedure and the bench measurements
```

`make BENCH CORNER=slow` runs one bench at one corner, and `make signoff` runs the whole sign-off.
The trim procedure is `python3 -m model.trim READINGS`, where READINGS holds lines such as
`dark_a = 1.3512` for the four test-mode readings (dark_a, inj_a, dark_b, inj_b at codes 8 and 24,
in V), the injected current iinj in A and the supply vdd in V. It prints the code or refuses with the
reading named and a non-zero exit.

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
