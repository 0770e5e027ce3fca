read_liberty $library
read_verilog $netlist
link_design $top
create_clock -name clk -period 100 [get_ports $clock_port]
set_propagated_clock [all_clocks]
set_input_transition $clock_slew [get_ports $clock_port]
set_load 0 [all_outputs]

# cases: {name from {pin edge ...} to {pin level ...}}, the throughs every pin between the launch clock pin and
# the capture pin, the levels the side pins of the path's conditional arcs, held while the case is timed
foreach case $cases {
  lassign $case name from throughs to constants
  foreach {pin level} $constants {
    set_case_analysis $level [get_pins $pin]
  }
  set query [list -path_delay max -from [get_pins $from] -to [get_pins $to] -format full -fields {slew cap input_pins} \
               -digits 6]
  foreach {pin edge} $throughs {
    lappend query -${edge}_through [get_pins $pin]
  }
  puts "imad case $name"
  report_checks {*}$query
  puts "imad end $name"
  foreach {pin level} $constants {
    unset_case_analysis [get_pins $pin]
  }
}
