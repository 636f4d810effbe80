Wadrail trim: falling trip at every code, each by bisection to 10 uV at 27 C
.include $ROOT/spice/wadrail.spice

.param b4=0 b3=0 b2=0 b1=0 b0=0 test=1

VSUP SUPB 0 dc 1.6
.include $ROOT/benches/harness.spice

.control
set num_threads=1
shell rm -f trips.txt

* BISECTION A CODE
* The bounds are kept in uV above 1.5 V, because a substituted value carries six digits.
* Each code after the first is searched from 2.5 mV to 3.5 mV above the last trip, in 7 steps
* of an operating point instead of 15. A trip that ends on an edge of that window lies outside
* it, and the code is searched again over the whole range.
let previous = -1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit = floor($code/16)
  alterparam b4 = $&bit
  let bit = floor($code/8) - 2*floor($code/16)
  alterparam b3 = $&bit
  let bit = floor($code/4) - 2*floor($code/8)
  alterparam b2 = $&bit
  let bit = floor($code/2) - 2*floor($code/4)
  alterparam b1 = $&bit
  let bit = $code - 2*floor($code/2)
  alterparam b0 = $&bit
  reset
  set window = 1
  if previous < 0
    set window = 0
  end
  repeat 2
    if $window eq 1
      let edge = previous + 2500
      set low = "$&edge"
      let edge = previous + 3500
      set high = "$&edge"
      let steps = 7
    else
      set low = 0
      set high = 200000
      let steps = 15
    end
    set from = $low
    set to = $high
    let step = 0
    while step < steps
      let step = step + 1
      let middle = floor(($low + $high)/2)
      set middle = "$&middle"
      alter VSUP dc = 1.5+$middle*1e-6
      op
      if v(cmp) > 0.5*v(vdd)
        set high = $middle
      else
        set low = $middle
      end
      destroy all
    end
    set found = 1
    if $window eq 1
      if $low eq $from
        set found = 0
      end
      if $high eq $to
        set found = 0
      end
    end
    if $found eq 1
      break
    end
    set window = 0
  end
  let previous = ($low + $high)*0.5
  let trip = 1.5 + previous*1e-6
  echo "$code $&trip" >> trips.txt
end
.endc

.end
