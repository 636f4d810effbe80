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
  set low = 0
  set high = 200000
  repeat 15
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
  let trip = 1.5 + ($low + $high)*0.5e-6
  echo "$code $&trip" >> trips.txt
end
.endc

.end
