Wadrail idd: supply current of the released monitor at the corner supply
.include $ROOT/spice/wadrail.spice

.param b4=1 b3=0 b2=0 b1=0 b0=0 test=0
.csparam average_from=500u
.csparam average_to=600u

VSUP SUPB 0 dc 0 PWL(0 0 10u 1.8 400u 1.8 410u {vdd})
.include $ROOT/benches/harness.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(rst_n) i(vsup)
* Steps stay under 0.1 us: a longer step let the solver flip the timer's clear latch
* in one step at an edge of GOOD.
tran 50n 600u 0 0.1u
wrdata tran.txt v(vdd) v(rst_n) i(vsup)
echo "average_from $&average_from" > timing.txt
echo "average_to $&average_to" >> timing.txt
.endc

.end
