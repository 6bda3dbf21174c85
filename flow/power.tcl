source [file join [file dirname [info script]] routed.tcl]

# ACTIVITY
# The frame was simulated on the synthesised netlist, so the pins of cells
# that the flow added take the activity propagated from their inputs.
read_vcd -scope tb_frame/dut $::env(FRAME_VCD)
report_activity_annotation

report_power -digits 6
