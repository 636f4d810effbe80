Wadrail trip: trim search at 27 C and 1.600 V, then the trimmed trips at the corner temperature
.include $ROOT/spice/wadrail.spice

.param b4=1 b3=0 b2=0 b1=0 b0=0 test=1

VSUP SUPB 0 dc {1.6*main}
.include $ROOT/benches/harness.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cmp) v(vdd)

* TRIM SEARCH
* Each step keeps its bit when CMP is high, as the trim controller does; dc temp runs the point at 27 C.
alterparam test = 1
alterparam b4 = 1
reset
dc temp 27 27 1
set k4 = 1
if v(cmp) < 0.8
  set k4 = 0
  alterparam b4 = 0
end
alterparam b3 = 1
reset
dc temp 27 27 1
set k3 = 1
if v(cmp) < 0.8
  set k3 = 0
  alterparam b3 = 0
end
alterparam b2 = 1
reset
dc temp 27 27 1
set k2 = 1
if v(cmp) < 0.8
  set k2 = 0
  alterparam b2 = 0
end
alterparam b1 = 1
reset
dc temp 27 27 1
set k1 = 1
if v(cmp) < 0.8
  set k1 = 0
  alterparam b1 = 0
end
alterparam b0 = 1
reset
dc temp 27 27 1
set k0 = 1
if v(cmp) < 0.8
  set k0 = 0
  alterparam b0 = 0
end
let code = 16*$k4 + 8*$k3 + 4*$k2 + 2*$k1 + $k0
print code

* UNTRIMMED WINDOW
* The code found puts the trip at 27 C just under 1.600 V, and the codes lie about 3 mV apart,
* so the middle code's trip is looked for within 8 mV of 1.600 V + (15.5 - code) * 3 mV.
let centre = 150000 + (15.5 - code)*3000
let edge = floor(centre - 8000)
set untrimmed_from = "$&edge"
let edge = floor(centre + 8000)
set untrimmed_to = "$&edge"

* TRIMMED FALLING TRIP AT THE CORNER TEMPERATURE
* The shared searches set the supply with VSWEEP alone. The window holds 1.575 V to 1.625 V,
* 10 mV beyond the row's limits on both sides, in 13 steps (6.1 uV).
alterparam main = 0
set fall_from = 125000
set fall_to = 175000
set fall_steps = 13
set fall_name = static_v
.endc
.include $ROOT/benches/fall_trip.spice

* FALLING TRIP IN NORMAL USE
* The operating points above hold TEST high, which opens the hysteresis switch. In normal use
* the monitor falls from its released state with TEST low, so that trip is checked too: from
* 1.70 V, above any rising trip that the rows accept, the supply falls to 2 mV below fall_v and
* holds there for 330 us, in which CMP must fall. If it does not, the supply ramps on at
* 20 mV/ms to 1.45 V, and the falling trip is where CMP falls on that ramp.
.control
alterparam main = 0
alterparam test = 0
reset
let check = fall_v - 2m
alter @vsweep[pwl] = [ 0 1.70 20u 1.70 70u $&check 400u $&check 8.75m 1.45 ]
stop when v(cmp) < 0.2
tran 2u 8.8m 0 2u
delete all
wrdata fall.txt v(cmp) v(vdd)
let half = v(cmp) - 0.5*v(vdd)
meas tran fall_at when half=0 fall=last
meas tran fall_level find v(vdd) at=fall_at
set fall_at = "$&fall_at"
set fall_level = "$&fall_level"
destroy all
if $fall_at gt 400e-6
  let fall_v = $fall_level
  echo "normal use: CMP held high at fall_v - 2 mV; falling trip on the ramp $fall_level"
end
echo "fall_v $&fall_v" >> static.txt
.endc

* TRIMMED RISING TRIP, ON A RAMP OF 20 MV/MS
.control
let rise_rate = 20
.endc
.include $ROOT/benches/rise_trip.spice

.control
* UNTRIMMED FALLING TRIP, MIDDLE CODE AT 27 C
* In 11 steps (7.8 uV) over the window found above, each point at 27 C.
alterparam b4 = 1
alterparam b3 = 0
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
set fall_from = $untrimmed_from
set fall_to = $untrimmed_to
set fall_steps = 11
set fall_source = VSUP
set fall_at27 = 1
set fall_name = untrimmed_v
.endc
.include $ROOT/benches/fall_trip.spice

.end
