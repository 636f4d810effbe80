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

* TRIMMED FALLING TRIP AT THE CORNER TEMPERATURE
* The shared searches set the supply with VSWEEP alone.
alterparam main = 0
.endc
.include $ROOT/benches/fall_trip.spice

* TRIMMED RISING TRIP, ON A RAMP OF 20 MV/MS
.control
let rise_time = 4.5m
.endc
.include $ROOT/benches/rise_trip.spice

.control
* UNTRIMMED FALLING TRIP, MIDDLE CODE AT 27 C
alterparam b4 = 1
alterparam b3 = 0
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
alterparam test = 1
reset
set low = 0
set high = 300000
repeat 16
  let middle = floor(($low + $high)/2)
  set middle = "$&middle"
  alter VSUP dc = 1.45+$middle*1e-6
  dc temp 27 27 1
  if v(cmp) > 0.5*v(vdd)
    set high = $middle
  else
    set low = $middle
  end
  destroy all
end
let untrimmed_v = 1.45 + ($low + $high)*0.5e-6
echo "untrimmed_v $&untrimmed_v" >> static.txt
.endc

.end
