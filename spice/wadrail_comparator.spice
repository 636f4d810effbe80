* Wadrail comparator: symmetric cascoded OTA, B = 2, moderate and weak inversion

.subckt wadrail_comparator TAP VREF IBN BIAS_OK GOOD CMP VDD VSS

* BIAS AND TAIL
XMB   IBN  IBN  VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 21, diode for the 40 nA from the bias block
XMT1  VS   IBN  VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 21, tail half, copy of XMB
XMT2  VS   IBN  VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 21, tail half, 80 nA in all

* INPUT PAIR
XM1   D1   VREF VS   VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ gm/ID 25, WL of 32 um2 for 0.9 mV sigma of Vt
XM2   D2   TAP  VS   VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ gm/ID 25, matched to XM1

* PMOS LOADS AND B = 2 MIRRORS
XM3   D1   D1   VDD  VDD sky130_fd_pr__pfet_01v8 W=54 L=2 nf=6 ad=5.22 as=6.96 pd=38.32 ps=51.1 $ gm/ID 20, weak inversion for headroom at 1.45 V
XM4   D2   D2   VDD  VDD sky130_fd_pr__pfet_01v8 W=54 L=2 nf=6 ad=5.22 as=6.96 pd=38.32 ps=51.1 $ gm/ID 20, matched to XM3
XM5A  P5   D1   VDD  VDD sky130_fd_pr__pfet_01v8 W=54 L=2 nf=6 ad=5.22 as=6.96 pd=38.32 ps=51.1 $ gm/ID 20, first unit of B = 2
XM5B  P5   D1   VDD  VDD sky130_fd_pr__pfet_01v8 W=54 L=2 nf=6 ad=5.22 as=6.96 pd=38.32 ps=51.1 $ gm/ID 20, second unit of B = 2
XM6A  P6   D2   VDD  VDD sky130_fd_pr__pfet_01v8 W=54 L=2 nf=6 ad=5.22 as=6.96 pd=38.32 ps=51.1 $ gm/ID 20, first unit of B = 2
XM6B  P6   D2   VDD  VDD sky130_fd_pr__pfet_01v8 W=54 L=2 nf=6 ad=5.22 as=6.96 pd=38.32 ps=51.1 $ gm/ID 20, second unit of B = 2

* CASCODES
XM9   N7   VCP  P5 VDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74 $ gm/ID 20, wide so that its VSG leaves XM5 and XM6 in saturation
XM10  OUT  VCP  P6 VDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74 $ gm/ID 20, wide so that its VSG leaves XM5 and XM6 in saturation
XM11  N7   VCN  S7   VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=18.58 ps=27.87 $ gm/ID 26, wide so that its VGS sits well below VCN
XM12  OUT  VCN  S8   VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=18.58 ps=27.87 $ gm/ID 26, wide so that its VGS sits well below VCN

* OUTPUT NMOS MIRROR
XM7   S7   N7   VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 18, wide-swing diode through XM11
XM8   S8   N7   VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 18, matched to XM7

* CASCODE BIAS
* The NMOS cascode bias mirrors both load gates, so its current is the tail's and ignores the input difference.
XMCP  VCP  IBN  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gm/ID 22, 17 nA sink, narrowest copy of XMB
XMPD1 VCP  VCP  NPD  VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 15, lower half of a W/L = 1/16 diode
XMPD2 NPD  VCP  VDD  VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ upper half; the low gm/ID sets about 0.2 V across XM5 and XM6
XMN1  VCN  D1   VDD  VDD sky130_fd_pr__pfet_01v8 W=13.5 L=2 nf=2 ad=1.96 as=3.92 pd=15.08 ps=30.16 $ gm/ID 20, 10 nA copy of the load
XMN2  VCN  D2   VDD  VDD sky130_fd_pr__pfet_01v8 W=13.5 L=2 nf=2 ad=1.96 as=3.92 pd=15.08 ps=30.16 $ gm/ID 20, 10 nA copy of the load
XMND2 VCN  VCN  NY   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gm/ID 17, W/L = 0.42/24 with XMND3 and XMND4 puts about 0.2 V across XM7 and XM8
XMND3 NY   VCN  NZ   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ middle third of the VCN diode
XMND4 NZ   VCN  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lower third of the VCN diode

* OUTPUT LOGIC
XI1P  N1   OUT  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L limits crowbar while OUT is slow
XI1N  N1   OUT  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L limits crowbar while OUT is slow
XI2P  N2   N1   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic
XI2N  N2   N1   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic
XICP  CMP  N1   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ own driver for the CMP pin
XICN  CMP  N1   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ own driver for the CMP pin
XGAP  N3   N2   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND with BIAS_OK
XGBP  N3   BIAS_OK VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND with BIAS_OK
XGAN  N3   N2   NG   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND with BIAS_OK
XGBN  NG   BIAS_OK VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND with BIAS_OK
XI4P  GOOD N3   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ GOOD driver
XI4N  GOOD N3   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ GOOD driver


* START-UP CLEAR
* While the bias is off the output stage has no current and OUT follows the supply up. XCL holds
* OUT low until BIAS_OK rises, so that GOOD can rise only once the running comparator drives OUT
* up: a supply between the trips then leaves OUT low and R_h shorted.
XBIP  BOKB BIAS_OK VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic, inverts BIAS_OK; L of 0.5 um, because at 0.15 um it leaked 37 nA at ff_hot
XBIN  BOKB BIAS_OK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic, inverts BIAS_OK
XCL   OUT  BOKB VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clear switch, off-state leak about 5 pA at ff_hot, under 3 uV at the input

.ends wadrail_comparator
