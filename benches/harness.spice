* Shared testbench harness: the deck drives SUPB and defines b4 to b0 and test.

* SUPPLY AND REFERENCE
* VSWEEP adds the trip searches to the deck's own supply. It is zero until a search sets its DC
* value (operating points) or its waveform (transients, during which the deck's own supply must
* hold 0 V).
VSWEEP SUP SUPB dc 0 PWL(0 0 1 0)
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

* STEP CONTROL NEAR THE COMPARATOR'S EDGE
* Near balance the comparator's output node falls or rises slowly and then switches in under a
* microsecond, and with long time steps the solver can step over that edge, which moves a trip
* read on a ramp by up to the ramp's travel in one step. BNEAR passes the sine VNEAR while that
* node lies between 0.1 and 0.75 of VDD, and the truncation error of CNEAR then holds the steps
* near a thirtieth of the sine's period. VNEAR is silent until a trip search sets its amplitude
* and frequency.
VNEAR NEAR 0 SIN(0 0 10k)
BNEAR NEAR_STEP 0 V=v(NEAR)*((v(xdut.xcmp.out) < 0.75*v(VDD)) && (v(xdut.xcmp.out) > 0.1*v(VDD)) ? 1 : 0)
CNEAR NEAR_STEP 0 1p

* MONITOR AND ITS LOADS
XDUT VDD 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TEST RST_N CMP wadrail
CRST RST_N 0 1p
CCMP CMP 0 50f
