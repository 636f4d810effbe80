Wadrail delay: released monitor, supply stepped to 100 mV below its falling trip
.include $ROOT/spice/wadrail.spice

.param b4=1 b3=0 b2=0 b1=0 b0=0 test=0
.csparam supply={vdd}
.csparam step_t=500u

* VSWEEP alone sets the supply: the falling-trip search first, then the step.
VSUP SUPB 0 dc 0
.include $ROOT/benches/harness.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cmp) v(vdd) v(sup) v(rst_n)

* FALLING TRIP AT THE MIDDLE CODE
* It places the step. The middle code's trip lies within about 15 mV of 1.600 V.
let fall_guess = 1.612
.endc
.include $ROOT/benches/fall_trip.spice

.control
* STEP
* Power-up to 1.8 V first, because the corner supply can sit below the rising trip. Steps stay
* under 0.1 us: a longer step let the solver flip the timer's clear latch in one step at an edge
* of GOOD.
let level = fall_v - 0.1
let step_end = step_t + 0.1u
alter vsweep dc = 0
alter @vsweep[pwl] = [ 0 0 10u 1.8 400u 1.8 410u $&supply $&step_t $&supply $&step_end $&level ]
tran 50n 540u 0 0.1u
wrdata tran.txt v(vdd) v(rst_n)
echo "step_t $&step_t" > timing.txt
.endc

.end
