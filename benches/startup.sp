Wadrail bias start-up on a supply ramp from 0 V

* SUPPLY
VSUP SUP 0 PWL(0 0 {tramp} {vdd})
RSUP SUP VDD 10
CDEC VDD 0 1n

XDUT VDD 0 IBN_CMP IBN_TMR IBP_TMR BIAS_OK LOOP LOOP wadrail_bias

* NEXT-STAGE DIODES, C_T NODE AND FLAG LOAD
VIREF IBN_CMP NCMP 0
XLCMP NCMP NCMP 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLTMN IBN_TMR IBN_TMR 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
VLTMP IBP_TMR 0 0.5 $ the charge copy drives C_T, held here near the middle of its swing
CFLAG BIAS_OK 0 15f

.tran 50n {tramp+300u} 0 200n

.control
set num_threads=1
run
let iref = i(viref)
let iref_na = iref[length(iref)-1]*1e9
print iref_na
.endc
.end
