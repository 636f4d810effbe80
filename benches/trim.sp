Wadrail trim: falling trip at every code, each held between two operating points 10 uV apart at 27 C
.include $ROOT/spice/wadrail.spice

.param b4=0 b3=0 b2=0 b1=0 b0=0 test=1

VSUP SUPB 0 dc 1.6
.include $ROOT/benches/harness.spice

.control
set num_threads=1
shell rm -f trips.txt

* SEARCH
* Supplies are kept in uV above 1.5 V, and tap voltages in uV from 0.9 V, because a substituted
* value carries six digits. Each operating point is solved afresh, so a code is set with alter
* on the level sources, with no reset. TEST high holds the hysteresis switch open.
* Code 0 is bisected from 1.5 V to 1.7 V.
* Each later code is first tried 5 uV above the last trip plus the last step (3 mV for code 1).
* That point's tap and VDD give the divider's ratio at the new code, and with it the supply at
* which the tap reaches the level that it had at the last trip: the comparator's threshold moves
* only with the supply's few mV. The supply's drop to VDD, taken from the last trip's lowest
* point with CMP high, is added, because the comparator's output stage draws more current near
* balance. Each next point lies 10 uV from the nearer side already known when the prediction
* lies within 10 uV of it, and 5 uV from the prediction otherwise. A code not held within twelve
* operating points is bisected between the sides known, or 1.5 V and 1.7 V.
* Every code ends when a point with CMP low and one with CMP high lie at most 10 uV apart.
let previous = -1
let last_step = 3000
let level = 0.9
let drop = 0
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

  * below: the highest point with CMP low; over: the lowest with CMP high
  let predicted = 0
  let below = 0
  let over = 200000
  let point = 100000
  if previous >= 0
    let predicted = 1
    let below = -1e9
    let over = 1e9
    let aim = previous + last_step
    let point = aim + 5
  end
  let moves = 0
  * The loop ends on its condition: a continue inside an if here also left the loop over codes.
  while over - below > 10
    set at = "$&point"
    alter VSUP dc = 1.5+$at*1e-6
    op
    let state = v(cmp) gt 0.5*v(vdd)
    set state = "$&state"
    let tap = (v(xdut.tap) - 0.9)*1e6
    set tap = "$&tap"
    let vdd = (v(vdd) - 1.5)*1e6
    set vdd = "$&vdd"
    destroy all
    let moves = moves + 1
    if $state eq 1
      let over = $at
      set tap_high = $tap
      set vdd_high = $vdd
      set point_high = $at
    else
      let below = $at
    end
    if predicted eq 1
      if moves eq 1
        * the supply that puts the tap at the last trip's level, from this code's ratio
        let ratio = (0.9 + $tap*1e-6)/(1.5 + $vdd*1e-6)
        let aim = floor((level/ratio + drop - 1.5)*1e6 + 0.5)
      end
      if moves ge 12
        let predicted = 0
        if below lt 0
          let below = 0
        end
        if over gt 200000
          let over = 200000
        end
      end
    end
    if predicted eq 0
      let point = floor((below + over)/2)
    else
      * next: 10 uV from the nearer known side when the aim lies within 10 uV of it,
      * else 5 uV from the aim, on the side that the last point did not hold
      if aim le below + 10
        let point = below + 10
      else
        if aim ge over - 10
          let point = over - 10
        else
          if $state eq 1
            let point = aim - 5
          else
            let point = aim + 5
          end
        end
      end
    end
  end
  let low = below
  let high = over
  if previous >= 0
    let last_step = (low + high)*0.5 - previous
  end
  let previous = (low + high)*0.5
  let trip = 1.5 + previous*1e-6
  * The tap's level at this trip, and the supply's drop to VDD, from the lowest point with CMP
  * high: that drop depends on the comparator's state.
  let ratio = (0.9 + $tap_high*1e-6)/(1.5 + $vdd_high*1e-6)
  let level = 0.9 + $tap_high*1e-6 - ratio*($point_high - previous)*1e-6
  let drop = ($point_high - $vdd_high)*1e-6
  echo "$code $&trip" >> trips.txt
end
.endc

.end
