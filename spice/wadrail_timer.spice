* Wadrail timer: current-starved C_T charge and discharge, clear NMOS, CMOS Schmitt trigger

.subckt wadrail_timer GOOD BIAS_OK IBN_TMR IBP_TMR DLY VDD VSS

* BIAS DIODES
XMNB  IBN_TMR IBN_TMR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 22, diode for the 20 nA from the bias block
XMPB  IBP_TMR IBP_TMR VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 17, diode for the 10 nA to the bias block

* CHARGE SOURCE
XMC   NCHG IBP_TMR VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 17, unit copy of XMPB gives I_chg of 10 nA
XSC   CT   GOODB   NCHG VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch, L of 0.5 um for low leakage at ff_hot

* DISCHARGE SINK
* Ten unit copies of XMNB give I_dis of 200 nA. NDIS idles at 0 V, so closing XSD kicks IBN_TMR up
* through the gate-drain capacitance of the units and I_dis runs high for the first microsecond.
XMD1  NDIS IBN_TMR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 22, unit copy of XMNB
XMD2  NDIS IBN_TMR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 22, unit copy of XMNB
XMD3  NDIS IBN_TMR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 22, unit copy of XMNB
XMD4  NDIS IBN_TMR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 22, unit copy of XMNB
XMD5  NDIS IBN_TMR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 22, unit copy of XMNB
XMD6  NDIS IBN_TMR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 22, unit copy of XMNB
XMD7  NDIS IBN_TMR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 22, unit copy of XMNB
XMD8  NDIS IBN_TMR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 22, unit copy of XMNB
XMD9  NDIS IBN_TMR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 22, unit copy of XMNB
XMD10 NDIS IBN_TMR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 22, unit copy of XMNB
XSD   CT   GOODB   NDIS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch

* TIMING CAPACITOR AND CLEAR
XCT   CT   VSS sky130_fd_pr__cap_mim_m3_1 w=20.8 l=20.8 $ C_T, 0.88 pF at tt, about 100 us with 10 nA and the upper threshold
XCLR  CT   CLR     VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unstarved, empties C_T in about 15 ns at 1.8 V

* SCHMITT TRIGGER
* The input and feedback NMOS are stacks of 16 um units, because their crowbar current flows for
* most of the release delay. Their gate charge, about 100 fC at the upper threshold, is part of C_T.
XPA   SP   CT   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gm/ID 6 at the lower threshold, whose ratio with XPF sets it near 0.35 VDD
XPB   SO   CT   SP   VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gm/ID 17 at the lower threshold, same size as XPA
XNB   SO   CT   SN   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gm/ID 10 at the upper threshold, one unit of the XNA stack
XNA1  SN   CT   SN1  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gm/ID 3 at the upper threshold, L of 32 um in two units holds the crowbar near 0.3 uA
XNA2  SN1  CT   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second unit of XNA1
XNF1  VDD  SO   SNF1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gm/ID 6 at the upper threshold, L of 48 um in three units sets it near 0.6 VDD
XNF2  SNF1 SO   SNF2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second unit of XNF1
XNF3  SNF2 SO   SN   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ third unit of XNF1
XPF   VSS  SO   SP   VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gm/ID 4 at the lower threshold, feedback

* OUTPUT AND SWITCH DRIVE
XIDP  DLY  SO   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic, L of 0.5 um for low leakage at ff_hot
XIDN  DLY  SO   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic
XIGP  GOODB GOOD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic
XIGN  GOODB GOOD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic

* CLEAR GATE
* CLR = NOT(BIAS_OK AND (GOOD OR DLY)), one OAI21 stage.
XOBP  CLR  BIAS_OK VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic
XOGP  CLRP  GOOD    VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic
XODP  CLR  DLY     CLRP VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic
XOBN  CLR  BIAS_OK CLRN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic
XOGN  CLRN  GOOD    VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic
XODN  CLRN  DLY     VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic

.ends wadrail_timer
