# Worst slack of the final layout at one corner

set corner $::env(SLACK_CORNER)
if { [lsearch -exact $::env(CORNERS) $corner] < 0 } {
  error "$corner is not one of the flow's corners ($::env(CORNERS))"
}

# Load the routed design with this corner's Liberty alone
read_db $::env(RESULTS_DIR)/6_final.odb
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Refuse a design that the constraints do not reach
if { [llength [all_clocks]] != 1 || [llength [all_registers]] == 0 } {
  error "expected one clock and some registers, found [llength [all_clocks]] and [llength [all_registers]]"
}
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
