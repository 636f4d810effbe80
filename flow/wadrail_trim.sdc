current_design wadrail_trim

# CLOCK
set tck_period 100.0
create_clock -name tck -period $tck_period [get_ports TCK]
set_clock_uncertainty 0.25 [get_clocks tck]

# Both corners are timed with 5% of on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS AND OUTPUTS
set_input_delay [expr 0.2 * $tck_period] -clock tck [get_ports {TEST_EN TRST_N}]
set_output_delay [expr 0.2 * $tck_period] -clock tck [get_ports {TRIM[*] TEST SDO DONE}]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]

# CMP is asynchronous and meets two synchroniser flip-flops
set_false_path -from [get_ports CMP]

# PIN_TRIM reaches TRIM through the mux alone, outside test mode where TCK need not run
set_false_path -from [get_ports {PIN_TRIM[*]}]
