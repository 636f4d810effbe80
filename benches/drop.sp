Wadrail drop: released at 1.98 V, the supply falls in 100 ns to 1.62 V and holds there
.include $ROOT/spice/wadrail.spice

.param b4=1 b3=0 b2=0 b1=0 b0=0 test=1
.param drop_t=460u hold=100u
.csparam drop_t={drop_t}
.csparam hold={hold}

* SUPPLY
* Up to 1.8 V, released, then the top of the supplied domain; at drop_t the supply falls in
* 100 ns to its bottom, above the highest falling trip that trim allows, and holds.
VSUP SUPB 0 dc 0 PWL(0 0 10u 1.8 400u 1.8 410u 1.98 {drop_t} 1.98 {drop_t+0.1u} 1.62)
.include $ROOT/benches/harness.spice

* STEP CONTROL
* Steps stay under 0.1 us through the power-up and for 40 us after the drop, where GOOD can
* switch: a longer step there let the solver flip the timer's clear latch in one step at an edge
* of GOOD. Elsewhere they stay under 1 us.
VFINE FINE 0 dc 0 PWL(0 1 60u 1 60.01u 0 {drop_t} 0 {drop_t+0.01u} 1 {drop_t+40u} 1 {drop_t+40.01u} 0)
BSTEP STEP 0 V=v(FINE)*sin(6.2832e6*time)
CSTEP STEP 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cmp) v(vdd) v(rst_n)
.endc
.include $ROOT/benches/trim_search.spice

* SEQUENCE
* The trimmed part runs in normal use: TEST low, the supply through the harness's 10 ohm, and
* VSWEEP silent.
.control
alter vltest dc = 0
alter vsweep dc = 0
alter rsup = 10
let end_t = drop_t + hold
tran 50n $&end_t 0 1u
wrdata tran.txt v(vdd) v(rst_n)
echo "drop_t $&drop_t" > timing.txt
echo "end_t $&end_t" >> timing.txt
.endc

.end
