Wadrail cycle: power-up, brown-out, sags to 1.0 V and 0.5 V, power-down and power-up again
.include $ROOT/spice/wadrail.spice

.param b4=1 b3=0 b2=0 b1=0 b0=0 test=0
.param main=1 brownout_t=500u sag1_t=1000u sag2_t=1500u sag_hold=100u down_t=2000u up2_t=3100u end_t=3500u
.csparam brownout_t={brownout_t}
.csparam sag1_t={sag1_t}
.csparam sag2_t={sag2_t}
.csparam sag_hold={sag_hold}
.csparam down_t={down_t}
.csparam up2_t={up2_t}
.csparam end_t={end_t}

* SUPPLY PROGRAMME
* Up to 1.8 V, then the corner supply; from brownout_t the supply holds 1.50 V until
* reset has asserted once, and returns to 1.8 V at once.
VPROG PROG 0 dc 0 PWL(0 0 10u 1.8 400u 1.8 410u {vdd} {brownout_t} {vdd} {brownout_t+1u} 1.8
+ {sag1_t} 1.8 {sag1_t+0.1u} 1.0 {sag1_t+sag_hold} 1.0 {sag1_t+sag_hold+0.1u} 1.8
+ {sag2_t} 1.8 {sag2_t+0.1u} 0.5 {sag2_t+sag_hold} 0.5 {sag2_t+sag_hold+0.1u} 1.8
+ {down_t} 1.8 {down_t+1m} 0 {up2_t} 0 {up2_t+10u} 1.8)

* Brown-out latch: charges once RST_N has asserted inside the brown-out window, and holds.
* The window is a source rather than the time variable, which a DC sweep does not hold at zero.
VWINDOW WINDOW 0 dc 0 PWL(0 0 {brownout_t} 0 {brownout_t+1n} 1 {sag1_t} 1 {sag1_t+1n} 0)
BSEEN 0 SEEN I=((v(WINDOW) > 0.5) && (v(RST_N) < 0.1*v(VDD))) ? 10u*(1-v(SEEN)) : 0
CSEEN SEEN 0 10p
RSEEN SEEN 0 10G

BTARGET TARGET 0 V=((v(WINDOW) > 0.5) && (v(SEEN) < 0.5)) ? 1.5 : v(PROG)
RPROG TARGET SMOOTH 1k
CPROG SMOOTH 0 30p
BSUP SUPB 0 V={main}*v(SMOOTH)
.include $ROOT/benches/harness.spice

* STEP CONTROL
* Steps stay under 0.1 us in a window after every supply event and through the ramp down, where
* GOOD switches: a longer step there let the solver flip the timer's clear latch in one step at
* an edge of GOOD. BSTEP's 1 MHz sine, switched on inside the windows only, holds the steps there
* through its own truncation error; elsewhere they stay under 1 us.
VFINE FINE 0 dc 0 PWL(0 1 60u 1 60.01u 0 400u 0 400.01u 1 430u 1 430.01u 0
+ {brownout_t} 0 {brownout_t+0.01u} 1 {brownout_t+60u} 1 {brownout_t+60.01u} 0
+ {sag1_t} 0 {sag1_t+0.01u} 1 {sag1_t+40u} 1 {sag1_t+40.01u} 0
+ {sag1_t+sag_hold} 0 {sag1_t+sag_hold+0.01u} 1 {sag1_t+sag_hold+40u} 1 {sag1_t+sag_hold+40.01u} 0
+ {sag2_t} 0 {sag2_t+0.01u} 1 {sag2_t+40u} 1 {sag2_t+40.01u} 0
+ {sag2_t+sag_hold} 0 {sag2_t+sag_hold+0.01u} 1 {sag2_t+sag_hold+40u} 1 {sag2_t+sag_hold+40.01u} 0
+ {down_t+70u} 0 {down_t+70.01u} 1 {down_t+480u} 1 {down_t+480.01u} 0
+ {up2_t} 0 {up2_t+0.01u} 1 {up2_t+60u} 1 {up2_t+60.01u} 0)
BSTEP STEP 0 V={main}*v(FINE)*sin(6.2832e6*time)
CSTEP STEP 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cmp) v(vdd) v(sup) v(rst_n)

* TRIPS AT THE MIDDLE CODE
* They place the checks of the sequence. The searches drive the supply with VSWEEP alone, so the
* programme is silenced until they end. The middle code's falling trip lies within about 15 mV
* of 1.600 V.
alterparam main = 0
reset
let fall_guess = 1.612
.endc
.include $ROOT/benches/fall_trip.spice

* RISING TRIP, ON A RAMP OF 53 MV/MS
.control
let rise_rate = 53
.endc
.include $ROOT/benches/rise_trip.spice

.control
alterparam main = 1
reset

* SEQUENCE
* Steps of at most 1 us, and under 0.1 us inside the windows of VFINE.
tran 50n $&end_t 0 1u
wrdata tran.txt v(vdd) v(rst_n)
echo "brownout_t $&brownout_t" > timing.txt
echo "sag1_t $&sag1_t" >> timing.txt
echo "sag2_t $&sag2_t" >> timing.txt
echo "sag_hold $&sag_hold" >> timing.txt
echo "down_t $&down_t" >> timing.txt
echo "up2_t $&up2_t" >> timing.txt
echo "end_t $&end_t" >> timing.txt
.endc

.end
