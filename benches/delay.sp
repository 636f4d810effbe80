Wadrail delay: released monitor, supply stepped to 100 mV below its falling trip
.include $ROOT/spice/wadrail.spice

.param b4=1 b3=0 b2=0 b1=0 b0=0 test=0
.param vlow=1.5
.csparam step_t=500u

* Power-up to 1.8 V first, because the corner supply can sit below the rising trip.
VSUP SUPB 0 dc 0 PWL(0 0 10u 1.8 400u 1.8 410u {vdd} 500u {vdd} 500.1u {vlow})
.include $ROOT/benches/harness.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cmp) v(vdd) v(rst_n)

.endc

* STATIC FALLING TRIP
* To 0.6 mV over the whole range: it only places the step.
.control
set fall_from = 0
set fall_to = 300000
set fall_steps = 9
.endc
.include $ROOT/benches/fall_trip.spice

.control
let level = fall_v - 0.1
alterparam vlow = $&level
reset

* STEP
* Steps stay under 0.1 us: a longer step let the solver flip the timer's clear latch
* in one step at an edge of GOOD.
tran 50n 540u 0 0.1u
wrdata tran.txt v(vdd) v(rst_n)
echo "step_t $&step_t" > timing.txt
.endc

.end
