* Trim search at 27 C and 1.600 V, as the trim controller runs it, for decks that include it in
* place of a control section. VSWEEP alone drives the supply. The code found is left in the
* vector code and on the level sources of the pins, and TEST is left high.
.control

* FEED
* The supply is forced as a tester forces it, sensed at the pin, so RSUP drops to 1 mOhm. Through
* 10 ohm the current that the comparator draws near balance gives two operating points over a
* few tens of uV of the source, and a slow ramp crosses anywhere between them.
alter rsup = 1e-3

* SEARCH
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
.endc
