# Worst routed paths, each check at its own corner
#
# OpenSTA skips the reset-to-Q arcs unless told, which would leave the clear's
# max delay from en and bias_ok untimed.
set ::sta_preset_clear_arcs_enabled 1

report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3 \
  > $::env(REPORTS_DIR)/seq_setup_slow.rpt
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3 \
  > $::env(REPORTS_DIR)/seq_hold_fast.rpt
