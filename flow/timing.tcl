# ==========================================================================
#  timing.tcl   slow and fast timing of the routed trim logic
# ==========================================================================

set reports $::env(TIMING_REPORTS)

# --------------------------------------------------------------------------
#  Design and constraints
# --------------------------------------------------------------------------

define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) { read_liberty -corner slow $library }
foreach library $::env(FAST_LIB_FILES) { read_liberty -corner fast $library }

read_db $::env(ROUTED_ODB)

set ::clock_tree_built 1
read_sdc $::env(TRIM_SDC)

# --------------------------------------------------------------------------
#  Parasitics
# --------------------------------------------------------------------------

# The platform has one set of extraction rules, so both corners take the
# nominal wires and only the 5 % derate widens them.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $reports/dg_trim.spef
read_spef $reports/dg_trim.spef

# --------------------------------------------------------------------------
#  Reports
# --------------------------------------------------------------------------

# RESET_N is asynchronous and has a maximum delay in place of an input delay
check_setup -verbose -no_output_delay -multiple_clock -no_clock -unconstrained_endpoints -loops \
  -generated_clocks > $reports/check_setup.rpt

foreach corner {slow fast} {
  report_checks -scenes $corner -path_delay max -group_path_count 1 \
    -format full_clock_expanded -digits 3 > $reports/setup_$corner.rpt
  report_checks -scenes $corner -path_delay min -group_path_count 1 \
    -format full_clock_expanded -digits 3 > $reports/hold_$corner.rpt
}
