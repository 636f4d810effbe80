Design review
=============

The plan was reviewed before any circuit was designed, from the specification and the
plan alone. Each fault was kept only with a failing case worked through at its worst
corner. A second reading of the plan added R9 and R10. Every fix below is in the first
cut, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Released at 1.8 V, the supply sags in 100 ns to 1.0 V and stays 100 us. The bias
       stops near 1.2 V (1.3 V at ss_cold), so the discharge current never acts, the
       timing capacitor stays high and reset never asserts.
     - high
     - BIAS_OK flag that needs no bias of its own. While it is low, C_T is cleared by an
       unstarved NMOS and RST_N is held low.
     - cycle bench, sags to 1.0 V and 0.5 V held 100 us (rows function_tt, function)
   * - R2
     - At 1.50 to 1.60 V, PMOS loads at gm/ID 8 need 1.2 to 1.4 V of VSG, so the input
       pair and tail fall into triode at the decision point and the trimmed offset drifts.
     - high
     - PMOS loads and B mirrors in weak inversion (gm/ID near 20, long L), with at least
       80 mV of VDS above VDSsat on every device at 1.45 V and every corner.
     - headroom table of gmid/size_comparator.py, which fails below 80 mV (run by
       ``make size`` in CI); rows trip_fall and trip_delay at ss_cold
   * - R3
     - Test mode with 16 TCK cycles a step at 10 MHz leaves 1.4 us to resolve about
       1.3 nA into 5 to 10 fF, so residues up to 2 LSB keep the old CMP and the trip
       lands up to 10 mV off.
     - high
     - 256 TCK cycles a step.
     - not built yet: belongs to the trim controller (row test_mode, listed pending)
   * - R4
     - Equal tap segments give a largest step of 3.161 mV, 39 uV under the limit, which a
       0.5 mV sweep or the mismatch of a 0.35 um unit pushes over 3.2 mV.
     - high
     - Segments graded from 1.117e-3 to 0.998e-3 of R_total for equal 3.00 mV steps,
       tap units at least 0.69 um wide, each trip bisected to 10 uV.
     - trim bench (rows trim_step, trim_range)
   * - R5
     - The ss_cold supply of 1.62 V lies below the highest rising trip that the rows
       allow (1.675 V), so a bench that powers up to the corner supply never releases.
     - medium
     - Benches that need a released monitor power up to 1.8 V first, then move to their
       level.
     - delay, idd and cycle benches at ss_cold (rows trip_delay, function)
   * - R6
     - At ss_cold a step from 1.8 V to 1.50 V leaves the tap near 0.9 V behind five
       transmission gates below threshold, about 100 MOhm with 0.2 pF, so the trip delay
       reaches about 27 us.
     - medium
     - Selector switches sized from their subthreshold conductance at ss_cold and
       1.45 V for settling within 2 us.
     - delay bench at ss_cold (row trip_delay); settling run of gmid/size_divider.py
   * - R7
     - A brown-out to 1.50 V that ends just as reset asserts lets C_T recharge from just
       below the lower threshold, so reset is released after 20 to 30 us.
     - medium
     - Once the Schmitt output has fallen and GOOD is low, the unstarved NMOS clears C_T
       to 0 V.
     - cycle bench brown-out that returns as soon as reset asserts (rows function_tt,
       function)
   * - R8
     - R_h of 3.6% of R_total gives 47.9 mV of hysteresis at the middle codes and 51.2 mV
       at the low end, because the first-order formula was used.
     - low
     - R_h = 3.4% of R_total from the exact rise V_fall·x(1−k)/(k−x).
     - trip bench (row hysteresis)
   * - R9
     - The release delay was timed from CMP rising, which hides the start-up of the bias
       and comparator. If CMP rises 50 us after the supply passes the rising trip at
       ss_cold, reset is released 220 us after the trip while the figure reads 170 us.
     - high
     - The release is timed from the instant VDD crosses the static rising trip, found
       by a DC sweep in the same run at the same corner and code. The cycle bench uses
       the same instant.
     - ramp and cycle benches (rows release_delay, function); unit test of the ramp
       measurement with a late comparator
   * - R10
     - At ss_cold a sag from released 1.8 V to 0.5 V for 100 us leaves a flag that is
       sunk by a weak NMOS high, because 0.5 V on its gate moves about 35 pA. C_T stays
       near 1 V and the return shows no reset after a real power loss.
     - high
     - BIAS_OK is sunk by a resistor and carries a capacitor, so it falls without any
       bias and rises only microseconds after the supply returns. C_T is cleared at full
       supply before the timer starts. The flag node is also read by an NMOS against a
       resistor to VDD, because at 1.0 V and ss_cold no PMOS can drive the flag's inverter.
     - cycle bench at every corner, sags to 1.0 V and 0.5 V (rows function_tt, function)
