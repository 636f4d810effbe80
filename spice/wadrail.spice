* Wadrail top level: five blocks and estimated wire loads

.subckt wadrail VDD VSS VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TEST RST_N CMP

XDIV  VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TEST GOOD TAP wadrail_divider
XCMP  TAP VREF IBN_CMP BIAS_OK GOOD CMP VDD VSS wadrail_comparator
XBIAS VDD VSS IBN_CMP IBN_TMR IBP_TMR BIAS_OK LOOP LOOP wadrail_bias
XTMR  GOOD BIAS_OK IBN_TMR IBP_TMR DLY VDD VSS wadrail_timer
XBUF  DLY BIAS_OK RST_N VDD VSS wadrail_buffer

* WIRE LOADS
* Estimates for routes in an assumed placement of about 150 um by 120 um, at 0.1 fF/um on
* metal 1 and 2. No floorplan has been drawn yet.
CW_TAP     TAP     VSS 6f
CW_GOOD    GOOD    VSS 12f
CW_BIAS_OK BIAS_OK VSS 15f
CW_IBN_CMP IBN_CMP VSS 8f
CW_IBN_TMR IBN_TMR VSS 10f
CW_IBP_TMR IBP_TMR VSS 10f
CW_LOOP    LOOP    VSS 3f
CW_DLY     DLY     VSS 6f
CW_VREF    VREF    VSS 8f

.ends wadrail
