Crossings
=========

The sign-off corners pair slow transistors with the cold end, the lowest supply and high
resistors and capacitors, and fast transistors with the hot end, the highest supply and low
passives. The specification's ranges also allow the crossings below, so we ran each block's
shortest bench once at each of them. The corners are kept in signoff/crossings/corners.toml,
which the configurations in signoff/crossings/ include beside the project's own. CI signs
none of them off.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Temperature
     - Supply
     - Resistors and capacitors
   * - ss_cold_high
     - ss
     - -40 C
     - 1.98 V
     - high
   * - ff_hot_low
     - ff
     - 85 C
     - 1.62 V
     - low
   * - ss_cold_lowrc
     - ss
     - -40 C
     - 1.62 V
     - low
   * - ff_hot_highrc
     - ff
     - 85 C
     - 1.98 V
     - high

Benches that need a released monitor power up to 1.8 V first and then move to the corner's
supply. The ramp bench ends at 1.7 V and 1.98 V at every corner, as its rows set. Every run
was nominal, with no mismatch samples. The comparator and the divider were simulated from
their extraction, and the other blocks from their schematics.

Results
-------

Whole circuit, from ``signoff sim signoff/crossings/crossings.toml delay dip ramp idd cycle
--corner ss_cold_high,ff_hot_low,ss_cold_lowrc,ff_hot_highrc --samples 0``:

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - Limit
     - ss_cold_high
     - ff_hot_low
     - ss_cold_lowrc
     - ff_hot_highrc
   * - trip delay (trip_delay), us
     - at most 20
     - 4.31
     - 5.00
     - 7.25
     - 11.65
   * - lowest RST_N/VDD in the dip (dip)
     - at least 0.8
     - 0.955
     - 0.955
     - 0.955
     - 0.954
   * - release delay, 10 us ramp to 1.7 / 1.98 V (release_delay), us
     - 50 to 200
     - 135.4 / 150.4
     - 68.7 / 84.5
     - 88.4 / 98.2
     - 108.5 / 127.7
   * - release delay, 1 ms ramp to 1.7 / 1.98 V (release_delay), us
     - 50 to 200
     - 129.3 / 142.1
     - 70.4 / 74.1
     - 84.6 / 88.2
     - 106.2 / 119.7
   * - highest RST_N/VDD before the rising trip (assert_early)
     - at most 0.1
     - 6.5e-6
     - 9.9e-6
     - 6.9e-6
     - 9.9e-6
   * - supply at release (release_vdd), V
     - at least 1.6
     - 1.700
     - 1.700
     - 1.700
     - 1.700
   * - supply current, released (idd), uA
     - at most 3
     - 0.77
     - 1.10
     - 0.97
     - 0.82
   * - wrong reset states in the cycle bench (function)
     - 0
     - 0
     - 0
     - 0
     - 0

Bias alone, from ``signoff sim signoff/crossings/crossings.toml startup loop --corner
ss_cold_high,ff_hot_low,ss_cold_lowrc,ff_hot_highrc``:

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - Limit
     - ss_cold_high
     - ff_hot_low
     - ss_cold_lowrc
     - ff_hot_highrc
   * - reference current after the ramps (startup), nA
     - at least 15
     - 29.5
     - 52.5
     - 39.5
     - 39.3
   * - largest self-bias loop gain (bias_loop)
     - at most 0.8
     - 0.358
     - 0.343
     - 0.362
     - 0.341

Drawn blocks alone, from ``signoff sim signoff/crossings/divider.toml div`` and ``signoff sim
signoff/crossings/comparator.toml cmp`` at the same four corners:

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - Limit
     - ss_cold_high
     - ff_hot_low
     - ss_cold_lowrc
     - ff_hot_highrc
   * - divider ratio at code 16 (ratio_mid)
     - 0.56145 to 0.56250
     - 0.56192
     - 0.56203
     - 0.56191
     - 0.56203
   * - systematic comparator offset at 1.45, 1.6 and 1.98 V (offset), mV
     - -0.5 to 0.5
     - -0.013 to 0.008
     - 0.002 to 0.017
     - -0.013 to 0.008
     - 0.002 to 0.017

The trim bench runs at 27 C, so only the resistor and capacitor crossings change it. From
``signoff sim signoff/crossings/crossings.toml trim --corner ss_cold_lowrc,ff_hot_highrc``:

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - Limit
     - ss_cold_lowrc
     - ff_hot_highrc
   * - trim range (trim_range), mV
     - at least 90
     - 94.69
     - 91.35
   * - largest step (trim_step), mV
     - at most 3.2
     - 3.07
     - 3.01

Every figure is inside its limit. The delay and ramp figures follow the reference current,
which depends on the resistor corner more than on the transistors: ss_cold_lowrc runs 39.5 nA
against 29.5 nA at ss_cold_high, and ff_hot_highrc 39.3 nA against 52.5 nA at ff_hot_low. The
longest trip delay is therefore at fast transistors with high resistors and capacitors, and
the release delays of the crossings lie between those of ss_cold and ff_hot.

What was not run
----------------

- The trip bench. ``signoff sim`` refuses it at these corners ("the deck of bench trip never
  uses {vdd}, which this row or its corners set"), although it runs it at the sign-off
  corners and the row's reason says that the bench sweeps the supply. The divider's and the
  comparator's own benches above ran at the crossings instead, and signoff/pending lists the
  trip rows at the crossings.
- The trim bench at ss_cold_high and ff_hot_low, which differ from the sign-off corners only
  in a supply that the bench does not use.
- Mismatch samples at the crossings.
