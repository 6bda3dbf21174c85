source [file join [file dirname [info script]] routed.tcl]

# CHECKS
sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]
puts "check_setup_lines [expr {$problems eq "" ? 0 : [llength [split $problems "\n"]]}]"
if {$problems ne ""} { puts $problems }

# SLACK
puts "corner $::env(CORNER)"
puts "setup_slack [format %.4f [worst_slack -max]]"
puts "hold_slack [format %.4f [worst_slack -min]]"
sta::redirect_string_begin
report_check_types -max_slew -max_capacitance -max_fanout -violators
set electrical [sta::redirect_string_end]
puts "electrical_violations [regexp -all {\(VIOLATED\)} $electrical]"
puts $electrical

report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_clock_skew

# NET TABLE
# One line a net: its routed wire, whether it carries a clock, its driver and
# its loads (ports as "port").
if {[info exists ::env(NET_TABLE)]} {
  set scene [sta::cmd_scene]
  set table [open $::env(NET_TABLE) w]
  foreach net [get_nets *] {
    if {[$net is_power] || [$net is_ground]} continue
    set clock 0
    set drivers {}
    set loads {}
    foreach pin [sta::net_pins $net] {
      if {[$pin is_top_level_port]} {
        set name port
      } else {
        set instance [$pin instance]
        set name "[get_full_name $instance]:[get_name [$instance cell]]"
      }
      if {[$pin is_driver]} {
        lappend drivers $name
        if {[sta::is_clock $pin]} { set clock 1 }
      } else {
        lappend loads $name
      }
    }
    set wire [expr {[$net wire_capacitance $scene max] * 1e15}]
    if {[llength $drivers] != 1} { error "net [get_full_name $net] has [llength $drivers] drivers" }
    puts $table "net [get_full_name $net] clock $clock wire_ff [format %.4f $wire] driver $drivers loads $loads"
  }
  close $table
}
