# PORT BUDGETS AFTER THE TREE
# The SDC is read again once the tree is built, so that its port budgets count
# from the registers' mean clock arrival. The delays of the first reading carry
# no reference pin and are removed first, or both would be timed.
unset_input_delay [all_inputs]
unset_input_delay -clock_fall [all_inputs]
unset_output_delay [all_outputs]
unset_output_delay -clock_fall [all_outputs]
set ::clock_tree_built 1
source $::env(THUSAR_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
