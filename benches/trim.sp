Wadrail trim: falling trip at the VDD pin for every code, each held between two operating points 10 uV apart at 27 C
.include $ROOT/spice/wadrail.spice

.param b4=0 b3=0 b2=0 b1=0 b0=0 test=1

VSUP SUPB 0 dc 1.6
.include $ROOT/benches/harness.spice

.control
set num_threads=1
shell rm -f trips.txt

* FEED
* The supply is forced as a tester forces it, sensed at the pin, so RSUP drops to 1 mOhm. Through
* 10 ohm the crowbar current of the comparator's output inverters near balance gives a point two
* solutions over about 40 uV of the source, CMP low and CMP high, and the solver's path picks one.
alter RSUP = 1e-3

* TAP RATIOS
* One operating point gives the ratio of every tap of the string. TEST high holds the hysteresis
* switch open, so the ratios do not depend on CMP, and they move by about 3e-8 over 100 mV.
* vectors made before the first point live in the constant plot, which destroy all keeps
let ratios = vector(32)
let level = 0
let tap = 0
let high = 0
alter VSUP dc = 1.6
op
foreach name 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let ratios[tap] = v(xdut.xdiv.t$name)/v(vdd)
  let tap = tap + 1
end
let level = v(vref)
destroy all
let points = 1

* SEARCH
* Supplies are kept in uV above 1.5 V, because a substituted value carries six digits. Each
* operating point is solved afresh, so a code is set with alter on the level sources, with no
* reset. A code starts at the supply that puts its tap at the level of the last code's trip
* (VREF for code 0): the comparator's threshold moves only with the supply's few mV. From there
* the search steps away from the last point, 10 uV first and twice as far each time, until it
* has points on both sides, and then bisects. A code ends when a point with CMP low and one
* with CMP high lie at most 10 uV apart. A code not held within 40 points, or whose search
* leaves 1.2 V to 1.9 V, is left out of trips.txt, so the measurement fails on it.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit = floor($code/16)
  alter VL4 dc = $&bit
  let bit = floor($code/8) - 2*floor($code/16)
  alter VL3 dc = $&bit
  let bit = floor($code/4) - 2*floor($code/8)
  alter VL2 dc = $&bit
  let bit = floor($code/2) - 2*floor($code/4)
  alter VL1 dc = $&bit
  let bit = $code - 2*floor($code/2)
  alter VL0 dc = $&bit

  let point = floor((level/ratios[$code] - 1.5)*1e6 + 0.5)
  let below = -1e9
  let over = 1e9
  let reach = 10
  let moves = 0
  while over - below gt 10 and moves lt 40 and point ge -300000 and point le 400000
    alter VSUP dc = 1.5+$&point*1e-6
    op
    let high = v(cmp) gt 0.5*v(vdd)
    destroy all
    let moves = moves + 1
    if high
      let over = point
      let point = point - reach
    else
      let below = point
      let point = point + reach
    end
    let reach = 2*reach
    if point le below or point ge over
      let point = floor((below + over)/2)
    end
  end
  let points = points + moves

  * trip to 0.5 uV, as volts with seven decimals
  let middle = (below + over)/2
  let level = ratios[$code]*(1.5 + middle*1e-6)
  let digits = 5000000 + 10*middle
  let thousands = floor(digits/1000)
  let rest = digits - 1000*thousands
  let hundreds = floor(rest/100)
  let tens = floor(rest/10) - 10*hundreds
  let ones = rest - 10*floor(rest/10)
  if over - below le 10
    echo "$code 1.$&thousands$&hundreds$&tens$&ones" >> trips.txt
  else
    echo "trim search: no trip held for code $code"
  end
end
echo "trim search: $&points operating points"
.endc

.end
