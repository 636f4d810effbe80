* Wadrail output buffer: NAND with BIAS_OK and the RST_N driver

.subckt wadrail_buffer DLY BIAS_OK RST_N VDD VSS

* GATING
XNAP1 RSTB DLY     VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic, L of 0.5 um for low leakage at ff_hot
XNAP2 RSTB BIAS_OK VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holds RSTB at VDD through the ramp while BIAS_OK is low
XNAN1 RSTB DLY     NAND VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic
XNAN2 NAND BIAS_OK VSS  VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic

* DRIVER
XDRP  RST_N RSTB   VDD  VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA at ss_cold, a rise of about 120 ns into 1 pF
XDRN  RST_N RSTB   VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stronger than XDRP, so that RST_N holds low at 1 V with a subthreshold PMOS

.ends wadrail_buffer
