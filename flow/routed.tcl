set results $::env(RESULTS_DIR)

read_liberty $::env(LIBERTY)
read_verilog $results/6_final.v
link_design thusar_ctrl
read_spef $results/6_final.spef

# CONSTRAINTS
set ::clock_tree_built 1
source $::env(THUSAR_SDC)

# A load set after the parasitics is timed wrongly until they are read again.
read_spef $results/6_final.spef
