# Worst slack at one corner

# Check the inputs
foreach name {SLACK_CORNER SLACK_LIBERTY SLACK_NETLIST SLACK_TOP SLACK_SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "slack: $name is not set"
  }
}
foreach name {SLACK_LIBERTY SLACK_NETLIST SLACK_SDC} {
  if {![file readable $::env($name)]} {
    error "slack: $::env($name) is missing"
  }
}
set corner $::env(SLACK_CORNER)

# Load the corner's Liberty and the design
read_liberty $::env(SLACK_LIBERTY)
read_verilog $::env(SLACK_NETLIST)
link_design $::env(SLACK_TOP)
read_sdc $::env(SLACK_SDC)
set_propagated_clock [all_clocks]

# Apply the 5% derate whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Read the routed parasitics
if {[info exists ::env(SLACK_SPEF)] && $::env(SLACK_SPEF) ne ""} {
  if {![file readable $::env(SLACK_SPEF)]} {
    error "slack: $::env(SLACK_SPEF) is missing"
  }
  read_spef $::env(SLACK_SPEF)
}

# Keep the worst paths beside the figure
if {[info exists ::env(SLACK_REPORT)] && $::env(SLACK_REPORT) ne ""} {
  report_checks -path_delay min_max -format full_clock_expanded > $::env(SLACK_REPORT)
}

# Take the worse of setup and hold
# An unconstrained design gives an infinite slack, which must not pass.
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach slack [list $setup $hold] {
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "slack: no constrained path at the $corner corner"
  }
}
puts [format "slack: %s corner, setup %.3f ns, hold %.3f ns" $corner $setup $hold]
puts [format "slack_%s_ns = %.3f" $corner [expr {min($setup, $hold)}]]
