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

* STATIC FALLING TRIP
* TEST high holds the hysteresis switch open, so every operating point has one state. The
* sign-off's ngspice solves each DC point afresh, which would lose the state of a DC sweep.
alterparam test = 1
reset
set low = 0
set high = 300000
repeat 16
  let middle = floor(($low + $high)/2)
  set middle = "$&middle"
  alter VSWEEP dc = 1.45+$middle*1e-6
  op
  if v(cmp) > 0.5*v(vdd)
    set high = $middle
  else
    set low = $middle
  end
  destroy all
end
let fall_v = 1.45 + ($low + $high)*0.5e-6
echo "fall_v $&fall_v" > static.txt
alterparam test = 0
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
