# ==============================================================================
# corner_timing.tcl  worst slack of the routed sequencer at one corner
# ==============================================================================
read_db      $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIB)
read_sdc     $::env(FINAL_SDC)
read_spef    $::env(FINAL_SPEF)

# ---- worst paths -------------------------------------------------------------------
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded

# ---- worst slack -------------------------------------------------------------------
set result [open $::env(CORNER_RESULT) w]
puts $result "setup_ns   [sta::worst_slack -max]"
puts $result "hold_ns    [sta::worst_slack -min]"
close $result
