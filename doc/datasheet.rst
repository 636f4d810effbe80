Wadrail datasheet
=================

Wadrail monitors the 1.8 V supply of a SKY130 image sensor and holds the active-low reset
RST_N while the supply is below a trimmed threshold. A resistor divider with a 5-bit tap
compares a fraction of VDD with an external 0.9 V reference in a hysteretic comparator. A
current-starved timer delays the release of reset and rejects short dips, and a self-biased
reference feeds both. A flag from the reference (BIAS_OK) holds reset whenever the supply
is too low for the reference to run.

Pins
----

.. list-table::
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
     - comparator decision, high when the supply is above the trip

Operation
---------

At power-up every node starts at 0 V, so the timing capacitor is empty and RST_N is low.
Once the supply passes the rising trip, the timer charges its capacitor with 10 nA and
releases RST_N after 50 to 200 us. When the supply falls below the falling trip, the timer
discharges the capacitor with 300 nA and RST_N asserts within 20 us. A dip shorter than the
discharge time leaves the capacitor above the lower threshold of the Schmitt trigger, so a
1 us dip to 1.45 V gives no reset. Once reset has asserted, the capacitor is cleared to 0 V,
so every release takes the full delay.

Below about 1.2 V (1.3 V at ss_cold) the reference stops. BIAS_OK then falls without any bias
of its own, clears the capacitor and holds RST_N low. On a return from a deep sag BIAS_OK
stays low for a few microseconds, so the capacitor is cleared at full supply before the timer
starts.

Power-up must pass the rising trip. At the lowest corner supply of 1.62 V the monitor can
stay in reset if it was powered up only to that level, because the rising trip of a trimmed
part may lie up to 60 mV above its falling trip.

Trim
----

The falling trip is VREF/k(code). Codes 15 and 16 sit on 1.600 V at tt and 27 C, and each
code moves the trip by 3.0 mV. The code is found at 27 C with the supply forced to 1.600 V
and TEST high, by a successive-approximation search that keeps each bit when CMP is high,
and is then held on the TRIM pins across temperature.

Characteristics
---------------

Every figure is from the CI run of ``.ci/run`` on a clean clone of commit 6eadf12 (``signoff run
signoff/wadrail.toml``, with the comparator and the divider extracted from their layouts),
except where ``signoff sim`` is named. Trip rows give the range over 10 mismatch samples. The
release delay is the range over both ramps and both supply ends, with 10 samples at tt in the
CI run and, from ``signoff sim`` of the ramp bench, 10 samples at each supply end at ss_cold
and at ff_hot. The README carries the same table with the limits of the specification, and
names those runs.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - falling trip after trim, 10 mismatch samples (V)
     - 1.5977 to 1.5999
     - 1.5980 to 1.6004
     - 1.5974 to 1.5997
   * - hysteresis (mV)
     - 44.82 to 45.62
     - 44.98 to 45.86
     - 44.56 to 45.45
   * - trim range and largest step (mV)
     - 93.01, 3.02
     - 94.54, 3.07
     - 91.49, 2.98
   * - trip delay, step to 100 mV below the trip (us)
     - 9.54
     - 10.91
     - 8.32
   * - release delay, 10 us and 1 ms ramps to 1.7 V and 1.98 V (us)
     - 87.5 to 116.1
     - 124.0 to 164.3 (``signoff sim``)
     - 66.8 to 89.3 (``signoff sim``)
   * - lowest RST_N/VDD in a 1 us dip to 1.45 V
     - 0.953
     - 0.955
     - 0.955
   * - supply current, released (uA)
     - 0.81
     - 0.72 (``signoff sim``)
     - 1.07 (``signoff sim``)
   * - reference current (nA)
     - 40.1
     - 29.1
     - 52.8
   * - systematic comparator offset, drawn cell (mV)
     - -0.003 to 0.012
     - -0.013 to 0.008
     - 0.002 to 0.017
   * - divider TAP/VDD at code 16, drawn cell
     - 0.56197
     - 0.56192
     - 0.56203

The crossings of process, temperature, supply and passives are recorded in
doc/crossings.rst.

.. figure:: trim_tt.png

   Falling trip against trim code at tt and 27 C (trim bench).

.. figure:: ramp_tt.png

   Power-up on a 10 us ramp to 1.7 V at tt (ramp bench).

.. figure:: cycle_tt.png

   Power-up, brown-out to 1.50 V, sags to 1.0 V and 0.5 V, a 1 ms ramp to 0 V and a second
   power-up at tt (cycle bench).

.. figure:: comparator_layout.png

   Comparator layout, 82.7 um by 112.0 um: interdigitated input pair and mirrors with dummies
   at both ends of each row (layout/comparator.py).

.. figure:: divider_layout.png

   Divider layout, 56.1 um by 264.5 um: common-centroid array of the string units and R_h
   inside a ring of dummy units, the graded tap segments and the row of 32 tap switches
   (layout/divider.py).

The curves are generated by doc/plots.py from the runs that ``make tt`` leaves in
build/signoff, and the layout plots by the layout scripts (``make plots``).

Limitations
-----------

- The comparator and the divider are drawn and extracted. The trim decoder, the bias, the
  timer and the buffer are schematics, and the routes between blocks carry estimated wire
  loads, except TAP and VREF, whose route between the two drawn cells is not estimated.
- The trim controller, its test mode and the Python model of trip error are not built yet.
- Below 1.0 V RST_N is not held to the limit of 0.1·VDD. After a fast sag from 1.8 V to 0.5 V
  it stays near 0.66 V for about 60 us, held by the 1 pF load, before it falls (cycle bench
  at tt). On the return reset is asserted and the release takes the full delay.
- Mismatch is sampled by the trip bench and, for the release delay, by the ramp bench. The
  other rows are nominal.
