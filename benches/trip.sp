Wadrail trip: trim search at 27 C and 1.600 V, then supply sweeps at the corner temperature
.include $ROOT/spice/wadrail.spice

.param b4=1 b3=0 b2=0 b1=0 b0=0 test=1

VSUP SUPB 0 dc 1.6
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
if v(cmp)[0] < 0.8
  set k4 = 0
  alterparam b4 = 0
end
alterparam b3 = 1
reset
dc temp 27 27 1
set k3 = 1
if v(cmp)[0] < 0.8
  set k3 = 0
  alterparam b3 = 0
end
alterparam b2 = 1
reset
dc temp 27 27 1
set k2 = 1
if v(cmp)[0] < 0.8
  set k2 = 0
  alterparam b2 = 0
end
alterparam b1 = 1
reset
dc temp 27 27 1
set k1 = 1
if v(cmp)[0] < 0.8
  set k1 = 0
  alterparam b1 = 0
end
alterparam b0 = 1
reset
dc temp 27 27 1
set k0 = 1
if v(cmp)[0] < 0.8
  set k0 = 0
  alterparam b0 = 0
end
let code = 16*$k4 + 8*$k3 + 4*$k2 + 2*$k1 + $k0
print code

* TRIMMED TRIPS AT THE CORNER TEMPERATURE
alterparam test = 0
reset
dc VSUP 1.80 1.45 -0.1m
wrdata fall.txt v(cmp) v(vdd)
dc VSUP 1.45 1.80 0.1m
wrdata rise.txt v(cmp) v(vdd)

* UNTRIMMED TRIP, MIDDLE CODE AT 27 C
alterparam b4 = 1
alterparam b3 = 0
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
alterparam test = 1
reset
dc VSUP 1.80 1.45 -0.1m temp 27 27 1
wrdata untrimmed.txt v(cmp) v(vdd)
.endc

.end
