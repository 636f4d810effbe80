Design notes
============

Each design failure met while building the monitor is kept here with its cause and
its fix. Figures name the run that gave them.

Comparator
----------

- **Narrow devices read from the tables.** The gm/ID tables are swept at W = 5 um. At
  W = 0.42 um they put the VSG of a PMOS diode 0.15 V too low, and an NMOS copy carried
  10 nA in ngspice where the tables gave 17 nA. Narrow devices are therefore set in
  ngspice, and the sizing script only places them.
- **Cascode bias too high.** The first PMOS cascode bias was one W = 0.42, L = 8 diode.
  It left the B mirrors (XM5, XM6) with 15 to 40 mV of VDS at 1.45 V. A W/L = 1/16 diode
  made of two series devices and wider cascodes fixed it.
- **NMOS output mirror crushed.** A stacked-diode VCN with a simple cascode mirror left
  38 mV across XM11. We changed to a wide-swing mirror with a long VCN diode (L = 24 um in
  three pieces) at 10 nA a branch. The headroom table of the sizing script now shows at
  least 80 mV on every device at 1.45 V and every corner.

- **Slow offset bench.** A DC sweep of 2001 points in 10 uV steps took about 3 minutes a run,
  because ngspice fell back to gmin stepping at every point. The bench now sweeps +-25 mV in
  0.5 mV steps and then +-0.6 mV in 5 uV steps around the crossing, about 2 s a run.
- **Wiring on the decision node.** The first extraction (``signoff extract`` of the comparator)
  put 21.6 fF on OUT. Its vertical was in
  the middle of the wiring channel, its tracks ran beside N7 in both cascode rows, and metal 1
  ran the full height of every source and drain strip. OUT now has the vertical nearest the
  rows and a free track on both sides, and each strip carries one mcon at its foot with li
  above it. OUT fell to 14.4 fF in the same extraction, which matters in test mode, where about 1.3 nA moves it near
  balance.
- **One well over every PMOS row.** It gave 461 fF from VDD to VSS in the extraction. A well a row, at least
  2 um apart, with its own taps, cut the cell's wiring capacitance from 812 fF to 532 fF.
- **Sizing report against the drawn comparator.** The report predicted gm, fT and the delay
  for a 100 mV step at the tables' own widths but simulated the drawn sizes, so fT differed
  by 26 to 58% and the delay by a factor of two (1106 ns against 2183 ns). Three effects
  carry the delay. The diode-loaded gates D1 and D2 settle as the load current follows them
  instead of slewing at the full difference current, the extracted wiring adds about 100 fF
  to each of them, and while OUT is high XM10 sits in triode, so P6 (119 fF) falls with OUT.
  The report now predicts at the drawn W and L with these capacitances, its simulation
  carries the same wiring, and every figure lies within 10%, the delay 8% short (2456 ns
  against 2659 ns, ``python3 gmid/comparator_report.py``). The rest of the delay's error is
  the cascode bias, which leaves 0.26 V across XM5 and XM6 where it was designed for 0.2 V.
- **A power-up between the trips released reset.** On a 10 us power-up to 1.62 V, or to the
  falling trip plus 35 mV, RST_N rose although the supply never passed the rising trip: 98,
  140 and 75 us after the start at tt, ss_cold and ff_hot (between bench at bb3be4a, both
  levels at each corner; the 1 ms power-ups held reset). Before the bias runs, the output
  stage has no current and OUT follows VDD up. At ss_cold BIAS_OK rose 29.7 us after the start,
  20 us after the ramp, while OUT was still high, so the NAND passed it, GOOD rose and HS put
  R_h back into the string. TAP then lay above VREF, and the running comparator held GOOD
  high at the falling-trip ratio (scratch decks built from the ss_cold run folder). Attempt 1
  is the fix: XCL, with an inverter on BIAS_OK, holds OUT low while BIAS_OK is low, so
  OUT starts from the reset decision and rises only when the running comparator drives it.
  With the netlists of b286a62, OUT stays under 0.068 of VDD after BIAS_OK on both levels and
  ramps at the three corners (scratch decks), and the between bench gives no error at the three
  corners (6 runs), with 4 mismatch samples (24 runs, a scratch copy of the configuration with
  samples = 4) and at the four crossings (8 runs). Scratch decks with the supply through 1 ohm
  and the pins through 1 kohm, and at ff and -40 C on a ramp to 1.62 V, also held reset. The
  cost is a later GOOD on 10 us ramps: the release delay there is 0.3 to 10.3 us longer (144.6
  against 134.3 us at ss_cold and 1.7 V, nominal ``signoff sim`` of the ramp bench at b286a62
  and bb3be4a), and 1 ms ramps move by under 0.8 us. CMP now lies below half of VDD from
  0.67 V up to the rising trip. XCL leaks 4.8 pA at ff_hot, 1.9 uV at the input
  (gmid/size_comparator.py), and the cell grew from 82.7 by 112.0 um to 83.3 by 115.6 um. The
  divider is unchanged, so its tap settling, listed in signoff/pending, is too.
- **A leaky inverter on BIAS_OK.** The first cut of the clear switch's inverter used
  L = 0.15 um, as the cell's other logic does. Its PMOS, off while BIAS_OK is high, leaked
  37 nA at ff_hot and 1.98 V, and the idle current there rose from 1.08 to 1.12 uA (CI run of
  284e947). At L = 0.5 um, as in the buffer, it leaks 19 fA, and ff_hot is back at 1.08 uA
  (``signoff sim`` of the idd bench at b286a62). gmid/size_comparator.py now flags more than
  1 nA there.

Bias
----

- **Supply sensitivity.** The plain beta multiplier moved its current by 3.5 to 3.9% from
  1.45 V to 1.98 V, because the drain of the K side follows the supply and the NMOS gm/gds
  is only about 250. A cascode whose gate shares the pair's gate node (XMC) brought this to
  1.0 to 2.1% with no extra branch.
- **Reference still running at 1.0 V.** At ff_hot the reference kept 97% of its current at
  1.0 V (65% at tt), so a flag that reads current alone stayed high through a sag to 1.0 V.
  A series drain resistor only softened the collapse. The fix is a stack of three PMOS with
  grounded gates in the flag's copy path, which needs about |Vtp| + 0.3 V before the copy
  reaches the flag resistor.
- **Flag resistor capacitance.** res_high_po carries about 0.1 fF/um2 to substrate, so the
  time constant of a resistor flag is set by its length alone. A 20 nA copy would have
  needed about 40 MOhm and given about 20 us. A 60 nA copy into 19 MOhm is used instead.
- **Flag inverter crowbar.** A single 0.42/16 pull-up drew 29 nA at ff_hot and 1.98 V with
  the flag node near 1.0 V. The pull-up is now two 0.42/16 devices in series.
- **Start-up kick too strong.** The first kick brought BIAS_OK back 0.3 to 0.8 us after a
  sag. A weaker two-device kick into the pair's diode, where the resistor limits its effect,
  and a larger capacitor on the flag node fixed it.
- **Weak pull-up below |Vtp|.** BIAS_OK followed VDD early in a ramp and rose at once after
  a sag to 0.5 V. Capacitors on the inner flag node (to VDD) and on BIAS_OK (to VSS) and a
  slow output PMOS fixed the power-up. After a return from 0.5 V a glitch of 0.56 to 0.74 V
  remains on BIAS_OK in the first 0.5 us, which is below the threshold of the gates that it
  drives, and BIAS_OK then stays low for 3.7 to 8.3 us (scratch decks of the bias alone at
  the three corners).
- **Sizing script against ngspice.** gmid/size_bias.py predicts about 6% less reference
  current than ngspice, so the resistor lengths in the netlist were set in ngspice and the
  script reads them back. Three of its goals (flag time constant up to 10 us, block current
  up to 165 nA, lowest running supply up to 1.40 V) were widened to the values that the
  netlist reaches. They are design goals of the block, not limits of the specification.

- **BIAS_OK stuck high at 1.0 V, ss_cold.** In the cycle bench at ss_cold the sag to 1.0 V
  asserted reset only 62.9 us after the falling trip (``signoff sim`` of the cycle bench).
  The flag node fell at once, but the first flag inverter could not pull up, because its
  PMOS sees 1.0 V of VSG against a |Vtp| of 1.14 V. Reset then waited for the timer, whose
  discharge current dies with the reference. We first added NMOS copies of the reference that
  sink against a resistor to VDD. That reached only 20.2 us, because at 1.0 V and ss_cold the
  starved reference still delivers about 17% of its current, and the margin between that
  residue and the normal copy current was too thin. The fix reads the flag node (OKA) with an
  NMOS against an 8 MOhm res_high_po to VDD (XN5). This inverter needs no PMOS, and its
  output holds BIAS_OK low through XI2M at any supply above Vtn. After the fix the cycle bench
  shows no error at any corner.
- **False reset on a fast fall inside the domain.** Released at 1.98 V, a fall in 100 ns to
  1.62 V asserted reset in 5 of 6 samples at ss_cold (codes 13 to 16) and in 3 of 4 at
  ss_cold_lowrc (``signoff sim`` of the drop bench at 58b3b0f). BIAS_OK fell while the
  reference ran. Scratch decks built from those run folders, with more nodes saved, showed
  two causes at ss_cold, sample 1:

  - C_T sat at VDD once released and could not follow the fall, so it stood 0.26 V above the
    supply 0.4 us later. The charge strings then ran in strong inversion from C_T, and their
    channels held the mirror gate LOOP up. The VSG of every copy was 100 mV short 0.4 us
    after the fall and still 40 mV short 2 us later, and OKA sagged from 0.72 V to 0.59 V. A
    PMOS switch from C_T to VDD in the same decks cut the VSG lag to 17 mV, and all six
    samples held.
  - OKA sat close to the level at which XN5 lets go. It is a copy of a PTAT current in a
    resistor, 0.68 to 0.83 V at 1.98 V over the bias script's 10 samples at ss_cold, while
    XN5 (W = 2 um) let go below 0.63 V there (tables). Even with C_T held, OKA sags 70 to
    90 mV: about 30 mV by coupling to VDD during the fall, and the rest through the 14 mV of
    VSG lag that remains, for about 40 us.

  The timer now holds C_T at VDD through three series PMOS while GOOD, DLY and BIAS_OK are
  high. They open as GOOD falls, so a brown-out discharges C_T as before. XN5 is 8 um wide
  and lets go below 0.57 V at ss_cold. The first attempt stopped there: the drop bench met
  its row in 30 runs and in 10 at ss_cold_lowrc, but the bias script's samples at ss_cold left
  only 44 mV between the lowest OKA after the fall and XN5's level, and their mean less three
  sigma fell below it. The second attempt added a sixth unit to the flag copy, which lifts
  OKA by a fifth (0.90, 1.15 and 1.38 V at ss_cold, tt and ff_hot) and leaves 95 mV at three
  sigma. The hold switch was first drawn at W = 0.42 um, and C_T then lagged the fall by
  42 mV 0.2 us after it and the VSG lag reached 63 mV at ss_cold (timer script). At W = 2 um
  the figures are 0.1 mV and 29 mV.

  The higher OKA and the lower release level of XN5 make BIAS_OK slower on a real loss of the
  reference. After the cycle bench's sag to 1.0 V reset asserts 10.7, 9.0 and 6.1 us after
  the fall at tt, ss_cold and ff_hot, against 8.4, 5.1 and 7.7 us before, and after a sag to
  0.8 V 12.1, 16.5 and 10.1 us against 8.5, 12.6 and 8.8 us (scratch decks of the cycle and
  dip benches of d323fb1 and of the circuit before it, with BIAS_OK saved). Because C_T now
  follows the supply down until GOOD falls, the trip delay is 0.6 to 0.8 us shorter (8.70, 10.15
  and 7.70 us against 9.49, 10.91 and 8.33 us, ``signoff sim`` of the delay bench). For the
  same reason C_T follows a dip down while GOOD is high. In the timer script's dip, where
  GOOD falls with the supply, C_T now reaches the lower threshold at ff_hot after 2.3 us
  instead of 2.8 us (goal at least 2 us). In the dip bench GOOD does not fall in the 1 us dip,
  before the fix or after it (scratch decks at ff_hot with GOOD saved), so the row's figure is
  unchanged. The sixth unit adds 9 nA of idle current at tt.

Timer and buffer
----------------

- **Schmitt crowbar.** With single L = 8 um input and feedback NMOS the crowbar current
  was 1.6 uA at tt and 2.3 uA at ff_hot and 1.98 V, because the input NMOS sits in strong
  inversion at the upper threshold for most of the release delay. Stacks of 16 um units cut
  it to 0.34 uA at tt. Their gate charge, about 100 fC, is counted in C_T.
- **Long NMOS out of the model's range.** nfet_01v8 at W = 0.42 um and L = 20 um fails the
  model's parameter check at ss (a negative Pclm in one bin). Units of L = 16 um are used.
- **Trapezoidal ringing.** The trapezoidal rule put about 200 nA of numerical ringing on the
  supply current with the 1 pF reset load. Every bench now runs with Gear integration.
- **Discharge kick.** The discharge node idles at 0 V, so closing its switch kicks IBN_TMR
  up by about 57 mV at tt and I_dis runs high for about 1 us. This makes the trip faster
  than the constant-current estimate (4.6 us against 5.8 us at tt) and costs dip margin,
  which is about 2.5 at ff_hot instead of the planned 3. Moving the switch to the sources
  reversed the kick but slowed the discharge to 13.6 us at ss_cold, too close to the 20 us
  limit once the comparator is added, so the switch stays at the drain.
- **C_T size.** A capacitor sized for exactly 100 us (20.1 um side) balanced the corners
  better but cut the ff_hot dip margin to about 2.3, so 20.8 um is used.

- **Release delay over mismatch and supply (R11, R12).** The first cut charged C_T through
  the NMOS side of the reference and two more mirror stages in the timer. The PMOS mirror
  error reached C_T amplified about 1.5 times, and 10 samples at ss_cold gave a sigma near
  10%. The charge copy in the bias block (three strings of three W = 1 um, L = 8 um units)
  now drives C_T directly, so only the reference's diode and that copy lie between the
  reference current and C_T. gmid/size_timer.py predicts 3.2% of sigma on that path at ss_cold
  and simulates 3.1% with 30 copies of the mirror.
- **Corner spread.** The MIM corner, the reference's ratio of 1.78 from ss_cold to ff_hot and
  a Schmitt threshold that scales with VDD all lengthen the delay at ss_cold and 1.98 V
  together, for a spread of 2.6 to 2.8. An 80 um2 NMOS capacitor beside the MIM holds charge
  only above Vtn, which is high at ss_cold, and the upper threshold moved down to about
  0.46 VDD. gmid/size_timer.py predicts a spread of 2.12 and simulates 2.18.
- **Trip delay with the MOS capacitor.** The extra charge raised the trip delay at ss_cold to
  16.2 us with 200 nA of discharge. Fifteen discharge units (300 nA, 30 times I_chg) bring it
  back to 11 us (``signoff sim`` of the delay bench at ss_cold).
- **The reference's own mismatch.** With the devices of the beta multiplier counted, the
  release delay at ss_cold still carries about 4.8% of sigma (10 samples, seeds 1 to 10),
  because the error of the diode XM3 reaches the copy amplified by 1 + 1/ln K. Splitting XM3
  and XM4 into four units each would cut it to about 3.3% by the script's estimate. The
  reference core was left as it is, because the rows hold with room (130 to 153 us at
  ss_cold and 1.98 V, against 200 us, in the same script's run).

Divider
-------

- **Sizing script did not end.** The width search of the tap selector had no bound and its
  settling goal was out of reach, so it never returned. It now sweeps a fixed list of finger
  counts and exits 1 when a goal fails.
- **Settling estimate too fast.** The first estimate used a 50 fF load, the 47 mV jump of a
  code change and no string capacitance, and predicted 1.3 to 1.5 us against 2.5 to 2.7 us
  in ngspice. It now uses the comparator gate from the tables (123 fF and 6 fF of wire), the
  197 mV jump of a supply step, and a delay term for the string's own capacitance.
- **Switch sized from the wrong data.** The W = 5 um tables gave 0.21 uS for one 0.42 um
  PMOS finger where ngspice gives 0.475 uS, and 0.13 uS for the NMOS half where ngspice gives
  0.002 uS, because the tables stop at 0.6 V of source-body voltage. The script now checks
  one finger in ngspice at each corner. That led to a selector of PMOS switches alone, in
  one well tied to the lowest tap.
- **R_h off target.** With 50 top units the remaining R_h was 1.7% low and gave 44.3 mV of
  hysteresis. The script now picks the unit counts (64 above, 78 below) that bring R_h within
  0.13% of the exact value.
- **Tap settling misses its goal.** After a step from 1.8 V to 1.45 V at ss_cold the tap
  settles to 0.5 mV in 2.5 to 2.7 us with the comparator as load, against the 2 us that the
  plan set. The string itself is the limit (1.6 MOhm Thevenin resistance and about 0.29 pF
  to substrate): with no load it already takes 1.6 us. The trip delay is not affected much,
  because the tap crosses 0.9 V 0.35 us after a step to 1.50 V. A lower string resistance
  would cost supply current, so the goal stays missed and the delay bench at ss_cold
  carries the risk.

- **Contact spacing on the R_h switch.** The first DRC run found the switch's contact rows
  at 0.34 um pitch, which left the mcons stacked on them 0.17 um apart against 0.19 um. The
  contacts are now at 0.36 um pitch.
- **mcon off li on the dummy ties.** The li ties of the dummy units stopped at the centre line
  of the VSS lane, so half of the lane's mcon lay off li. The ties now run 0.085 um past the
  centre line.

Trim controller and test mode
-----------------------------

- **A reset that never came.** The controller's flip-flops reset on the falling edge of
  TRST_N. The first testbench declared TRST_N as 0 at time zero, so that edge never came and
  every output stayed unknown. The benches now drive TRST_N low from an initial block.
- **A new search needs TCK while TEST_EN is low.** The controller returns to idle on a TCK
  edge with TEST_EN low. With TCK stopped through that time, DONE stays high and no new search
  starts when TEST_EN rises again. TEST_EN is a test pin driven in step with TCK, so we keep
  the synchronous behaviour and state the rule in the datasheet, rather than add a second
  asynchronous clear beside TRST_N.
- **A clock in the deck.** The first test-mode bench made TCK with a PULSE source through a
  threshold. Every edge forced time points on the whole monitor, about 0.38 s a cycle and 8
  minutes for the 1285 cycles of a search, and a run timed out at 10 minutes. A clock made by
  XSPICE's d_osc still cost 0.18 s a cycle. TCK is now made inside the co-simulated Verilog
  top, beside a tester model that reads SDO and applies the code.
- **Time reversal in d_cosim.** d_cosim cannot take back a time step, and with the clock
  inside Verilog an output that changed between two time points stopped the run with "time
  reversal in Icarus Shim VPI". The controller's outputs now reach the pins 500 ns after the
  edge that makes them, and a source places a breakpoint every 500 ns during the search. The
  comparator therefore has 25.1 us of each 25.6 us step.
- **A hung co-simulation.** When the compile left no .vvp file, d_cosim waited at 0% CPU in
  two of three runs. The deck now checks for the file and quits with an error.
- **A glitch on TRST_N at power-up.** At ss_cold the threshold read TRST_N high for 1 ns at
  t = 0, where VDD/2 is 0 V, and TCK started 10 us early. The tester model now starts TCK
  only when TRST_N is still high 10 us after it rose.
- **Reading the trip on a ramp.** Near balance the comparator is slow, so a falling ramp reads
  the trip low: by 0.62, 0.32 and 0.21 mV at 5, 1 and 0.25 V/s (tt, code 15, TEST low,
  scratch decks of the test-mode bench). The test-mode bench falls at 1 V/s through 1.601 V to
  1.596 V, where a correct search puts the trip, and at 20 V/s elsewhere.

Model
-----

- **Mismatch draws differ between decks.** A deck of the divider alone and the deck of the
  trip core drew different mismatch from the same seed, and gave k = 0.561203 against
  0.561877 at one sample. The draw follows the subcircuit instances and their order alone. The
  block simulations therefore run on a netlist that isolates the divider and the comparator
  with links and forcing sources, and the transistor trim and trip on one that wires the same
  four instances, in the same order, as the top level does. At tt, sample 1, TAP/VDD at
  code 16 agrees between the two to 3e-9 and the comparator's bias current to 9e-9.
- **.noise without data.** ``.noise`` failed with "no data saved" when a ``save`` line was
  present, and without an AC value on its input source it reported "Too many iterations".
  The noise decks save nothing and put ``ac 1`` on the input.
- **The supply resistor in the noise analysis.** Through the benches' 10 ohm supply
  resistor, the comparator's crowbar current moved VDD, and TAP read 0.09 V/rtHz at 1 Hz.
  The model bench drives VDD directly, which also refers every trip to the VDD pin.
- **Slow operating points.** Every operating point of the trip core started gmin stepping,
  2.5 to 5 s each. Nodesets from a first operating point cut the later ones to 0.1 to 0.8 s.
  Nodesets of the decoder and divider slowed the trim search (99 s against 27 s), because
  they name the wrong code for most of its points, so only the comparator's and the bias
  block's nodes are set.
- **Operating points with no memory.** A point that does not converge from its nodesets
  starts gmin stepping, which forgets the state of the hysteresis loop. With the planted fault
  that wires the R_h switch's gate to GOOD instead of TEST, the transistor search then landed in
  the released state at tt and found the right code, so the fault was missed in 5 of 5
  samples, and caught at ss_cold and ff_hot only. On a tester the search starts in reset and
  each step starts from the state that the last one left. The trim search is now one
  transient that starts from the reset operating point at code 31 and steps the code from the
  control section, reading each step after 10 ms, so every step starts from the state the
  step before left. The falling trip is bisected in normal use, each point from the released
  state's loop nets, so that a point below the trip falls to reset. The faulted search ends at
  code 0 to 3, and model_trip reads 38.1 to 42.9 mV in all 15 samples, while the codes of the
  correct circuit are unchanged in all 15 (``signoff sim signoff/wadrail.toml model --corner C
  --samples 5``, in the project and in a copy with the fault).
- **Model bench cost.** At ss_cold, sample 1, ten ngspice sessions cost 32.3 s, 13.9 s of it
  in starting ngspice, and the five search sessions each spent about 1.3 s starting for 0.4 s
  of work. The bench now runs three: the balance point and the released comparator with KLU,
  the block analyses with the sparse solver that their noise analyses need, and one KLU session
  for the search, the release and the falling trip. The falling trip is bisected in 4 steps
  within 125 uV of the model's trip at the transistors' own code, the same grid as the old
  8 steps over 2 mV. Started together, ``signoff sim signoff/wadrail.toml model --corner
  ss_cold --samples 2 -j 1`` took 29.5 s and 34.7 s a run at b2b4f2d against 11.6 s and
  13.1 s. Over 15 samples the codes and the model's figures are unchanged, and two transistor
  trips moved by one bisection step of 15.5 uV.
- **Nodesets in every iteration.** Each nodeset adds work to every Newton iteration until the
  point converges. With nodesets on all 664 nodes an operating point of the block deck cost
  0.44 s for 7 iterations. The deck now sets every node but the divider's (199), whose nodes
  converge in the same iterations without them, and a point costs 0.15 s.
- **KLU and a nodeset without a diagonal.** With KLU, a nodeset on a node that only a source
  drives (a level node) made ngspice skip the analysis with no more than a warning ("cannot
  create a new element"). The decks set no such node, and the bench counts that warning as a
  failure.
- **A transient step across a change of code.** In the first transient search the planted
  fault read only 9.1 and 26.9 mV in two tt samples (codes 12 and 7). After each pause the
  transient went on with its last step, 250 to 500 us, and one implicit step across the change
  of code carried the loop from reset straight to the released state. A pause 1 us after every
  change acts as a breakpoint, so the steps start short again; a pause 0.1 us after the change
  did not always shorten the step.
- **A stale message at a pause.** When gmin stepping finds a transient's initial operating
  point, the first pause prints "doAnalyses: Too many iterations without convergence"
  followed by "tran simulation interrupted", with good data. The bench does not count that
  pair as a failure, but still counts the message when "aborted" follows.
- **A recovered gmin stepping read as a failure.** At ff_hot, sample 5, "Dynamic gmin
  stepping failed" was followed by a successful true gmin stepping, and the bench's filter
  flagged it. Only a failed source stepping and the fall-back to a transient operating point
  now count as failures.

Benches
-------

- **DC sweeps under the sign-off's simulator settings.** The sign-off command runs ngspice in
  HSPICE compatibility mode, which the PDK needs for its treatment of nf. In that mode every
  point of a DC sweep is solved afresh instead of from the previous point. The bias block then
  needs gmin stepping at about half of the points, so one whole-circuit sweep of 2000 points
  took over 30 minutes, and the state of every hysteretic part is lost between points, so the
  rising trip of such a sweep is wrong (1.615 V against 1.647 V at tt, scratch decks of the
  whole monitor). The benches therefore find the falling trip by bisection of operating
  points with TEST high, which opens the hysteresis switch, and the rising trip by a slow
  transient ramp from 5 mV below the falling trip. The ramp runs at about 53 mV/ms in the
  whole-circuit benches and 20 mV/ms in the trip bench, which reads the rising trip about
  0.9 mV and 0.35 mV high.
- **A bisection that continued from the trim search.** The trip bench first ran its own copy
  of the falling-trip bisection straight after the trim search, from the operating point
  solved at 27 C. Even with the hysteresis switch open, operating points near the trip are
  not unique. At ss_cold, mismatch sample 1, that search read 1.60141 V; with a reset
  before the bisection it reads 1.59838 V, and ramps of 10 mV/ms with TEST high cross at
  1.59784 V falling and 1.59875 V rising (scratch decks built from that sample's run, under
  the sign-off's ngspice settings). The copy read the trip up to 3.6 mV high and the
  hysteresis as low as 41.8 mV; six of the ten samples at ss_cold changed. The trip bench now
  uses the shared search, which starts from a reset, as the other benches do. At that sample
  the search still lands 0.54 mV above the falling ramp's crossing, inside the band between
  the two ramps; other samples were not compared. A falling ramp in the shared search would
  remove that error and is not built.
- **Indexing a one-point vector.** ``v(cmp)[0]`` after ``dc temp 27 27 1`` is an error in that
  mode, because a one-point vector is a scalar. The trip bench compares ``v(cmp)`` directly.
- **A crossing counted as a bounce.** The cycle measurement first checked that reset stayed
  asserted through the sag to 1.0 V by the highest RST_N/VDD in a window that opens at the
  assertion instant. That window starts exactly on the 0.1 threshold, so rounding flagged an
  error at ff_hot. The check now looks for a later rising crossing of the threshold instead,
  and a unit test covers a real bounce.
- **The clear latch flipped in one time step.** With time steps of up to 0.5 us the delay
  bench at tt read 3.5 us instead of 8.8 us. In a single step at the falling edge of GOOD the
  solver moved C_T from 1.55 V to 0 V, DLY low and CLR high together, which is the other
  consistent state of the loop through the Schmitt trigger and the clear gate. A real
  capacitor discharges at 200 nA and takes about 3 us. Every transient bench then limited the
  step to 0.1 us, and the delay at ff_hot then reads 7.1 us, with GOOD falling after 4.0 us.
  The ramp and cycle benches have since kept short steps only where GOOD switches (below).
- **Ramp bench cost.** A ramp run at ss_cold, 1.98 V and 1 ms took 145 s by ngspice's own
  count, most of it in 16 operating points of
  the falling-trip search and a transient of tramp + 400 us at 0.1 us steps. The bench now
  finds its own rising trip on the slow climb, stops 210 us after it, and holds steps near
  1 us only from 80 mV below the rising trip, through a small sine source whose truncation
  error the solver must follow. The same run now takes 22 s. With 10 us steps everywhere the
  comparator and the Schmitt trigger switched early and reset was released 10 to 13 us early.
  A train of breakpoints from a PULSE source with a pulse count cost about 15 time points a
  pulse, and a stopped transient cannot be resumed with another step in batch mode.
- **A pulse of CMP while the bias starts.** The new ramp bench climbs from 0 V, and CMP can
  pulse while the bias starts. The rising trip is therefore the last rise of CMP on the climb,
  and a unit test covers an early pulse.
- **Trim bench cost.** The trim bench bisected every code over 200 mV in 15 operating points,
  about 14 minutes a run at tt (``signoff sim`` of the trim bench). A 1 mV window from 2.5 mV
  above the last trip, in 7 steps, cut that to about 12.5 minutes a run in CI, which ran it
  three times and then three times more for the planted segment fault, on the critical path
  both times. Each operating point costs about 3 s, because in HSPICE compatibility mode every
  one starts from its own initial guess and needs gmin stepping; neither a DC sweep nor a
  ``.nodeset`` keeps the last solution. The bench now sets a code with ``alter`` on level
  sources, so it needs no reset, and predicts each code's trip from one operating point: the
  tap's voltage there gives the divider's ratio at the new code, and the trip is where the tap
  reaches the level that it had at the last trip. Further points close on the prediction
  until a point with CMP low and one with CMP high lie at most 10 uV apart. In a first form of
  the search, which tried a pair 5 uV either side of the prediction and moved it 10 uV at a
  miss, the run at ss_cold took 326 s against 711 s in CI, its 32 trips lay within 30 uV of
  that run's, about the width of the dead band below, and trim_range and trim_step read
  94.54 mV and 3.07 mV against 94.53 mV and 3.07 mV (``signoff sim signoff/wadrail.toml trim
  --corner ss_cold``). In CI that form took 98 to 137 operating points a run. The present
  rule, which steps 10 uV from the side already found when the prediction lies near it, took
  2 to 4 points a code, 2.4 on average, over codes 1 to 15 at tt, with trips within 10 uV of
  the first form's (scratch decks built from a ``signoff sim`` run of the trim bench at tt).
- **A dead band from the supply's series resistor.** Near balance the comparator's output
  inverter draws up to about 2 uA more. Across the bench's 10 ohm supply resistor that moves
  VDD by up to 20 uV, which moves the tap against the reference: over about 30 uV of the
  source's value the operating point holds the tap at the threshold and OUT between the
  rails (trim bench, tt, codes 8 and 9). A prediction from the source's value then missed by
  up to 30 uV. The trim bench now takes the ratio from VDD itself and adds the drop that it
  read at the last trip's lowest point with CMP high.
- **Control flow in ngspice's scripts.** A ``continue`` inside an ``if`` within a ``while``
  within a ``foreach`` left the ``foreach`` too, so the trim bench wrote code 0 alone and the
  measurement failed on the missing codes. A variable holding a word never compared equal to
  that word with ``eq``, and ``let x = a > b`` wrote a file named ``b``: ``>`` is a
  redirection there (scratch decks). The benches
  now end their loops on their conditions, compare numbers only, and use ``gt`` in ``let``.
- **Trip bench cost.** A trip run took 150 to 250 s in CI, 30 runs a configuration. Its two
  bisections over 300 mV in 16 steps now search windows: the trimmed falling trip from
  1.575 V to 1.625 V in 13 steps (6.1 uV), 10 mV beyond the row's limits, and the untrimmed
  trip within 8 mV of the trip that the trim code predicts, in 11 steps (7.8 uV); a trip on
  an edge of its window is searched again over the whole range. The rising-trip ramp now
  climbs in 50 us to 20 mV above the falling trip, below any rising trip that the hysteresis
  row accepts, and only then at 20 mV/ms, in steps of up to 2 us. At ss_cold over the ten
  mismatch samples the trimmed trips match the CI run of the old bench to 10 uV, the
  untrimmed ones to 20 uV and the hysteresis to 50 uV, and a run takes 125 to 210 s with
  ten runs sharing eight cores (``signoff sim signoff/wadrail.toml trip --corner ss_cold``).
- **A falling trip that TEST defined.** The trip bench found the falling trip by operating
  points with TEST high, which holds the hysteresis switch open, so that every point has one
  solution. That reading relies on the path from TEST to the switch. With the planted fault
  in which the switch's gate ignores TEST, the operating points landed anywhere between the
  falling and the rising trip, and the bisection read 1.5997 V and 1.5975 V at tt, samples 1
  and 2, although the monitor trips at 1.5579 V and 1.5557 V in normal use. After the
  bisection, the bench now lets the supply fall from 1.70 V with TEST low to 2 mV below the
  trip that it found, and CMP must fall there within 330 us. On the correct circuit it falls
  about 25 us after the supply arrives, and the figures are unchanged. Where CMP holds, the
  supply ramps on at 20 mV/ms and the trip is read on the ramp (``signoff sim
  signoff/wadrail.toml trip --corner tt --samples 2``, in the project and in a copy with the
  fault). A ramp alone is no static measurement: at 20 mV/ms it read the trip 1.2 mV low.
- **Cycle bench cost.** The cycle bench held every step under 0.1 us for 3.5 ms, about 400 s
  a run in CI. The delay and cycle benches need their falling trip only to place the step
  and the checks, so they bisect it over 300 mV in 9 steps (0.6 mV). The cycle's steps stay
  under 0.1 us only in windows after each supply event and through the ramp down, where GOOD
  switches, through a 1 MHz sine source that is on inside the windows alone, and under 1 us
  elsewhere. At ss_cold the run took 144 s; the reset edges moved by at most 0.6 us from
  the CI run and no check failed (``signoff sim signoff/wadrail.toml cycle --corner ss_cold``).
- **CI time with the faults.** ``.ci/run`` on a clean clone of 7e3cb0a took 44.4 minutes on
  8 cores, 1115 s of them in the rows and 1355 s in the planted faults. signoff runs the four
  faults side by side with two workers each, and keeps two even after the short ones end, so
  the trip_fall fault's 30 runs of the trip bench (60 to 124 s each with the fault planted)
  took 22.5 minutes on their own. Most of a trip run is its 29 operating points at about 3 s
  each. signoff/pending listed the overrun as ci_time. Later runs on 8 cores took 15.1 to 16.4
  minutes (798a321, 8421cce) and then 14.5 and 14.0 minutes (284e947, 4bab621), within the 15
  set, so the row was removed; the margin is under a minute.

Benches that carry their solution
---------------------------------

The sign-off at b2b4f2d cost about 100 CPU minutes, most of it in operating points. Under
``ngbehavior=hsa`` each operating point of the whole monitor starts from junction
initialisation and takes 600 to 1,400 Newton iterations (605 to 1,324 at ss_cold, sample 1,
counted with ``rusage``), while a time point of a transient takes 3 to 12. The trip searches
now run on ramps, and each operating point that remains is solved with KLU.

- **KLU.** The sparse solver spent about 1.9 ms an iteration on the 3,346 equations of the
  monitor and KLU about 1.0 ms, for the same iteration counts. The figures of the delay,
  dip, idd, startup, loop and cycle benches at the three corners did not move with KLU,
  except the trip delay, by 0.02 us, through the falling trip that placed its step
  (``signoff sim`` of those benches with and without ``klu`` in the options). The model
  bench's decks name the sparse solver, because KLU breaks ``.noise``.
- **Operating-point options.** We counted iterations of single operating points under
  ``gminfactor``, ``gminsteps=0``, ``noopiter`` and ``srcsteps``. None helped at every point:
  ``gminfactor=100`` doubled the count at 27 C (605 to 1,364), and source stepping alone
  once converged to a state with CMP at 0.31 V where the monitor is released at 1.70 V. The
  benches keep ngspice's default algorithm.
- **Lag of a falling ramp.** Near balance the comparator lags a falling supply ramp. At
  ss_cold, sample 1, with TEST high, ramps of 20, 5 and 1.25 V/s crossed 1.213, 0.537 and
  0.234 mV below the operating points' trip, and the rising ramps 0.824, 0.350 and 0.143 mV
  above it. The lag goes as c*rate^p, and three ramps at the three corners gave p from 0.58 to
  0.69 (ratios of successive lags of 2.23 to 2.60). The falling trips are therefore read on
  ramps of 5 and 1.25 V/s and extrapolated to zero rate with p = 0.6, which adds 0.18 to
  0.24 mV to the slower crossing over the 30 samples of the sign-off. A p off by 0.05 moves
  the figure by about 25 uV. Aitken's extrapolation from three ramps fits p in every run, but
  it multiplies the error of the slowest crossing by about 3.5, and a third ramp costs a
  transient. The untrimmed trip at 27 C is read on one ramp of 1.25 V/s and takes the lag
  that the trimmed search found at the corner. Read on two ramps of its own at 27 C, that lag
  differed by at most 10 uV from the corner's (two samples at each corner). Its ramp starts
  4 mV above the trimmed trip moved by 3 mV a code to the middle code, which lay within
  0.6 mV of the untrimmed trip in all 30 runs. A first form guessed from the code alone, and
  under the planted fault, whose search ends at codes 0 to 3, it started 37 mV too high; the
  long ramp then stepped across the crossing (41 uV of supply) and the run failed, so the
  fault was not counted as caught. A ramp whose crossing step spans more than 20 uV now runs
  again with steps eight times shorter before the run fails.
- **A trip read inside the monitor's own switching.** As CMP switches, the comparator's
  output stage and logic draw a current spike that dips VDD behind the bench's 10 ohm by up to
  0.7 mV for a few hundred ns. b2b4f2d read the rising trip as VDD at the crossing of CMP,
  and in 6 of its 30 trip runs that point fell inside the dip, 0.23 to 0.68 mV low (ff_hot
  samples 2, 4, 5, 8 and 9 and tt sample 9, in the rise.txt of a sign-off run of b2b4f2d). At
  ff_hot, sample 1, the falling ramps read the trip as VDD at the crossing 0.4 mV apart, and
  the slower one below the faster, for the same reason. The trip bench now forces its supply
  at the pin (below), so VDD does not dip, and the searches read the supply at the source,
  which in the delay and cycle benches, still behind 10 ohm, adds the idle drop of 9 to
  12 uV.
- **Stepping over the comparator's edge.** With steps of 10 to 30 us the solver stepped the
  comparator's output from 0.9 V to 0.06 V in one 24 us step and the crossing read 56 uV off
  (ramp of 5 V/s at 27 C, ss_cold, sample 2: 1.601556 V against 1.601500 V with steps of 5 us
  and less). The harness holds the steps near 10 uV of supply while the comparator's output
  lies between 0.1 and 0.75 of VDD, through a sine whose truncation error the solver must
  follow (VNEAR), and the search fails a run whose time step across a crossing spans more
  than 20 uV of supply. The trip bench's measurement applies the same bound to the rising
  trip. Across the crossings of the sign-off the step was 0.02 to 12 uV.
- **History between ramps.** Two ramps in one transient, with a return to 1.70 V between
  them, saved an operating point, but the second ramp read up to 50 uV off unless the supply
  was held 300 us at 1.70 V first. The reset and release that such a return sets off cost as
  many iterations as an operating point. Each ramp is now its own transient from an operating
  point at 1.70 V, stopped as CMP falls.
- **Two operating points in one.** Through the 10 ohm, the crowbar current of the
  comparator's output inverters near balance gives an operating point two solutions over a
  few tens of uV (at tt, code 17, CMP read high, low, low, high and low at 5 uV steps), and
  the solver's path picks one. At ff_hot, b2b4f2d's bisection of 13 steps over 1.575 to
  1.625 V read 1.59879 V at sample 2, where one of 15 steps over 1.590 to 1.606 V reads
  1.598715 V, and one at the pin with the source resistance at 1 mOhm 1.598655 V. Through
  10 ohm a slow ramp, too, crossed anywhere in that band: the untrimmed trip at ff_hot,
  sample 1, moved by 30 uV when its ramp started 0.4 mV lower. The trip and trim benches
  therefore force the supply at the pin, as a tester does with its sense (RSUP at 1 mOhm).
  The same reading then moved by at most 12 uV for starts 3 to 9 mV above the trip, and the
  ramps read 13 to 26 uV above the pin bisections (tt, samples 1 and 2, and ff_hot, samples 1
  and 2, scratch decks built from the run folders of ``signoff sim signoff/wadrail.toml trip
  --corner tt,ss_cold,ff_hot --samples 2``).
- **The trim code lost after the search.** The first ramp version of the trip bench set the
  code with ``alter`` and left the level sources at the search's last trial, so 15 of the 30
  runs measured the code above the one found, 3 mV high. The search loop now ends with a
  pass of weight 0 that sets the pins to the code found.
- **Chatter with TEST high.** With TEST high and the supply crossing slowly, GOOD oscillates
  between the rails for 0.1 to 0.2 us at about 40 MHz at each crossing of the comparator
  (scratch decks of the trip bench at ss_cold, sample 1). The comparator's output node lingers
  at the first inverter's threshold and the inverter chain, coupled back to that node, rings.
  In normal use the hysteresis switch ends it, and no row fails, but each such crossing cost
  about 300 time points, so the ramps run with TEST low. The comparator's output stage has
  no hysteresis of its own, which a later revision of the drawn comparator can add.
- **Trim bench.** The trim bench reads the ratio of every tap from one operating point, with
  nets t00 to t31 of the extracted divider, and starts each code at the supply that puts its
  tap at the level of the last code's trip. From there it steps away 10 uV, doubling each
  time, until it holds both states, and bisects to 10 uV. Every code took two operating
  points, 65 a run against 87 to 101. It forces the supply at the pin, because through 10 ohm
  the two solutions above moved b2b4f2d's trips by up to 49 uV between solvers. The trips lie 3 to 64 uV below b2b4f2d's, and
  trim_range and trim_step moved by at most 0.035 mV. ``option gminfactor=100`` raised the
  iterations of a run by 5 to 6% and is not used.
- **Table sweep.** Each of the 144 ngspice runs of the gm/ID sweep spent 3.6 s loading the
  kit's library and 0.3 s sweeping. One run a device and corner now sweeps all 24 lengths and
  source-body voltages, with shared gate and drain sources, in 5.5 s on six workers against
  about 2 minutes on eight, and the tables agree with the old ones to 5.4e-5 of each value.

Side by side with b2b4f2d
-------------------------

The trimmed trips, hysteresis and untrimmed spread below come from the CI run of 4a3b0f5
(``.ci/run`` on a clean clone, 8 cores) and from ``signoff run signoff/wadrail.toml`` of
b2b4f2d on the same machine, on the same mismatch draws (10 samples at each corner).

.. list-table::
   :header-rows: 1

   * - Corner
     - trip_fall, b2b4f2d (V)
     - trip_fall, 4a3b0f5 (V)
     - Change (mV)
     - hysteresis, b2b4f2d (mV)
     - hysteresis, 4a3b0f5 (mV)
     - Change (mV)
     - Ramp correction (uV)
   * - tt
     - 1.59768 to 1.59987
     - 1.59767 to 1.59988
     - -0.04 to +0.01
     - 44.817 to 45.616
     - 44.856 to 45.744
     - -0.016 to +0.185
     - 197 to 214
   * - ss_cold
     - 1.59796 to 1.60044
     - 1.59797 to 1.60045
     - +0.01 to +0.02
     - 44.979 to 45.858
     - 44.981 to 45.843
     - -0.015 to +0.042
     - 215 to 240
   * - ff_hot
     - 1.59737 to 1.59973
     - 1.59726 to 1.59969
     - -0.11 to -0.03
     - 44.556 to 45.451
     - 44.758 to 45.619
     - +0.019 to +0.685
     - 174 to 193

The untrimmed spread (mean and 3 sigma) moved by at most 8 uV at each corner. At tt and
ss_cold every trip and hysteresis lies within 0.1 mV of b2b4f2d's but for tt, sample 9. Ten
of the 90 figures lie farther away, and in each case b2b4f2d's reading was off:

- **trip_fall at ff_hot, samples 2, 6, 7 and 8**, 0.10 to 0.11 mV lower (values.csv rounds to
  10 uV). b2b4f2d bisected operating points behind the 10 ohm, where the trip has two
  solutions, and read 125 to 135 uV above a bisection of 15 steps at the pin, which gives
  one. The ramps read about 25 uV above the same pin bisections.
- **hysteresis at ff_hot, samples 2, 4, 5 and 9, and tt, sample 9**, 0.19 to 0.69 mV higher.
  b2b4f2d read the rising trip as VDD at the crossing of CMP, and there its time step landed
  inside the monitor's own supply dip, 0.23 to 0.68 mV below VDD just before the edge (the
  rise.txt of each of those runs). Less the dip, the change is -0.04 to +0.07 mV.
- **hysteresis at ff_hot, samples 7 and 8**, 0.11 mV higher, by the lower falling trips above.

Times of one run at ss_cold, from ``signoff sim signoff/wadrail.toml BENCH --corner ss_cold
-j 1`` in a clone of b2b4f2d and in the project at 0cc11cb, run one after the other:

.. list-table::
   :header-rows: 1

   * - Bench
     - b2b4f2d (s)
     - Now (s)
     - Ratio
     - Target
   * - trip, samples 1 and 2
     - 52.2 and 48.6
     - 14.7 and 15.3
     - 0.30
     - at most 1/3
   * - trim, nominal
     - 128.3
     - 53.3
     - 0.42
     - at most 1/2
   * - model, samples 1 and 2 (started together)
     - 29.5 and 34.7
     - 11.6 and 13.1
     - 0.38
     -

The trip and trim runs were pinned to one core with ``taskset -c 4`` while a 2-core CI run
used cores 0 and 1. trim_range and trim_step moved by at most 0.035 mV from b2b4f2d's at the
three corners (93.011, 94.536 and 91.483 mV; 3.005, 3.057 and 2.958 mV at tt, ss_cold and
ff_hot, in the CI run of 4a3b0f5).

- **CI time.** ``.ci/run`` on a clean clone of 4a3b0f5 with an empty HOME took 11.3 minutes
  on 8 cores (rows 384 s, planted faults 243 s) and 34.2 minutes under ``taskset -c 0,1``
  (rows 1342 s, faults 618 s). On the same machine ``signoff run signoff/wadrail.toml -j 6``
  of b2b4f2d took 41 minutes (rows 826 s, faults 1630 s). The first CI run of the ramp benches
  failed: under the planted R_h fault one untrimmed ramp stepped across its crossing (see the
  untrimmed trip above), and signoff counts a run that gives no value as no catch.
