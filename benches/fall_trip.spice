* Static falling trip, for decks that include it between their own control sections: the
* monitor's falling trip by bisection of operating points over VSWEEP, appended to static.txt
* as fall_v and left in the vector fall_v.
* The deck sets three variables first: fall_from and fall_to, the window in uV above 1.45 V,
* and fall_steps. A trip that ends on an edge of a window narrower than 1.45 V to 1.75 V lies
* outside it, and is searched again over that range in 16 steps (4.6 uV).
* Optional: fall_source, the source stepped (VSWEEP), fall_at27 = 1 to solve each point at
* 27 C instead of the corner temperature, and fall_name, the name written (fall_v).
* TEST high holds the hysteresis switch open. Each operating point is solved afresh from its
* own initial guess, because the sign-off's ngspice runs in HSPICE compatibility mode.
.control
* vectors from here on live in the constant plot, which destroy all keeps
destroy all
alterparam test = 1
reset
set source = VSWEEP
if $?fall_source
  set source = $fall_source
end
set at27 = 0
if $?fall_at27
  set at27 = $fall_at27
end
set name = fall_v
if $?fall_name
  set name = $fall_name
end
set low = $fall_from
set high = $fall_to
let steps = $fall_steps
set window = 1
if $fall_from eq 0
  if $fall_to eq 300000
    set window = 0
  end
end
* The passes end on their condition, because a break inside an if can leave more than its loop.
set found = 0
repeat 2
  if $found eq 0
    set from = $low
    set to = $high
    let step = 0
    while step < steps
      let step = step + 1
      let middle = floor(($low + $high)/2)
      set middle = "$&middle"
      alter $source dc = 1.45+$middle*1e-6
      if $at27 eq 1
        dc temp 27 27 1
      else
        op
      end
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
    if $found eq 0
      set window = 0
      set low = 0
      set high = 300000
      let steps = 16
    end
  end
end
let fall_v = 1.45 + ($low + $high)*0.5e-6
echo "$name $&fall_v" >> static.txt
alterparam test = 0
.endc
