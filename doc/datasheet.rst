Wadrail datasheet
=================

Wadrail monitors the 1.8 V supply of a SKY130 image sensor and holds the active-low reset
RST_N while the supply is below a trimmed threshold. A resistor divider with a 5-bit tap
compares a fraction of VDD with an external 0.9 V reference in a hysteretic comparator. A
current-starved timer delays the release of reset and rejects short dips, and a self-biased
reference feeds both. A flag from the reference (BIAS_OK) holds reset whenever the supply
is too low for the reference to run. The trim controller wadrail_trim, a small block of
logic on the same supply, finds the trim code on a production tester and passes the code
from its pins in normal use.

Pins
----

.. list-table:: Monitor
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - monitored 1.8 V domain, 0 to 1.98 V
   * - VREF
     - input
     - 0.9 V reference, gate load only; it may follow VDD until VDD passes 0.9 V
   * - TRIM4 to TRIM0
     - input
     - trim code at VDD logic levels; 0 gives the lowest trip, 31 the highest
   * - TEST
     - input
     - high during the trim search; holds the hysteresis switch open
   * - RST_N
     - output
     - reset, low while the supply is bad or the release delay runs; drives 1 pF
   * - CMP
     - output
     - comparator decision, high when the supply is above the trip; valid only above the
       bias start (see below)

.. list-table:: Trim controller wadrail_trim
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - TCK
     - input
     - test clock, up to 10 MHz; it need not run in normal use
   * - TRST_N
     - input
     - asynchronous reset, active low; the controller's only reset
   * - TEST_EN
     - input
     - high runs the trim search; low passes PIN_TRIM to TRIM
   * - CMP
     - input
     - the monitor's CMP, synchronised in two flip-flops
   * - PIN_TRIM[4:0]
     - input
     - trim code in normal use, from fuses or pins
   * - TRIM[4:0], TEST
     - output
     - to the monitor's TRIM4 to TRIM0 and TEST
   * - SDO
     - output
     - code found, MSB first, one bit a TCK cycle
   * - DONE
     - output
     - high from the end of the search until TEST_EN falls

The controller's reset is TRST_N and never RST_N, because RST_N toggles while the search
moves the trip across the forced supply. TEST_EN and the release of TRST_N must settle within
20 ns after a rising TCK edge, and TRIM, TEST, SDO and DONE are valid 20 ns before the next
rising edge at 10 MHz. These are the constraints with which the flow times the controller,
with a 5% derate, at the slow and fast corners of the standard cells. CMP is asynchronous,
and PIN_TRIM reaches TRIM through a multiplexer alone.

Operation
---------

At power-up every node starts at 0 V, so the timing capacitor is empty and RST_N is low.
Once the supply passes the rising trip, the timer charges its capacitor with 10 nA and
releases RST_N after 50 to 200 us. When the supply falls below the falling trip, the timer
discharges the capacitor with 300 nA and RST_N asserts within 20 us. A dip shorter than the
discharge time leaves the capacitor above the lower threshold of the Schmitt trigger, so a
1 us dip to 1.45 V gives no reset. When the Schmitt output falls while GOOD is still low, the
capacitor is cleared to 0 V and the release takes the full delay. A dip that ends just as
reset asserts can leave the capacitor partly charged, and reset is then released sooner than
the full delay. At ff_hot, dips from 1.8 V to 1.45 V with 100 ns edges that lasted 4.0 and
4.1 us gave resets released 16 and 20 us after the supply passed the rising trip, with the
capacitor no lower than 0.69 and 0.65 V, while a 4.2 us dip cleared it and took the full
71 us. These come from scratch decks in the benches' harness, run on the netlists before the
comparator's clear switch, which acts only while BIAS_OK is low and so not in such a dip. The
specification sets the release delay on power-up ramps only; a system that needs a minimum
reset width after a brown-out cannot take it from RST_N.

While reset is released and GOOD and BIAS_OK are high, a switch holds the capacitor at VDD.
A fast fall of the supply inside the domain therefore leaves no charge above VDD, which
would otherwise starve the reference's mirrors for microseconds. A fall from 1.98 V to
1.62 V in 100 ns gives no reset at any corner or sample (drop bench, row drop_hold). The
switch opens as GOOD falls, so a brown-out discharges the capacitor from VDD.

Below about 1.2 V (1.3 V at ss_cold) the reference stops. BIAS_OK then falls
without any bias of its own, clears the capacitor and holds RST_N low. On a return from a
deep sag BIAS_OK stays low for a few microseconds, so the capacitor is cleared at full supply
before the timer starts.

Below the bias start the comparator's output stage has no current. While BIAS_OK is low, a
switch holds the comparator's output node low, so GOOD can rise only once the running
comparator drives that node up. On the power-ups of the ramp bench CMP lies below half of VDD
from 0.67 V up to the rising trip, at the three corners (nominal runs at b286a62). Below
0.67 V the inverters lack supply and CMP can follow VDD, up to 0.50 V, so CMP is a valid
supply flag only once the bias has started. RST_N stays below 0.8 mV from 0.3 V up to the
rising trip at every corner, on both ramps and at both supply ends, because BIAS_OK gates the
comparator's decision ahead of the timer (ramp bench, figure below).

RST_N is a valid low level from the supply at which its driver's NMOS turns on. On a
power-up from 0 V it is held low from 0.3 V. After a fall from the released state in 0.1 us,
RST_N is at most 0.1 of VDD within 20 us at every corner when the supply falls to 0.8 V or
more (12.1, 16.5 and 10.1 us at tt, ss_cold and ff_hot for 0.8 V). Below that the NMOS has
little gate drive, and RST_N keeps the charge of its load above VDD for a while. A fall to
0.7 V takes 76 us at ss_cold, and at 0.6 V and 0.5 V RST_N stays near 0.7 V for more than
100 us there, while at ff_hot it falls within 18 us. Logic supplied from VDD must therefore
not read RST_N while VDD lies below 0.8 V. Every return from such a sag asserts reset and
takes the full release delay (cycle bench, sags to 1.0 V and 0.5 V; the levels between come
from scratch decks built from the dip bench's netlists at each corner, with sags from
1.8 V held 200 us).

Power-up must pass the rising trip, which for a trimmed part lies about 45 mV above its
falling trip. A power-up that ends between the trips, for instance at 1.62 V, the lowest corner
supply, holds reset until the supply passes the rising trip (between bench, row between_hold:
10 us and 1 ms power-ups to 1.62 V and to the falling trip plus 35 mV, at the three corners).

Trim
----

The falling trip is (VREF + V_os)/k(code), where k is the divider's ratio at the selected tap
and V_os the comparator's offset. Codes 15 and 16 sit on 1.600 V at tt and 27 C, and each code
moves the trip by 3.0 mV. The rising trip is (VREF + V_os)/k_h, where k_h is the ratio with
R_h shorted while GOOD is low, and lies about 45 mV above the falling trip.

The code is found at 27 C with the supply forced to 1.600 V. Each of five steps, from the MSB,
sets its bit, waits 256 TCK cycles (25.6 us at 10 MHz) and keeps the bit when CMP is high.
The wait covers the comparator's slow decision near balance, where its output moves by only
a few nA into about 10 fF. TEST is high for the whole search, which opens the hysteresis switch,
so every step compares against the falling-trip ratio.

Test-mode sequence
~~~~~~~~~~~~~~~~~~

A production tester runs the search as follows.

1. Force VDD to 1.600 V at 27 C, with VREF at 0.9 V. Reset need not be released.
2. Hold TRST_N low for at least one TCK cycle with TEST_EN low, then release it.
3. Run TCK at up to 10 MHz and raise TEST_EN. The first rising edge of TCK with TEST_EN high
   starts the search and raises TEST.
4. DONE rises with the 1281st rising edge, when TEST falls and TRIM holds the code found.
   SDO gives bit 4 from that edge and bits 3 to 0 from the next four, and then stays low.
   Sample SDO on the falling edges.
5. Program the code into the fuses or pins that drive PIN_TRIM, and drop TEST_EN. TRIM then
   follows PIN_TRIM with no clock.

The search takes 1285 TCK cycles, 128.5 us at 10 MHz. A new search needs at least one rising
TCK edge while TEST_EN is low. The test-mode bench runs this sequence on the whole transistor
monitor with the controller co-simulated in ngspice (d_cosim and Icarus Verilog), and measures
the falling trip with the code read from SDO (row test_mode).

Trip model
----------

The Python model in model/ computes the trip from block simulations of the same corner and
mismatch sample: the divider's resistances from one operating point, with R_h and its switch,
the comparator's offset at 27 C and at the corner temperature with its own bias block, and
the noise densities of both. It repeats the trim search at 27 C and 1.600 V bit by bit and
gives the falling and rising trips, the untrimmed spread and the trip noise. The model bench
compares its trimmed falling trip with a transistor trim and falling trip on the same draw
(row model_trip). The transistor search starts in reset and each step starts from the state
that the step before it left, as on a tester, and the falling trip is found in normal use
from the released state.

The trip noise is the comparator's input noise and the string's thermal noise at TAP, shaped
by the comparator's gain and integrated from 0.1 Hz, referred to the supply. Slower noise
counts as drift. The comparator's noise bandwidth is 49 to 109 Hz, so its flicker noise
dominates, and the six-sigma trip noise is 0.20 to 0.25 mV against the 1.2 mV that the
error budget allows (model bench in the sign-off run of the CI at commit 4bab621, 5 samples
at each corner). ngspice's devices are silent in transient, so these figures are an estimate from
``.noise``.

Characteristics
---------------

.. include:: results.rst

The comparator and the divider are simulated from their extracted layouts, and the other
blocks from their schematics with estimated wire loads. Each row's figures at each corner
follow, from the same run. release_delay takes 10 mismatch samples at every corner, on both
ramps and at both supply ends.

.. include:: corners.rst

The idle current is judged at tt, and ``signoff sim signoff/wadrail.toml idd --corner
ss_cold,ff_hot`` at commit b286a62 gave 0.73 uA at ss_cold and 1.08 uA at ff_hot. The drawn cells' own rows are:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - systematic comparator offset, drawn cell, at 1.45, 1.6 and 1.98 V (mV)
     - -0.003 to 0.012
     - -0.008 to 0.008
     - 0.002 to 0.022
   * - divider TAP/VDD at code 16, drawn cell
     - 0.56197
     - 0.56192
     - 0.56203

The crossings of process, temperature, supply and passives are recorded in
doc/crossings.rst.

.. figure:: trim.png

   Falling trip against trim code at 27 C (trim bench).

.. figure:: trip_temperature.png

   Trimmed falling trip against temperature, model with its inputs from the block
   simulations of the model bench, at each corner.

.. figure:: release_delay.png

   Release delay over corners and supply ends (ramp bench).

.. figure:: ramp_tt.png

   Power-up on a 10 us ramp to 1.7 V at tt (ramp bench).

.. figure:: low_supply.png

   CMP and RST_N on a 1 ms power-up ramp, below and above the bias start (ramp bench).

.. figure:: cycle_tt.png

   Power-up, brown-out to 1.50 V, sags to 1.0 V and 0.5 V, a 1 ms ramp to 0 V and a second
   power-up at tt (cycle bench).

.. figure:: noise.png

   Noise densities at the comparator's input and at TAP, and the trip noise referred to the
   supply (model bench).

.. figure:: comparator_layout.png

   Comparator layout, 83.3 um by 115.6 um: interdigitated input pair and mirrors with dummies
   at both ends of each row (layout/comparator.py).

.. figure:: divider_layout.png

   Divider layout, 56.1 um by 264.5 um: common-centroid array of the string units and R_h
   inside a ring of dummy units, the graded tap segments and the row of 32 tap switches
   (layout/divider.py).

The curves are generated by doc/plots.py and the table by doc/results.py, from the run
folders of ``signoff run signoff/wadrail.toml`` that they name, and the layout plots by the
layout scripts (``make plots``).

Comparator sizing
-----------------

The comparator is the symmetric cascoded OTA of the gm/ID methodology (Silveira, Flandre
and Jespers, "A gm/ID Based Methodology for the Design of CMOS Analog Circuits and Its
Application to the Synthesis of a Silicon-on-Insulator Micropower OTA", Section III), with
a mirror gain B of 2. Each group below was sized at tt from its current and gm/ID, using
the gm/ID tables that our sweeps of nfet_01v8 and pfet_01v8 build, as in Tables II and III of
that paper. The square-law column sizes the same current and gm/ID by Vov = 2/(gm/ID) and
ID = k'/2 (W/L) Vov², with k' fitted to the tables at 0.4 V of overdrive and Cox from the
gate capacitance in triode. The tables then predict gm, fT and the response to a 100 mV step
at the drawn W and L, beside ngspice.

.. include:: comparator_sizing.rst

In moderate and weak inversion the square law misjudges the device sizes by one to two
orders of magnitude. The widths it gives carry the current at a gm/ID of only 14 to 18, and
its fT is 2 to 160 times too high. Its delay lands near the simulation only because it
doubles the gate capacitance on the load node and leaves out wiring and junctions. At the
drawn sizes the tables predict gm and fT within 8.2% and the delay within 8%. For the delay
the estimate counts the drawn junctions and overlaps, the extracted wiring, the NMOS mirror's
gate and P6, which moves with OUT while XM10 is in triode. The tables are generated by
gmid/comparator_report.py (``make size``).

Limitations
-----------

- The comparator and the divider are drawn and extracted. The trim decoder, the bias, the
  timer and the buffer are schematics, and the routes between blocks carry estimated wire
  loads, except TAP and VREF, whose route between the two drawn cells is not estimated.
- Below 0.8 V RST_N is not a valid level after a fast fall from the released state (see
  Operation).
- Mismatch is sampled by the trip, model, ramp and drop benches. The other rows are nominal.
- The trim controller's flow is timed with the standard cells' slow (1.60 V, 100 C) and fast
  (1.95 V, -40 C) libraries, the nearest that the PDK gives to the monitored domain's ends.
