# Wadrail

Wadrail is a trimmed brown-out and power-on-reset monitor for the 1.8 V domain of a SKY130
image sensor. It holds the active-low reset RST_N through every power-up and whenever the
supply falls below a falling trip of 1.600 V, which a 5-bit code trims to within 15 mV. The
rising trip sits 30 to 60 mV higher, and reset is released 50 to 200 us after the supply has
passed it. Every analog block is sized from gm/ID tables that our scripts build from ngspice
sweeps of the PDK's nfet_01v8 and pfet_01v8, and every netlist is written by hand except the
divider and the trim decoder, which a script types out from the divider's sizing script. The
comparator and the divider are drawn by gdstk scripts, and every row is judged with their
extracted netlists.

```
                 VDD (monitored supply, feeds every block)

TRIM4..0 --> +---------+ SEL_N31..0 +----------+  TAP  +------------+  GOOD   +----------+  DLY  +----------+
TEST ------> | trim    |----------->| divider  |------>| comparator |----+--->|  timer   |------>|  buffer  |--> RST_N
             | decoder |    HS      | string,  |       | OTA, B = 2 |    |    | C_T and  |       | NAND and |
             |         |----------->| R_h      |       | (drawn)    |    |    | Schmitt  |       | driver   |
             +---------+            | (drawn)  |       +------------+    |    +----------+       +----------+
                  ^                 +----------+        ^    ^     |     |         ^                 ^
                  |                            VREF ----+    |     +-----|--> CMP  |                 |
                  +------------------ GOOD --------------------------------+       |                 |
                                                             | bias current        | bias currents   | BIAS_OK
                                                        +---------------------------------------------------+
                                                        | bias: beta multiplier, start-up, BIAS_OK flag     |
                                                        +---------------------------------------------------+
```

## Results

The figures below come from the CI run of `.ci/run` on a clean clone of commit 6eadf12 (2339 s
on 8 cores). Its netlists are these, and its benches differ only in the trim bench's search
rule, whose newer form found the same trips to 10 uV over codes 0 to 15 at tt in a scratch
deck. That run ran `signoff run` on signoff/wadrail.toml with the extracted comparator and
divider and on the two configurations of the drawn cells, except where a note names
`signoff sim`. Trip rows give the range over 10 mismatch samples at each corner. The locked
release_delay row samples mismatch at tt alone in `signoff run`, so its ss_cold and ff_hot
figures are from `signoff sim signoff/wadrail.toml ramp --corner CORNER --at vdd=V` with 10
samples and both ramps at each corner and supply end: 134.7 to 164.3 us at ss_cold and
1.98 V and 66.8 to 74.8 us at ff_hot and 1.7 V (runs of the same ramp bench and timer before
the last bench changes), 124.0 to 147.3 us at ss_cold and 1.7 V and 72.4 to 89.3 us at
ff_hot and 1.98 V (runs of these netlists). The other rows are nominal. The corners are tt (1.8 V,
27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C).

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| trip_fall | falling trip after trim (V) | 1.585 to 1.615 | 1.5977 to 1.5999 | 1.5980 to 1.6004 | 1.5974 to 1.5997 |
| hysteresis | rising less falling trip (mV) | 30 to 60 | 44.82 to 45.62 | 44.98 to 45.86 | 44.56 to 45.45 |
| untrimmed | code 16 at 27 C, mean and 3 sigma (V, stretch) | 1.555 to 1.645 | 1.5897 to 1.6135 | 1.5898 to 1.6137 | 1.5896 to 1.6132 |
| trim_range | highest less lowest code (mV) | at least 90 | 93.01 | 94.54 | 91.49 |
| trim_step | largest step (mV) | at most 3.2 | 3.02 | 3.07 | 2.98 |
| trip_delay | step to 100 mV below the trip (us) | at most 20 | 9.54 | 10.91 | 8.32 |
| dip | lowest RST_N/VDD in a 1 us dip to 1.45 V | at least 0.8 | 0.953 | 0.955 | 0.955 |
| assert_early | highest RST_N/VDD from 1.0 V, 10 us and 1 ms ramps to 1.7 and 1.98 V | at most 0.1 | 9.6e-6 | 6.5e-6 | 9.9e-6 |
| release_delay | rising trip to release, both ramps, 1.7 and 1.98 V (us) | 50 to 200 | 87.5 to 116.1 | 124.0 to 164.3 (`signoff sim`) | 66.8 to 89.3 (`signoff sim`) |
| release_vdd | supply at release (V) | at least 1.6 | 1.700 | 1.700 | 1.700 |
| idd | supply current, released (uA) | at most 3 (stretch 1.5), at tt | 0.81 | 0.72 (`signoff sim`) | 1.07 (`signoff sim`) |
| startup | reference current after the ramps (nA) | at least 15 | 40.1 | 29.1 | 52.8 |
| bias_loop | largest self-bias loop gain | at most 0.8 | 0.348 | 0.360 | 0.342 |
| function_tt, function | wrong reset states in the cycle bench | 0 | 0 | 0 | 0 |
| offset (own row) | systematic comparator offset at 1.45, 1.6 and 1.98 V (mV) | -0.5 to 0.5 | -0.003 to 0.012 | -0.013 to 0.008 | 0.002 to 0.017 |
| ratio_mid (own row) | divider TAP/VDD at code 16 | 0.56145 to 0.56250 | 0.56197 | 0.56192 | 0.56203 |

The drawn comparator is 82.7 um by 112.0 um (9263 um2, 532 fF of extracted wiring) and the
divider 56.1 um by 264.5 um (14844 um2, 334 fF). Both pass DRC and LVS in their own
configurations, and the divider's two planted faults (a long tap segment, caught by
trim_step, and an open common-centroid unit, caught by LVS) are caught.

The model, the trim controller and its flow are not built yet, so rows test_mode,
model_trip, logic_bench, logic_reset and the flow rows have no figure. signoff/pending lists
them with every other open item.

## Commands

```
make signoff   # gm/ID tables, sizing, layouts and the sign-off of every configuration in signoff/
make check     # unit tests of the gm/ID lookup and the measurement code
```

Both install the Python packages of requirements.txt on first use. `make signoff` builds the
gm/ID tables (about 3.5 minutes on 8 workers), runs the sizing scripts of the blocks side by
side and prints their logs in turn, draws build/gds/wadrail_comparator.gds and
build/gds/wadrail_divider.gds, and runs `signoff run` on signoff/wadrail.toml, with
signoff/wadrail_comparator.toml and signoff/wadrail_divider.toml beside it; their output
follows that of the top configuration.
CI runs the same two commands through `.ci/run`. `make tt` runs every bench of the whole
circuit at the typical corner, and `make plots` redraws the datasheet's figures.

## Sign-off

The project needs `signoff`, its sign-off command (`signoff help`). Only a run whose last
line is SIGNOFF PASS is signed off. While items stand in signoff/pending the run ends with
SIGNOFF OPEN. signoff/wadrail.toml holds the six leaf cells, every bench of the whole circuit
and the layouts of the drawn cells, and includes the locked limits in
signoff/wadrail.limits.toml and signoff/corners.limits.toml, which are copied unchanged. The
comparator and the divider each have a configuration of kind analog (DRC, LVS, extraction
and one row on the block alone). signoff/crossings/ holds the crossing corners, which CI
does not sign off (doc/crossings.rst).

## Requirements

- ngspice 45, Magic, Netgen and KLayout, and the SKY130A PDK under `$PDK_ROOT`
- Python 3.11 with the packages in requirements.txt (NumPy, pytest, Matplotlib, gdstk), which
  the Makefile installs
- `signoff`

## Repository

| Folder | Content |
|---|---|
| spice/ | one subcircuit a block and the top level wadrail.spice |
| benches/ | ngspice testbenches, their shared harness, the shared static trip searches and measure.py |
| gmid/ | table sweep, lookup and one sizing script a block |
| layout/ | gdstk scripts of the comparator and the divider |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | datasheet, design review, design notes and the plot script |
| tests/ | unit tests, with their inputs in tests/cases and the planted faults in tests/faults |
