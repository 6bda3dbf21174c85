# CLOCK
set period 71.43
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT BUDGETS
# Every budget counts from the registers' mean clock arrival once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set analog_ns 10.0                      ;# plate codes and switch controls after the rising edge
set strobe_ns 5.0                       ;# strobe edges after the clock edge that makes them
set resolve_ns 25.0                     ;# comparator decision after its strobe, slow corner
set host_ns 20.0                        ;# host wiring and setup, each way

set analog_outputs [get_ports {code_a[*] code_b[*] track rx ra sx sa sp ota_en isd_p2 int_rst flip}]
set strobes [get_ports {cstb mstb}]
set decisions [get_ports {cmp mod}]
set host_inputs [get_ports {rst_n cal_en test_req mct_index[*]}]
set host_outputs [get_ports {dout[*] raw[*] valid cal_ready cal_err test_done count[*]}]

set_output_delay {*}$outside -max [expr {$period - $analog_ns}] $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs

# A strobe is set by the falling edge and cleared by the next rising edge, so
# each edge of it is timed against the clock edge that makes it: half a period
# less the strobe budget, on both clock edges.
set_output_delay {*}$outside -clock_fall -max [expr {$period / 2 - $strobe_ns}] $strobes
set_output_delay {*}$outside -clock_fall -min 0.0 $strobes
set_output_delay {*}$outside -max [expr {$period / 2 - $strobe_ns}] $strobes -add_delay
set_output_delay {*}$outside -min 0.0 $strobes -add_delay

# The comparators decide within their resolution time of the strobe, which
# leaves the rest of the low half for the capture at the rising edge. Their
# outputs reset when the strobe clears after that rising edge, so the hold
# check counts from the rising edge, with no delay for the clear or the reset.
set_input_delay {*}$outside -clock_fall -max [expr {$strobe_ns + $resolve_ns}] $decisions
set_input_delay {*}$outside -min 0.0 $decisions -add_delay

set_input_delay {*}$outside -max $host_ns $host_inputs
set_input_delay {*}$outside -min 0.0 $host_inputs
set_output_delay {*}$outside -max $host_ns $host_outputs
set_output_delay {*}$outside -min 0.0 $host_outputs
