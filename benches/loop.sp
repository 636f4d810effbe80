Wadrail bias self-bias loop gain, loop broken at the mirror gate

* SUPPLY
VSUP SUP 0 {vdd}
RSUP SUP VDD 10
CDEC VDD 0 1n

XDUT VDD 0 IBN_CMP IBN_TMR IBP_TMR BIAS_OK LOOP_OUT LOOP_IN wadrail_bias

* LOOP BREAK
* The inductor closes the loop at DC only, and the capacitor carries the drive into the gate side.
LBRK LOOP_OUT LOOP_IN 1e9
CDRV DRV LOOP_IN 1
VDRV DRV 0 DC 0 AC 1

* NEXT-STAGE DIODES, C_T NODE AND FLAG LOAD
VIREF IBN_CMP NCMP 0
XLCMP NCMP NCMP 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLTMN IBN_TMR IBN_TMR 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
VLTMP IBP_TMR 0 0.5 $ the charge copy drives C_T, held here near the middle of its swing
CFLAG BIAS_OK 0 15f

.control
set num_threads=1
op
let op_iref_na = i(viref)*1e9
let op_bias_ok = v(bias_ok)
print op_iref_na op_bias_ok
ac dec 20 1 1e9
let gain = mag(v(loop_out)/v(loop_in))
meas ac gmax max gain
let gain_max = gmax
print gain_max
.endc
.end
