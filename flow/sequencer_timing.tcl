# =============================================================================
# sequencer_timing.tcl -- routed sequencer at one library corner
# =============================================================================

set reports $::env(SEQUENCER_REPORTS)

# -----------------------------------------------------------------------------
# Routed layout and its extraction
# -----------------------------------------------------------------------------

read_db      $::env(SEQUENCER_ODB)
read_liberty $::env(SEQUENCER_LIBERTY)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQUENCER_RCX)
write_spef $reports/sequencer.spef
read_spef  $reports/sequencer.spef

set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# -----------------------------------------------------------------------------
# Checks of the constraints
# -----------------------------------------------------------------------------

report_parasitic_annotation
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

# -----------------------------------------------------------------------------
# Slack and the delay from valid to the DAC controls
# -----------------------------------------------------------------------------

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

report_checks -path_delay max -from [get_clocks valid] -to $dac_pins -group_path_count 100 -endpoint_path_count 1 \
    -format json > $reports/valid_to_dac.json

report_checks -path_delay max -group_path_count 10 -format full_clock_expanded -fields {slew capacitance fanout} \
    -digits 3 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 10 -format full_clock_expanded -fields {slew capacitance fanout} \
    -digits 3 > $reports/hold.rpt

# -----------------------------------------------------------------------------
# Antennas and power
# -----------------------------------------------------------------------------

check_antennas

if {[info exists ::env(SEQUENCER_VCD)]} {
    read_vcd -scope $::env(SEQUENCER_SCOPE) $::env(SEQUENCER_VCD)
    report_power -digits 6
}
