# Sequencer timing at one corner

# Load the routed design and one corner's Liberty
read_liberty $::env(SEQUENCER_LIBERTY)
read_db $::env(SEQUENCER_ODB)

# Extract the wiring with the corner's own RC rules
# The flow's SPEF comes from nominal rules, so each corner extracts again, the slow
# corner with the kit's maximum RC and the fast one with its minimum.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQUENCER_RC_RULES)
write_spef $::env(SEQUENCER_SPEF)
read_spef $::env(SEQUENCER_SPEF)

# Read the constraints on the built tree
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# Read the parasitics again
# A load set after the SPEF is timed wrongly until the SPEF is read again.
read_spef $::env(SEQUENCER_SPEF)

# Report the worst paths
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print the worst slacks in ns
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
