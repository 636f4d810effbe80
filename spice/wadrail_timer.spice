* Wadrail timer: C_T charged from the bias block, current-starved discharge, clear NMOS, CMOS Schmitt trigger

.subckt wadrail_timer GOOD BIAS_OK IBN_TMR IBP_TMR DLY VDD VSS

* TIMING CAPACITOR
* IBP_TMR is the C_T node. The bias block's charge copy drives it directly, so only that copy and
* the reference's own diode stand between the reference current and C_T. The charge current flows
* at all times: the clear NMOS takes it while reset is held, and I_dis overrides it on a brown-out.
XCT   IBP_TMR VSS sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ 0.90 pF at tt, 1.01 pF at ss_cold, 0.79 pF at ff_hot
* The MOS capacitor adds about 0.3 pC at the upper threshold at every corner, because Vtn is high
* where the MIM density and the threshold are high, so it dilutes their corner spread.
XCM   VSS  IBP_TMR VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ inversion capacitor, 80 um2
XCLR  IBP_TMR CLR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unstarved, empties C_T in about 20 ns at 1.8 V
* Once released, C_T is held at VDD while GOOD and BIAS_OK are high. Left to the charge copy,
* C_T sits above VDD after a fast supply fall, and the channels of the charge strings then couple
* the bias block's mirror gate to C_T, so that gate lags the supply and every copy of the reference
* starves for microseconds.
XHG   IBP_TMR GOODB NH1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hold switch, wide enough that C_T follows a 100 ns fall; opens as GOOD falls
XHD   NH1  SO      NH2 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ closed while DLY is high
XHC   NH2  CLR     VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ closed while CLR is low, so never against XCLR

* DISCHARGE SINK
* Fifteen unit copies of XMNB give I_dis of 300 nA, 30 times I_chg, because the MOS capacitor
* adds about a third to the charge that a brown-out must remove. NDIS idles at 0 V, so closing XSD
* kicks IBN_TMR up through the gate-drain capacitance of the units and I_dis runs high for the
* first microsecond.
XMNB  IBN_TMR IBN_TMR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 22, diode for the 20 nA from the bias block
XMD1  NDIS IBN_TMR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy of XMNB
XMD2  NDIS IBN_TMR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3  NDIS IBN_TMR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4  NDIS IBN_TMR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD5  NDIS IBN_TMR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD6  NDIS IBN_TMR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD7  NDIS IBN_TMR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD8  NDIS IBN_TMR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD9  NDIS IBN_TMR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD10 NDIS IBN_TMR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD11 NDIS IBN_TMR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD12 NDIS IBN_TMR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD13 NDIS IBN_TMR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD14 NDIS IBN_TMR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD15 NDIS IBN_TMR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD   IBP_TMR GOODB NDIS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch, L of 0.5 um for low leakage at ff_hot

* SCHMITT TRIGGER
* The upper threshold is near 0.46 VDD: a short input NMOS against a feedback NMOS of 80 um in five
* units. The lower threshold is near 0.35 VDD, from the ratio of XPA and XPF.
XPA   SP   IBP_TMR VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sets the lower threshold with XPF
XPB   SO   IBP_TMR SP  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same size as XPA
XNB   SO   IBP_TMR SN  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits the crowbar once the output has switched
XNA   SN   IBP_TMR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ short, pulls SN down as soon as C_T passes Vtn
XNF1  VDD  SO   SNF1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback, weak, sets the upper threshold
XNF2  SNF1 SO   SNF2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNF3  SNF2 SO   SNF3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNF4  SNF3 SO   SNF4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNF5  SNF4 SO   SN   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPF   VSS  SO   SP   VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback

* OUTPUT AND SWITCH DRIVE
XIDP  DLY  SO   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic, L of 0.5 um for low leakage at ff_hot
XIDN  DLY  SO   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic
XIGP  GOODB GOOD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic
XIGN  GOODB GOOD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic

* CLEAR GATE
* CLR = NOT(BIAS_OK AND (GOOD OR DLY)), one OAI21 stage.
XOBP  CLR  BIAS_OK VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic
XOGP  CLRP GOOD    VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic
XODP  CLR  DLY     CLRP VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic
XOBN  CLR  BIAS_OK CLRN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic
XOGN  CLRN GOOD    VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic
XODN  CLRN DLY     VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic

.ends wadrail_timer
