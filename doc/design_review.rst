Design review
=============

The plan was reviewed before any circuit was designed, from the specification and the
plan alone. Each fault was kept only with a failing case worked through at its worst
corner. A second reading of the plan added R9 and R10. A review of the first cut, with its
runs, added R11 to R14, whose fixes came after it, a review at the signed-off
specification added R15 to R25, and runs after it added R26 to R28 (last sections). No limit was
eased.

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
       tap units at least 0.69 um wide, each trip held between two operating points
       10 uV apart.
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
       in the same run at the same corner and code on a slow ramp of the supply (53 mV/ms
       in the ramp bench, benches/rise_trip.spice). The cycle bench uses the same instant.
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
   * - R11
     - At ss_cold, on ramps of 10 us and 1 ms with 10 mismatch samples each, the release
       came 152 to 215 us after the rising trip, with a sigma near 10%, and 5 of 20
       samples lay above 200 us. Each single W = 1 um, L = 8 um mirror copy in weak
       inversion between the reference and C_T adds 4 to 5% of current sigma, and the
       timer's sizing script counted only the charge source.
     - high
     - Mirrors from the reference to C_T sized for at most 4% of current sigma in all,
       counted copy by copy in gmid/size_timer.py from a Monte Carlo of a device pair
       under the PDK's mismatch models.
     - ramp bench with 10 mismatch samples at every corner and both supply ends (row
       release_delay), in the sign-off run of CI
   * - R12
     - At ss_cold a 1 ms ramp to 1.98 V gave a release 204 us after the rising trip. The
       ramp bench ended at 1.8 V at every corner, so the top of the supply range, where
       the Schmitt threshold is highest, was never tried.
     - high
     - The ramp bench ends at {vdd}, and the ramp rows run at 1.7 V and 1.98 V. The delay
       is centred near 100 us with a corner spread of at most 2.6 to 1.
     - ramp bench at vdd = 1.7 V and 1.98 V (rows assert_early, release_delay,
       release_vdd), in the sign-off run of CI
   * - R13
     - On a fresh machine ``make check`` from the README stopped at a missing pytest,
       because only the CI script installed requirements.txt.
     - medium
     - The Makefile installs the Python requirements on first use, and the CI script
       calls the README's two commands.
     - .ci/run on a clean clone with an empty HOME
   * - R14
     - The divider netlist held 178 resistors and 335 transistors, 202 of them decode
       logic, which a short layout script with no router cannot draw and wire beside a
       common-centroid string.
     - medium
     - The trim complements, the decode and the R_h switch drive moved to their own cell,
       wadrail_trimdec, which stays a schematic. The drawn divider is the string, its
       dummies, R_h with its switch and one row of 32 tap switches with SEL_N pins.
     - lvs of the divider's own configuration, signoff/wadrail_divider.toml, in the
       sign-off run of CI; rows trim_range and trim_step with the extracted divider

Review at the signed-off specification
--------------------------------------

The signed-off monitor (b2b4f2d) was read as netlists, benches, layouts and waveforms and run
again in CI, and the plan past the specification was read for faults across its parts. R19,
R21, R22, R23 and R25 belong to the drawn bias, timer and buffer and to the second channel,
which come later, and their fixes stand in the plan until those parts are built.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - One sign-off cost about 100 CPU minutes, 44 minutes on 8 cores in one clean-clone run
       and 76 on 2, because every operating point of the monitor restarts with gmin
       stepping under the HSPICE compatibility mode, and the trip bench with its planted
       fault took 60% of the time.
     - high
     - Falling and untrimmed trips read on falling ramps and extrapolated to zero rate,
       operating points kept for the five search steps, each trim code started at its
       predicted trip, KLU for the whole monitor, one table sweep a device and corner.
     - CI on a clean clone, timed on 8 cores and under ``taskset -c 0,1`` (README); the
       side-by-side runs of the trip and trim benches in the design notes
   * - R16
     - The release_delay row had samples and no corners, so its ss_cold and ff_hot figures
       came from runs outside CI.
     - high
     - The row names tt, ss_cold and ff_hot: 120 runs of the ramp bench.
     - release_delay in the sign-off run of CI
   * - R17
     - The pending row crossings_trip said that ``signoff sim`` refused the trip bench at the
       crossing corners, but it runs and meets its rows there.
     - medium
     - ``make crossings`` runs the trip and ramp rows at the four crossings with their
       samples; the row left signoff/pending.
     - ``make crossings``, recorded in doc/crossings.rst
   * - R18
     - The comparator's sizing report set the tables' gm, fT and delay at the tables' own
       widths beside simulations at the drawn ones, so fT differed by 26 to 58% and the
       delay by a factor of 2.
     - medium
     - The report predicts at the drawn sizes, names the node capacitances that the delay
       counts and gives the error of each figure.
     - gmid/comparator_report.py in ``make size``
   * - R19
     - Drawn at the divider's density, the bias block's 30,900 um of res_high_po would take
       about 64,000 um2, most of it the BIAS_OK flag's 27 MOhm.
     - high
     - A flag with no tens of megaohms that keeps R1 and R10, and a bias budget of
       14,000 um2.
     - not built yet: the drawn bias and its configuration
   * - R20
     - On a fresh clone ``make layout`` and ``make tt`` stopped at missing gm/ID tables.
     - low
     - The layout target depends on the tables.
     - ``make layout`` on a clean clone, as in CI
   * - R21
     - A selector of the 3.3 V channel in a VDD well would put 0.7 to 1.1 V of body bias on
       its switches and slow the tap so that the trip delay passes 20 us at ss_cold.
     - high
     - The well sits on the channel's lowest tap, as in wadrail_divider.
     - not built yet: the channel's trip delay at ss_cold
   * - R22
     - The 1.8 V string copied to the 3.3 V ratio gives 235 mV of hysteresis and steps of
       9.1 to 9.95 mV.
     - high
     - The channel's string derived at its own ratio, with R_h near 1.12% of R_total.
     - not built yet: the channel's hysteresis, trim range and step rows
   * - R23
     - The block budgets filled 39,400 of a 40,000 um2 macro, leaving no room for rails and
       channels.
     - medium
     - Budgets from the drawn boxes and gate density: bias 14,000 um2, one channel's macro
       50,000 um2, two channels 95,000 um2.
     - not built yet: the area of each drawn configuration
   * - R24
     - A trim run held to 60 s cannot keep R4's bracket of 10 uV on 32 codes at about 1 s an
       operating point.
     - medium
     - Targets as ratios to the b2b4f2d runs, a third for a trip run and half for a trim run,
       with predicted starting points and ramps.
     - trip and trim benches timed beside b2b4f2d on one machine (design notes)
   * - R25
     - The timer drawn with the charge strings beside XMNB would put nine PMOS of the bias
       into the timer's layout, whose LVS then fails.
     - low
     - The timer matches XMNB with XMD1 to XMD15; the charge strings are matched in the
       bias.
     - not built yet: lvs of the timer's and the bias's configurations

At the same reading, RST_N was seen near 0.66 V, above VDD, for about 85 us of the cycle
bench's sag to 0.5 V. The datasheet states the supply from which RST_N is a valid low.

Findings after the sign-off
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - A 100 ns fall from 1.98 V to 1.62 V reset the released monitor at ss_cold. C_T above
       VDD starved the flag's copy.
     - high
     - Timer holds C_T at VDD once released; six-unit flag copy; wider XN5.
     - row drop_hold
   * - R27
     - A 10 us power-up to 1.62 V, between the trips, released reset: CMP followed VDD before
       the bias ran, and GOOD rose with BIAS_OK.
     - low
     - XCL holds OUT low until BIAS_OK rises.
     - row between_hold
   * - R28
     - The datasheet said that every release after an asserted reset takes the full delay. A
       dip ending as reset asserts leaves C_T partly charged: 16 us at ff_hot.
     - low
     - The datasheet states the clear condition and the shorter release.
     - datasheet, Operation
