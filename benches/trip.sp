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

* FEED
* The supply is forced as a tester forces it, sensed at the pin, so RSUP drops to 1 mOhm. Through
* 10 ohm the current that the comparator draws near balance gives two operating points over a
* few tens of uV of the source, and a slow ramp crosses anywhere between them.
alter rsup = 1e-3

* TRIM SEARCH AT 27 C AND 1.600 V
* Each step keeps its bit when CMP is high, as the trim controller does. Each point is its own
* operating point, at 27 C through dc temp. The pins are set with alter on the level sources,
* which needs no reset, and the last pass, of weight 0, leaves them at the code found.
alter vsweep dc = 1.6
alter vltest dc = 1
let code = 0
foreach weight 16 8 4 2 1 0
  let pins = code + $weight
  let bit = floor(pins/16)
  alter vl4 dc = $&bit
  let bit = floor(pins/8) - 2*floor(pins/16)
  alter vl3 dc = $&bit
  let bit = floor(pins/4) - 2*floor(pins/8)
  alter vl2 dc = $&bit
  let bit = floor(pins/2) - 2*floor(pins/4)
  alter vl1 dc = $&bit
  let bit = pins - 2*floor(pins/2)
  alter vl0 dc = $&bit
  if $weight gt 0
    dc temp 27 27 1
    if v(cmp) > 0.5*v(vdd)
      let code = pins
    end
    destroy all
  end
end
print code

* TRIMMED FALLING TRIP AT THE CORNER TEMPERATURE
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
