* Wadrail bias: weak-inversion beta multiplier with start-up and BIAS_OK flag

.subckt wadrail_bias VDD VSS IBN_CMP IBN_TMR IBP_TMR BIAS_OK LOOP_OUT LOOP_IN

* NMOS PAIR, K = 8
XM1   VGN  VGN  VSS  VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 23, unit diode, weak inversion for the ln(K) law
XM2A  ND   VGN  NR   VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 25, unit 1 of K = 8
XM2B  ND   VGN  NR   VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 2 of K
XM2C  ND   VGN  NR   VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 3 of K
XM2D  ND   VGN  NR   VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 4 of K
XM2E  ND   VGN  NR   VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 5 of K
XM2F  ND   VGN  NR   VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 6 of K
XM2G  ND   VGN  NR   VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 7 of K
XM2H  ND   VGN  NR   VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 8 of K
* The cascode shares the pair's gate, so it needs no bias branch; it is 480 times the unit's W/L to hold ND near 0.1 V.
XMC   LOOP_OUT VGN ND VSS sky130_fd_pr__nfet_01v8 W=60 L=0.5 nf=6 ad=5.8 as=7.73 pd=42.32 ps=56.43 $ gm/ID 27, holds the pair's VDS against the supply
XR1   NR   NR1  VSS sky130_fd_pr__res_high_po w=0.35 l=1690 $ R of n UT ln(K)/I for 20 nA, length set in ngspice
XR2   NR1  VSS  VSS sky130_fd_pr__res_high_po w=0.35 l=1690 $ second half of R

* PMOS MIRROR, 10 NA UNITS
XM3A  LOOP_OUT LOOP_OUT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 17, diode unit, long L for gm/gds near 2000
XM3B  LOOP_OUT LOOP_OUT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
XM4A  VGN  LOOP_IN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 17, feeds XM1
XM4B  VGN  LOOP_IN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feeds XM1

* OUTPUTS
XO1A  IBN_CMP LOOP_OUT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 17, 40 nA to the comparator in four units
XO1B  IBN_CMP LOOP_OUT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ comparator unit
XO1C  IBN_CMP LOOP_OUT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ comparator unit
XO1D  IBN_CMP LOOP_OUT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ comparator unit
XO2A  IBN_TMR LOOP_OUT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 17, 20 nA to the timer in two units
XO2B  IBN_TMR LOOP_OUT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ timer unit
* The charge copy drives C_T in the timer, through IBP_TMR. Three strings of three units give
* the unit's W/L, so 10 nA, with nine times its area for matching.
XC1A  IBP_TMR LOOP_OUT NC12 VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 17, charge copy, string 1
XC1B  NC12 LOOP_OUT NC13 VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1C  NC13 LOOP_OUT VDD  VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2A  IBP_TMR LOOP_OUT NC22 VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ string 2
XC2B  NC22 LOOP_OUT NC23 VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2C  NC23 LOOP_OUT VDD  VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC3A  IBP_TMR LOOP_OUT NC32 VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ string 3
XC3B  NC32 LOOP_OUT NC33 VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC3C  NC33 LOOP_OUT VDD  VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FLAG COPY
XF1A  OKC  LOOP_OUT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 17, 60 nA copy in six units
XF1B  OKC  LOOP_OUT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ flag unit
XF1C  OKC  LOOP_OUT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ flag unit
XF1D  OKC  LOOP_OUT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ flag unit
XF1E  OKC  LOOP_OUT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ flag unit
XF1F  OKC  LOOP_OUT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ flag unit
* Grounded-gate PMOS stack: the copy reaches OKA only with about |Vtp| + 0.3 V of supply, so the flag drops near 1.05 V at ff_hot even though the reference still runs there.
XFG   OKG  VSS  OKC  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gm/ID 3, headroom gate, upper, in triode
XFH   OKH  VSS  OKG  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ headroom gate, middle
XFJ   OKA  VSS  OKH  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gm/ID 8, headroom gate, lower
XRK1  OKA  OK1  VSS sky130_fd_pr__res_high_po w=0.35 l=4850 $ 19 MOhm in four units puts the 60 nA copy near 1.15 V
XRK2  OK1  OK2  VSS sky130_fd_pr__res_high_po w=0.35 l=4850
XRK3  OK2  OK3  VSS sky130_fd_pr__res_high_po w=0.35 l=4850
XRK4  OK3  VSS  VSS sky130_fd_pr__res_high_po w=0.35 l=4850
XCK   OKA  VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ with the resistor's own capacitance, a few us of flag delay

* LOW-SUPPLY FLAG
* Below about 1.1 V at ss_cold no PMOS can pull OKB up, so the inverter pair above leaves
* BIAS_OK high after the reference has stopped. XN5 and the resistor form a second inverter
* on OKA that needs no PMOS: once OKA falls, the resistor pulls OKN to VDD and XI2M holds
* BIAS_OK low at any supply above Vtn. A longer resistor would be slower, because its own
* capacitance grows with its length. XCN makes OKN follow a fast supply return.
XN5   OKN  OKA  VSS  VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch, holds OKN near VSS through 8 MOhm with OKA at 0.57 V or more at ss_cold
XRN1  VDD  ON1  VSS sky130_fd_pr__res_high_po w=0.35 l=1617 $ 8 MOhm in five units, short for a fast OKN rise
XRN2  ON1  ON2  VSS sky130_fd_pr__res_high_po w=0.35 l=1617
XRN3  ON2  ON3  VSS sky130_fd_pr__res_high_po w=0.35 l=1617
XRN4  ON3  ON4  VSS sky130_fd_pr__res_high_po w=0.35 l=1617
XRN5  ON4  OKN  VSS sky130_fd_pr__res_high_po w=0.35 l=1617
XCN   VDD  OKN  sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ couples OKN to a fast supply return

* FLAG INVERTERS
XI1P  OKB  OKA  NI1  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, limits crowbar with OKA near 1 V
XI1Q  NI1  OKA  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second half of the weak pull-up
XI1N  OKB  OKA  VSS  VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide input, threshold near 0.45 V
* OKB is coupled to VDD so that it follows fast supply edges that its weak pull-up cannot.
XCB   VDD  OKB  sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ OKB follows supply edges
XI2Q  NQ   OKN  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic, opens the pull-up while OKN is high
XI2P  BIAS_OK OKB NQ VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow rise, so that BIAS_OK does not follow a supply step
XI2N  BIAS_OK OKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ strong pull-down
XCO   BIAS_OK VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ holds BIAS_OK low through a fast supply return
XI2M  BIAS_OK OKN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls BIAS_OK low once the reference stops, at any supply above Vtn

* START-UP
* The kick feeds the diode XM1 while BIAS_OK is low; the resistor limits how far it can push the pair, so the kick cannot flood the flag.
XS1   NS   BIAS_OK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kick, upper, off once BIAS_OK is high
XS2   VGN  BIAS_OK NS  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kick, lower

.ends wadrail_bias
