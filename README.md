# Wadrail

Wadrail is a trimmed brown-out and power-on-reset monitor for the 1.8 V domain of a SKY130
image sensor. It holds the active-low reset RST_N through every power-up and whenever the
supply falls below a falling trip of 1.600 V, which a 5-bit code trims to within 15 mV. The
rising trip sits 30 to 60 mV higher, and reset is released 50 to 200 us after the supply has
passed it. Every analog block is sized from gm/ID tables that our scripts build from ngspice
sweeps of the PDK's nfet_01v8 and pfet_01v8, and every netlist is written by hand except the
divider and the trim decoder, which a script types out from the divider's sizing script. The
comparator and the divider are drawn by gdstk scripts, and every row is judged with their
extracted netlists. A SystemVerilog trim controller finds the code on a production tester by a
successive-approximation search at a forced 1.600 V and shifts it out, and a Python model
predicts the trimmed trip, the untrimmed spread and the trip noise from block simulations.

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

PIN_TRIM4..0, TEST_EN, TCK, TRST_N --> [ wadrail_trim: CMP synchroniser, five SAR steps of 256 TCK ] --> TRIM4..0, TEST, SDO, DONE
                                                  ^
                                                  +-- CMP
```

## Results

The figures below come from `.ci/run` on a clean clone of commit 4bab621, which ran `signoff
run` on signoff/wadrail.toml with the comparator and the divider extracted from their layouts
and the other blocks as schematics with estimated wire loads, and on the configurations of
the two drawn cells. All three ended SIGNOFF PASS. The whole run took 14.0 minutes on 8 cores
and 43.2 minutes on 2 cores (`taskset -c 0,1 bash .ci/run`, same commit). Each row gives
the least, typical (tt) and greatest figure over the corners, supply ends and mismatch samples
that the row names, and the number of runs. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V,
-40 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C). The model and the transistor trip
are compared on the same mismatch draw. drop_hold and between_hold are rows of our own, beside
the specification's. doc/results.py writes the same table into the datasheet, with every row's
figures at each corner.

| Row | Figure | Unit | Limit | Least | Typical | Greatest | Runs |
|---|---|---|---|---|---|---|---|
| trip_fall | static falling trip after trim at 27 C, held at the corner temperature | V | at least 1.585, at most 1.615 | 1.5968 | 1.5983 | 1.5995 | 30 |
| hysteresis | rising trip less falling trip | mV | at least 30, at most 60 | 44.83 | 45.438 | 45.807 | 30 |
| untrimmed | untrimmed spread: falling trip at the middle code and 27 C, mean and 3 sigma | V | at least 1.555, at most 1.645 (stretch) | 1.5911 | 1.6007 | 1.6105 | 6 |
| trim_range | falling trip at the highest code less that at the lowest | mV | at least 90 | 91.473 | 93.011 | 94.536 | 3 |
| trim_step | largest change of falling trip between adjacent codes | mV | at most 3.2 | 2.958 | 3.005 | 3.057 | 3 |
| trip_delay | supply step to 100 mV below the falling trip, to reset asserted | us | at most 20 | 7.7238 | 8.8023 | 10.162 | 3 |
| dip | lowest RST_N/VDD through a 1 us dip from 1.8 V to 1.45 V with 100 ns edges | V/V | at least 0.8 | 0.95331 | 0.95331 | 0.95406 | 3 |
| assert_early | highest RST_N/VDD from VDD = 1.0 V to the rising trip, on 10 us and 1 ms ramps to the supply | V/V | at most 0.1 | 8.687e-08 | 4.5211e-06 | 9.9045e-06 | 12 |
| release_delay | rising trip to RST_N at half of VDD | us | at least 50, at most 200 | 66.454 | 99.305 | 162.12 | 120 |
| release_vdd | supply at the release of reset | V | at least 1.6 | 1.6999 | 1.805 | 1.9799 | 12 |
| idd | supply current, reset released, from a transient | uA | at most 3 | 0.8193 | 0.8193 | 0.8193 | 1 |
| idd_stretch | supply current, stretch goal | uA | at most 1.5 (stretch) | 0.8193 | 0.8193 | 0.8193 | 1 |
| startup | reference current after a ramp to the corner supply | nA | at least 15 | 29.108 | 40.077 | 52.839 | 6 |
| bias_loop | largest magnitude of the self-bias loop gain over frequency | V/V | at most 0.8 | 0.34214 | 0.34762 | 0.36008 | 3 |
| function_tt | power-up, brown-out and power-down sequence, wrong reset states, typical corner |  | at most 0 | 0 | 0 | 0 | 1 |
| function | power-up, brown-out and power-down sequence, wrong reset states |  | at most 0 | 0 | 0 | 0 | 3 |
| test_mode | falling trip with the code that the trim controller shifted out | V | at least 1.585, at most 1.615 | 1.5982 | 1.5982 | 1.5983 | 3 |
| model_trip | model against transistors, trimmed falling trip | mV | at most 5 | 0.0070869 | 0.0074137 | 0.0079391 | 15 |
| logic_bench | self-checking bench of the trim controller around the model |  | at most 0 | 0 | 0 | 0 | 1 |
| logic_reset | outputs left unknown after reset, in Icarus |  | at most 0 | 0 | 0 | 0 | 1 |
| flow_violations | routing and DRC violations of the stock flow |  | at most 0 | 0 | 0 | 0 | 1 |
| flow_slack_slow | worst setup or hold slack at the slow corner, 5% derate | ns | at least 0 | 1.134 | 1.134 | 1.134 | 1 |
| flow_slack_fast | worst setup or hold slack at the fast corner, 5% derate | ns | at least 0 | 0.195 | 0.195 | 0.195 | 1 |
| drop_hold | released at 1.98 V, a 100 ns fall to 1.62 V held 100 us, wrong reset states |  | at most 0 | 0 | 0 | 0 | 30 |
| between_hold | power-ups from 0 V to 1.62 V and to the falling trip plus 35 mV, below the rising trip, held 400 us: reset states other than asserted from 1.0 V |  | at most 0 | 0 | 0 | 0 | 6 |

The release delay takes 10 mismatch samples at every corner, on both ramps (10 us and 1 ms) and
at both supply ends. In the same run it lay within these bounds:

| Corner | Ramp to 1.7 V (us) | Ramp to 1.98 V (us) |
|---|---|---|
| tt | 86.5 to 102.0 | 93.1 to 114.6 |
| ss_cold | 121.6 to 153.1 | 132.2 to 162.1 |
| ff_hot | 66.5 to 75.0 | 69.7 to 87.1 |

The static trips are read on slow falling ramps and extrapolated to zero rate, with the supply
forced at the pin (doc/design_notes.rst). The idle current is judged at tt; `signoff sim
signoff/wadrail.toml idd --corner ss_cold,ff_hot` at commit b286a62 gave 0.73 uA at ss_cold and
1.08 uA at ff_hot. The flow's slow and fast corners are
the standard cells' ss at 1.60 V and 100 C and ff at 1.95 V and -40 C, with a 5% derate.

The drawn cells' own rows, from the same CI run:

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| offset | systematic comparator offset at 1.45, 1.6 and 1.98 V (mV) | -0.5 to 0.5 | -0.003 to 0.012 | -0.008 to 0.008 | 0.002 to 0.022 |
| ratio_mid | divider TAP/VDD at code 16 | 0.56145 to 0.56250 | 0.56197 | 0.56192 | 0.56203 |

The drawn comparator is 83.3 um by 115.6 um (9630 um2) and the divider 56.1 um by 264.5 um
(14844 um2). Both pass DRC and LVS in their own configurations. The four planted faults are a
divider tap segment of the wrong length (caught by trim_step, 3.63 to 3.75 mV), a
common-centroid unit drawn one contact short (LVS), the R_h switch's gate wired to GOOD instead
of TEST (model_trip, 36.6 to 42.9 mV in all 15 runs, and trip_fall, 1.5559 to 1.5991 V, outside
its limits in 29 of the 30 runs) and a SAR step that keeps a bit on the wrong CMP level (logic_bench). The rows at
the four crossings of process, temperature, supply and passives are recorded in
doc/crossings.rst. signoff/pending lists what is still open.

## Commands

```
make signoff   # gm/ID tables, sizing, layouts and the sign-off of every configuration in signoff/
make check     # unit tests of the gm/ID lookup, the measurement code, the model and the flow script
```

Both install the Python packages of requirements.txt on first use. `make signoff` builds the
gm/ID tables (about 6 s on 8 workers), runs the sizing scripts of the blocks and the
comparator's sizing report side by side and prints their logs in turn, draws build/gds/wadrail_comparator.gds and
build/gds/wadrail_divider.gds, and runs `signoff run` on signoff/wadrail.toml, with
signoff/wadrail_comparator.toml and signoff/wadrail_divider.toml beside it, and prints the
three logs in turn.
CI runs the same two commands through `.ci/run`. `make tt` runs every bench at the typical
corner, `make crossings` the trip and ramp rows with their samples at the four crossing corners
(about 6 minutes on 8 workers; CI does not run it), `make logic` the trim controller's two
benches, `make flow` its OpenROAD flow into build/flow, and `make plots` redraws the
datasheet's figures from the run folders that `make signoff` leaves in build/signoff.

## Sign-off

The project needs `signoff`, its sign-off command (`signoff help`). Only a run whose last
line is SIGNOFF PASS is signed off. While items stand in signoff/pending the run ends with
SIGNOFF OPEN. signoff/wadrail.toml holds the six leaf cells, every bench of the whole circuit,
the model's and the trim controller's command benches, the layouts of the drawn cells, the
planted faults and drop_hold and between_hold, rows of our own, and includes the locked limits in
signoff/wadrail.limits.toml and signoff/corners.limits.toml, which are copied unchanged. The
comparator and the divider each have a configuration of kind analog (DRC, LVS, extraction
and one row on the block alone). signoff/crossings/ holds the crossing corners, which CI
does not sign off (doc/crossings.rst).

## Requirements

- ngspice 45 with its d_cosim code models, Magic, Netgen and KLayout, and the SKY130A PDK
  under `$PDK_ROOT`
- Icarus Verilog 13, Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`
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
| model/ | the trip model and its command bench |
| rtl/ | the trim controller wadrail_trim |
| tb/ | the controller's self-checking testbench and reset test |
| flow/ | OpenROAD-flow-scripts configuration, constraints and script of the controller |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | datasheet, design review, design notes, and the scripts of the plots and the results table |
| tests/ | unit tests, with their inputs in tests/cases and the planted faults in tests/faults |
