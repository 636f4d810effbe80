# FINISHED DESIGN
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILE)
read_liberty -corner fast $::env(FAST_LIB_FILE)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(WADRAIL_ROOT)/flow/wadrail_trim.sdc
read_spef -corner slow $::env(FLOW_RESULTS)/6_final.spef
read_spef -corner fast $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Only cmp_sync[0] may be left unconstrained, because CMP is asynchronous
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks

# WORST SLACK
foreach corner {slow fast} {
  set setup [worst_slack -max -corner $corner]
  set hold  [worst_slack -min -corner $corner]
  if {abs($setup) > 1e6 || abs($hold) > 1e6} {
    error "no timed path at the $corner corner"
  }
  puts [format "timing: %s corner, setup %.3f ns, hold %.3f ns" $corner $setup $hold]
  puts [format "slack_%s_ns = %.3f" $corner [expr {min($setup, $hold)}]]
}
