# Routed controller at one corner: only that corner's Liberty, the flow's extracted parasitics
read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC_PATH)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Recovery and removal count as setup and hold
set sta_recovery_removal_checks_enabled 1

foreach {name check} {setup_slack -max hold_slack -min} {
  set slack [sta::worst_slack $check]
  # no path timed gives an infinite slack
  if { abs($slack) > 1e6 } {
    error "$name: no constrained path"
  }
  puts [format "%s = %.4f" $name $slack]
}
