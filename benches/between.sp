Wadrail between: power-up in tramp to a level between the falling and the rising trip
.include $ROOT/spice/wadrail.spice

.param b4=1 b3=0 b2=0 b1=0 b0=0 test=1
.param tramp=10u hold=400u
.csparam ramp_time={tramp}
.csparam hold={hold}

* SUPPLY
* VSWEEP drives the trim search and the trip searches; VSUP then drives the power-ups, which
* replace this still waveform.
VSUP SUPB 0 dc 0 PWL(0 0 1 0)
.include $ROOT/benches/harness.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cmp) v(vdd) v(sup) v(rst_n)
.endc
.include $ROOT/benches/trim_search.spice

* TRIMMED FALLING TRIP AT THE CORNER TEMPERATURE
.control
let fall_guess = 1.5985
set fall_name = fall_v
.endc
.include $ROOT/benches/fall_trip.spice

* TRIMMED RISING TRIP, ON A RAMP OF 20 MV/MS
* Both levels must lie below it, or the case tests nothing; measure.py reads it from rise.txt.
.control
let rise_rate = 20
.endc
.include $ROOT/benches/rise_trip.spice

* POWER-UPS
* From 0 V in tramp to 1.62 V, the bottom of the supplied domain, and to the falling trip plus
* 35 mV, each held for hold. The trimmed part runs in normal use: TEST low, the supply through the
* harness's 10 ohm, and VSWEEP silent. Steps stay under 1 us.
.control
alter vltest dc = 0
alter rsup = 10
alter vsweep dc = 0
alter @vsweep[pwl] = [ 0 0 1 0 ]
let end_t = ramp_time + hold
echo "end_t $&end_t" > timing.txt
let level = 1.62
echo "level0 $&level" >> timing.txt
alter @vsup[pwl] = [ 0 0 $&ramp_time $&level ]
tran 50n $&end_t 0 1u
wrdata tran0.txt v(vdd) v(rst_n)
destroy all
let level = fall_v + 35m
echo "level1 $&level" >> timing.txt
alter @vsup[pwl] = [ 0 0 $&ramp_time $&level ]
tran 50n $&end_t 0 1u
wrdata tran1.txt v(vdd) v(rst_n)
destroy all
rusage
.endc

.end
