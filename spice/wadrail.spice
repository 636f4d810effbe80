* Wadrail top level: six blocks and estimated wire loads

.subckt wadrail VDD VSS VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TEST RST_N CMP

XDEC  TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TEST GOOD
+ SEL_N31 SEL_N30 SEL_N29 SEL_N28 SEL_N27 SEL_N26 SEL_N25 SEL_N24 SEL_N23 SEL_N22 SEL_N21 SEL_N20 SEL_N19 SEL_N18 SEL_N17 SEL_N16 SEL_N15 SEL_N14 SEL_N13 SEL_N12 SEL_N11 SEL_N10 SEL_N9 SEL_N8 SEL_N7 SEL_N6 SEL_N5 SEL_N4 SEL_N3 SEL_N2 SEL_N1 SEL_N0
+ HS VDD VSS wadrail_trimdec
XDIV  SEL_N31 SEL_N30 SEL_N29 SEL_N28 SEL_N27 SEL_N26 SEL_N25 SEL_N24 SEL_N23 SEL_N22 SEL_N21 SEL_N20 SEL_N19 SEL_N18 SEL_N17 SEL_N16 SEL_N15 SEL_N14 SEL_N13 SEL_N12 SEL_N11 SEL_N10 SEL_N9 SEL_N8 SEL_N7 SEL_N6 SEL_N5 SEL_N4 SEL_N3 SEL_N2 SEL_N1 SEL_N0
+ HS TAP VDD VSS wadrail_divider
XCMP  TAP VREF IBN_CMP BIAS_OK GOOD CMP VDD VSS wadrail_comparator
XBIAS VDD VSS IBN_CMP IBN_TMR IBP_TMR BIAS_OK LOOP LOOP wadrail_bias
XTMR  GOOD BIAS_OK IBN_TMR IBP_TMR DLY VDD VSS wadrail_timer
XBUF  DLY BIAS_OK RST_N VDD VSS wadrail_buffer

* WIRE LOADS
* Estimates for routes in an assumed placement of about 150 um by 120 um, at 0.1 fF/um on
* metal 1 and 2. TAP and VREF take their capacitance from the extracted comparator and divider
* instead. The short route between those two cells is neither drawn nor estimated.
CW_GOOD    GOOD    VSS 12f
CW_BIAS_OK BIAS_OK VSS 15f
CW_IBN_CMP IBN_CMP VSS 8f
CW_IBN_TMR IBN_TMR VSS 10f
CW_IBP_TMR IBP_TMR VSS 10f
CW_LOOP    LOOP    VSS 3f
CW_DLY     DLY     VSS 6f

.ends wadrail
