Wadrail dip: released monitor, 1 us dip from 1.8 V to 1.45 V with 100 ns edges
.include $ROOT/spice/wadrail.spice

.param b4=1 b3=0 b2=0 b1=0 b0=0 test=0
.csparam dip_t=450u
.csparam end_t=500u

VSUP SUPB 0 dc 0 PWL(0 0 10u 1.8 450u 1.8 450.1u 1.45 451.1u 1.45 451.2u 1.8)
.include $ROOT/benches/harness.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(rst_n)
* Steps stay under 0.1 us: a longer step let the solver flip the timer's clear latch
* in one step at an edge of GOOD.
tran 20n 500u 0 0.1u
wrdata tran.txt v(vdd) v(rst_n)
echo "dip_t $&dip_t" > timing.txt
echo "end_t $&end_t" >> timing.txt
.endc

.end
