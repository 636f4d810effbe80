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

RESULTS_TABLE

## Commands

```
make signoff   # gm/ID tables, sizing, layouts and the sign-off of every configuration in signoff/
make check     # unit tests of the gm/ID lookup, the measurement code, the model and the flow script
```

Both install the Python packages of requirements.txt on first use. `make signoff` builds the
gm/ID tables (about 3.5 minutes on 8 workers), runs the sizing scripts of the blocks and the
comparator's sizing report side by side and prints their logs in turn, draws build/gds/wadrail_comparator.gds and
build/gds/wadrail_divider.gds, and runs `signoff run` on signoff/wadrail.toml, with
signoff/wadrail_comparator.toml and signoff/wadrail_divider.toml beside it, and prints the
three logs in turn.
CI runs the same two commands through `.ci/run`. `make tt` runs every bench at the typical
corner, `make logic` the trim controller's two benches, `make flow` its OpenROAD flow into
build/flow, and `make plots` redraws the datasheet's figures from the run folders that
`make signoff` leaves in build/signoff.

## Sign-off

The project needs `signoff`, its sign-off command (`signoff help`). Only a run whose last
line is SIGNOFF PASS is signed off. While items stand in signoff/pending the run ends with
SIGNOFF OPEN. signoff/wadrail.toml holds the six leaf cells, every bench of the whole circuit,
the model's and the trim controller's command benches, the layouts of the drawn cells and the
planted faults, and includes the locked limits in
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
