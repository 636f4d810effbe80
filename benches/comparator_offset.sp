Wadrail comparator input offset: TAP swept through VREF with an ideal bias current

* SUPPLY, REFERENCE AND BIAS
VSUP VDD 0 {vdd}
VREF VREF 0 {vref}
VTAP TAP VREF dc 0
IBIAS VDD IBN 40n

XDUT TAP VREF IBN VDD GOOD CMP VDD 0 wadrail_comparator

* NEXT-STAGE LOADS
CGOOD GOOD 0 12f
CCMP CMP 0 50f

.control
set num_threads=1
save v(cmp) v(vdd)

* COARSE SWEEP
dc vtap -25m 25m 0.5m
let half = v(cmp) - 0.5*v(vdd)
meas dc coarse when half=0 cross=1
let low = coarse - 0.6m
let high = coarse + 0.6m

* FINE SWEEP
dc vtap $&low $&high 5u
let half = v(cmp) - 0.5*v(vdd)
meas dc trip when half=0 cross=1
let offset_mv = trip*1e3
print offset_mv
.endc
.end
