Wadrail trip: trim search at 27 C and 1.600 V, then the trimmed trips at the corner temperature
.include $ROOT/spice/wadrail.spice

.param b4=1 b3=0 b2=0 b1=0 b0=0 test=1

* VSWEEP alone sets the supply, for the operating points and the ramps.
VSUP SUPB 0 dc 0
.include $ROOT/benches/harness.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cmp) v(vdd) v(sup)
.endc
.include $ROOT/benches/trim_search.spice

* TRIMMED FALLING TRIP AT THE CORNER TEMPERATURE
.control
let fall_guess = 1.5985
set fall_name = fall_v
.endc
.include $ROOT/benches/fall_trip.spice

* TRIMMED RISING TRIP, ON A RAMP OF 20 MV/MS
.control
let rise_rate = 20
.endc
.include $ROOT/benches/rise_trip.spice

* UNTRIMMED FALLING TRIP, MIDDLE CODE AT 27 C
* option temp holds for the rest of the run. The codes lie about 3 mV apart, so the trimmed
* trip moved by that much a code lies within about 0.6 mV of the middle code's trip at 27 C.
* One ramp of 1.25 V/s reads it, corrected by the lag that the trimmed search found at the
* corner.
.control
option temp=27
alter vl4 dc = 1
alter vl3 dc = 0
alter vl2 dc = 0
alter vl1 dc = 0
alter vl0 dc = 0
let fall_guess = fall_v + (16 - code)*3m
set fall_name = untrimmed_v
set fall_lag = "$&correction"
.endc
.include $ROOT/benches/fall_trip.spice

.end
