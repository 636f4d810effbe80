Wadrail testmode: trim controller in d_cosim finds the code at 1.600 V, then the falling trip with that code
.include $ROOT/spice/wadrail.spice

.param vforce=1.6 pace=500n latency=500n
.param fall_start=260u fall_fast=20 fall_slow=1
.param slow_top=1.601 slow_bottom=1.596
.param slow_start={fall_start + (1.62 - slow_top)/fall_fast}
.param slow_stop={slow_start + (slow_top - slow_bottom)/fall_slow}
.param fall_stop={slow_stop + (slow_bottom - 1.58)/fall_fast}
.csparam fall_start={fall_start}
* The transient runs on past the supply's last corner, on which it can end with a zero time step.
.csparam tstop={fall_stop + 10u}

* SUPPLY AND REFERENCE
* Power-up to the forced 1.600 V for the search, then a visit above every rising trip, so that
* the monitor is released whatever code was found, and a fall from 1.620 V to 1.580 V. The fall
* runs at 1 V/s from 1.601 V to 1.596 V, where a correct search puts the trip, and at 20 V/s
* elsewhere. Near balance the comparator is slow, and at tt it reads the trip 0.3 mV low at 1 V/s
* and 0.6 mV low at 5 V/s against the static trip.
VSUP SUP 0 dc 0 PWL(0 0 10u {vforce} 180u {vforce} 190u 1.75 230u 1.75 240u 1.62
+ {fall_start} 1.62 {slow_start} {slow_top} {slow_stop} {slow_bottom} {fall_stop} 1.58)
RSUP SUP VDD 10
CDEC VDD 0 1n
BREF REFS 0 V=min(v(VDD),{vref})
RREF REFS VREF 10k
BHALF HALF 0 V=0.5*v(VDD)

* TEST RESET
* The tester starts TCK 10 us after TRST_N rises, and the search and read-out end 128.7 us
* later, before the supply leaves 1.600 V at 180 us.
VTRST LTRST 0 PWL(0 0 30u 0 30.002u 1)
BTRST TRST_N 0 V=v(LTRST)*v(VDD)

* TIME POINTS DURING THE SEARCH
* d_cosim cannot take back a time step. An output that the controller makes between two time
* points is therefore passed on with a fixed latency, and breakpoints every pace keep the time
* points closer than that latency until the code is on the pins.
VPACE PACE 0 PULSE(0 1 40u {pace} {pace} {pace} {4*pace} {140u/(4*pace)})
RPACE PACE 0 1k

* CONTROLLER AND TESTER
ATHRESH [%vd(TRST_N HALF) %vd(CMP HALF)] [dtrst dcmp] threshold
.model threshold adc_bridge in_low=0 in_high=0
ALOGIC [dtrst dcmp] [dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dtest ddone dapplied] trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["testmode.vvp"] delay={latency}
ALEVEL [dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dtest ddone dapplied] [L4 L3 L2 L1 L0 LTEST LDONE LAPPLIED] level
.model level dac_bridge out_low=0 out_high=1

* TRIM PINS AND TEST AT VDD LEVELS
BT4 T4S 0 V=v(L4)*v(VDD)
BT3 T3S 0 V=v(L3)*v(VDD)
BT2 T2S 0 V=v(L2)*v(VDD)
BT1 T1S 0 V=v(L1)*v(VDD)
BT0 T0S 0 V=v(L0)*v(VDD)
BTEST TESTS 0 V=v(LTEST)*v(VDD)
RT4 T4S TRIM4 10k
RT3 T3S TRIM3 10k
RT2 T2S TRIM2 10k
RT1 T1S TRIM1 10k
RT0 T0S TRIM0 10k
RTEST TESTS TEST 10k

* MONITOR AND ITS LOADS
XDUT VDD 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TEST RST_N CMP wadrail
CRST RST_N 0 1p
CCMP CMP 0 50f
BRATIO RATIO 0 V=v(CMP)/max(v(VDD),0.1)
BCODE PINCODE 0 V=16*(v(TRIM4)>v(HALF)) + 8*(v(TRIM3)>v(HALF)) + 4*(v(TRIM2)>v(HALF))
+ + 2*(v(TRIM1)>v(HALF)) + (v(TRIM0)>v(HALF))

.control
set num_threads=1
save v(vdd) v(ratio) v(pincode) v(test) v(ldone) v(lapplied)

* BUILD
* A missing .vvp can hang d_cosim, so the transient runs only once the compile has left one.
shell iverilog -g2012 -s testmode_top -o testmode.vvp $ROOT/benches/testmode_top.sv $ROOT/rtl/wadrail_trim.sv
set built = `test -s testmode.vvp && echo 1 || echo 0`
if $built = 0
  echo "error: iverilog left no testmode.vvp"
  quit 1
end

* SEARCH, READ-OUT AND FALL
tran 10n $&tstop 0 20u

* CODE ON THE PINS
* The controller holds the code it found on TRIM until the tester, having read SDO, drops
* TEST_EN and drives its own copy through PIN_TRIM.
meas tran done_t when v(ldone)=0.5 rise=1
meas tran applied_t when v(lapplied)=0.5 rise=1
let held_at = applied_t - 100n
meas tran search_code find v(pincode) at=$&held_at
let last = length(time) - 1
let code = v(pincode)[last]
print code
if code ne search_code
  echo "error: the code read from SDO differs from the one the controller held"
  quit 1
end
if applied_t > 178u
  echo "error: the code reached the pins too close to the end of the forced 1.600 V"
  quit 1
end
if v(test)[last] > 0.5*v(vdd)[last]
  echo "error: TEST is still high after the read-out"
  quit 1
end

* FALLING TRIP
* The monitor is released when the fall starts, so the first fall of CMP after it is the trip.
meas tran trip_t when v(ratio)=0.5 fall=1 from=$&fall_start
meas tran trip_v find v(vdd) at=trip_t
.endc

.end
