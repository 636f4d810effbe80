Wadrail ramp: power-up from 0 V to 1.8 V in tramp, middle trim code
.include $ROOT/spice/wadrail.spice

.param b4=1 b3=0 b2=0 b1=0 b0=0 test=0
.csparam tstop={tramp+400u}

VSUP SUPB 0 dc 0 PWL(0 0 {tramp} {1.8*main})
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

* STATIC RISING TRIP
* A slow ramp from just below the falling trip holds the reset state until the rise.
alterparam main = 0
let from = fall_v - 5m
let to = fall_v + 85m
alterparam sweep_from = $&from
alterparam sweep_to = $&to
reset
tran 1u 1.75m 0 1u
wrdata rise.txt v(cmp) v(vdd)
destroy all
alterparam main = 1
alterparam sweep_from = 0
alterparam sweep_to = 0
reset

* RAMP
* Steps stay under 0.1 us: a longer step let the solver flip the timer's clear latch
* in one step at an edge of GOOD.
tran 50n $&tstop 0 0.1u
wrdata tran.txt v(vdd) v(rst_n)
.endc

.end
