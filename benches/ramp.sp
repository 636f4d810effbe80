Wadrail ramp: power-up from 0 V to the supply in tramp, middle trim code
.include $ROOT/spice/wadrail.spice

.param b4=1 b3=0 b2=0 b1=0 b0=0 test=0
.csparam ramp_time={tramp}
.csparam supply={vdd}

* SUPPLY
* The first transient climbs through the static rising trip at 53 mV/ms, after a power-up to
* 1.55 V in 20 us. The power-up under test then replaces this waveform.
VSUP SUPB 0 dc 0 PWL(0 0 20u 1.55 3.8m 1.75)
.include $ROOT/benches/harness.spice

* STEP CONTROL
* The climb stops on CMP high, but only after 0.5 ms, because CMP can pulse while the bias starts.
BSTOP STOP 0 V=(time > 0.5m) ? v(CMP) : 0
* VSTEP holds the steps near 1 us, through its own truncation error, from 80 mV below the rising
* trip to the end. The comparator and the Schmitt trigger are bistable there, and with 20 us steps
* the solver switched both early and released reset 18 us early. A train of breakpoints would cost
* more, because the solver restarts from a tenth of the step after each one. The supply has one
* breakpoint where VSTEP starts: a step of two of its periods would otherwise see no change.
VSTEP STEP 0 SIN(0 1 100k 1) $ still until the deck sets its delay
CSTEP STEP 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cmp) v(vdd) v(sup) v(rst_n) v(stop)

* STATIC RISING TRIP
stop when v(stop) > 1.3
tran 10u 3.8m 0.5m 20u
delete all
wrdata rise.txt v(cmp) v(vdd) v(sup)
meas tran rise_v find v(vdd) when v(cmp)=0.8 rise=last
set rise_v = "$&rise_v"
destroy all

* POWER-UP
* It ends 210 us after the rising trip, so a later release finds no edge and fails the run.
let trip_t = ramp_time*$rise_v/supply
let tstop = trip_t + 210u
let fine_v = $rise_v - 0.08
let fine_t = ramp_time*fine_v/supply
alter @vsup[pwl] = [ 0 0 $&fine_t $&fine_v $&ramp_time $&supply ]
alter @vstep[sin] = [ 0 1 100k $&fine_t ]
tran 50n $&tstop 0 20u
wrdata tran.txt v(vdd) v(rst_n) v(cmp)

* RUN TIME, FOR THE LOG
rusage
.endc

.end
