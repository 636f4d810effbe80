* Shared testbench harness: the deck drives SUPB and defines b4 to b0 and test.

* SUPPLY AND REFERENCE
* VSWEEP adds the trip searches to the deck's own supply. It is zero unless a search sets its
* DC value (operating points) or its ramp (transients, with main = 0 to silence the deck's supply):
* sweep_from held for 20 us, sweep_mid 50 us later, then sweep_to after sweep_time.
.param main=1 sweep_from=0 sweep_mid=0 sweep_to=0 sweep_time=1.7m
VSWEEP SUP SUPB dc 0 PWL(0 {sweep_from} 20u {sweep_from} 70u {sweep_mid} {70u+sweep_time} {sweep_to})
RSUP SUP VDD 10
CDEC VDD 0 1n
BREF REFS 0 V=min(v(VDD),{vref})
RREF REFS VREF 10k

* TRIM PINS AND TEST, FROM LOGIC ON THE SAME SUPPLY
* Each pin is its level (0 or 1) times VDD. A deck sets a level with its parameter and a reset,
* or with alter on the level source, which needs no reset.
VL4 L4 0 dc {b4}
VL3 L3 0 dc {b3}
VL2 L2 0 dc {b2}
VL1 L1 0 dc {b1}
VL0 L0 0 dc {b0}
VLTEST LTEST 0 dc {test}
BT4 T4S 0 V=v(L4)*v(VDD)
BT3 T3S 0 V=v(L3)*v(VDD)
BT2 T2S 0 V=v(L2)*v(VDD)
BT1 T1S 0 V=v(L1)*v(VDD)
BT0 T0S 0 V=v(L0)*v(VDD)
BTEST TESTS 0 V=v(LTEST)*v(VDD)
RT4 T4S TRIM4 10k
RT3 T3S TRIM3 10k
RT2 T2S TRIM2 10k
RT1 T1S TRIM1 10k
RT0 T0S TRIM0 10k
RTEST TESTS TEST 10k

* MONITOR AND ITS LOADS
XDUT VDD 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TEST RST_N CMP wadrail
CRST RST_N 0 1p
CCMP CMP 0 50f
