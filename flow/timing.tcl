# Calibration logic timing at one corner

# Check the inputs
if {![info exists ::env(DESIGN)] || $::env(DESIGN) eq ""} {
  error "DESIGN names no top module"
}
foreach name {LIBERTY NETLIST SPEF SDC} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    error "$name does not name a readable file"
  }
}

# Load the final netlist and its extraction
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(DESIGN)
set ::clock_tree_built 1
read_sdc $::env(SDC)
read_spef $::env(SPEF)

# Derate cells and nets by 5 percent
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_cmd_units -time ns

# Stop on ports or registers left untimed
if {![check_setup -verbose]} {
  error "check_setup found untimed paths"
}
puts "check_setup clean"

report_checks -path_delay max -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap}
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
