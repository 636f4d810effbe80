* Static falling trip, for decks that include it between their own control sections: the
* trimmed monitor's falling trip by bisection of operating points over VSWEEP, from 1.45 V in
* steps of 1 uV, written to static.txt as fall_v and left in the vector fall_v.
* TEST high holds the hysteresis switch open. The sign-off's ngspice solves each DC point
* afresh, which would lose the state of a DC sweep. Operating points near the trip are not
* unique even so: the search starts from a reset, because one continued from another
* analysis's solution landed on a CMP-low point 3.6 mV above the trip of a slow falling ramp.
.control
alterparam test = 1
reset
set low = 0
set high = 300000
repeat 16
  let middle = floor(($low + $high)/2)
  set middle = "$&middle"
  alter VSWEEP dc = 1.45+$middle*1e-6
  op
  if v(cmp) > 0.5*v(vdd)
    set high = $middle
  else
    set low = $middle
  end
  destroy all
end
let fall_v = 1.45 + ($low + $high)*0.5e-6
echo "fall_v $&fall_v" > static.txt
alterparam test = 0
.endc
