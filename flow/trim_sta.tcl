read_liberty $::env(CORNER_LIB)
read_db $::env(ROUTED_DB)
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

source $::env(PLATFORM_DIR)/setRC.tcl
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# REPORTS
report_units
check_setup -verbose
report_checks -path_delay $::env(CHECK) -group_path_count 5 -fields {slew cap input_pins} -digits 4
report_worst_slack -$::env(CHECK) -digits 4
