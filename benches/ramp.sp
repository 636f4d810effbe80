Wadrail ramp: power-up from 0 V to the supply in tramp, middle trim code
.include $ROOT/spice/wadrail.spice

.param b4=1 b3=0 b2=0 b1=0 b0=0 test=0
.csparam tstop={tramp+400u}

VSUP SUPB 0 dc 0 PWL(0 0 {tramp} {vdd*main})
.include $ROOT/benches/harness.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cmp) v(vdd) v(rst_n)

.endc

* STATIC FALLING TRIP
.include $ROOT/benches/fall_trip.spice

* STATIC RISING TRIP, ON A RAMP OF 53 MV/MS
.control
let rise_time = 1.7m
.endc
.include $ROOT/benches/rise_trip.spice

.control
* RAMP
* Steps stay under 0.1 us: a longer step let the solver flip the timer's clear latch
* in one step at an edge of GOOD.
tran 50n $&tstop 0 0.1u
wrdata tran.txt v(vdd) v(rst_n)
.endc

.end
