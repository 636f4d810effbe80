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
supply. The ramp bench ends at 1.7 V and 1.98 V at every corner, as its rows set. The runs
under Results were nominal, with no mismatch samples, except those of the drop bench. The
comparator and the divider were simulated from their extraction, and the other blocks from
their schematics.

Results
-------

Whole circuit, from ``signoff sim signoff/crossings/crossings.toml delay dip ramp idd cycle
--corner ss_cold_high,ff_hot_low,ss_cold_lowrc,ff_hot_highrc --samples 0`` with the netlists
and layouts of commit b286a62:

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
     - 15.52
     - 4.61
     - 6.77
     - 10.90
   * - lowest RST_N/VDD in the dip (dip)
     - at least 0.8
     - 0.954
     - 0.954
     - 0.953
     - 0.954
   * - release delay, 10 us ramp to 1.7 / 1.98 V (release_delay), us
     - 50 to 200
     - 144.6 / 154.6
     - 73.1 / 84.4
     - 96.2 / 102.0
     - 109.7 / 127.0
   * - release delay, 1 ms ramp to 1.7 / 1.98 V (release_delay), us
     - 50 to 200
     - 128.7 / 142.0
     - 69.5 / 73.1
     - 84.0 / 87.9
     - 105.2 / 118.2
   * - highest RST_N/VDD before the rising trip (assert_early)
     - at most 0.1
     - 7.6e-6
     - 9.9e-6
     - 7.7e-6
     - 9.9e-6
   * - supply at release (release_vdd), V
     - at least 1.6
     - 1.700
     - 1.700
     - 1.700
     - 1.700
   * - supply current, released (idd), uA
     - at most 3
     - 0.75
     - 1.11
     - 0.98
     - 0.83
   * - wrong reset states in the cycle bench (function)
     - 0
     - 0
     - 0
     - 0
     - 0

The delay bench steps the supply from the corner's own level, so at ss_cold_high it falls by
0.48 V in 100 ns. There the comparator takes about 9 us to bring GOOD down and the timer
6 us more. The 4.3 us that this table gave before d323fb1 came from BIAS_OK falling in the
fall itself, the fault that the drop bench below shows, and not from the comparator (scratch
decks built from the run folder, with and without the fix).

Against the netlists of d323fb1, the 10 us power-ups release up to 10.3 us later, because the
comparator's clear switch now holds GOOD low until the running comparator drives it up; at
ff_hot_highrc and 1.98 V the release moved by 0.1 us.

The drop bench runs with the 10 samples of its row at every crossing, from ``signoff sim
signoff/crossings/crossings.toml drop --corner
ss_cold_high,ff_hot_low,ss_cold_lowrc,ff_hot_highrc`` with the netlists and layouts of
b286a62. No run of the 40 asserted reset (row drop_hold). Before the fix, 3 of the first 4 samples at ss_cold_lowrc
asserted reset after the fall (58b3b0f, design notes).

The between bench, nominal, from ``signoff sim signoff/crossings/crossings.toml between
--corner ss_cold_high,ff_hot_low,ss_cold_lowrc,ff_hot_highrc`` with the netlists and layouts
of b286a62: no power-up of the 8, 10 us and 1 ms to 1.62 V and to the falling trip plus
35 mV, released reset (row between_hold).

Bias alone, from ``signoff sim signoff/crossings/crossings.toml startup loop --corner
ss_cold_high,ff_hot_low,ss_cold_lowrc,ff_hot_highrc`` at commit d323fb1:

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

Drawn blocks alone, from ``signoff sim signoff/crossings/divider.toml div`` at d323fb1 and
``signoff sim signoff/crossings/comparator.toml cmp`` with the layout of b286a62, at the same
four corners:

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
     - -0.008 to 0.008
     - 0.002 to 0.022
     - -0.008 to 0.008
     - 0.002 to 0.022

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

Every figure is inside its limit. The release delays follow the reference current, which
depends on the resistor corner more than on the transistors: ss_cold_lowrc runs 39.5 nA
against 29.5 nA at ss_cold_high, and ff_hot_highrc 39.3 nA against 52.5 nA at ff_hot_low. The
release delays of the crossings therefore lie between those of ss_cold and ff_hot. The trip
delay is longest at ss_cold_high, where the step is largest.

Trip and ramp rows with mismatch
--------------------------------

The trip rows and the ramp rows run at the crossings with the samples of their own rows: 10
for trip_fall, hysteresis, untrimmed and release_delay, and the nominal circuit for
assert_early and release_vdd. The ramp rows take both ramps (10 us and 1 ms) and both supply
ends (1.7 V and 1.98 V). ``make crossings`` runs ``signoff sim
signoff/crossings/crossings.toml trip ramp --corner
ss_cold_high,ff_hot_low,ss_cold_lowrc,ff_hot_highrc`` into build/crossings and prints the
least and greatest figure of each row at each corner. Each cell below gives those two figures
over the samples, ramps and supply ends. For untrimmed they are the mean less and plus 3
sigma. CI does not run the target. Every row was met at every crossing in the run of
``make crossings JOBS=8`` with the netlists and layouts of b286a62. The comparator's three new
devices change the order and sizes of the extracted devices that take mismatch draws, so
every sample's draw differs from that of d323fb1.

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - Limit
     - ss_cold_high
     - ff_hot_low
     - ss_cold_lowrc
     - ff_hot_highrc
   * - falling trip after trim, 10 samples (trip_fall), V
     - 1.585 to 1.615
     - 1.5968 to 1.5994
     - 1.5969 to 1.5995
     - 1.5967 to 1.5995
     - 1.5972 to 1.5997
   * - rising less falling trip, 10 samples (hysteresis), mV
     - 30 to 60
     - 45.04 to 45.81
     - 44.83 to 45.56
     - 44.87 to 45.66
     - 45.01 to 45.95
   * - untrimmed falling trip, 10 samples (untrimmed, stretch), V
     - 1.555 to 1.645
     - 1.5913 to 1.6105
     - 1.5911 to 1.6101
     - 1.5915 to 1.6103
     - 1.5909 to 1.6102
   * - highest RST_N/VDD before the rising trip (assert_early)
     - at most 0.1
     - 8.7e-8 to 7.6e-6
     - 1.0e-7 to 9.9e-6
     - 8.7e-8 to 7.7e-6
     - 1.0e-7 to 9.9e-6
   * - release delay, 10 samples (release_delay), us
     - 50 to 200
     - 121.6 to 162.1
     - 66.5 to 87.1
     - 80.0 to 107.2
     - 101.5 to 132.1
   * - supply at release (release_vdd), V
     - at least 1.6
     - 1.6999 to 1.9799
     - 1.6999 to 1.9799
     - 1.6999 to 1.9799
     - 1.6998 to 1.9799

What was not run
----------------

- The trim bench at ss_cold_high and ff_hot_low, which differ from the sign-off corners only
  in a supply that the bench does not use.
- Mismatch samples for the other rows at the crossings.
