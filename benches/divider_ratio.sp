Wadrail divider: tap ratio at the middle code with R_h in the string

* SUPPLY
VSUP VDD 0 {vdd}

* CODE 16 SELECTED, R_H SWITCH OPEN
VSEL SEL 0 0
XDUT VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD SEL
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ 0 TAP VDD 0 wadrail_divider

.control
set num_threads=1
op
let ratio_mid = v(tap)/v(vdd)
print ratio_mid
.endc
.end
