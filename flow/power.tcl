set results $::env(RESULTS_DIR)

read_liberty $::env(LIBERTY)
read_verilog $results/6_final.v
link_design thusar_ctrl
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(THUSAR_SDC)
read_spef $results/6_final.spef

# ACTIVITY
# The frame was simulated on the synthesised netlist, so the pins of cells
# that the flow added take the activity propagated from their inputs.
read_vcd -scope tb_frame/dut $::env(FRAME_VCD)
report_activity_annotation

report_power -digits 6
